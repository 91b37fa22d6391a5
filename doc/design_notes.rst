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
    to 0.16 V. The csa_loop bench gives 73 dB at slow and 83 dB at slow_cold
    against the 90 dB budget, which costs about 2.5% of charge gain at slow.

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

3 DAC
-----

3.1 Settling of the code sweep
    The first dac_dnl deck ran an operating point for every code. Each one
    needed gmin stepping, and 30 mismatch samples took 44 CPU minutes. The
    deck now counts through the codes in one transient, 2 us a code, which
    gives the same DNL in a quarter of the time.
