gourdpulse enc: equivalent noise charge at every code, 50 pF and 10 pA
* ----------------------------------------------------------------------------
* enc.sp  ENC from .noise and the charge response at each code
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

.param qe     = 10000                  $ also echoed to enc_peak.txt
.param ipulse = {qe * 1.602176634e-19 / 45n}

* ---- leakage shot noise ----
* Ideal current sources are silent, so the leakage's shot noise comes from a
* resistor held at 27 C whose 4kT/R equals 2qI at 10 pA, AC-coupled so that
* it draws no DC current.
Rshot in nshot {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 10p)} temp=27
Cshot nshot 0 1n

* ---- charge and drive ----
Iq    in 0 dc 0 ac 1 pwl(0 0 1u 0 {1u + 5n} {ipulse} {1u + 45n} {ipulse} {1u + 50n} 0)
Vrst  rst_drive 0 {vdd}
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

.control
set num_threads=1
set width=400
echo "electrons 10000" > enc_peak.txt

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let code = 1
let stop = 0
let step = 0
let rise = 0
let delay = 0
save sh_out
while code < 64
  alterparam code = $&code
  reset

  * output noise: every contribution integrated, then the spectrum, which
  * each noise run leaves in noise1, because the plots of the code before
  * are destroyed
  noise v(sh_out) Iq dec 20 0.1 100meg 1
  echo "code $&code" >> enc_noise.txt
  print all >> enc_noise.txt
  setplot noise1
  echo "spectrum $&code" >> enc_spectrum.txt
  print onoise_spectrum >> enc_spectrum.txt

  * charge response; the peaking time is near 50 us / code
  let stop = 1u + 300u / code
  let step = 0.5u / code
  tran $&step $&stop 0 $&step
  meas tran base find v(sh_out) at=0.9u
  meas tran top max v(sh_out) from=1u
  meas tran crest max_at v(sh_out) from=1u
  let rise = top - base
  let delay = crest - 1.025u
  echo "peak $&code $&rise $&delay" >> enc_peak.txt

  * every plot but the constants is dropped, or the per-device noise vectors
  * of 63 codes fill the memory
  destroy all
  let code = code + 1
end
.endc
.end
