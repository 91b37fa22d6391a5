gourdpulse model blocks: CSA levels, noise and shaper responses
* ----------------------------------------------------------------------------
* blocks.sp  block runs that feed the behavioural model
* ----------------------------------------------------------------------------
.include cells.sp
.include ../include/rig.sp

.param qe      = 1000
.param ipulse  = {qe * 1.602176634e-19 / 45n}
.param release = 5u
.param event   = {release + 150u / code}

* ---- charge and drive ----
* The channel of the rig, probed at its block boundaries: the same netlist
* and time steps as the comparison runs, because the detector's creep after
* release is small enough to follow the simulator's steps.
Iq    in 0 dc 0 ac 1 pwl(0 0 {event} 0 {event + 5n} {ipulse} {event + 45n} {ipulse} {event + 50n} 0)
Vrst  rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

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
  let rf = @n.xch.xcsa.xrf.nsg13_lv_pmos[ids]
  let rf_gm = @n.xch.xcsa.xrf.nsg13_lv_pmos[gm]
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

* ---- shaper responses ----
let code = 0
let event = 0
let stop = 0
let step = 0
let start = 0
save csa_out sh_out xch.xshaper.v1 out
foreach value 1 8 63
  let code = $value
  alterparam code = $&code
  reset
  let event = 5u + 150u / code
  let stop = event + 100u / code
  let step = 0.5u / code
  tran 10n $&stop 0 $&step
  linearize csa_out sh_out xch.xshaper.v1 out
  wrdata response_$value csa_out sh_out xch.xshaper.v1 out
  echo "event $value $&event" >> blocks.txt
  destroy all
end

* ---- shaper crest at 50,000 electrons ----
alterparam qe = 50000
let before = 0
save csa_out sh_out
foreach value 1 8 63
  let code = $value
  alterparam code = $&code
  reset
  let event = 5u + 150u / code
  let stop = event + 100u / code
  let step = 0.5u / code
  let before = event - 0.1u
  tran 10n $&stop 0 $&step
  meas tran sh_base find v(sh_out) at=$&before
  meas tran sh_top max v(sh_out) from=$&event to=$&stop
  echo "large $value $&sh_base $&sh_top" >> blocks.txt
  destroy all
end
.endc
.end
