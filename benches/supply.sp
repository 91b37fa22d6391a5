gourdpulse supply: input-equivalent electrons per millivolt of supply ripple
* ----------------------------------------------------------------------------
* supply.sp  supply rejection at codes 1, 8 and 63
* ----------------------------------------------------------------------------
.include ../circuits/gp_bias.sp
.include ../circuits/gp_csa.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp
.include ../circuits/gp_pd.sp
.include ../circuits/gp_channel.sp
.include include/rig.sp

.param qe     = 10000
.param ipulse = {qe * 1.602176634e-19 / 45n}

* ---- charge and drive ----
Iq    in 0 pwl(0 0 1u 0 {1u + 5n} {ipulse} {1u + 45n} {ipulse} {1u + 50n} 0)
Vrst  rst_drive 0 {vdd}
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
alter @vdd[acmag] = 1
let supply = @vdd[dc]
let worst = 0
let codes = vector(3)
let codes[0] = 1
let codes[1] = 8
let codes[2] = 63
let index = 0
let code = 0
let stop = 0
let step = 0
let volts_per_electron = 0
let ripple_max = 0
let csa_ripple = 0
let electrons = 0
while index < 3
  let code = codes[index]
  alter vb5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = supply * (code - 2 * floor(code / 2))

  * peak gain per electron at sh_out over three nominal peaking times
  let stop = 1u + 150u / code
  let step = 0.5u / code
  save sh_out
  tran $&step $&stop 0 $&step
  meas tran base find v(sh_out) at=0.9u
  meas tran top max v(sh_out) from=1u
  let volts_per_electron = (top - base) / 10000

  * ripple transfer from vdd
  save sh_out csa_out xch.vref xch.xshaper.v1
  ac dec 20 1k 10meg
  let ripple_max = vecmax(mag(v(sh_out)))
  let csa_ripple = vecmax(mag(v(csa_out)))
  let electrons = 1e-3 * ripple_max / volts_per_electron
  echo "code $&code sh_out $&ripple_max V/V csa_out $&csa_ripple V/V gain $&volts_per_electron V/e electrons $&electrons"
  if electrons > worst
    let worst = electrons
  end
  destroy all
  let index = index + 1
end
echo "e_per_mv_max = $&worst"
.endc
.end
