gourdpulse model blocks: CSA levels, noise and shaper responses
* ----------------------------------------------------------------------------
* blocks.sp  block runs that feed the behavioural model, at 10 pA and 1 nA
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

* Every block run is made at both leakages of the search, and the model
* fits one parameter set at each. Files of a run are named
* KIND_CODE+LEAKAGE (ngspice ends a variable's name at the plus).
let code = 0
let event = 0
let stop = 0
let step = 0
let before = 0
foreach leak 1e-11 1e-9
  alterparam ileak = $leak
  alterparam qe = 1000
  alterparam code = 8

  * ---- CSA level ----
  * Rf carries the leakage and the input device's gate current; its own
  * current over its transconductance is its exponent n UT there.
  reset
  op
  let rf = @n.xch.xcsa.xrf.nsg13_lv_pmos[ids]
  let rf_gm = @n.xch.xcsa.xrf.nsg13_lv_pmos[gm]
  echo "level $leak $&v(csa_out) $&rf $&rf_gm" >> blocks.txt
  destroy all

  * ---- input noise at the fitted codes, CSA and shaper ----
  * The leakage source is silent; the model adds the leakage's own shot noise.
  foreach value 1 3 8 63
    alterparam code = $value
    reset
    noise v(sh_out) Iq dec 10 1 10meg 1
    setplot noise1
    wrdata noise_$value+$leak inoise_spectrum onoise_spectrum
    destroy all
  end

  * ---- shaper responses ----
  save csa_out sh_out xch.xshaper.v1 out
  foreach value 1 3 8 63
    let code = $value
    alterparam code = $&code
    reset
    let event = 5u + 150u / code
    let stop = event + 100u / code
    let step = 0.5u / code
    tran 10n $&stop 0 $&step
    linearize csa_out sh_out xch.xshaper.v1 out
    wrdata response_$value+$leak csa_out sh_out xch.xshaper.v1 out
    echo "event $leak $value $&event" >> blocks.txt
    destroy all
  end

  * ---- shaper crest at 50,000 electrons ----
  alterparam qe = 50000
  save csa_out sh_out
  foreach value 1 3 8 63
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
    echo "large $leak $value $&sh_base $&sh_top" >> blocks.txt
    destroy all
  end
end
.endc
.end
