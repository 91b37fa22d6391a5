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

* ---- detector copies ----
* The detector's own noise comes from two copies beside the channel, each
* with its own gp_bias and fed from a quiet source at the shaper's baseline,
* so that every contribution to their outputs is the detector's. The bench
* resistors are noiseless for the same reason. The tracking copy is held in
* peak mode as in the pd_loop bench, with 10 nA through the charging device
* as just ahead of the crest. The copies are removed (copies = 0) before the
* code sweep, where they would only add devices to every solution.
.param copies = 1
.if (copies == 1)
Iref_track   vdd  iref_track 10u
Rref_track   vdd  iref_track 10meg
Cref_track   vdd  iref_track 1p
Xbias_track  iref_track vdd ib_track vdd vref_track vtp_track vdd 0 gp_bias
Vbase_track  base_track 0 0.6 ac 1
Rsource_track base_track in_track 170k noisy=0
Csource_track in_track 0 4.6p
Xpd_track    in_track out_track 0 ib_track vref_track vdd 0 gp_pd
Cadc_track   out_track 0 1p
Rdc1_track   out_track xpd_track.fb 4g noisy=0
Rdc2_track   xpd_track.fb fb_track 1g noisy=0
Vfb_track    fb_track 0 0.7
Iload_track  out_track 0 10n
Irep_track   xpd_track.replica 0 {10n / 3}

* In auto-zero mode the divider stores fb less a fifth of out at release,
* which is the held error referred to the detector input (C2 = 4 C1).
Iref_zero    vdd  iref_zero 10u
Rref_zero    vdd  iref_zero 10meg
Cref_zero    vdd  iref_zero 1p
Xbias_zero   iref_zero vdd ib_zero vdd vref_zero vtp_zero vdd 0 gp_bias
Vbase_zero   base_zero 0 0.6 ac 1
Rsource_zero base_zero in_zero 170k noisy=0
Csource_zero in_zero 0 4.6p
Rrst_zero    rst_drive rst_zero 100
Xpd_zero     in_zero out_zero rst_zero ib_zero vref_zero vdd 0 gp_pd
Cadc_zero    out_zero 0 1p
Esample      sample 0 poly(2) xpd_zero.fb 0 out_zero 0 0 1 -0.2
.endif

* Direct Newton fails at every corner before gmin stepping finds the
* operating point, so it is skipped.
.option noopiter

.control
set num_threads=1
set width=400
echo "electrons 10000" > enc_peak.txt

* detector noise, once: both copies sit at the channel's own baseline
op
let baseline = v(sh_out)
let feedback = (5 * baseline - 0.4) / 4
alter Vbase_track dc = $&baseline
alter Vbase_zero dc = $&baseline
alter Vfb_track dc = $&feedback
echo "* detector copies at $&baseline V" >> enc_peak.txt
destroy all
noise v(out_track) Vbase_track dec 10 10 100meg 1
setplot noise1
print onoise_spectrum > enc_track.txt
destroy all
noise v(sample) Vbase_zero dec 10 10 100meg 1
setplot noise1
print onoise_spectrum > enc_sample.txt
destroy all
ac lin 1 10k 10k
let gain = mag(v(out_track))
echo "detector_gain $&gain" >> enc_peak.txt
destroy all

* channel alone for the code sweep
alterparam copies = 0
reset

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let supply = @vdd[dc]
let code = 1
let stop = 0
let step = 0
let rise = 0
let delay = 0
while code < 64

  * code drive set on the sources, because a reset for each code costs
  * as much as a noise run
  alter vb5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = supply * (code - 2 * floor(code / 2))

  * output noise: every contribution integrated, then the spectrum, which
  * each noise run leaves in noise1, because the plots of the code before
  * are destroyed. A noise run with only sh_out saved stops with no data,
  * so the save of the transient below is deleted first.
  * Ten points a decade from 10 Hz gave every code's ENC within 0.21% of
  * twenty from 0.1 Hz (tt), at 40% of the points.
  delete all
  noise v(sh_out) Iq dec 10 10 100meg 1
  echo "code $&code" >> enc_noise.txt
  print all >> enc_noise.txt
  setplot noise1
  echo "spectrum $&code" >> enc_spectrum.txt
  print onoise_spectrum >> enc_spectrum.txt

  * charge response over three nominal peaking times (50 us / code)
  * A crest in the last third of the window is simulated again over six.
  let stop = 1u + 150u / code
  let step = 0.5u / code
  save sh_out
  tran $&step $&stop 0 $&step
  meas tran crest max_at v(sh_out) from=1u
  if crest > 1u + 100u / code
    let stop = 1u + 300u / code
    tran $&step $&stop 0 $&step
  end
  meas tran base find v(sh_out) at=0.9u
  meas tran top max v(sh_out) from=1u
  meas tran crest max_at v(sh_out) from=1u
  let rise = top - base
  let delay = crest - 1.025u
  echo "peak $&code $&rise $&delay" >> enc_peak.txt

  * every plot but the constants is dropped, or the per-device noise vectors
  * of 63 codes fill the memory
  destroy all

  * every code up to 24, where the least ENC lies at both leakages, and every
  * fourth code above it; the post script fails if the least falls between
  if code < 24
    let code = code + 1
  else
    if code = 63
      let code = 64
    else
      let code = code + 4
      if code > 63
        let code = 63
      end
    end
  end
end
.endc
.end
