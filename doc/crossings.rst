.. ---------------------------------------------------------------------------
.. crossings.rst  benches at the passive crossings, written by scripts/crossings.py
.. ---------------------------------------------------------------------------

Crossings record
================

The crossings configuration pairs slow transistors with bcs passives and fast transistors with wcs passives, which the sign-off corners do not combine: ss_bcs_cold (ss, 1.08 V, -20 C, passives bcs), ss_bcs_hot (ss, 1.08 V, 85 C, passives bcs), ff_wcs_cold (ff, 1.08 V, -20 C, passives wcs), ff_wcs_hot (ff, 1.08 V, 85 C, passives wcs). Every figure below is from the schematic, with the DAC array extracted (capacitance only), from one run of `make crossings`.

1 Rows judged in CI
--------------------

CI runs the configuration's own rows. On this run it ended in ``SIGNOFF OPEN gourdpulse_crossings (not signed off): 0 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults``. The table below lists every value, failures included.

================  ====================  ======  ===============  ======
Row               Where                 Value   Limit            Status
================  ====================  ======  ===============  ======
channel           ss_bcs_cold           1.116   0.88 to 1.12     met
channel           ss_bcs_hot            1.059   0.88 to 1.12     met
channel           ff_wcs_cold           0.8728  0.88 to 1.12     missed
channel           ff_wcs_hot            0.8723  0.88 to 1.12     missed
peaking_short     ss_bcs_cold           0.962   at most 1.5 us   met
peaking_short     ss_bcs_hot            1.239   at most 1.5 us   met
peaking_short     ff_wcs_cold           1.018   at most 1.5 us   met
peaking_short     ff_wcs_hot            1.285   at most 1.5 us   met
peaking_long      ss_bcs_cold           42.81   at least 30 us   met
peaking_long      ss_bcs_hot            38.14   at least 30 us   met
peaking_long      ff_wcs_cold           40.65   at least 30 us   met
peaking_long      ff_wcs_hot            22.56   at least 30 us   missed
csa_phase_margin  ss_bcs_cold cdet=5p   59.4    at least 55 deg  met
csa_phase_margin  ss_bcs_cold cdet=50p  83.56   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=5p    64.16   at least 55 deg  met
csa_phase_margin  ss_bcs_hot cdet=50p   85.46   at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=5p   58.79   at least 55 deg  met
csa_phase_margin  ff_wcs_cold cdet=50p  83.76   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=5p    64.29   at least 55 deg  met
csa_phase_margin  ff_wcs_hot cdet=50p   85.91   at least 55 deg  met
================  ====================  ======  ===============  ======

The sign-off command gave these verdicts for the rows that did not pass, runs that gave no value included.

- channel: 0.872295 (at least 0.88, at most 1.12) at ff_wcs_hot; 4 values from 0.8723 to 1.116, 2 outside
- peaking_long: 22.5571 us (at least 30) at ff_wcs_hot; 4 values from 22.557 to 42.812, 1 outside

2 Benches outside CI
--------------------

The other blocks' shortest benches, the CSA's open-loop gain and the channel at 0 and 1 nA run only in `make crossings`. The limits are those of the sign-off rows of the same names, and the table below lists every value, failures included.

