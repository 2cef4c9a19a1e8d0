Corner crossings
================

This record was written by ``make crossings`` on 2026-12-25, on the netlists that each run names
below, where a listed cell ran from its schematic and the drawn core from its extracted layout. It
ran each block's shortest bench once at each crossing corner of benches/blocks.toml with ``signoff
sim benches/blocks.toml BENCH --corner CORNER``, one ngspice thread a run and two runs at a time.
The figures and the row verdicts below are copied from what ``signoff sim`` printed.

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
bulk_booster  booster       9 met            9 met            9 met            8 met, 1 missed
power_good    detector      2 met            2 met            2 met            2 met
pump_core     core          2 met            2 met            2 met            2 met
supervisor    supervisor    4 met            3 met, 1 missed  3 met, 1 missed  4 met
clock_driver  clock_driver  3 met, 2 missed  5 met            4 met, 1 missed  5 met
============  ============  ===============  ===============  ===============  ================

ss
--

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.1656``, ``vbulk_shortfall_v = 0.074396``, ``vbulk_stop_v = 3.1984``, ``vbulk_warm_v = 3.2077``, ``bnd_max_v = 4.3322``, ``x_max_v = 4.0943``, ``phase_fall_s = 1.4134e-06``, ``refill_fall_s = 1.5009e-06``, ``precharge_ns = 13.411``, ``refill_ns = 25.932``, ``bnd_stop_v = 1.6163``, ``bn_stop_v = 1.6163``, ``stop_supply_a = -7.3641e-10``, ``stop_vbulk_a = 3.3835e-12``, ``stop_current_na = 0.73641``, ``stop_vbulk_na = 0.0033835``, ``bn_substrate_forward_v = -0.69574``, ``bnd_substrate_forward_v = -0.76199``, ``x_substrate_forward_v = -1.193``, ``bnb_substrate_forward_v = -1.2897``, ``reset_substrate_forward_v = -1.3312``, ``vbulk_substrate_forward_v = -1.6188``, ``pha_max_v = 1.6434``, ``pha_min_v = -0.013029``, ``phab_max_v = 1.6685``, ``phab_min_v = -0.040395``, ``phd_max_v = 1.7344``, ``phd_min_v = -0.017343``, ``da1n_margin_v = 0.2303``, ``da1p_margin_v = 0.20465``, ``da2n_margin_v = 0.23697``, ``da2p_margin_v = 0.2266``, ``db1n_margin_v = 0.2347``, ``db1p_margin_v = 0.20722``, ``db2n_margin_v = 0.2096``, ``db2p_margin_v = 0.20152``, ``dd1n_margin_v = 0.23007``, ``dd1p_margin_v = 0.20153``, ``dd2n_margin_v = 0.23266``, ``dd2p_margin_v = 0.13564``, ``ca_margin_v = 3.3797``, ``cd_margin_v = 1.7903``, ``cbulk_margin_v = 1.7913``, ``drivers_margin_v = 0.13564``, ``mp_margin_v = 0.94574``, ``mpb_margin_v = 1.5397``, ``cb_margin_v = 0.2165``, ``mt_margin_v = 0.94574``, ``ms_margin_v = 0.94574``, ``mgx_margin_v = 0.94574``, ``cx_margin_v = 0.25``, ``mv_margin_v = 1.012``, ``mw_margin_v = 1.5812``, ``cw_margin_v = 0.24034``, ``md_margin_v = 0.94574``, ``cdly_margin_v = 3.3876``, ``idp_margin_v = 0.23705``, ``idn_margin_v = 0.21923``, ``iep_margin_v = 0.21458``, ``ien_margin_v = 0.20095``, ``cie_margin_v = 3.3446``, ``pp_margin_v = 0.088276``, ``pn1_margin_v = 0.17666``, ``pn2_margin_v = 0.17666``, ``pn3_margin_v = 0.17666``, ``ibp_margin_v = 0.20863``, ``ibn_margin_v = 0.20693``, ``cib_margin_v = 3.3386``, ``gp_margin_v = 0.22409``, ``gn1_margin_v = 0.24306``, ``gn2_margin_v = 0.24306``, ``rp_margin_v = 0.23211``, ``rn1_margin_v = 0.2165``, ``rn2_margin_v = 0.2165``, ``booster_margin_v = 0.088276``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.08827553 (at least 0) at ss
- ``booster_drivers_rating``, met on the schematic: 0.1356435 (at least 0) at ss
- ``booster_bn_substrate``, met on the schematic: -0.6957382 (at most 0.25) at ss
- ``booster_bnd_substrate``, met on the schematic: -0.7619915 (at most 0.25) at ss
- ``booster_x_substrate``, met on the schematic: -1.19295 (at most 0.25) at ss
- ``booster_bnb_substrate``, met on the schematic: -1.289728 (at most 0.25) at ss
- ``booster_reset_substrate``, met on the schematic: -1.331192 (at most 0.25) at ss
- ``booster_vbulk_substrate``, met on the schematic: -1.618753 (at most 0.25) at ss
- ``booster_shortfall``, met on the schematic: 0.07439597 V (at most 0.1) at ss

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6146``, ``trip_fall_v = 2.4957``, ``hysteresis_v = 0.11883``, ``supply_ua = 2.4116``, ``vout_ua = 4.7902``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.61456 V (at least 2.5, at most 2.7) at ss
- ``detector_hysteresis``, met on the schematic: 0.118832 V (at least 0.05, at most 0.15) at ss

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.945``, ``ripple = 0.015193``, ``vbulk_mean = 3.1592``, ``ripple_mv = 15.193``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1.

