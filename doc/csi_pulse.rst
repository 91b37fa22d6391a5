.. ---------------------------------------------------------------------------
.. csi_pulse.rst  CsI(Tl) pulse record, written by scripts/csi_pulse.py
.. command: make csi (signoff sim signoff/gourdpulse.toml csi_pulse --corner tt --at code=8,63)
.. ---------------------------------------------------------------------------

CsI(Tl) pulse record
====================

The whole channel was simulated at the tt corner on the schematic, with the DAC unit array from its extracted layout (capacitance only), 50 pF and 10 pA at the input. The same charge of 20,000 electrons arrived once as the testbench's 50 ns pulse and once as the light decay of CsI(Tl), an exponential current with a 1 us time constant. The exponential is a PWL of 500 segments over ten time constants whose amplitude makes its area exactly the charge, so the truncated tail is included. Both held steps were read 50 us after the start of the charge. This bench has no sign-off row and is run outside CI.

The table below gives the held steps and the ballistic deficit at each code.

====  ================  ==================  ======  ===========
Code  Short pulse (mV)  CsI(Tl) pulse (mV)  Ratio   Deficit (%)
====  ================  ==================  ======  ===========
8     47.23             46.54               0.9853  1.5
63    49.69             35.29               0.7103  29.0
====  ================  ==================  ======  ===========
