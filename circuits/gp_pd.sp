* ----------------------------------------------------------------------------
* gp_pd.sp  auto-zeroed peak detector
* ----------------------------------------------------------------------------
* vref is not used: the baseline comes from in itself during reset.

.subckt gp_pd in out rst ib vref vdd vss

* ---- Bias ----
XMB   ib      ib      vdd     vdd  sg13_lv_pmos w=5u    l=1u   $ 5 uA from ib, moderate inversion for the copies
XMBN  bias_n  ib      vdd     vdd  sg13_lv_pmos w=2u    l=1u   $ 2 uA reference for the NMOS side
XMN   bias_n  bias_n  vss     vss  sg13_lv_nmos w=2u    l=2u   $ L=2u like every NMOS copy
XMCN1 casc_n  ib      vdd     vdd  sg13_lv_pmos w=1u    l=1u   $ 1 uA
XMCN2 casc_n  casc_n  vss     vss  sg13_lv_nmos w=0.5u  l=4u   $ weak diode at 0.45 V leaves the sink 0.19 V
XMCP1 casc_p  casc_p  vdd     vdd  sg13_lv_pmos w=1u    l=2u   $ vdd - 0.56 V leaves the source 0.17 V
XMCP2 casc_p  bias_n  vss     vss  sg13_lv_nmos w=1u    l=2u   $ 1 uA

* ---- Preamplifier ----
* Cross-coupled loads at half the diode width double the gain of diode
* loads, to about 4; with the OTA the DC gain to the charge gate is about 2000.
XPT   pre_t   bias_n  vss     vss  sg13_lv_nmos w=3u    l=2u   $ 3.4 uA
XP1   pre_a   in      pre_t   vss  sg13_lv_nmos w=4u    l=1u ng=2  $ gm/ID 22 at 1.7 uA; sets the noise, so L=1u
XP2   pre_b   fb      pre_t   vss  sg13_lv_nmos w=4u    l=1u ng=2
XPD1  pre_a   pre_a   vdd     vdd  sg13_lv_pmos w=4u    l=2u   $ output common mode near vdd - 0.45 V
XPD2  pre_b   pre_b   vdd     vdd  sg13_lv_pmos w=4u    l=2u
XPX1  pre_a   pre_b   vdd     vdd  sg13_lv_pmos w=2u    l=2u   $ half of XPD1: well clear of latching
XPX2  pre_b   pre_a   vdd     vdd  sg13_lv_pmos w=2u    l=2u

* ---- OTA ----
XMT   tail    bias_n  vss     vss  sg13_lv_nmos w=1.5u  l=2u   $ 1.6 uA: loop crossover near 2 MHz
XM1   load1   pre_a   tail    vss  sg13_lv_nmos w=3u    l=1u   $ gm/ID 23
XM2   load2   pre_b   tail    vss  sg13_lv_nmos w=3u    l=1u
XM3   load1   load1   vdd     vdd  sg13_lv_pmos w=6u    l=1u   $ weak inversion, yet small for fast mirror poles
XM4   load2   load2   vdd     vdd  sg13_lv_pmos w=6u    l=1u
XM5   mirror  load1   vdd     vdd  sg13_lv_pmos w=6u    l=1u   $ copy of I1
XM6   mirror  mirror  vss     vss  sg13_lv_nmos w=3u    l=1u
XM7   src     load2   vdd     vdd  sg13_lv_pmos w=6u    l=1u   $ sources I2 into the gate
XM8   gate    casc_p  src     vdd  sg13_lv_pmos w=6u    l=0.5u $ cascodes keep the gain while the gate walks 0.3 V
XM9   gate    casc_n  snk     vss  sg13_lv_nmos w=3u    l=0.5u
XM10  snk     mirror  vss     vss  sg13_lv_nmos w=3u    l=1u   $ sinks I1 from the gate

* ---- Charging device ----
* The diode keeps the gate at low impedance while charging, so the loop has
* a single integrator at out. It charges a replica of out rather than out,
* because a diode into out would leak out into the gate during hold.
XMD   gate    gate    replica vss  sg13_lv_nmos w=0.8u  l=1u   $ carries a third of the charging current
XMC   vdd     gate    out     vss  sg13_lv_nmos w=2.4u  l=1u   $ charging device: 3 uA at Vgs 0.33 V
XCR   replica vss     cap_cmim w=27u  l=27u                    $ 1.1 pF, a third of the out load

* ---- Standing current ----
* Near the crest the diode carries only a few nA, and its gm against the gate
* capacitance gives a pole close to the loop crossover. A standing current
* through XMD raises that gm two to five times at the crest, with no device
* on out. XST0 follows the gate, so the sink is off in hold and the replica
* is still in place when the reset starts.
XST0  replica gate    stand1  vss  sg13_lv_nmos w=0.3u  l=0.5u $ small: little load on the gate
XST1  stand1  bias_n  stand2  vss  sg13_lv_nmos w=0.15u l=10u  $ eight units in series: 5 to 12 nA
XST2  stand2  bias_n  stand3  vss  sg13_lv_nmos w=0.15u l=10u
XST3  stand3  bias_n  stand4  vss  sg13_lv_nmos w=0.15u l=10u
XST4  stand4  bias_n  stand5  vss  sg13_lv_nmos w=0.15u l=10u
XST5  stand5  bias_n  stand6  vss  sg13_lv_nmos w=0.15u l=10u
XST6  stand6  bias_n  stand7  vss  sg13_lv_nmos w=0.15u l=10u
XST7  stand7  bias_n  stand8  vss  sg13_lv_nmos w=0.15u l=10u
XST8  stand8  bias_n  vss     vss  sg13_lv_nmos w=0.15u l=10u

