Corner crossings
================

This record was written by ``make crossings`` on 2026-12-25, on the netlists that each run names
below, where a listed cell ran from its schematic and the drawn core from its extracted layout. It
ran each listed bench, a block's own or the whole circuit's pump bench, once at each crossing corner
of benches/blocks.toml with ``signoff sim benches/blocks.toml BENCH --corner CORNER``, one ngspice
thread a run and two runs at a time. The figures and the row verdicts below are copied from what
``signoff sim`` printed.

Corners
-------

================  =======  ======  ===========  ==================
corner            process  supply  temperature  passives
================  =======  ======  ===========  ==================
ss                ss       1.62 V  -20 C        res high, cap high
ff_low_supply     ff       1.62 V  85 C         res low, cap low
ss_passives_low   ss       1.62 V  -20 C        res low, cap low
ff_passives_high  ff       1.98 V  85 C         res high, cap high
================  =======  ======  ===========  ==================

Summary
-------

============  ============  ===============  ===============  ===============  ================
block         bench         ss               ff_low_supply    ss_passives_low  ff_passives_high
============  ============  ===============  ===============  ===============  ================
bulk_booster  booster       9 met            8 met, 1 missed  9 met            9 met
power_good    detector      2 met            2 met            2 met            2 met
power_good    power_good    1 met            1 met            1 met            1 met
pump_core     core          2 met            2 met            2 met            2 met
pump_core     ceiling       ran, no rows     ran, no rows     ran, no rows     ran, no rows
supervisor    supervisor    4 met            3 met, 1 missed  3 met, 1 missed  4 met
clock_driver  clock_driver  4 met, 1 missed  5 met            5 met            5 met
boapump       pump          3 met            3 met            3 met            3 met
============  ============  ===============  ===============  ===============  ================

ss
--

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.1634``, ``vbulk_shortfall_v = 0.076571``, ``vbulk_stop_v = 3.1977``, ``vbulk_warm_v = 3.2077``, ``bnd_max_v = 4.3299``, ``x_max_v = 4.0683``, ``phase_fall_s = 1.4135e-06``, ``refill_fall_s = 1.5009e-06``, ``precharge_ns = 13.457``, ``refill_ns = 25.947``, ``bnd_stop_v = 1.6164``, ``bn_stop_v = 1.6164``, ``stop_supply_a = -7.355e-10``, ``stop_vbulk_a = 3.3826e-12``, ``stop_current_na = 0.7355``, ``stop_vbulk_na = 0.0033826``, ``bn_substrate_forward_v = -0.93295``, ``bnd_substrate_forward_v = -0.98223``, ``x_substrate_forward_v = -1.1923``, ``bnb_substrate_forward_v = -1.2891``, ``reset_substrate_forward_v = -1.3312``, ``vbulk_substrate_forward_v = -1.6186``, ``pha_max_v = 1.7031``, ``pha_min_v = -0.070528``, ``phab_max_v = 1.806``, ``phab_min_v = -0.18518``, ``phd_max_v = 1.8254``, ``phd_min_v = -0.23189``, ``da1n_margin_v = 0.18957``, ``da1p_margin_v = 0.18129``, ``da2n_margin_v = 0.17947``, ``da2p_margin_v = 0.16689``, ``db1n_margin_v = 0.19376``, ``db1p_margin_v = 0.19015``, ``db2n_margin_v = 0.064815``, ``db2p_margin_v = 0.064032``, ``dd1n_margin_v = 0.19308``, ``dd1p_margin_v = 0.17648``, ``dd2n_margin_v = 0.018106``, ``dd2p_margin_v = 0.044567``, ``ca_margin_v = 3.3799``, ``cd_margin_v = 1.7682``, ``cbulk_margin_v = 1.7913``, ``drivers_margin_v = 0.018106``, ``mp_margin_v = 1.183``, ``mpb_margin_v = 1.5391``, ``cb_margin_v = 0.2233``, ``mt_margin_v = 1.1701``, ``ms_margin_v = 1.1701``, ``mgx_margin_v = 1.183``, ``cx_margin_v = 0.25``, ``mv_margin_v = 1.1701``, ``mw_margin_v = 1.5812``, ``cw_margin_v = 0.24597``, ``md_margin_v = 1.1701``, ``cdly_margin_v = 3.3877``, ``idp_margin_v = 0.2371``, ``idn_margin_v = 0.22728``, ``iep_margin_v = 0.21458``, ``ien_margin_v = 0.20095``, ``cie_margin_v = 3.3446``, ``pp_margin_v = 0.12522``, ``pn1_margin_v = 0.22215``, ``pn2_margin_v = 0.22215``, ``pn3_margin_v = 0.22215``, ``ibp_margin_v = 0.21459``, ``ibn_margin_v = 0.20894``, ``cib_margin_v = 3.3446``, ``gp_margin_v = 0.22793``, ``gn1_margin_v = 0.24415``, ``gn2_margin_v = 0.24415``, ``rp_margin_v = 0.23144``, ``rn1_margin_v = 0.2233``, ``rn2_margin_v = 0.2233``, ``booster_margin_v = 0.12522``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1252166 (at least 0) at ss
- ``booster_drivers_rating``, met on the schematic: 0.01810571 (at least 0) at ss
- ``booster_bn_substrate``, met on the schematic: -0.9329505 (at most 0.25) at ss
- ``booster_bnd_substrate``, met on the schematic: -0.982235 (at most 0.25) at ss
- ``booster_x_substrate``, met on the schematic: -1.192309 (at most 0.25) at ss
- ``booster_bnb_substrate``, met on the schematic: -1.289063 (at most 0.25) at ss
- ``booster_reset_substrate``, met on the schematic: -1.331191 (at most 0.25) at ss
- ``booster_vbulk_substrate``, met on the schematic: -1.618635 (at most 0.25) at ss
- ``booster_shortfall``, met on the schematic: 0.07657066 V (at most 0.1) at ss

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6216``, ``trip_fall_v = 2.4951``, ``hysteresis_v = 0.1265``, ``supply_ua = 2.2292``, ``vout_ua = 4.7893``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.62162 V (at least 2.5, at most 2.7) at ss
- ``detector_hysteresis``, met on the schematic: 0.126504 V (at least 0.05, at most 0.15) at ss

