.. ---------------------------------------------------------------------------
.. logic.rst  search logic gp_logic, its sequencer, search and benches
.. ---------------------------------------------------------------------------

Search logic
============

``gp_logic`` (``rtl/gp_logic.sv``) runs the channel frame by frame from a
10 MHz clock and searches the shaper code of least noise. For each code it
compares, it measures the spread of 256 baseline readings of the held output
and the height of one test-charge reading. The spread is taken about the mean
of those same readings, so the rest level of the held output never enters the
figure. The search is a sign-gradient walk that compares the present code
with a perturbed code and keeps the one with the lower figure.

1 Ports
-------

The ports of ``gp_logic`` are listed in the table below. Every output is a
register, and every output is 0 or 1 from the assertion of ``rst_n``.

=============  =========  ==================================================
Port           Direction  Function
=============  =========  ==================================================
``clk``        in         10 MHz clock
``rst_n``      in         asynchronous reset, active low; restarts the search
``adc_data``   in         10-bit reading of the chip's ADC, valid with ``adc_done``
``adc_done``   in         one-cycle strobe, end of a conversion
``adc_start``  out        one-cycle strobe, start of a conversion of ``out``
``pd_rst``     out        peak detector reset; high in reset and between frames
``tp``         out        test charge; rises one cycle after release in a test frame
``code[5:0]``  out        shaper code, always 1 to 63; 8 after reset
``mode``       out        high during a test frame, from release to the reading
``settled``    out        high once the search has settled, until reset
=============  =========  ==================================================

2 Registers
-----------

The registers that hold the state of the search are listed in the table
below. None of them is visible at a port other than ``code`` and ``settled``.

===================  =====  ====================================================
Register             Bits   Content
===================  =====  ====================================================
``base``             6      present code of the search
``up``               1      side of the next probe (1 toward higher codes)
``halvings``         2      halvings of the perturbation, 0 to 2
``holds``            3      comparisons won by the present code at d = 1
``wide_holds``       3      comparisons won by the present code at d > 1
``moved_up``         1      direction of the last move (with ``moved``)
``reference``        10     reading about which deviations are summed
``deviation_sum``    16     sum of the 256 deviations from ``reference``
``spread``           17     sum of absolute deviations, then the figure's spread
``below[0..3]``      4x9    readings at or below ``reference`` - 2 .. + 1
``height``           14     test reading less the mean, two fractional bits
``spread_base``      16     spread of the present code
``height_base``      12     test height of the present code
===================  =====  ====================================================

3 Sequencer
-----------

A frame starts with ``pd_rst`` high for ``RESET_CYCLES`` cycles, which lets
the peak detector auto-zero. ``pd_rst`` then falls and the frame lasts two
peaking times, which the logic counts without a divider: a timer adds the code
every cycle until it reaches ``FRAME_UNITS``, so the frame lasts
``FRAME_UNITS / code`` cycles (1000 / code cycles, 100 us / code, with the
default). In a test frame ``tp`` rises one cycle after release. At the end of
the frame ``adc_start`` is strobed, the logic waits for ``adc_done``, takes
``adc_data``, and raises ``pd_rst`` again. ``tp`` falls one cycle after
``pd_rst`` has risen, so the opposite charge of its falling edge is injected
while the detector is in reset, and never during a conversion.

Every estimate starts with a wait with ``pd_rst`` high, counted in the same
way at the new code until ``SETTLE_UNITS`` is reached, and followed by the
detector reset. The first frame is therefore released 4000 / code + 16
cycles after a code change. This covers the settling of the shaper after the
change and the response to the returned test charge of the previous
estimate. An estimate is then 256 baseline frames followed by one test
frame.

The wait must last at least five peaking times at every code and corner.
The peaking time times the code is not constant, as the frame's count
assumes. It grows from 40 us at code 1 to 70 us at code 63 at tt, and to
91 us at code 63 at slow, so a wait of a fixed number of code-cycles is
shortest, in peaking times, at the high codes and the slow corner. The table
below gives the wait in peaking times of the peaking bench at each sign-off
corner (schematic, ``make peaking-table``). The least over all codes and
corners is 5.47, at code 40 at slow. The earlier count of 2500 gave 3.65
at code 20 at slow, on the netlists of that time.

=========  ======  ======  ======  =========  ========  ===========
Code       tt      slow    fast    slow_cold  fast_hot  Wait (us)
=========  ======  ======  ======  =========  ========  ===========
1          10.04   8.96    12.42   8.19       12.61     401.6
8          7.33    6.06    9.30    7.24       9.86      51.6
63         7.16    5.52    9.12    7.46       7.48      8.0
=========  ======  ======  ======  =========  ========  ===========

