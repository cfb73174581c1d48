Crossings
=========

Each section of this file is written by the script that it names, from runs outside CI. A script rewrites its own section and leaves the others as they are.

.. section written by crossings/run.py

Block benches at the crossings
------------------------------

crossings/run.py (``make crossings``) made one ``signoff sim`` run of crossings/crossings.toml at each crossing, with mismatch samples left out. The figures are schematic simulations unless a block is drawn, in which case its extracted netlist is simulated. Rows are judged at the crossing against the specification's limits.

ss_cold_3v6: ss transistors, wcs passives, -40 C, 3.6 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.55191, hard_uv=425.92, feedback_uv=235.07, hard_ktc_error_pct=2.4824, ratio_10ghz=0.51065, ratio_1thz=0.55134, ratio_1phz=0.55191, ratio_voltage=0.91733, node_cap_ff=18.638, node_cap_hard_ff=18.636, pd_v=1.739
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=91.508, pm_taper_deg=33.12, dc_gain_db=12.919, gm_rz_gsf=3.6149, r_z_kohm=303.17, r_buf_kohm=8.7211, r_buf_peak_kohm=10.141, g_end_ns=4.8576, pixel_pole_khz=54.91, pixel_cap_ff=14.08, replica_pm_deg=87.804, taper_replica_pm_deg=83.601, vtaper_buffer_pm_deg=71.339, rdref_buffer_pm_deg=64.685, vtaper_v=2.6745, replica_error_mv=0.31474, rdref_offset_mv=1.5009, pd_v=1.739
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=60.111, column_source_uv=56.494, amp_uv=76.388, bias_uv=43.715, follower_uv=22.58, hold_ktc_uv=23.886, az_uv=1.9067, bench_uv=26.284, gain_pd=3.1972, hold_c_pf=1.1039, az_settle_tau_ns=98.213, az_unsettled_pct=1.0236, top_decade_pct=0.15702, pixel_uv=127.77
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=84.302, crossover_high_mhz=1.5498, pm_low_deg=76.364, crossover_low_mhz=3.5787, pm_deg=76.364
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.247..0.67028, reset_level=0.69517..0.69529, difference=0.049761..0.8911, high=3.9774, low=0.9983, offset_mv=-1.1244

No row was missed.

ff_hot_3v0: ff transistors, bcs passives, 85 C, 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.57345, hard_uv=530.48, feedback_uv=304.2, hard_ktc_error_pct=2.3351, ratio_10ghz=0.52366, ratio_1thz=0.57331, ratio_1phz=0.57345, ratio_voltage=0.93066, node_cap_ff=18.401, node_cap_hard_ff=18.402, pd_v=1.7619
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=97.063, pm_taper_deg=38.602, dc_gain_db=11.384, gm_rz_gsf=3.0347, r_z_kohm=253.26, r_buf_kohm=11.198, r_buf_peak_kohm=12.957, g_end_ns=5.3329, pixel_pole_khz=61.596, pixel_cap_ff=13.78, replica_pm_deg=87.327, taper_replica_pm_deg=81.941, vtaper_buffer_pm_deg=70.424, rdref_buffer_pm_deg=65.684, vtaper_v=2.441, replica_error_mv=0.16267, rdref_offset_mv=0.74693, pd_v=1.7619
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=74.483, column_source_uv=82.865, amp_uv=107.5, bias_uv=66.447, follower_uv=29.416, hold_ktc_uv=32.793, az_uv=4.5356, bench_uv=36.54, gain_pd=3.1889, hold_c_pf=0.90433, az_settle_tau_ns=110.74, az_unsettled_pct=1.7186, top_decade_pct=0.12897, pixel_uv=178
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=83.756, crossover_high_mhz=1.3505, pm_low_deg=75.9, crossover_low_mhz=3.1083, pm_deg=75.9
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.24722..0.67072, reset_level=0.6956..0.69572, difference=0.049819..0.89206, high=3.9864, low=0.99916, offset_mv=-2.6458

No row was missed.

tt_3v0: tt, 27 C, 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.56455, hard_uv=483.36, feedback_uv=272.88, hard_ktc_error_pct=2.0808, ratio_10ghz=0.51326, ratio_1thz=0.56391, ratio_1phz=0.56455, ratio_voltage=0.91895, node_cap_ff=18.484, node_cap_hard_ff=18.483, pd_v=1.7531
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=95.804, pm_taper_deg=36.811, dc_gain_db=11.946, gm_rz_gsf=3.2292, r_z_kohm=278.28, r_buf_kohm=10.068, r_buf_peak_kohm=11.634, g_end_ns=4.7593, pixel_pole_khz=54.306, pixel_cap_ff=13.948, replica_pm_deg=87.662, taper_replica_pm_deg=82.877, vtaper_buffer_pm_deg=70.91, rdref_buffer_pm_deg=65.493, vtaper_v=2.5569, replica_error_mv=0.12155, rdref_offset_mv=0.59735, pd_v=1.7531
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=67.88, column_source_uv=69.844, amp_uv=92.002, bias_uv=54.52, follower_uv=26.26, hold_ktc_uv=28.507, az_uv=3.5165, bench_uv=31.413, gain_pd=3.1869, hold_c_pf=1.0041, az_settle_tau_ns=107.94, az_unsettled_pct=1.5467, top_decade_pct=0.14051, pixel_uv=153.05
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=84.607, crossover_high_mhz=1.4143, pm_low_deg=77.192, crossover_low_mhz=3.2634, pm_deg=77.192
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.2475..0.67095, reset_level=0.69582..0.69595, difference=0.049787..0.89183, high=3.9841, low=0.99882, offset_mv=-2.2065

