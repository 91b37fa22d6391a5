gourdpulse peaking: peaking time at every code
* ----------------------------------------------------------------------------
* peaking.sp  peaking time against DAC code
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

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let peaking = vector(64)
let supply = @vdd[dc]
let code = 1
let stop = 0
let step = 0
let this = 0
let rough = 0
let start = 0
save sh_out
while code < 64

  * code drive set on the sources, because a reset for each code costs
  * as much as the operating point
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

  * peak where the slope of sh_out falls through zero next to the largest
  * sample; time from the middle of the charge pulse
  let slope = deriv(v(sh_out))
  let start = rough - 0.2 * (rough - 0.2u)
  meas tran crest when slope=0 fall=1 from=$&start
  let this = crest - 0.225u
  let peaking[code] = this
  echo "* code $&code peaking $&this"
  destroy all
  let code = code + 1
end

* ---- figures ----
let short = peaking[1]
let long = peaking[1]
let reversals = 0
let code = 2
while code < 64
  if peaking[code] < short
    let short = peaking[code]
  end
  if peaking[code] > long
    let long = peaking[code]
  end
  if peaking[code] >= peaking[code - 1]
    let reversals = reversals + 1
  end
  let code = code + 1
end
let short_us = short * 1e6
let long_us = long * 1e6
echo "tp_short_us = $&short_us"
echo "tp_long_us = $&long_us"
echo "reversals = $&reversals"
.endc
.end