The timing parameters and their product values are given in the table below.

================  =======  =================================================
Parameter         Default  Meaning
================  =======  =================================================
``FRAME_UNITS``   1000     frame length in code-cycles (two peaking times)
``SETTLE_UNITS``  4000     wait after a code change in code-cycles
``RESET_CYCLES``  16       detector reset between frames, cycles
``START_CODE``    8        code after reset
``FRAMES``        256      baseline frames an estimate, a power of two 4 to 256
================  =======  =================================================

The logic divides by ``FRAMES`` with shifts only: the floor of the mean and
its remainder (kept in 256ths, so the shift and add of section 5 is
unchanged), the rounded reference, the test height and the slope of the sum
of absolute deviations (twice the count below a level less ``FRAMES``). At
the default of 256 the logic is bit for bit the one with the fixed count;
the search bench and the reset test give the same figures. Only the system
bench (7.4) shortens it, to 16.

4 Clocking
----------

Only the timer of the sequencer is clocked on every edge of ``clk``. Every
other register, 205 of the 217, is clocked by ``active_clk``, which a
latch-based clock gate (the kit's ``sg13g2_lgcp_1`` under synthesis, and a
latch and an AND gate in simulation) lets through only in the cycles where
one of those registers can change. These are listed in the table below. In
every other cycle none of them would change, so the logic runs cycle for
cycle as it would on a single clock.

=============  ===================================================
State          Cycles with ``active_clk``
=============  ===================================================
``SETTLE``     the last cycle of the wait
``RESET``      the last cycle of the detector reset
``FRAME``      the first cycle of a test frame, the last cycle
``CONVERT``    the cycle of ``adc_done``
other states   every cycle
any state      ``adc_start`` high, or ``tp`` high with ``pd_rst``
=============  ===================================================

The gated registers see four edges in the 147 cycles of a baseline frame at
code 8. The routed logic draws 16.70 uW at the flow's slow corner and
23.87 uW at its fast corner, from a gate-level run of its first two
estimates at the product's counts, against 201.8 uW and 309.0 uW with a
single clock. The run and the figures are described with the flow
(``doc/flow.rst``).

5 Figure of a code
------------------

The figure of a code is the mean absolute deviation of its 256 baseline
readings from their own mean, divided by the test height, which is the test
reading less that mean. Two figures are compared by cross-multiplication,
spread of the probe times height of the present code against spread of the
present code times height of the probe, so no divider is needed. A code whose
test height is not positive loses every comparison.

The readings are not stored. Each reading is taken as a deviation from a
reference (the rounded mean of the previous estimate, or the first reading
after reset), and the logic sums the deviations, their magnitudes, and counts
the readings at or below each of the four levels -2 to +1 about the
reference. Because the readings are whole numbers, the sum of absolute
deviations is linear in the centre point between whole readings. After the
test frame the logic moves the centre from the reference to the floor of the
mean one level at a time, using the counts, and adds the remainder of the
mean times the slope there. The result equals the sum of absolute deviations
from the mean, exactly, whenever the mean lies within two readings of the
reference. A mean further away is taken at the edge of that window, which
only the first estimate after reset can meet in practice.

6 Search
--------

The perturbation is d = c / 4 for code c (c shifted right by two), at least
2 until the first halving. The probe is c + d or c - d by the side ``up``,
clamped to 1 to 63. At code 63 the probe is always downward and at code 1
always upward. Each step is one comparison of the present code with its
probe, from two fresh estimates:

- If the probe has the lower figure, the search moves to it, and the next
  probe is on the lower side.
- Otherwise the search stays and probes the other side next. This is a
  reversal, and it is counted in ``holds`` at d = 1 and in ``wide_holds`` at
  d greater than 1.

Both counts are kept over the moves, and they are cleared only by a second
move in the same direction as the last one, which marks a walk down or up a
slope. Six reversals at d greater than 1 halve d, rounding up, at most
twice: after one halving d is c / 8 rounded up, 1 at codes 1 to 11, and
after two it is c / 16 rounded up, 1 at codes 1 to 19. Four reversals at
d = 1 set ``settled``, which can therefore happen at codes 1 to 19 only,
and only after a halving. The search then stops, the code holds, and the
sequencer keeps running baseline frames at that code, without test frames,
so that the chip's ADC sees the held output of every frame. A new search
needs a reset.