Rows:

- ``core_vout``, met on the schematic: 2.944974 V (at least 2.75) at ss
- ``core_ripple``, met on the schematic: 15.19288 mV (at most 100) at ss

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

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6116e-07``, ``out_rise_end = 9.6137e-07``, ``out_fall_start = 9.862e-07``, ``out_fall_end = 9.8636e-07``, ``plate_rise_start = 9.621e-07``, ``plate_rise_end = 9.6984e-07``, ``plate_fall_start = 9.8705e-07``, ``plate_fall_end = 9.9269e-07``, ``out_rise_ns = 0.2079``, ``out_fall_ns = 0.1639``, ``plate_rise_ns = 7.7387``, ``plate_fall_ns = 5.6433``, ``excursion_v = 0.048075``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.2079 ns (at most 1) at ss
- ``clock_driver_out_fall``, met on the schematic: 0.1639 ns (at most 1) at ss
- ``clock_driver_plate_rise``, missed on the schematic: 7.7387 ns (at most 5) at ss
- ``clock_driver_plate_fall``, missed on the schematic: 5.6433 ns (at most 5) at ss
- ``clock_driver_excursion``, met on the schematic: 0.04807515 V (at most 0.25) at ss

ff_low_supply
-------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.1466``, ``vbulk_shortfall_v = 0.093446``, ``vbulk_stop_v = 3.1845``, ``vbulk_warm_v = 3.1983``, ``bnd_max_v = 4.1614``, ``x_max_v = 4.2321``, ``phase_fall_s = 1.4078e-06``, ``refill_fall_s = 1.4884e-06``, ``precharge_ns = 7.809``, ``refill_ns = 13.399``, ``bnd_stop_v = 1.6135``, ``bn_stop_v = 1.6135``, ``stop_supply_a = -2.0895e-09``, ``stop_vbulk_a = 2.4868e-09``, ``stop_current_na = 2.0895``, ``stop_vbulk_na = 2.4868``, ``bn_substrate_forward_v = -0.69984``, ``bnd_substrate_forward_v = -0.79595``, ``x_substrate_forward_v = -1.3505``, ``bnb_substrate_forward_v = -1.4493``, ``reset_substrate_forward_v = -1.5063``, ``vbulk_substrate_forward_v = -1.6179``, ``pha_max_v = 1.6392``, ``pha_min_v = -0.006549``, ``phab_max_v = 1.6554``, ``phab_min_v = -0.0055202``, ``phd_max_v = 1.675``, ``phd_min_v = -0.015661``, ``da1n_margin_v = 0.23974``, ``da1p_margin_v = 0.21468``, ``da2n_margin_v = 0.24345``, ``da2p_margin_v = 0.23081``, ``db1n_margin_v = 0.24185``, ``db1p_margin_v = 0.2249``, ``db2n_margin_v = 0.24448``, ``db2p_margin_v = 0.21456``, ``dd1n_margin_v = 0.23905``, ``dd1p_margin_v = 0.21241``, ``dd2n_margin_v = 0.23434``, ``dd2p_margin_v = 0.19502``, ``ca_margin_v = 3.3821``, ``cd_margin_v = 1.7978``, ``cbulk_margin_v = 1.8004``, ``drivers_margin_v = 0.19502``, ``mp_margin_v = 0.94984``, ``mpb_margin_v = 1.6993``, ``cb_margin_v = 0.22368``, ``mt_margin_v = 0.94984``, ``ms_margin_v = 0.94984``, ``mgx_margin_v = 0.94984``, ``cx_margin_v = 0.25``, ``mv_margin_v = 1.046``, ``mw_margin_v = 1.7563``, ``cw_margin_v = 0.24589``, ``md_margin_v = 0.94984``, ``cdly_margin_v = 3.3804``, ``idp_margin_v = 0.24124``, ``idn_margin_v = 0.20048``, ``iep_margin_v = 0.20401``, ``ien_margin_v = 0.19824``, ``cie_margin_v = 3.334``, ``pp_margin_v = 0.10086``, ``pn1_margin_v = 0.16377``, ``pn2_margin_v = 0.16377``, ``pn3_margin_v = 0.16377``, ``ibp_margin_v = 0.19999``, ``ibn_margin_v = 0.20519``, ``cib_margin_v = 3.33``, ``gp_margin_v = 0.22845``, ``gn1_margin_v = 0.24159``, ``gn2_margin_v = 0.24159``, ``rp_margin_v = 0.2379``, ``rn1_margin_v = 0.22368``, ``rn2_margin_v = 0.22368``, ``booster_margin_v = 0.10086``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1008559 (at least 0) at ff_low_supply
- ``booster_drivers_rating``, met on the schematic: 0.1950233 (at least 0) at ff_low_supply
- ``booster_bn_substrate``, met on the schematic: -0.6998354 (at most 0.25) at ff_low_supply
- ``booster_bnd_substrate``, met on the schematic: -0.7959507 (at most 0.25) at ff_low_supply
- ``booster_x_substrate``, met on the schematic: -1.350493 (at most 0.25) at ff_low_supply
- ``booster_bnb_substrate``, met on the schematic: -1.449254 (at most 0.25) at ff_low_supply
- ``booster_reset_substrate``, met on the schematic: -1.506336 (at most 0.25) at ff_low_supply
- ``booster_vbulk_substrate``, met on the schematic: -1.617856 (at most 0.25) at ff_low_supply
- ``booster_shortfall``, met on the schematic: 0.09344605 V (at most 0.1) at ff_low_supply

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6138``, ``trip_fall_v = 2.4986``, ``hysteresis_v = 0.11521``, ``supply_ua = 3.1362``, ``vout_ua = 5.9287``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.613827 V (at least 2.5, at most 2.7) at ff_low_supply
- ``detector_hysteresis``, met on the schematic: 0.115206 V (at least 0.05, at most 0.15) at ff_low_supply

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.8996``, ``ripple = 0.024137``, ``vbulk_mean = 3.1564``, ``ripple_mv = 24.137``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1.

