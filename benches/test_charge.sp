gourdpulse test_charge: held step for the 5 fC test charge at code 8
* ----------------------------------------------------------------------------
* test_charge.sp  held test height and its return under reset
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

* ---- no detector charge ----
Iq    in 0 0

* ---- reset and test drive ----
* release at 5 us, tp up at 20 us, held value read at 70 us; reset again at
* 75 us, tp down at 80 us, second release at 150 us and rest read at 165 us
Vrst  rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 75u 0 75.002u {vdd} 150u {vdd} 150.002u 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 pwl(0 0 20u 0 20.002u {vdd} 80u {vdd} 80.002u 0)
Rtp   tp_drive tp 100

.control
set num_threads=1
tran 10n 167u 0 100n

* ---- held test height ----
meas tran base find v(out) at=19.9u
meas tran held find v(out) at=70u
let test_height_mv = 1e3 * (held - base)
let test_ratio = (held - base) / 15.0e12 / 5e-15
echo "test_height_mv = $&test_height_mv"
echo "test_ratio = $&test_ratio"

* ---- levels by block ----
* csa_out is read 1 us after the edge, as in the channel bench
meas tran csa_base find v(csa_out) at=19.9u
meas tran csa_top find v(csa_out) at=21u
meas tran shaper_base find v(sh_out) at=19.9u
meas tran shaper_top max v(sh_out) from=20u to=70u
let csa_step_mv = 1e3 * (csa_top - csa_base)
let shaper_peak_mv = 1e3 * (shaper_top - shaper_base)
echo "csa_step_mv = $&csa_step_mv"
echo "shaper_peak_mv = $&shaper_peak_mv"
echo "rest_v = $&base"

* ---- test step source ----
meas tran vtp_level find v(xch.vtp) at=19.9u
let vtp_mv = 1e3 * vtp_level
echo "vtp_mv = $&vtp_mv"

* ---- return under reset ----
* The falling edge of tp lands while the detector follows, so the negative
* pulse of the return charge must leave no step at out after the second
* release. The shaper has ten peaking times to settle before it.
meas tran csa_return find v(csa_out) at=81u
meas tran shaper_low min v(sh_out) from=80u to=150u
meas tran returned find v(out) at=165u
let csa_return_mv = 1e3 * (csa_return - csa_top)
let shaper_dip_mv = 1e3 * (shaper_low - shaper_base)
let return_error_mv = 1e3 * (returned - base)
echo "csa_return_mv = $&csa_return_mv"
echo "shaper_dip_mv = $&shaper_dip_mv"
echo "return_v = $&returned"
echo "return_error_mv = $&return_error_mv"
.endc
.end
