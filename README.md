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
channel where a transistor run would be too long, and drives the logic's testbench. The logic also runs
the transistor channel itself, inside ngspice, in the system testbench. The datasheet is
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
| `out` | out | 0.2 to 1.0 V | held pulse height for the chip's ADC, 1 pF load; rests at 0.30 to 0.39 V after release (0.34 V at tt; schematic sweep, design notes 11.11) |
| `iref` | in | 10 uA | bias reference current, sunk from the supply |
| `code[5:0]` | in | CMOS, 0 or vdd | shaper bias code; codes 1 to 63 are used, 0 switches the shaper off |
| `tp` | in | CMOS, 0 or vdd | rising edge injects 5 fC of test charge with the sign of an event |
| `pd_rst` | in | CMOS, 0 or vdd | high resets and auto-zeroes the peak detector; its falling edge releases it |
| `csa_out` | out | 0.3 to 0.7 V | CSA output, for test only; drives gates only |
| `sh_out` | out | vref (0.56 to 0.75 V) plus the pulse | shaper output, for test only |
| `vdd`, `vss` | supply | 1.08 to 1.32 V | supply and ground |

## Results

The figures below come from `bash .ci/run` on a clean clone of this revision with an empty HOME, which
runs `signoff run` on the three configurations (49 min 44 s wall time and 318 CPU minutes on 8 cores,
over the 25 minutes aimed at, so `ci_time` stays in `signoff/pending`; the changes after that run are
documents). They are from the schematic of every
block, with the DAC unit array simulated from its extracted layout (capacitance only), except the rows
marked model, which come from the behavioural model, and the logic's rows, which come from its RTL or,
for power, from its routed gate-level netlist. Typ is the tt corner, and Worst is the worst over the five
sign-off corners (tt, slow, fast, slow_cold and fast_hot) and over the conditions the row names. The run ends in
`SIGNOFF OPEN`, and every unmet row is listed in `signoff/pending`.

