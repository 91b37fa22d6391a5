* ----------------------------------------------------------------------------
* gp_shaper.sp  Gm-C CR-RC shaper tuned by the DAC current
* ----------------------------------------------------------------------------
* gp_ota is not included here; the deck that uses the shaper includes it.

.subckt gp_shaper in out idac vref vdd vss

* ---- DAC diode ----
* 40 tail units. The tails sit at a higher Vds than the diode, so each one
* carries about idac / 30 at code 1 and idac / 39 at code 63 (27 C).
XMB   idac idac vss  vss sg13_lv_nmos w=80u l=4u ng=40

* ---- CR stage ----
* Gm1 follows in on C1; Gm2, four OTAs, drives (in - v1) * Gm2 into out
XGM1  in   v1   v1   idac vdd vss gp_ota
XGM2A in   v1   out  idac vdd vss gp_ota
XGM2B in   v1   out  idac vdd vss gp_ota
XGM2C in   v1   out  idac vdd vss gp_ota
XGM2D in   v1   out  idac vdd vss gp_ota
* C1 is smaller than C2 by the Gm2 input gates on v1, about 0.4 pF
XC1   v1   vss  cap_cmim w=59u l=59u

* ---- RC stage ----
XGM3  vref out  out  idac vdd vss gp_ota
XC2   out  vss  cap_cmim w=61u l=61u

* ---- wire-load estimates ----
CW1   in   vss  5f
CW2   v1   vss  3f
CW3   out  vss  5f
CW4   idac vss  5f

.ends gp_shaper
