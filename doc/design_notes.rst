.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each entry records a failure met while the blocks were designed, its cause and
the fix now in the design. Figures are from the schematic, in scratch decks or
in the named bench, at tt unless a corner is given.

1 Bias
------

1.1 Mirror outputs 15% high
    The first gp_bias used plain NMOS mirrors of L = 2 um. With the blocks'
    PMOS diodes holding the outputs near 0.7 V against 0.4 V in the reference
    diode, every output carried 20% (L = 2 um) or 15% (L = 4 um) more than its
    share, because the lv NMOS has a low Early voltage. Wide-swing cascodes now
    hold every bottom device at the same drain voltage, and the outputs are
    within 1.5% of their share at all four corners.

1.2 Reference string spread
    A string of rhigh gave vref from 0.69 V to 0.94 V over the corners,
    because rhigh rises strongly at cold and at the wcs corner. An rppd
    string then gave 0.52 to 0.63 V. The string now gives vtp only, and
    vref is one NMOS Vgs above an rppd drop (11.11).

1.3 Bias noise in the ENC
    The enc bench put 23% of the output noise power at code 1 in gp_bias,
    mostly 1/f noise of the 4/4 um mirror units that the CSA copies about 33
    times. The units are now 4/12 um, which lowers the mirrored noise current
    at 1 kHz by 2.5 times, and the bias share at code 2 fell to 7%.

1.4 Noise on vref
    After the CSA noise was lowered, vref carried about 21% of the output
    noise power at the best code, mostly 1/f noise of the PMOS copy XMS3 and
    its diode. A MOS capacitor on vref cannot help, because with the 100 kohm
    string the corner of even 100 pF is above 10 kHz. Copies of 8/16 um
    instead of 8/4 um halved the noise density at vref, but they raised vcn
    and the CSA's operating point then failed at slow_cold, so the copies
    are back at 8/4 um. The noise is now filtered instead (1.6).

1.5 Zero-current state
    vcn comes from a PMOS copy of a branch that vcn itself cascodes, so
    gp_bias also rests with no current at all. At slow_cold the operating
    point of the whole channel fell into that state at most codes (iref near
    5 V, vref at 0), and the peaking and enc benches read nonsense there. A
    weak always-on PMOS (0.15/40 um, 50 to 220 nA) now holds vcn off ground.

1.6 vref filter
    At the best code (code 10 at tt) the enc bench put 23% of the output
    noise power at ``sh_out`` in XMS0, XMS2 and XMS3, which reach it through
    Gm3 with a gain near one below the shaper's corner. vref drives only the
    gates of Gm3, so its source now feeds vref through a 20 Mohm rhigh
    (XRF) into a 20 pF MIM capacitor (XCF), a corner near 400 Hz, below
    1/D at every code. A MOS capacitor was not used, because its gate
    leakage would flow through XRF. Gm3's gate draws 8 to 77 pA at ff
    from -20 to 85 C (scratch run of the 160/1 um input device), under
    2 mV on XRF. Without the detector's noise the held ENC at code 10 fell from
    657.7 to 622.5 e- (enc bench at tt, its files read again without the
    detector spectra). The unweighted share of XMS2 and XMS3 at ``sh_out`` stays near
    14%, because it is noise below the corner, which the stored baseline
    cancels. The start-up settling time at tt is unchanged at 2.17 ms.

2 Charge-sensitive amplifier
----------------------------

2.1 Input device type
    The input device was chosen from ``.noise`` of both types at 2000/1 um
    and 360 uA with 50 pF at the input, through an ideal CR-RC. The table
    below gives the result.

    ============================  ===========  ===========
    Quantity                      NMOS         PMOS
    ============================  ===========  ===========
    Vgs                           0.168 V      0.445 V
    gm                            9.7 mS       7.1 mS
    Cgg                           4.6 pF       11.1 pF
    Gate current                  6 pA         1.1 nA
    Noise at 1 Hz (nV/rtHz)       274          520
    Noise at 100 kHz (nV/rtHz)    1.35         2.4
    Best ENC, ideal CR-RC         212 e-       545 e-
    ============================  ===========  ===========

    NMOS was chosen. Its flicker power is 3.6 times lower, and the PMOS gate
    current alone would be a hundred times the detector leakage.

2.2 Open-loop gain of 80 dB
    The lv NMOS has gds/ID of 0.5 to 0.9 per volt even at L = 4 um, so the
    first cut reached only 79.6 dB. A cascode on the input device (XM1C) and a
    two-cascode output sink raised it to 91 dB at tt.

2.3 Fold source in triode
    With the fold node too high, XM2 entered triode and took signal current
    from the PMOS cascode, for 80 to 87 dB. XM2 is now 8 um long, with about
    0.3 V across it set by one high-overdrive diode, and XM3 works in weak
    inversion.

2.4 Open-loop gain at 1.08 V (open)
    Three stacked PMOS devices do not fit at 1.08 V, and XM3 keeps only 0.08
    to 0.16 V. The csa_loop bench gives 76 dB at slow and 84 dB at slow_cold
    against the 90 dB budget, which costs about 2.5% of charge gain at slow
    and is one cause of the channel row's miss there (0.870 against 0.88).

2.5 Gate tunnelling of the bias mirror
    XM2 and its copies draw about 20 nA through their gates. A 1 Gohm gate
    filter turned XM2 off, and at 100 Mohm the gate current's shot noise
    raised the ENC. Without a filter the bias chain's noise, copied 33 times,
    gave 1,019 e-. The filter is a 1 Mohm rhigh with the 55 pF gate of XM2,
    a pole near 3 kHz, not the 100 Hz of the plan.

2.6 Cascode-gate noise
    Noise on the cascode gates reaches the input current through the gds of
    XM1. The first vcn1 diode alone gave 650 e-. The cascode biases are now
    low-impedance stacked diodes of large area.

2.7 Phase margin
    The first cut had 31 degrees at 5 pF, because the large XM3 and XM2 drain
    put a pole near 12 MHz. XM3 at L = 1 um and a 1.35 pF MIM at the output
    give 68 degrees.

2.8 Finger count
    At the same W and L, moving XM3 from four to six fingers shifted Vsg by
    about 60 mV and the gain by 3 dB. The finger counts in the netlist are the
    simulated ones and must be kept.

2.9 Fold-source gate filter noise
    In the enc bench the 1 Mohm rhigh that filters the gate of XM2 was the
    largest single source (20% of the output noise power at the best code),
    and the CSA as a whole 65%. A larger resistor alone did not help: below
    the corner, the gate shot noise of XM2 sees the whole resistor. The
    mirror diode XMPD now closes a loop through a 3 Mohm XRB, with a gain of
    about 6 set by a helper diode and a 50 kohm rppd, so the low-frequency
    impedance is R/(1 + gain) while the corner stays near 2.7 kHz. XM2 was
    doubled in area, because its gate shot noise on its own gate capacitance
    goes as 1/area, and the vcn1 stack now carries 41 uA for a lower
    impedance. The CSA noise power fell to 0.44 of its value, and the input
    device is now the largest CSA source.

2.10 Side effects met on the way
    A plain helper diode took half of the reference current, because it sits
    0.2 V below ibf. XMPD ran 10% high against its copies from its lower
    drain voltage and was resized. Moving the rest-level copy XMPF onto the
    filtered gate lost its exact level, so XMPG now copies the helper as well.
    A 10 Mohm XRB pulled ``ib`` down to 0.25 V, where the gp_bias sink loses
    5%. Above about 0.43 V on the input cascode node, the drain-edge gate
    tunnelling of XM1 cancels its gate current, the Rf current goes to zero
    and csa_out falls to ground (seen at fast), so that node is held near
    0.37 V.

2.11 Input gate current at hot and high supply
    At ff, 1.32 V and 85 C, a crossing outside the sign-off corners, the edge
    tunnelling of XM1 (about -70 pA) nearly cancelled its gate current
    (+60 pA), and csa_out collapsed (channel held_ratio 0.027). The gate
    current of a lone 2000/1 um device at 310 uA, from a scratch DC sweep,
    is +93 to +119 pA at ff and 85 C with the drain 50 to 100 mV above the
    gate, and -108 pA with it 0.29 V above, where the old bias held it. The
    cascode bias is now a copy of XM1 at the stack's current density on a
    40 mV resistor drop, so y sits 55 to 65 mV above ``in`` at every corner
    and the net gate current flows out of ``in`` everywhere. The channel
    read 1.025 at ff, 85 C (both supplies) right after this change, and
    after the shaper work of section 3 it reads 1.034 and 1.039 there and
    1.083 at fast with no leakage (channel_crossings and channel_dark in
    the sign-off run of this revision).

2.12 Input device geometry
    The gate current rises steeply with Vgs, so a 4000/0.5 um device of the
    same 2000 um2 carries about half the gate current of the 2000/1 um one
    at the same drain current (scratch DC sweep with the drain 50 mV above
    the gate: 55 against 106 pA at ff and -20 C, 22 against 46 pA at tt,
    8 against 18 pA at ss and 85 C). Its input noise at 327 uA is also
    lower (7.8 against 8.8 nV/rtHz at 1 kHz, 1.57 against 1.75 nV/rtHz at
    100 kHz, scratch ``.noise`` of the lone device at tt), so XM1 is now
    4000/0.5 um. Its finger width stays at 25 um.

2.13 Sink bias over temperature
    The sink cascodes were biased by small strong-inversion diodes, whose
    Vgs rises with temperature while that of the weak-inversion XM4 and
    XM4B falls. z2 was 60 mV higher at 85 C than at -20 C, and with
    csa_out below about 0.45 V the sink left saturation when hot (cascode
    gain gm/gds of XM4B under 1). The biases are now weak-inversion copies
    of XM4 and XM4B on rppd drops of 0.22 and 0.34 V, so z and z2 follow
    the resistors.

2.14 Headroom and open-loop gain at 1.08 V (open)
    csa_out rises by 185 mV from no leakage to 1 nA at ss and 85 C,
    because Rf is exponential, while x sits only 0.34 V below vdd, which
    the 8 um fold source needs (0.1 V less put XM2 into triode and cut the
    gain to 80 dB, scratch operating point at ss). At 1 nA csa_out came
    within 24 mV of x at slow (40 dB, held_ratio 0.314). Three attempts
    were recorded, each from the csa_loop bench at slow with 50 pF:

    ============================================  ==========  ==========
    Attempt                                       10 pA (dB)  1 nA (dB)
    ============================================  ==========  ==========
    before: rest level from a 270 kohm va         77.5        40.8
    1: rest 0.2 V lower (190 kohm va)             81.9        85.8
    2: sink bias of 2.13, 225 kohm va             86.9        68.5
    3: sink bias of 2.13, 205 kohm va (kept)      87.6        80.4
    ============================================  ==========  ==========

    The other corners read 89.8 dB or more at both leakages. The window
    between the sink (about 0.42 V when hot) and the cascode (x less
    0.13 V) is narrower than the leakage swing at 1.08 V and 85 C, so the
    csa_gain row stays open at slow. A regulated cascode on XM3 or a slow
    servo on the Rf gate would close it. The servo was not built, because
    it must be slower than the Rf pole (up to 3 ms with no leakage) and
    the channel must start within 10 ms.

2.15 Rest level and the shaper
    Lowering csa_out from 0.58 to 0.42 V at tt moved the shaper's peak
    gain from 1.516 to 1.472, because the tails of the split core then
    sit at a lower drain voltage (channel bench, shaper_gain). The held
    ratio at tt fell from 0.995 to 0.967 with the CSA's own step
    unchanged (6.37 against 6.38 mV).

2.16 Rf pole at the long peaking times (open)
    Rf carries the leakage and the input gate current, so its
    small-signal resistance is n UT over 15 to 65 pA at 10 pA of leakage,
    and its pole costs gain at the long peaking times. The linearity bench
    at fast reads 13.45 mV/fC at code 1 against 16.37 at code 8 (about
    -16% from Rf, the rest from the shaper). Halving the gate current
    (2.12) raised code 1 from 13.3 to 13.45 mV/fC. Without pole-zero
    cancellation of Rf in the CR stage, the gain at code 1 stays about 7%
    (tt) to 18% (fast) below that at code 8.

3 Shaper
--------

3.1 OTA gain of 20
    With a plain mirror load the OTA gain was only 20, because the lv NMOS
    has an Early voltage near 1.5 V in weak inversion at any length. The five
    Gm2 and Gm3 outputs on ``out`` then cost about 10% of the shaper gain and
    left a 6 mV pedestal. Both pair drains now go to PMOS diodes, and the
    output sees a PMOS mirror and a self-cascoded NMOS mirror (gain near 300).

