.. ---------------------------------------------------------------------------
.. crossings.rst  benches at the passive crossings, written by scripts/crossings.py
.. ---------------------------------------------------------------------------

Crossings record
================

The crossings configuration pairs slow transistors with bcs passives and fast transistors with wcs passives, which the sign-off corners do not combine: ss_bcs_cold (ss, 1.08 V, -20 C, passives bcs), ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), ff_wcs_cold (ff, 1.08 V, -20 C, passives wcs), ff_wcs_hot (ff, 1.08 V, 85 C, passives wcs). Every figure below is from the schematic, with the DAC array extracted (capacitance only), from one run of `make crossings`.

1 Rows judged in CI
--------------------

CI runs the configuration's own rows. On this run it ended in ``SIGNOFF OPEN gourdpulse_crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``. The channel row is judged against the nominal gain, at code 8 only, so codes 1 and 63 and the band of 12% about the typical value are not checked at the crossings. The table below lists every value, failures included.

================  ==============================  ======  ===============  ======
Row               Where                           Value   Limit            Status
================  ==============================  ======  ===============  ======
channel           ss_bcs_cold                     1.089   0.88 to 1.12     met
channel           ss_bcs_hot                      1.076   0.88 to 1.12     met
channel           ff_wcs_cold                     0.8744  0.88 to 1.12     missed
channel           ff_wcs_hot                      0.865   0.88 to 1.12     missed
peaking_short     ss_bcs_cold                     0.9383  at most 1.5 us   met
peaking_short     ss_bcs_hot                      1.267   at most 1.5 us   met
peaking_short     ff_wcs_cold                     1.026   at most 1.5 us   met
peaking_short     ff_wcs_hot                      1.277   at most 1.5 us   met
peaking_long      ss_bcs_cold                     41.91   at least 30 us   met
peaking_long      ss_bcs_hot                      37.36   at least 30 us   met
peaking_long      ff_wcs_cold                     39.31   at least 30 us   met
peaking_long      ff_wcs_hot                      37.2    at least 30 us   met
csa_phase_margin  ss_bcs_cold cdet=5p             61.61   at least 55 deg  met
csa_phase_margin  ss_bcs_cold cdet=50p            84.32   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=5p              66.03   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=50p             86      at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=5p             60.74   at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=50p            84.31   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=5p              65.62   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=50p             86.1    at least 55 deg  met
rest_level        ss_bcs_cold vdd=1.08 sample 1   0.2966  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 2   0.3014  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 3   0.2994  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 4   0.294   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 5   0.293   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 6   0.291   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 7   0.299   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 8   0.2958  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 9   0.3111  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 10  0.2927  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 11  0.3027  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 12  0.2894  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 13  0.3007  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 14  0.2872  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 15  0.3046  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 16  0.296   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 17  0.2985  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 18  0.2944  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 19  0.3033  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 20  0.2963  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 21  0.2934  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 22  0.3084  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 23  0.3165  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 24  0.2915  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 25  0.3085  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 26  0.2938  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 27  0.3061  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 28  0.2929  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 29  0.3038  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.08 sample 30  0.3036  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 1   0.3016  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 2   0.3057  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 3   0.3049  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 4   0.2991  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 5   0.2979  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 6   0.297   at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 7   0.3031  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 8   0.3003  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 9   0.3156  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 10  0.2986  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 11  0.3076  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 12  0.2944  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 13  0.3062  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 14  0.2932  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 15  0.3099  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 16  0.3005  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 17  0.3049  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 18  0.2992  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 19  0.3082  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 20  0.3012  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 21  0.2989  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 22  0.3121  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 23  0.3208  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 24  0.2968  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 25  0.3138  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 26  0.2993  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 27  0.3113  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 28  0.2982  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 29  0.3081  at least 0.2 V   met
rest_level        ss_bcs_cold vdd=1.32 sample 30  0.3086  at least 0.2 V   met
================  ==============================  ======  ===============  ======

The sign-off command gave these verdicts for the rows that did not pass, runs that gave no value included.

- channel: 0.865046 (at least 0.88, at most 1.12) at ff_wcs_hot; 4 values from 0.86505 to 1.0895, 2 outside

2 Benches outside CI
--------------------

The other blocks' shortest benches, the CSA's open-loop gain and the channel at 0 and 1 nA run only in `make crossings`. The limits are those of the sign-off rows of the same names, and the table below lists every value, failures included.

