gourdpulse model blocks: CSA levels, shaper responses and detector gain
* ----------------------------------------------------------------------------
* blocks.sp  block runs that feed the behavioural model
* ----------------------------------------------------------------------------
.include cells.sp

.param code    = 8
.param ileak   = 10p
.param qe      = 2000
.param ipulse  = {qe * 1.602176634e-19 / 45n}
.param release = 5u
.param event   = {release + 150u / code}

* ---- supply and reference ----
Vdd    vdd 0 {vdd}
Iref   vdd iref 10u
Rref   vdd iref 10meg
Cref   vdd iref 1p

* ---- detector ----
Cdet   in 0 50p
Ileak  in 0 {ileak}
Iq     in 0 dc 0 ac 1 pwl(0 0 {event} 0 {event + 5n} {ipulse} {event + 45n} {ipulse} {event + 50n} 0)

* ---- code drive ----
Vb5    drive5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vb4    drive4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vb3    drive3 0 {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vb2    drive2 0 {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vb1    drive1 0 {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vb0    drive0 0 {vdd * (floor(code)      - 2 * floor(code / 2))}
Rb5    drive5 code5 100
Rb4    drive4 code4 100
Rb3    drive3 code3 100
Rb2    drive2 code2 100
Rb1    drive1 code1 100
Rb0    drive0 code0 100
Vtp    tp_drive 0 0
Rtp    tp_drive tp 100

* ---- CSA, shaper and detector ----
* The detector is released as in the channel, so that the runs also show
* what it holds after the auto-zero with no event.
Xbias   iref ib_csa ib_pd ib_dac vref vtp vdd 0 gp_bias
Xcsa    in csa_out tp vtp ib_csa vdd 0 gp_csa
Xdac    ib_dac code5 code4 code3 code2 code1 code0 idac vdd 0 gp_dac
Xshaper csa_out sh_out idac vref vdd 0 gp_shaper
Vload   load_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
Rload   load_drive load_rst 100
Xload   sh_out out load_rst ib_pd vref vdd 0 gp_pd
Cload   out 0 1p
CW1     csa_out 0 20f
CW2     sh_out  0 20f
CW3     idac    0 20f

* ---- detector alone ----
* Its own gp_bias, and steps through the shaper's output impedance: 2 mV,
* then 10 mV (a fifth of full scale at the detector input) after a second
* reset.
Iref_pd  vdd iref_pd 10u
Rref_pd  vdd iref_pd 10meg
Cref_pd  vdd iref_pd 1p
Xbias_pd iref_pd pd_csa pd_ib pd_dac pd_vref pd_vtp vdd 0 gp_bias
Vstep    step 0 pwl(0 0.6 20u 0.6 21u 0.602 45u 0.602 46u 0.6 65u 0.6 66u 0.61)
Rstep    step pd_in 170k
Cstep    pd_in 0 4.6p
Vrst     rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 44u 0 44.002u {vdd} 50u {vdd} 50.002u 0)
Rrst     rst_drive pd_rst 100
Xpd      pd_in pd_out pd_rst pd_ib pd_vref vdd 0 gp_pd
Cadc     pd_out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- CSA levels at two leakages ----
* Rf carries the leakage and the input device's gate current; its own
* current and transconductance give that sum and the exponent.
foreach leak 1e-11 1e-10
  alterparam ileak = $leak
  reset
  op
  let rf = @n.xcsa.xrf.nsg13_lv_pmos[ids]
  let rf_gm = @n.xcsa.xrf.nsg13_lv_pmos[gm]
  echo "level $leak $&v(csa_out) $&rf $&rf_gm" >> blocks.txt
  destroy all
end
alterparam ileak = 1e-11

* ---- input noise at code 8, CSA and shaper ----
reset
noise v(sh_out) Iq dec 10 1 10meg 1
setplot noise1
wrdata noise_input.txt inoise_spectrum onoise_spectrum
destroy all

* ---- detector gain ----
tran 20n 80u 0 100n
meas tran small_base find v(pd_out) at=19.9u
meas tran small_held find v(pd_out) at=40u
meas tran large_base find v(pd_out) at=64.9u
meas tran large_held find v(pd_out) at=75u
meas tran input_small find v(pd_in) at=40u
meas tran input_large find v(pd_in) at=75u
meas tran input_base find v(pd_in) at=19.9u
echo "detector $&input_base $&input_small $&input_large $&small_base $&small_held $&large_base $&large_held" >> blocks.txt
destroy all

* ---- shaper responses ----
let code = 0
let event = 0
let stop = 0
let step = 0
let start = 0
save csa_out sh_out xshaper.v1 out
foreach value 1 8 63
  let code = $value
  alterparam code = $&code
  reset
  let event = 5u + 150u / code
  let stop = event + 100u / code
  let step = 0.5u / code
  tran $&step $&stop 0 $&step
  linearize csa_out sh_out xshaper.v1 out
  wrdata response_$value csa_out sh_out xshaper.v1 out
  echo "event $value $&event" >> blocks.txt
  destroy all
end
.endc
.end
