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

* ---- supply, reference, detector, channel and ADC load (as rig.sp) ----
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
* bit (known traps 2.7): in = {clk, rst_n, cmp}, out = {adc_start, pd_rst,
* tp, code[5:0], mode, settled, trial[9:0]}.
alogic [clk_d rstn_d cmp_d]
+ [start_d pdrst_d tp_d c5_d c4_d c3_d c2_d c1_d c0_d mode_d settled_d
+  t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] gp_logic_cosim
.model gp_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/system/system_top"]

* ---- logic to channel ----
* The CMOS inputs of the IP see the logic's outputs as real edges through
* 100 ohm, as rig.sp drives them; an unknown output would sit at vdd/2.
adrive [pdrst_d tp_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [rst_drive tp_drive drive5 drive4 drive3 drive2 drive1 drive0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2n t_fall=2n
* d_cosim gives its first outputs 1 ns after time 0, so the operating point
* would see every output at 0: code 0 and the detector released, from which
* the held rest level was still 3 LSB low and creeping 0.07 LSB a frame
* 500 us later. The two inputs that reset sets high (pd_rst, and code3 of
* code 8) therefore take their reset level until 5 ns, by when the bridges
* have carried the same level for 2 ns, and follow the bridges after.
Bpdop rst_op 0 v = time < 5n ? {vdd} : v(rst_drive)
Bc3op drive3_op 0 v = time < 5n ? {vdd} : v(drive3)
Rrst  rst_op pd_rst 100
Rtp   tp_drive tp 100
Rb5   drive5 code5 100
Rb4   drive4 code4 100
Rb3   drive3_op code3 100
Rb2   drive2 code2 100
Rb1   drive1 code1 100
Rb0   drive0 code0 100

* ---- ADC (the chip's, outside the IP) ----
* The trial word sets 0.2 V + trial x 0.8 V / 1024, and one comparator
* reads out against it.
atrial [t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] trial_bit
.model trial_bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
Btrial vdac 0 v = 0.2 + 0.8 / 1024 * (512 * v(t9) + 256 * v(t8) + 128 * v(t7) + 64 * v(t6)
+ + 32 * v(t5) + 16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0))
acmp  [%vd(out vdac)] [cmp_d] comparator
.model comparator adc_bridge in_low=0 in_high=0

.control
set num_threads=1
* XSPICE sets trtol to 1 when A devices are present; 7 is the value of
* every deck without them
set xtrtol=7

* ---- one estimate at code 8, then twelve frames at the probe's code ----
* After reset: 313 cycles of wait, 16 baseline frames and the test frame of
* 145 cycles each (16 + 125 + 4), the search's arithmetic, 417 cycles of
* wait at code 6 and frames of 187 cycles. The twelfth conversion at code 6
* ends near 546 us and the thirteenth would near 565 us, so the run stops
* between them with 29 conversions.
save v(out) v(csa_out) v(sh_out) v(xch.vref) v(pd_rst) v(tp) i(Vdd)
tran 10n 555u 0 100n

* ---- transient for gourdpulse/system.py ----
set wr_singlescale
set wr_vecnames
wrdata system_waves.txt v(out) v(csa_out) v(sh_out) v(xch.vref) v(pd_rst) v(tp) i(Vdd)
.endc
.end
