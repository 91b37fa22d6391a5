gourdpulse pd_loop: peak detector loop gain in peak mode and in auto-zero mode
* ----------------------------------------------------------------------------
* pd_loop.sp  peak detector loop gains, both modes
* ----------------------------------------------------------------------------
* Two-port injection at the OTA inverting input (fb) and at the output of
* each loop: out in peak mode, the charge gate in auto-zero mode, where the
* gate closes the loop on fb through the auto-zero switch.
*
* Peak mode has no DC path to fb, so 4 Gohm and 1 Gohm from out and from a
* 0.70 V source set the operating point with the divider's own ratio; their
* corner lies below 100 Hz. The bench pulls 100 nA from out, so the charging
* device conducts as during the rise of a 5 mV event, and a third of that from
* the replica node, which carries a third of the charging current while the
* detector tracks. The block's own standing current in the diode comes on top,
* as in operation. A second peak-mode run at 10 nA stands for the last part of
* the rise, just ahead of the peak, where the charging current is smallest and
* the margin is lowest.

.include ../circuits/gp_pd.sp
.include ../circuits/gp_bias.sp

.param mode=0
.param iload=100n

* ---- supply and bias ----
Vdd   vdd   0     {vdd}
Iref  vdd   iref  10u
Rref  vdd   iref  10meg
Cref  vdd   iref  1p
* The unused bias outputs sink from the supply.
Xbias iref  vdd   ib_pd vdd vref vtp vdd 0 gp_bias

* ---- shaper output: 0.63 V baseline, 1/Gm3 and C2 at code 63 ----
Vbase base  0     0.63
Rsh   base  in    170k
Csh   in    0     4.6p

* ---- reset, detector and ADC load ----
Vrst  rst_d 0     {vdd * mode}
Rrst  rst_d rst   100
Xpd   in out rst ib_pd vref vdd 0 gp_pd
Cadc  out   0     1p

* ---- peak-mode operating point ----
Rdc1  out    xpd.fb 4g
Rdc2  xpd.fb fb_dc  1g
Vfb   fb_dc  0      0.70
Iload out    0      {iload}
Irep  xpd.replica 0 {iload / 3}

* ---- probes ----
Ia    0 xpd.fb   dc 0 ac 1
Ib    0 out      dc 0 ac 0
Ic    0 xpd.gate dc 0 ac 0

.control
set num_threads=1

* peak mode
op
echo "* supply $&v(vdd) V"
echo "* peak mode: out $&v(out) V, fb $&v(xpd.fb) V, gate $&v(xpd.gate) V"
ac dec 20 10 1g
alter Ia acmag=0
alter Ib acmag=1
ac dec 20 10 1g
wrdata loop_twoport_peak.txt ac1.v(xpd.fb) ac1.v(out) ac2.v(xpd.fb) ac2.v(out)

* peak mode near the crest
alterparam iload=10n
reset
alter Ia acmag=1
alter Ib acmag=0
op
echo "* peak mode, 10 nA: out $&v(out) V, fb $&v(xpd.fb) V, gate $&v(xpd.gate) V"
ac dec 20 10 1g
alter Ia acmag=0
alter Ib acmag=1
ac dec 20 10 1g
wrdata loop_twoport_crest.txt ac3.v(xpd.fb) ac3.v(out) ac4.v(xpd.fb) ac4.v(out)
alterparam iload=100n

* auto-zero mode
alterparam mode=1
reset
alter Ia acmag=1
alter Ib acmag=0
op
echo "* auto-zero mode: out $&v(out) V, fb $&v(xpd.fb) V, gate $&v(xpd.gate) V"
ac dec 20 10 1g
alter Ia acmag=0
alter Ic acmag=1
ac dec 20 10 1g
wrdata loop_twoport_autozero.txt ac5.v(xpd.fb) ac5.v(xpd.gate) ac6.v(xpd.fb) ac6.v(xpd.gate)
.endc
.end
