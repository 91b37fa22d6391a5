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

* Every operating point of the channel needs gmin stepping, so the direct
* Newton attempt is skipped.
.option noopiter

.control
set num_threads=1
tran 10n 72u 0 200n
meas tran base find v(out) at=19.9u
meas tran held find v(out) at=70u
let ratio = (held - base) / 15.0e12 / (20000 * 1.602176634e-19)
echo "held_ratio = $&ratio"

* ---- levels by block ----
* csa_out is read 1 us after the charge, before the shaper's first pole
* matters and while Rf has discharged well under 0.1%
meas tran csa_base find v(csa_out) at=19.9u
meas tran csa_top find v(csa_out) at=21u
meas tran shaper_base find v(sh_out) at=19.9u
meas tran shaper_top max v(sh_out) from=20u to=70u
let csa_step_mv = 1e3 * (csa_top - csa_base)
let shaper_peak_mv = 1e3 * (shaper_top - shaper_base)
let held_step_mv = 1e3 * (held - base)
let shaper_gain = shaper_peak_mv / csa_step_mv
let detector_gain = held_step_mv / shaper_peak_mv
echo "csa_rest_v = $&csa_base"
echo "csa_step_mv = $&csa_step_mv"
echo "shaper_peak_mv = $&shaper_peak_mv"
echo "shaper_gain = $&shaper_gain"
echo "detector_gain = $&detector_gain"

* ---- ADC range ----
* the 100,000-electron step is five times this one
let full_scale_top_v = base + 5 * (held - base)
echo "rest_v = $&base"
echo "full_scale_top_v = $&full_scale_top_v"
.endc
.end
