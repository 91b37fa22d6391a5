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

The figures below come from `bash .ci/run` on a clean clone of this revision (10 min 21 s wall time on
8 cores), all on the schematic, with no layout extracted yet. Each is the worst over the four sign-off
corners (tt, slow, fast and slow_cold), except where a row names fewer. The run ends in `SIGNOFF OPEN`:
every unmet row and every part not built yet is listed in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| channel_typical: held step for 20,000 e- at code 8 over G0 Q | 0.95 to 1.05 | 0.995 | tt | met |
| channel: the same at every corner | 0.88 to 1.12 | 0.870 (up to 1.112) | slow | missed |
| enc: ENC at the best code, 50 pF, 10 pA | at most 1,200 e- | 735 e- (587 to 735) | slow | met |
| enc_stretch (stretch) | at most 800 e- at tt | 658 e- | tt | met |
| linearity: 1,000 to 100,000 e-, codes 2, 8, 32 | at most 2% FS | 0.96% FS | fast | met |
| charge_gain: slope at code 8 | 13.2 to 16.8 mV/fC | 16.84 (down to 13.18) | fast | missed |
| gain_tracking (project row): 12% over 14.8 mV/fC | at most 16.58 mV/fC | 16.84 | fast | missed |
| csa_phase_margin: 5, 15 and 50 pF | at least 55 deg | 63.3 deg | slow_cold, 5 pF | met |
| peaking_short | at most 1.5 us | 1.40 us | slow | met |
| peaking_long | at least 30 us | 31.2 us | fast | met |
| peaking_monotonic | 0 reversals | 0 | every corner | met |
| dac_dnl: 30 mismatch samples | at most 0.6 LSB | 0.112 LSB | tt | met |
| power: code 63 | at most 0.8 mW | 0.609 mW | tt | met |
| pd_phase_margin | at least 45 deg | 58.3 deg | fast | met |
| shaper_phase_margin | at least 60 deg | 86.8 deg | fast | met |
| startup | at most 10 ms | 2.87 ms | slow | met |

The ENC is estimated from `.noise`, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The peak detector subtracts the baseline that it stores at release, so the enc
bench weights the shaper's output noise spectrum by 4 sin^2(pi f D), with D equal to ten peaking times:
the channel must be reset at least every ten peaking times for the figure to hold. The detector's own
noise is not yet in the figure.

The model, the search logic with its benches, the logic flow, the DAC layout and the planted faults are
not built yet, so their rows stand in `signoff/pending` as well.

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
configuration in `signoff/`, and prints the open items. One bench runs at one corner with
`make BENCH CORNER=slow` (for example `make enc CORNER=slow`), the gm/ID tables with `make gmid`, and the
mismatch record (30 samples at tt and slow_cold, outside CI, written to `doc/mismatch.rst`) with
`make mismatch`.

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
