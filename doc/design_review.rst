.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in review and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

1 First review
--------------

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan, and who reported only faults they could show with
a failing case. The table below lists each fault, its fix in the design and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1 nA the Rf pole (13 to 50 us) lowers the held gain at long peaking
       times, so the code of least baseline noise (code 1) is not the code of
       least ENC (near code 14).
     - serious
     - A 50 fF MIM test capacitor in gp_csa, stepped down by 100 mV when
       ``tp`` rises, lets the logic measure the test height at each code; the
       search minimises mean excursion over test height.
     - Test charge built in gp_csa with the sign of arriving electrons; the
       search bench at 1 nA (search_enc_1na) and the model's ENC against code
       at 1 nA (``doc/model_records.rst``).
   * - R2
     - At the 10 pA optimum (code 1) the step rule reaches code 0, the OTAs
       lose their tails and code 0 wins every comparison.
     - serious
     - Codes clamped to 1 to 63, probes inward at the ends, reset code 8.
     - Search bench from codes 1, 8, 32 and 63 with the code checked on
       every clock (search_bench); reset test (logic_reset).
   * - R3
     - 64-sample estimates and one-code steps cannot resolve the ENC slope,
       and "settled" fires by chance.
     - serious
     - Perturbation max(1, c/4), 256 frames per estimate, five peaking times
       of wait, settled after four reversals at d = 1.
     - Search bench, 20 seeds per leakage (search_steps_*, search_enc_*);
       the rule was changed later (section 4).
   * - R4
     - Peak-detector and shaper offsets act as a threshold, so small events
       and baseline samples vanish.
     - serious
     - Auto-zero: while ``pd_rst`` is high the detector runs as a two-way
       follower and stores the live baseline and its own offset.
     - Auto-zeroed gp_pd; the rest_level and rest_level_top rows (30
       samples at tt and slow_cold) hold the released rest level and the
       full-scale top inside the ADC range. ``make mismatch`` records every
       sample: each holds a 1,000-electron event (1.80 to 2.11 mV), and the
       rest level has a sigma of 6.4 mV at tt and 6.8 mV at slow_cold.
   * - R5
     - 1/Gm1 of the CR stage loads the CSA output, so the gain drops 13 to 31%
       at code 63.
     - serious
     - Follower-integrator CR stage: csa_out drives only gates.
     - linearity bench (gain_spread_pct over codes 2, 8 and 32); peaking bench
       at slow.
   * - R6
     - The charge-gain split does not fit beside the 10% MIM spread.
     - serious
     - Typical gain centred at 14.8 mV/fC, signed budget of 1.8% each way,
       CSA open-loop gain of at least 90 dB.
     - linearity bench at every corner (charge_gain row); csa_loop prints
       dc_gain_db.
   * - R7
     - Rf is exponential, so it discharges faster at full scale and a
       linear-pole model misses by 3 to 5%.
     - serious
     - Cf of 0.5 pF keeps the full-scale step near one UT; linearity split
       0.9/0.6/0.3% FS; the model uses the exponential I-V.
     - linearity bench at fast; the model bench at codes 1, 8 and 63 and
       100,000 electrons (model_agreement).
   * - R8
     - gp_bias noise is outside the ENC bench and budget.
     - serious
     - The enc and peaking benches bias the channel through gp_bias with the
       bench reference; the CSA bias gates are low-passed inside gp_csa.
     - enc bench prints bias_share_pct at every corner.
   * - R9
     - No locked configuration judges the DAC array's DRC and LVS.
     - moderate
     - A configuration of kind analog for gp_dac_array, locked before the
       layout is drawn.
     - DAC layout, not drawn yet.

2 Second review
---------------

A second reading of the plan against the specification raised the cases
below. Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - The auto-zero stores the baseline noise at release, so the held value
       carries the output noise twice and the ENC row could pass while the
       held output misses 1,200 electrons.
     - Fixed in the measurement: enc_e weights the shaper output noise
       spectrum by 4 sin^2(pi f D), the transfer of the peak less the
       baseline stored D earlier, with D equal to ten peaking times. Noise
       faster than 1/D counts twice. The detector's own noise is not yet in
       the figure and is listed in ``signoff/pending``.
     - enc bench, and the tests of ``gourdpulse.enc``.
   * - 2
     - Stepping the injection capacitor up pushes positive charge into the
       input, so the test pulse is negative and the detector never sees it.
     - Fixed: the plate rests at ``vtp`` while ``tp`` is low and drops to
       0 V when ``tp`` rises, the sign of arriving electrons.
     - gp_csa transient (design notes); the held test height in a
       transistor channel run at every corner (test_charge).
   * - 3
     - The search subtracts an assumed 0.3 V rest level, so an untrimmed rest
       level biases the search toward low-gain codes.
     - Fixed: the search subtracts the mean of its own 256 baseline
       readings, and its bench moves the model's rest level by 20 mV from
       seed to seed.
     - Search bench (search_enc_10pa, search_enc_1na).
   * - 4
     - The plan centres the typical gain at 14.8 mV/fC while the row judges
       against 15.0, so 13.1% above typical passes the row.
     - Fixed with a project row: gain_tracking holds the gain at every
       corner at most 16.58 mV/fC, 12% above the 14.8 mV/fC centre. The
       sign-off figures carry only the worst corner, so the row is set
       against the design centre rather than the simulated typical gain; the
       low side is already tighter in the locked charge_gain row.
     - gain_tracking row on the linearity bench.