| Row | Limit | Typ | Worst | Where | Status |
|---|---|---|---|---|---|
| channel_typical: held step for 20,000 e- at code 8 over G0 Q | 0.95 to 1.05 | 0.983 | 0.983 | tt | met |
| channel: the same at every corner | 0.88 to 1.12 | 0.983 | 0.887 (up to 1.082) | slow_cold | met |
| channel_crossings: 1.08 and 1.32 V, -20 and 85 C | 0.88 to 1.12 | | 0.887 (up to 1.082) | slow, 1.08 V, -20 C | met |
| channel_dark: no leakage | 0.88 to 1.12 | | 0.890 (up to 1.085) | slow_cold | met |
| channel_1na: 1 nA of leakage | at least 0.65 | 0.773 | 0.687 | slow_cold | met |
| channel_mismatch: 30 samples | 0.95 to 1.05 | | 0.962 to 0.993 | tt | met |
| test_charge: held height of the 5 fC test charge over 75 mV | 0.88 to 1.12 | 0.991 | 0.886 (up to 1.090) | fast | met |
| enc: ENC at the best code, 50 pF, 10 pA, detector noise included | at most 1,200 e- | 639 e- (code 9) | 789 e- (down to 545) | fast_hot | met |
| enc_stretch (stretch) | at most 800 e- at tt | 639 e- | 639 e- | tt | met |
| linearity: 1,000 to 100,000 e-, codes 1, 2, 8, 32, 63 | at most 2% FS | 0.39% FS | 1.62% FS | fast | met |
| charge_gain: slope at code 8 | 13.2 to 16.8 mV/fC | 15.01 | 13.69 (up to 16.48) | slow_cold | met |
| gain_tracking: 12% over 14.8 mV/fC | at most 16.58 mV/fC | 15.01 | 16.48 (16.46 at fast_hot) | fast | met |
| gain_codes_low: lowest slope over the five codes | at least 13.2 mV/fC | 13.57 | 12.48 | slow_cold, code 1 | missed |
| gain_codes_high: highest slope over the five codes | at most 16.8 mV/fC | 15.68 | 17.78 | fast, code 63 | missed |
| gain_code63: slope at code 63 within 12% of its typical 15.68 mV/fC | 13.80 to 17.56 mV/fC | 15.68 | 17.78 (down to 14.11) | fast | missed |
| csa_gain: CSA open-loop gain, 50 pF, 10 pA and 1 nA | at least 90 dB | 93.8 dB | 76.8 dB (up to 96.0) | slow, 1 nA | missed |
| csa_phase_margin: 5, 15 and 50 pF | at least 55 deg | 62.9 deg | 59.0 deg | slow_cold, 5 pF | met |
| peaking_short | at most 1.5 us | 1.12 us | 1.45 us | slow | met |
| peaking_long | at least 30 us | 40.0 us | 31.9 us | fast_hot | met |
| peaking_monotonic | 0 reversals | 0 | 0 | every corner | met |
| peaking_mismatch_short: code 63, 30 samples | at most 1.5 us | | 1.47 us | slow | met |
| peaking_mismatch_long: code 1, 30 samples | at least 30 us | | 30.5 us | fast_hot | met |
| dac_dnl: 30 samples, extracted array | at most 0.6 LSB | | 0.078 LSB | tt | met |
| rest_level: released rest at out, 30 samples, tt, slow_cold and fast | at least 0.2 V | | 0.296 V (up to 0.374) | fast | met |
| rest_level_top: rest plus 100,000 e-, 30 samples | at most 1.0 V | | 0.596 V | tt | met |
| power: code 63 | at most 0.8 mW | 0.632 mW | 0.632 mW | tt | met |
| supply_rejection: e- per mV of ripple, 1 kHz to 10 MHz, codes 1, 8, 63 | at most 100 | 691 | 830 (down to 458) | fast_hot | missed |
| pd_phase_margin | at least 45 deg | 66.1 deg | 58.2 deg | fast | met |
| shaper_phase_margin | at least 60 deg | 95.1 deg | 94.9 deg | slow | met |
| startup | at most 10 ms | 2.35 ms | 3.66 ms | slow_cold | met |
| startup_csa_level, startup_shaper_level, startup_supply | windows about the operating point | | met at every corner, supply and temperature end | | met |
| system_test_height: test height read by the logic over 75 mV | 0.88 to 1.12 | 0.990 | 0.885 (up to 1.089) | fast | met |
| system_baseline_step: first reading after a code change less the settled ones | -1 to +1 LSB | 0 | 1 | slow and slow_cold | met |
| system_frames, system_unknown_outputs | 29 frames, 0 | 29, 0 | 29, 0 | every corner | met |
| system_adc, system_cosim, system levels and supply current | bench checks and windows | | met at every corner | | met |
| model_agreement: model against the transistor channel, codes 1, 8, 63, 1k to 100k e- (model) | at most 3% | 0.86% | 10.1% (1.18% at fast) | fast_hot, code 1 | missed |
| model_time_constants: tau2 over tau1 at code 8 (model) | 0.8 to 1.25 | 0.925 | 0.911 (up to 0.951) | slow | met |
| model_enc_10pa, model_enc_1na: model's ENC of an event at release against the schematic's, 23 codes (model) | at most 5% at tt | 3.08% and 4.58% | | tt | met |
| search_steps_10pa, search_steps_1na: steps to settle, 20 seeds each (RTL around the model) | at most 200 | | 90 and 104 | | met |
| search_enc_10pa, search_enc_1na: ENC of the settled code over the least (RTL around the model; 5.04% and 5.47% on the schematic's ENC) | at most 5% | | 5.71% and 3.46% | | 10 pA missed, 1 nA met |
| search_bench: failed checks of the cocotb bench | 0 | | 0 | | met |
| logic_reset: output bits unknown after reset (Icarus) | 0 | | 0 | | met |
| flow_violations: routing and DRC markers of the stock OpenROAD flow | 0 | | 0 | | met |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate | at least 0 ns | | 0.163 ns | | met |
| logic_power: gp_logic from a gate-level run's switching, slow and fast | at most 50 uW | | 24.26 uW | fast | met |
| ip_power: channel at code 63 plus logic | at most 0.8 mW at tt | 0.656 mW | | tt | met |

The crossing configuration `signoff/gourdpulse_crossings.toml` gave the figures below on the same run.
Its channel row is judged against the nominal gain, at code 8 only, so codes 1 and 63 and the band of 12%
about the typical value are not checked at the crossings.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| channel: held step for 20,000 e- at code 8, 0 and 10 pA | 0.88 to 1.12 | 0.865 (up to 1.089) | ff_wcs_hot | missed |
| peaking_short: code 63 | at most 1.5 us | 1.28 us | ff_wcs_hot | met |
| peaking_long: code 1 | at least 30 us | 37.2 us | ff_wcs_hot | met |
| csa_phase_margin: 5 and 50 pF | at least 55 deg | 60.7 deg | ff_wcs_cold, 5 pF | met |
| rest_level: rest at out, ss_bcs_cold, 1.08 and 1.32 V, 30 samples | at least 0.2 V | 0.287 V (up to 0.321) | ss_bcs_cold, 1.08 V | met |

The table below gives the run time of each bench on that run, summed over its runs (the wall time of each
single-threaded run, from its files), in seconds. The enc sweep runs every code to 24 and every fourth above
it, with ten noise points a decade from 10 Hz, and rows that set temperature and supply themselves skip
slow_cold, which would repeat slow (design notes, sections 6.8 and 6.9). Benches whose circuits did not
change took longer than on the run before as well (the DAC array's dac_dnl 1,213 s against 1,149 s, the
flow 351 s against 279 s), so part of the rise over that run's 38 min 25 s is the machine's.

| Configuration | Bench | Runs | Seconds |
|---|---|---|---|
| gourdpulse | model | 10 | 3,114 |
| gourdpulse | startup | 32 | 2,073 |
| gourdpulse | linearity | 5 | 2,020 |
| gourdpulse | enc | 5 | 1,653 |
| gourdpulse | dac_dnl | 30 | 1,416 |
| gourdpulse | peaking | 5 | 1,358 |
| gourdpulse | channel | 117 | 1,144 |
| gourdpulse | system | 5 | 1,093 |
| gourdpulse | peaking_ends | 60 | 659 |
| gourdpulse | flow | 1 | 351 |
| gourdpulse | enc_search | 1 | 326 |
| gourdpulse | csa_loop | 25 | 233 |
| gourdpulse | supply | 5 | 154 |
| gourdpulse | test_charge, search, shaper_loop, pd_loop, power, logic_reset | 18 | 385 |
| gourdpulse_crossings | channel, csa_loop, peaking_ends | 76 | 567 |
| gp_dac_array | dac_dnl | 30 | 1,213 |

The DAC unit array has its own configuration, `signoff/gp_dac_array.toml`, of kind analog. On the
same run its layout has no DRC error, matches its schematic in LVS, and gives 0.078 LSB of DNL over 30
samples on the extraction. The layout is shown in `doc/gp_dac_array_layout.png`, drawn by `make layout-png`.

The ENC is estimated from `.noise`, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The peak detector subtracts the baseline that it stores at release, so the enc
bench weights the shaper's output noise spectrum by 4 sin^2(pi f D), with D equal to ten peaking times,
and adds the detector's own noise in peak mode and the noise it samples at release. The channel must be
reset at least every ten peaking times for the figure to hold.

The system bench (`benches/system.sp`) runs the transistor channel with `gp_logic` in ngspice's
`d_cosim` on Icarus, through the wrapper `benches/system_top.sv`, with the chip's 10-bit ADC as a
quantiser of `out`. Its counts are shortened (16 baseline frames an estimate) so that one 600 us transient
at each corner holds a reset, the first estimate with its test frame, a code change with its wait and twelve
frames at the new code. It prints what the logic read: the test height it formed, the first baseline
reading after the code change against the settled ones, the frames it took and any unknown output, with
the levels of csa_out, sh_out and out and the supply current.

The supply bench (`benches/supply.sp`) drives 1 V of AC on vdd from 1 kHz to 10 MHz and divides the
largest ripple at sh_out by the channel's own peak height per electron at sh_out at the same code and
corner, at codes 1, 8 and 63. The split of the ripple by node is in the design notes, section 8.

A third configuration, `signoff/gourdpulse_crossings.toml`, runs the channel, peaking and CSA loop
benches at the passive crossings that the sign-off corners do not combine: ss transistors with bcs
passives and ff transistors with wcs passives, each at -20 and 85 C, all at 1.08 V, the worse supply end
for each, and the rest level of `out` at ss with bcs passives and -20 C at 1.08 and 1.32 V with 30
mismatch samples. The longer benches at those corners (CSA gain, detector and shaper loops, DAC DNL, start-up)
run outside CI with `make crossings`, which writes `doc/crossings.rst`. The mismatch record with the
mean and three sigma of each figure is `doc/mismatch.rst` (`make mismatch`, outside CI).

The behavioural model (`gourdpulse/model.py`) is fitted at each corner and at each leakage of the search
(10 pA and 1 nA) by the model bench from block runs of the channel, and its parameter files
(`gourdpulse/params_CORNER_10pa.toml` and `params_CORNER_1na.toml`, made by `make model-params`) feed
the search bench (typical corner) and the model records
(`doc/model_records.rst`, `make model-records`): ENC against code at 10 pA and 1 nA and linearity at
every code, at every corner. The enc_search bench (`benches/enc_search.sp`) takes the schematic's ENC
of an event at release, as the search judges it, at 23 codes and both leakages at tt, and holds the
model's ENC against it (rows model_enc_10pa and model_enc_1na); `make enc-table` writes the table of it
(`gourdpulse/enc_schematic.toml`) on which the search bench also prints its settled codes' excess. The
search logic, its sequencer, its rule and its benches are described in
`doc/logic.rst`. The search bench runs the RTL with every frame and wait shortened tenfold, because the
model's frames are independent samples; the reset test and the flow use the product's counts. The logic
goes through the stock OpenROAD flow at the slow and fast corners with a 5% derate (`make flow`, also
the sign-off bench `flow`); its settings and figures are in `doc/flow.rst`. The CsI(Tl) record
`doc/csi_pulse.rst` (`make csi`, outside CI) gives the loss of a 1 us light decay against the testbench's
50 ns pulse. The datasheet's plots are made by `make datasheet`.

Of the four planted faults (a Cf drawn too large, C2 of the shaper drawn at half its area, an inverted
gradient sign in the search, an output left unknown after reset), `signoff run` catches three on the same
run. The inverted gradient sign fails search_enc_10pa (68.9%), but that row fails without it too (5.71%),
so the check cannot tell the two apart and the fault is listed in `signoff/pending`. The DAC array's
configuration catches a cut bit wire in its layout.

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
`make model-params`, `make enc-table` and `make model-records`, the datasheet's plots with `make datasheet` (which also needs matplotlib), the gm/ID tables with
`make gmid`, the mismatch record with `make mismatch`, the crossings record with `make crossings`, the
CsI(Tl) record with `make csi`, the logic flow with its power from a gate-level run with `make flow`,
and the table of peaking times that the search bench checks its waits against with `make peaking-table`.

## Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `rtl/` | the search logic `gp_logic` in SystemVerilog |
| `flow/` | the OpenROAD flow script of the logic, its ORFS settings, SDC, per-corner slack and power scripts and the gate-level testbench whose switching the power is read from |
| `circuits/` | one SPICE subcircuit per block (`gp_csa`, `gp_ota`, `gp_shaper`, `gp_dac_array`, `gp_dac`, `gp_pd`, `gp_bias`, `gp_channel`) |
| `benches/` | ngspice decks, one per sign-off bench, and the system bench's logic wrapper `system_top.sv` |
| `gourdpulse/` | measurement code that the benches call (loop gain, ENC, linearity, DAC linearity, search, flow), the behavioural model, its bench and its parameter files |
| `layout/` | the DAC unit array: kit PCells (`devices.py`), the gdstk placement and wiring, the layout picture |
| `scripts/` | gm/ID tables (`make gmid`), the DAC array netlist generator, the peaking-time table, the mismatch, crossings and CsI(Tl) records |
| `signoff/` | the three sign-off configurations (channel, passive crossings, DAC unit array), the locked limits and the list of open items |
| `doc/` | datasheet and its plots, design review, design notes, model, mismatch, crossings and CsI(Tl) records, logic and flow, layout picture |
| `tests/` | pytest tests of the measurement code and the generated netlists; the search bench (`tests/search/`) and reset test (`tests/logic_reset/`) of the logic; planted faults in `tests/faults/` |