power_good (power_good)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``ramp_en_low_peak = 0.037837``, ``ramp_en_high_peak = 0.027559``, ``pgood_ramp_en_low_mv = 37.837``, ``pgood_ramp_en_high_mv = 27.559``, ``trip_rise_v = 2.6217``, ``trip_fall_v = 2.4947``, ``rstb_fall = 2.2663e-05``, ``rstb_off = 2.2664e-05``, ``en_fall = 2.4501e-05``, ``en_off = 2.4501e-05``, ``pgood_rstb_off_ns = 0.8``, ``pgood_en_off_ns = 0.61``, ``pgood_disabled_ns = 0``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, power_good, supervisor and 2 more.

Rows:

- ``power_good_disabled``, met on the schematic: 0 ns (at most 0) at ss

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.9343``, ``ripple = 0.01775``, ``vbulk_mean = 3.1591``, ``ripple_mv = 17.75``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

Rows:

- ``core_vout``, met on the schematic: 2.934346 V (at least 2.75) at ss
- ``core_ripple``, met on the schematic: 17.75014 mV (at most 100) at ss

ceiling (pump_core)
~~~~~~~~~~~~~~~~~~~

Figures: ``held_2v0 = 0.00035995``, ``ceiling_2v0_ua = 359.95``, ``held_2v4 = 0.00034296``, ``ceiling_2v4_ua = 342.96``, ``held_2v8 = 0.00027569``, ``ceiling_2v8_ua = 275.69``, ``bl_top_v = 3.1079``, ``bl_low_v = 2.8448``, ``br_low_v = 1.5578``, ``vbulk_v = 3.1725``, ``i_end = 2.933e-05``, ``stroke_end_ua = 29.33``, ``vbs_v = 0.32766``, ``window_v = 1.287``, ``tg0 = 1.769``, ``tg4 = 1.6639``, ``vtp_vbs0_v = 1.131``, ``vtp_vbs04_v = 1.2361``, ``vtp_stroke_v = 1.2171``, ``bl_low_predicted_v = 2.7749``, ``cl_a = -2.2409e-05``, ``vdd_v = 1.62``, ``cl_pf = 22.409``, ``ceiling_equation_ua = 361.15``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

supervisor (supervisor)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``vdd_valid = 9e-07``, ``release = 1.1665e-06``, ``por_release_us = 0.26652``, ``last_edge = 2.9876e-06``, ``rstb_low = 3.1635e-06``, ``missing_clock_ns = 175.94``, ``first_edge = 4.0151e-06``, ``rstb_back = 4.0196e-06``, ``recovery_ns = 4.495``, ``excursion_v = 0.029465``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_1, supervisor.

Rows:

- ``supervisor_release``, met on the schematic: 0.26652 us (at least 0.1, at most 1) at ss
- ``supervisor_missing_clock``, met on the schematic: 175.942 ns (at least 50, at most 200) at ss
- ``supervisor_recovery``, met on the schematic: 4.495 ns (at most 50) at ss
- ``supervisor_excursion``, met on the schematic: 0.02946459 V (at most 0.25) at ss

