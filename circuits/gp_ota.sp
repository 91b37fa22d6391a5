* ----------------------------------------------------------------------------
* gp_ota.sp  degenerated subthreshold transconductor
* ----------------------------------------------------------------------------
* The tail is one unit of the shaper's DAC diode, so Gm follows the DAC code.
* With the pair and its degeneration in weak inversion, Gm is about
* Itail / 0.13 V at 27 C.
*
* The lv NMOS has an Early voltage near 1.5 V in weak inversion at any length,
* so a plain mirror load left a gain of 20. Both pair drains therefore go to
* PMOS diodes, and the output sees only a PMOS and a self-cascoded NMOS.

.subckt gp_ota inp inn out itail vdd vss

* ---- input pair ----
* gm/ID near 31 up to 0.4 uA a side (code 63); 80 um2 for offset and 1/f noise
XM1  d1   inp   s1   vss sg13_lv_nmos w=80u l=1u  ng=8
XM2  d2   inn   s2   vss sg13_lv_nmos w=80u l=1u  ng=8

* ---- diode degeneration ----
* Widens the linear range by about 1 + n. Their Vgs is only 2 Ut at code 1.
* At 160 um they sat lower still, turned partly resistive and raised Gm per
* ampere at code 1 by a third.
XD1  s1   s1    tail vss sg13_lv_nmos w=40u l=1u  ng=4
XD2  s2   s2    tail vss sg13_lv_nmos w=40u l=1u  ng=4

* ---- tail ----
* One DAC diode unit, narrow so the diode keeps about 4 Ut of Vds at code 1.
* An 8 um unit left the diode at 2 Ut and gave 50% more tail current there.
XMT  tail itail vss  vss sg13_lv_nmos w=2u  l=4u

* ---- PMOS mirrors ----
* Their 1/f noise dominated the shaper's noise at 8 um2. Larger ones delay
* Gm1 further and raise the peak gain at code 63 (6% here, 12% at 72 um2).
XP1  d1   d1    vdd  vdd sg13_lv_pmos w=8u  l=4u
XP4  out  d1    vdd  vdd sg13_lv_pmos w=8u  l=4u
XP2  d2   d2    vdd  vdd sg13_lv_pmos w=8u  l=4u
XP3  n3   d2    vdd  vdd sg13_lv_pmos w=8u  l=4u

* ---- NMOS mirror, self-cascoded ----
* The top devices are 100 times stronger than the long bottom ones, which
* leaves the bottom ones about 4 Ut of drain voltage.
XN1C n3   n3    m1   vss sg13_lv_nmos w=20u l=1u  ng=4
XN1  m1   n3    vss  vss sg13_lv_nmos w=2u  l=10u
XN2C out  n3    m2   vss sg13_lv_nmos w=20u l=1u  ng=4
XN2  m2   n3    vss  vss sg13_lv_nmos w=2u  l=10u

.ends gp_ota