Rows:

- ``core_vout``, met on the schematic: 2.899645 V (at least 2.75) at ff_low_supply
- ``core_ripple``, met on the schematic: 24.13678 mV (at most 100) at ff_low_supply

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

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6087e-07``, ``out_rise_end = 9.6103e-07``, ``out_fall_start = 9.8592e-07``, ``out_fall_end = 9.8608e-07``, ``plate_rise_start = 9.6143e-07``, ``plate_rise_end = 9.6592e-07``, ``plate_fall_start = 9.8655e-07``, ``plate_fall_end = 9.9106e-07``, ``out_rise_ns = 0.1649``, ``out_fall_ns = 0.1524``, ``plate_rise_ns = 4.4857``, ``plate_fall_ns = 4.5109``, ``excursion_v = 0.03042``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.1649 ns (at most 1) at ff_low_supply
- ``clock_driver_out_fall``, met on the schematic: 0.1524 ns (at most 1) at ff_low_supply
- ``clock_driver_plate_rise``, met on the schematic: 4.4857 ns (at most 5) at ff_low_supply
- ``clock_driver_plate_fall``, met on the schematic: 4.5109 ns (at most 5) at ff_low_supply
- ``clock_driver_excursion``, met on the schematic: 0.03041994 V (at most 0.25) at ff_low_supply