3 Review of the first whole channel
-----------------------------------

The first whole channel was reviewed after it landed, by reading its
netlists, benches and measurement code and by short runs in scratch copies
at each corner, at the crossings of supply and temperature, with 0 to 1 nA
of leakage and under mismatch. The table below lists each fault, the fix in
the design and the row that covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With ff transistors above about 60 C, XM1's drain-edge tunnelling
       cancelled its gate current and csa_out fell to ground (held_ratio
       0.03).
     - serious
     - The input cascode bias is a copy of XM1 on a 40 mV drop, so y sits
       55 to 65 mV above ``in`` and the gate current flows out of ``in`` at
       every corner. XM1 is 4000/0.5 um, which halves that current. The
       channel now reads 1.03 to 1.04 at ff and 85 C (channel_crossings).
     - channel_crossings and channel_dark at every corner; the crossings
       record (``make crossings``).
   * - R11
     - csa_out climbed into the PMOS cascode as leakage rose (40 dB and
       held_ratio 0.31 at slow with 1 nA).
     - serious
     - Lower rest level and a sink biased by weak-inversion copies on
       resistor drops. At slow the gain is 87.6 dB at 10 pA and 80.4 dB at
       1 nA, and held_ratio 0.69 at 1 nA. The 90 dB row stays open at slow,
       because the leakage swing is wider than the window between sink and
       cascode at 1.08 V and 85 C.
     - csa_gain at 10 pA and 1 nA, channel_1na; listed in
       ``signoff/pending`` where missed.
   * - R12
     - Charge gain moves with the code: 13.3 mV/fC at code 1 to 18.5 at
       code 63 at fast.
     - serious
     - Half the input gate current (code 1 at fast now 13.45 mV/fC). Gm3 is
       a copy of the Gm1/Gm2 core. The rise toward code 63 from the mirror
       delay of Gm1 remains.
     - gain_codes_low and gain_codes_high on the linearity bench at codes
       1, 2, 8, 32 and 63; listed where missed.
   * - R13
     - The gain spread over corners left no room beside the MIM (0.870 at
       slow).
     - serious
     - CSA gain at slow up from 76 to 88 dB, matched shaper
       transconductors, the tt gain re-centred with C2.
     - channel, charge_gain and gain_tracking; the channel bench prints the
       split by block (csa_step_mv, shaper_gain, detector_gain).
   * - R14
     - Shaper gain mismatch: sigma 1.84% of the held step at tt.
     - serious
     - Tail and bias units of 72 um2, Gm3 matched to the Gm1/Gm2 core.
       Sigma is now 0.87%.
     - channel_mismatch, 30 samples at tt.
   * - R15
     - Code 1 at fast fell under 30 us in one of 30 samples.
     - serious
     - Larger tail units and DAC diode, both ends re-centred.
     - peaking_mismatch_short at slow and peaking_mismatch_long at fast_hot,
       now the shortest long end, 30 samples each, on the peaking_ends bench.
   * - R16
     - The startup bench passed a dead channel (6.8 ms with csa_out at
       64 uV).
     - serious
     - The bench prints the final csa_out, sh_out less vref and the supply
       current against the operating point's.
     - startup_csa_level, startup_shaper_level and startup_supply at every
       corner, supply and temperature end.
   * - R17
     - The loop benches named a corner and supply of their own.
     - moderate
     - Their ``.lib`` and ``.param vdd`` lines are gone.
     - read

4 Changes since the reviews
---------------------------

Two changes to the plan were made after the reviews above and have not been
reviewed by reviewers who had no part in them. The search rule of the plan
(perturbation d = max(1, c/4), settled after four reversals at d = 1) cannot
settle above code 7, and at 1 nA it wandered over a flat figure, so the
search now probes the lower side first, counts reversals over its moves and
halves d after six reversals (``doc/logic.rst``, section 6, and the
design notes, sections 6.6 and 7.9). It keeps d at 2 or more until the first
halving and halves it at most twice, so it settles at codes 1 to 19 only.
The model's ENC is that of the held step for an event at release, while the
search figure holds the largest excursion over a frame, and the two differ
at 1 nA (design notes, section 7.7). Both stand as open questions for the
next review.

5 Review of the built channel
-----------------------------

