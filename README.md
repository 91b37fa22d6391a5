# gourdpulse

gourdpulse is a readout channel for a scintillator photodiode in a wearable radiation dosimeter, built
in IHP SG13G2 with sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 85 C. A folded-cascode
charge-sensitive amplifier (CSA) integrates the photodiode charge on a 0.5 pF MIM capacitor and
discharges it through a subthreshold PMOS. A Gm-C CR-RC shaper of degenerated subthreshold OTAs forms
the pulse, with its time constant set by a 6-bit current-steering DAC, so that the shaping time can be
moved to the code of least noise for the present detector leakage, after the adaptive front end of Yun
and Stanacevic ("An Adaptive Front-end Readout System for Radiation Detection", Stony Brook University).
An auto-zeroed peak detector holds the pulse height for the chip's ADC. The search logic `gp_logic`
compares the noise of the held output at two codes, read through the ADC, and steps toward the code of
least noise. A behavioural model in Python, fitted to block runs at each corner, stands in for the
channel where a transistor run would be too long, and drives the logic's testbench. The datasheet is
`doc/datasheet.rst`.

```
               +--------+ csa_out +------------+ sh_out +--------+ out
 photodiode ---| gp_csa |-------->| gp_shaper  |------->| gp_pd  |-----> ADC (1 pF)
 50 pF, 10 pA  +--------+         +------------+        +--------+
                  ^  ^ tp             ^ idac              ^ pd_rst
                  |  |                |                   |
 iref ------> gp_bias ----------> gp_dac <--- code[5:0]   |
```

## Ports

The table below lists the ports of `gp_channel`.

| Port | Direction | Range | Meaning |
|---|---|---|---|
| `in` | in | about 0.05 to 0.25 V (set by the CSA) | photodiode cathode; electrons arrive here, leakage of 0 to 1 nA flows out |
| `out` | out | 0.2 to 1.0 V | held pulse height for the chip's ADC, 1 pF load; rests near 0.3 V after release |
| `iref` | in | 10 uA | bias reference current, sunk from the supply |
| `code[5:0]` | in | CMOS, 0 or vdd | shaper bias code; codes 1 to 63 are used, 0 switches the shaper off |
| `tp` | in | CMOS, 0 or vdd | rising edge injects 5 fC of test charge with the sign of an event |
| `pd_rst` | in | CMOS, 0 or vdd | high resets and auto-zeroes the peak detector; its falling edge releases it |
| `csa_out` | out | 0.3 to 0.7 V | CSA output, for test only; drives gates only |
| `sh_out` | out | vref (about 0.6 V) plus the pulse | shaper output, for test only |
| `vdd`, `vss` | supply | 1.08 to 1.32 V | supply and ground |

## Results

The figures below come from `bash .ci/run` on a clean clone of this revision with an empty HOME, which
runs `signoff run` on both configurations (29 min 05 s wall time on 8 cores on the last run, 32 min 15 s on an
earlier one with the same benches, so the 30 minutes that CI aims at are not held reliably; this is
listed in `signoff/pending`). They are from the schematic of every block, with the DAC
unit array simulated from its extracted layout (capacitance only), except the rows marked model, which
come from the behavioural model, and the logic's rows, which come from its RTL. Typ is the tt corner,
and Worst is the worst over the four sign-off corners (tt, slow, fast and slow_cold) and over the
conditions the row names. The run ends in `SIGNOFF OPEN`, and every unmet row is listed in
`signoff/pending`.