No row was missed.

tt_3v6: tt, 27 C, 3.6 V
~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.56456, hard_uv=485.45, feedback_uv=274.06, hard_ktc_error_pct=2.589, ratio_10ghz=0.52311, ratio_1thz=0.5644, ratio_1phz=0.56456, ratio_voltage=0.92852, node_cap_ff=18.508, node_cap_hard_ff=18.507, pd_v=1.7506
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=93.143, pm_taper_deg=36.091, dc_gain_db=12.18, gm_rz_gsf=3.3259, r_z_kohm=278.28, r_buf_kohm=9.9224, r_buf_peak_kohm=11.456, g_end_ns=5.4539, pixel_pole_khz=62.394, pixel_cap_ff=13.912, replica_pm_deg=87.624, taper_replica_pm_deg=82.839, vtaper_buffer_pm_deg=70.662, rdref_buffer_pm_deg=65.368, vtaper_v=2.5582, replica_error_mv=0.34698, rdref_offset_mv=1.5622, pd_v=1.7506
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=68.053, column_source_uv=69.542, amp_uv=92.368, bias_uv=54.481, follower_uv=26.157, hold_ktc_uv=28.404, az_uv=3.0797, bench_uv=31.358, gain_pd=3.1985, hold_c_pf=1.0041, az_settle_tau_ns=104.92, az_unsettled_pct=1.3721, top_decade_pct=0.14112, pixel_uv=153.14
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=83.837, crossover_high_mhz=1.4331, pm_low_deg=75.845, crossover_low_mhz=3.3025, pm_deg=75.845
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.24668..0.67009, reset_level=0.69498..0.6951, difference=0.049785..0.89154, high=3.9807, low=0.9986, offset_mv=-1.6766

No row was missed.

ss_bcs: ss transistors, bcs passives, -40 C, 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.55639, hard_uv=427.26, feedback_uv=237.72, hard_ktc_error_pct=1.6917, ratio_10ghz=0.50293, ratio_1thz=0.55558, ratio_1phz=0.55639, ratio_voltage=0.91277, node_cap_ff=18.238, node_cap_hard_ff=18.235, pd_v=1.7415
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=96.851, pm_taper_deg=36.795, dc_gain_db=12.143, gm_rz_gsf=3.2963, r_z_kohm=248.05, r_buf_kohm=8.8109, r_buf_peak_kohm=10.558, g_end_ns=4.618, pixel_pole_khz=53.531, pixel_cap_ff=13.73, replica_pm_deg=87.169, taper_replica_pm_deg=82.344, vtaper_buffer_pm_deg=70.058, rdref_buffer_pm_deg=63.183, vtaper_v=2.6763, replica_error_mv=0.094648, rdref_offset_mv=0.46841, pd_v=1.7415
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=62.78, column_source_uv=65.377, amp_uv=84.764, bias_uv=52.686, follower_uv=23.861, hold_ktc_uv=26.527, az_uv=1.161, bench_uv=31.24, gain_pd=3.1814, hold_c_pf=0.90393, az_settle_tau_ns=86.448, az_unsettled_pct=0.54867, top_decade_pct=0.14795, pixel_uv=142.92
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=83.84, crossover_high_mhz=1.7331, pm_low_deg=75.608, crossover_low_mhz=3.9802, pm_deg=75.608
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.24791..0.67115, reset_level=0.69604..0.69617, difference=0.049756..0.8896, high=3.9696, low=0.99845, offset_mv=-0.7394

No row was missed.

ff_wcs: ff transistors, wcs passives, 85 C, 3.6 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff sim exit status 0.

