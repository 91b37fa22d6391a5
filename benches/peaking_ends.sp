gourdpulse peaking_ends: peaking time and height at codes 63 and 1
* ----------------------------------------------------------------------------
* peaking_ends.sp  peaking time at the two end codes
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
* The channel rests at its operating point until the charge, which comes
* at 0.2 us.
Iq    in 0 pwl(0 0 0.2u 0 0.205u {ipulse} 0.245u {ipulse} 0.25u 0)
Vrst  rst_drive 0 {vdd}
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

* Every operating point of the channel needs gmin stepping, so the direct
* Newton attempt is skipped.
.option noopiter

.control
set num_threads=1

let peaking = vector(2)
let height = vector(2)
let codes = vector(2)
let codes[0] = 63
let codes[1] = 1
let supply = @vdd[dc]
let index = 0
let code = 0
let stop = 0
let step = 0
let this = 0
let rough = 0
let start = 0
save sh_out
while index < 2
  let code = codes[index]

  * code drive set on the sources, in place of a reset for each code
  alter vb5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = supply * (code - 2 * floor(code / 2))

  * 2.1 nominal peaking times (50 us / code)
  * The crest comes within 1.8 at every corner. A largest sample beyond 1.9
  * is no crest, and the code is simulated again over six.
  let stop = 0.2u + 105u / code
  let step = 0.5u / code
  tran $&step $&stop 0 $&step
  meas tran rough max_at v(sh_out) from=0.25u
  if rough > 0.2u + 95u / code
    let stop = 0.2u + 300u / code
    tran $&step $&stop 0 $&step
    meas tran rough max_at v(sh_out) from=0.25u
  end

  * crest where the slope falls through zero next to the largest sample
  let slope = deriv(v(sh_out))
  meas tran base find v(sh_out) at=0.19u
  meas tran top max v(sh_out) from=0.25u
  let start = rough - 0.2 * (rough - 0.2u)
  meas tran crest when slope=0 fall=1 from=$&start
  let peaking[index] = crest - 0.225u
  let height[index] = top - base
  destroy all
  let index = index + 1
end

* ---- figures ----
let tp_short_us = peaking[0] * 1e6
let tp_long_us = peaking[1] * 1e6
let height_short_mv = height[0] * 1e3
let height_long_mv = height[1] * 1e3
echo "tp_short_us = $&tp_short_us"
echo "tp_long_us = $&tp_long_us"
echo "height_short_mv = $&height_short_mv"
echo "height_long_mv = $&height_long_mv"
.endc
.end
