* ----------------------------------------------------------------------------
* gp_ota.sp  degenerated subthreshold transconductors of the shaper
* ----------------------------------------------------------------------------
* The tails are units of the shaper's DAC diode, so Gm follows the DAC code.
* With the pair and its degeneration in weak inversion, Gm is about
* Itail / 0.13 V at 27 C.
*
* Gm3 is a copy of the Gm1/Gm2 core with only the three-finger output, so
* Gm1 / Gm3 and Gm2 / Gm3 are ratios of matched devices and the shaper's
* peak gain no longer rests on two differently built transconductors. Only
* its degeneration diodes are wider, for the higher input common mode.
*
* The lv NMOS has an Early voltage near 1.5 V in weak inversion at any length,
* so a plain mirror load left a gain of 20. Both pair drains therefore go to
* PMOS diodes, and each output sees only a PMOS and a self-cascoded NMOS.
*
* The mirrors, not the pair, set the noise: a weak-inversion PMOS gives about
* 1.7 times 2qI, and the degeneration hides most of the pair's own noise. A
* PMOS bleed therefore supplies part of each pair current, so that mirrors
* and outputs carry less standing current for the same signal current.
*
* Mirror fingers are sized for a quarter of a tail unit (u/4). Keep equal
* finger widths within a mirror: the lv NMOS current per micron at a given
* Vgs triples from 2 um to 64 um fingers, and a single PMOS finger wider
* than about 20 um collapses in the model.

* ============================================================================
* Single output, Gm3 of the shaper
* ============================================================================
.subckt gp_ota inp inn out itail vdd vss

* ---- input pair, as in gp_ota_split ----
XM1  d1   inp   s1   vss sg13_lv_nmos w=896u l=1.5u ng=14
XM2  d2   inn   s2   vss sg13_lv_nmos w=896u l=1.5u ng=14

* ---- diode degeneration ----
* At ff and 85 C every degeneration diode sits under one UT and works
* partly as a resistor. Gm3's input is at vref, about 0.2 V above the
* core's, so with the core's diodes its own stayed further out of triode,
* and Gm2 / Gm3 rose with temperature at ff. 2.5 times the core's width,
* in the core's 64/4 um fingers, matches the core's share of triode and
* takes out what the crest at code 8 gains there from the mirror delay.
XD1  s1   s1    tail vss sg13_lv_nmos w=640u l=4u ng=10
XD2  s2   s2    tail vss sg13_lv_nmos w=640u l=4u ng=10

* ---- tail, eleven DAC units ----
XMT  tail itail vss  vss sg13_lv_nmos w=22u  l=36u ng=11

* ---- bleed, six fingers a side ----
* About 0.33 of the side current, not the core's 0.6: out swings by up to
* 50 mV against vref, and a bleed of 0.6 starves XP1 or XP2 at full scale.
XMQ  pb   itail vss  vss sg13_lv_nmos w=2u   l=36u
XQD  pb   pb    vdd  vdd sg13_lv_pmos w=8u   l=8u  ng=4
XQ1  d1   pb    vdd  vdd sg13_lv_pmos w=12u  l=8u  ng=6
XQ2  d2   pb    vdd  vdd sg13_lv_pmos w=12u  l=8u  ng=6

* ---- mirrors, as in gp_ota_split ----
XP1  d1   d1    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16
XP2  d2   d2    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16
XP3  n3   d2    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16
XN1C n3   n3    m1   vss sg13_lv_nmos w=80u  l=1u  ng=16
XN1  m1   n3    vss  vss sg13_lv_nmos w=8u   l=10u ng=16

* ---- out, three fingers ----
XPA  out  d1    vdd  vdd sg13_lv_pmos w=18u  l=3u  ng=3
XNAC out  n3    ma   vss sg13_lv_nmos w=15u  l=1u  ng=3
XNA  ma   n3    vss  vss sg13_lv_nmos w=1.5u l=10u ng=3

* ---- gate dummies for out4 ----
* Load d1 and n3 as the out4 branch does in gp_ota_split, so that the
* mirror delays of Gm3 and Gm1 stay equal. They carry no current.
XPB  vdd  d1    vdd  vdd sg13_lv_pmos w=72u  l=3u  ng=12
XNBC vss  n3    mb   vss sg13_lv_nmos w=60u  l=1u  ng=12
XNB  mb   n3    vss  vss sg13_lv_nmos w=6u   l=10u ng=12

.ends gp_ota

* ============================================================================
* Two outputs from one core, Gm1 and Gm2 of the shaper
* ============================================================================
* out4 carries four times the Gm of out1. Noise made in the core reaches
* both outputs in that same ratio, so the shaper band-passes it like the
* input signal. Only the output devices add low-passed noise, which separate
* Gm1 and Gm2 transconductors made in every device.
.subckt gp_ota_split inp inn out1 out4 itail vdd vss