* reset_noise (otter_pixel, schematic): ratio=0.56795, hard_uv=524.96, feedback_uv=298.15, hard_ktc_error_pct=2.3487, ratio_10ghz=0.51748, ratio_1thz=0.56735, ratio_1phz=0.56795, ratio_voltage=0.9229, node_cap_ff=18.795, node_cap_hard_ff=18.796, pd_v=1.7618
* reset_loop (otter_rst_ota, otter_bias, schematic): pm_deg=94.716, pm_taper_deg=35.574, dc_gain_db=11.925, gm_rz_gsf=3.2342, r_z_kohm=309.54, r_buf_kohm=11.26, r_buf_peak_kohm=12.731, g_end_ns=4.6464, pixel_pole_khz=52.22, pixel_cap_ff=14.161, replica_pm_deg=87.973, taper_replica_pm_deg=83.312, vtaper_buffer_pm_deg=71.779, rdref_buffer_pm_deg=67.176, vtaper_v=2.4358, replica_error_mv=0.15345, rdref_offset_mv=0.75143, pd_v=1.7618
* readout_noise (otter_colsrc, schematic with the extracted amplifier): pixel_follower_uv=71.052, column_source_uv=71.176, amp_uv=96.467, bias_uv=54.422, follower_uv=27.802, hold_ktc_uv=29.49, az_uv=6.6425, bench_uv=30.603, gain_pd=3.2089, hold_c_pf=1.1044, az_settle_tau_ns=126.48, az_unsettled_pct=2.8502, top_decade_pct=0.15376, pixel_uv=158.13
* ds_amp_loop (otter_dsamp, schematic with the extracted amplifier): pm_high_deg=84.466, crossover_high_mhz=1.2064, pm_low_deg=77.168, crossover_low_mhz=2.7906, pm_deg=77.168
* gain (otter_hold, otter_lvlshift, schematic with the extracted amplifier): signal_level=0.24633..0.66985, reset_level=0.69473..0.69485, difference=0.049858..0.89288, high=3.9903, low=0.99882, offset_mv=-2.7696

No row was missed.

.. end of the section written by crossings/run.py

.. section written by crossings/beyond.py

Row time on the lowest-conductance sample, and start-up at the supply ends
---------------------------------------------------------------------------

crossings/beyond.py (``make corners-beyond``) made these runs on commit 6fa5f0e (2026-12-26). The reset_loop bench is a schematic. row_time and startup simulate the schematic with the extracted amplifier, and the other analog blocks are schematics.

Lowest end-of-taper conductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` ran reset_loop at ss_cold with 10 mismatch samples. Sample n is drawn with ``.option seed=n``. The kit's models draw each device's deviations with agauss as the netlist is expanded, so one seed gives other values in a deck that holds other devices or holds them in another order. A row_time run of the same seed is therefore not the same column. The values that sample 8 drew for every device of otter_pixel, otter_colsrc, otter_rst_ota and otter_bias were read from its expanded netlist and set by ``alter`` on the same devices of otter_column in the nominal row_time deck, before the transient. The drawn otter_dsamp, the hold stage, the level shifters and the bench devices stay nominal.

.. list-table::
   :header-rows: 1

   * - sample
     - g_end (nS)
   * - 1
     - 2.039
   * - 2
     - 3.892
   * - 3
     - 2.213
   * - 4
     - 3.424
   * - 5
     - 2.089
   * - 6
     - 8.713
   * - 7
     - 2.205
   * - 8 (lowest)
     - 1.824
   * - 9
     - 2.761
   * - 10
     - 9.425
   * - nominal
     - 4.02

The transfer was checked on reset_loop itself. Its nominal ss_cold deck with the 301 drawn values set by ``alter`` read g_end 1.824 nS and pd 1.7515 V, against 1.824 nS from sample 8 itself.

Row time
~~~~~~~~

The limit is 2 mV. The co-simulated figure is the deck run with the sequencer in Icarus at the sign-off reltol of 1e-4, and the replayed figures come from the same deck with the sequencer's recorded edges as PWL sources (doc/convergence.rst gives the method).

.. list-table::
   :header-rows: 1

   * - run
     - dark_shift_mv
     - drift_mv
   * - nominal, co-simulated, 1e-4 (signoff sim)
     - 0.03837
     - 0.011
   * - sample 8, co-simulated, 1e-4
     - 0.6586
     - 0.0121
   * - sample 8, replayed, 1e-4
     - 0.6261
     - 0.0121
   * - sample 8, replayed, 1e-5
     - 0.6453
     - 0.0125

On sample 8 the row time reads 0.6586 mV, so its margin is 1.341 mV. Tightening reltol from 1e-4 to 1e-5 moved it by 0.0192 mV, where 0.134 mV is allowed, so the figure is converged and meets its limit.

Start-up at the supply ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` ran startup with ``--corner`` and ``--at vdd``. The limit of startup_second_row is 2 mV.

.. list-table::
   :header-rows: 1

   * - point
     - second_row_mv
     - first_row_mv
     - third_row_mv
     - rdref_first_row_mv
     - verdict
   * - ss_cold, 3.6 V, -40 C
     - 1.158
     - 54.31
     - 0.433
     - 4.268
     - met
   * - ff_hot, 3.0 V, 85 C
     - 1.314
     - 67.83
     - 0.5148
     - 8.303
     - met

.. end of the section written by crossings/beyond.py
