gourdpulse mismatch: small and full-scale events and the released baseline
* ----------------------------------------------------------------------------
* mismatch.sp  channel figures for the mismatch record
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

.param small = {1000 * 1.602176634e-19 / 45n}
.param large = {100000 * 1.602176634e-19 / 45n}

* ---- two frames at code 8 ----
* frame 1: release 5 us, 1,000 electrons at 20 us, read at 55 us
* frame 2: reset 60 us, release 65 us, 100,000 electrons at 80 us, read at 115 us
Iq    in 0 pwl(0 0 20u 0 20.005u {small} 20.045u {small} 20.05u 0
+              80u 0 80.005u {large} 80.045u {large} 80.05u 0)
Vrst  rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 60u 0 60.002u {vdd} 65u {vdd} 65.002u 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
tran 10n 116u 0 100n
meas tran baseline_v find v(out) at=19.9u
meas tran shaper_v find v(sh_out) at=19.9u
meas tran held_small find v(out) at=55u
meas tran base_large find v(out) at=79.9u
meas tran held_large find v(out) at=115u
let step_1k_mv = 1e3 * (held_small - baseline_v)
let step_100k_mv = 1e3 * (held_large - base_large)
echo "step_1k_mv = $&step_1k_mv"
echo "step_100k_mv = $&step_100k_mv"
.endc
.end