* ---- input pair ----
* The tail sits under csa_out by the Vgs of the pair and of a diode, and
* at code 63 with ss devices at -20 C its units need about 0.17 V of drain
* to carry 0.9 of their share. The lv NMOS carries more current per micron
* in wide fingers, most when its threshold is high: at 0.2 V of Vgs, 64 um
* fingers carry five times as much as 10 um ones at ss and -20 C, and 1.8
* times at ff and 85 C (gm/ID tables, scripts/gmid.py --width). In 64 um
* fingers the pair's Vgs is 42 mV lower at ss and -20 C.
* L = 1.5 um: at 1 um the shaper ran 3% faster at code 1 at ff and 85 C,
* too close to the 30 us peaking time.
XM1  d1   inp   s1   vss sg13_lv_nmos w=896u l=1.5u ng=14
XM2  d2   inn   s2   vss sg13_lv_nmos w=896u l=1.5u ng=14

* ---- diode degeneration ----
* Widens the linear range by about 1 + n. At code 1 at ff and 85 C the
* diodes sit at 3 mV and work as resistors, so their conductance at zero
* bias sets Gm there. Four 64/4 um fingers have that conductance of 440 um
* of 10/1 um fingers within 7%, and at ss and -20 C, where the width effect
* is strongest, a Vgs at code 63 26 mV under theirs.
XD1  s1   s1    tail vss sg13_lv_nmos w=256u l=4u ng=4
XD2  s2   s2    tail vss sg13_lv_nmos w=256u l=4u ng=4

* ---- tail, eleven DAC units ----
* The core's own noise falls with its current. With two units it was half
* of the shaper's noise. Units of 2/36 um (72 um2) hold the tail ratios
* within about 0.4% under mismatch.
XMT  tail itail vss  vss sg13_lv_nmos w=22u  l=36u ng=11

* ---- bleed, thirteen fingers a side ----
* 0.59 of each side current. The core input swings by at most 32 mV, which
* leaves XP2 at least 0.07 of the side current at -20 C. The bleed costs
* about 2.5% of the core's Gm, because M1's drain conductance now works
* against a smaller diode gm.
* XQC1 and XQC2 copy the diodes for the current of one tail unit and hold
* XMQ's drain at the tail voltage, so the bleed stays a fixed share of the
* tail current when the tail leaves saturation. With XMQ's drain at pb the
* bleed kept its current while the tail fell, took all of the side current
* and cut XP1 off. One 32/4 um finger each holds qt within 3.5 mV of the
* tail at code 63 wherever the tail is near its knee (tt, slow, slow_cold
* and fast), and the bleed within 0.5% of its share.
XMQ  qt   itail vss  vss sg13_lv_nmos w=2u   l=36u
XQC1 pb   s1    qt   vss sg13_lv_nmos w=32u  l=4u
XQC2 pb   s2    qt   vss sg13_lv_nmos w=32u  l=4u
XQD  pb   pb    vdd  vdd sg13_lv_pmos w=8u   l=8u  ng=4
XQ1  d1   pb    vdd  vdd sg13_lv_pmos w=26u  l=8u  ng=13
XQ2  d2   pb    vdd  vdd sg13_lv_pmos w=26u  l=8u  ng=13
* Wire load of qt. Without it the supply-ramp transient stopped with the
* time step too small at ff, 1.08 V and -20 C.
CWQ  qt   vss   5f

* ---- PMOS mirrors, sixteen fingers ----
* Gm2 / Gm1 = 12 / 3 = 4. Gm3 has the same core and output, so Gm2 / Gm3
* is also 4. Deep weak inversion keeps d1 high for the pair at a 0.75 V
* common mode and 1.08 V. With 4/4 um fingers the pair went into triode
* there and the nonlinearity at code 63 reached 1%.
XP1  d1   d1    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16
XP2  d2   d2    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16
XP3  n3   d2    vdd  vdd sg13_lv_pmos w=96u  l=3u  ng=16

* ---- NMOS mirror, self-cascoded, sixteen fingers ----
* Narrow bottom devices in moderate inversion are quieter than the PMOS.
* Longer ones (0.5/20 um) delayed Gm1 enough to cut 3% off the peaking-time
* range. The top devices are 100 times stronger.
XN1C n3   n3    m1   vss sg13_lv_nmos w=80u  l=1u  ng=16
XN1  m1   n3    vss  vss sg13_lv_nmos w=8u   l=10u ng=16

* ---- out1, three fingers ----
XPA  out1 d1    vdd  vdd sg13_lv_pmos w=18u  l=3u  ng=3
XNAC out1 n3    ma   vss sg13_lv_nmos w=15u  l=1u  ng=3
XNA  ma   n3    vss  vss sg13_lv_nmos w=1.5u l=10u ng=3

* ---- out4, twelve fingers ----
XPB  out4 d1    vdd  vdd sg13_lv_pmos w=72u  l=3u  ng=12
XNBC out4 n3    mb   vss sg13_lv_nmos w=60u  l=1u  ng=12
XNB  mb   n3    vss  vss sg13_lv_nmos w=6u   l=10u ng=12

.ends gp_ota_split