3.2 Tail mirror bent over the codes
    With 8/4 um tail units the DAC diode kept only 64 mV of Vds at code 1
    while the tails sat at 0.54 V. The tails then carried 51% more than their
    share at code 1 and 10% at code 63, and tau at code 1 fell to 19.8 us at
    slow. Narrow 2/4 um units fixed it. Self-cascoded tails were tried and
    failed, because the diode's upper device entered triode at low codes.

3.3 Degeneration too wide
    At 160 um the degeneration devices dropped below 2 UT at code 1, turned
    partly resistive, and Gm per ampere rose by a third. They are now 40 um.

3.4 Mirror 1/f noise
    Small PMOS mirrors (4/2 um) gave 1,150 to 1,200 e- of shaper noise. Larger
    mirrors delay Gm1 and raise the peak gain at code 63 (6% at 8/4 um, 12% at
    12/6 um).

3.5 Shaper noise
    The enc bench put 70% of the held-sample noise at the best code in the
    shaper, mostly in the PMOS mirrors of Gm1. A weak-inversion 8/4 um PMOS
    mirror adds about 1.7 times 2qI, and Gm1's noise reaches ``out`` through
    a low-pass path with a gain of 4, while the signal is band-passed. Gm1
    and Gm2 now share one input core (gp_ota_split) whose two outputs carry
    Gm in the ratio 1 to 4, so that noise made in the core is band-passed
    like the signal. PMOS bleed currents take part of each pair current off
    the mirrors, C1 and C2 are about 11.4 and 12.2 pF with tails to match,
    and the shaper's own held noise fell from 969 e- to 332 e-.

3.6 Finger widths
    A 64 um single-finger PMOS carried 1/70 of its share, because the
    model's current per um falls 5 times at 32 um and 70 times at 64 um. A
    16 um NMOS finger in a mirror of 2 um fingers carried 1.5 times its share
    and pulled ``out`` to 15 mV. Every mirror now uses equal fingers, PMOS
    fingers are at most 8 um, and NMOS self-cascode bottoms are 0.5/10 um.

3.7 Bleed side effects
    A bleed of 0.6 in Gm3 starved its mirror when ``out`` rose 50 mV and
    doubled the nonlinearity (0.24 to 0.52% FS), so Gm3's bleed is 0.3. The
    bleed came out about 20% above its drawn share, because its bias unit
    sits at a higher Vds than the tails, and it costs about 2.5% of the core's
    Gm. The output mirror ratio is therefore 4.125 on paper, 4.03 in the AC
    run. With 4/4 um PMOS fingers the core pair entered triode at ss, 85 C,
    0.75 V common mode and code 63 (1% nonlinearity); 6/3 um fingers lower
    Vsg by 25 mV and fix it.

3.8 Shaper gain under mismatch
    The channel bench with 30 mismatch samples at tt and code 8 gave a
    held_ratio of 0.959 to 1.045 (sigma 1.84%), nearly all of it in the
    shaper. Gm3 was a two-unit transconductor of its own with a 16 um2 tail
    and 15 um2 mirror bottoms, and the peak gain goes as
    Gm2 / sqrt(Gm1 Gm3). Gm3 is now a copy of the Gm1/Gm2 core with only the
    three-finger output and gate dummies in place of out4, and every tail
    unit, bias unit and DAC diode unit is 72 um2 instead of 8 um2 (now
    2/36 um, section 12.2).
    The same run (``signoff sim signoff/gourdpulse.toml channel --corner tt
    --samples 30``, schematic) now gives 0.962 to 0.992 (sigma 0.88%)
    around a nominal 0.976.

3.9 Peak gain over corners
    The shaper's own peak gain was measured in a scratch deck that drives
    ``in`` from a stiff 5 mV step at 0.6 V, with gp_bias, gp_dac and a 120 fF
    load on ``out``. Gm2 / Gm3 came from two differently built
    transconductors, and the gain at code 8 moved by -1.6% at slow and +2.6%
    at fast. With Gm3 built as a copy of the core, the gain at code 8 is
    matched to within the figures below, which miss the aim of 0.5%. The
    rest comes from the mirror delay of 3.10, which scales with the gate to
    MIM capacitance ratio and so follows the corners. The table below gives
    the gain at code 8 (schematic, scratch deck).

    ==========  ==============  ==============
    Corner      Before          Now
    ==========  ==============  ==============
    tt          1.531           1.502
    slow        1.506 (-1.6%)   1.489 (-0.8%)
    fast        1.571 (+2.6%)   1.525 (+1.5%)
    slow_cold   1.499 (-2.1%)   1.484 (-1.1%)
    ==========  ==============  ==============

    Gm3 does not take the core's bleed of 0.6. The shaper output swings by
    up to 50 mV against vref, against 32 mV at the core input, and a bleed
    of 0.6 would starve a mirror side at full scale (see 3.7), so Gm3's
    bleed is six fingers a side (about 0.33). With Gm3 equal to Gm1 and C2
    equal to C1, the peak gain at code 8 fell by 3%, and the channel at tt
    read 0.966 (30 samples 0.952 to 0.982). C2 is therefore 86/86 um, 2%
    below C1 in area, which brings the gain back by about 1%. At 85/85 um
    the scratch deck gave 2.1% more gain, which on the linearity run at fast
    (16.24 mV/fC with C2 at 87/87 um) would reach 16.58 mV/fC, the limit of
    the gain tracking row.

3.10 Peak gain over codes (open)
    The peak gain rises with the code at every corner, by 4.3% (slow) to 8.1% (fast) over
    codes 1 to 63 in the scratch deck, against an aim of 1%. At code 1 it is
    within 1% of the ideal 4/e. The mirror poles at d1, d2 and n3 delay Gm1
    against C1, so v1 overshoots and the CR stage passes a larger pulse. In
    weak inversion the delay scales with 1 / I as tau does, but the NMOS
    bottoms (0.5/10 um fingers) reach moderate inversion at high codes, so
    the delay grows against tau there. Probes at tt, codes 1 and 63, on the
    matched core gave the spans below. None was kept, because each costs
    matching or noise for less than half of the error.

    ===============================================  ==========  ===========
    Probe                                            Span        ENC at tt
    ===============================================  ==========  ===========
    matched core, C2 87/87 um                        +6.7%       644.7 e-
    PMOS mirrors at L = 1.5 um                       +4.6%       not run
    NMOS bottoms four times wider                    +8.1%       not run
    NMOS bottoms at L = 5 um                         +5.0%       650.6 e-
    ===============================================  ==========  ===========

    A fix that holds over codes needs a zero in the Gm1 loop that tracks
    the mirror delay, for example a series device on C1 biased from idac,
    or mirrors that stay in weak inversion at code 63 without more gate
    area.

3.11 Peaking time at the end codes under mismatch
    Code 1 rested on one DAC unit and a 16 um2 tail, and over 30 samples at
    fast its peaking time spread from 29.9 to 32.8 us (sigma 2.5%). With the
    72 um2 units the peaking_ends bench gave the figures below (schematic,
    ``signoff sim signoff/gourdpulse.toml peaking_ends --corner C --samples
    30``). With 38 diode units the long end kept only 3.9% over 30 us at
    fast (31.16 to 32.69 us, sigma 1.3%) and the short end 7.2% under
    1.5 us at slow (1.364 to 1.392 us, sigma 0.5%), so the diode had 39
    units to centre both ends, and the worst samples kept 5.0% at the short
    end and 5.9% at the long end. With the 2/36 um units of section 12.2 the
    diode has 37 units, and the clean-clone CI run gives 1.395 to 1.429 us
    at code 63 at slow and 33.14 to 34.68 us at code 1 at fast over the
    same 30 samples.

    ==========  ============================  ============================
    Corner      Code 63 (us)                  Code 1 (us)
    ==========  ============================  ============================
    slow        1.395 to 1.425 (sigma 0.5%)   45.32 to 47.06 (sigma 1.0%)
    fast        0.853 to 0.879 (sigma 0.7%)   31.76 to 33.34 (sigma 1.3%)
    ==========  ============================  ============================

3.12 Other rows after the change
    The rows below were run once on the final netlist (schematic), except
    the two marked with an earlier diode count or C2. The shaper_loop deck
    still carries its own copy of C2 at 90/90 um, so its Gm3 loop sees 9%
    more capacitance than the shaper does.

    ===============================  ==============  =======================
    Row                              Before          Now
    ===============================  ==============  =======================
    enc at tt                        658 e-          647.9 e- (38-unit diode)
    power at tt, code 63             0.609 mW        0.621 mW
    shaper_phase_margin, worst       86.8 deg        92.0 deg (slow_cold)
    linearity at fast                0.96% FS        1.02% FS (C2 87/87 um)
    ===============================  ==============  =======================

3.13 Typical gain below its centre
    With the CSA's lower rest level (2.15) and C2 of 86 um, the held ratio
    was 0.962 at tt and 0.868 at slow_cold, under the channel row's 0.88,
    while fast read 1.061. The spread between fast and slow_cold leaves a
    window of +1.4% to +2.1% for the whole gain, bounded by the channel row
    at slow_cold and by gain_tracking (16.58 mV/fC) at fast. C2 of 85.3 um
    gave +0.7%, because the peak gain does not scale with 1/C2, and C2 of
    84.3 um gives +1.7%: 0.979 at tt, 0.884 at slow_cold, 1.080 at fast
    and 16.44 mV/fC at fast on the linearity bench (``signoff sim`` at each
    corner, schematic).

4 Peak detector
---------------

4.1 PMOS charging device
    The first charging device was a PMOS mirror, whose gate had to come within
    0.1 V of vdd to cut off. Its source went into triode, the loop gain there
    was about 20, and ``out`` crept up by 37 mV over 100 us. An NMOS follower
    into ``out`` keeps the gate mid-rail, where it can be cascoded.

4.2 Separate reset output
    A separate two-way output for reset stored a state offset from the
    charging device's edge of conduction by the mirror copy errors (about
    1 uA). The reset now samples with the OTA following ``in`` on its own
    output node.

4.3 Soft threshold
    A single-stage OTA with a gain of 50 to 100 lost 0.5 mV events at 0.8 us
    peaking. A preamplifier in front of the OTA fixed it.

4.4 Droop through the diode
    A diode straight into ``out`` leaked ``out`` into the gate during hold
    (1.9 nA, 5.5 mV of droop). The diode now charges a replica capacitor.

4.5 Release overshoot
    On an abrupt release the 3 uA reset current still in the follower pushed
    ``out`` up by 10 to 25 mV, which then acted as a dead zone. A kick
    capacitor disturbed the feedback node. Ramped pull-downs, late series
    switches and a feed current fixed it.

4.6 Oscillating auto-zero loop
    Large mirrors (24/2 um) put poles near 5 MHz and the auto-zero loop
    oscillated. Mirrors of 6/1 um and a lower OTA current fixed it. A 75 fF
    gate-to-out compensation capacitor was rejected, because the gate falling
    into hold kicked ``out`` down by 16 mV.

4.7 Phase margin near the crest
    The loop bench first judged peak mode at 100 nA of charging current only.
    Just ahead of the crest the charging current falls to about 10 nA, where
    the margin was 44 degrees at tt and 35 degrees at fast. The bench now
    judges that state as well. The cause was the charge diode XMD, which
    carried only 3.3 nA at the crest, so its gm against about 10 fF on the
    gate put a pole near 1.8 MHz beside the 1.09 MHz crossover. A standing
    current of 5 to 12 nA through XMD (eight long NMOS in series, cascoded by
    a device whose gate is the charge gate, so the sink turns off in hold)
    raised the crest margin to 72 to 75 degrees. A plain sink without that
    cascode drained the replica by 175 mV over 20 us of hold, and 20 nA lowered
    the margin again because the diode and replica no longer cancel the
    follower pole.

4.8 Detector noise in the ENC
    The enc bench now adds the detector's own noise, from two copies of
    gp_pd with their own gp_bias: a tracking copy in peak mode at 10 nA,
    whose output noise is referred to the input by the measured gain of
    5.01, and an auto-zero copy whose stored error (fb less a fifth of out)
    is already referred to the input. At tt and code 10 the tracking part
    gives about 105 e- and the stored sample about 213 e- (scratch run of
    the enc deck). The sample is mostly the preamplifier: XP1 and XP2 give
    33% of its power and their loads XPD1, XPD2, XPX1 and XPX2 a further
    35%, over the auto-zero loop's bandwidth of several MHz. The
    detector's share of the held variance (``pd_share_pct``) is 12.7% at tt
    and 12.1% at slow.

