Crossings
=========

This file is written by crossings/run.py (``make crossings``) from one ``signoff sim`` run of crossings/crossings.toml at each crossing, with mismatch samples left out. The figures are schematic simulations unless a block is drawn, in which case its extracted netlist is simulated. Rows are judged at the crossing against the specification's limits.

ss_cold_3v6: ss transistors, wcs passives, -40 C, 3.6 V
-------------------------------------------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.57418, hard_uv=425.92, feedback_uv=244.56, hard_ktc_error_pct=2.4824, ratio_10ghz=0.5381, ratio_1thz=0.5743, ratio_1phz=0.57418, ratio_voltage=0.93017, node_cap_ff=18.638, node_cap_hard_ff=18.636, pd_v=1.7386
* reset_loop (otter_rst_ota, otter_bias): pm_deg=75.423, pm_taper_deg=33.344, dc_gain_db=52.663, gm_rz_gsf=3.6657, g_end_ns=4.9437, pixel_pole_khz=55.867, pixel_cap_ff=14.084, replica_pm_deg=87.805, taper_replica_pm_deg=83.599, vtaper_buffer_pm_deg=71.348, vtaper_v=2.6745, replica_error_mv=-0.02189, pd_v=1.7386
* readout_noise (otter_colsrc): pixel_follower_uv=60.112, column_source_uv=56.48, amp_uv=79.743, bias_uv=43.768, follower_uv=22.582, hold_ktc_uv=25.096, az_uv=1.9054, bench_uv=12.879, gain_pd=3.1972, az_settle_tau_ns=98.174, az_unsettled_pct=1.0217, top_decade_pct=0.15642, pixel_uv=128.01
* ds_amp_loop (otter_dsamp): pm_high_deg=84.292, crossover_high_mhz=1.5503, pm_low_deg=76.353, crossover_low_mhz=3.5781, pm_deg=76.353
* gain (otter_hold, otter_lvlshift): signal_level=0.24701..0.67029, reset_level=0.69517..0.69529, difference=0.049753..0.8911, high=3.9778, low=0.9983, offset_mv=-1.2094

No row was missed.

ff_hot_3v0: ff transistors, bcs passives, 85 C, 3.0 V
-----------------------------------------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.60162, hard_uv=530.48, feedback_uv=319.15, hard_ktc_error_pct=2.3351, ratio_10ghz=0.55763, ratio_1thz=0.60228, ratio_1phz=0.60162, ratio_voltage=0.94722, node_cap_ff=18.401, node_cap_hard_ff=18.402, pd_v=1.7617
* reset_loop (otter_rst_ota, otter_bias): pm_deg=72.821, pm_taper_deg=39.358, dc_gain_db=50.787, gm_rz_gsf=3.0266, g_end_ns=5.3691, pixel_pole_khz=62.007, pixel_cap_ff=13.781, replica_pm_deg=87.326, taper_replica_pm_deg=81.94, vtaper_buffer_pm_deg=70.43, vtaper_v=2.441, replica_error_mv=-0.037475, pd_v=1.7617
* readout_noise (otter_colsrc): pixel_follower_uv=74.484, column_source_uv=82.823, amp_uv=112.49, bias_uv=66.685, follower_uv=29.419, hold_ktc_uv=31.185, az_uv=4.5315, bench_uv=15.32, gain_pd=3.1889, az_settle_tau_ns=110.68, az_unsettled_pct=1.7148, top_decade_pct=0.12925, pixel_uv=177.77
* ds_amp_loop (otter_dsamp): pm_high_deg=83.742, crossover_high_mhz=1.351, pm_low_deg=75.889, crossover_low_mhz=3.1077, pm_deg=75.889
* gain (otter_hold, otter_lvlshift): signal_level=0.24723..0.67073, reset_level=0.6956..0.69572, difference=0.049804..0.89207, high=3.987, low=0.99917, offset_mv=-2.7795

No row was missed.

tt_3v0: tt, 27 C, 3.0 V
-----------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.58937, hard_uv=483.36, feedback_uv=284.87, hard_ktc_error_pct=2.0808, ratio_10ghz=0.54321, ratio_1thz=0.58946, ratio_1phz=0.58937, ratio_voltage=0.93329, node_cap_ff=18.484, node_cap_hard_ff=18.483, pd_v=1.7529
* reset_loop (otter_rst_ota, otter_bias): pm_deg=74.309, pm_taper_deg=37.223, dc_gain_db=52.227, gm_rz_gsf=3.2451, g_end_ns=4.7896, pixel_pole_khz=54.647, pixel_cap_ff=13.949, replica_pm_deg=87.662, taper_replica_pm_deg=82.876, vtaper_buffer_pm_deg=70.915, vtaper_v=2.5569, replica_error_mv=-0.030468, pd_v=1.7529
* readout_noise (otter_colsrc): pixel_follower_uv=67.881, column_source_uv=69.819, amp_uv=96.182, bias_uv=54.653, follower_uv=26.263, hold_ktc_uv=28.566, az_uv=3.5141, bench_uv=14.097, gain_pd=3.1869, az_settle_tau_ns=107.89, az_unsettled_pct=1.5438, top_decade_pct=0.1404, pixel_uv=153.09
* ds_amp_loop (otter_dsamp): pm_high_deg=84.595, crossover_high_mhz=1.4148, pm_low_deg=77.182, crossover_low_mhz=3.2628, pm_deg=77.182
* gain (otter_hold, otter_lvlshift): signal_level=0.2475..0.67095, reset_level=0.69582..0.69595, difference=0.049774..0.89185, high=3.9848, low=0.99884, offset_mv=-2.3413

