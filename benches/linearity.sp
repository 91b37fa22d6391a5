gourdpulse linearity: held step against charge at codes 1, 2, 8, 32 and 63
* ----------------------------------------------------------------------------
* linearity.sp  held step from 1,000 to 100,000 electrons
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

.param qe      = 1000
.param ipulse  = {qe * 1.602176634e-19 / 45n}
.param release = 1u
.param event   = {release + 150u / code}    $ three peaking times after release
.param reading = {event + 300u / code}      $ six peaking times of hold

* ---- charge and drive ----
Iq    in 0 pwl(0 0 {event} 0 {event + 5n} {ipulse} {event + 45n} {ipulse} {event + 50n} 0)
Vrst  rst_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

* Every operating point of the channel needs gmin stepping, so the direct
* Newton attempt is skipped.
.option noopiter

.control
set num_threads=1
compose codes values 1 2 8 32 63
compose charges values 1000 2000 5000 10000 20000 50000 100000
echo "* code electrons step_v" > linearity.txt

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let supply = @vdd[dc]
let code = 0
let electrons = 0
let current = 0
let event = 0
let rising = 0
let falling = 0
let ended = 0
let reading = 0
let before = 0
let stop = 0
let step = 0
let rise = 0
save out
foreach index 0 1 2 3 4
  let code = codes[$index]

  * code drive and charge set on the sources, in place of a reset for
  * each run
  alter vb5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = supply * (code - 2 * floor(code / 2))

  * The channel rests at its operating point until release, so release
  * comes at 1 us.
  let event = 1u + 150u / code
  let rising = event + 5n
  let falling = event + 45n
  let ended = event + 50n
  let reading = event + 300u / code
  let before = event - 0.1u
  let stop = reading + 1u

  * step limit of one hundredth of the nominal peaking time, as in the
  * peaking bench
  let step = 0.5u / code
  foreach column 0 1 2 3 4 5 6
    let electrons = charges[$column]
    let current = electrons * 1.602176634e-19 / 45n
    alter @iq[pwl] = [ 0 0 $&event 0 $&rising $&current $&falling $&current $&ended 0 ]
    tran 10n $&stop 0 $&step
    meas tran base find v(out) at=$&before
    meas tran held find v(out) at=$&reading
    let rise = held - base
    echo "point $&code $&electrons $&rise" >> linearity.txt
    destroy all
  end
end
.endc
.end
