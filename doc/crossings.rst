.. ---------------------------------------------------------------------------
.. crossings.rst  benches at the passive crossings, written by scripts/crossings.py
.. ---------------------------------------------------------------------------

Crossings record
================

The crossings configuration pairs slow transistors with bcs passives and fast transistors with wcs passives, which the sign-off corners do not combine: ss_bcs_cold (ss, 1.08 V, -20 C, passives bcs), ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), ff_wcs_cold (ff, 1.08 V, -20 C, passives wcs), ff_wcs_hot (ff, 1.08 V, 85 C, passives wcs). Every figure below is from the schematic, with the DAC array extracted (capacitance only), from one run of `make crossings`.

1 Rows judged in CI
--------------------

CI runs the configuration's own rows. On this run it ended in ``SIGNOFF OPEN gourdpulse_crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``. The channel row is judged against the nominal gain, at code 8 only, so codes 1 and 63 and the band of 12% about the typical value are not checked at the crossings. The table below lists every value, failures included.

================  ====================  ======  ===============  ======
Row               Where                 Value   Limit            Status
================  ====================  ======  ===============  ======
channel           ss_bcs_cold           1.11    0.88 to 1.12     met
channel           ss_bcs_hot            1.041   0.88 to 1.12     met
channel           ff_wcs_cold           0.8799  0.88 to 1.12     missed
channel           ff_wcs_hot            0.8783  0.88 to 1.12     missed
peaking_short     ss_bcs_cold           1.125   at most 1.5 us   met
peaking_short     ss_bcs_hot            1.308   at most 1.5 us   met
peaking_short     ff_wcs_cold           0.9971  at most 1.5 us   met
peaking_short     ff_wcs_hot            1.25    at most 1.5 us   met
peaking_long      ss_bcs_cold           43.05   at least 30 us   met
peaking_long      ss_bcs_hot            40.85   at least 30 us   met
peaking_long      ff_wcs_cold           41.26   at least 30 us   met
peaking_long      ff_wcs_hot            37.7    at least 30 us   met
csa_phase_margin  ss_bcs_cold cdet=5p   59.29   at least 55 deg  met
csa_phase_margin  ss_bcs_cold cdet=50p  83.52   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=5p    63.88   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=50p   85.27   at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=5p   58.57   at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=50p  83.68   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=5p    63.65   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=50p   85.57   at least 55 deg  met
================  ====================  ======  ===============  ======

The sign-off command gave these verdicts for the rows that did not pass, runs that gave no value included.

- channel: 0.878284 (at least 0.88, at most 1.12) at ff_wcs_hot; 4 values from 0.87828 to 1.1102, 2 outside

2 Benches outside CI
--------------------

The other blocks' shortest benches, the CSA's open-loop gain and the channel at 0 and 1 nA run only in `make crossings`. The limits are those of the sign-off rows of the same names, and the table below lists every value, failures included.

