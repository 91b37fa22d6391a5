gourdpulse channel: held step for 20,000 electrons at code 8
* ----------------------------------------------------------------------------
* channel.sp  whole channel, one event after reset release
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

.param qe       = 20000
.param charge   = {qe * 1.602176634e-19}   $ qe is also in the ratio below
.param ipulse   = {charge / 45n}

* ---- charge and drive ----
* release at 5 us, event at 20 us, held value read at 70 us
Iq    in 0 pwl(0 0 20u 0 20.005u {ipulse} 20.045u {ipulse} 20.05u 0)
Vrst  rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
tran 10n 72u 0 100n
meas tran base find v(out) at=19.9u
meas tran held find v(out) at=70u
let ratio = (held - base) / 15.0e12 / (20000 * 1.602176634e-19)
echo "held_ratio = $&ratio"
.endc
.end
