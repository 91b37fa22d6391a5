* ----------------------------------------------------------------------------
* gp_csa.sp  folded-cascode charge-sensitive amplifier
* ----------------------------------------------------------------------------
.subckt gp_csa in out tp vtp ib vdd vss

* ---- input device and fold ----
* NMOS input: 3.6x lower 1/f noise, 2.4x less gate capacitance and 180x less
* gate current than a PMOS of the same area and current (see the design notes).
XM1   y    in   vss  vss  sg13_lv_nmos w=4000u l=0.5u ng=160 $ 2000 um2 at a low Vgs: half the gate current of 2000/1 um
XM1C  x    vcn1 y    vss  sg13_lv_nmos w=400u  l=1u   ng=8   $ cascode, hides the poor lv NMOS gds at x
XM2   x    ibf  vdd  vdd  sg13_lv_pmos w=1245u l=11.3u ng=62 $ gm/ID 7, 14000 um2 against gate shot noise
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
* XRB and the 120 pF gate of XM2 filter ibf. The gates of XM2 and its copies
* leak about 40 nA, which a plain 3 Mohm filter would turn into a 0.13 V
* error. XMPD is therefore driven from ibf and closes a loop through XRB, with
* XMPH and XRH setting its gain near 6: ibf then moves by about 20 mV and the
* corner stays near 3 kHz, while XRB adds a third of the noise current of a
* 1 Mohm filter.
XMPD  ib   ibf  vdd  vdd  sg13_lv_pmos w=34u   l=14u  ng=2   $ 7.6 uA
XMPH  hd   hd   vdd  vdd  sg13_lv_pmos w=10u   l=14u         $ 2.4 uA helper, sets the loop gain
XRH   hd   ib   vss  rppd w=0.5u l=97u                        $ 50 kohm
XRB   ib   ibf  vss  rhigh w=0.5u l=1015u                     $ 3 Mohm, keeps ib above 0.32 V for the sink
XMPA  vcn1 ibf  vdd  vdd  sg13_lv_pmos w=112u  l=8u   ng=5   $ 41 uA
XMPB  vn5  ibf  vdd  vdd  sg13_lv_pmos w=22.4u l=16u          $ 4.2 uA
XMPC  vcn2 ibf  vdd  vdd  sg13_lv_pmos w=5.6u  l=8u           $ 2.3 uA
XMPE  vcn3 ibf  vdd  vdd  sg13_lv_pmos w=5.6u  l=8u           $ 2.3 uA

* va copies both XMPD and XMPH, so it carries a quarter of ib whatever the
* loop error, and the output level does not follow the gate leakage.
XMPF  va   ibf  vdd  vdd  sg13_lv_pmos w=8.5u  l=14u          $ quarter of XMPD
XMPG  va   hd   vdd  vdd  sg13_lv_pmos w=2.5u  l=14u          $ quarter of XMPH

* ---- input cascode bias ----
* Noise on vcn1 reaches the input current through the gds of XM1, so the
* stack runs at 41 uA for a low impedance. It copies XM1C and XM1 on a 40 mV
* drop, so y sits just above in at every corner. With y 0.3 V higher, the
* drain-edge tunnelling of XM1 cancelled its gate current at ff and 85 C and
* csa_out fell to ground.
XMB1A vcn1 vcn1 nb1  vss  sg13_lv_nmos w=53u   l=1u          $ XM1C at the stack's 41 uA
XMB1B nb1  nb1  nb0  vss  sg13_lv_nmos w=525u  l=0.5u ng=21  $ XM1 at the same density
XRB1  nb0  vss  vss  rppd w=2u l=7.5u                         $ y about 40 mV above in

* ---- output sink bias ----
XMB5  vn5  vn5  vss  vss  sg13_lv_nmos w=10u   l=8u
* Weak-inversion copies of XM4 and XM4B on resistors, so that z and z2
* follow the resistor drops over temperature. Strong-inversion diodes put
* z2 60 mV higher at 85 C than at -20 C and the sink into triode when hot.
XMB4  vcn2 vcn2 nb4  vss  sg13_lv_nmos w=20u   l=1u           $ XM4 at a fifth of its density
XRB4  nb4  vss  vss  rppd w=0.5u l=185u                       $ 96 kohm, z near 0.17 V
XMB4B vcn3 vcn3 nb4b vss  sg13_lv_nmos w=20u   l=1u           $ XM4B likewise
XRB4B nb4b vss  vss  rppd w=0.5u l=288u                       $ 149 kohm, z2 near 0.29 V

* ---- pmos cascode bias ----
* x sits about 0.3 V under vdd. The diode runs at high overdrive, so the
* PMOS threshold cancels against the weak-inversion XM3.
XMBC  vcp  vcp  vdd  vdd  sg13_lv_pmos w=21u   l=18u  ng=3
XMBCS vcp  vn5  vss  vss  sg13_lv_nmos w=60u   l=32u  ng=3   $ 10 uA, for a quiet vcp

* ---- feedback transistor gate ----
* XMRP and XMRQ are each 100 copies of XRF and share the 60 nA of XMRS, so
* vgf follows the higher of va and vr, and csa_out rests below that level at
* low leakage and near it at 1 nA.
* va is the 2.5 uA copy of ib on an rppd, low enough that the PMOS cascode
* keeps its room at 1 nA when hot.
* vr stands for one side of the Gm1/Gm2 core (XM1 and XD1 of
* gp_ota_split) at code 63: an NMOS diode for each, in 10/1 um fingers on
* 1.25 uA. Their density and their narrow fingers, against the core's 64 um
* ones, put vr over the core's two Vgs by the room its tail needs and the
* Rf gate offset.
* vr takes over only with slow devices when cold, where a current times a
* resistor left the core's tail in triode at code 63 with bcs passives. It
* is not set higher: csa_out rests 0.28 V (10 pA) and 0.17 V (1 nA) under
* the PMOS cascode's source x there, and 78 mV more cost the CSA 3 dB of
* open-loop gain at 10 pA and 11 dB at 1 nA (design notes, section 12.8).
XRA   va   vss  vss  rppd w=0.5u l=395u                       $ about 205 kohm
XMPR  vr   ibf  vdd  vdd  sg13_lv_pmos w=4.25u l=14u          $ half of XMPF
XMPS  vr   hd   vdd  vdd  sg13_lv_pmos w=1.25u l=14u          $ half of XMPG
XMRA  vr   vr   nr   vss  sg13_lv_nmos w=10u   l=1u           $ for the pair device
XMRD  nr   nr   vss  vss  sg13_lv_nmos w=10u   l=1u           $ for the diode
XMRP  vgf  vgf  va   va   sg13_lv_pmos w=15u   l=4u   ng=100
XMRQ  vgf  vgf  vr   vr   sg13_lv_pmos w=15u   l=4u   ng=100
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