===========  ==============================  ==================  ==========  =============  ========
Bench        Run                             Figure              Value       Limit          Status
===========  ==============================  ==================  ==========  =============  ========
csa_loop     ff_wcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     89.64       at least 90    missed
csa_loop     ff_wcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     87.48       at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     84.82       at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     82.09       at least 90    missed
csa_loop     ss_bcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     92.97       at least 90    met
csa_loop     ss_bcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     89          at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     79.91       at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     85.1        at least 90    missed
channel      ff_wcs_cold_ileak_0.0           held_ratio          0.8825      at least 0.65  met
channel      ff_wcs_cold_ileak_0.0           csa_rest_v (V)      0.479       none           no limit
channel      ff_wcs_cold_ileak_1n            held_ratio          0.6925      at least 0.65  met
channel      ff_wcs_cold_ileak_1n            csa_rest_v (V)      0.5605      none           no limit
channel      ff_wcs_hot_ileak_0.0            held_ratio          0.8856      at least 0.65  met
channel      ff_wcs_hot_ileak_0.0            csa_rest_v (V)      0.3896      none           no limit
channel      ff_wcs_hot_ileak_1n             held_ratio          0.7053      at least 0.65  met
channel      ff_wcs_hot_ileak_1n             csa_rest_v (V)      0.5624      none           no limit
channel      ss_bcs_cold_ileak_0.0           held_ratio          1.113       at least 0.65  met
channel      ss_bcs_cold_ileak_0.0           csa_rest_v (V)      0.4838      none           no limit
channel      ss_bcs_cold_ileak_1n            held_ratio          0.8528      at least 0.65  met
channel      ss_bcs_cold_ileak_1n            csa_rest_v (V)      0.6035      none           no limit
channel      ss_bcs_hot_ileak_0.0            held_ratio          1.036       at least 0.65  met
channel      ss_bcs_hot_ileak_0.0            csa_rest_v (V)      0.3234      none           no limit
channel      ss_bcs_hot_ileak_1n             held_ratio          0.8113      at least 0.65  met
channel      ss_bcs_hot_ileak_1n             csa_rest_v (V)      0.5044      none           no limit
shaper_loop  ff_wcs_cold                     pm_deg (deg)        92.64       at least 60    met
shaper_loop  ff_wcs_hot                      pm_deg (deg)        92.68       at least 60    met
shaper_loop  ss_bcs_cold                     pm_deg (deg)        94.04       at least 60    met
shaper_loop  ss_bcs_hot                      pm_deg (deg)        93.74       at least 60    met
pd_loop      ff_wcs_cold                     pm_deg (deg)        65.16       at least 45    met
pd_loop      ff_wcs_hot                      pm_deg (deg)        69.78       at least 45    met
pd_loop      ss_bcs_cold                     pm_deg (deg)        67.86       at least 45    met
pd_loop      ss_bcs_hot                      pm_deg (deg)        67.41       at least 45    met
dac_dnl      ff_wcs_cold                     dnl_lsb (LSB)       0.06061     at most 0.6    met
dac_dnl      ff_wcs_hot                      dnl_lsb (LSB)       0.02481     at most 0.6    met
dac_dnl      ss_bcs_cold                     dnl_lsb (LSB)       0.07752     at most 0.6    met
dac_dnl      ss_bcs_hot                      dnl_lsb (LSB)       0.04283     at most 0.6    met
startup      ff_wcs_cold                     settle_ms (ms)      3.493       at most 10     met
startup      ff_wcs_cold                     csa_level_v (V)     0.4838      0.3 to 0.85    met
startup      ff_wcs_cold                     shaper_level_v (V)  -0.00157    -0.02 to 0.02  met
startup      ff_wcs_cold                     supply_ratio        1           0.95 to 1.05   met
startup      ff_wcs_hot                      settle_ms (ms)      2.734       at most 10     met
startup      ff_wcs_hot                      csa_level_v (V)     0.4144      0.3 to 0.85    met
startup      ff_wcs_hot                      shaper_level_v (V)  -0.00308    -0.02 to 0.02  met
startup      ff_wcs_hot                      supply_ratio        1           0.95 to 1.05   met
startup      ss_bcs_cold                     settle_ms (ms)      1.7         at most 10     met
startup      ss_bcs_cold                     csa_level_v (V)     0.5012      0.3 to 0.85    met
startup      ss_bcs_cold                     shaper_level_v (V)  -0.0006298  -0.02 to 0.02  met
startup      ss_bcs_cold                     supply_ratio        1           0.95 to 1.05   met
startup      ss_bcs_hot                      settle_ms (ms)      2.316       at most 10     met
startup      ss_bcs_hot                      csa_level_v (V)     0.3531      0.3 to 0.85    met
startup      ss_bcs_hot                      shaper_level_v (V)  -0.001753   -0.02 to 0.02  met
startup      ss_bcs_hot                      supply_ratio        1           0.95 to 1.05   met
===========  ==============================  ==================  ==========  =============  ========
