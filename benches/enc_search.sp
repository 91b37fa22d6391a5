gourdpulse enc_search: ENC of an event at release, 10 pA and 1 nA, against the model
* ----------------------------------------------------------------------------
* enc_search.sp  sh_out noise and charge response at each code and leakage
* ----------------------------------------------------------------------------
* The search judges a code by the ENC of an event at release: the held step
* is the crest less the baseline stored at release, a crest time D earlier,
* so the sh_out spectrum is weighted by 4 sin^2(pi f D). This deck gives
* that spectrum and D at each code, at both leakages of the search, for the
* post script to hold the behavioural model's ENC against them.
.include ../circuits/gp_bias.sp
.include ../circuits/gp_csa.sp
.include ../circuits/gp_dac_array.sp
.include ../circuits/gp_dac.sp
.include ../circuits/gp_ota.sp
.include ../circuits/gp_shaper.sp
.include ../circuits/gp_pd.sp
.include ../circuits/gp_channel.sp
.include include/rig.sp

.param qe     = 10000                  $ also echoed to enc_search_peak.txt
.param ipulse = {qe * 1.602176634e-19 / 45n}

* ---- leakage shot noise ----
* Ideal current sources are silent, so the leakage's shot noise comes from a
* resistor held at 27 C whose 4kT/R equals 2qI at the leakage, AC-coupled so
* that it draws no DC current (corner 3 Hz at 1 nA, under the 10 Hz start).
Rshot in nshot {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * ileak)} temp=27
Cshot nshot 0 1n

* ---- charge and drive ----
Iq    in 0 dc 0 ac 1 pwl(0 0 1u 0 {1u + 5n} {ipulse} {1u + 45n} {ipulse} {1u + 50n} 0)
Vrst  rst_drive 0 {vdd}
Rrst  rst_drive pd_rst 100
Vtp   tp_drive 0 0
Rtp   tp_drive tp 100

* Direct Newton fails at every corner before gmin stepping finds the
* operating point, so it is skipped.
.option noopiter

.control
set num_threads=1
set width=400
echo "electrons 10000" > enc_search_peak.txt

* vectors made before the first analysis live in the const plot, which every
* later plot can still reach
let code = 1
let stop = 0
let step = 0
let rise = 0
let delay = 0
let index = 0
let supply = 0
* every code to 14, where the least ENC lies at 10 pA, and a sparser set
* above, which the post script interpolates in log code for the search
compose codes values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 16 18 20 24 28 32 40 48 63

foreach leak 1e-11 1e-9
  alterparam ileak = $leak
  reset
  let supply = @vdd[dc]
  echo "leakage $leak" >> enc_search_peak.txt
  echo "* Rshot $&@rshot[resistance] ohm" >> enc_search_peak.txt
  let index = 0
  while index < 23
    let code = codes[index]
    alter vb5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
    alter vb4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vb3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vb2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vb1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vb0 dc = supply * (code - 2 * floor(code / 2))

    * sh_out spectrum; the transient's save is deleted first, because a
    * noise run with only sh_out saved stops with no data
    delete all
    noise v(sh_out) Iq dec 10 10 100meg 1
    setplot noise1
    echo "spectrum $&code" >> enc_search_spectrum_$leak
    print onoise_spectrum >> enc_search_spectrum_$leak
    destroy all

    * charge response over three nominal peaking times (50 us / code), or
    * six where the crest falls in the last third
    let stop = 1u + 150u / code
    let step = 0.5u / code
    save sh_out csa_out
    tran $&step $&stop 0 $&step
    meas tran crest max_at v(sh_out) from=1u
    if crest > 1u + 100u / code
      let stop = 1u + 300u / code
      tran $&step $&stop 0 $&step
    end
    meas tran base find v(sh_out) at=0.9u
    meas tran top max v(sh_out) from=1u
    meas tran crest max_at v(sh_out) from=1u
    meas tran csa_rest find v(csa_out) at=0.9u
    let rise = top - base
    let delay = crest - 1u
    echo "peak $leak $&code $&rise $&delay $&csa_rest" >> enc_search_peak.txt
    destroy all
    let index = index + 1
  end
end
.endc
.end