ss_passives_low
---------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.1565``, ``vbulk_shortfall_v = 0.083529``, ``vbulk_stop_v = 3.1916``, ``vbulk_warm_v = 3.2019``, ``bnd_max_v = 4.2234``, ``x_max_v = 4.0778``, ``phase_fall_s = 1.4102e-06``, ``refill_fall_s = 1.4925e-06``, ``precharge_ns = 10.22``, ``refill_ns = 17.537``, ``bnd_stop_v = 1.6153``, ``bn_stop_v = 1.6153``, ``stop_supply_a = -7.3771e-10``, ``stop_vbulk_a = 3.3796e-12``, ``stop_current_na = 0.73771``, ``stop_vbulk_na = 0.0033796``, ``bn_substrate_forward_v = -0.68207``, ``bnd_substrate_forward_v = -0.74688``, ``x_substrate_forward_v = -1.1934``, ``bnb_substrate_forward_v = -1.2902``, ``reset_substrate_forward_v = -1.3312``, ``vbulk_substrate_forward_v = -1.6185``, ``pha_max_v = 1.6439``, ``pha_min_v = -0.012252``, ``phab_max_v = 1.669``, ``phab_min_v = -0.040327``, ``phd_max_v = 1.7359``, ``phd_min_v = -0.017371``, ``da1n_margin_v = 0.23078``, ``da1p_margin_v = 0.20458``, ``da2n_margin_v = 0.23775``, ``da2p_margin_v = 0.22614``, ``db1n_margin_v = 0.23465``, ``db1p_margin_v = 0.20794``, ``db2n_margin_v = 0.20967``, ``db2p_margin_v = 0.20104``, ``dd1n_margin_v = 0.23008``, ``dd1p_margin_v = 0.20155``, ``dd2n_margin_v = 0.23263``, ``dd2p_margin_v = 0.13414``, ``ca_margin_v = 3.3799``, ``cd_margin_v = 1.7957``, ``cbulk_margin_v = 1.797``, ``drivers_margin_v = 0.13414``, ``mp_margin_v = 0.93207``, ``mpb_margin_v = 1.5402``, ``cb_margin_v = 0.21558``, ``mt_margin_v = 0.93207``, ``ms_margin_v = 0.93207``, ``mgx_margin_v = 0.93207``, ``cx_margin_v = 0.25``, ``mv_margin_v = 0.99688``, ``mw_margin_v = 1.5812``, ``cw_margin_v = 0.24396``, ``md_margin_v = 0.93207``, ``cdly_margin_v = 3.38``, ``idp_margin_v = 0.23223``, ``idn_margin_v = 0.21972``, ``iep_margin_v = 0.20496``, ``ien_margin_v = 0.18587``, ``cie_margin_v = 3.335``, ``pp_margin_v = 0.10525``, ``pn1_margin_v = 0.1845``, ``pn2_margin_v = 0.1845``, ``pn3_margin_v = 0.1845``, ``ibp_margin_v = 0.19807``, ``ibn_margin_v = 0.19476``, ``cib_margin_v = 3.3281``, ``gp_margin_v = 0.2248``, ``gn1_margin_v = 0.243``, ``gn2_margin_v = 0.243``, ``rp_margin_v = 0.2291``, ``rn1_margin_v = 0.21558``, ``rn2_margin_v = 0.21558``, ``booster_margin_v = 0.10525``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.1052507 (at least 0) at ss_passives_low
- ``booster_drivers_rating``, met on the schematic: 0.134143 (at least 0) at ss_passives_low
- ``booster_bn_substrate``, met on the schematic: -0.6820675 (at most 0.25) at ss_passives_low
- ``booster_bnd_substrate``, met on the schematic: -0.746884 (at most 0.25) at ss_passives_low
- ``booster_x_substrate``, met on the schematic: -1.193431 (at most 0.25) at ss_passives_low
- ``booster_bnb_substrate``, met on the schematic: -1.29021 (at most 0.25) at ss_passives_low
- ``booster_reset_substrate``, met on the schematic: -1.331198 (at most 0.25) at ss_passives_low
- ``booster_vbulk_substrate``, met on the schematic: -1.618502 (at most 0.25) at ss_passives_low
- ``booster_shortfall``, met on the schematic: 0.08352902 V (at most 0.1) at ss_passives_low

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6122``, ``trip_fall_v = 2.5028``, ``hysteresis_v = 0.10948``, ``supply_ua = 3.1805``, ``vout_ua = 6.3891``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.612248 V (at least 2.5, at most 2.7) at ss_passives_low
- ``detector_hysteresis``, met on the schematic: 0.109475 V (at least 0.05, at most 0.15) at ss_passives_low

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 2.8644``, ``ripple = 0.020997``, ``vbulk_mean = 3.1567``, ``ripple_mv = 20.997``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1.