One estimate of the figure has a relative spread of about 5% (the spread
of 256 readings and one test height), and at 1 nA neighbouring low codes
differ by about as much, so a walk at d = 1 could stop at codes 4 and 5,
which lie 6 to 9% above the least ENC. The step of at least 2 before the
first halving makes a climb from the low codes compare codes two apart.
The lower side is probed first after a move, and settling is limited to
codes 19 and below, because the baseline reading holds the largest
excursion over two peaking times, which weights slow noise more than the
ENC of an event at release does. At 1 nA the figure is flat within 3% from
code 17 to code 37, while the ENC is least at code 12, lies within 2.5% of
it from code 7 to code 20 and is 12% above it at code 37. At 10 pA both
are least at code 4 (model records, and design notes, section 7.7).

The figures of the search bench with this rule, with the committed typical
parameter files, are given in the table below (``make search``). The
schematic excess is that of the settled code on the schematic's ENC at tt
from the enc_search bench.

=========  ===========  ============  ================  =============
Leakage    Worst steps  Worst excess  Schematic excess  Settled codes
=========  ===========  ============  ================  =============
10 pA      90           5.71%         5.04%             2 to 9
1 nA       104          3.46%         5.47%             6 to 13
=========  ===========  ============  ================  =============

On 120 seeds a leakage of the same rotation of start codes and rest
shifts (``tests/search/run.py --seeds 120``, with this rule and the
committed parameter files), every seed settled, within 94 steps at 10 pA
and 165 at 1 nA, every seed at 1 nA settled inside the 5% band, and two
seeds at 10 pA settled outside it, both at code 9 (5.71%). On the bench's own 20 seeds one seed at 10 pA settles at code 9,
so search_enc_10pa is missed. These misses are listed in
``signoff/pending``. One
estimate's spread of about 5% is the limit: near the edges of the band the
ENC changes by 1 to 3% a code, and a walk at d = 1 can stop there (design
notes, section 7.9).

7 Verification
--------------

7.1 Search bench
    ``make search`` runs the sign-off bench ``search`` (``tests/search/run.py``),
    a cocotb testbench on Icarus around the behavioural model of the channel
    with its typical parameter files, one fitted at each leakage
    (``gourdpulse/params_tt_10pa.toml`` and ``params_tt_1na.toml``). Each
    seed starts from reset at one of codes 1, 8, 32 and 63 (``START_CODE``
    of that build) and runs until ``settled`` rises, or fails after 200
    steps. There are 20 seeds at 10 pA
    and 20 at 1 nA. The model's rest level moves by 20 mV from one seed to
    the next, over -40 to +40 mV. On every ``adc_start`` the bench takes the
    held voltage of that frame from the model (a test frame when ``tp`` rose
    after release), converts it with the model's 10-bit ADC and returns it
    four cycles later with a one-cycle ``adc_done``. Each of the following
    counts as one failed check:

    - ``code`` outside 1 to 63, or not the start code after reset (checked at
      reset and at every change of its value, so on every clock);
    - a release of ``pd_rst`` within five peaking times of a code change,
      taking for each code the longest peaking time over the four sign-off
      corners from the peaking table (``gourdpulse/peaking.toml``), shortened
      like the counts;
    - ``tp`` rising while ``pd_rst`` is high, or falling while ``pd_rst`` is
      low, in the cycle that ``pd_rst`` rises, or during a conversion;
    - ``code`` changing within a frame, or ``mode`` differing from the kind
      of frame;
    - the code, ``settled`` or a test frame moving in the 16 frames after
      settling.

    The steps of a seed are its comparisons, counted as pairs of test frames.
    The excess is the model's ENC at the settled code over its least ENC over
    all 63 codes, at that leakage. The bench prints the worst steps and
    excess of each leakage over its seeds, the worst excess on the
    schematic's ENC table (``gourdpulse/enc_schematic.toml``, from the
    enc_search bench at tt by ``make enc-table``), and the sum of failed
    checks and unsettled seeds. A seed
    that has not settled after 200 steps is stopped and counts as 201 steps
    and one failure, with the excess of the code it holds. A failed check
    fails that seed's test, and the bench then exits non-zero after printing
    its figures. An unsettled seed does not, so that the planted fault in the
    search is judged on the figures.

    The bench shortens time by ten. It builds the logic with ``FRAME_UNITS``
    100, ``SETTLE_UNITS`` 400 and ``RESET_CYCLES`` 2 in place of 1000, 4000
    and 16, so every frame, wait and reset is a tenth of the product's,
    rounded up. This is allowed because the
    model's frames are independent samples of a noise record at each code,
    whatever the time between them, and it keeps the bench within the CI
    budget with four Icarus processes, one for each start code. The reset
    test builds the product's values.

