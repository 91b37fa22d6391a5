gourdpulse power: supply power of the whole channel at code 63
* ----------------------------------------------------------------------------
* power.sp  channel supply power over one frame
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

.param qe     = 100000
.param ipulse = {qe * 1.602176634e-19 / 45n}

* ---- one frame: reset, release, full-scale event, hold, reset ----
Iq    in 0 pwl(0 0 4u 0 4.005u {ipulse} 4.045u {ipulse} 4.05u 0)
Vrst  rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 10u 0 10.002u {vdd})
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
alterparam code = 63
reset
tran 5n 12u 0 20n
meas tran supply avg v(vdd) from=0 to=12u
meas tran drawn avg i(Vdd) from=0 to=12u
let power_mw = -1e3 * supply * drawn
echo "power_mw = $&power_mw"
.endc
.end
