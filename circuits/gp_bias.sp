* ----------------------------------------------------------------------------
* gp_bias.sp  bias currents, reference and test-pulse levels
* ----------------------------------------------------------------------------
.subckt gp_bias iref ib_csa ib_pd ib_dac vref vtp vdd vss

* ---- reference branch ----
* Wide-swing cascodes hold every bottom device at the same Vds, because the
* lv NMOS alone gave 15% more current at the 0.7 V outputs than in the diode.
* ib_csa sits only 0.33 V up at 1.08 V, so the bottom devices run in weak
* inversion near 0.17 V and the cascodes keep 0.15 V. With 4 um bottoms and
* vcn 0.3 V higher the cascode of ib_csa was in triode and the CSA current
* moved 10% per volt of supply.
XMRC  iref  vcn  nref vss sg13_lv_nmos w=8u l=1u    $ cascode, 10 uA
XMR1  nref  iref vss  vss sg13_lv_nmos w=16u l=12u  $ 5 uA unit, long for low mirrored 1/f noise
XMR2  nref  iref vss  vss sg13_lv_nmos w=16u l=12u  $ second unit

* ---- output mirrors ----
XMCC  ib_csa vcn ncsa vss sg13_lv_nmos w=8u l=1u    $ ib_csa 10 uA, two units
XMC1  ncsa  iref vss  vss sg13_lv_nmos w=16u l=12u
XMC2  ncsa  iref vss  vss sg13_lv_nmos w=16u l=12u
XMPC  ib_pd vcn  npd  vss sg13_lv_nmos w=4u l=1u    $ ib_pd 5 uA, one unit
XMP1  npd   iref vss  vss sg13_lv_nmos w=16u l=12u
XMAC  ib_dac vcn ndac vss sg13_lv_nmos w=4u l=1u    $ ib_dac 5 uA, one unit
XMA1  ndac  iref vss  vss sg13_lv_nmos w=16u l=12u

* ---- cascode bias ----
XMS1  pdiode vcn nsrc vss sg13_lv_nmos w=4u l=1u    $ 5 uA into the PMOS diode
XMS0  nsrc  iref vss  vss sg13_lv_nmos w=16u l=12u
XMS2  pdiode pdiode vdd vdd sg13_lv_pmos w=8u l=4u  $ gm/ID 10 at 5 uA
XMS4  vcn   pdiode vdd vdd sg13_lv_pmos w=8u l=4u  $ 5 uA into the cascode-bias diode
XMN0  vcn   vcn  vss  vss sg13_lv_nmos w=2.8u l=8u $ vcn near 0.49 V: 0.17 V for the bottom devices

* ---- start-up ----
* vcn comes from a PMOS copy of a branch that vcn itself cascodes, so the
* bias also rests with no current at all (seen at slow_cold). A weak
* always-on PMOS keeps vcn off ground, which starts the reference branch.
XSU   vcn   vss  vdd  vdd sg13_lv_pmos w=0.15u l=40u  $ 50 to 220 nA, small beside the 5 uA diode

* ---- test-pulse string ----
* 5 uA through 20 kohm of rppd gives the 100 mV vtp. XRS1 keeps XMS3's
* drain near 0.6 V, close to the drains of the other copies.
XMS3  vstring pdiode vdd vdd sg13_lv_pmos w=8u l=4u  $ copy into the string
XRS1  vstring vtp vss rppd w=0.5u l=195u           $ 100 kohm, string to vtp
XRS2  vtp   vss  vss rppd w=0.5u l=39u              $ 20 kohm, vtp to ground

* ---- vref branch ----
* vref sets the baseline of sh_out, and the peak detector resets out one
* Vgs of its follower XMC (3 uA in 2.4/1 um) under that baseline. vref is
* therefore one Vgs of an NMOS at XMC's density above a resistor drop, so
* out resets to about that drop at every process, temperature and resistor
* corner.
XMS5  vrdiode pdiode vdd vdd sg13_lv_pmos w=8u l=4u  $ 5 uA copy, like XMS3
XMV   vrdiode vrdiode vrsrc vss sg13_lv_nmos w=4u l=1u $ 1.25 uA per um, XMC's density in reset
XRV   vrsrc vss  vss  rppd w=0.5u l=122u             $ 62 kohm: 0.31 V, near out's reset level, so XMV's body effect is XMC's

* ---- vref filter ----
* vref reaches sh_out through Gm3 with a gain near one, so the 1/f noise of
* XMS0, XMS2, XMS5 and XMV is filtered near 400 Hz, below every code's frame.
* The capacitor is MIM because a MOS gate would leak through XRF. Gm3's own
* gate draws up to 80 pA (ff, 85 C), which shifts vref by under 2 mV.
XRF   vrdiode vref vss rhigh w=0.5u l=6800u         $ 20 Mohm, carries only gate leakage
XCF   vref  vss  cap_cmim w=115u l=115u             $ 20 pF

* ---- decoupling ----
* With the 100 kohm string the corner is near 0.5 MHz, so these hold the
* string and vtp against kicks only.
XMF1  vss   vstring vss vss sg13_lv_nmos w=40u l=10u $ about 3 pF gate capacitor
XMF2  vss   vtp  vss  vss sg13_lv_nmos w=10u l=10u  $ about 0.7 pF on vtp

* ---- wire-load estimates ----
CW1   iref  vss 10f
CW2   vref  vss 10f
CW3   vstring vss 10f
.ends gp_bias
