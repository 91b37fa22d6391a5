gourdpulse system: gp_channel on transistors run by gp_logic in d_cosim
* ----------------------------------------------------------------------------
* system.sp  the channel run by its own logic, with the chip's ADC as a model
* ----------------------------------------------------------------------------
* gp_logic runs in Icarus inside d_cosim, wrapped by benches/system_top.sv
* with 16 baseline frames an estimate (FRAMES, shortened from 256). The
* Icarus image is built by `make all` (target system-image, in
* build/system/): a plain deck keeps the corner, model and cell handling of
* signoff, and a make target keeps the image beside the other generated
* inputs that the decks read, where CI builds them before `signoff run`.
.include ../circuits/gp_bias.sp
.include ../circuits/gp_csa.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp
.include ../circuits/gp_pd.sp
.include ../circuits/gp_channel.sp

.param ileak = 10p

* ---- supply, reference, detector, channel and ADC load ----
* rig.sp's lines without its fixed code sources, which the logic replaces.
Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Rref  vdd iref 10meg
Cref  vdd iref 1p
Cdet  in 0 50p
Ileak in 0 {ileak}
Xch   in out iref code5 code4 code3 code2 code1 code0 tp pd_rst vdd 0 csa_out sh_out gp_channel
Cadc  out 0 1p

* ---- clock and reset ----
* 10 MHz, rising at 75 ns + k x 100 ns, from a d_source file of 1 ms made by
* `make all`. The clock enters only the logic, so its edges are events: an
* analog clock through an adc_bridge tripled the Newton iterations of every
* time point (40 s against 17 s for the first 60 us at tt). rst_n is
* released at a falling edge, 50 ns before a rising one.
Vrstn rst_n 0 pwl(0 0 1.025u 0 1.027u {vdd})
aclk  [clk_d] clock
.model clock d_source input_file="$ROOT/build/system/clock.txt"
arstn [rst_n] [rstn_d]  threshold
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* ---- logic ----
* One input and one output vector; the first node is the most significant
* bit (known traps 2.7): in = {clk, rst_n, data[9:0]}, out = {adc_start,
* pd_rst, tp, code[5:0], mode, settled}.
* d_cosim runs Icarus only over accepted time steps and cannot take it back.
* An output that Icarus makes more than the output delay before the end of
* a step cuts that step short, and when the shortened step failed as well,
* ngspice went on from before the logic's time ("time reversal", 6.5 ns at
* fast, which voids a run). With the output delay equal to the step limit
* (50 ns) no step is ever cut: every output of the logic reaches the bridges
* 50 ns after its clock edge, as a clock-to-output delay of half a cycle.
alogic [clk_d rstn_d d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [start_d pdrst_d tp_d c5_d c4_d c3_d c2_d c1_d c0_d mode_d settled_d] gp_logic_cosim
.model gp_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/system/system_top"] delay=50n

* ---- logic to channel ----
* The CMOS inputs of the IP see the logic's outputs as real edges through
* 100 ohm, as rig.sp drives them; an unknown output would sit at vdd/2.
adrive [pdrst_d tp_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [rst_drive tp_drive drive5 drive4 drive3 drive2 drive1 drive0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2n t_fall=2n
* d_cosim gives its first outputs one output delay after time 0, so the
* operating point would see every output at 0: code 0 and the detector
* released, from which the held rest level was still 3 LSB low and creeping
* 0.07 LSB a frame 500 us later. The two inputs that reset sets high
* (pd_rst, and code3 of code 8) therefore take their reset level until
* 60 ns, by when the bridges have carried the same level for 8 ns, and
* follow the bridges after.
Bpdop rst_op 0 v = time < 60n ? {vdd} : v(rst_drive)
Bc3op drive3_op 0 v = time < 60n ? {vdd} : v(drive3)
Rrst  rst_op pd_rst 100
Rtp   tp_drive tp 100
Rb5   drive5 code5 100
Rb4   drive4 code4 100
Rb3   drive3_op code3 100
Rb2   drive2 code2 100
Rb1   drive1 code1 100
Rb0   drive0 code0 100

* ---- ADC (the chip's, outside the IP) ----
* A quantiser of out: bit k of floor((out - 0.2 V) x 1280), clipped to 0 to
* 1023, as gourdpulse.model.adc, read by the wrapper when the logic asks.
* A successive approximation through a dac_bridge and a comparator was
* tried first; its trial reaches the comparator only after the output delay
* above and the next time point, so it could not decide ten bits in the four
* cycles that the logic's ADC takes.
.func adcword() {max(0, min(1023, floor((v(out) - 0.2) * 1280)))}
.func adcbit(k) {floor(adcword() / 2 ** k) - 2 * floor(adcword() / 2 ** (k + 1))}
Bq9   q9 0 v = adcbit(9)
Bq8   q8 0 v = adcbit(8)
Bq7   q7 0 v = adcbit(7)
Bq6   q6 0 v = adcbit(6)
Bq5   q5 0 v = adcbit(5)
Bq4   q4 0 v = adcbit(4)
Bq3   q3 0 v = adcbit(3)
Bq2   q2 0 v = adcbit(2)
Bq1   q1 0 v = adcbit(1)
Bq0   q0 0 v = adcbit(0)
aadc  [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] half
.model half adc_bridge in_low=0.5 in_high=0.5

.control
set num_threads=1
* XSPICE sets trtol to 1 when A devices are present; 7 is the value of
* every deck without them
set xtrtol=7

* ---- one estimate at code 8, then twelve frames at the probe's code ----
* After reset: 500 cycles of wait, 16 baseline frames and the test frame of
* 145 cycles each (16 + 125 + 4), the search's arithmetic, 667 cycles of
* wait at code 6 and frames of 187 cycles. The twelfth conversion at code 6
* ends near 590 us and the thirteenth would near 609 us, so the run stops
* between them with 29 conversions.
save v(out) v(csa_out) v(sh_out) v(xch.vref) v(pd_rst) v(tp) i(Vdd)
tran 10n 600u 0 50n

* ---- transient for gourdpulse/system.py ----
set wr_singlescale
set wr_vecnames
wrdata system_waves.txt v(out) v(csa_out) v(sh_out) v(xch.vref) v(pd_rst) v(tp) i(Vdd)
.endc
.end
