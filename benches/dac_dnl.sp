gourdpulse dac_dnl: DAC transfer into the shaper's tail mirror, codes 0 to 63
* ----------------------------------------------------------------------------
* dac_dnl.sp  DAC static transfer over every code
* ----------------------------------------------------------------------------
.include ../circuits/gp_bias.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp

* ---- supply and reference ----
Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Rref  vdd iref 10meg
Cref  vdd iref 1p

* ---- bias ----
Xbias iref ib_csa ib_pd ib_dac vref vtp vdd 0 gp_bias
Vcsa  vdd ib_csa 0
Vpd   vdd ib_pd 0

* ---- code drive ----
V5 drive5 0 0
V4 drive4 0 0
V3 drive3 0 0
V2 drive2 0 0
V1 drive1 0 0
V0 drive0 0 0
R5 drive5 code5 100
R4 drive4 code4 100
R3 drive3 code3 100
R2 drive2 code2 100
R1 drive1 code1 100
R0 drive0 code0 100

* ---- DAC into the shaper ----
Xdac  ib_dac code5 code4 code3 code2 code1 code0 iout vdd 0 gp_dac
Vout  iout idac 0
Xsh   vref sh_out idac vref vdd 0 gp_shaper

.control
set num_threads=1
set width=200
op
let supply = v(vdd)
let current = vector(64)
let code = 0
while code < 64
  let bits = code
  alter V0 dc = supply * (bits % 2)
  let bits = floor(bits / 2)
  alter V1 dc = supply * (bits % 2)
  let bits = floor(bits / 2)
  alter V2 dc = supply * (bits % 2)
  let bits = floor(bits / 2)
  alter V3 dc = supply * (bits % 2)
  let bits = floor(bits / 2)
  alter V4 dc = supply * (bits % 2)
  let bits = floor(bits / 2)
  alter V5 dc = supply * (bits % 2)
  op
  let current[code] = i(Vout)
  let code = code + 1
end
print current > dac_codes.txt
.endc
.end