clock_driver (clock_driver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6117e-07``, ``out_rise_end = 9.6143e-07``, ``out_fall_start = 9.862e-07``, ``out_fall_end = 9.864e-07``, ``plate_rise_start = 9.619e-07``, ``plate_rise_end = 9.6707e-07``, ``plate_fall_start = 9.8688e-07``, ``plate_fall_end = 9.9064e-07``, ``out_rise_ns = 0.261``, ``out_fall_ns = 0.1995``, ``plate_rise_ns = 5.1663``, ``plate_fall_ns = 3.7574``, ``excursion_v = 0.046814``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.261 ns (at most 1) at ss
- ``clock_driver_out_fall``, met on the schematic: 0.1995 ns (at most 1) at ss
- ``clock_driver_plate_rise``, missed on the schematic: 5.1663 ns (at most 5) at ss
- ``clock_driver_plate_fall``, met on the schematic: 3.7574 ns (at most 5) at ss
- ``clock_driver_excursion``, met on the schematic: 0.04681408 V (at most 0.25) at ss

pump (boapump)
~~~~~~~~~~~~~~

Figures: ``vout = 2.9322``, ``ripple = 0.02253``, ``ripple_mv = 22.53``, ``settled = 3.4682e-06``, ``wake_us = 2.4672``, ``pout_avg = 0.00058643``, ``pin_avg = 0.00080736``, ``efficiency_pct = 72.636``.

Netlists: Schematic of sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, supervisor, power_good, clock_driver and 9 more.

Rows:

- ``pump_vout``, met on the schematic: 2.932154 V (at least 2.75) at ss
- ``pump_wake``, met on the schematic: 2.467242 us (at most 3) at ss
- ``pump_ripple``, met on the schematic: 22.52966 mV (at most 100) at ss

ff_low_supply
-------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.1358``, ``vbulk_shortfall_v = 0.10419``, ``vbulk_stop_v = 3.1791``, ``vbulk_warm_v = 3.1958``, ``bnd_max_v = 4.1589``, ``x_max_v = 4.1922``, ``phase_fall_s = 1.4078e-06``, ``refill_fall_s = 1.4884e-06``, ``precharge_ns = 7.838``, ``refill_ns = 13.425``, ``bnd_stop_v = 1.6111``, ``bn_stop_v = 1.6111``, ``stop_supply_a = -3.0534e-09``, ``stop_vbulk_a = 2.5061e-09``, ``stop_current_na = 3.0534``, ``stop_vbulk_na = 2.5061``, ``bn_substrate_forward_v = -0.97865``, ``bnd_substrate_forward_v = -1.0497``, ``x_substrate_forward_v = -1.3505``, ``bnb_substrate_forward_v = -1.4492``, ``reset_substrate_forward_v = -1.5063``, ``vbulk_substrate_forward_v = -1.6176``, ``pha_max_v = 1.6845``, ``pha_min_v = -0.048219``, ``phab_max_v = 1.7197``, ``phab_min_v = -0.074702``, ``phd_max_v = 1.7125``, ``phd_min_v = -0.095683``, ``da1n_margin_v = 0.20073``, ``da1p_margin_v = 0.16937``, ``da2n_margin_v = 0.20178``, ``da2p_margin_v = 0.18548``, ``db1n_margin_v = 0.20262``, ``db1p_margin_v = 0.17761``, ``db2n_margin_v = 0.1753``, ``db2p_margin_v = 0.15029``, ``dd1n_margin_v = 0.19484``, ``dd1p_margin_v = 0.17035``, ``dd2n_margin_v = 0.15432``, ``dd2p_margin_v = 0.15751``, ``ca_margin_v = 3.3808``, ``cd_margin_v = 1.7998``, ``cbulk_margin_v = 1.8029``, ``drivers_margin_v = 0.15029``, ``mp_margin_v = 1.2287``, ``mpb_margin_v = 1.6992``, ``cb_margin_v = 0.22411``, ``mt_margin_v = 1.2287``, ``ms_margin_v = 1.2287``, ``mgx_margin_v = 1.2287``, ``cx_margin_v = 0.25``, ``mv_margin_v = 1.2997``, ``mw_margin_v = 1.7563``, ``cw_margin_v = 0.24629``, ``md_margin_v = 1.2287``, ``cdly_margin_v = 3.3805``, ``idp_margin_v = 0.24242``, ``idn_margin_v = 0.21053``, ``iep_margin_v = 0.20401``, ``ien_margin_v = 0.19891``, ``cie_margin_v = 3.334``, ``pp_margin_v = 0.14533``, ``pn1_margin_v = 0.21817``, ``pn2_margin_v = 0.21817``, ``pn3_margin_v = 0.21817``, ``ibp_margin_v = 0.20095``, ``ibn_margin_v = 0.20736``, ``cib_margin_v = 3.331``, ``gp_margin_v = 0.23082``, ``gn1_margin_v = 0.2416``, ``gn2_margin_v = 0.2416``, ``rp_margin_v = 0.23734``, ``rn1_margin_v = 0.22411``, ``rn2_margin_v = 0.22411``, ``booster_margin_v = 0.14533``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1453302 (at least 0) at ff_low_supply
- ``booster_drivers_rating``, met on the schematic: 0.1502936 (at least 0) at ff_low_supply
- ``booster_bn_substrate``, met on the schematic: -0.9786527 (at most 0.25) at ff_low_supply
- ``booster_bnd_substrate``, met on the schematic: -1.04966 (at most 0.25) at ff_low_supply
- ``booster_x_substrate``, met on the schematic: -1.350453 (at most 0.25) at ff_low_supply
- ``booster_bnb_substrate``, met on the schematic: -1.449216 (at most 0.25) at ff_low_supply
- ``booster_reset_substrate``, met on the schematic: -1.506339 (at most 0.25) at ff_low_supply
- ``booster_vbulk_substrate``, met on the schematic: -1.617614 (at most 0.25) at ff_low_supply
- ``booster_shortfall``, missed on the schematic: 0.1041901 V (at most 0.1) at ff_low_supply

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6162``, ``trip_fall_v = 2.4974``, ``hysteresis_v = 0.1188``, ``supply_ua = 2.9256``, ``vout_ua = 5.9284``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.616214 V (at least 2.5, at most 2.7) at ff_low_supply
- ``detector_hysteresis``, met on the schematic: 0.118798 V (at least 0.05, at most 0.15) at ff_low_supply

power_good (power_good)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``ramp_en_low_peak = 0.033536``, ``ramp_en_high_peak = 0.088246``, ``pgood_ramp_en_low_mv = 33.536``, ``pgood_ramp_en_high_mv = 88.246``, ``trip_rise_v = 2.6162``, ``trip_fall_v = 2.4972``, ``rstb_fall = 2.2607e-05``, ``rstb_off = 2.2608e-05``, ``en_fall = 2.4501e-05``, ``en_off = 2.4501e-05``, ``pgood_rstb_off_ns = 0.44``, ``pgood_en_off_ns = 0.35``, ``pgood_disabled_ns = 0``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, power_good, supervisor and 2 more.

Rows:

- ``power_good_disabled``, met on the schematic: 0 ns (at most 0) at ff_low_supply

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.8664``, ``ripple = 0.026354``, ``vbulk_mean = 3.1579``, ``ripple_mv = 26.354``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

Rows:

- ``core_vout``, met on the schematic: 2.866429 V (at least 2.75) at ff_low_supply
- ``core_ripple``, met on the schematic: 26.35444 mV (at most 100) at ff_low_supply

ceiling (pump_core)
~~~~~~~~~~~~~~~~~~~

Figures: ``held_2v0 = 0.0004685``, ``ceiling_2v0_ua = 468.5``, ``held_2v4 = 0.00041013``, ``ceiling_2v4_ua = 410.13``, ``held_2v8 = 0.00023382``, ``ceiling_2v8_ua = 233.82``, ``bl_top_v = 3.0767``, ``bl_low_v = 2.805``, ``br_low_v = 1.5468``, ``vbulk_v = 3.1749``, ``i_end = 1.5389e-05``, ``stroke_end_ua = 15.389``, ``vbs_v = 0.36991``, ``window_v = 1.2582``, ``tg0 = 2.0529``, ``tg4 = 1.9498``, ``vtp_vbs0_v = 0.8471``, ``vtp_vbs04_v = 0.95022``, ``vtp_stroke_v = 0.94246``, ``bl_low_predicted_v = 2.4893``, ``cl_a = -1.782e-05``, ``vdd_v = 1.62``, ``cl_pf = 17.82``, ``ceiling_equation_ua = 482.94``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

supervisor (supervisor)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``vdd_valid = 9e-07``, ``release = 9.176e-07``, ``por_release_us = 0.017601``, ``last_edge = 2.9871e-06``, ``rstb_low = 3.1075e-06``, ``missing_clock_ns = 120.42``, ``first_edge = 4.0133e-06``, ``rstb_back = 4.0157e-06``, ``recovery_ns = 2.362``, ``excursion_v = 0.067251``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_1, supervisor.

Rows:

- ``supervisor_release``, missed on the schematic: 0.0176007 us (at least 0.1, at most 1) at ff_low_supply
- ``supervisor_missing_clock``, met on the schematic: 120.424 ns (at least 50, at most 200) at ff_low_supply
- ``supervisor_recovery``, met on the schematic: 2.362 ns (at most 50) at ff_low_supply
- ``supervisor_excursion``, met on the schematic: 0.06725149 V (at most 0.25) at ff_low_supply

clock_driver (clock_driver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6087e-07``, ``out_rise_end = 9.6108e-07``, ``out_fall_start = 9.8593e-07``, ``out_fall_end = 9.8612e-07``, ``plate_rise_start = 9.6134e-07``, ``plate_rise_end = 9.6434e-07``, ``plate_fall_start = 9.8643e-07``, ``plate_fall_end = 9.8944e-07``, ``out_rise_ns = 0.206``, ``out_fall_ns = 0.1892``, ``plate_rise_ns = 2.9966``, ``plate_fall_ns = 3.0112``, ``excursion_v = 0.027762``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.206 ns (at most 1) at ff_low_supply
- ``clock_driver_out_fall``, met on the schematic: 0.1892 ns (at most 1) at ff_low_supply
- ``clock_driver_plate_rise``, met on the schematic: 2.9966 ns (at most 5) at ff_low_supply
- ``clock_driver_plate_fall``, met on the schematic: 3.0112 ns (at most 5) at ff_low_supply
- ``clock_driver_excursion``, met on the schematic: 0.02776248 V (at most 0.25) at ff_low_supply

pump (boapump)
~~~~~~~~~~~~~~

Figures: ``vout = 2.8628``, ``ripple = 0.030215``, ``ripple_mv = 30.215``, ``settled = 2.9387e-06``, ``wake_us = 1.9377``, ``pout_avg = 0.00057257``, ``pin_avg = 0.00082308``, ``efficiency_pct = 69.564``.

Netlists: Schematic of sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, supervisor, power_good, clock_driver and 9 more.

Rows:

- ``pump_vout``, met on the schematic: 2.86284 V (at least 2.75) at ff_low_supply
- ``pump_wake``, met on the schematic: 1.937703 us (at most 3) at ff_low_supply
- ``pump_ripple``, met on the schematic: 30.21455 mV (at most 100) at ff_low_supply

ss_passives_low
---------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.153``, ``vbulk_shortfall_v = 0.086963``, ``vbulk_stop_v = 3.1902``, ``vbulk_warm_v = 3.2015``, ``bnd_max_v = 4.2221``, ``x_max_v = 4.0515``, ``phase_fall_s = 1.4103e-06``, ``refill_fall_s = 1.4926e-06``, ``precharge_ns = 10.262``, ``refill_ns = 17.55``, ``bnd_stop_v = 1.615``, ``bn_stop_v = 1.615``, ``stop_supply_a = -7.3636e-10``, ``stop_vbulk_a = 3.3784e-12``, ``stop_current_na = 0.73636``, ``stop_vbulk_na = 0.0033784``, ``bn_substrate_forward_v = -0.92861``, ``bnd_substrate_forward_v = -0.97474``, ``x_substrate_forward_v = -1.1933``, ``bnb_substrate_forward_v = -1.2901``, ``reset_substrate_forward_v = -1.3312``, ``vbulk_substrate_forward_v = -1.6182``, ``pha_max_v = 1.7027``, ``pha_min_v = -0.066667``, ``phab_max_v = 1.8107``, ``phab_min_v = -0.18526``, ``phd_max_v = 1.8282``, ``phd_min_v = -0.23337``, ``da1n_margin_v = 0.18944``, ``da1p_margin_v = 0.17753``, ``da2n_margin_v = 0.18333``, ``da2p_margin_v = 0.16727``, ``db1n_margin_v = 0.19183``, ``db1p_margin_v = 0.19015``, ``db2n_margin_v = 0.064737``, ``db2p_margin_v = 0.059339``, ``dd1n_margin_v = 0.19309``, ``dd1p_margin_v = 0.17649``, ``dd2n_margin_v = 0.016632``, ``dd2p_margin_v = 0.041825``, ``ca_margin_v = 3.3799``, ``cd_margin_v = 1.7675``, ``cbulk_margin_v = 1.7974``, ``drivers_margin_v = 0.016632``, ``mp_margin_v = 1.1786``, ``mpb_margin_v = 1.5401``, ``cb_margin_v = 0.22312``, ``mt_margin_v = 1.1786``, ``ms_margin_v = 1.1786``, ``mgx_margin_v = 1.1786``, ``cx_margin_v = 0.25``, ``mv_margin_v = 1.2247``, ``mw_margin_v = 1.5812``, ``cw_margin_v = 0.24597``, ``md_margin_v = 1.1786``, ``cdly_margin_v = 3.3801``, ``idp_margin_v = 0.23257``, ``idn_margin_v = 0.22721``, ``iep_margin_v = 0.20496``, ``ien_margin_v = 0.18587``, ``cie_margin_v = 3.335``, ``pp_margin_v = 0.14271``, ``pn1_margin_v = 0.21997``, ``pn2_margin_v = 0.21997``, ``pn3_margin_v = 0.21997``, ``ibp_margin_v = 0.20497``, ``ibn_margin_v = 0.19571``, ``cib_margin_v = 3.335``, ``gp_margin_v = 0.22718``, ``gn1_margin_v = 0.24301``, ``gn2_margin_v = 0.24301``, ``rp_margin_v = 0.22718``, ``rn1_margin_v = 0.22312``, ``rn2_margin_v = 0.22312``, ``booster_margin_v = 0.14271``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1427068 (at least 0) at ss_passives_low
- ``booster_drivers_rating``, met on the schematic: 0.01663228 (at least 0) at ss_passives_low
- ``booster_bn_substrate``, met on the schematic: -0.9286051 (at most 0.25) at ss_passives_low
- ``booster_bnd_substrate``, met on the schematic: -0.9747383 (at most 0.25) at ss_passives_low
- ``booster_x_substrate``, met on the schematic: -1.193336 (at most 0.25) at ss_passives_low
- ``booster_bnb_substrate``, met on the schematic: -1.290116 (at most 0.25) at ss_passives_low
- ``booster_reset_substrate``, met on the schematic: -1.331191 (at most 0.25) at ss_passives_low
- ``booster_vbulk_substrate``, met on the schematic: -1.618173 (at most 0.25) at ss_passives_low
- ``booster_shortfall``, met on the schematic: 0.08696313 V (at most 0.1) at ss_passives_low

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6175``, ``trip_fall_v = 2.5022``, ``hysteresis_v = 0.11536``, ``supply_ua = 2.9385``, ``vout_ua = 6.3884``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.617525 V (at least 2.5, at most 2.7) at ss_passives_low
- ``detector_hysteresis``, met on the schematic: 0.115359 V (at least 0.05, at most 0.15) at ss_passives_low

power_good (power_good)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``ramp_en_low_peak = 0.046458``, ``ramp_en_high_peak = 0.019551``, ``pgood_ramp_en_low_mv = 46.458``, ``pgood_ramp_en_high_mv = 19.551``, ``trip_rise_v = 2.6177``, ``trip_fall_v = 2.5018``, ``rstb_fall = 2.2591e-05``, ``rstb_off = 2.2592e-05``, ``en_fall = 2.4501e-05``, ``en_off = 2.4501e-05``, ``pgood_rstb_off_ns = 0.94``, ``pgood_en_off_ns = 0.56``, ``pgood_disabled_ns = 0``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, power_good, supervisor and 2 more.

Rows:

- ``power_good_disabled``, met on the schematic: 0 ns (at most 0) at ss_passives_low

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.8755``, ``ripple = 0.024886``, ``vbulk_mean = 3.1567``, ``ripple_mv = 24.886``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

Rows:

- ``core_vout``, met on the schematic: 2.875478 V (at least 2.75) at ss_passives_low
- ``core_ripple``, met on the schematic: 24.88595 mV (at most 100) at ss_passives_low

ceiling (pump_core)
~~~~~~~~~~~~~~~~~~~

Figures: ``held_2v0 = 0.00030111``, ``ceiling_2v0_ua = 301.11``, ``held_2v4 = 0.00028708``, ``ceiling_2v4_ua = 287.08``, ``held_2v8 = 0.00023332``, ``ceiling_2v8_ua = 233.32``, ``bl_top_v = 3.1185``, ``bl_low_v = 2.8379``, ``br_low_v = 1.5784``, ``vbulk_v = 3.1743``, ``i_end = 1.6562e-05``, ``stroke_end_ua = 16.562``, ``vbs_v = 0.33639``, ``window_v = 1.2596``, ``tg0 = 1.769``, ``tg4 = 1.6639``, ``vtp_vbs0_v = 1.131``, ``vtp_vbs04_v = 1.2361``, ``vtp_stroke_v = 1.2194``, ``bl_low_predicted_v = 2.7978``, ``cl_a = -1.782e-05``, ``vdd_v = 1.62``, ``cl_pf = 17.82``, ``ceiling_equation_ua = 285.55``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

supervisor (supervisor)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``vdd_valid = 9e-07``, ``release = 8.5067e-07``, ``por_release_us = -0.049334``, ``last_edge = 2.9876e-06``, ``rstb_low = 3.0912e-06``, ``missing_clock_ns = 103.68``, ``first_edge = 4.0151e-06``, ``rstb_back = 4.0191e-06``, ``recovery_ns = 4.076``, ``excursion_v = 0.024316``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_1, supervisor.

Rows:

- ``supervisor_release``, missed on the schematic: -0.0493343 us (at least 0.1, at most 1) at ss_passives_low
- ``supervisor_missing_clock``, met on the schematic: 103.681 ns (at least 50, at most 200) at ss_passives_low
- ``supervisor_recovery``, met on the schematic: 4.076 ns (at most 50) at ss_passives_low
- ``supervisor_excursion``, met on the schematic: 0.02431555 V (at most 0.25) at ss_passives_low

clock_driver (clock_driver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6117e-07``, ``out_rise_end = 9.6143e-07``, ``out_fall_start = 9.862e-07``, ``out_fall_end = 9.864e-07``, ``plate_rise_start = 9.6181e-07``, ``plate_rise_end = 9.6594e-07``, ``plate_fall_start = 9.868e-07``, ``plate_fall_end = 9.8981e-07``, ``out_rise_ns = 0.261``, ``out_fall_ns = 0.1995``, ``plate_rise_ns = 4.1316``, ``plate_fall_ns = 3.0051``, ``excursion_v = 0.046814``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.261 ns (at most 1) at ss_passives_low
- ``clock_driver_out_fall``, met on the schematic: 0.1995 ns (at most 1) at ss_passives_low
- ``clock_driver_plate_rise``, met on the schematic: 4.1316 ns (at most 5) at ss_passives_low
- ``clock_driver_plate_fall``, met on the schematic: 3.0051 ns (at most 5) at ss_passives_low
- ``clock_driver_excursion``, met on the schematic: 0.04681408 V (at most 0.25) at ss_passives_low

pump (boapump)
~~~~~~~~~~~~~~

Figures: ``vout = 2.8682``, ``ripple = 0.031276``, ``ripple_mv = 31.276``, ``settled = 3.818e-06``, ``wake_us = 2.817``, ``pout_avg = 0.00057364``, ``pin_avg = 0.00081196``, ``efficiency_pct = 70.649``.

Netlists: Schematic of sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, supervisor, power_good, clock_driver and 9 more.

Rows:

- ``pump_vout``, met on the schematic: 2.868209 V (at least 2.75) at ss_passives_low
- ``pump_wake``, met on the schematic: 2.817014 us (at most 3) at ss_passives_low
- ``pump_ripple``, met on the schematic: 31.27599 mV (at most 100) at ss_passives_low

ff_passives_high
----------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.8608``, ``vbulk_shortfall_v = 0.099224``, ``vbulk_stop_v = 3.9045``, ``vbulk_warm_v = 3.9182``, ``bnd_max_v = 5.2192``, ``x_max_v = 5.1429``, ``phase_fall_s = 1.4077e-06``, ``refill_fall_s = 1.4927e-06``, ``precharge_ns = 7.682``, ``refill_ns = 17.658``, ``bnd_stop_v = 1.9738``, ``bn_stop_v = 1.9738``, ``stop_supply_a = -2.2212e-09``, ``stop_vbulk_a = 7.4373e-10``, ``stop_current_na = 2.2212``, ``stop_vbulk_na = 0.74373``, ``bn_substrate_forward_v = -1.1563``, ``bnd_substrate_forward_v = -1.2619``, ``x_substrate_forward_v = -1.654``, ``bnb_substrate_forward_v = -1.7635``, ``reset_substrate_forward_v = -1.8209``, ``vbulk_substrate_forward_v = -1.9773``, ``pha_max_v = 2.0458``, ``pha_min_v = -0.044017``, ``phab_max_v = 2.0673``, ``phab_min_v = -0.050688``, ``phd_max_v = 2.0735``, ``phd_min_v = -0.069716``, ``da1n_margin_v = 0.19999``, ``da1p_margin_v = 0.16271``, ``da2n_margin_v = 0.20598``, ``da2p_margin_v = 0.18423``, ``db1n_margin_v = 0.20454``, ``db1p_margin_v = 0.18179``, ``db2n_margin_v = 0.19931``, ``db2p_margin_v = 0.16268``, ``dd1n_margin_v = 0.19513``, ``dd1p_margin_v = 0.16213``, ``dd2n_margin_v = 0.18028``, ``dd2p_margin_v = 0.15646``, ``ca_margin_v = 3.0214``, ``cd_margin_v = 1.0788``, ``cbulk_margin_v = 1.0804``, ``drivers_margin_v = 0.15646``, ``mp_margin_v = 1.4063``, ``mpb_margin_v = 1.5619``, ``cb_margin_v = 0.22303``, ``mt_margin_v = 0.28083``, ``ms_margin_v = 0.28083``, ``mgx_margin_v = 0.35713``, ``cx_margin_v = 0.25``, ``mv_margin_v = 0.28083``, ``mw_margin_v = 1.8637``, ``cw_margin_v = 0.24815``, ``md_margin_v = 0.28083``, ``cdly_margin_v = 3.0356``, ``idp_margin_v = 0.24209``, ``idn_margin_v = 0.19108``, ``iep_margin_v = 0.20756``, ``ien_margin_v = 0.20332``, ``cie_margin_v = 2.9776``, ``pp_margin_v = 0.1158``, ``pn1_margin_v = 0.21003``, ``pn2_margin_v = 0.21003``, ``pn3_margin_v = 0.21003``, ``ibp_margin_v = 0.21022``, ``ibn_margin_v = 0.21597``, ``cib_margin_v = 2.9802``, ``gp_margin_v = 0.23201``, ``gn1_margin_v = 0.2415``, ``gn2_margin_v = 0.2415``, ``rp_margin_v = 0.24183``, ``rn1_margin_v = 0.22303``, ``rn2_margin_v = 0.22303``, ``booster_margin_v = 0.1158``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1157965 (at least 0) at ff_passives_high
- ``booster_drivers_rating``, met on the schematic: 0.1564573 (at least 0) at ff_passives_high
- ``booster_bn_substrate``, met on the schematic: -1.156307 (at most 0.25) at ff_passives_high
- ``booster_bnd_substrate``, met on the schematic: -1.261856 (at most 0.25) at ff_passives_high
- ``booster_x_substrate``, met on the schematic: -1.654006 (at most 0.25) at ff_passives_high
- ``booster_bnb_substrate``, met on the schematic: -1.763505 (at most 0.25) at ff_passives_high
- ``booster_reset_substrate``, met on the schematic: -1.820926 (at most 0.25) at ff_passives_high
- ``booster_vbulk_substrate``, met on the schematic: -1.977338 (at most 0.25) at ff_passives_high
- ``booster_shortfall``, met on the schematic: 0.09922391 V (at most 0.1) at ff_passives_high

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6202``, ``trip_fall_v = 2.4922``, ``hysteresis_v = 0.12801``, ``supply_ua = 3.03``, ``vout_ua = 4.4437``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.620172 V (at least 2.5, at most 2.7) at ff_passives_high
- ``detector_hysteresis``, met on the schematic: 0.128015 V (at least 0.05, at most 0.15) at ff_passives_high

power_good (power_good)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.98``, ``ramp_en_low_peak = 0.027448``, ``ramp_en_high_peak = 0.097315``, ``pgood_ramp_en_low_mv = 27.448``, ``pgood_ramp_en_high_mv = 97.315``, ``trip_rise_v = 2.6202``, ``trip_fall_v = 2.4915``, ``rstb_fall = 2.2683e-05``, ``rstb_off = 2.2683e-05``, ``en_fall = 2.4501e-05``, ``en_off = 2.4501e-05``, ``pgood_rstb_off_ns = 0.4``, ``pgood_en_off_ns = 0.31``, ``pgood_disabled_ns = 0``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, power_good, supervisor and 2 more.

Rows:

- ``power_good_disabled``, met on the schematic: 0 ns (at most 0) at ff_passives_high

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 3.6505``, ``ripple = 0.021684``, ``vbulk_mean = 3.8676``, ``ripple_mv = 21.684``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

Rows:

- ``core_vout``, met on the schematic: 3.650466 V (at least 2.75) at ff_passives_high
- ``core_ripple``, met on the schematic: 21.68418 mV (at most 100) at ff_passives_high

ceiling (pump_core)
~~~~~~~~~~~~~~~~~~~

Figures: ``held_2v0 = 0.00084552``, ``ceiling_2v0_ua = 845.52``, ``held_2v4 = 0.00080488``, ``ceiling_2v4_ua = 804.88``, ``held_2v8 = 0.00070058``, ``ceiling_2v8_ua = 700.58``, ``bl_top_v = 3.5655``, ``bl_low_v = 2.848``, ``br_low_v = 1.6609``, ``vbulk_v = 3.8694``, ``i_end = 6.8521e-05``, ``stroke_end_ua = 68.521``, ``vbs_v = 1.0214``, ``window_v = 1.1871``, ``tg0 = 2.0529``, ``tg4 = 1.9498``, ``vtp_vbs0_v = 0.8471``, ``vtp_vbs04_v = 0.95022``, ``vtp_stroke_v = 1.1104``, ``bl_low_predicted_v = 2.7713``, ``cl_a = -2.2409e-05``, ``vdd_v = 1.98``, ``cl_pf = 22.409``, ``ceiling_equation_ua = 779.48``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1, flying_caps.

supervisor (supervisor)
~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.98``, ``vdd_valid = 9e-07``, ``release = 1.2211e-06``, ``por_release_us = 0.32107``, ``last_edge = 2.9868e-06``, ``rstb_low = 3.1832e-06``, ``missing_clock_ns = 196.47``, ``first_edge = 4.0128e-06``, ``rstb_back = 4.0146e-06``, ``recovery_ns = 1.833``, ``excursion_v = 0.080899``.

Netlists: Schematic of sky130_fd_sc_hd__and2_2, sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_1, supervisor.

Rows:

- ``supervisor_release``, met on the schematic: 0.321068 us (at least 0.1, at most 1) at ff_passives_high
- ``supervisor_missing_clock``, met on the schematic: 196.47 ns (at least 50, at most 200) at ff_passives_high
- ``supervisor_recovery``, met on the schematic: 1.833 ns (at most 50) at ff_passives_high
- ``supervisor_excursion``, met on the schematic: 0.08089883 V (at most 0.25) at ff_passives_high

clock_driver (clock_driver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vdd_level = 1.98``, ``out_rise_start = 9.6075e-07``, ``out_rise_end = 9.6092e-07``, ``out_fall_start = 9.8583e-07``, ``out_fall_end = 9.8599e-07``, ``plate_rise_start = 9.6117e-07``, ``plate_rise_end = 9.6417e-07``, ``plate_fall_start = 9.8631e-07``, ``plate_fall_end = 9.8954e-07``, ``out_rise_ns = 0.1719``, ``out_fall_ns = 0.1573``, ``plate_rise_ns = 3.0033``, ``plate_fall_ns = 3.2374``, ``excursion_v = 0.025519``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.1719 ns (at most 1) at ff_passives_high
- ``clock_driver_out_fall``, met on the schematic: 0.1573 ns (at most 1) at ff_passives_high
- ``clock_driver_plate_rise``, met on the schematic: 3.0033 ns (at most 5) at ff_passives_high
- ``clock_driver_plate_fall``, met on the schematic: 3.2374 ns (at most 5) at ff_passives_high
- ``clock_driver_excursion``, met on the schematic: 0.025519 V (at most 0.25) at ff_passives_high

pump (boapump)
~~~~~~~~~~~~~~

Figures: ``vout = 3.648``, ``ripple = 0.025463``, ``ripple_mv = 25.463``, ``settled = 2.8145e-06``, ``wake_us = 1.8135``, ``pout_avg = 0.0007296``, ``pin_avg = 0.0010568``, ``efficiency_pct = 69.036``.

Netlists: Schematic of sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_2, supervisor, power_good, clock_driver and 9 more.

Rows:

- ``pump_vout``, met on the schematic: 3.647982 V (at least 2.75) at ff_passives_high
- ``pump_wake``, met on the schematic: 1.813547 us (at most 3) at ff_passives_high
- ``pump_ripple``, met on the schematic: 25.46262 mV (at most 100) at ff_passives_high