Rows:

- ``core_vout``, met on the schematic: 2.864442 V (at least 2.75) at ss_passives_low
- ``core_ripple``, met on the schematic: 20.99709 mV (at most 100) at ss_passives_low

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

Figures: ``vdd_level = 1.62``, ``out_rise_start = 9.6116e-07``, ``out_rise_end = 9.6137e-07``, ``out_fall_start = 9.862e-07``, ``out_fall_end = 9.8636e-07``, ``plate_rise_start = 9.6196e-07``, ``plate_rise_end = 9.6815e-07``, ``plate_fall_start = 9.8693e-07``, ``plate_fall_end = 9.9144e-07``, ``out_rise_ns = 0.2079``, ``out_fall_ns = 0.1639``, ``plate_rise_ns = 6.1871``, ``plate_fall_ns = 4.512``, ``excursion_v = 0.048076``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.2079 ns (at most 1) at ss_passives_low
- ``clock_driver_out_fall``, met on the schematic: 0.1639 ns (at most 1) at ss_passives_low
- ``clock_driver_plate_rise``, missed on the schematic: 6.1871 ns (at most 5) at ss_passives_low
- ``clock_driver_plate_fall``, met on the schematic: 4.512 ns (at most 5) at ss_passives_low
- ``clock_driver_excursion``, met on the schematic: 0.04807588 V (at most 0.25) at ss_passives_low

ff_passives_high
----------------

booster (bulk_booster)
~~~~~~~~~~~~~~~~~~~~~~

Figures: ``vbulk_boost_v = 3.865``, ``vbulk_shortfall_v = 0.094979``, ``vbulk_stop_v = 3.9063``, ``vbulk_warm_v = 3.9188``, ``bnd_max_v = 5.22``, ``x_max_v = 5.1768``, ``phase_fall_s = 1.4077e-06``, ``refill_fall_s = 1.4926e-06``, ``precharge_ns = 7.658``, ``refill_ns = 17.64``, ``bnd_stop_v = 1.9744``, ``bn_stop_v = 1.9744``, ``stop_supply_a = -1.7052e-09``, ``stop_vbulk_a = 7.425e-10``, ``stop_current_na = 1.7052``, ``stop_vbulk_na = 0.7425``, ``bn_substrate_forward_v = -0.85973``, ``bnd_substrate_forward_v = -0.9852``, ``x_substrate_forward_v = -1.6541``, ``bnb_substrate_forward_v = -1.7636``, ``reset_substrate_forward_v = -1.8209``, ``vbulk_substrate_forward_v = -1.9775``, ``pha_max_v = 1.9984``, ``pha_min_v = -0.0049702``, ``phab_max_v = 2.0164``, ``phab_min_v = -0.0072883``, ``phd_max_v = 2.0277``, ``phd_min_v = -0.0094536``, ``da1n_margin_v = -0.02884``, ``da1p_margin_v = -0.021317``, ``da2n_margin_v = -0.02884``, ``da2p_margin_v = -0.027977``, ``db1n_margin_v = -0.020241``, ``db1p_margin_v = -0.019777``, ``db2n_margin_v = -0.036357``, ``db2p_margin_v = -0.018352``, ``dd1n_margin_v = -0.032331``, ``dd1p_margin_v = -0.025678``, ``dd2n_margin_v = -0.04771``, ``dd2p_margin_v = -0.031415``, ``ca_margin_v = 3.0204``, ``cd_margin_v = 1.0784``, ``cbulk_margin_v = 1.0798``, ``drivers_margin_v = -0.04771``, ``mp_margin_v = 1.1097``, ``mpb_margin_v = 1.562``, ``cb_margin_v = 0.22092``, ``mt_margin_v = 0.27997``, ``ms_margin_v = 0.27997``, ``mgx_margin_v = 0.32318``, ``cx_margin_v = 0.25``, ``mv_margin_v = 0.27997``, ``mw_margin_v = 1.8634``, ``cw_margin_v = 0.24787``, ``md_margin_v = 0.27997``, ``cdly_margin_v = 3.0356``, ``idp_margin_v = 0.24046``, ``idn_margin_v = 0.17621``, ``iep_margin_v = 0.20756``, ``ien_margin_v = 0.20332``, ``cie_margin_v = 2.9776``, ``pp_margin_v = 0.07059``, ``pn1_margin_v = 0.12408``, ``pn2_margin_v = 0.12408``, ``pn3_margin_v = 0.12408``, ``ibp_margin_v = 0.20705``, ``ibn_margin_v = 0.2116``, ``cib_margin_v = 2.977``, ``gp_margin_v = 0.22976``, ``gn1_margin_v = 0.24019``, ``gn2_margin_v = 0.24019``, ``rp_margin_v = 0.2421``, ``rn1_margin_v = 0.22092``, ``rn2_margin_v = 0.22092``, ``booster_margin_v = 0.07059``.

