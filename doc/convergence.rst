Solver convergence of the transient figures
============================================

This file is written by crossings/convergence.py (``make convergence``). Each transient bench ran with ``signoff sim`` at the sign-off tolerance (reltol 1e-4) and ten times tighter (reltol 1e-5), with mismatch samples left out. A figure counts as converged where it moves by less than a tenth of its margin to the limit. All runs simulate the schematic, with any drawn block extracted.

tt
--

.. list-table::
   :header-rows: 1

   * - figure
     - reltol 1e-4
     - reltol 1e-5
     - change
   * - linearity.inl_pct
     - 0.2879
     - failed
     - 
   * - linearity.output_swing_v
     - 0.35543
     - failed
     - 
   * - linearity.pd_swing_v
     - 0.35591
     - failed
     - 
   * - row_time.t_low_short
     - 1.5084e-05
     - failed
     - 
   * - row_time.t_high_short
     - 2.5086e-05
     - failed
     - 
   * - row_time.t_low_long
     - 0.00017148
     - failed
     - 
   * - row_time.t_high_long
     - 0.00022058
     - failed
     - 
   * - row_time.read_low_short
     - 0.0016452
     - failed
     - 
   * - row_time.top_low_short
     - 0.0016463
     - failed
     - 
   * - row_time.bottom_low_short
     - 0.0016314
     - failed
     - 
   * - row_time.range_low_short
     - 0
     - failed
     - 
   * - row_time.read_high_short
     - 0.0043865
     - failed
     - 
   * - row_time.top_high_short
     - 0.0043873
     - failed
     - 
   * - row_time.bottom_high_short
     - 0.0043763
     - failed
     - 
   * - row_time.range_high_short
     - 1.2
     - failed
     - 
   * - row_time.read_low_long
     - -0.00053281
     - failed
     - 
   * - row_time.top_low_long
     - -0.0005318
     - failed
     - 
   * - row_time.bottom_low_long
     - -0.0005461
     - failed
     - 
   * - row_time.range_low_long
     - 0
     - failed
     - 
   * - row_time.read_high_long
     - -0.002861
     - failed
     - 
   * - row_time.top_high_long
     - -0.0028595
     - failed
     - 
   * - row_time.bottom_high_long
     - -0.002881
     - failed
     - 
   * - row_time.range_high_long
     - 1.2
     - failed
     - 
   * - row_time.dark_shift_mv
     - 2.178
     - failed
     - 
   * - row_time.dark_shift_high_mv
     - 7.2475
     - failed
     - 
   * - row_time.drift_mv
     - 0.021442
     - failed
     - 
   * - frame.read_error_pct
     - 0.39851
     - failed
     - 
   * - frame.power_uw
     - 267.87
     - failed
     - 
   * - frame.col_min_v
     - 0.4226
     - failed
     - 
   * - frame.pd_error_mv
     - 5.3968
     - failed
     - 
   * - frame.rd_margin_v
     - 1.5471
     - failed
     - 
   * - frame.ota_margin_v
     - 0.53114
     - failed
     - 
   * - frame.hold_margin_v
     - 0.85104
     - failed
     - 
   * - frame.vtaper_end_v
     - 2.5577
     - failed
     - 
   * - frame.vtaper_error_mv
     - -0.803
     - failed
     - 
   * - frame.taper_raw_drift_mv
     - -0.086787
     - failed
     - 

signoff sim exited non-zero at reltol 1e-4, 1e-5.

ss_cold at 3.6 V
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - reltol 1e-4
     - reltol 1e-5
     - change
   * - linearity.inl_pct
     - 0.27989
     - failed
     - 
   * - linearity.output_swing_v
     - 0.35112
     - failed
     - 
   * - linearity.pd_swing_v
     - 0.36117
     - failed
     - 
   * - row_time.t_low_short
     - 1.5082e-05
     - failed
     - 
   * - row_time.t_high_short
     - 2.5078e-05
     - failed
     - 
   * - row_time.t_low_long
     - 0.00017149
     - failed
     - 
   * - row_time.t_high_long
     - 0.00022058
     - failed
     - 
   * - row_time.read_low_short
     - -0.0016091
     - failed
     - 
   * - row_time.top_low_short
     - -0.001608
     - failed
     - 
   * - row_time.bottom_low_short
     - -0.0016244
     - failed
     - 
   * - row_time.range_low_short
     - 0
     - failed
     - 
   * - row_time.read_high_short
     - -0.0089675
     - failed
     - 
   * - row_time.top_high_short
     - -0.0089666
     - failed
     - 
   * - row_time.bottom_high_short
     - -0.0089796
     - failed
     - 
   * - row_time.range_high_short
     - 1.08
     - failed
     - 
   * - row_time.read_low_long
     - -0.0055339
     - failed
     - 
   * - row_time.top_low_long
     - -0.0055332
     - failed
     - 
   * - row_time.bottom_low_long
     - -0.0055437
     - failed
     - 
   * - row_time.range_low_long
     - 0
     - failed
     - 
   * - row_time.read_high_long
     - -0.021801
     - failed
     - 
   * - row_time.top_high_long
     - -0.0218
     - failed
     - 
   * - row_time.bottom_high_long
     - -0.021815
     - failed
     - 
   * - row_time.range_high_long
     - 1.08
     - failed
     - 
   * - row_time.dark_shift_mv
     - 3.9248
     - failed
     - 
   * - row_time.dark_shift_high_mv
     - 12.833
     - failed
     - 
   * - row_time.drift_mv
     - 0.016394
     - failed
     - 
   * - frame.read_error_pct
     - 0.39592
     - failed
     - 
   * - frame.power_uw
     - 287.17
     - failed
     - 
   * - frame.col_min_v
     - 0.36437
     - failed
     - 
   * - frame.pd_error_mv
     - -5.8918
     - failed
     - 
   * - frame.rd_margin_v
     - 1.7409
     - failed
     - 
   * - frame.ota_margin_v
     - 0.77869
     - failed
     - 
   * - frame.hold_margin_v
     - 1.052
     - failed
     - 
   * - frame.vtaper_end_v
     - 2.6745
     - failed
     - 
   * - frame.vtaper_error_mv
     - -0.30888
     - failed
     - 
   * - frame.taper_raw_drift_mv
     - -0.032264
     - failed
     - 

signoff sim exited non-zero at reltol 1e-4, 1e-5.