4.9 Gain over corners (open)
    The detector gain (held step 20 us after the crest of ``sh_out``, over
    the ``sh_out`` excursion, 20,000 e-) was read in a scratch copy of the
    channel bench. Its moves against tt are given below.

    ======  ======  ======  ======  =========
    Code    tt      slow    fast    slow_cold
    ======  ======  ======  ======  =========
    1       4.961   -0.44%  +0.21%  +0.08%
    8       4.951   -0.86%  +0.51%  +0.32%
    63      4.947   -1.54%  +0.81%  +0.34%
    ======  ======  ======  ======  =========

    Droop is about 0.3% over the 20 us at every corner, so the spread is in
    the acquisition. At slow and code 63 ``out`` lags ``sh_out`` by about
    0.3 us on the rise and peaks 0.4 us late and 1.2% low. The charging
    device works in weak inversion, so its time constant is n UT over the
    slope of ``out``, which the loop gain must cover, and n UT grows with
    temperature. Doubling the OTA tail (XMT 3/2 um) moved code 63 only from
    -1.54% to -1.20% at slow and from +0.81% to +0.69% at fast, both
    against the unchanged tt figure (scratch run), so it was not kept. A standing sink on ``out`` that is switched off in hold,
    to keep the charging device at a higher gm through the crest, is the
    next fix to try. The detector part of the gain spread is still open.

5 DAC
-----

5.1 Settling of the code sweep
    The first dac_dnl deck ran an operating point for every code. Each one
    needed gmin stepping, and 30 mismatch samples took 44 CPU minutes. The
    deck now counts through the codes in one transient, 2 us a code, which
    gives the same DNL in a quarter of the time.

Layout
~~~~~~

5.2 pSD spacing in the unit column
    The first DRC of the drawn array (``signoff run signoff/gp_dac_array.toml
    --only drc,lvs``) reported pSD.b at 100 places. The pSD of each PCell ends
    0.18 um past its Activ, and the cascode and the switch above it are 0.3 um
    apart, so the implants were 0.06 um apart against 0.31 um. One pSD
    rectangle now covers the device column of every unit, and DRC is clean.

5.3 Wiring far above the estimate
    The extraction (``signoff extract signoff/gp_dac_array.toml``, capacitance
    only) gives 0.59 pF on iout, 0.60 pF on idump, 0.70 pF on vb and 0.56 pF on
    vc, ten times the 40 fF and 60 fF wire-load estimates of the schematic.
    Every column carries all 16 tracks over the whole core height, so that
    each unit is wired the same way, and most of this is coupling between
    neighbouring tracks. dac_dnl on the extracted array still gives 0.092 LSB
    at tt over 30 samples (``signoff sim signoff/gp_dac_array.toml dac_dnl
    --corner tt``). The estimates are removed from the netlist, because the
    extraction now carries the wiring.

6 Channel and benches
---------------------

6.1 Memory of the code loops
    In the first whole sign-off run, three of the four enc runs were killed
    near 12 GB, because ngspice kept every node of 63 transients and the
    per-device noise vectors of 63 noise runs. The decks now save only the
    node they measure and destroy every plot but the constants at the end of
    each code, and an enc run stays near 200 MB.

6.2 Spurious peak at fast
    The same run read a peaking time of 0.026 us at one corner, because the
    first zero of the slope after the charge pulse was a glitch, not the
    crest. The peaking deck now looks for the zero of the slope only near the
    largest sample.

6.3 Gain split by block
    The channel bench prints the CSA step 1 us after the charge, the
    shaper's peak over that step and the detector's held step over the
    shaper's peak, for 20,000 electrons at code 8. The table below gives
    each term against tt, before the changes of 2.11 to 2.15 and 3.8 to
    3.12 and after them (``signoff sim`` of the channel bench at each
    corner, schematic, DAC array extracted after).

    ==========  =========  ==========  ===========  =========  ==========  ===========
    Corner      CSA        Shaper      Detector     CSA        Shaper      Detector
                before     before      before       after      after       after
    ==========  =========  ==========  ===========  =========  ==========  ===========
    slow        -11.0%     -0.7%       -0.9%        -9.2%      +1.2%       -0.9%
    fast        +10.8%     +0.4%       +0.5%        +10.8%     -0.9%       +0.5%
    slow_cold   -9.6%      +0.1%       +0.3%        -9.0%      -1.1%       +0.3%
    ==========  =========  ==========  ===========  =========  ==========  ===========

    The MIM alone moves the CSA step by -9.1% and +11.1%. The held ratio at
    tt went from 0.995 to 0.979 (2.15, then C2 of 84.3 um re-centred the
    shaper), at slow from 0.870 to 0.892, at slow_cold from 0.903 to 0.884
    and at fast from 1.112 to 1.080.

6.4 Start-up transient at ff and 85 C
    With the supply ramp run from the operating point at full supply, the
    startup bench stopped at ff, 1.32 V and 85 C with "timestep too small"
    on ``iref`` 77 us into the run, so three start-up rows gave no value
    (first whole sign-off run of this revision). A step limit of 2 us
    instead of 10 us lets it finish at every corner, supply and
    temperature end.

6.5 Shaper silent at code 63 at one crossing
    The crossings run (``make crossings``) found no peak at code 63 with ss
    transistors and bcs passives at 1.08 V and -20 C, while code 1 works and
    slow_cold (the same with wcs passives) reads 1.40 us. The DAC output
    node sat at 0.31 V, which is its normal level. The cause and the fix
    are in 8.1.


6.6 Search wandering at 1 nA
    The first search bench run around the behavioural model read 201 steps
    and an excess of 11.85% at 1 nA, with six seeds unsettled and others
    settled at codes 14 to 18 (10 pA: 92 steps, 3.19%). The search then
    halved d after four reversals in a row and doubled it again after a
    second move in the same direction. At 1 nA the figure is nearly flat
    from code 6 to code 19, because the baseline reading holds the largest
    excursion over two peaking times, so the long frames of the low codes
    carry more slow noise than the ENC of an event at release. A halving
    took codes 12 to 15 straight from d = 3 to d = 1, where the walk could
    settle. The search then probed the lower side first after every move,
    counted reversals over the moves until a second move in the same
    direction, and halved d once only, after six reversals, rounding up
    (the halving changed again in 7.9). The search bench then read 38
    steps and 3.19% at 10 pA, 87 steps and 3.27% at 1 nA, with no failure,
    around the model of that time (7.8).

6.7 Bench speed-up
    CI took 31 min 50 s on 8 cores, over its aim of 30 minutes. The ngspice
    statistics (``rusage``) of the enc deck at tt put about 3.5 s of each
    analysis in its operating point, which needs gmin stepping, 2.4 s in each
    ``reset`` and 4.8 s in the transient of each code. The detector copies
    of the enc deck raised the operating point from 661 to 1034 iterations.
    The benches now keep their charges, codes, leakage, detector, loads and
    edges, and save their run time as follows.

    The code loops of enc, peaking, peaking_ends and linearity set the code
    on the drive sources with ``alter``, in place of ``alterparam`` and a
    ``reset`` for every run, and linearity sets its charge pulse the same
    way. enc removes its detector copies (``copies = 0`` and one ``reset``)
    after the detector noise runs, because nothing in the code sweep reaches
    them. A noise run with a ``save`` list stops with no data, so enc deletes
    the save of sh_out before each noise run.

    enc, peaking and peaking_ends simulate the charge response over three
    nominal peaking times (150 us / code) in place of six, with the same
    step. The crest comes within 1.8 nominal peaking times at every corner
    (code 63 at slow), and a crest in the last third of the window is
    simulated again over six. Up to the stop time the waveform is the same
    as before, so every peaking time is unchanged.

    linearity limits its step to 0.5 us / code, as peaking does, in place of
    0.2 us / code. dac_dnl limits its step to 200 ns in place of 50 ns,
    because the steps after each code edge are set by the truncation error
    either way. startup limits its step to 4 us in place of 2 us (see 6.4),
    and all 40 runs of the bench finish at the four corners and the nine
    supply and temperature points.

    The table below gives each figure before and after, from ``signoff sim``
    of the bench alone at the named corner (schematic, DAC array extracted).
    dac_dnl and peaking_ends ran three mismatch samples, and their figures
    are the worst of the three. The startup figure at fast is at 1.32 V and
    85 C. CPU is the user time of the command in seconds, on a machine shared
    with other runs, so it compares only within a row. The startup times
    after come from the run folders of the whole bench, whose 40 runs took
    1,436 s.

    ============  ==============  =========  ========  ========  ======  ======
    Bench         Figure          Corner     Before    After     CPU     CPU
                                                                 before  after
    ============  ==============  =========  ========  ========  ======  ======
    enc           enc_e (e-)      tt         644.0     644.4     1050    444
    enc           best_code       tt         9         9
    enc           enc_e (e-)      slow       704.4     704.3     1027    379
    enc           best_code       slow       7         7
    linearity     gain_mv_fc      tt         14.9634   14.9648   788     374
    linearity     inl_pct         tt         0.4235    0.4323
    linearity     gain_min_mv_fc  tt         13.873    13.874
    linearity     gain_max_mv_fc  tt         15.842    15.845
    linearity     gain_mv_fc      slow       13.6658   13.6662   804     303
    linearity     inl_pct         slow       0.2831    0.2832
    linearity     gain_min_mv_fc  slow       13.508    13.510
    linearity     gain_max_mv_fc  slow       14.125    14.127
    peaking       tp_short_us     tt         1.0987    1.0987    496     290
    peaking       tp_long_us      tt         43.148    43.148
    peaking       tp_short_us     slow       1.4033    1.4033    495     287
    peaking       tp_long_us      slow       45.591    45.591
    peaking_ends  tp_short_us     tt         1.0978    1.0978    47      29
    peaking_ends  tp_long_us      tt         42.384    42.384
    peaking_ends  tp_short_us     slow       1.4021    1.4021    48      31
    peaking_ends  tp_long_us      slow       44.833    44.833
    dac_dnl       dnl_lsb         tt         0.03838   0.03838   150     113
    dac_dnl       dnl_lsb         slow       0.03534   0.03532   155     118
    startup       settle_ms       tt         2.2786    2.2780    62      32
    startup       settle_ms       fast       1.6663    1.6654    63      35
    ============  ==============  =========  ========  ========  ======  ======

    Both peaking benches gave the same time at every code and sample, and
    no run reversed a code. The worst change of ENC at any code was 0.11%
    (code 1 at tt), from the operating point, which differs within its
    tolerance of a few microvolts once the copies are gone. The INL at tt
    rose by 0.009% FS at code 1, where the held step of 1,000 electrons
    moves by about 30 uV with the step limit (1.785 mV at 0.2 us,
    1.756 mV at 0.5 us and 1.777 mV at 1 us, scratch runs). The worst
    change of DNL in any one sample was 0.0004 LSB.

    The last whole run before the change spent about 11,500 CPU seconds,
    with startup still at 10 us. With the ratios above, a whole run is
    estimated at about 6,900 CPU seconds. A whole run has not been made
    since the change.