Netlists: Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, clock_driver, bulk_booster.

Rows:

- ``booster_rating``, met on the schematic: 0.07058978 (at least 0) at ff_passives_high
- ``booster_drivers_rating``, missed on the schematic: -0.04770957 (at least 0) at ff_passives_high
- ``booster_bn_substrate``, met on the schematic: -0.859726 (at most 0.25) at ff_passives_high
- ``booster_bnd_substrate``, met on the schematic: -0.9851972 (at most 0.25) at ff_passives_high
- ``booster_x_substrate``, met on the schematic: -1.654058 (at most 0.25) at ff_passives_high
- ``booster_bnb_substrate``, met on the schematic: -1.763558 (at most 0.25) at ff_passives_high
- ``booster_reset_substrate``, met on the schematic: -1.820921 (at most 0.25) at ff_passives_high
- ``booster_vbulk_substrate``, met on the schematic: -1.977467 (at most 0.25) at ff_passives_high
- ``booster_shortfall``, met on the schematic: 0.09497856 V (at most 0.1) at ff_passives_high

detector (power_good)
~~~~~~~~~~~~~~~~~~~~~

Figures: ``trip_rise_v = 2.6173``, ``trip_fall_v = 2.4934``, ``hysteresis_v = 0.12396``, ``supply_ua = 3.2201``, ``vout_ua = 4.4438``.

Netlists: Schematic of power_good, sky130_fd_sc_hd__buf_2.

Rows:

- ``pgood_trip``, met on the schematic: 2.617323 V (at least 2.5, at most 2.7) at ff_passives_high
- ``detector_hysteresis``, met on the schematic: 0.123959 V (at least 0.05, at most 0.15) at ff_passives_high

core (pump_core)
~~~~~~~~~~~~~~~~

Figures: ``vout = 3.6727``, ``ripple = 0.022284``, ``vbulk_mean = 3.8639``, ``ripple_mv = 22.284``.

Netlists: Schematic of sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__buf_1.

Rows:

- ``core_vout``, met on the schematic: 3.672706 V (at least 2.75) at ff_passives_high
- ``core_ripple``, met on the schematic: 22.28409 mV (at most 100) at ff_passives_high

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

Figures: ``vdd_level = 1.98``, ``out_rise_start = 9.6075e-07``, ``out_rise_end = 9.6089e-07``, ``out_fall_start = 9.8583e-07``, ``out_fall_end = 9.8595e-07``, ``plate_rise_start = 9.6127e-07``, ``plate_rise_end = 9.6577e-07``, ``plate_fall_start = 9.8644e-07``, ``plate_fall_end = 9.913e-07``, ``out_rise_ns = 0.1372``, ``out_fall_ns = 0.1265``, ``plate_rise_ns = 4.4976``, ``plate_fall_ns = 4.8518``, ``excursion_v = 0.02769``.

Netlists: Schematic of sky130_fd_sc_hd__buf_2, clock_driver.

Rows:

- ``clock_driver_out_rise``, met on the schematic: 0.1372 ns (at most 1) at ff_passives_high
- ``clock_driver_out_fall``, met on the schematic: 0.1265 ns (at most 1) at ff_passives_high
- ``clock_driver_plate_rise``, met on the schematic: 4.4976 ns (at most 5) at ff_passives_high
- ``clock_driver_plate_fall``, met on the schematic: 4.8518 ns (at most 5) at ff_passives_high
- ``clock_driver_excursion``, met on the schematic: 0.02768995 V (at most 0.25) at ff_passives_high
