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
* A binary count, one code every 2 us with 2 ns edges, so a single transient
* visits codes 0 to 63 in order.
Vb5   drive5 0 pulse(0 {vdd} 64u  2n 2n {64u - 2n} 128u)
Vb4   drive4 0 pulse(0 {vdd} 32u  2n 2n {32u - 2n} 64u)
Vb3   drive3 0 pulse(0 {vdd} 16u  2n 2n {16u - 2n} 32u)
Vb2   drive2 0 pulse(0 {vdd} 8u   2n 2n {8u - 2n}  16u)
Vb1   drive1 0 pulse(0 {vdd} 4u   2n 2n {4u - 2n}  8u)
Vb0   drive0 0 pulse(0 {vdd} 2u   2n 2n {2u - 2n}  4u)
Rb5   drive5 code5 100
Rb4   drive4 code4 100
Rb3   drive3 code3 100
Rb2   drive2 code2 100
Rb1   drive1 code1 100
Rb0   drive0 code0 100

* ---- DAC into the shaper ----
Xdac  ib_dac code5 code4 code3 code2 code1 code0 iout vdd 0 gp_dac
Vout  iout idac 0
Xsh   vref sh_out idac vref vdd 0 gp_shaper

.control
set num_threads=1
set width=200

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let current = vector(64)
let code = 0

* The code edges set the steps, and the 200 ns limit binds only where a
* code has settled.
tran 10n 128u 0 200n
while code < 64
  let moment = 2u * code + 1.9u
  meas tran level find i(Vout) at=$&moment
  let current[code] = level
  let code = code + 1
end
print current > dac_codes.txt
.endc
.end