6.8 Bench CPU time
    A whole CI run still took well over its aim. The last one spent, in CPU
    seconds summed over its runs, 2,133 in linearity, 1,555 in dac_dnl,
    1,469 in peaking, 1,335 in the model bench and 1,259 in channel. The
    ngspice statistics (``rusage``) of scratch copies of the channel and
    linearity decks at tt put about 2.3 s of each run in netlist expansion,
    2 s in an operating point of 540 to 790 iterations and the rest in
    transient steps, nearly all of them held at the step limit. Every
    operating point of the channel, at every corner, begins with a direct
    Newton attempt of 100 iterations that fails, and is then found by
    dynamic gmin stepping. A linearity run at code 63 took 1,700 steps, 630
    of them before the release at 5 us, while the channel sat at its
    operating point. The changes below keep every charge, code, leakage,
    detector, load and edge.

    linearity, peaking, peaking_ends and channel skip the direct Newton
    attempt (``.option noopiter``). Gmin stepping then starts from zero
    instead of from the failed iterate, so the operating point differs
    within its tolerance. This alone moves the peaking time of code 1 by up
    to 0.21% (fast), because its crest is broad, and the height of code 1 in
    peaking_ends by 0.26%. A scratch run of five codes with the other
    changes to peaking but without this one moved no code by more than
    0.01%.

    linearity releases the detector at 1 us instead of 5 us, and peaking and
    peaking_ends inject the charge at 0.2 us instead of 1 us. Nothing moves
    in the channel before that edge, and the time from release to the
    charge is unchanged. peaking and peaking_ends simulate 2.1 nominal
    peaking times after the charge (105 us / code) instead of three, and a
    largest sample later than 1.9 is simulated again over six, as before.
    The crest comes within 1.8 nominal peaking times at every corner, so no
    code was simulated twice at tt, slow or fast.

    channel limits its step to 200 ns instead of 100 ns. The held step,
    read 50 us after the charge, moves by 0.13% or less at every point
    but -20 C and 1.08 V, where the detector's creep follows the time steps
    more closely (detector_gain -0.45% at tt, -0.19% at slow and slow_cold).

    The table below gives each figure before and after, from ``signoff
    sim`` of the bench alone at the named corner with ``-j 1 --samples 0``
    (schematic, DAC array extracted), so the mismatch rows of channel and
    peaking_ends were not run. CPU is the user time of the command in
    seconds. The machine was shared with other simulations, whose load
    moves these times by up to 20%. The channel figures are those of the
    corner itself. The bench also ran its crossings, dark and 1 nA points,
    all within 0.5%, and was run at slow_cold as well (held_ratio 0.88633
    before, 0.88507 after).

    ============  ===============  =========  ========  ========  ======  ======
    Bench         Figure           Corner     Before    After     CPU     CPU
                                                                  before  after
    ============  ===============  =========  ========  ========  ======  ======
    linearity     inl_pct          tt         0.4644    0.4664    362     357
    linearity     gain_mv_fc       tt         14.9687   14.9687
    linearity     gain_min_mv_fc   tt         13.8103   13.8106
    linearity     gain_max_mv_fc   tt         15.8649   15.8648
    linearity     inl_pct          slow       0.2622    0.2612    354     330
    linearity     gain_mv_fc       slow       13.6809   13.6808
    linearity     gain_min_mv_fc   slow       13.4779   13.4774
    linearity     gain_max_mv_fc   slow       14.1583   14.1583
    linearity     inl_pct          fast       1.7261    1.7289    418     335
    linearity     gain_mv_fc       fast       16.4098   16.4099
    linearity     gain_min_mv_fc   fast       13.2472   13.2464
    linearity     gain_max_mv_fc   fast       18.0662   18.0662
    peaking       tp_short_us      tt         1.09498   1.09504   294     233
    peaking       tp_long_us       tt         42.9467   43.0176
    peaking       tp_short_us      slow       1.38789   1.38785   309     263
    peaking       tp_long_us       slow       45.3672   45.3823
    peaking       tp_short_us      fast       0.86828   0.86827   329     247
    peaking       tp_long_us       fast       33.7816   33.8531
    peaking_ends  height_short_mv  tt         5.0161    5.0166    13.7    9.6
    peaking_ends  height_long_mv   tt         4.5487    4.5607
    peaking_ends  height_short_mv  slow       4.5234    4.5232    13.9    10.3
    peaking_ends  height_long_mv   slow       4.3795    4.3801
    peaking_ends  height_short_mv  fast       5.6400    5.6398    12.1    10.1
    peaking_ends  height_long_mv   fast       4.6076    4.6194
    channel       held_ratio       tt         0.97945   0.98008   70      54
    channel       rest_v           tt         0.28975   0.28975
    channel       held_ratio       slow       0.89290   0.89329   69      60
    channel       rest_v           slow       0.33747   0.33746
    ============  ===============  =========  ========  ========  ======  ======

    The peaking times of peaking_ends are those of codes 63 and 1 in
    peaking, before and after. peaking found 0 reversals before and after
    at every corner, and the largest change at any code was +0.21% (code 1
    at fast).

    The decks before the change were also run from a copy beside those
    after it, at tt and at the same time, so that both saw the same load.
    linearity took 320 s before and 274 s after, peaking 291 s and 226 s,
    and channel 59 s and 42 s, with the same figures as in the table. With
    these ratios, the 4,861 CPU seconds that linearity, peaking and channel
    spent in the last whole run would fall by about 1,000. A whole run has
    not been made since the change.

    The following were tried and not kept:

    - Reading the held step earlier. The held value keeps moving after the
      crest, by an amount that depends on charge and temperature. With the
      held step read three nominal peaking times after the charge instead
      of six, linearity gave an INL of 0.229% FS against 0.262% at slow,
      because the 1,000-electron step at code 1 still rose by 130 uV while
      the 100,000-electron step fell by 246 uV. With the held value read at
      40 us instead of 70 us, channel gave a held ratio 1.2% higher at tt,
      85 C.
    - The model bench with code and charge set by ``alter``, in place of
      ``alterparam`` and a ``reset`` for each run. It took 200 s at tt
      instead of 265 s, but err_1_1000_pct went from -0.344 to -0.268 and
      peak_err_pct from 0.643 to 0.619, against 0.015 allowed (0.5% of the
      3% limit). With the release at 1 us as well, peak_err_pct was 0.610.
      These figures rest on held steps near 2 mV at 1,000 electrons, where
      1 uV is 0.05%.
    - test_charge with a 200 ns step limit. Every figure stayed within
      0.11% at tt, slow and fast, but return_error_mv, the difference of two
      rest levels, went from 0.0783 to 0.0799 mV at tt.
    - dac_dnl as one DC sweep of the code. Its 64 operating points took
      48,600 iterations against 15,800 for the transient, and gave a DNL of
      0.00002 LSB against 0.0196 LSB (tt, no mismatch). The transient reads
      code 1 2% low, 1.9 us after the step from code 0, so the bench's
      figure holds the settling of the first code as well as the static
      transfer.


6.9 Operating point of the enc bench at slow
    With the wider bias sink (8.2) and the rest-level replica (11.1) in the
    same netlist, the first operating point of the enc bench at slow, with
    the two detector copies and their own gp_bias, failed direct Newton,
    dynamic and true gmin stepping and source stepping, and ngspice's
    transient fallback left sh_out at 0.073 V. The copies were then placed
    at that level and the ENC read 1,491 e- at every code. Either change
    alone converged. The bench now skips the direct Newton attempt, as the
    channel bench does (6.8), and dynamic gmin stepping finds sh_out at
    0.658 V. The ENC at tt moved from 646.8 to 646.7 e-.

7 Behavioural model
-------------------

7.1 Time constants not separable
    The first shaper fit took tau1, tau2 and the gain from csa_out to sh_out
    alone. A CR-RC response is unchanged when tau1 and tau2 are swapped and
    the gain scaled, so the fit returned equal time constants from a
    symmetric start. The blocks deck now saves the CR node v1, tau1 is fitted
    from v1 following csa_out, and tau2 and the gain from csa_out - v1 to
    sh_out.

7.2 Crest 2 to 4% low
    A least-squares fit of the two first-order stages over the whole response
    left the crest 2% low at codes 1 and 8 and 4% low at code 63, because the
    OTAs add poles of their own. The gain is now scaled so that the fitted
    crest equals the measured one, since the held value depends on the crest
    alone. The shaper crest then agrees within 0.4% at 1,000 electrons (model
    bench at tt).

7.3 Detector creep after release
    After release the held output creeps up by 0.2 to 0.9 mV over the 150 us
    before an event at code 1, while the loop sits at its auto-zeroed
    threshold, and the step read against the level just before the event
    loses that much. With a plain detector gain the model was 128% high at
    code 1 and 1,000 electrons, and 31% at code 8. A first fix took the creep
    and droop from a detector copy driven by a source step, but there the
    input stays at the top and the held value creeps up where the channel's
    droops, which gave the wrong sign. The offset at each fitted code is now
    taken from the channel's own run at 1,000 electrons, and the held value is
    read two peaking times after the event, as the search logic reads it, so
    that droop over a long hold does not enter.

7.4 Offset that followed the simulator
    The offset fitted in a separate block deck differed from the comparison
    run by up to 0.18 mV at code 1 (12.5% at 1,000 electrons at slow_cold),
    with the same circuit and charge, because the creep is a small current on
    the hold capacitor and follows the time steps. The block runs now use the
    rig's channel netlist and the same time steps as the comparison runs,
    probed at the block boundaries, and the detector's gain comes from its own
    deck. Because the offsets are fitted at 1,000 electrons, the comparison at
    1,000 electrons mostly checks the fit, and the points at 20,000 and
    100,000 electrons check the model.

7.5 Shaper expansion at full scale
    The transistor shaper's crest rises by 1.3 to 4.4% more than a linear
    shaper at 100,000 electrons, most at code 63 and at slow_cold, which left
    the model 4.4% low there. Gm2's gain is now k (1 + e d) in its input d,
    with e fitted at each code from the crest at 50,000 electrons. The model
    bench then gives peak_err_pct of 0.75 (tt), 1.97 (slow), 0.76 (fast) and
    0.93% (slow_cold).

7.6 Shaper 1/f noise at sh_out
    A fit of shot, series 1/f and series white noise to the input-referred
    density left the transistor's sh_out spectrum 10 to 100 times higher
    below 100 Hz, where the shaper's own 1/f noise reaches sh_out without
    gain. A fourth term, d / f at sh_out, now stands for it. The baseline
    stored at release removes most of it, so it moves the model's ENC by a
    few percent.

7.7 Search figure against ENC at 1 nA
    The search figure is the spread of the peak-held baseline over a frame of
    two peaking times, while the model's ENC is that of the held step for an
    event at release. At 10 pA both have their least value at code 4. At
    1 nA the ENC is least at code 12 and lies within 2.5% of it from code 7
    to code 20, while the figure falls by 4 to 7% a code up to code 8 and is
    flat within 3% from code 17 to code 37, where the ENC reaches 12% above
    its least (model at tt, a scratch run of its frame rule over 8,192
    frames at each code). With the ENC weighted over one peaking time instead
    of the crest time, the least ENC moved and the searches at 10 pA ended
    low. The crest time is kept, because it is the held step of an event at
    release.