7.2 Reset test
    ``make logic-reset`` runs the sign-off bench ``logic_reset``
    (``tests/logic_reset/run.py``). The Icarus testbench asserts ``rst_n``,
    releases it, answers every conversion, and marks every output bit that is
    ever other than 0 or 1 from the assertion of reset to 4000 cycles after
    its release. It prints the number of such bits.

7.3 Planted faults
    Two planted faults test the benches. ``logic_unknown_output`` leaves
    ``mode`` out of the reset branch, and row ``logic_reset`` must fail.
    ``gradient_sign`` inverts the comparison, so the search climbs toward the
    higher figure, and row ``search_enc_10pa`` must fail. With the patch
    applied to the present logic, a run of the search bench read an excess of
    66.68% at 10 pA and 43.03% at 1 nA, and 8 of the 40 seeds did not
    settle.

7.4 System bench
    ``signoff sim signoff/gourdpulse.toml system --corner CORNER`` runs
    ``benches/system.sp``: the transistor channel of ``channel.sp`` and
    ``rig.sp`` (50 pF detector, 10 pA, 1 pF ADC load) run by ``gp_logic``
    in ngspice's ``d_cosim`` on Icarus, through the wrapper
    ``benches/system_top.sv`` with one input vector (clock, ``rst_n``, ADC
    data) and one output vector. ``make all`` builds the Icarus image and
    the 10 MHz clock file under ``build/system``. The logic's ``code``,
    ``pd_rst`` and ``tp`` drive the channel's inputs through a
    ``dac_bridge`` with 2 ns edges and 100 ohm, as the rig's sources do,
    50 ns after the logic's clock edge (the output delay of ``d_cosim``,
    equal to the step limit, see Design notes 10.4). The ADC is the chip's
    and lies outside the IP, so it is a model: the deck quantises ``out``
    to floor((out - 0.2 V) / (0.8 V / 1024)), clipped to 0 to 1023, and
    the wrapper takes that word when the logic asks, answering
    ``adc_start`` as the search bench's ADC does, with the word and a
    one-cycle ``adc_done`` half a cycle before the fourth rising edge.

    The logic is built with ``FRAMES`` = 16 and its product timing
    otherwise. One transient of 555 us covers reset, the wait of 2500
    code-cycles at code 8, 16 baseline frames and the test frame, the
    search's step to code 6, the wait there and twelve baseline frames at
    code 6. The wrapper records every ADC word that the logic takes, its
    ``height`` register after the test frame, and any output bit that is X
    or Z at a falling clock edge after reset; ``gourdpulse/system.py``
    reads that record and the transient and prints:

    - ``test_lsb`` and ``test_ratio``: the logic's test height in LSB, and
      over 5 fC x 15.0 mV/fC (96 LSB);
    - ``baseline_step_lsb``: the first reading at code 6 less the mean of
      the later six (the settled baseline at the new code), R23 of the
      design review; ``second_step_lsb`` for the second reading;
    - ``frames_read`` (29) and ``unknown_outputs``;
    - ``csa_rest_v``, ``shaper_rest_mv`` (sh_out less vref) at the release
      of the last baseline frame and ``supply_ua`` over the baseline frames,
      which move when a block is dead;
    - ``step_csa_mv``, ``step_shaper_mv`` and ``step_held_mv``: the same
      step as ``baseline_step_lsb`` split by block, probed at each release
      and at the held output;
    - ``adc_errors``: words that are not the conversion of the held level
      probed at ``out``, a check of the bench itself.

    The rows ``system_*`` in ``signoff/gourdpulse.toml`` judge these at
    every corner, with the bench's own checks ``adc_errors`` and
    ``cosim_reversals`` (``d_cosim``'s reports of a step accepted before
    the logic's time). One run takes 2.3 to 2.8 minutes. The figures below come from
    the system bench's runs in ``signoff run signoff/gourdpulse.toml`` on the
    schematic, with the wait of 4000 code-cycles after a code change.

    ==========  ==========  ==========  ========  ==========  ==========  =========
    Corner      test_lsb    test_ratio  baseline  frames      csa_rest    supply
                                        step      read        (V)         (uA)
    ==========  ==========  ==========  ========  ==========  ==========  =========
    tt          95          0.990       0         29          0.423       502
    slow        104.5       1.089       +1        29          0.448       524
    fast        85          0.885       0         29          0.391       484
    slow_cold   102         1.063       +1        29          0.516       523
    fast_hot    86          0.896       0         29          0.332       476
    ==========  ==========  ==========  ========  ==========  ==========  =========

    No output was unknown at any corner. With the earlier wait of 2500
    code-cycles the first baseline reading after the change was 2 to 7 LSB
    high (R23, Design notes 10.3).
