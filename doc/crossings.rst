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
     - trip_found=0.40896, vpk_high=0.24541, vpk_low=0.2283, threshold=0.14251, sample_high=0.23673, sample_low=0.23537, vpk_before=0.26551, time_upper=6.0491e-09, time_lower=6.4019e-09, idd_detector=6.7463e-05, idd_comparator=7.4397e-05, iref_detector=2.0078e-05, trip_v=0.40896, hold_ripple_mv=1.3611, hold_ripple_pct=0.95508, vpk_ripple_mv=17.106, discharge_slew_v_per_ns=0.070873, idd_detector_ua=67.463, idd_comparator_ua=74.397, iref_ua=20.078, supply_ua=161.94; row detector_trip_typical, met on the schematic: 0.408956 V (at least 0.384, at most 0.416) at cold_slow; row detector_trip, met on the schematic: 0.408956 V (at least 0.37, at most 0.43) at cold_slow
   * - cold_slow
     - iq
     - iq_error_deg=0.019522, lag_deg=89.981
   * - cold_slow
     - system
     - settle_ns=25.561, amp_v=0.418..0.41807, idd_ma=9.236, lag_deg=89.981, iq_error_deg=0.018917, vce_peak_v=1.1834, f_ghz=10.681, code=24, bit_skew_ns=0.06268, bit_edge_ns=0.1375, buffer_vbc_v=0.16812; row quadrature_typical, met on the schematic: 89.9811 deg (at least 80, at most 100) at cold_slow; row quadrature, met on the schematic: 89.9811 deg (at least 80, at most 100) at cold_slow; row settle, met on the schematic: 25.5605 ns (at most 80) at cold_slow; row amplitude, met on the schematic: 0.418067 V (at least 0.3, at most 0.5) at cold_slow; 2 values from 0.418 to 0.41807; row iq_error, met on the schematic: 0.0189174 deg (at most 3) at cold_slow; row iq_error_stretch, met on the schematic: 0.0189174 deg (at most 1.5) at cold_slow; row supply_current, met on the schematic: 9.23603 mA (at most 16) at cold_slow; row vce_peak, met on the schematic: 1.18339 V (at most 1.5) at cold_slow; row bit_skew, met on the schematic: 0.0626804 ns (at most 0.2) at cold_slow; row bit_edge, met on the schematic: 0.137495 ns (at most 0.3) at cold_slow; row buffer_saturation, met on the schematic: 0.168117 V (at most 0.4) at cold_slow
   * - cold_slow
     - tune
     - held_code=24, f_ghz=9.2972..10.995, amp_v=0.36666..0.43932, f_min_ghz=9.2972, f_max_ghz=10.995; row tune_low, met on the schematic: 9.29718 GHz (at most 9.7) at cold_slow; row tune_high, met on the schematic: 10.9952 GHz (at least 10.3) at cold_slow; row tune_amplitude, met on the schematic: 0.439319 V (at least 0.3, at most 0.5) at cold_slow; 10 values from 0.36666 to 0.43932
   * - hot_fast_low_supply
     - dac
     - lsb_sw_ua=134.79, lsb_cpl_ua=68.663, idd_bias_ua=314.49, idd_ma=5.1928, iref_ua=99.17, vbase_drop_mv=40.991, full_sw_ma=4.0176, settle_up_ns=0.43203, error_up_pct=0.24706, settle_down_ns=7.4614, error_down_pct=1.032, nbias_step_pct=0.37946; row dac_nbias_step, met on the schematic: 0.379463 % (at most 1) at hot_fast_low_supply
   * - hot_fast_low_supply
     - detector
     - trip_found=0.4034, vpk_high=0.35176, vpk_low=0.33491, threshold=0.14247, sample_high=0.34328, sample_low=0.34231, vpk_before=0.37205, time_upper=6.0483e-09, time_lower=6.3571e-09, idd_detector=7.3814e-05, idd_comparator=8.6384e-05, iref_detector=2.1958e-05, trip_v=0.4034, hold_ripple_mv=0.9696, hold_ripple_pct=0.68056, vpk_ripple_mv=16.856, discharge_slew_v_per_ns=0.080943, idd_detector_ua=73.814, idd_comparator_ua=86.384, iref_ua=21.958, supply_ua=182.16; row detector_trip_typical, met on the schematic: 0.403404 V (at least 0.384, at most 0.416) at hot_fast_low_supply; row detector_trip, met on the schematic: 0.403404 V (at least 0.37, at most 0.43) at hot_fast_low_supply
   * - hot_fast_low_supply
     - iq
     - iq_error_deg=0.021524, lag_deg=89.978
   * - hot_fast_low_supply
     - system
     - settle_ns=35.854, amp_v=0.42344..0.4236, idd_ma=11.51, lag_deg=89.976, iq_error_deg=0.023818, vce_peak_v=1.2404, f_ghz=10.375, code=18, bit_skew_ns=0.030535, bit_edge_ns=0.096455, buffer_vbc_v=0.24825; row quadrature_typical, met on the schematic: 89.9762 deg (at least 80, at most 100) at hot_fast_low_supply; row quadrature, met on the schematic: 89.9762 deg (at least 80, at most 100) at hot_fast_low_supply; row settle, met on the schematic: 35.8544 ns (at most 80) at hot_fast_low_supply; row amplitude, met on the schematic: 0.423598 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 2 values from 0.42344 to 0.4236; row iq_error, met on the schematic: 0.0238177 deg (at most 3) at hot_fast_low_supply; row iq_error_stretch, met on the schematic: 0.0238177 deg (at most 1.5) at hot_fast_low_supply; row supply_current, met on the schematic: 11.5103 mA (at most 16) at hot_fast_low_supply; row vce_peak, met on the schematic: 1.24036 V (at most 1.5) at hot_fast_low_supply; row bit_skew, met on the schematic: 0.0305346 ns (at most 0.2) at hot_fast_low_supply; row bit_edge, met on the schematic: 0.0964555 ns (at most 0.3) at hot_fast_low_supply; row buffer_saturation, met on the schematic: 0.248251 V (at most 0.4) at hot_fast_low_supply
   * - hot_fast_low_supply
     - tune
     - held_code=18, f_ghz=9.4915..11.468, amp_v=0.38183..0.47484, f_min_ghz=9.4915, f_max_ghz=11.468; row tune_low, met on the schematic: 9.49153 GHz (at most 9.7) at hot_fast_low_supply; row tune_high, met on the schematic: 11.4681 GHz (at least 10.3) at hot_fast_low_supply; row tune_amplitude, met on the schematic: 0.474844 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 10 values from 0.38183 to 0.47484
   * - cold_fast_high_supply
     - dac
     - lsb_sw_ua=143.73, lsb_cpl_ua=72.503, idd_bias_ua=350.09, idd_ma=5.5369, iref_ua=97.519, vbase_drop_mv=45.914, full_sw_ma=4.3848, settle_up_ns=0.34527, error_up_pct=0.40826, settle_down_ns=29.239, error_down_pct=1.6114, nbias_step_pct=0.41828; row dac_nbias_step, met on the schematic: 0.418278 % (at most 1) at cold_fast_high_supply
   * - cold_fast_high_supply
     - detector
     - trip_found=0.40989, vpk_high=0.25063, vpk_low=0.23392, threshold=0.14247, sample_high=0.24236, sample_low=0.24052, vpk_before=0.26912, time_upper=6.0088e-09, time_lower=6.401e-09, idd_detector=6.9985e-05, idd_comparator=0.00011163, iref_detector=2.2264e-05, trip_v=0.40989, hold_ripple_mv=1.8452, hold_ripple_pct=1.2952, vpk_ripple_mv=16.716, discharge_slew_v_per_ns=0.063742, idd_detector_ua=69.985, idd_comparator_ua=111.63, iref_ua=22.264, supply_ua=203.88; row detector_trip_typical, met on the schematic: 0.409893 V (at least 0.384, at most 0.416) at cold_fast_high_supply; row detector_trip, met on the schematic: 0.409893 V (at least 0.37, at most 0.43) at cold_fast_high_supply
   * - cold_fast_high_supply
     - iq
     - iq_error_deg=0.020589, lag_deg=89.979
   * - cold_fast_high_supply
     - system
     - settle_ns=45.224, amp_v=0.41863..0.41875, idd_ma=11.675, lag_deg=89.986, iq_error_deg=0.013946, vce_peak_v=1.3694, f_ghz=9.7735, code=16, bit_skew_ns=0.029022, bit_edge_ns=0.063953, buffer_vbc_v=0.31321; row quadrature_typical, met on the schematic: 89.9861 deg (at least 80, at most 100) at cold_fast_high_supply; row quadrature, met on the schematic: 89.9861 deg (at least 80, at most 100) at cold_fast_high_supply; row settle, met on the schematic: 45.2243 ns (at most 80) at cold_fast_high_supply; row amplitude, met on the schematic: 0.418751 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 2 values from 0.41863 to 0.41875; row iq_error, met on the schematic: 0.0139456 deg (at most 3) at cold_fast_high_supply; row iq_error_stretch, met on the schematic: 0.0139456 deg (at most 1.5) at cold_fast_high_supply; row supply_current, met on the schematic: 11.6749 mA (at most 16) at cold_fast_high_supply; row vce_peak, met on the schematic: 1.36937 V (at most 1.5) at cold_fast_high_supply; row bit_skew, met on the schematic: 0.0290222 ns (at most 0.2) at cold_fast_high_supply; row bit_edge, met on the schematic: 0.0639535 ns (at most 0.3) at cold_fast_high_supply; row buffer_saturation, met on the schematic: 0.313209 V (at most 0.4) at cold_fast_high_supply
   * - cold_fast_high_supply
     - tune
     - held_code=16, f_ghz=9.5044..11.508, amp_v=0.40154..0.48878, f_min_ghz=9.5044, f_max_ghz=11.508; row tune_low, met on the schematic: 9.5044 GHz (at most 9.7) at cold_fast_high_supply; row tune_high, met on the schematic: 11.5081 GHz (at least 10.3) at cold_fast_high_supply; row tune_amplitude, met on the schematic: 0.488784 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 10 values from 0.40154 to 0.48878
   * - passives_low_band
     - dac
     - lsb_sw_ua=131.84, lsb_cpl_ua=66.568, idd_bias_ua=312.56, idd_ma=5.0699, iref_ua=84.711, vbase_drop_mv=49.521, full_sw_ma=4.0148, settle_up_ns=0.39032, error_up_pct=0.35896, settle_down_ns=28.098, error_down_pct=1.3353, nbias_step_pct=0.42254; row dac_nbias_step, met on the schematic: 0.422539 % (at most 1) at passives_low_band
   * - passives_low_band
     - detector
     - trip_found=0.38612, vpk_high=0.35129, vpk_low=0.33636, threshold=0.14246, sample_high=0.34395, sample_low=0.34275, vpk_before=0.38173, time_upper=6.0499e-09, time_lower=6.4539e-09, idd_detector=7.3828e-05, idd_comparator=0.00011616, iref_detector=1.7989e-05, trip_v=0.38612, hold_ripple_mv=1.1995, hold_ripple_pct=0.84199, vpk_ripple_mv=14.924, discharge_slew_v_per_ns=0.061875, idd_detector_ua=73.828, idd_comparator_ua=116.16, iref_ua=17.989, supply_ua=207.98; row detector_trip_typical, met on the schematic: 0.386125 V (at least 0.384, at most 0.416) at passives_low_band; row detector_trip, met on the schematic: 0.386125 V (at least 0.37, at most 0.43) at passives_low_band
   * - passives_low_band
     - iq
     - iq_error_deg=0.011341, lag_deg=89.989
   * - passives_low_band
     - system
     - settle_ns=35.883, amp_v=0.41111..0.41121, idd_ma=11.519, lag_deg=89.991, iq_error_deg=0.0085889, vce_peak_v=1.2533, f_ghz=9.1965, code=18, bit_skew_ns=0.020613, bit_edge_ns=0.072383, buffer_vbc_v=0.27351; row quadrature_typical, met on the schematic: 89.9914 deg (at least 80, at most 100) at passives_low_band; row quadrature, met on the schematic: 89.9914 deg (at least 80, at most 100) at passives_low_band; row settle, met on the schematic: 35.8834 ns (at most 80) at passives_low_band; row amplitude, met on the schematic: 0.411214 V (at least 0.3, at most 0.5) at passives_low_band; 2 values from 0.41111 to 0.41121; row iq_error, met on the schematic: 0.00858887 deg (at most 3) at passives_low_band; row iq_error_stretch, met on the schematic: 0.00858887 deg (at most 1.5) at passives_low_band; row supply_current, met on the schematic: 11.5192 mA (at most 16) at passives_low_band; row vce_peak, met on the schematic: 1.25334 V (at most 1.5) at passives_low_band; row bit_skew, met on the schematic: 0.0206127 ns (at most 0.2) at passives_low_band; row bit_edge, met on the schematic: 0.0723832 ns (at most 0.3) at passives_low_band; row buffer_saturation, met on the schematic: 0.273511 V (at most 0.4) at passives_low_band
   * - passives_low_band
     - tune
     - held_code=18, f_ghz=8.9779..10.558, amp_v=0.39694..0.48009, f_min_ghz=8.9779, f_max_ghz=10.558; row tune_low, met on the schematic: 8.97787 GHz (at most 9.7) at passives_low_band; row tune_high, met on the schematic: 10.5582 GHz (at least 10.3) at passives_low_band; row tune_amplitude, met on the schematic: 0.480091 V (at least 0.3, at most 0.5) at passives_low_band; 10 values from 0.39694 to 0.48009
   * - passives_high_band
     - dac
     - lsb_sw_ua=96.56, lsb_cpl_ua=49.224, idd_bias_ua=233.18, idd_ma=3.7258, iref_ua=80.819, vbase_drop_mv=30.475, full_sw_ma=2.8608, settle_up_ns=0.58829, error_up_pct=0.22757, settle_down_ns=4.6101, error_down_pct=0.98259, nbias_step_pct=0.26122; row dac_nbias_step, met on the schematic: 0.261219 % (at most 1) at passives_high_band
   * - passives_high_band
     - detector
     - trip_found=0.43576, vpk_high=0.23914, vpk_low=0.2204, threshold=0.14264, sample_high=0.22967, sample_low=0.22822, vpk_before=0.24763, time_upper=6.0495e-09, time_lower=6.403e-09, idd_detector=6.7131e-05, idd_comparator=7.4809e-05, iref_detector=2.2346e-05, trip_v=0.43576, hold_ripple_mv=1.4466, hold_ripple_pct=1.0142, vpk_ripple_mv=18.731, discharge_slew_v_per_ns=0.070722, idd_detector_ua=67.131, idd_comparator_ua=74.809, iref_ua=22.346, supply_ua=164.29; row detector_trip_typical, missed on the schematic: 0.435757 V (at least 0.384, at most 0.416) at passives_high_band; row detector_trip, missed on the schematic: 0.435757 V (at least 0.37, at most 0.43) at passives_high_band
   * - passives_high_band
     - iq
     - iq_error_deg=0.022144, lag_deg=89.978
   * - passives_high_band
     - system
     - settle_ns=25.629, amp_v=0.44557..0.44569, idd_ma=10.419, lag_deg=89.978, iq_error_deg=0.022231, vce_peak_v=1.1882, f_ghz=10.964, code=26, bit_skew_ns=0.044979, bit_edge_ns=0.14569, buffer_vbc_v=0.13751; row quadrature_typical, met on the schematic: 89.9778 deg (at least 80, at most 100) at passives_high_band; row quadrature, met on the schematic: 89.9778 deg (at least 80, at most 100) at passives_high_band; row settle, met on the schematic: 25.6289 ns (at most 80) at passives_high_band; row amplitude, met on the schematic: 0.445689 V (at least 0.3, at most 0.5) at passives_high_band; 2 values from 0.44557 to 0.44569; row iq_error, met on the schematic: 0.022231 deg (at most 3) at passives_high_band; row iq_error_stretch, met on the schematic: 0.022231 deg (at most 1.5) at passives_high_band; row supply_current, met on the schematic: 10.4188 mA (at most 16) at passives_high_band; row vce_peak, met on the schematic: 1.18819 V (at most 1.5) at passives_high_band; row bit_skew, met on the schematic: 0.0449787 ns (at most 0.2) at passives_high_band; row bit_edge, met on the schematic: 0.145686 ns (at most 0.3) at passives_high_band; row buffer_saturation, met on the schematic: 0.137515 V (at most 0.4) at passives_high_band
   * - passives_high_band
     - tune
     - held_code=26, f_ghz=9.5068..11.338, amp_v=0.39299..0.46664, f_min_ghz=9.5068, f_max_ghz=11.338; row tune_low, met on the schematic: 9.50675 GHz (at most 9.7) at passives_high_band; row tune_high, met on the schematic: 11.338 GHz (at least 10.3) at passives_high_band; row tune_amplitude, met on the schematic: 0.466639 V (at least 0.3, at most 0.5) at passives_high_band; 10 values from 0.39299 to 0.46664
