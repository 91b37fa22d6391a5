gourdpulse startup: channel from a supply ramp to its operating point
* ----------------------------------------------------------------------------
* startup.sp  supply ramp and settling of every stage
* ----------------------------------------------------------------------------
.include ../circuits/gp_bias.sp
.include ../circuits/gp_csa.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp
.include ../circuits/gp_pd.sp
.include ../circuits/gp_channel.sp

* ---- supply ramp, reference and detector ----
* The whole rig is written out here because the supply, the reference and
* the drive all start from zero together. The operating point sees the DC
* value and the transient, with uic, the ramp.
Vdd   vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* The reference ramps with the supply, as a real one must: a full 10 uA into
* iref at zero supply stopped the run with the timestep too small at iref.
Iref  vdd iref dc 10u pwl(0 0 10u 10u)
Rref  vdd iref 10meg
Cref  vdd iref 1p
Cdet  in 0 50p
Ileak in 0 10p

* ---- drive: code 8, detector held in reset ----
Rb5   0 code5 100
Rb4   0 code4 100
Rb3   vdd code3 100
Rb2   0 code2 100
Rb1   0 code1 100
Rb0   0 code0 100
Rrst  vdd pd_rst 100
Rtp   0 tp 100

Xch   in out iref code5 code4 code3 code2 code1 code0 tp pd_rst vdd 0 csa_out sh_out gp_channel
Cadc  out 0 1p

* A tighter truncation-error limit and up to 200 Newton iterations a time
* point let the ramp pass the CSA's slow start-up. With ngspice's defaults
* the run stopped with the timestep too small 30 to 60 us into the ramp,
* at one corner or another, while the fold node x rose to the supply.
.option trtol=1 itl4=200

.control
set num_threads=1

* operating point at the full supply
op
let supply_op = -i(Vdd)
echo "* operating point: csa_out $&v(csa_out) V, sh_out $&v(sh_out) V, vref $&v(xch.vref) V, supply $&supply_op A"

* ramp from zero
* A step limit of 10 us stopped with the timestep too small at ff, 1.32 V
* and 85 C. 4 us finishes at every corner and supply and temperature end.
tran 1u 20m 0 4u uic
meas tran csa_final find v(csa_out) at=20m
meas tran shaper_final find v(sh_out) at=20m
meas tran out_final find v(out) at=20m
let csa_error = abs(v(csa_out) - csa_final)
let shaper_error = abs(v(sh_out) - shaper_final)
let out_error = abs(v(out) - out_final)
meas tran csa_settle when csa_error=5m cross=last
meas tran shaper_settle when shaper_error=5m cross=last
meas tran out_settle when out_error=5m cross=last
let settle_ms = 1e3 * max(csa_settle, max(shaper_settle, out_settle))
echo "settle_ms = $&settle_ms"

* final levels
meas tran vref_final find v(xch.vref) at=20m
meas tran supply_final avg i(Vdd) from=19m to=20m
let csa_level_v = csa_final
let shaper_level_v = shaper_final - vref_final
let supply_ratio = -supply_final / op1.supply_op
echo "csa_level_v = $&csa_level_v"
echo "shaper_level_v = $&shaper_level_v"
echo "supply_ratio = $&supply_ratio"
.endc
.end