The channel with its model, search logic, flow and drawn DAC array was
reviewed again after it landed, from a clean clone's CI, a reading of the
netlists, logic, model and benches, operating points at a failing crossing,
``.ac`` runs from the supply, and the search bench with detector events added
to the model's frames. The table below lists each fault, what was done and
the row or run that covers it. R20, R21, R22 and R26 belong to the event
mode, which is not built yet, and stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Code 63 silent at ss transistors with bcs passives, 1.08 V, -20 C:
       csa_out, the common mode of Gm1 and Gm2, rested at 0.389 V on a
       current times an rppd, and the Gm1/Gm2 tail was in triode.
     - serious
     - csa_out's rest follows the higher of the resistor level and a
       replica of one side of the Gm1/Gm2 input stack, and the core's bleed
       is held at a fixed share of the tail current (design notes, section
       11.1). Code 63 now peaks at 0.96 us there. The channel at ff with wcs
       passives (0.869) and code 1 at ff with wcs passives when hot
       (22.4 us) miss and are listed.
     - The crossing configuration (ss with bcs and ff with wcs passives at
       both temperature ends): channel, peaking at codes 1 and 63, CSA phase
       margin.
   * - R19
     - Supply ripple: 693 e- per mV at tt and 2,800 at slow, against 100.
     - serious
     - Split by node (design notes, section 8): the fold node follows vdd
       through vcp, and the gate of XM2 through the bias sink of ib_csa. The
       sink now has room (2,800 to 458 at slow). A second input cascode
       helped at tt and cost phase margin, so it was removed. Still open.
     - supply_rejection on the supply bench at codes 1, 8 and 63, every
       corner; listed in ``signoff/pending``.
   * - R20
     - Events at random times are read truncated or split.
     - serious
     - Open, with the event mode.
     - ``signoff/pending`` (event_mode).
   * - R21
     - The search fails with radiation present.
     - serious
     - Open, with the event mode.
     - ``signoff/pending`` (event_mode).
   * - R22
     - The model's ENC is not the transistors'.
     - serious
     - Open, with the event mode.
     - ``signoff/pending`` (event_mode).
   * - R23
     - The wait after a code change was 3.2 to 4.2 peaking times.
     - moderate
     - The wait is 4000 code-cycles, at least 5.54 peaking times at every
       code and corner. The search bench checks each release against five
       of the longest peaking times of its code.
     - system_baseline_step on the system bench (first baseline reading after
       the change against the settled ones), and the search bench.
   * - R24
     - The logic drew 0.47 to 0.72 mW with default activity.
     - serious
     - Every register but the timer takes a gated clock. From the activity
       of a gate-level run at the product's counts the logic draws 16.7 uW
       (slow) and 23.9 uW (fast).
     - logic_power and ip_power on the flow bench.
   * - R25
     - The logic had never run the transistors.
     - serious
     - The system bench runs gp_logic in ``d_cosim`` on the transistor
       channel through one estimate and a code change.
     - system_test_height, system_baseline_step, system_frames,
       system_unknown_outputs and the bench's level rows, every corner.
   * - R26
     - Gain stays off after an overload.
     - moderate
     - Open, with the event mode.
     - ``signoff/pending`` (event_mode).
   * - R27
     - CI took 40 minutes on a clean clone.
     - moderate
     - Exact repeats removed (the slow_cold runs of rows that set
       temperature and supply), the enc sweep thinned (every code to 24,
       then every fourth; ten noise points a decade from 10 Hz), shorter
       windows and step limits in linearity, peaking and channel (design
       notes, sections 6.8 and 6.9).
     - The README's table of CPU seconds per bench; ci_time in
       ``signoff/pending`` while over 25 minutes.
   * - R28
     - At ff, 1.32 V, 85 C code 1 peaked at 18.3 us, code 8 gave
       17.5 mV/fC, small charges drooped away.
     - serious
     - Denser DAC units, wider Gm3 diodes, detector keeper (design notes,
       section 12).
     - Every row at fast_hot.
   * - R29
     - The model's 1 nA noise came from 10 pA runs; the search passed on it.
     - serious
     - Fits at both leakages; search rule changed (design notes, 7.8, 7.9).
     - model_enc_10pa, model_enc_1na; search rows.
   * - R30
     - At ss, bcs passives, -20 C out rested at 0.16 V, under the ADC's 0.2 V.
     - serious
     - vref is one NMOS Vgs at the follower's density above an rppd drop
       (design notes, 11.11).
     - rest_level at ss_bcs_cold, both supply ends (crossings).
   * - R31
     - At ss, 1.08 V, -20 C code 63 gave 12.64 mV/fC, 18% under tt: the
       CR stage's 2/36 um tail units had left saturation.
     - serious
     - Pair and degeneration diodes in 64 um fingers, 42 and 26 mV lower
       there (design notes, 12.8).
     - gain_code63 at every corner.
