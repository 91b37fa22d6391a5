# gourdpulse

gourdpulse is a readout channel for a scintillator photodiode in a wearable radiation dosimeter, built
in IHP SG13G2 with sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 85 C. A folded-cascode
charge-sensitive amplifier (CSA) integrates the photodiode charge on a 0.5 pF MIM capacitor and
discharges it through a subthreshold PMOS. A Gm-C CR-RC shaper of degenerated subthreshold OTAs forms
the pulse, with its time constant set by a 6-bit current-steering DAC, so that the shaping time can be
moved to the code of least noise for the present detector leakage, after the adaptive front end of Yun
and Stanacevic ("An Adaptive Front-end Readout System for Radiation Detection", Stony Brook University).
An auto-zeroed peak detector holds the pulse height for the chip's ADC.

```
               +--------+ csa_out +------------+ sh_out +--------+ out
 photodiode ---| gp_csa |-------->| gp_shaper  |------->| gp_pd  |-----> ADC (1 pF)
 50 pF, 10 pA  +--------+         +------------+        +--------+
                  ^  ^ tp             ^ idac              ^ pd_rst
                  |  |                |                   |
 iref ------> gp_bias ----------> gp_dac <--- code[5:0]   |
```

## Results

RESULTS_TABLE

## Use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and the sign-off command `signoff`, which judges every figure against the locked
limits. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

Set up and run the channel at the typical corner:

```
python3 -m pip install -r requirements.txt && make all
make channel CORNER=tt
```

Run the tests:

```
make test
```

`bash .ci/run` installs what is missing, builds, runs the tests and then `signoff run` on every
configuration in `signoff/`, and prints the open items.

## Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block (`gp_csa`, `gp_ota`, `gp_shaper`, `gp_dac_array`, `gp_dac`, `gp_pd`, `gp_bias`, `gp_channel`) |
| `benches/` | ngspice decks, one per sign-off bench |
| `gourdpulse/` | measurement code that the benches call (loop gain, ENC, linearity, DAC linearity) |
| `scripts/` | gm/ID tables (`make gmid`), the DAC array netlist generator, the mismatch record |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and the mismatch record |
| `tests/` | pytest tests of the measurement code and the generated netlists |