7.8 Model ENC at 1 nA
    The model took its noise from the block runs at 10 pA and reached 1 nA
    by adding shot noise for the leakage and Rf's current. The enc_search
    bench (schematic at tt, 23 codes) put the least ENC of an event at
    release at code 4 (467.6 e-) with 10 pA and at code 12 (639.6 e-) with
    1 nA, while that model was up to 12.0% off at 10 pA (codes 1 and 63)
    and 28.7% at 1 nA (code 1), and put the least at 1 nA at code 6, which
    the schematic puts 5.8% above its least. Split by cause on the same
    runs:

    - The crest at 1 nA was 4.5% low. Rf's exponent, taken between the
      levels at two leakages, was 30.8 mV, while Rf's own current over its
      transconductance at 1 nA is 33.3 mV; and 1/Cf, read 1 us after the
      charge, had lost a few percent to Rf's decay, whose time constant is
      near 16 us at 1 nA.
    - The crest time of the two-stage fit was 8% early at code 1 with 1 nA
      and about 15% late at code 63, and the held noise of an event at
      release follows the crest time.
    - Rf's own noise (its drain current noise, 1/f and gate current) made
      45% of the sh_out noise from 300 Hz to 20 kHz at 1 nA (scratch noise
      split at tt, code 8), and the fit at code 8 alone left the shaper's
      own noise, which falls with the code's current, unfitted.

    The model bench now runs every block run at 10 pA and at 1 nA and fits
    one parameter set at each: Rf's exponent from its own current and
    transconductance at that leakage, 1/Cf with Rf's decay undone, tau2 set
    so that the fitted crest comes at the measured crest time, and six noise
    terms (shot, 1/f current for Rf, series 1/f and white at the input,
    the shaper's own 1/f falling with the code, and 1/f at sh_out) fitted
    to the sh_out spectra of codes 1, 3, 8 and 63, each point weighted by
    its share of the held variance. Every term is fitted as a coefficient at or above zero:
    at 1 nA the fit puts the input 1/f term at zero at every corner and
    holds Rf's noise in the shot term (5.35e-28 A^2/Hz at tt, 1.6 times
    2qI of Rf's current) and the shaper's term; at 10 pA the input 1/f term
    is non-zero at every corner but fast_hot. The enc_search bench at tt
    then reads the model within 3.46% at 10 pA (code 63) and 4.31% at 1 nA
    (code 2), with the least at codes 4 and 12 as on the schematic, and the
    model bench reads 0.744% and a tau ratio of 0.938 at tt.

7.9 Search on the corrected model
    Around the corrected model the search of 7.7 read 38 steps and 3.33% at
    10 pA, but 133 steps and 5.73% at 1 nA: four of the five seeds that
    start at code 1 settled at code 5 (search bench, 20 seeds). One
    estimate of the figure has a relative spread of 5.4% at 1 nA, while
    codes 5 and 6 differ by 5% (model, 300 estimates a code, scratch run), so
    a climb at d = 1 stops where the figure is still falling. Three
    attempts, each a search bench run of 20 seeds on a copy of the logic:

    - Six reversals at d = 1 to settle: 78 steps and 3.33% at 10 pA, 173
      steps and 5.73% at 1 nA (not kept).
    - Eight reversals: 156 steps at 10 pA, two seeds unsettled after 200
      steps at 1 nA, 5.73% (not kept).
    - A step of at least 2 before the first halving, and a second halving
      after six more reversals at d > 1, so that d = 1 reaches code 19: 91
      steps and 3.33% at 10 pA, 114 steps and 1.43% at 1 nA (kept).

    On 120 seeds a leakage (``tests/search/run.py --seeds 120``), the
    rule before the change (on a copy of the previous logic) read 61 steps and no seed outside the band at
    10 pA, but at 1 nA 14 seeds settled at codes 4 and 5 (up to 13.57%)
    and two did not settle. The kept rule settles every seed, within 99
    steps at 10 pA and 161 at 1 nA, with two seeds outside the band at each
    leakage: codes 9 (5.24%) and 15 (13.86%) at 10 pA, codes 4 (8.78%) and
    3 (13.57%) at 1 nA. These stay listed in ``signoff/pending``. A scratch
    copy of the rule in Python on the model's frames, which settled seeds 64
    and 119 at 10 pA and seed 45 at 1 nA where the bench did, though not
    every seed alike, put 1,024 baseline frames and four test frames an
    estimate at no miss in 240 seeds at 1 nA but 5 at 10 pA, for four times
    the search time; it was not built. Near the edges of the
    band the ENC changes by 1 to 3% a code, under the spread of one
    estimate.

8 Supply rejection
------------------

8.1 Ripple split by node
    An ``.ac`` run from vdd at tt, code 8 (scratch deck, per-node transfers)
    put 0.14 V/V on csa_out from 1 kHz to 1 MHz with only 0.58 mV/V at in, so
    the CSA's own input offset moved with the supply and the detector's noise
    gain of about 100 carried it to csa_out. Three paths were found:

    - The fold node x follows vdd through vcp, and the single input cascode
      XM1C (gm ro near 40) passed 24 mV/V of it to y, the drain of XM1.
    - The gate of XM2, ibf, moved 13 mV/V against vdd below 1 kHz, falling to
      1.8 mV/V above 30 kHz. With gm2 / gm1 = 0.24 this is the largest term
      at codes 1 and 8. Below the ibf filter corner it came from ib_csa, whose
      gp_bias cascode had only 18 to 45 mV across it at 1.08 to 1.2 V, so the
      CSA current moved 10% per volt.
    - At slow, vcp follows vdd by only 78%. XMBCS sinks the vcp diode's current
      near the edge of saturation, and any single lv NMOS sink changes its
      current by about 65% a volt (Early voltage near 1.5 V). x then moves 0.18
      V/V against vdd and XM2, 50 mV from saturation, changes its current.

    vref moves 16 mV/V through the input gate capacitance of Gm3 and reaches
    sh_out low-passed, which matters only at code 63.

8.2 Bias sink with room (kept)
    The bottom devices of gp_bias are now 16/12 um in weak inversion and vcn
    is 0.3 V lower (XMN0 four times wider), so the ib_csa cascode keeps
    0.15 V at 1.08 V. The CSA current moves 3.4% per volt at tt instead of
    10%, and ibf 4.4 mV/V below 1 kHz instead of 13 mV/V. With 12 um bottom
    devices the startup bench also finished, but the supply figure was 30%
    worse. The full 10 uA of the bench reference at zero supply then
    stopped one startup run (fast, 27 C, 1.08 V) with the timestep too small
    at iref, so the startup bench now ramps its reference with the supply.

8.3 Second input cascode (not kept)
    XM1D stacked on XM1C, with its gate on a rppd above vcn1, cut y's ripple
    from 24 mV/V to 4.7 mV/V. Its source node added a pole, and the CSA's
    phase margin at slow_cold and 5 pF fell to 51 to 54 degrees, except
    where XM1C was given more drain voltage, which pushed XMPA, the PMOS that
    feeds the bias stack, out of saturation at 1.08 V. The table below gives
    the supply bench's worst figure (e- per mV, worst of codes 1, 8 and 63)
    and the phase margin at slow_cold and 5 pF for each variant, all with the
    bias sink of 8.2.

    ======================  =====  =====  =====  =========  =======
    XM1D and its gate drop  tt     slow   fast   slow_cold  PM deg
    ======================  =====  =====  =====  =========  =======
    none (kept)             695    458    466    715        56.9
    400/1 um, 150 mV        201    970    143    325        52.6
    200/1 um, 100 mV        151    774    114    256        51.1
    100/0.5 um, 150 mV      167    704    127    449        54.4
    100/0.5 um, 240 mV      170    547    125    2,631      58.8
    ======================  =====  =====  =====  =========  =======

    The cascode helps at tt and fast but not at slow, where the path
    through vcp (8.1) dominates, so it was removed.

8.4 Weak-inversion vcp sink (not kept)
    XMBCS was replaced by a weak-inversion copy of its own diode, so that it
    stays saturated at 0.15 V. vcp then followed vdd worse at tt (13% against
    4%), because a saturated lv NMOS sink of L = 4 um still changes its
    current by about 65% a volt, and the halo implant raised its current to
    12 uA. The change was reverted.

8.5 Where the row stands
    Before the changes of this section the supply bench gave 693 (tt),
    2,800 (slow), 471 (fast) and 833 (slow_cold) e- per mV. With the bias
    sink of 8.2 it gives 695, 458, 466 and 715. The row stays open in
    signoff/pending after three attempts. What is left needs a fold-node
    bias that holds x to vdd with a stiff sink, more decoupling of ibf than
    the area allows, or a second cascode whose pole is compensated.

9 Search logic timing and power
-------------------------------

9.1 Short wait after a code change
    The wait after a code change counted 2500 code-cycles, five times the
    nominal peaking time of 50 us / code. The peaking bench gives a peaking
    time times the code of 43 us at code 1 rising to 69 us at code 63 at tt
    and 88 us at slow, so with the detector reset the first frame was
    released 3.65 peaking times after the change at code 20 at slow, and
    3.99 at code 63. The search bench's check held the release against five
    times half a frame, the same nominal figure, and passed. The wait now
    counts 4000 code-cycles, which gives at least 5.54 peaking times at
    every code and sign-off corner (code 32 at slow). The check takes the
    longest peaking time of each code over the four corners from the peaking
    table, and fails 102 times on four seeds with the old count.

9.2 Logic power in the clock
    The flow's report with OpenSTA's default activity gave 0.47 mW (slow) and
    0.72 mW (fast) for the logic. A gate-level run of the routed netlist at
    the product's counts gave 201.8 uW and 309.0 uW, against 50 uW, with
    under 3 uW in the data nets. The rest was the internal power of 217
    flip-flops at every edge of the 10 MHz clock and the clock tree. Every
    register but the 12 of the timer now takes its clock through a
    latch-based gate that opens only in the cycles where one of them can
    change, which gave 22.05 uW and 32.01 uW. The tree of the ungated clock
    then drew 7.3 uW at fast in six large buffers for 13 sinks. With the
    clock tree built of ``sg13g2_buf_2`` and ``sg13g2_buf_4`` the logic
    draws 16.70 uW and 23.87 uW, with a hold slack of 0.177 ns at fast. A
    scratch run that starts the search at code 63, where the frames are
    shortest, gives 27.37 uW and 40.09 uW.



10 System bench
---------------

10.1 Clock through a bridge
    The first deck drove the clock from a pulse source with 2 ns edges
    through an ``adc_bridge``. Its four corners a cycle were breakpoints,
    each followed by about six short steps, and 60 us took 2 min at tt. A
    smooth square without breakpoints (a tanh of a sine) with a 20 ns step
    limit took 59 s, still 17 ms a time point: ngspice's statistics
    (``rusage``) gave 5 to 8 Newton iterations a time point against 2.4
    without the clock, because every change of the bridge's output makes
    the analog solution iterate again. The clock enters only the logic, so
    it is now a ``d_source`` of exact 10 MHz edges from a file made by
    ``make all``; the same 60 us take 17 s with 2.4 iterations a point, and
    the conversions are identical. ``set xtrtol=7`` undoes XSPICE's drop of
    ``trtol`` to 1 when A devices are present, so the deck steps as the
    others do.

10.2 Operating point with the logic's outputs at 0
    ``d_cosim`` gives its first outputs one output delay after time 0, so
    the operating point saw code 0 and the detector released (out at
    1.17 V).
    The held rest level then came back over hundreds of microseconds: the
    first estimate read 110 rising to 112 LSB and code 6 read 113 creeping
    0.05 LSB a frame, against a flat 114 LSB when the operating point is
    taken in the logic's reset state. ``pd_rst`` and ``code3`` now take
    their reset level until 60 ns, when the bridges have carried it for
    8 ns. A first switch at 2 ns, with an output delay of 1 ns, caught the
    bridge's edge half-way and pulsed ``pd_rst`` low for 1 ns.

10.3 Baseline step after a code change (R23)
    After the test frame at code 8 the search moves to code 6 and waits 2500
    code-cycles (417 cycles, 41.7 us, five nominal peaking times at code 6).
    ``tp`` falls one cycle after ``pd_rst`` rises at the end of the test
    frame, so the shaper is answering the returned charge through the code
    change and the wait. The table below gives the first reading at code 6
    less the settled baseline (mean of the last six of twelve readings), the
    second reading's step, and the first frame's step split by block at its
    release and at the held output (``signoff sim`` of the system bench at
    each corner).

    ==========  =========  =========  =========  ==========  =========
    Corner      First      Second     csa_out    sh_out      out
                (LSB)      (LSB)      (mV)       (mV)        (mV)
    ==========  =========  =========  =========  ==========  =========
    tt          +4         +1         -0.07      -1.16       +3.14
    slow        +7         +1         -0.01      -2.21       +5.19
    fast        +2         0          -0.32      -0.38       +1.16
    slow_cold   +4.8       +0.8       -0.04      -1.42       +3.91
    ==========  =========  =========  =========  ==========  =========

    The CSA has settled; sh_out is still below its rest level at release
    and rises through the frame, and the detector holds the rise, so the
    first reading is high. The step is largest at slow, where the peaking
    time is longest against the fixed count of cycles. With the wait of 4000
    code-cycles (section 9.1) the first reading is 0 to +1 LSB from the
    settled ones at every corner. The transient was lengthened from 555 to
    600 us so that the same 29 conversions fit. With the rest level of
    section 11 in the channel, a whole sign-off run gave 1.17 LSB at slow:
    the first word at code 6 was 177 with out within 0.01 LSB of that
    threshold and still rising, and the later words drifted from 176 to 175
    over the twelve frames, so part of the step is slower than the shaper.
    On the netlists of section 12 the system bench gives +1 LSB at slow and
    slow_cold and 0 at tt, fast and fast_hot (``signoff sim`` at each
    corner), inside the row. The first word at slow still lies within one
    LSB of a threshold, so the margin is that of one word.

10.4 Logic ahead of a rejected step
    ``d_cosim`` runs Icarus only over accepted time steps and cannot take
    it back. When Icarus makes an output more than the output delay (1 ns
    by default) before the end of a step, ``d_cosim`` cuts the step short to
    just after it; when that shorter step failed as well, ngspice went on
    from before the logic's time. Icarus was then ahead by 1.0 ns at tt and
    by 6.5 ns at fast, both at the clock edge where ``tp`` falls after the
    test frame, and beyond one Icarus tick the shim prints "Error: time
    reversal", which voids the run. A precision of 1 ns in the wrapper
    silenced tt only. The output delay is now equal to the step limit of
    the transient (50 ns), so no output ever falls more than the delay
    before the end of a step and no step is cut; every output reaches the
    bridges half a cycle after its clock edge, as a clock-to-output delay,
    and the order of the outputs is kept. The bench counts ``d_cosim``'s
    report of an accepted step before the logic's time
    (``cosim_reversals``, row ``system_cosim``, at most 0).

10.5 ADC by successive approximation
    The first ADC model was a successive approximation in the wrapper, one
    bit every 30 ns through a ``dac_bridge`` trial level and one comparator
    (``adc_bridge``) on ``out``, to answer within the four cycles of the
    search bench's ADC. With the output delay of 8.4 a trial reaches the
    comparator only one delay later, and the comparator answers at the
    first time point after that, which can be a whole step later: at 30 ns
    of delay and 34 ns a bit every word read 512 at fast. The deck now
    quantises ``out`` with behavioural sources (bit k of the clipped floor
    of (out - 0.2 V) x 1280) into an ``adc_bridge``, and the wrapper takes
    the word when the logic asks. The bench checks every word against the
    held level probed at ``out`` (``adc_errors``, row ``system_adc``).


10.6 ADC check on a moving level
    The bench's own ADC check compared each word with out probed 0.2 us
    before pd_rst rose, and allowed the neighbouring word only within a
    thousandth of an LSB of a threshold. At slow the first frame at code 6
    held a level that was still rising through 177 LSB, so one word was
    counted as an error. The check now accepts any word that out took in the
    0.1 us before the edge at which the logic takes it, which covers the half
    cycle from the quantiser's latch and one step limit of d_cosim.


11 Headroom at the passive crossings
------------------------------------

The figures in this section are from the schematic with the DAC array
extracted (capacitance only). Operating points and sweeps come from scratch
decks that include the project's netlists at the named corner. Bench figures
come from ``signoff sim signoff/gourdpulse.toml BENCH --corner C`` or the
same with ``signoff/gourdpulse_crossings.toml``, each run once.

11.1 Shaper silent at code 63 with slow devices and bcs passives
    At ss, bcs passives, 1.08 V and -20 C, csa_out, which is the input
    common mode of the Gm1/Gm2 core, rested at 0.389 V, because it followed
    a quarter of ib times XRA, an rppd that is 20% low at bcs. The core's
    pair and diode need 0.43 V there at code 63, so the tail XMT kept 31 mV
    and carried 4.4 of its 8.4 uA. The bleed XMQ, a tail unit with its
    drain at pb, kept its current, the bleed took the whole side current and
    XP1 was cut off, so Gm1 and Gm2 were zero. Code 32 kept 42 mV of tail.

    vgf now follows the higher of two levels. XMRP and XMRQ are each a
    copy of the 100 XRF fingers and share the current of XMRS, one from va
    (the resistor level, as before) and one from vr, a replica of one side
    of the core: one finger of the pair device and one of the diode on
    1.25 uA, at 25 and 12 times their density at code 63. The replica's
    extra drop stands for most of the tail's saturation voltage and the Rf
    gate offset. vr is 0.57 V with slow devices when cold and 0.21 to
    0.40 V elsewhere, 60 to 310 mV under va, so it takes over only at ss
    and -20 C, and elsewhere it moves csa_out by 7 mV at most.
    The bleed now tracks the tail. XQC1 and XQC2, copies of the diodes at
    the density of one tail unit with their gates on s1 and s2, hold XMQ's
    drain near the tail voltage (within 20 mV at code 63 and 70 mV at
    code 1), so the bleed is 0.59 of the side current whatever the tail's
    drain voltage. XQ1 and XQ2 have 13 fingers in place of 11, because the
    old bleed of 0.54 to 0.64 included XMQ's excess at its higher drain
    voltage.

    The table below gives the operating points at ss, bcs passives,
    1.08 V and -20 C with 10 pA of leakage (0 and 1 nA in parentheses).

    ====================  ==============  ==========================  ==============  ==============
    Quantity              Code 63 before  Code 63 after               Code 32 before  Code 32 after
    ====================  ==============  ==========================  ==============  ==============
    csa_out (V)           0.389           0.501 (0.483, 0.603)        0.389           0.501
    tail (mV)             31              88 (76, 165)                42              115
    XMT current (uA)      4.40            7.74 (7.39, 8.41)           3.03            4.17
    bleed XQ1 (uA)        2.13            2.32                        1.26            1.24
    XP1 (uA)              0.00002         1.55                        0.26            0.86
    ====================  ==============  ==========================  ==============  ==============

    Code 63 now peaks at 0.96 us there and code 1 at 42.8 us
    (peaking_ends). The tail still sits in its knee at code 63, 8% under
    its saturated current at 10 pA. It is not given more room because of
    11.2.

11.2 Shaper gain against the rest level
    A first replica on 2.5 uA (49 and 25 times the core's density) put
    csa_out at 0.544 V at ss, bcs, -20 C, and the channel read 1.125 there
    against 1.12, with the shaper's peak gain up from 1.481 to 1.535. The
    shaper's gain rises by about 0.24% for every 10 mV of csa_out (scratch
    channel runs at fast with va forced: 1.477, 1.497 and 1.514 at 0.385,
    0.450 and 0.510 V). The core's tails sit at a drain voltage that
    follows csa_out, while Gm3's tail follows vref, and the lv NMOS has an
    Early voltage of about 2 V, so Gm1 and Gm2 grow against Gm3. slow_cold
    and ss with bcs passives now share one rest level, and their held
    ratios differ by the factor of 1.26 that the MIM corners set. The
    replica on 1.25 uA puts slow_cold at 0.889 and ss with bcs at 1.116,
    inside 0.88 to 1.12 at both ends. A level 15 mV higher would fail at
    ss with bcs, and one 40 mV lower at slow_cold.

11.3 Hot ceiling of the CSA (open)
    A scratch sweep of the CSA with va forced by a source (XRA replaced)
    and 50 pF at the input gives the open-loop gain against csa_out, on
    the csa_loop bench's two-port method. At 85 C and 1.08 V the gain
    reaches 90 dB at no rest level: at most 87.9 dB at slow, 86.0 dB at ss
    with bcs, 84.1 dB at ff with wcs and 83.1 dB at ff with bcs. At slow,
    csa_out moves by 0.15 V from 10 pA to 1 nA (0.18 V from no leakage),
    while the levels that keep 85 dB span only 0.41 to 0.54 V. The table
    below gives the sweep at slow.

    ======================  ===========  ===========  ===========  ===========  ===========
    csa_out, about (V)      0.38         0.43         0.48         0.53         0.58
    ======================  ===========  ===========  ===========  ===========  ===========
    gain at 10 pA (dB)      83.0         87.6         87.8         85.8         80.9
    gain at 1 nA (dB)       n/a          87.9         87.7         85.5         80.3
    ======================  ===========  ===========  ===========  ===========  ===========

    The replica is not active when hot, so slow keeps 87.6 dB at 10 pA
    and 80.3 dB at 1 nA. At ss with bcs passives and 85 C the resistor
    level puts csa_out at 0.344 V with 10 pA, low against the sink, for
    79.1 dB (85.3 dB at 1 nA). A level centred for both leakages would
    give about 84 dB at each, and the held ratio at slow would fall from
    0.891 to about 0.885 (0.2% from the loop gain and 0.5% from the
    shaper, 11.2), so the level stays where it was. The ceiling needs more
    gain in the CSA core when hot, or a servo on the Rf gate that holds
    csa_out against leakage (2.14). Neither was built, and csa_gain stays
    open.

11.4 Channel at ff with wcs passives (open)
    The channel reads 0.880 (0.8796) at ff, wcs, 1.08 V, -20 C and 0.878
    at 85 C, against 0.88 (crossing configuration, on the netlists of
    section 12). Against tt, the CSA step loses 9.3% (the wcs MIM), and
    the shaper and the detector lose another 0.6 to 0.9% each. Before
    section 12 the figures were 0.873 and 0.872, with the shaper 6.7% up
    and the detector 7.9% down when hot. The rest level is the resistor
    level there. A higher level would raise the shaper's gain (11.2), but
    va also sets the hot ceiling at slow, where the same wcs resistor
    applies. The fix to try is the charge-gain budget of R13: a shaper
    peak gain that holds over the MIM corners.

11.5 Peaking time at code 1 with fast devices when hot
    Code 1 peaks at 22.6 us at ff, wcs, 1.08 V and 85 C (22.3 us before
    this change), against at least 30 us. The earlier crossings run gave
    no value for either peaking row, because code 63 failed at another
    corner, so this miss was not seen. The DAC output is 0.506 uA, as it
    should be, but the DAC diode XMB carries 13 nA a unit and its
    gate-source voltage at ff and 85 C is 25 mV, under one UT. The diode
    is then out of saturation while the tails, at 0.48 V, are in it, so
    the core's tail carries 0.32 uA against 0.14 uA by the unit ratio
    (operating point at code 1). At tt the diode has 66 mV and the tail
    carries 1.3 times its share. Denser diode and tail units (section
    12.2) put code 1 at 37.6 us there.

11.6 Crossing configuration
    ``signoff/gourdpulse_crossings.toml`` runs in CI with its own four
    corners: ss with bcs passives and ff with wcs passives, each at -20
    and 85 C. Every one runs at 1.08 V, the worse supply end for each
    (scratch runs at both ends: at ss, bcs, 85 C code 63 peaks at
    1.234 us at 1.08 V and 1.179 us at 1.32 V; at ff, wcs, -20 C the
    channel reads 0.873 at 1.08 V and 0.882 at 1.32 V). ``signoff
    validate`` accepts the configuration without a tt corner, so none is
    listed. Its rows are the channel (0.88 to 1.12), peaking at codes 63
    and 1, the CSA phase margin at 5 and 50 pF, and the rest level of
    ``out`` at ss with bcs passives and -20 C at both supply ends (11.11). The other blocks'
    benches, the CSA's open-loop gain and the channel at 0 and 1 nA run
    at the same corners in ``make crossings`` only, and
    ``doc/crossings.rst`` keeps their record. The configuration's own
    ``signoff run`` took 149 CPU seconds in 16 runs (76 s of wall time on
    two cores in ``make crossings JOBS=2``, 159 s on one), so it adds well
    under a minute of wall time on 8 cores, where no single run took more
    than 35 s. The whole ``make crossings`` took 6 min 23 s and 730 CPU
    seconds on two cores.

11.7 Held ratio split by block
    The table below gives the held ratio before and after 11.1 with the
    change of each block's term (csa_step_mv, shaper_gain and
    detector_gain of the channel bench, at 10 pA). Before is the previous
    revision's netlists in the same scratch deck.

    ============  ===========  ==========  ===========  =========  ==========  ==========  ============
    Corner        csa_out (V)  csa_out     Held ratio   Held       CSA step    Shaper      Detector
                  before       after       before       after      change      change      change
    ============  ===========  ==========  ===========  =========  ==========  ==========  ============
    tt            0.417        0.419       0.9788       0.9788     +0.01%      -0.01%      -0.01%
    slow          0.432        0.432       0.8919       0.8907     0.00%       -0.11%      -0.02%
    fast          0.385        0.389       1.0804       1.0809     +0.01%      +0.04%      0.00%
    slow_cold     0.485        0.513       0.8835       0.8890     -0.03%      +0.65%      0.00%
    ss_bcs_cold   0.389        0.501       1.0873       1.1160     -0.10%      +2.73%      +0.02%
    ss_bcs_hot    0.337        0.344       1.0571       1.0586     +0.20%      -0.06%      0.00%
    ff_wcs_cold   0.473        0.473       0.8730       0.8728     +0.01%      -0.04%      +0.01%
    ff_wcs_hot    0.383        0.380       0.8746       0.8723     -0.02%      -0.23%      -0.01%
    ============  ===========  ==========  ===========  =========  ==========  ==========  ============

    The shaper term follows csa_out as in 11.2. The small losses at slow
    and ff with wcs when hot come from the bleed, now 0.59 of the side
    current where the old one reached 0.64 when hot.

