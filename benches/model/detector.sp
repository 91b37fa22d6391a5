gourdpulse model detector: peak detector gain
* ----------------------------------------------------------------------------
* detector.sp  peak detector alone, two steps after release
* ----------------------------------------------------------------------------
.include cells.sp

* ---- supply and reference ----
Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Rref  vdd iref 10meg
Cref  vdd iref 1p
Xbias iref ib_csa ib_pd ib_dac vref vtp vdd 0 gp_bias

* ---- input and reset ----
* Steps through the shaper's output impedance: 2 mV, then 10 mV (a fifth of
* full scale at the detector input) after a second reset. They start from
* vref, the shaper's baseline, taken through a unity buffer so that the
* steps do not load its filter.
Ebase base  0 vref 0 1
Vstep step base pwl(0 0 20u 0 21u 2m 45u 2m 46u 0 65u 0 66u 10m)
Rstep step in 170k
Cstep in 0 4.6p
Vrst  rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 44u 0 44.002u {vdd} 50u {vdd} 50.002u 0)
Rrst  rst_drive rst 100
Xpd   in out rst ib_pd vref vdd 0 gp_pd
Cadc  out 0 1p

.control
set num_threads=1
tran 20n 80u 0 100n
meas tran input_base find v(in) at=19.9u
meas tran input_small find v(in) at=40u
meas tran input_large find v(in) at=75u
meas tran small_base find v(out) at=19.9u
meas tran small_held find v(out) at=40u
meas tran large_base find v(out) at=64.9u
meas tran large_held find v(out) at=75u
echo "detector $&input_base $&input_small $&input_large $&small_base $&small_held $&large_base $&large_held" > detector.txt
.endc
.end
