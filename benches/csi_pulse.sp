gourdpulse csi_pulse: held step for a CsI(Tl) light pulse against the short pulse
* ----------------------------------------------------------------------------
* csi_pulse.sp  ballistic deficit of a 1 us scintillation decay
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

.param code = 63

* ---- charge and drive ----
* release at 5 us, event at 20 us, held value read at 70 us; the control
* section writes both charge pulses into Iq
Iq    in 0 pwl(0 0 1 0)
Vrst  rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
save out

* vectors made before the first analysis stay in the const plot, which the
* second run can still reach
let electrons = 20000
let charge = electrons * 1.602176634e-19
let start = 20e-6
let edge = 5e-9
let short_step_mv = 0

* ---- short pulse ----
let level = charge / 45e-9
let short = 0 * vector(10)
let short[2] = start
let short[4] = start + edge
let short[5] = level
let short[6] = start + 45e-9
let short[7] = level
let short[8] = start + 50e-9
let short[9] = 0
alter @Iq[pwl] = short
tran 10n 72u 0 100n
meas tran base find v(out) at=19.9u
meas tran held find v(out) at=70u
let short_step_mv = 1e3 * (held - base)
echo "short_step_mv = $&short_step_mv"

* ---- exponential of the light decay ----
* 500 segments over ten decay times after a 5 ns edge, then one segment
* back to zero. The amplitude comes from the PWL's own area, so the tail
* past ten decay times and the trapezoid error are put back into the pulse
* and the source holds exactly the charge of the short pulse.
let tau = 1e-6
let segments = 500
let interval = 10 * tau / segments
let shape = exp(-vector(segments + 1) * interval / tau)
let last = shape[segments]
let area = 0.5 * edge + interval * (mean(shape) * length(shape) - 0.5 * (1 + last)) + 0.5 * interval * last
let amplitude = charge / area

let points = vector(2 * segments + 8)
let points[0] = 0
let points[1] = 0
let points[2] = start
let points[3] = 0
let index = 0
while index <= segments
  let points[4 + 2 * index] = start + edge + index * interval
  let points[5 + 2 * index] = amplitude * shape[index]
  let index = index + 1
end
let points[2 * segments + 6] = start + edge + (segments + 1) * interval
let points[2 * segments + 7] = 0

alter @Iq[pwl] = points
tran 10n 72u 0 100n
meas tran base find v(out) at=19.9u
meas tran held find v(out) at=70u
let csi_step_mv = 1e3 * (held - base)
let csi_ratio = csi_step_mv / short_step_mv
echo "csi_step_mv = $&csi_step_mv"
echo "csi_ratio = $&csi_ratio"
.endc
.end