11.8 Gain at code 1 (open)
    The lowest charge gain over the codes is that of code 1 at slow_cold,
    12.49 mV/fC after 11.1 (12.42 before) against 13.2, with code 8 at
    13.58. Two more attempts were made after that of 2.16, each with the
    linearity deck cut to codes 1 and 8 in a scratch run at slow_cold.

    =====================================================  ===========  ===========
    Attempt                                                Code 1       Code 8
                                                           (mV/fC)      (mV/fC)
    =====================================================  ===========  ===========
    present design                                         12.49        13.58
    2: XM1 at half area (2000/0.5 um), its bias copy too   12.53        13.59
    3: no input gate current (9.9 pA put back at ``in``)   12.97        13.62
    =====================================================  ===========  ===========

    Attempt 3 is not a design. A scratch source returns the gate current
    of XM1 to the input, so Rf carries the 10 pA of leakage alone, which
    bounds every fix that lowers the gate current. Even then code 1 stays
    4.8% under code 8, from the Rf pole and the shaper's rise with the code
    (3.10).

    A gain set so that code 1 stays in band fails on the ratios. The band
    allows 16.58 / 13.2 = 1.256 between the highest gain at code 8
    (gain_tracking, fast) and the lowest at code 1 (slow_cold). Code 8 at
    fast over code 8 at slow_cold is 1.210 (16.43 / 13.58, linearity bench),
    most of it the MIM corners, so code 1 may lie at most 3.7% under code 8
    at slow_cold, while it lies 8.0% under today and 4.8% under with no
    gate current at all. A uniform shift of the gain moves both ends together and cannot
    help. The row is therefore out of reach without cancelling the Rf
    pole in the CR stage, which needs a transconductance from csa_out to
    the shaper output of 4 C1 / Cf times that of Rf and tracking it with
    the leakage. That was not built.

11.9 Supply-ramp transient stopped at ff and -20 C
    With the bleed of 11.1, the startup bench stopped at fast, 1.08 V and
    -20 C with the time step too small at ``iref``, 36 us into the ramp,
    so three start-up rows gave no value there. Scratch copies of the run
    showed that the replica did not matter and the bleed did: qt, the node
    between XMQ and XQC1/XQC2, carried only the devices' own capacitance
    while both were off. A wire load of 5 fF on qt lets the ramp finish,
    and the startup bench passes at fast at all nine supply and
    temperature points (1.66 ms, csa_out 0.317 to 0.389 V).