| Row | Limit | Typ | Worst | Where | Status |
|---|---|---|---|---|---|
| channel_typical: held step for 20,000 e- at code 8 over G0 Q | 0.95 to 1.05 | 0.979 | 0.979 | tt | met |
| channel: the same at every corner | 0.88 to 1.12 | 0.979 | 0.884 (up to 1.080) | slow_cold | met |
| channel_crossings: 1.08 and 1.32 V, -20 and 85 C | 0.88 to 1.12 | | 0.884 (up to 1.080) | slow, 1.08 V, -20 C | met |
| channel_dark: no leakage | 0.88 to 1.12 | | 0.883 (up to 1.083) | slow_cold | met |
| channel_1na: 1 nA of leakage | at least 0.65 | | 0.694 | slow_cold | met |
| channel_mismatch: 30 samples | 0.95 to 1.05 | | 0.964 to 0.997 | tt | met |
| test_charge: held height of the 5 fC test charge over 75 mV | 0.88 to 1.12 | 0.987 | 0.883 (up to 1.085) | fast | met |
| enc: ENC at the best code, 50 pF, 10 pA, detector noise included | at most 1,200 e- | 644 e- | 704 e- (down to 532) | slow | met |
| enc_stretch (stretch) | at most 800 e- at tt | 644 e- | 644 e- | tt | met |
| linearity: 1,000 to 100,000 e-, codes 1, 2, 8, 32, 63 | at most 2% FS | 0.43% FS | 1.64% FS | fast | met |
| charge_gain: slope at code 8 | 13.2 to 16.8 mV/fC | 14.96 | 13.51 (up to 16.44) | slow_cold | met |
| gain_tracking: 12% over 14.8 mV/fC | at most 16.58 mV/fC | 14.96 | 16.44 | fast | met |
| gain_codes_low: lowest slope over the five codes | at least 13.2 mV/fC | 13.87 | 12.42 | slow_cold, code 1 | missed |
| gain_codes_high: highest slope over the five codes | at most 16.8 mV/fC | 15.84 | 18.05 | fast, code 63 | missed |
| csa_gain: CSA open-loop gain, 50 pF, 10 pA and 1 nA | at least 90 dB | | 80.4 dB (up to 96.0) | slow, 1 nA | missed |
| csa_phase_margin: 5, 15 and 50 pF | at least 55 deg | | 57.0 deg | slow_cold, 5 pF | met |
| peaking_short | at most 1.5 us | 1.10 us | 1.40 us | slow | met |
| peaking_long | at least 30 us | 43.1 us | 34.3 us | fast | met |
| peaking_monotonic | 0 reversals | 0 | 0 | every corner | met |
| peaking_mismatch_short: code 63, 30 samples | at most 1.5 us | | 1.42 us | slow | met |
| peaking_mismatch_long: code 1, 30 samples | at least 30 us | | 33.5 us | fast | met |
| dac_dnl: 30 samples, extracted array | at most 0.6 LSB | | 0.095 LSB | tt | met |
| rest_level: released rest at out, 30 samples | at least 0.2 V | | 0.258 V | slow_cold | met |
| rest_level_top: rest plus 100,000 e-, 30 samples | at most 1.0 V | | 0.543 V | tt | met |
| power: code 63 | at most 0.8 mW | 0.620 mW | 0.620 mW | tt | met |
| pd_phase_margin | at least 45 deg | 66.2 deg | 58.3 deg | fast | met |
| shaper_phase_margin | at least 60 deg | 93.1 deg | 91.0 deg | slow_cold | met |
| startup | at most 10 ms | 2.28 ms | 3.52 ms | slow_cold | met |
| startup_csa_level, startup_shaper_level, startup_supply | windows about the operating point | | met at every corner, supply and temperature end | | met |
| model_agreement: model against the transistor channel, codes 1, 8, 63, 1k to 100k e- (model) | at most 3% | 0.75% | 1.97% | slow | met |
| model_time_constants: tau2 over tau1 at code 8 (model) | 0.8 to 1.25 | 1.026 | 1.095 (down to 0.993) | slow | met |
| search_steps_10pa, search_steps_1na: steps to settle, 20 seeds each (RTL around the model) | at most 200 | | 31 and 74 | | met |
| search_enc_10pa, search_enc_1na: ENC of the settled code over the least (RTL around the model) | at most 5% | | 3.20% and 3.27% | | met |
| search_bench: failed checks of the cocotb bench | 0 | | 0 | | met |
| logic_reset: output bits unknown after reset (Icarus) | 0 | | 0 | | met |
| flow_violations: routing and DRC markers of the stock OpenROAD flow | 0 | | 0 | | met |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate | at least 0 ns | | 0.172 ns (hold, fast) | | met |

The DAC unit array has its own configuration, `signoff/gp_dac_array.toml`, of kind analog. On the
same run its layout has no DRC error, matches its schematic in LVS, and gives 0.095 LSB of DNL over 30
samples on the extraction. The layout is shown in `doc/gp_dac_array_layout.png`, drawn by `make layout-png`.