===========  ==============================  ==================  =========  =============  ========
Bench        Run                             Figure              Value      Limit          Status
===========  ==============================  ==================  =========  =============  ========
csa_loop     ff_wcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     89.64      at least 90    missed
csa_loop     ff_wcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     87.48      at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     84.82      at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     82.09      at least 90    missed
csa_loop     ss_bcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     92.97      at least 90    met
csa_loop     ss_bcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     89         at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     79.91      at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     85.1       at least 90    missed
channel      ff_wcs_cold_ileak_0.0           held_ratio          0.8772     at least 0.65  met
channel      ff_wcs_cold_ileak_0.0           csa_rest_v (V)      0.479      none           no limit
channel      ff_wcs_cold_ileak_1n            held_ratio          0.6867     at least 0.65  met
channel      ff_wcs_cold_ileak_1n            csa_rest_v (V)      0.5605     none           no limit
channel      ff_wcs_hot_ileak_0.0            held_ratio          0.8713     at least 0.65  met
channel      ff_wcs_hot_ileak_0.0            csa_rest_v (V)      0.3896     none           no limit
channel      ff_wcs_hot_ileak_1n             held_ratio          0.7011     at least 0.65  met
channel      ff_wcs_hot_ileak_1n             csa_rest_v (V)      0.5624     none           no limit
channel      ss_bcs_cold_ileak_0.0           held_ratio          1.093      at least 0.65  met
channel      ss_bcs_cold_ileak_0.0           csa_rest_v (V)      0.4838     none           no limit
channel      ss_bcs_cold_ileak_1n            held_ratio          0.8354     at least 0.65  met
channel      ss_bcs_cold_ileak_1n            csa_rest_v (V)      0.6035     none           no limit
channel      ss_bcs_hot_ileak_0.0            held_ratio          1.072      at least 0.65  met
channel      ss_bcs_hot_ileak_0.0            csa_rest_v (V)      0.3234     none           no limit
channel      ss_bcs_hot_ileak_1n             held_ratio          0.8433     at least 0.65  met
channel      ss_bcs_hot_ileak_1n             csa_rest_v (V)      0.5044     none           no limit
shaper_loop  ff_wcs_cold                     pm_deg (deg)        94.51      at least 60    met
shaper_loop  ff_wcs_hot                      pm_deg (deg)        94.62      at least 60    met
shaper_loop  ss_bcs_cold                     pm_deg (deg)        96.07      at least 60    met
shaper_loop  ss_bcs_hot                      pm_deg (deg)        96         at least 60    met
pd_loop      ff_wcs_cold                     pm_deg (deg)        65.16      at least 45    met
pd_loop      ff_wcs_hot                      pm_deg (deg)        69.78      at least 45    met
pd_loop      ss_bcs_cold                     pm_deg (deg)        67.86      at least 45    met
pd_loop      ss_bcs_hot                      pm_deg (deg)        67.41      at least 45    met
dac_dnl      ff_wcs_cold                     dnl_lsb (LSB)       0.06046    at most 0.6    met
dac_dnl      ff_wcs_hot                      dnl_lsb (LSB)       0.02458    at most 0.6    met
dac_dnl      ss_bcs_cold                     dnl_lsb (LSB)       0.07696    at most 0.6    met
dac_dnl      ss_bcs_hot                      dnl_lsb (LSB)       0.04259    at most 0.6    met
startup      ff_wcs_cold                     settle_ms (ms)      3.556      at most 10     met
startup      ff_wcs_cold                     csa_level_v (V)     0.4838     0.3 to 0.85    met
startup      ff_wcs_cold                     shaper_level_v (V)  -0.001594  -0.02 to 0.02  met
startup      ff_wcs_cold                     supply_ratio        1          0.95 to 1.05   met
startup      ff_wcs_hot                      settle_ms (ms)      2.722      at most 10     met
startup      ff_wcs_hot                      csa_level_v (V)     0.4144     0.3 to 0.85    met
startup      ff_wcs_hot                      shaper_level_v (V)  -0.00274   -0.02 to 0.02  met
startup      ff_wcs_hot                      supply_ratio        1          0.95 to 1.05   met
startup      ss_bcs_cold                     settle_ms (ms)      1.813      at most 10     met
startup      ss_bcs_cold                     csa_level_v (V)     0.5012     0.3 to 0.85    met
startup      ss_bcs_cold                     shaper_level_v (V)  -0.001467  -0.02 to 0.02  met
startup      ss_bcs_cold                     supply_ratio        1          0.95 to 1.05   met
startup      ss_bcs_hot                      settle_ms (ms)      2.317      at most 10     met
startup      ss_bcs_hot                      csa_level_v (V)     0.3531     0.3 to 0.85    met
startup      ss_bcs_hot                      shaper_level_v (V)  -0.002143  -0.02 to 0.02  met
startup      ss_bcs_hot                      supply_ratio        1          0.95 to 1.05   met
===========  ==============================  ==================  =========  =============  ========
