Corner crossings
================

This file is written by ``make crossings`` (benches/crossings.py) from the last run of each bench at each
crossing, with ``signoff sim benches/offline.toml BENCH --corner CROSSING --samples 0``: the quadrature core and the
tail DAC extracted from their layouts, the other blocks as schematics. Do not edit it by hand.

The runs print every row of the specification and of the project. A row limited to the typical corner
(``corners = ["tt"]``, such as detector_trip_typical) binds only there, and is printed here for reading.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - cold_slow
     - ss MOS, 1.08 V, 0 °C, typical passives and HBTs
   * - hot_fast_low_supply
     - ff MOS, 1.08 V, 85 °C, res, cap and HBTs bcs
   * - cold_fast_high_supply
     - ff MOS, 1.32 V, 0 °C, res, cap and HBTs bcs
   * - passives_low_band
     - ff MOS, HBTs bcs, res and cap wcs, 1.32 V, 85 °C
   * - passives_high_band
     - ss MOS, HBTs wcs, res and cap bcs, 1.08 V, 0 °C

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Crossing
     - Bench
     - Figures as printed
   * - cold_slow
     - dac
     - lsb_sw_ua=89.87, lsb_cpl_ua=45.692, idd_bias_ua=214.83, idd_ma=3.4651, iref_ua=74.42, vbase_drop_mv=30.808, full_sw_ma=2.6916, settle_up_ns=0.59756, error_up_pct=0.24112, settle_down_ns=3.7384, error_down_pct=0.97472, nbias_step_pct=0.24251; row dac_nbias_step, met on the schematic: 0.242507 % (at most 1) at cold_slow
   * - cold_slow
     - detector
     - trip_found=0.39038, vpk_high=0.24569, vpk_low=0.22911, threshold=0.13762, sample_high=0.23706, sample_low=0.23583, vpk_before=0.27349, time_upper=6.0475e-09, time_lower=6.3987e-09, idd_detector=6.7467e-05, idd_comparator=7.5684e-05, iref_detector=2.0192e-05, trip_v=0.39038, hold_ripple_mv=1.236, hold_ripple_pct=0.89812, vpk_ripple_mv=16.583, discharge_slew_v_per_ns=0.071172, idd_detector_ua=67.467, idd_comparator_ua=75.683, iref_ua=20.192, supply_ua=163.34; row detector_trip_typical, met on the schematic: 0.390377 V (at least 0.384, at most 0.416) at cold_slow; row detector_trip, met on the schematic: 0.390377 V (at least 0.37, at most 0.43) at cold_slow
   * - cold_slow
     - iq
     - iq_error_deg=0.046892, lag_deg=89.953
   * - cold_slow
     - system
     - settle_ns=35.776, amp_v=0.42521..0.42536, idd_ma=6.2844, lag_deg=89.947, iq_error_deg=0.053322, vce_peak_v=1.3663, f_ghz=9.9508, code=13, bit_skew_ns=0.042783, bit_edge_ns=0.14522, buffer_vbc_v=0.27348; row quadrature_typical, met on the schematic: 89.9467 deg (at least 80, at most 100) at cold_slow; row quadrature, met on the schematic: 89.9467 deg (at least 80, at most 100) at cold_slow; row settle, met on the schematic: 35.7762 ns (at most 80) at cold_slow; row amplitude, met on the schematic: 0.425358 V (at least 0.3, at most 0.5) at cold_slow; 2 values from 0.42521 to 0.42536; row iq_error, met on the schematic: 0.0533216 deg (at most 3) at cold_slow; row iq_error_stretch, met on the schematic: 0.0533216 deg (at most 1.5) at cold_slow; row supply_current, met on the schematic: 6.28441 mA (at most 16) at cold_slow; row vce_peak, met on the schematic: 1.36627 V (at most 1.5) at cold_slow; row bit_skew, met on the schematic: 0.0427825 ns (at most 0.2) at cold_slow; row bit_edge, met on the schematic: 0.145217 ns (at most 0.3) at cold_slow; row buffer_saturation, met on the schematic: 0.273479 V (at most 0.4) at cold_slow
   * - cold_slow
     - tune
     - held_code=13, f_ghz=9.2433..10.951, amp_v=0.37269..0.53742, f_min_ghz=9.2433, f_max_ghz=10.951; row tune_low, met on the schematic: 9.24335 GHz (at most 9.7) at cold_slow; row tune_high, met on the schematic: 10.9514 GHz (at least 10.3) at cold_slow; row tune_amplitude, missed on the schematic: 0.537416 V (at least 0.3, at most 0.5) at cold_slow; 10 values from 0.37269 to 0.53742, 4 outside
   * - hot_fast_low_supply
     - dac
     - lsb_sw_ua=134.79, lsb_cpl_ua=68.663, idd_bias_ua=314.49, idd_ma=5.1928, iref_ua=99.17, vbase_drop_mv=40.991, full_sw_ma=4.0176, settle_up_ns=0.43203, error_up_pct=0.24706, settle_down_ns=7.4614, error_down_pct=1.032, nbias_step_pct=0.37946; row dac_nbias_step, met on the schematic: 0.379463 % (at most 1) at hot_fast_low_supply
   * - hot_fast_low_supply
     - detector
     - trip_found=0.38345, vpk_high=0.35149, vpk_low=0.33515, threshold=0.13758, sample_high=0.34313, sample_low=0.3421, vpk_before=0.37985, time_upper=6.0463e-09, time_lower=6.3526e-09, idd_detector=7.3799e-05, idd_comparator=8.8186e-05, iref_detector=2.2083e-05, trip_v=0.38345, hold_ripple_mv=1.0217, hold_ripple_pct=0.74264, vpk_ripple_mv=16.346, discharge_slew_v_per_ns=0.081616, idd_detector_ua=73.799, idd_comparator_ua=88.186, iref_ua=22.084, supply_ua=184.07; row detector_trip_typical, missed on the schematic: 0.383449 V (at least 0.384, at most 0.416) at hot_fast_low_supply; row detector_trip, met on the schematic: 0.383449 V (at least 0.37, at most 0.43) at hot_fast_low_supply
   * - hot_fast_low_supply
     - iq
     - iq_error_deg=0.044675, lag_deg=89.955
   * - hot_fast_low_supply
     - system
     - settle_ns=46.131, amp_v=0.41203..0.41227, idd_ma=7.8689, lag_deg=89.97, iq_error_deg=0.029696, vce_peak_v=1.3105, f_ghz=9.7549, code=9, bit_skew_ns=0.028922, bit_edge_ns=0.095193, buffer_vbc_v=0.29715; row quadrature_typical, met on the schematic: 89.9703 deg (at least 80, at most 100) at hot_fast_low_supply; row quadrature, met on the schematic: 89.9703 deg (at least 80, at most 100) at hot_fast_low_supply; row settle, met on the schematic: 46.1307 ns (at most 80) at hot_fast_low_supply; row amplitude, met on the schematic: 0.412273 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 2 values from 0.41203 to 0.41227; row iq_error, met on the schematic: 0.0296957 deg (at most 3) at hot_fast_low_supply; row iq_error_stretch, met on the schematic: 0.0296957 deg (at most 1.5) at hot_fast_low_supply; row supply_current, met on the schematic: 7.86888 mA (at most 16) at hot_fast_low_supply; row vce_peak, met on the schematic: 1.3105 V (at most 1.5) at hot_fast_low_supply; row bit_skew, met on the schematic: 0.0289222 ns (at most 0.2) at hot_fast_low_supply; row bit_edge, met on the schematic: 0.0951934 ns (at most 0.3) at hot_fast_low_supply; row buffer_saturation, met on the schematic: 0.297147 V (at most 0.4) at hot_fast_low_supply
   * - hot_fast_low_supply
     - tune
     - held_code=9, f_ghz=9.4142..11.394, amp_v=0.3715..0.58128, f_min_ghz=9.4142, f_max_ghz=11.394; row tune_low, met on the schematic: 9.41416 GHz (at most 9.7) at hot_fast_low_supply; row tune_high, met on the schematic: 11.3936 GHz (at least 10.3) at hot_fast_low_supply; row tune_amplitude, missed on the schematic: 0.581282 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 10 values from 0.3715 to 0.58128, 4 outside
   * - cold_fast_high_supply
     - dac
     - lsb_sw_ua=143.73, lsb_cpl_ua=72.503, idd_bias_ua=350.09, idd_ma=5.5369, iref_ua=97.519, vbase_drop_mv=45.914, full_sw_ma=4.3848, settle_up_ns=0.34527, error_up_pct=0.40826, settle_down_ns=29.239, error_down_pct=1.6114, nbias_step_pct=0.41828; row dac_nbias_step, met on the schematic: 0.418278 % (at most 1) at cold_fast_high_supply
   * - cold_fast_high_supply
     - detector
     - trip_found=0.39853, vpk_high=0.24873, vpk_low=0.2356, threshold=0.13758, sample_high=0.24223, sample_low=0.24075, vpk_before=0.27234, time_upper=6.0501e-09, time_lower=6.4064e-09, idd_detector=7.0001e-05, idd_comparator=0.00011147, iref_detector=2.239e-05, trip_v=0.39853, hold_ripple_mv=1.4864, hold_ripple_pct=1.0804, vpk_ripple_mv=13.134, discharge_slew_v_per_ns=0.07016, idd_detector_ua=70.001, idd_comparator_ua=111.47, iref_ua=22.39, supply_ua=203.86; row detector_trip_typical, met on the schematic: 0.398527 V (at least 0.384, at most 0.416) at cold_fast_high_supply; row detector_trip, met on the schematic: 0.398527 V (at least 0.37, at most 0.43) at cold_fast_high_supply
   * - cold_fast_high_supply
     - iq
     - iq_error_deg=0.018262, lag_deg=89.982
   * - cold_fast_high_supply
     - system
     - settle_ns=55.622, amp_v=0.45654..0.45678, idd_ma=8.6444, lag_deg=89.985, iq_error_deg=0.014924, vce_peak_v=1.4243, f_ghz=9.5285, code=9, bit_skew_ns=0.017985, bit_edge_ns=0.066043, buffer_vbc_v=0.35078; row quadrature_typical, met on the schematic: 89.9851 deg (at least 80, at most 100) at cold_fast_high_supply; row quadrature, met on the schematic: 89.9851 deg (at least 80, at most 100) at cold_fast_high_supply; row settle, met on the schematic: 55.6223 ns (at most 80) at cold_fast_high_supply; row amplitude, met on the schematic: 0.45678 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 2 values from 0.45654 to 0.45678; row iq_error, met on the schematic: 0.0149242 deg (at most 3) at cold_fast_high_supply; row iq_error_stretch, met on the schematic: 0.0149242 deg (at most 1.5) at cold_fast_high_supply; row supply_current, met on the schematic: 8.64443 mA (at most 16) at cold_fast_high_supply; row vce_peak, met on the schematic: 1.42427 V (at most 1.5) at cold_fast_high_supply; row bit_skew, met on the schematic: 0.0179852 ns (at most 0.2) at cold_fast_high_supply; row bit_edge, met on the schematic: 0.0660429 ns (at most 0.3) at cold_fast_high_supply; row buffer_saturation, met on the schematic: 0.350776 V (at most 0.4) at cold_fast_high_supply
   * - cold_fast_high_supply
     - tune
     - held_code=9, f_ghz=9.4033..11.304, amp_v=0.44363..0.63965, f_min_ghz=9.4033, f_max_ghz=11.304; row tune_low, met on the schematic: 9.40331 GHz (at most 9.7) at cold_fast_high_supply; row tune_high, met on the schematic: 11.3041 GHz (at least 10.3) at cold_fast_high_supply; row tune_amplitude, missed on the schematic: 0.639654 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 10 values from 0.44363 to 0.63965, 4 outside
   * - passives_low_band
     - dac
     - lsb_sw_ua=131.84, lsb_cpl_ua=66.568, idd_bias_ua=312.56, idd_ma=5.0699, iref_ua=84.711, vbase_drop_mv=49.521, full_sw_ma=4.0148, settle_up_ns=0.39032, error_up_pct=0.35896, settle_down_ns=28.098, error_down_pct=1.3353, nbias_step_pct=0.42254; row dac_nbias_step, met on the schematic: 0.422539 % (at most 1) at passives_low_band
   * - passives_low_band
     - detector
     - trip_found=0.37433, vpk_high=0.34943, vpk_low=0.33777, threshold=0.13756, sample_high=0.34372, sample_low=0.34273, vpk_before=0.38453, time_upper=6.0519e-09, time_lower=6.5014e-09, idd_detector=7.3833e-05, idd_comparator=0.0001184, iref_detector=1.8091e-05, trip_v=0.37433, hold_ripple_mv=0.9928, hold_ripple_pct=0.7217, vpk_ripple_mv=11.658, discharge_slew_v_per_ns=0.05562, idd_detector_ua=73.833, idd_comparator_ua=118.4, iref_ua=18.091, supply_ua=210.32; row detector_trip_typical, missed on the schematic: 0.374332 V (at least 0.384, at most 0.416) at passives_low_band; row detector_trip, met on the schematic: 0.374332 V (at least 0.37, at most 0.43) at passives_low_band
   * - passives_low_band
     - iq
     - iq_error_deg=0.0081711, lag_deg=89.992
   * - passives_low_band
     - system
     - settle_ns=45.341, amp_v=0.38445..0.38458, idd_ma=8.3483, lag_deg=89.993, iq_error_deg=0.007164, vce_peak_v=1.308, f_ghz=9.0426, code=10, bit_skew_ns=0.020859, bit_edge_ns=0.072089, buffer_vbc_v=0.30733; row quadrature_typical, met on the schematic: 89.9928 deg (at least 80, at most 100) at passives_low_band; row quadrature, met on the schematic: 89.9928 deg (at least 80, at most 100) at passives_low_band; row settle, met on the schematic: 45.3407 ns (at most 80) at passives_low_band; row amplitude, met on the schematic: 0.384448 V (at least 0.3, at most 0.5) at passives_low_band; 2 values from 0.38445 to 0.38458; row iq_error, met on the schematic: 0.00716405 deg (at most 3) at passives_low_band; row iq_error_stretch, met on the schematic: 0.00716405 deg (at most 1.5) at passives_low_band; row supply_current, met on the schematic: 8.34828 mA (at most 16) at passives_low_band; row vce_peak, met on the schematic: 1.30796 V (at most 1.5) at passives_low_band; row bit_skew, met on the schematic: 0.0208588 ns (at most 0.2) at passives_low_band; row bit_edge, met on the schematic: 0.0720891 ns (at most 0.3) at passives_low_band; row buffer_saturation, met on the schematic: 0.307325 V (at most 0.4) at passives_low_band
   * - passives_low_band
     - tune
     - held_code=10, f_ghz=8.929..10.481, amp_v=0.37307..0.53044, f_min_ghz=8.929, f_max_ghz=10.481; row tune_low, met on the schematic: 8.92897 GHz (at most 9.7) at passives_low_band; row tune_high, met on the schematic: 10.4812 GHz (at least 10.3) at passives_low_band; row tune_amplitude, missed on the schematic: 0.530436 V (at least 0.3, at most 0.5) at passives_low_band; 10 values from 0.37307 to 0.53044, 2 outside
   * - passives_high_band
     - dac
     - lsb_sw_ua=96.56, lsb_cpl_ua=49.224, idd_bias_ua=233.18, idd_ma=3.7258, iref_ua=80.819, vbase_drop_mv=30.475, full_sw_ma=2.8608, settle_up_ns=0.58829, error_up_pct=0.22757, settle_down_ns=4.6101, error_down_pct=0.98259, nbias_step_pct=0.26122; row dac_nbias_step, met on the schematic: 0.261219 % (at most 1) at passives_high_band
   * - passives_high_band
     - detector
     - trip_found=0.41556, vpk_high=0.23914, vpk_low=0.22089, threshold=0.13774, sample_high=0.22975, sample_low=0.22831, vpk_before=0.25507, time_upper=6.0478e-09, time_lower=6.3999e-09, idd_detector=6.7128e-05, idd_comparator=7.4169e-05, iref_detector=2.2474e-05, trip_v=0.41556, hold_ripple_mv=1.438, hold_ripple_pct=1.044, vpk_ripple_mv=18.255, discharge_slew_v_per_ns=0.070984, idd_detector_ua=67.128, idd_comparator_ua=74.169, iref_ua=22.474, supply_ua=163.77; row detector_trip_typical, met on the schematic: 0.415559 V (at least 0.384, at most 0.416) at passives_high_band; row detector_trip, met on the schematic: 0.415559 V (at least 0.37, at most 0.43) at passives_high_band
   * - passives_high_band
     - iq
     - iq_error_deg=0.031558, lag_deg=89.968
   * - passives_high_band
     - system
     - settle_ns=35.685, amp_v=0.41497..0.41515, idd_ma=6.4177, lag_deg=89.962, iq_error_deg=0.037809, vce_peak_v=1.3991, f_ghz=10.2, code=12, bit_skew_ns=0.042167, bit_edge_ns=0.13712, buffer_vbc_v=0.24436; row quadrature_typical, met on the schematic: 89.9622 deg (at least 80, at most 100) at passives_high_band; row quadrature, met on the schematic: 89.9622 deg (at least 80, at most 100) at passives_high_band; row settle, met on the schematic: 35.685 ns (at most 80) at passives_high_band; row amplitude, met on the schematic: 0.415146 V (at least 0.3, at most 0.5) at passives_high_band; 2 values from 0.41497 to 0.41515; row iq_error, met on the schematic: 0.0378092 deg (at most 3) at passives_high_band; row iq_error_stretch, met on the schematic: 0.0378092 deg (at most 1.5) at passives_high_band; row supply_current, met on the schematic: 6.41775 mA (at most 16) at passives_high_band; row vce_peak, met on the schematic: 1.39914 V (at most 1.5) at passives_high_band; row bit_skew, met on the schematic: 0.0421675 ns (at most 0.2) at passives_high_band; row bit_edge, met on the schematic: 0.137122 ns (at most 0.3) at passives_high_band; row buffer_saturation, met on the schematic: 0.244356 V (at most 0.4) at passives_high_band
   * - passives_high_band
     - tune
     - held_code=12, f_ghz=9.4459..11.293, amp_v=0.35995..0.52859, f_min_ghz=9.4459, f_max_ghz=11.293; row tune_low, met on the schematic: 9.44588 GHz (at most 9.7) at passives_high_band; row tune_high, met on the schematic: 11.293 GHz (at least 10.3) at passives_high_band; row tune_amplitude, missed on the schematic: 0.528593 V (at least 0.3, at most 0.5) at passives_high_band; 10 values from 0.35995 to 0.52859, 4 outside
