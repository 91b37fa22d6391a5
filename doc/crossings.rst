.. ---------------------------------------------------------------------------
.. crossings.rst  benches at the range crossings, written by scripts/crossings.py
.. ---------------------------------------------------------------------------

Crossings record
================

Each block's shortest bench was run once on the schematic at process, supply, temperature and passive corners that the sign-off corners do not combine (`make crossings`, outside CI): tt (tt, 1.2 V, 27 C, passives typ), fast_hot_low (ff, 1.08 V, 85 C, passives bcs), ss_bcs_cold (ss, 1.08 V, -20 C, passives bcs), ss_bcs_hot (ss, 1.32 V, 85 C, passives bcs), ff_wcs_hot (ff, 1.08 V, 85 C, passives wcs), ff_wcs_cold (ff, 1.32 V, -20 C, passives wcs). The limits are those of the sign-off rows. The run ended in ``SIGNOFF FAIL gourdpulse_crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``.

The table below lists every value, failures included.

====================  ======================  =========  ===============  ======
Row                   Where                   Value      Limit            Status
====================  ======================  =========  ===============  ======
channel               tt ileak=0              0.9805     0.88 to 1.12     met
channel               tt ileak=10p            0.9788     0.88 to 1.12     met
channel               fast_hot_low ileak=0    1.031      0.88 to 1.12     met
channel               fast_hot_low ileak=10p  1.034      0.88 to 1.12     met
channel               ss_bcs_cold ileak=0     1.082      0.88 to 1.12     met
channel               ss_bcs_cold ileak=10p   1.087      0.88 to 1.12     met
channel               ss_bcs_hot ileak=0      1.055      0.88 to 1.12     met
channel               ss_bcs_hot ileak=10p    1.066      0.88 to 1.12     met
channel               ff_wcs_hot ileak=0      0.8792     0.88 to 1.12     missed
channel               ff_wcs_hot ileak=10p    0.8746     0.88 to 1.12     missed
channel               ff_wcs_cold ileak=0     0.8839     0.88 to 1.12     met
channel               ff_wcs_cold ileak=10p   0.8816     0.88 to 1.12     met
channel_1na           tt ileak=1n             0.7824     at least 0.65    met
channel_1na           fast_hot_low ileak=1n   0.8412     at least 0.65    met
channel_1na           ss_bcs_cold ileak=1n    0.8424     at least 0.65    met
channel_1na           ss_bcs_hot ileak=1n     0.8571     at least 0.65    met
channel_1na           ff_wcs_hot ileak=1n     0.7046     at least 0.65    met
channel_1na           ff_wcs_cold ileak=1n    0.71       at least 0.65    met
csa_phase_margin      tt cdet=5p              60.67      at least 55 deg  met
csa_phase_margin      tt cdet=50p             83.99      at least 55 deg  met
csa_phase_margin      fast_hot_low cdet=5p    66.17      at least 55 deg  met
csa_phase_margin      fast_hot_low cdet=50p   87.17      at least 55 deg  met
csa_phase_margin      ss_bcs_cold cdet=5p     59.63      at least 55 deg  met
csa_phase_margin      ss_bcs_cold cdet=50p    83.54      at least 55 deg  met
csa_phase_margin      ss_bcs_hot cdet=5p      63.95      at least 55 deg  met
csa_phase_margin      ss_bcs_hot cdet=50p     85.3       at least 55 deg  met
csa_phase_margin      ff_wcs_hot cdet=5p      64.26      at least 55 deg  met
csa_phase_margin      ff_wcs_hot cdet=50p     85.88      at least 55 deg  met
csa_phase_margin      ff_wcs_cold cdet=5p     58.86      at least 55 deg  met
csa_phase_margin      ff_wcs_cold cdet=50p    83.49      at least 55 deg  met
csa_gain              tt ileak=10p            93.67      at least 90 dB   met
csa_gain              tt ileak=1n             92.33      at least 90 dB   met
csa_gain              fast_hot_low ileak=10p  76.92      at least 90 dB   missed
csa_gain              fast_hot_low ileak=1n   83.04      at least 90 dB   missed
csa_gain              ss_bcs_cold ileak=10p   95.43      at least 90 dB   met
csa_gain              ss_bcs_cold ileak=1n    93.25      at least 90 dB   met
csa_gain              ss_bcs_hot ileak=10p    79.88      at least 90 dB   missed
csa_gain              ss_bcs_hot ileak=1n     89.71      at least 90 dB   missed
csa_gain              ff_wcs_hot ileak=10p    83.51      at least 90 dB   missed
csa_gain              ff_wcs_hot ileak=1n     82.66      at least 90 dB   missed
csa_gain              ff_wcs_cold ileak=10p   95.26      at least 90 dB   met
csa_gain              ff_wcs_cold ileak=1n    94.17      at least 90 dB   met
shaper_phase_margin   tt                      93.06      at least 60 deg  met
shaper_phase_margin   fast_hot_low            93.53      at least 60 deg  met
shaper_phase_margin   ss_bcs_cold             91.31      at least 60 deg  met
shaper_phase_margin   ss_bcs_hot              93.44      at least 60 deg  met
shaper_phase_margin   ff_wcs_hot              92.89      at least 60 deg  met
shaper_phase_margin   ff_wcs_cold             92.29      at least 60 deg  met
pd_phase_margin       tt                      66.15      at least 45 deg  met
pd_phase_margin       fast_hot_low            65.83      at least 45 deg  met
pd_phase_margin       ss_bcs_cold             68.01      at least 45 deg  met
pd_phase_margin       ss_bcs_hot              67.08      at least 45 deg  met
pd_phase_margin       ff_wcs_hot              69.87      at least 45 deg  met
pd_phase_margin       ff_wcs_cold             63         at least 45 deg  met
dac_dnl               tt                      0.01951    at most 0.6 LSB  met
dac_dnl               fast_hot_low            0.00074    at most 0.6 LSB  met
dac_dnl               ss_bcs_cold             0.06802    at most 0.6 LSB  met
dac_dnl               ss_bcs_hot              0.00951    at most 0.6 LSB  met
dac_dnl               ff_wcs_hot              0.00074    at most 0.6 LSB  met
dac_dnl               ff_wcs_cold             0.02731    at most 0.6 LSB  met
startup               tt                      2.279      at most 10 ms    met
startup               fast_hot_low            1.6        at most 10 ms    met
startup               ss_bcs_cold             1.705      at most 10 ms    met
startup               ss_bcs_hot              2.289      at most 10 ms    met
startup               ff_wcs_hot              2.903      at most 10 ms    met
startup               ff_wcs_cold             3.447      at most 10 ms    met
startup_csa_level     tt                      0.4173     0.3 to 0.85 V    met
startup_csa_level     fast_hot_low            0.3187     0.3 to 0.85 V    met
startup_csa_level     ss_bcs_cold             0.3891     0.3 to 0.85 V    met
startup_csa_level     ss_bcs_hot              0.3482     0.3 to 0.85 V    met
startup_csa_level     ff_wcs_hot              0.383      0.3 to 0.85 V    met
startup_csa_level     ff_wcs_cold             0.4859     0.3 to 0.85 V    met
startup_shaper_level  tt                      -0.001495  -0.02 to 0.02 V  met
startup_shaper_level  fast_hot_low            -0.003378  -0.02 to 0.02 V  met
startup_shaper_level  ss_bcs_cold             -0.00102   -0.02 to 0.02 V  met
startup_shaper_level  ss_bcs_hot              -0.001768  -0.02 to 0.02 V  met
startup_shaper_level  ff_wcs_hot              -0.003583  -0.02 to 0.02 V  met
startup_shaper_level  ff_wcs_cold             -0.001567  -0.02 to 0.02 V  met
startup_supply        tt                      1          0.95 to 1.05     met
startup_supply        fast_hot_low            1          0.95 to 1.05     met
startup_supply        ss_bcs_cold             1          0.95 to 1.05     met
startup_supply        ss_bcs_hot              1          0.95 to 1.05     met
startup_supply        ff_wcs_hot              1          0.95 to 1.05     met
startup_supply        ff_wcs_cold             1          0.95 to 1.05     met
====================  ======================  =========  ===============  ======

The sign-off command gave these verdicts for the rows that did not pass, runs that gave no value included.

- channel: 0.874637 (at least 0.88, at most 1.12) at ff_wcs_hot ileak=10p; 12 values from 0.87464 to 1.0873, 2 outside
- csa_gain: 76.92 dB (at least 90) at fast_hot_low ileak=10p; 12 values from 76.92 to 95.43, 6 outside
- peaking_short: 1 of 6 runs gave no value: at ss_bcs_cold, the measure crest found nothing, and other figures rest on it; see build/signoff/gourdpulse_crossings/spec/peaking_ends/ss_bcs_cold/run.log
- peaking_long: 1 of 6 runs gave no value: at ss_bcs_cold, the measure crest found nothing, and other figures rest on it; see build/signoff/gourdpulse_crossings/spec/peaking_ends/ss_bcs_cold/run.log
