gourdpulse csa_loop: CSA loop gain with 5 to 50 pF at the input
* ----------------------------------------------------------------------------
* csa_loop.sp  CSA two-port loop gain and phase margin
* ----------------------------------------------------------------------------
* An AC current is injected at in and then at csa_out. The post script splits
* the two transimpedances into the Rf-Cf network and the amplifier.

.include ../circuits/gp_bias.sp
.include ../circuits/gp_csa.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp

.param cdet  = 50p
.param ileak = 10p

* ---- supply and reference ----
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10u
Rref  vdd  iref 10meg
Cref  vdd  iref 1p
* the unused detector bias sinks from the supply
Xbias iref ib_csa vdd ib_dac vref vtp vdd 0 gp_bias

* ---- detector ----
Cdet  in   0    {cdet}
Ileak in   0    {ileak}

* ---- test pulse held low ----
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

* ---- amplifier and load ----
Xcsa  in csa_out tp vtp ib_csa vdd 0 gp_csa
* the shaper at code 8, with its DAC
Rb5   0 code5 100
Rb4   0 code4 100
Rb3   vdd code3 100
Rb2   0 code2 100
Rb1   0 code1 100
Rb0   0 code0 100
Xdac  ib_dac code5 code4 code3 code2 code1 code0 idac vdd 0 gp_dac
Xsh   csa_out sh_out idac vref vdd 0 gp_shaper
Cpd   sh_out 0 100f

* ---- AC probes ----
Iin   0    in      dc 0 ac 1
Iout  0    csa_out dc 0 ac 0

.control
set num_threads=1
op
echo "* in $&v(in) V, csa_out $&v(csa_out) V, supply $&i(Vdd) A"
ac dec 20 1 10g
alter Iin  acmag=0
alter Iout acmag=1
ac dec 20 1 10g
wrdata loop_twoport_csa.txt ac1.v(in) ac1.v(csa_out) ac2.v(in) ac2.v(csa_out)
.endc
.end