11.10 Other rows after the change
    The table below gives the sign-off rows that the change can move, at
    the four sign-off corners. Before is the last whole run of the
    previous revision, or section 6.7 where marked.

    ==========================  =============  ======================  ==========================
    Row (figure)                Corner         Before                  After
    ==========================  =============  ======================  ==========================
    channel (held_ratio)        tt             0.979                   0.979
    channel                     slow           0.892 (11.7)            0.891
    channel                     fast           1.080                   1.081
    channel                     slow_cold      0.884                   0.889
    channel_1na                 slow_cold      0.694                   0.698
    peaking_short (us)          slow           1.402 (6.7)             1.412
    peaking_short               slow_cold                              1.088
    peaking_long (us)           tt             42.38 (6.7)             43.07
    peaking_long                fast                                   33.98
    csa_phase_margin (deg)      slow_cold      57.0                    57.0
    csa_gain (dB), 10 pA, 1 nA  slow           87.6, 80.4              87.6, 80.3
    csa_gain, 10 pA, 1 nA       slow_cold      not listed, 89.8        92.7, 88.3
    charge_gain (mV/fC)         slow_cold      13.51                   13.58
    gain_tracking (mV/fC)       fast           16.44                   16.43
    gain_codes_low (mV/fC)      slow_cold      12.42                   12.49
    gain_codes_high (mV/fC)     fast           18.05                   18.03
    linearity (% FS)            fast           1.64                    1.66
    startup (ms)                slow_cold      3.52                    3.52
    peaking_mismatch_short      slow           1.42                    1.430
    peaking_mismatch_long       fast           33.5                    33.24
    channel_mismatch            tt             0.964 to 0.997          0.967 to 1.006
    rest_level (V)              slow_cold      0.258                   0.255
    enc (e-)                    tt             644.4 (6.7)             646.5
    enc                         slow_cold      531.6                   536.4
    ==========================  =============  ======================  ==========================

    The peaking times grew by 0.7 to 1.6% with the bleed's fixed share.
    The channel, peaking_ends, csa_loop and startup benches were run again
    with the 5 fF of 11.9 at the four corners and gave the same figures to
    four digits. The linearity bench at slow_cold ran without it. The
    mismatch rows ran with 30 samples at their corners (channel at tt and
    slow_cold, peaking_ends at slow and fast). The enc bench ran at tt and
    slow_cold, where the replica sets vgf (before: the previous revision in
    a copy of the tree). The peaking (all codes), dac_dnl, power,
    test_charge and model benches were not rerun.

11.11 Rest level of out with ss devices, bcs passives and -20 C
    At ss, bcs passives and -20 C, ``out`` rested at 0.164 V after release
    at 1.08 V and 0.172 V at 1.32 V (channel bench in the crossing
    configuration), under the ADC's floor of 0.2 V: events under about
    13,000 e- and every baseline reading of the search would read 0. In
    reset ``out`` sits one Vgs of the follower XMC under the gate, and the
    gate follows the baseline of ``sh_out``, which is vref. vref was 5 uA
    through the rppd string, 0.527 V there against 0.594 V at tt, and XMC's
    Vgs at its 3 uA of reset current was 0.378 V against 0.325 V. The
    crossing configuration has a rest_level row there since, at 1.08 and
    1.32 V with 30 mismatch samples: 0.155 to 0.187 V on the previous
    netlists.

    A scratch sweep gives the spread: a copy of the channel bench with
    100,000 e- at code 8, on the schematic with the DAC array extracted, at
    60 points (tt, ss, ff, sf and fs; 1.08 and 1.32 V; -20 and 85 C;
    typical, bcs and wcs passives). The attempts were judged on it.

    ==============================================  ==============  ==========  ==========================
    Attempt                                         Rest (V)        Top (V)     Result
    ==============================================  ==============  ==========  ==========================
    previous netlists                               0.164 to 0.428  0.645       rest under 0.2 V
    XMC and XMD four times wider, same currents     0.240 to 0.523  0.739       held step -1.3% (below)
    53 kohm of rppd in XP2's source                 not swept                   pedestal 60 mV (below)
    vref one NMOS Vgs above a resistor drop (kept)  0.298 to 0.393  0.608       kept
    ==============================================  ==============  ==========  ==========================

    The wider follower lowered its Vgs by 76 to 95 mV and kept the
    detector loop's phase margin at 65 degrees (pd_loop at tt, slow_cold
    and fast_hot), but it couples the gate's fall into hold (from about
    0.37 V at the crest to 0.03 V) onto ``out`` through four times the
    gate-source overlap: after the crest ``out`` fell by 0.55 mV against
    0.12 mV (tt, 20,000 e-), so the held step at 20,000 e- fell by 1.3%
    and the channel read 0.875 at slow, against 0.88.

    The resistor in the source of the preamplifier's feedback device gives
    the preamplifier an offset of about 90 mV, which the auto-zero stores,
    so the gate and ``out`` reset higher by that much while the balance in
    peak mode is unchanged (``out`` in reset 85 mV higher at tt). But the
    degenerated side has a third of its transconductance, and the change
    of the OTA's state at release then reached ``out`` as a pedestal of
    60 mV against 20 mV at tt; the held step at 20,000 e- rose by 3.7%, and
    3 of the 60 sweep runs stopped on the time step.

    vref now comes from its own branch of gp_bias: a 5 uA copy into the
    diode XMV, at XMC's density in reset (1.25 uA per um, L = 1 um), over
    XRV, 62 kohm of rppd. Its source sits near ``out``'s level, so its body
    effect is XMC's too. ``out`` then resets to about XRV's drop, and its
    rest no longer takes the Vgs of XMC or the rppd drop of vref in full.
    Over the sweep vref spans 0.561 to 0.753 V (0.527 to 0.683 V before),
    the held step over the crest of ``sh_out`` stays within 4.956 to 5.003
    (4.948 to 5.005), and the gate reaches at most 0.868 V at the crest of
    a full-scale event (ss, wcs, -20 C, 1.32 V; 0.772 V before) with the
    detector's gain still 4.99 there. The held step at 100,000 e- moved by
    -1.5% to +1.5% against the previous netlists at the same points, all in
    the crest of ``sh_out``: vref is Gm3's input common mode (11.2), and
    the shaper's gain falls where vref rose (cold) and rises where it fell
    (hot). XRV is chosen so that vref at fast_hot stays at its previous
    level (0.570 against 0.565 V), where test_charge and
    system_test_height have the least room: with 51 kohm the held step at
    100,000 e- fell 1.5% there (same sweep).

    The leakage hardly moves the rest: with 0 and 1 nA at the five
    sign-off corners it stays within 1.7 mV of its 10 pA value (channel
    bench runs of the clean-clone CI), and over the supply and temperature
    ends of channel_crossings it spans 0.300 to 0.383 V.

    On the crossing configuration the rest_level row reads 0.287 to
    0.321 V over the 60 samples (ss, bcs passives, -20 C, 1.08 and 1.32 V),
    and its channel row 1.087 at ss with bcs passives when cold (1.110
    before), 1.078 when hot (1.041), 0.874 at ff with wcs passives when
    cold (0.880) and 0.866 when hot (0.878).

    The table below gives the rows that moved, from the last clean-clone
    run of the previous netlists (before) and the clean-clone run of these
    (after), at the corner of the worse value; channel at slow_cold before
    is from a channel bench run of the previous netlists.

    ==========================  ==========  ===============  ===============
    Row (figure)                Corner      Before           After
    ==========================  ==========  ===============  ===============
    rest_level (V)              slow_cold   0.254            0.345
    rest_level (V)              fast        not judged       0.296
    rest_level_top (V)          tt          0.540            0.596
    channel (held_ratio)        slow        0.882            0.888
    channel                     slow_cold   0.895            0.885
    channel, highest            fast        1.084            1.081
    channel_mismatch            tt          0.969 to 1.006   0.961 to 0.993
    test_charge                 fast        0.887 or more    0.885
    test_charge                 fast_hot    0.887            0.890
    system_test_height          fast        0.885 or more    0.885
    search_enc_10pa (%)         model       3.33             5.28
    search_enc_1na (%)          model       1.43             3.67
    gain_tracking (mV/fC)       fast        16.52            16.48 (fast_hot)
    gain_codes_low (mV/fC)      slow_cold   12.53            12.39
    gain_codes_high (mV/fC)     fast        17.61            17.55
    linearity (% FS)            fast        1.68             1.71
    enc (e-)                    tt          647              644
    enc                         fast_hot    793              793
    peaking_mismatch_long (us)  fast        33.1             32.5
    power (mW)                  tt          0.625            0.632
    model_agreement (%)         fast_hot    12.3             10.4
    system_baseline_step (LSB)  slow        1                1.83
    ==========================  ==========  ===============  ===============

    system_baseline_step misses at slow. The first reading at the new code
    is 0.85 mV above the settled ones on ``out`` (the bench's waveform at
    the conversion times), against 0.90 mV with the previous netlists
    (same bench at slow, a copy of the previous tree), so the step was
    already over one LSB (0.78 mV); the ADC words read 178 and then 177 on
    the previous netlists and 228, 227 and then 226 on these, as ``out``
    now rests 39 mV higher and the levels fall differently between words.
    The excess comes from the first pedestal after the long reset of the
    code change (36.5 mV against 35.8 mV after the short resets at slow),
    and it is listed in ``signoff/pending``.

    The model's parameter files were fitted again on these netlists
    (``make model-params``); the detector copy of the model bench now
    starts its steps from vref through a unity buffer, so the model's rest
    of ``out`` follows the channel's (0.341 V at tt, 0.291 V with the
    former fixed 0.6 V input). The ENC the model gives against code hardly
    moved (at 10 pA code 9 is 5.3% over the least at code 4, 5.2% before),
    but the search bench's walks, which draw their noise from the model,
    moved with it: one of the 20 seeds at 10 pA now settles at code 9, so
    search_enc_10pa reads 5.28%, and the planted gradient_sign fault, whose
    row it is, can no longer be told from the clean run. On 120 seeds four
    seeds settle outside the band (three at 10 pA, one at 1 nA) against
    four before. Both stay listed in ``signoff/pending``, with the other
    misses of the search (7.9).

12 Fast transistors at 85 C
---------------------------

The sign-off corners did not combine ff transistors with 85 C until the
fast_hot corner (ff, 1.32 V, 85 C, bcs passives) was added. There the
peaking time at code 1, the charge gain at code 8 and the linearity missed
by wide margins, with the channel itself inside its band. The figures in
this section are from the schematic with the DAC array extracted
(capacitance only), from ``signoff sim signoff/gourdpulse.toml BENCH
--corner C`` or from scratch decks that include the project's netlists at
the named corner.

12.1 Split at fast_hot
    The table below gives the rows that missed at fast_hot on the previous
    netlists (one bench run each) and the split of the channel bench's
    held step against tt.

    ==================================  =================  ====================
    Figure                              fast_hot           Limit or tt
    ==================================  =================  ====================
    peaking at code 1 (peaking)         18.3 us            at least 30 us
    charge gain at code 8 (linearity)   17.50 mV/fC        at most 16.58 mV/fC
    linearity, code 1                   4.64% FS           at most 2% FS
    CSA step, 20,000 e- (channel)       7.01 mV            6.38 mV at tt
    shaper crest over CSA step          1.596              1.491 at tt
    detector held over crest            4.480              4.950 at tt
    ==================================  =================  ====================

    The three misses have three causes, which 12.2 to 12.4 take in turn.
    The CSA step is the bcs MIM (+11%) and is the same at fast.

12.2 DAC diode and tails
    At ff and 85 C the lv NMOS conducts at almost no gate voltage. The DAC
    diode, 39 units of 6/12 um at 13 nA a unit at code 1, sat at 26 mV,
    under one UT, so it was in triode, while the tails at 0.44 V were
    saturated and also gained from their lower Early voltage. The core's
    tail carried 2.2 times its share of the DAC current. The degeneration
    diodes of the cores sit at 5 mV there (gm/gds 0.16 at code 1), so Gm
    per ampere is also up by about half. Together they put code 1 at
    18.3 us.

    A diode can only sit above its gate with a level shift of its own.
    Each shift worked through needed a sink near ground at ff and 85 C or
    a loop around the tens of pF of the tail gates, so the units were made
    denser at the same area instead. The table below gives the share of the
    core's tail (its current over 11/39 of the DAC current, operating
    point) and the peaking times of the end codes (peaking_ends bench)
    for the unit sizes tried, with 39 diode units.

    ============================  ===========  ===========  ===========
    Figure                        6/12 um      3/24 um      2/36 um
    ============================  ===========  ===========  ===========
    share, fast_hot, code 1       2.21         1.34         1.18
    share, tt, code 1             1.20         1.12         1.09
    share, slow_cold, code 63     0.90         0.82         0.71
    code 1 at fast_hot (us)       18.3         30.1         34.5
    code 63 at slow (us)          1.41         1.44         1.49
    ============================  ===========  ===========  ===========

    What is left at 2/36 um is the Early voltage of the tails, which
    lowers the share at the high codes. 2/36 um units with 37 diode units
    in place of 39 give 31.6 us at code 1 at fast_hot (31.4 us at 1.08 V)
    and 1.41 us at code 63 at slow. The two bleed units of each core are
    the same 2/36 um device.