===========  ==============================  ==================  ==========  =============  ========
Bench        Run                             Figure              Value       Limit          Status
===========  ==============================  ==================  ==========  =============  ========
csa_loop     ff_wcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     89.71       at least 90    missed
csa_loop     ff_wcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     87.66       at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     83.39       at least 90    missed
csa_loop     ff_wcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     82.72       at least 90    missed
csa_loop     ss_bcs_cold_cdet_50p_ileak_10p  dc_gain_db (dB)     92.99       at least 90    met
csa_loop     ss_bcs_cold_cdet_50p_ileak_1n   dc_gain_db (dB)     89.08       at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_10p   dc_gain_db (dB)     79.07       at least 90    missed
csa_loop     ss_bcs_hot_cdet_50p_ileak_1n    dc_gain_db (dB)     85.25       at least 90    missed
channel      ff_wcs_cold_ileak_0.0           held_ratio          0.875       at least 0.65  met
channel      ff_wcs_cold_ileak_0.0           csa_rest_v (V)      0.4685      none           no limit
channel      ff_wcs_cold_ileak_1n            held_ratio          0.6968      at least 0.65  met
channel      ff_wcs_cold_ileak_1n            csa_rest_v (V)      0.5502      none           no limit
channel      ff_wcs_hot_ileak_0.0            held_ratio          0.877       at least 0.65  met
channel      ff_wcs_hot_ileak_0.0            csa_rest_v (V)      0.3528      none           no limit
channel      ff_wcs_hot_ileak_1n             held_ratio          0.7009      at least 0.65  met
channel      ff_wcs_hot_ileak_1n             csa_rest_v (V)      0.5311      none           no limit
channel      ss_bcs_cold_ileak_0.0           held_ratio          1.117       at least 0.65  met
channel      ss_bcs_cold_ileak_0.0           csa_rest_v (V)      0.4833      none           no limit
channel      ss_bcs_cold_ileak_1n            held_ratio          0.8649      at least 0.65  met
channel      ss_bcs_cold_ileak_1n            csa_rest_v (V)      0.6031      none           no limit
channel      ss_bcs_hot_ileak_0.0            held_ratio          1.049       at least 0.65  met
channel      ss_bcs_hot_ileak_0.0            csa_rest_v (V)      0.314       none           no limit
channel      ss_bcs_hot_ileak_1n             held_ratio          0.8391      at least 0.65  met
channel      ss_bcs_hot_ileak_1n             csa_rest_v (V)      0.4957      none           no limit
shaper_loop  ff_wcs_cold                     pm_deg (deg)        92.62       at least 60    met
shaper_loop  ff_wcs_hot                      pm_deg (deg)        92.68       at least 60    met
shaper_loop  ss_bcs_cold                     pm_deg (deg)        93.72       at least 60    met
shaper_loop  ss_bcs_hot                      pm_deg (deg)        93.66       at least 60    met
pd_loop      ff_wcs_cold                     pm_deg (deg)        65.21       at least 45    met
pd_loop      ff_wcs_hot                      pm_deg (deg)        69.87       at least 45    met
pd_loop      ss_bcs_cold                     pm_deg (deg)        68.01       at least 45    met
pd_loop      ss_bcs_hot                      pm_deg (deg)        67.53       at least 45    met
dac_dnl      ff_wcs_cold                     dnl_lsb (LSB)       0.02793     at most 0.6    met
dac_dnl      ff_wcs_hot                      dnl_lsb (LSB)       0.00047     at most 0.6    met
dac_dnl      ss_bcs_cold                     dnl_lsb (LSB)       0.0682      at most 0.6    met
dac_dnl      ss_bcs_hot                      dnl_lsb (LSB)       0.00929     at most 0.6    met
startup      ff_wcs_cold                     settle_ms (ms)      3.492       at most 10     met
startup      ff_wcs_cold                     csa_level_v (V)     0.4733      0.3 to 0.85    met
startup      ff_wcs_cold                     shaper_level_v (V)  -0.001577   -0.02 to 0.02  met
startup      ff_wcs_cold                     supply_ratio        1           0.95 to 1.05   met
startup      ff_wcs_hot                      settle_ms (ms)      2.908       at most 10     met
startup      ff_wcs_hot                      csa_level_v (V)     0.3804      0.3 to 0.85    met
startup      ff_wcs_hot                      shaper_level_v (V)  -0.003532   -0.02 to 0.02  met
startup      ff_wcs_hot                      supply_ratio        1           0.95 to 1.05   met
startup      ss_bcs_cold                     settle_ms (ms)      1.704       at most 10     met
startup      ss_bcs_cold                     csa_level_v (V)     0.5007      0.3 to 0.85    met
startup      ss_bcs_cold                     shaper_level_v (V)  -0.0006425  -0.02 to 0.02  met
startup      ss_bcs_cold                     supply_ratio        1           0.95 to 1.05   met
startup      ss_bcs_hot                      settle_ms (ms)      2.386       at most 10     met
startup      ss_bcs_hot                      csa_level_v (V)     0.3441      0.3 to 0.85    met
startup      ss_bcs_hot                      shaper_level_v (V)  -0.001847   -0.02 to 0.02  met
startup      ss_bcs_hot                      supply_ratio        1           0.95 to 1.05   met
===========  ==============================  ==================  ==========  =============  ========
