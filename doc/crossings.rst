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
     - lsb_sw_ua=89.794, lsb_cpl_ua=45.653, idd_bias_ua=214.67, idd_ma=3.4621, iref_ua=79.023, vbase_drop_mv=30.786, full_sw_ma=2.6894, settle_up_ns=0.59755, error_up_pct=0.2413, settle_down_ns=3.7685, error_down_pct=0.97511, nbias_step_pct=0.24249; row dac_nbias_step, met on the schematic: 0.242485 % (at most 1) at cold_slow
   * - cold_slow
     - detector
     - trip_found=0.40331, vpk_high=0.24543, vpk_low=0.22733, threshold=0.12881, sample_high=0.23715, sample_low=0.23587, vpk_before=0.25917, time_upper=6.0139e-09, time_lower=6.3669e-09, idd_detector=6.7466e-05, idd_comparator=7.5649e-05, iref_detector=1.9118e-05, trip_v=0.40331, hold_ripple_mv=1.2761, hold_ripple_pct=0.99071, vpk_ripple_mv=18.107, discharge_slew_v_per_ns=0.070821, idd_detector_ua=67.466, idd_comparator_ua=75.649, iref_ua=19.118, supply_ua=162.23; row detector_trip_typical, met on the schematic: 0.403305 V (at least 0.384, at most 0.416) at cold_slow; row detector_trip, met on the schematic: 0.403305 V (at least 0.37, at most 0.43) at cold_slow
   * - cold_slow
     - iq
     - iq_error_deg=0.05161, lag_deg=90.052
   * - cold_slow
     - system
     - settle_ns=35.855, amp_v=0.42783..0.42798, idd_ma=6.5277, lag_deg=90.058, iq_error_deg=0.058039, vce_peak_v=1.2792, f_ghz=10.152, code=14, bit_skew_ns=0.045309, bit_edge_ns=0.14585, buffer_vbc_v=0.18079; row quadrature_typical, met on the schematic: 90.058 deg (at least 80, at most 100) at cold_slow; row quadrature, met on the schematic: 90.058 deg (at least 80, at most 100) at cold_slow; row settle, met on the schematic: 35.8548 ns (at most 80) at cold_slow; row amplitude, met on the schematic: 0.427978 V (at least 0.3, at most 0.5) at cold_slow; 2 values from 0.42783 to 0.42798; row iq_error, met on the schematic: 0.0580389 deg (at most 3) at cold_slow; row iq_error_stretch, met on the schematic: 0.0580389 deg (at most 1.5) at cold_slow; row supply_current, met on the schematic: 6.5277 mA (at most 16) at cold_slow; row vce_peak, met on the schematic: 1.27922 V (at most 1.5) at cold_slow; row bit_skew, met on the schematic: 0.045309 ns (at most 0.2) at cold_slow; row bit_edge, met on the schematic: 0.145848 ns (at most 0.3) at cold_slow; row buffer_saturation, met on the schematic: 0.180791 V (at most 0.4) at cold_slow
   * - cold_slow
     - tune
     - band=10, held_code=14, band_f_ghz=9.6706..10.833, band_sum_error_pct=0.10885, vtune_v=0.00038193..1.1946, f_ghz=9.3766..10.428, amp_v=0.38829..0.46014, gain_ghz_per_v=0.14931..1.7183, f_min_ghz=9.3766, f_max_ghz=10.428, margin_low_pct=3.3337, margin_high_pct=1.2375, gain_ratio=1.773; row tune_low, met on the schematic: 9.37663 GHz (at most 9.7) at cold_slow; row tune_high, met on the schematic: 10.4275 GHz (at least 10.3) at cold_slow; row tune_amplitude, met on the schematic: 0.460139 V (at least 0.3, at most 0.5) at cold_slow; 26 values from 0.38829 to 0.46014; row tune_gain, met on the schematic: 1.77299 (at most 3) at cold_slow
   * - hot_fast_low_supply
     - dac
     - lsb_sw_ua=134.66, lsb_cpl_ua=68.592, idd_bias_ua=314.21, idd_ma=5.1875, iref_ua=106.6, vbase_drop_mv=40.955, full_sw_ma=4.0137, settle_up_ns=0.43201, error_up_pct=0.24742, settle_down_ns=7.4914, error_down_pct=1.0322, nbias_step_pct=0.37931; row dac_nbias_step, met on the schematic: 0.379309 % (at most 1) at hot_fast_low_supply
   * - hot_fast_low_supply
     - detector
     - trip_found=0.39151, vpk_high=0.35129, vpk_low=0.33434, threshold=0.12876, sample_high=0.34336, sample_low=0.34231, vpk_before=0.36751, time_upper=6.0152e-09, time_lower=6.418e-09, idd_detector=7.3802e-05, idd_comparator=8.7071e-05, iref_detector=2.0908e-05, trip_v=0.39151, hold_ripple_mv=1.0483, hold_ripple_pct=0.81414, vpk_ripple_mv=16.956, discharge_slew_v_per_ns=0.062071, idd_detector_ua=73.802, idd_comparator_ua=87.071, iref_ua=20.908, supply_ua=181.78; row detector_trip_typical, met on the schematic: 0.391514 V (at least 0.384, at most 0.416) at hot_fast_low_supply; row detector_trip, met on the schematic: 0.391514 V (at least 0.37, at most 0.43) at hot_fast_low_supply
   * - hot_fast_low_supply
     - iq
     - iq_error_deg=0.043789, lag_deg=90.044
   * - hot_fast_low_supply
     - system
     - settle_ns=45.587, amp_v=0.44688..0.44705, idd_ma=8.294, lag_deg=90.052, iq_error_deg=0.052405, vce_peak_v=1.2229, f_ghz=10.069, code=10, bit_skew_ns=0.030805, bit_edge_ns=0.09638, buffer_vbc_v=0.19409; row quadrature_typical, met on the schematic: 90.0524 deg (at least 80, at most 100) at hot_fast_low_supply; row quadrature, met on the schematic: 90.0524 deg (at least 80, at most 100) at hot_fast_low_supply; row settle, met on the schematic: 45.5871 ns (at most 80) at hot_fast_low_supply; row amplitude, met on the schematic: 0.447055 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 2 values from 0.44688 to 0.44705; row iq_error, met on the schematic: 0.0524047 deg (at most 3) at hot_fast_low_supply; row iq_error_stretch, met on the schematic: 0.0524047 deg (at most 1.5) at hot_fast_low_supply; row supply_current, met on the schematic: 8.29396 mA (at most 16) at hot_fast_low_supply; row vce_peak, met on the schematic: 1.22287 V (at most 1.5) at hot_fast_low_supply; row bit_skew, met on the schematic: 0.0308055 ns (at most 0.2) at hot_fast_low_supply; row bit_edge, met on the schematic: 0.0963804 ns (at most 0.3) at hot_fast_low_supply; row buffer_saturation, met on the schematic: 0.194091 V (at most 0.4) at hot_fast_low_supply
   * - hot_fast_low_supply
     - tune
     - band=9, held_code=10, band_f_ghz=9.6634..10.645, band_sum_error_pct=-0.022625, vtune_v=0.00029355..1.1946, f_ghz=9.5195..10.73, amp_v=0.42541..0.51125, gain_ghz_per_v=0.19367..1.7332, f_min_ghz=9.5195, f_max_ghz=10.73, margin_low_pct=1.8612, margin_high_pct=4.177, gain_ratio=1.0979; row tune_low, met on the schematic: 9.51947 GHz (at most 9.7) at hot_fast_low_supply; row tune_high, met on the schematic: 10.7302 GHz (at least 10.3) at hot_fast_low_supply; row tune_amplitude, missed on the schematic: 0.511249 V (at least 0.3, at most 0.5) at hot_fast_low_supply; 26 values from 0.42541 to 0.51125, 9 outside; row tune_gain, met on the schematic: 1.09792 (at most 3) at hot_fast_low_supply
   * - cold_fast_high_supply
     - dac
     - lsb_sw_ua=143.59, lsb_cpl_ua=72.434, idd_bias_ua=349.81, idd_ma=5.5317, iref_ua=103.62, vbase_drop_mv=45.878, full_sw_ma=4.3807, settle_up_ns=0.34564, error_up_pct=0.40853, settle_down_ns=29.269, error_down_pct=1.6121, nbias_step_pct=0.41831; row dac_nbias_step, met on the schematic: 0.418311 % (at most 1) at cold_fast_high_supply
   * - cold_fast_high_supply
     - detector
     - trip_found=0.40058, vpk_high=0.24801, vpk_low=0.23388, threshold=0.12877, sample_high=0.24204, sample_low=0.24047, vpk_before=0.26451, time_upper=6.0618e-09, time_lower=6.4645e-09, idd_detector=6.9985e-05, idd_comparator=0.00011189, iref_detector=2.1197e-05, trip_v=0.40058, hold_ripple_mv=1.5641, hold_ripple_pct=1.2147, vpk_ripple_mv=14.129, discharge_slew_v_per_ns=0.062085, idd_detector_ua=69.985, idd_comparator_ua=111.89, iref_ua=21.197, supply_ua=203.07; row detector_trip_typical, met on the schematic: 0.400581 V (at least 0.384, at most 0.416) at cold_fast_high_supply; row detector_trip, met on the schematic: 0.400581 V (at least 0.37, at most 0.43) at cold_fast_high_supply
   * - cold_fast_high_supply
     - iq
     - iq_error_deg=0.054345, lag_deg=90.054
   * - cold_fast_high_supply
     - system
     - settle_ns=55.662, amp_v=0.46909..0.46913, idd_ma=8.6585, lag_deg=90.075, iq_error_deg=0.074845, vce_peak_v=1.3537, f_ghz=10.151, code=9, bit_skew_ns=0.017893, bit_edge_ns=0.066279, buffer_vbc_v=0.22978; row quadrature_typical, met on the schematic: 90.0748 deg (at least 80, at most 100) at cold_fast_high_supply; row quadrature, met on the schematic: 90.0748 deg (at least 80, at most 100) at cold_fast_high_supply; row settle, met on the schematic: 55.662 ns (at most 80) at cold_fast_high_supply; row amplitude, met on the schematic: 0.469134 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 2 values from 0.46909 to 0.46913; row iq_error, met on the schematic: 0.0748454 deg (at most 3) at cold_fast_high_supply; row iq_error_stretch, met on the schematic: 0.0748454 deg (at most 1.5) at cold_fast_high_supply; row supply_current, met on the schematic: 8.65846 mA (at most 16) at cold_fast_high_supply; row vce_peak, met on the schematic: 1.35374 V (at most 1.5) at cold_fast_high_supply; row bit_skew, met on the schematic: 0.0178934 ns (at most 0.2) at cold_fast_high_supply; row bit_edge, met on the schematic: 0.0662793 ns (at most 0.3) at cold_fast_high_supply; row buffer_saturation, met on the schematic: 0.229784 V (at most 0.4) at cold_fast_high_supply
   * - cold_fast_high_supply
     - tune
     - band=10, held_code=9, band_f_ghz=9.713..10.755, band_sum_error_pct=0.01263, vtune_v=0.00028558..1.1946, f_ghz=9.4831..10.674, amp_v=0.43731..0.5257, gain_ghz_per_v=0.19342..1.7539, f_min_ghz=9.4831, f_max_ghz=10.674, margin_low_pct=2.2364, margin_high_pct=3.6345, gain_ratio=1.0684; row tune_low, met on the schematic: 9.48307 GHz (at most 9.7) at cold_fast_high_supply; row tune_high, met on the schematic: 10.6744 GHz (at least 10.3) at cold_fast_high_supply; row tune_amplitude, missed on the schematic: 0.525705 V (at least 0.3, at most 0.5) at cold_fast_high_supply; 26 values from 0.43731 to 0.5257, 12 outside; row tune_gain, met on the schematic: 1.06843 (at most 3) at cold_fast_high_supply
   * - passives_low_band
     - dac
     - lsb_sw_ua=131.76, lsb_cpl_ua=66.527, idd_bias_ua=312.39, idd_ma=5.0668, iref_ua=89.201, vbase_drop_mv=49.495, full_sw_ma=4.0123, settle_up_ns=0.39032, error_up_pct=0.35914, settle_down_ns=28.128, error_down_pct=1.3357, nbias_step_pct=0.42249; row dac_nbias_step, met on the schematic: 0.422486 % (at most 1) at passives_low_band
   * - passives_low_band
     - detector
     - trip_found=0.37321, vpk_high=0.34963, vpk_low=0.33687, threshold=0.12874, sample_high=0.3439, sample_low=0.34282, vpk_before=0.37345, time_upper=6.063e-09, time_lower=6.5676e-09, idd_detector=7.3828e-05, idd_comparator=0.00011797, iref_detector=1.7128e-05, trip_v=0.37321, hold_ripple_mv=1.08, hold_ripple_pct=0.83888, vpk_ripple_mv=12.767, discharge_slew_v_per_ns=0.049551, idd_detector_ua=73.828, idd_comparator_ua=117.97, iref_ua=17.128, supply_ua=208.93; row detector_trip_typical, missed on the schematic: 0.373205 V (at least 0.384, at most 0.416) at passives_low_band; row detector_trip, met on the schematic: 0.373205 V (at least 0.37, at most 0.43) at passives_low_band
   * - passives_low_band
     - iq
     - iq_error_deg=0.056662, lag_deg=90.057
   * - passives_low_band
     - system
     - settle_ns=45.352, amp_v=0.40025..0.40034, idd_ma=8.3625, lag_deg=90.061, iq_error_deg=0.061336, vce_peak_v=1.255, f_ghz=9.6798, code=10, bit_skew_ns=0.020804, bit_edge_ns=0.072165, buffer_vbc_v=0.21258; row quadrature_typical, met on the schematic: 90.0613 deg (at least 80, at most 100) at passives_low_band; row quadrature, met on the schematic: 90.0613 deg (at least 80, at most 100) at passives_low_band; row settle, met on the schematic: 45.3522 ns (at most 80) at passives_low_band; row amplitude, met on the schematic: 0.400343 V (at least 0.3, at most 0.5) at passives_low_band; 2 values from 0.40025 to 0.40034; row iq_error, met on the schematic: 0.061336 deg (at most 3) at passives_low_band; row iq_error_stretch, met on the schematic: 0.061336 deg (at most 1.5) at passives_low_band; row supply_current, met on the schematic: 8.36246 mA (at most 16) at passives_low_band; row vce_peak, met on the schematic: 1.25503 V (at most 1.5) at passives_low_band; row bit_skew, met on the schematic: 0.0208036 ns (at most 0.2) at passives_low_band; row bit_edge, met on the schematic: 0.0721647 ns (at most 0.3) at passives_low_band; row buffer_saturation, met on the schematic: 0.212579 V (at most 0.4) at passives_low_band
   * - passives_low_band
     - tune
     - band=4, held_code=10, band_f_ghz=9.1988..10.378, band_sum_error_pct=-0.010232, vtune_v=0.00030395..1.1948, f_ghz=9.4407..10.775, amp_v=0.4103..0.50722, gain_ghz_per_v=0.21502..1.9668, f_min_ghz=9.4407, f_max_ghz=10.775, margin_low_pct=2.6733, margin_high_pct=4.6156, gain_ratio=1.1033; row tune_low, met on the schematic: 9.44069 GHz (at most 9.7) at passives_low_band; row tune_high, met on the schematic: 10.7754 GHz (at least 10.3) at passives_low_band; row tune_amplitude, missed on the schematic: 0.507224 V (at least 0.3, at most 0.5) at passives_low_band; 26 values from 0.4103 to 0.50722, 8 outside; row tune_gain, met on the schematic: 1.10332 (at most 3) at passives_low_band
   * - passives_high_band
     - dac
     - lsb_sw_ua=96.452, lsb_cpl_ua=49.168, idd_bias_ua=232.94, idd_ma=3.7216, iref_ua=86.93, vbase_drop_mv=30.445, full_sw_ma=2.8578, settle_up_ns=0.58828, error_up_pct=0.22774, settle_down_ns=4.6503, error_down_pct=0.98334, nbias_step_pct=0.2613; row dac_nbias_step, met on the schematic: 0.261302 % (at most 1) at passives_high_band
   * - passives_high_band
     - detector
     - trip_found=0.42642, vpk_high=0.23908, vpk_low=0.21861, threshold=0.12893, sample_high=0.22976, sample_low=0.22825, vpk_before=0.24471, time_upper=6.0135e-09, time_lower=6.3679e-09, idd_detector=6.7144e-05, idd_comparator=7.4901e-05, iref_detector=2.1279e-05, trip_v=0.42642, hold_ripple_mv=1.5072, hold_ripple_pct=1.169, vpk_ripple_mv=20.466, discharge_slew_v_per_ns=0.07055, idd_detector_ua=67.144, idd_comparator_ua=74.901, iref_ua=21.279, supply_ua=163.32; row detector_trip_typical, missed on the schematic: 0.426416 V (at least 0.384, at most 0.416) at passives_high_band; row detector_trip, met on the schematic: 0.426416 V (at least 0.37, at most 0.43) at passives_high_band
   * - passives_high_band
     - iq
     - iq_error_deg=0.042979, lag_deg=90.043
   * - passives_high_band
     - system
     - settle_ns=35.755, amp_v=0.45513..0.4553, idd_ma=6.9767, lag_deg=90.064, iq_error_deg=0.063684, vce_peak_v=1.303, f_ghz=10.292, code=14, bit_skew_ns=0.045121, bit_edge_ns=0.14463, buffer_vbc_v=0.16476; row quadrature_typical, met on the schematic: 90.0637 deg (at least 80, at most 100) at passives_high_band; row quadrature, met on the schematic: 90.0637 deg (at least 80, at most 100) at passives_high_band; row settle, met on the schematic: 35.7553 ns (at most 80) at passives_high_band; row amplitude, met on the schematic: 0.455295 V (at least 0.3, at most 0.5) at passives_high_band; 2 values from 0.45513 to 0.4553; row iq_error, met on the schematic: 0.0636844 deg (at most 3) at passives_high_band; row iq_error_stretch, met on the schematic: 0.0636844 deg (at most 1.5) at passives_high_band; row supply_current, met on the schematic: 6.97666 mA (at most 16) at passives_high_band; row vce_peak, met on the schematic: 1.30296 V (at most 1.5) at passives_high_band; row bit_skew, met on the schematic: 0.0451211 ns (at most 0.2) at passives_high_band; row bit_edge, met on the schematic: 0.144633 ns (at most 0.3) at passives_high_band; row buffer_saturation, met on the schematic: 0.164764 V (at most 0.4) at passives_high_band
   * - passives_high_band
     - tune
     - band=13, held_code=15, band_f_ghz=9.8589..10.893, band_sum_error_pct=0.034035, vtune_v=0.00044106..1.1946, f_ghz=9.3905..10.392, amp_v=0.43995..0.51312, gain_ghz_per_v=0.14144..1.5969, f_min_ghz=9.3905, f_max_ghz=10.392, margin_low_pct=3.1912, margin_high_pct=0.89252, gain_ratio=1.5734; row tune_low, met on the schematic: 9.39046 GHz (at most 9.7) at passives_high_band; row tune_high, met on the schematic: 10.3919 GHz (at least 10.3) at passives_high_band; row tune_amplitude, missed on the schematic: 0.51312 V (at least 0.3, at most 0.5) at passives_high_band; 26 values from 0.43995 to 0.51312, 12 outside; row tune_gain, met on the schematic: 1.57336 (at most 3) at passives_high_band
