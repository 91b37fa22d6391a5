* ----------------------------------------------------------------------------
* gp_csa.sp  folded-cascode charge-sensitive amplifier
* ----------------------------------------------------------------------------
.subckt gp_csa in out tp vtp ib vdd vss

* ---- input device and fold ----
* NMOS input: 3.6x lower 1/f noise, 2.4x less gate capacitance and 180x less
* gate current than a PMOS of the same area and current (see the design notes).
XM1   y    in   vss  vss  sg13_lv_nmos w=2000u l=1u   ng=80  $ 2000 um2, gm/ID 27 at 0.3 mA
XM1C  x    vcn1 y    vss  sg13_lv_nmos w=400u  l=1u   ng=8   $ cascode, hides the poor lv NMOS gds at x
XM2   x    ibf  vdd  vdd  sg13_lv_pmos w=880u  l=8u   ng=44  $ gm/ID 6, long L for low flicker current
XM3   out  vcp  x    vdd  sg13_lv_pmos w=400u  l=1u   ng=12  $ weak inversion, Vdsat near 0.1 V

* ---- output sink ----
* Two NMOS cascodes: one lv NMOS cascode gives only gm/gds near 20.
XM4B  out  vcn3 z2   vss  sg13_lv_nmos w=40u   l=1u   ng=2
XM4   z2   vcn2 z    vss  sg13_lv_nmos w=40u   l=1u   ng=2
XM5   z    vn5  vss  vss  sg13_lv_nmos w=48u   l=8u   ng=4   $ 21 uA, 4.8x of XMB5

* ---- feedback ----
XCF   in   out  cap_cmim w=18.2u l=18.2u                      $ 0.50 pF
XRF   in   vgf  out  out  sg13_lv_pmos w=0.15u l=4u            $ subthreshold at 10 pA

* ---- reference mirror ----
* ibf is filtered by only 1 Mohm (pole near 3 kHz with the 55 pF gate of XM2).
* XM2 and its copies leak about 20 nA through their gates, so a sub-100 Hz
* filter would shift ibf by volts or, with a pseudo-resistor, add more gate shot
* noise than it removes.
XMPD  ib   ib   vdd  vdd  sg13_lv_pmos w=40u   l=14u  ng=2   $ large area against mirrored 1/f noise
XRB   ib   ibf  vss  rhigh w=0.5u l=310u                      $ about 1 Mohm
XMPA  vcn1 ibf  vdd  vdd  sg13_lv_pmos w=22.4u l=16u          $ 5 uA
XMPB  vn5  ibf  vdd  vdd  sg13_lv_pmos w=22.4u l=16u          $ 5 uA
XMPC  vcn2 ibf  vdd  vdd  sg13_lv_pmos w=5.6u  l=8u           $ 2.5 uA
XMPE  vcn3 ibf  vdd  vdd  sg13_lv_pmos w=5.6u  l=8u           $ 2.5 uA
XMPF  va   ib   vdd  vdd  sg13_lv_pmos w=5.6u  l=8u           $ 2.5 uA, unfiltered for an exact level

* ---- input cascode bias ----
* Two stacked diodes keep vcn1 low-impedance, because its noise reaches the
* input current through the gds of XM1.
XMB1A vcn1 vcn1 nb1  vss  sg13_lv_nmos w=10u   l=8u
XMB1B nb1  nb1  vss  vss  sg13_lv_nmos w=10u   l=8u

* ---- output sink bias ----
XMB5  vn5  vn5  vss  vss  sg13_lv_nmos w=10u   l=8u
XMB4  vcn2 vcn2 vss  vss  sg13_lv_nmos w=1u    l=4u           $ z one Vdsat above ground
XMB4B vcn3 vcn3 vss  vss  sg13_lv_nmos w=0.6u  l=8u           $ z2 one more Vdsat up

* ---- pmos cascode bias ----
* x sits about 0.3 V under vdd. The diode runs at high overdrive, so the
* PMOS threshold cancels against the weak-inversion XM3.
XMBC  vcp  vcp  vdd  vdd  sg13_lv_pmos w=7u    l=18u
XMBCS vcp  vn5  vss  vss  sg13_lv_nmos w=20u   l=32u          $ 2.5 uA

* ---- feedback transistor gate ----
* XMRP is 100 copies of XRF carrying about 60 nA, so csa_out rests about 90 mV
* under va. The rppd sets va from the 2.5 uA copy of ib.
XRA   va   vss  vss  rppd w=0.5u l=515u                       $ about 265 kohm
XMRP  vgf  vgf  va   va   sg13_lv_pmos w=15u   l=4u   ng=100
XMRS  vgf  vn5  vss  vss  sg13_lv_nmos w=0.15u l=8u

* ---- test charge ----
* Raising tp pulls the plate from vtp to ground, which takes 5 fC from in and
* steps csa_out up by 10 mV.
XCT   in   plate cap_cmim w=5.72u l=5.72u                     $ 50 fF
XSW1  plate tpb  vtp  vss sg13_lv_nmos w=0.5u l=0.13u
XSW0  plate tp   vss  vss sg13_lv_nmos w=0.5u l=0.13u
XIP   tpb  tp   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XIN   tpb  tp   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- output compensation ----
XCC   out  vss  cap_cmim w=30u l=30u                          $ 1.35 pF, sets the 5 pF phase margin

* ---- wire-load estimates ----
CWIN  in   vss  20f
CWOUT out  vss  10f
.ends gp_csa