* ---- Reset pull-downs ----
* While rst is high, out and replica follow the gate down by one Vgs, to
* near 0.3 V at every corner (vref, gp_bias). The currents keep the 3:1
* ratio of XMC to XMD, so both nodes reset to about the same level.
XM11  out     late    pull1   vss  sg13_lv_nmos w=1u    l=0.13u
XM12  pull1   late    pull    vss  sg13_lv_nmos w=0.15u l=0.13u $ narrow, so the keeper outruns its leakage
XM13  pull    ramp    vss     vss  sg13_lv_nmos w=2.7u  l=2u   $ 3 uA: returns a full-scale hold in 0.3 us

* ---- Keeper ----
* In hold the keeper lifts pull1 to the supply, so XM11 is off with its gate
* below both ends. With pull1 near ground XM11 leaked 0.3 nA from out at ff
* and 85 C, and charges under 10,000 e- at code 1 were lost in the droop.
* It is kept under 1 nA because its current also reaches out through XM11
* while late falls, which adds to the pedestal.
XMK   pull1   ib      vdd     vdd  sg13_lv_pmos w=0.15u l=150u $ under 1 nA

XM15  replica late    pull_r1 vss  sg13_lv_nmos w=0.5u  l=0.13u
XM18  pull_r1 late    pull_r  vss  sg13_lv_nmos w=0.5u  l=0.13u
XM16  pull_r  ramp    vss     vss  sg13_lv_nmos w=0.9u  l=2u   $ 0.9 uA

* The feed supplies most of the diode current during reset, so the OTA
* works near balance and its output current hardly changes at release. It
* must stay below the diode current: the residue then charges out upwards
* after release (a 20 mV pedestal at tt) instead of leaving a dead zone.
XM19  feed_n  ramp    vss     vss  sg13_lv_nmos w=0.5u  l=2u   $ 0.7 of the diode current
XM20  feed_n  feed_n  vdd     vdd  sg13_lv_pmos w=1u    l=1u
XM17  gate    feed_n  vdd     vdd  sg13_lv_pmos w=1u    l=1u

* ---- Release ramps ----
* An abrupt release would leave the 3 uA of the follower charging out until
* the loop caught up, an overshoot of about 10 mV that acts as a threshold. The
* sink gates therefore ramp to zero over about 0.8 us while the loop follows,
* and the series switches open only after that.
XR1   ramp    rst     bias_n  vss  sg13_lv_nmos w=0.5u  l=0.13u
XR2   ramp    bias_n  vss     vss  sg13_lv_nmos w=0.15u l=10u  $ 60 nA: 0.4 mV/ns on XCRP
XCRP  ramp    vss     cap_cmim w=10u  l=10u                    $ 0.15 pF
XR3   late    rstb    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XR4   late    bias_n  vss     vss  sg13_lv_nmos w=0.15u l=10u
XCLT  late    vss     cap_cmim w=8u   l=8u                     $ 0.1 pF: late falls below 0.6 V about 0.9 us after release

* ---- Auto-zero switches ----
* While rst is high the OTA follows in at the gate and through the T switch
* at fb, so the divider stores the baseline together with the offsets. In
* peak mode the middle node follows in, and the fb side sees only the pulse
* height and leaks almost nothing.
XS1N  gate    rst     mid     vss  sg13_lv_nmos w=1u    l=0.13u
XS1P  gate    rstb    mid     vdd  sg13_lv_pmos w=1u    l=0.13u
XS2N  mid     rst     fb      vss  sg13_lv_nmos w=0.5u  l=0.13u
XS2P  mid     rstb    fb      vdd  sg13_lv_pmos w=0.3u  l=0.13u $ smaller than XS2N: net injection pulls fb down, never up
XS3N  mid     rstb    in      vss  sg13_lv_nmos w=0.3u  l=0.13u
XS3P  mid     rst     in      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMIP  rstb    rst     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMIN  rstb    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u

* ---- Divider and hold ----
* gain = 1 + C2/C1 with C2 four units of C1; change the unit count to trim
XC1   fb      out     cap_cmim w=18.2u l=18.2u                 $ 0.5 pF unit
XC2A  fb      vss     cap_cmim w=18.2u l=18.2u
XC2B  fb      vss     cap_cmim w=18.2u l=18.2u
XC2C  fb      vss     cap_cmim w=18.2u l=18.2u
XC2D  fb      vss     cap_cmim w=18.2u l=18.2u
XCH   out     vss     cap_cmim w=37u   l=37u                   $ 2.06 pF hold

* ---- Wire-load estimates ----
CW1   out     vss     5f   $ wire-load estimate
CW2   fb      vss     2f   $ wire-load estimate
CW3   gate    vss     2f   $ wire-load estimate
CW4   replica vss     2f   $ wire-load estimate
CW5   pull1   vss     5f   $ wire-load estimate
CW6   ib      vss     10f  $ wire-load estimate, with the keeper gate

.ends gp_pd
