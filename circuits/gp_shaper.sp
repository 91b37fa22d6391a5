* ----------------------------------------------------------------------------
* gp_shaper.sp  Gm-C CR-RC shaper tuned by the DAC current
* ----------------------------------------------------------------------------
* gp_ota and gp_ota_split are not included here; the deck that uses the
* shaper includes gp_ota.sp.

.subckt gp_shaper in out idac vref vdd vss

* ---- DAC diode ----
* 38 units feed 22 tail units and two bleed units, all 2/36 um. The count
* centres the peaking time between 1.5 us at code 63 (slow) and 30 us at
* code 1 (ff, 85 C).
* Units of 6/12 um had the same area at a ninth of the density. At ff and
* 85 C their diode then sat under one UT of drain voltage at code 1, and
* the tails carried twice their share.
XMB   idac idac vss  vss sg13_lv_nmos w=76u l=36u ng=38

* ---- CR stage ----
* Gm1 (out1) follows in on C1, and Gm2 (out4) drives (in - v1) * Gm2 into
* out. Both come from one input core, so Gm2 / Gm1 is a mirror ratio of 4.
XGM12 in   v1   v1   out  idac vdd vss gp_ota_split
* As large as the area allows, because Gm1 noise reaches out low-passed
* with a gain of 4 and its power goes as 1 / C1.
XC1   v1   vss  cap_cmim w=87u l=87u

* ---- RC stage ----
* Gm3 equals Gm1 and both carry a core's input gate. C2 is 8% below C1
* in area, which sets the peak gain at code 8 between the channel row at
* slow_cold and the gain at fast and fast_hot.
XGM3  vref out  out  idac vdd vss gp_ota
XC2   out  vss  cap_cmim w=83.6u l=83.6u

* ---- wire-load estimates ----
CW1   in   vss  5f
CW2   v1   vss  3f
CW3   out  vss  5f
CW4   idac vss  5f

.ends gp_shaper
