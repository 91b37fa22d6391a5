shaper loop gain of the Gm1 and Gm3 followers at codes 1 and 63
* ----------------------------------------------------------------------------
* shaper_loop.sp  Gm1 and Gm3 follower loop gains
* ----------------------------------------------------------------------------
* Each loop is a standalone copy of its transconductor, biased from its
* chain's idac node and loaded as in the shaper. A series source at its inn
* gate breaks the loop for AC only, so the DC point is the closed-loop one:
* T = -v(out) / v(inn).

.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp
.include ../circuits/gp_bias.sp
.include ../circuits/gp_dac.sp
* gp_dac_array comes with the sign-off cells; including it here would define
* its unit cell twice.

.param vcsa=0.42

* ---- supply and CSA output level ----
Vdd   vdd  0    {vdd}
Vcsa  csa  0    {vcsa}

* ============================================================================
* Chain A, code 1
* ============================================================================
* The unused bias outputs sink from the supply.
IrefA vdd  irefa 10u
RrefA vdd  irefa 10meg
CrefA vdd  irefa 1p
XBA   irefa vdd vdd ibdaca vrefa vtpa vdd 0 gp_bias

RA5   a5   0    100
RA4   a4   0    100
RA3   a3   0    100
RA2   a2   0    100
RA1   a1   0    100
RA0   a0   vdd  100
XDA   ibdaca a5 a4 a3 a2 a1 a0 idaca vdd 0 gp_dac
XSA   csa  sha  idaca vrefa vdd 0 gp_shaper
CPDA  sha  0    100f

* Gm1 loop: C1 on out1, out4 held at the baseline
XL1A  csa  g1a  r1a  d2a  idaca vdd 0 gp_ota_split
V1A   g1a  r1a  dc 0 ac 1
XC1A  r1a  0    cap_cmim w=87u l=87u
CW1A  r1a  0    3f
V2A   d2a  0    {vcsa}

* Gm3 loop: C2, the peak detector input and the out4 branch of a core copy,
* whose inputs sit on the shaper's own in and v1 so that its offset cancels
* as it does there
XL3A  vrefa g3a r3a  idaca vdd 0 gp_ota
V3A   g3a  r3a  dc 0 ac 1
XC2A  r3a  0    cap_cmim w=84.3u l=84.3u
CW3A  r3a  0    5f
XO2A  csa  xsa.v1 o1a r3a idaca vdd 0 gp_ota_split
VO1A  o1a  0    {vcsa}
C3A   r3a  0    100f

* ============================================================================
* Chain B, code 63
* ============================================================================
IrefB vdd  irefb 10u
RrefB vdd  irefb 10meg
CrefB vdd  irefb 1p
XBB   irefb vdd vdd ibdacb vrefb vtpb vdd 0 gp_bias

RB5   b5   vdd  100
RB4   b4   vdd  100
RB3   b3   vdd  100
RB2   b2   vdd  100
RB1   b1   vdd  100
RB0   b0   vdd  100
XDB   ibdacb b5 b4 b3 b2 b1 b0 idacb vdd 0 gp_dac
XSB   csa  shb  idacb vrefb vdd 0 gp_shaper
CPDB  shb  0    100f

* Gm1 loop
XL1B  csa  g1b  r1b  d2b  idacb vdd 0 gp_ota_split
V1B   g1b  r1b  dc 0 ac 1
XC1B  r1b  0    cap_cmim w=87u l=87u
CW1B  r1b  0    3f
V2B   d2b  0    {vcsa}

* Gm3 loop
XL3B  vrefb g3b r3b  idacb vdd 0 gp_ota
V3B   g3b  r3b  dc 0 ac 1
XC2B  r3b  0    cap_cmim w=84.3u l=84.3u
CW3B  r3b  0    5f
XO2B  csa  xsb.v1 o1b r3b idacb vdd 0 gp_ota_split
VO1B  o1b  0    {vcsa}
C3B   r3b  0    100f

.control
set num_threads=1
op
echo "* idac code 1 $&v(idaca) V, code 63 $&v(idacb) V, vref $&v(vrefa) V"
echo "* gm1 out $&v(r1a) / $&v(r1b) V, gm3 out $&v(r3a) / $&v(r3b) V"
ac dec 20 1 1g
let t_gm1_code1  = -v(r1a) / v(g1a)
let t_gm3_code1  = -v(r3a) / v(g3a)
let t_gm1_code63 = -v(r1b) / v(g1b)
let t_gm3_code63 = -v(r3b) / v(g3b)
wrdata loop_direct_gm1_code1.txt  t_gm1_code1
wrdata loop_direct_gm3_code1.txt  t_gm3_code1
wrdata loop_direct_gm1_code63.txt t_gm1_code63
wrdata loop_direct_gm3_code63.txt t_gm3_code63
.endc
.end