12.3 Gm3 degeneration
    The shaper's peak gain at code 8 rose with temperature, most at ff:
    1.506 at 27 C and 1.591 at 85 C with ff devices and typical capacitors,
    against 1.491 at tt (channel bench at code 8, scratch corners). The low-frequency
    ratio of sh_out over csa_out less v1, which is Gm2 / Gm3, gave the
    cause. The degeneration diodes of Gm3 sit 0.2 V higher than the
    core's, because Gm3's input is at vref, so their threshold is higher
    and they stay further out of triode when hot. The table below gives
    that ratio at code 8 (.ac at 200 Hz) with the diodes of Gm3 widened.
    The last row is the final netlist, with the 2/36 um tails.

    ==========================  ======  ======  ========  ======  =========
    Gm3 diodes                  tt      fast    fast_hot  slow    slow_cold
    ==========================  ======  ======  ========  ======  =========
    as the core's (440 um)      3.739   3.713   4.106     3.802   3.731
    1.5 times                   3.698   3.689   3.828     3.723   3.712
    2 times                     3.663   3.669   3.637     3.654   3.698
    2.5 times (final)           3.769   3.784   3.595     3.730   3.814
    ==========================  ======  ======  ========  ======  =========

    Twice the width holds the ratio, but the crest at code 8 at fast_hot
    still stood 1.4% above tt, because code 8 is faster there and the
    mirror delay of 3.10 adds to the crest. 2.5 times the width takes that
    out as well: the shaper's crest gain at code 8 is 1.495 at tt and
    1.494 at fast_hot (channel bench). 2.27 times left 0.6%.

12.4 Detector droop and keeper
    At fast_hot the reset pull-down XM11 leaked 0.31 nA from ``out`` in
    hold (3.8 pA at tt), because the stack's middle node pull1 sat at
    35 mV and left XM11 at -32 mV of gate voltage. After the crest ``out``
    fell back to the baseline within about 100 us, so at code 1 every
    charge under 10,000 e- read 0 or less and the slope over the charges
    rose. The attempts are below, each on a 5,000 e- charge at code 1,
    150 us after release (scratch copy of the linearity bench's timing).

    =================================================  ====================  ==========================
    Attempt                                            Leak from out, fh     Result
    =================================================  ====================  ==========================
    previous netlist                                   305 pA                -0.92 mV held at fh
    XM11 and XM12 at L = 1 um                          2.5 nA                -0.97 mV held at fh
    keeper of one 0.15/30 um PMOS from ib              0.3 pA                9.24 mV, fast -2.6% (below)
    keeper under 1 nA, XM12 at 0.15 um (kept)          0.3 pA                9.15 mV, fast -0.5%
    =================================================  ====================  ==========================

    The 0.13 um device has the highest threshold of the lv NMOS lengths
    (halo), so a longer switch leaks more: at ff, 85 C and 0.3 V of drain
    with no gate drive, 0.74 nA per um at 0.13 um against 6.8 nA at 1 um.
    A keeper on pull1 holds XM11 off with its gate below both ends. The
    first keeper, about 5 nA, reached ``out`` through XM11 while late was
    falling and raised the pedestal by 0.4 mV, past the balance of the
    loop, so the next event first had to make up that offset. The
    detector's held over crest at code 8 fell from 4.976 to 4.844 at fast.
    A keeper of under 1 nA (five such devices in series, now one device
    of 150 um, section 12.7) with XM12 at 0.15 um, which leaks less than
    that at ff and 85 C, keeps pull1 near the supply. The detector's held
    over crest at fast is then 4.949, 0.5% under the previous netlist, and
    the rest of ``out`` after release is 0.35 mV higher at tt and 0.46 mV
    at fast. A keeper on the replica's stack and a half-sized standing
    current changed the held step by under 0.1% and were not kept.

    What is left at fast_hot is the acquisition of 4.9: the held step at
    code 8 over 5 times the crest is 0.959 at fast_hot, against 0.990 at
    tt and 0.982 at slow.

12.5 Gain window
    The charge gain now spans the MIM corners and little else, so the
    rows that bound it meet at one trim. The channel row at slow (held
    ratio at least 0.88) sets the bottom and gain_tracking at fast_hot
    (slope at most 16.58 mV/fC) the top, with the crossing channel row at
    ss with bcs passives (at most 1.12) close behind. The table below
    gives them for the steps taken (channel, linearity and crossing
    channel benches).

    ====================================================  ==========  ===============  ===========
    Netlist                                               slow        fast_hot slope   ss_bcs_cold
    ====================================================  ==========  ===============  ===========
    2/36 um, 39 diode units, Gm3 at 2 times, C2 84.3 um   0.887       16.72            not run
    the same with 37 units and C2 85.2 um                 0.881       not run          1.100
    37 units, Gm3 at 2.5 times, C2 84.2 um (final)        0.882       16.46            1.110
    ====================================================  ==========  ===============  ===========

    The margins left, on the clean-clone CI run of the final netlists, are
    0.3% at slow (0.882), 0.7% at fast_hot (16.46 mV/fC), 0.4% at fast,
    whose slope is now the highest (16.52 mV/fC), and 0.9% at ss with bcs
    passives (1.110).

12.6 Detector on slow pulses at fast_hot (open)
    The model bench compares the model with the transistor channel at
    codes 1, 8 and 63. At fast_hot the model reads 12.2% high at code 1 and
    20,000 e-, and within 2.2% elsewhere (2.5% or less at the other
    corners). The shaper's crest there is within 1% of the model, and the
    transistor detector holds 4.35 times the crest against 4.90 at tt: on
    a pulse of 31 us peaking time ``out`` tracks 1.5 mV (at sh_out) behind
    the crest and stops short of it. A keeper on the replica's stack and a
    switch that stops the feed's leakage in hold each moved the held step
    by under 0.1%. The cause is not found, and model_agreement is listed
    in ``signoff/pending``.

12.7 Time steps after the change
    Two benches stopped with the time step too small after the keeper and
    the denser units were added, each at one corner or another. A chain of
    five keeper devices with its four inner nodes stopped the system bench
    in a reset at tt and fast. A single 150 um device, with 5 fF on pull1
    and 10 fF on ``ib`` for its wiring and gate, lets it run at every
    corner. The startup bench stopped 40 to 60 us into the ramp while x,
    the CSA's fold node, rose to the supply, and which corner stopped
    changed with every small change of the netlists, and with a step
    limit of 2 us, a shunt of 1 Tohm on every node or more Newton
    iterations alone. A truncation-error limit of 1 (``.option trtol=1``,
    against ngspice's 7) with up to 200 Newton iterations a time point
    lets every corner, crossing and supply and temperature end finish, in
    about 55 s a run against 40 s.

12.8 Tail room at code 63 with ss devices at -20 C
    With the 2/36 um units of 12.2 the charge gain at code 63 at slow_cold
    fell to 12.64 mV/fC, 18.2% under its 15.44 mV/fC at tt (linearity
    bench), where the 6/12 um units had left it 10.3% under. Split at
    20,000 e- on a scratch copy of the channel bench at code 63: the CSA
    step 9.1% under tt (the wcs MIM), the detector's held over crest equal,
    and the shaper's crest over the CSA step 11.2% under. The CR stage's
    tail sits under csa_out by the Vgs of the pair and of a degeneration
    diode, 0.20 V each at ss and -20 C against 0.11 and 0.13 V at tt, and
    kept 0.108 V of drain, where its eleven units carried 0.70 of their
    share of the DAC current. Gm3's tail, under vref, kept 0.29 V and 0.98
    of its share, so Gm2 / Gm3 fell to 0.71 of its tail ratio against 0.89
    at tt. The 2/36 um units need more drain voltage than the 6/12 um ones
    at the same current. The rows at code 8 did not see it: there the
    units need less room, and the rows that judge every code take their
    lowest gain at code 1, from another cause (11.8).

    The attempts below were judged on scratch decks that include the
    netlists at the named corner: the operating point at code 63 (Gm2 /
    Gm3 as the core's tail current over Gm3's), the channel and linearity
    benches (codes 8 and 63) and the peaking_ends bench.

    ==========================================  =========================  ======================================
    Attempt                                     Gm2 / Gm3 at code 63,       Result
                                                slow_cold (tt)
    ==========================================  =========================  ======================================
    previous netlist                            0.713 (0.886)              12.64 mV/fC at slow_cold, -18.2%
    vr on twice its current                     0.793 (0.893)              csa_out 32 mV higher there
    vr on four times its current                0.887 (0.917)              CSA gain at slow_cold 89.5 dB at
                                                                           10 pA, 77.4 dB at 1 nA (92.6, 88.0)
    pair and diodes in 64/2 um fingers          0.931 (0.967)              code 63 -9.7%, but code 8 at
                                                                           fast_hot 16.83 mV/fC (max 16.58)
    the same, diodes in 64/8 um fingers         0.930 (0.959)              code 63 at slow peaks at 1.466 us
    pair 64/1.5 um, diodes 64/4 um (kept)       0.915 (0.958)              below
    ==========================================  =========================  ======================================

    The lv NMOS carries more current per micron in wide fingers, and the
    more the higher its threshold: at 0.2 V of Vgs and 1 um, 64 um fingers
    carry 5.0 times as much as 10 um fingers with ss devices at -20 C and
    1.8 times with ff devices at 85 C (gm/ID tables of scripts/gmid.py at
    --width 10 and 64). Wide fingers therefore lower the stack most where
    the tail lacks room. Raising csa_out instead, through vr, costs the CSA
    its gain, because at slow_cold csa_out rests 0.28 V (10 pA) and 0.17 V
    (1 nA) under x, the source of the PMOS cascode (11.3). At code 1 the
    degeneration diodes sit at a few mV with ff devices at 85 C and work as
    resistors, so their conductance at zero bias sets Gm there. In 64/2 um
    fingers that conductance was 2.4 times that of the 10/1 um fingers per
    micron at fast_hot, which raised the shaper's crest at code 8 there by
    1.1% while tt's fell by 0.3%. In 64/8 um fingers it equals that of 10/1
    um at fast_hot, but their 3,600 um2 of gate on s1 slowed code 63.

    Kept: the pair of all three transconductors in fourteen 64/1.5 um
    fingers, the core's diodes in four 64/4 um fingers and Gm3's in ten,
    which have the 10/1 um fingers' zero-bias conductance at fast_hot within
    7%. XQC1 and XQC2, the bleed's copies of the diodes, are one 32/4 um
    finger each, which holds qt within 3.5 mV of the tail at code 63 at tt,
    slow, slow_cold and fast, and 17 mV at fast_hot, where the tail is
    saturated. At slow_cold the pair's Vgs at code 63 is 42 mV lower and the
    diode's 26 mV, the tail keeps 0.175 V and carries 0.90 of its share, and
    Gm2 / Gm3 is 0.915 of the tail ratio against 0.958 at tt. The pair at
    1.5 um in place of 1 um and 38 DAC diode units in place of 37 slow the
    shaper by about 3% each: the diodes in wide fingers conduct more at zero
    bias at the cold and typical corners, so with 37 units code 1 peaked at
    31.7 us at fast and 31.1 us at fast_hot, too close to 30 us under
    mismatch. C2 is 83.6 um in place of 84.2 um, which puts the gain at code
    8 back on its centre: the wider fingers had lowered the channel's held
    step by 0.1 to 0.7% at the five corners.

    On the kept netlist (``signoff sim`` of the linearity and peaking
    benches at the five corners, schematic with the DAC array extracted)
    the slope at code 63 is 15.68 mV/fC at tt, 14.11 at slow_cold (10.0%
    under), 14.55 at slow, 17.24 at fast_hot and 17.78 at fast, 13.4% over
    tt, where the mirror delay of 3.10 raises the crest at the short
    peaking times; gain_code63 stays listed for fast alone. The slope at
    code 8 spans 13.69 to 16.48 mV/fC. Code 63 peaks at 1.450 us at slow,
    and code 1 at 31.85 us at fast_hot and 32.35 us at fast; under 30
    mismatch samples code 1 is at least 31.10 us at fast and 30.46 us at
    fast_hot, and code 63 at slow at most 1.468 us (``make mismatch``, and
    the rows peaking_mismatch_short and peaking_mismatch_long, the latter
    now at fast_hot, where code 1 is shortest).

    At fast_hot the peaking time at code 1 under mismatch has a sigma of
    0.63 us, so its mean less three sigma is 29.91 us, while every one of
    the 30 samples is at least 30.46 us; code 63 at slow is 1.472 us at
    three sigma. The two ends leave under 1% between them, and the
    three-sigma figure at code 1 stays listed in ``signoff/pending``.