The ENC is estimated from `.noise`, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The peak detector subtracts the baseline that it stores at release, so the enc
bench weights the shaper's output noise spectrum by 4 sin^2(pi f D), with D equal to ten peaking times,
and adds the detector's own noise in peak mode and the noise it samples at release. The channel must be
reset at least every ten peaking times for the figure to hold.

The shortest bench of each block was also run at process and passive corners that the sign-off corners
do not combine (`make crossings`, outside CI); the record, failures included, is `doc/crossings.rst`. The
mismatch record with the mean and three sigma of each figure is `doc/mismatch.rst` (`make mismatch`,
outside CI).

The behavioural model (`gourdpulse/model.py`) is fitted at each corner by the model bench from block
runs of the channel, and its parameter files (`gourdpulse/params_CORNER.toml`, made by
`make model-params`) feed the search bench (typical corner) and the model records
(`doc/model_records.rst`, `make model-records`): ENC against code at 10 pA and 1 nA and linearity at
every code, at every corner. The search logic, its sequencer, its rule and its benches are described in
`doc/logic.rst`. The search bench runs the RTL with every frame and wait shortened tenfold, because the
model's frames are independent samples; the reset test and the flow use the product's counts. The logic
goes through the stock OpenROAD flow at the slow and fast corners with a 5% derate (`make flow`, also
the sign-off bench `flow`); its settings and figures are in `doc/flow.rst`. The CsI(Tl) record
`doc/csi_pulse.rst` (`make csi`, outside CI) gives the loss of a 1 us light decay against the testbench's
50 ns pulse. The datasheet's plots are made by `make datasheet`.

The four planted faults (a Cf drawn too large, C2 of the shaper drawn at half its area, an inverted
gradient sign in the search, an output left unknown after reset) are caught by `signoff run`, and the
DAC array's configuration catches a cut bit wire in its layout.

## Use

The project needs ngspice, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE` (for the kit's PCells and the layout picture), Python 3 with the packages in
`requirements.txt`, and the sign-off command `signoff`, which judges every figure against the locked
limits. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

Set up, draw the DAC array and run the channel at the typical corner:

```
python3 -m pip install -r requirements.txt && make all && make layout
make channel CORNER=tt
```

Run the tests:

```
make test
```

`bash .ci/run` installs what is missing, builds, draws the DAC array, runs the tests and then
`signoff run` on every configuration in `signoff/`, and prints the open items. One bench runs at one
corner with `make BENCH CORNER=slow` (for example `make enc CORNER=slow`), the search logic's benches
with `make search` and `make logic-reset`, the model's parameter files and records with
`make model-params` and `make model-records`, the datasheet's plots with `make datasheet`, the gm/ID tables with
`make gmid`, the mismatch record with `make mismatch`, the crossings record with `make crossings`, the
CsI(Tl) record with `make csi` and the logic flow with `make flow`.

## Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `rtl/` | the search logic `gp_logic` in SystemVerilog |
| `flow/` | the OpenROAD flow script of the logic, its ORFS settings, SDC and per-corner slack script |
| `circuits/` | one SPICE subcircuit per block (`gp_csa`, `gp_ota`, `gp_shaper`, `gp_dac_array`, `gp_dac`, `gp_pd`, `gp_bias`, `gp_channel`) |
| `benches/` | ngspice decks, one per sign-off bench |
| `gourdpulse/` | measurement code that the benches call (loop gain, ENC, linearity, DAC linearity, search, flow), the behavioural model, its bench and its parameter files |
| `layout/` | the DAC unit array: kit PCells (`devices.py`), the gdstk placement and wiring, the layout picture |
| `scripts/` | gm/ID tables (`make gmid`), the DAC array netlist generator, the mismatch, crossings and CsI(Tl) records |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings run, outside CI |
| `doc/` | datasheet and its plots, design review, design notes, model, mismatch, crossings and CsI(Tl) records, logic and flow, layout picture |
| `tests/` | pytest tests of the measurement code and the generated netlists; the search bench (`tests/search/`) and reset test (`tests/logic_reset/`) of the logic; planted faults in `tests/faults/` |