No row was missed.

tt_3v6: tt, 27 C, 3.6 V
-----------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.58953, hard_uv=485.45, feedback_uv=286.19, hard_ktc_error_pct=2.5891, ratio_10ghz=0.55369, ratio_1thz=0.59011, ratio_1phz=0.58953, ratio_voltage=0.94317, node_cap_ff=18.508, node_cap_hard_ff=18.507, pd_v=1.7503
* reset_loop (otter_rst_ota, otter_bias): pm_deg=74.912, pm_taper_deg=36.926, dc_gain_db=51.825, gm_rz_gsf=3.3493, g_end_ns=5.536, pixel_pole_khz=63.329, pixel_cap_ff=13.913, replica_pm_deg=87.623, taper_replica_pm_deg=82.837, vtaper_buffer_pm_deg=70.667, vtaper_v=2.5582, replica_error_mv=-0.030334, pd_v=1.7503
* readout_noise (otter_colsrc): pixel_follower_uv=68.054, column_source_uv=69.518, amp_uv=96.493, bias_uv=54.607, follower_uv=26.159, hold_ktc_uv=28.463, az_uv=3.0772, bench_uv=14.235, gain_pd=3.1985, az_settle_tau_ns=104.87, az_unsettled_pct=1.3693, top_decade_pct=0.14102, pixel_uv=153.18
* ds_amp_loop (otter_dsamp): pm_high_deg=83.825, crossover_high_mhz=1.4336, pm_low_deg=75.833, crossover_low_mhz=3.302, pm_deg=75.833
* gain (otter_hold, otter_lvlshift): signal_level=0.24669..0.6701, reset_level=0.69498..0.6951, difference=0.049774..0.89154, high=3.9811, low=0.9986, offset_mv=-1.7831

No row was missed.

ss_bcs: ss transistors, bcs passives, -40 C, 3.0 V
--------------------------------------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.58331, hard_uv=427.26, feedback_uv=249.23, hard_ktc_error_pct=1.6917, ratio_10ghz=0.53547, ratio_1thz=0.5833, ratio_1phz=0.58331, ratio_voltage=0.92813, node_cap_ff=18.238, node_cap_hard_ff=18.235, pd_v=1.7414
* reset_loop (otter_rst_ota, otter_bias): pm_deg=71.05, pm_taper_deg=37.269, dc_gain_db=53.399, gm_rz_gsf=3.3142, g_end_ns=4.6482, pixel_pole_khz=53.878, pixel_cap_ff=13.731, replica_pm_deg=87.17, taper_replica_pm_deg=82.342, vtaper_buffer_pm_deg=70.064, vtaper_v=2.6763, replica_error_mv=-0.022247, pd_v=1.7414
* readout_noise (otter_colsrc): pixel_follower_uv=62.781, column_source_uv=65.351, amp_uv=89.234, bias_uv=52.851, follower_uv=23.864, hold_ktc_uv=25.22, az_uv=1.159, bench_uv=14.021, gain_pd=3.1814, az_settle_tau_ns=86.402, az_unsettled_pct=0.54713, top_decade_pct=0.14834, pixel_uv=142.73
* ds_amp_loop (otter_dsamp): pm_high_deg=83.824, crossover_high_mhz=1.7337, pm_low_deg=75.6, crossover_low_mhz=3.9793, pm_deg=75.6
* gain (otter_hold, otter_lvlshift): signal_level=0.24792..0.67116, reset_level=0.69604..0.69617, difference=0.049751..0.88959, high=3.9699, low=0.99845, offset_mv=-0.80523

No row was missed.

ff_wcs: ff transistors, wcs passives, 85 C, 3.6 V
-------------------------------------------------

signoff sim exit status 0.

* reset_noise (otter_pixel): ratio=0.59091, hard_uv=524.96, feedback_uv=310.21, hard_ktc_error_pct=2.3488, ratio_10ghz=0.54521, ratio_1thz=0.59097, ratio_1phz=0.59091, ratio_voltage=0.93624, node_cap_ff=18.795, node_cap_hard_ff=18.796, pd_v=1.7616
* reset_loop (otter_rst_ota, otter_bias): pm_deg=76.226, pm_taper_deg=36.031, dc_gain_db=50.706, gm_rz_gsf=3.2499, g_end_ns=4.6769, pixel_pole_khz=52.563, pixel_cap_ff=14.161, replica_pm_deg=87.972, taper_replica_pm_deg=83.311, vtaper_buffer_pm_deg=71.785, vtaper_v=2.4358, replica_error_mv=-0.037044, pd_v=1.7616
* readout_noise (otter_colsrc): pixel_follower_uv=71.053, column_source_uv=71.153, amp_uv=100.22, bias_uv=54.508, follower_uv=27.804, hold_ktc_uv=30.991, az_uv=6.6416, bench_uv=14.014, gain_pd=3.2089, az_settle_tau_ns=126.43, az_unsettled_pct=2.846, top_decade_pct=0.15309, pixel_uv=158.43
* ds_amp_loop (otter_dsamp): pm_high_deg=84.458, crossover_high_mhz=1.2068, pm_low_deg=77.156, crossover_low_mhz=2.7902, pm_deg=77.156
* gain (otter_hold, otter_lvlshift): signal_level=0.24633..0.66986, reset_level=0.69473..0.69485, difference=0.049836..0.893, high=3.992, low=0.99885, offset_mv=-3.0435

No row was missed.

