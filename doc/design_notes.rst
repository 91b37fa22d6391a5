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
    because rhigh rises strongly at cold and at the wcs corner. The string is
    now rppd, and vref stays between 0.52 V and 0.63 V.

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
    are back at 8/4 um and the vref noise is still open.

1.5 Zero-current state
    vcn comes from a PMOS copy of a branch that vcn itself cascodes, so
    gp_bias also rests with no current at all. At slow_cold the operating
    point of the whole channel fell into that state at most codes (iref near
    5 V, vref at 0), and the peaking and enc benches read nonsense there. A
    weak always-on PMOS (0.15/40 um, 50 to 220 nA) now holds vcn off ground.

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

2.11 Input gate current at hot and high supply (open)
    At ff, 1.32 V and 85 C, a crossing outside the sign-off corners, the edge
    tunnelling of XM1 (about -70 pA) nearly cancels its gate current
    (+60 pA), and csa_out collapses. It is listed with the crossings in
    ``signoff/pending``.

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

6.3 Memory of the code loops
    In the first whole sign-off run, three of the four enc runs were killed
    near 12 GB, because ngspice kept every node of 63 transients and the
    per-device noise vectors of 63 noise runs. The decks now save only the
    node they measure and destroy every plot but the constants at the end of
    each code, and an enc run stays near 200 MB.

6.4 Spurious peak at fast
    The same run read a peaking time of 0.026 us at one corner, because the
    first zero of the slope after the charge pulse was a glitch, not the
    crest. The peaking deck now looks for the zero of the slope only near the
    largest sample.
