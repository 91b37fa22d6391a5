gourdpulse model channel: held steps that the model is compared with
* ----------------------------------------------------------------------------
* channel.sp  transistor channel at codes 1, 8 and 63, three charges each
* ----------------------------------------------------------------------------
.include cells.sp
.include ../include/rig.sp

.param qe      = 1000
.param ipulse  = {qe * 1.602176634e-19 / 45n}
.param release = 5u
.param event   = {release + 150u / code}
.param reading = {event + 100u / code}

* ---- charge and drive ----
Iq    in 0 pwl(0 0 {event} 0 {event + 5n} {ipulse} {event + 45n} {ipulse} {event + 50n} 0)
Vrst  rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
let code = 0
let electrons = 0
let event = 0
let reading = 0
let before = 0
let csa_time = 0
let stop = 0
let step = 0
let rise = 0
save out csa_out sh_out
foreach value 1 8 63
  let code = $value
  alterparam code = $&code
  foreach charge 1000 20000 100000
    let electrons = $charge
    alterparam qe = $&electrons
    reset
    let event = 5u + 150u / code
    let reading = event + 100u / code
    let before = event - 0.1u
    let csa_time = event + 1u
    let stop = reading + 1u
    let step = 0.5u / code
    tran 10n $&stop 0 $&step
    meas tran base find v(out) at=$&before
    meas tran held find v(out) at=$&reading
    meas tran csa_base find v(csa_out) at=$&before
    meas tran csa_top find v(csa_out) at=$&csa_time
    meas tran sh_base find v(sh_out) at=$&before
    meas tran sh_top max v(sh_out) from=$&event to=$&reading
    let rise = held - base
    let csa_step = csa_top - csa_base
    let sh_peak = sh_top - sh_base
    echo "held $&code $&electrons $&base $&rise $&csa_step $&sh_peak" >> channel.txt
    destroy all
  end
end
.endc
.end
