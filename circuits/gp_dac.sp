* ----------------------------------------------------------------------------
* gp_dac.sp  6-bit current-steering bias DAC
* ----------------------------------------------------------------------------
.subckt gp_dac ib code5 code4 code3 code2 code1 code0 iout vdd vss

* ---- master ----
* The 5 uA from gp_bias sets ten units' worth, so one unit carries 0.5 uA.
XMM   nm   ib  vdd vdd sg13_lv_pmos w=16u l=10u ng=10  $ ten units side by side
XMMC  ib   vc  nm  vdd sg13_lv_pmos w=16u l=1u  ng=10  $ cascode as in the units

* ---- cascode bias ----
XMV1  nv   ib  vdd vdd sg13_lv_pmos w=3.2u l=10u ng=2  $ two units, 1 uA
XMV2  nv   nv  vss vss sg13_lv_nmos w=2u   l=4u        $ 1 uA diode
XMV3  vc   nv  vss vss sg13_lv_nmos w=2u   l=4u        $ sinks 1 uA from the vc diode
XMV4  vc   vc  vdd vdd sg13_lv_pmos w=0.5u l=8u        $ dense, so vc sits 0.3 V below the cascode's need

* ---- code inverters ----
XIP0  codeb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN0  codeb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP1  codeb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN1  codeb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP2  codeb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN2  codeb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP3  codeb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN3  codeb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP4  codeb4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN4  codeb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP5  codeb5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN5  codeb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- unit array ----
XARR  ib vc code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0
+     iout vss vdd gp_dac_array

* ---- wire-load estimates ----
CW1   vc   vss 10f
CW2   ib   vss 10f
.ends gp_dac
