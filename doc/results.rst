.. written by doc/results.py from the sign-off run named below, do not edit by hand

Every figure in these tables comes from `bash .ci/run` on a clean clone of commit 525573d (2026-12-25). They are simulations in ngspice with the PDK's models, except where the source says model, RTL or routed layout. Every bench that contains otter_dsamp simulates its extracted netlist, and the other analog blocks are schematics with junction areas and estimated wire loads. A mismatch row gives the worst of its fixed-seed samples at each corner, and a row that names its own supply gives it in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 40 10 9 9 9 14 9

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
     - status
   * - reset_noise_ratio: rms noise charge that the reset channel leaves on the pixel node, over the node capacitance: feedback reset at the final taper bias over hard reset with the switch fully on; .noise estimates at fixed bias of the reset channel current at the pixel node, divided by 2 pi f and integrated
     - at most 0.75
     - 0.5889
     - 0.5721
     - 0.6006
     - schematic
     - met
   * - reset_noise_ratio_mismatch: reset-noise ratio over ten fixed-seed mismatch samples at every corner
     - at most 0.75
     - 0.6293 (10 samples)
     - 0.6195 (10 samples)
     - 0.6363 (10 samples)
     - schematic
     - met
   * - reset_loop_pm_mismatch: phase margin of the reset loop at the end of the taper over ten fixed-seed mismatch samples at every corner
     - at least 55 deg
     - 73.04 (10 samples)
     - 72.45 (10 samples)
     - 72.01 (10 samples)
     - schematic
     - met
   * - reset_loop_pm_taper_mismatch: worst phase margin of the reset loop over the taper over ten fixed-seed mismatch samples at every corner
     - at least 30 deg
     - 33.97 (10 samples)
     - 30.92 (10 samples)
     - 35.62 (10 samples)
     - schematic
     - met
   * - reset_noise_ratio_stretch: stretch goal of the reset-noise ratio
     - at most 0.6
     - 0.5889
     - 0.5721
     - 0.6006
     - schematic
     - stretch, missed
   * - readout_noise: readout-chain noise, high range, referred to the pixel node, reset noise excluded; .noise estimate through the double-sampling transfer
     - at most 300 uV
     - 153.2
     - 127.7
     - 177.5
     - schematic with the extracted amplifier
     - met
   * - readout_noise_stretch: stretch goal of the readout-chain noise
     - at most 200 uV
     - 153.2
     - 127.7
     - 177.5
     - schematic with the extracted amplifier
     - stretch, met
   * - gain_high: column to held differential output, high range, 4.0 within 3%
     - at least 3.88, at most 4.12
     - 3.982
     - 3.98
     - 3.982
     - schematic with the extracted amplifier
     - met
   * - gain_low: column to held differential output, low range, 1.0 within 2%
     - at least 0.98, at most 1.02
     - 0.9987
     - 0.9985
     - 0.999
     - schematic with the extracted amplifier
     - met
   * - gain_high_mismatch: high-range gain over ten fixed-seed mismatch samples at typical
     - at least 3.88, at most 4.12
     - 3.968 (10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - gain_low_mismatch: low-range gain over ten fixed-seed mismatch samples at typical
     - at least 0.98, at most 1.02
     - 0.9972 (10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - offset: untrimmed offset of the held differential output at zero column step, reported as mean plus and minus three sigma
     - reported
     - -5.944 to 2.46 (3sigma of 10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - reported
   * - row_time: full dark low-range read in a 5 us row against the same read in a 50 us row, absolute difference
     - at most 2 mV
     - 2.178
     - 3.309
     - 1.137
     - schematic with the extracted amplifier
     - missed, pending
   * - inl: low-range integral nonlinearity, best-fit line over 11 exposure levels, in percent of the 0.5 V pixel swing
     - at most 1 %
     - 0.4951
     - 0.5694
     - 0.4797
     - schematic with the extracted amplifier
     - met
   * - reset_loop_pm: phase margin of the reset loop at the end of the taper
     - at least 55 deg
     - 74.71
     - 74.81
     - 73.54
     - schematic
     - met
   * - reset_loop_pm_taper: worst phase margin of the reset loop over the taper, from the reset switch fully on to the final taper bias
     - at least 30 deg
     - 36.59
     - 34.31
     - 38.15
     - schematic
     - met
   * - replica_loop_pm: phase margin of the replica loop that sets the final taper bias
     - at least 45 deg
     - 87.64
     - 87.83
     - 87.27
     - schematic
     - met
   * - power: average power per column from every supply in a 5 us row
     - at most 300 uW
     - 267.9
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - function_typical: worst held-output error of a full row read against the nominal gain times the column step, in percent of the range's full-scale output
     - at most 3 %
     - 0.3985
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - function_corners: the same whole-column read at every corner
     - at most 5 %
     - 0.3985
     - 0.391
     - 0.4397
     - schematic with the extracted amplifier
     - met
   * - ds_amp_pm: phase margin of the double-sampling amplifier in its feedback network, worse of the two ranges
     - at least 60 deg
     - 76.27
     - 78.06
     - 74.88
     - schematic with the extracted amplifier
     - met
   * - model_agreement: readout-chain noise of the Python model against the transistor estimate at the same corner
     - at most 10 %
     - 1.453
     - 1.31
     - 1.433
     - model, against the schematic with the extracted amplifier
     - met
   * - model_spread: 99.9th percentile of readout noise over the model's few thousand columns, telegraph noise included; reported
     - reported
     - 160.7
     - 135.1
     - 185.9
     - model, against the schematic with the extracted amplifier
     - reported
   * - logic_bench: logic_bench
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - logic_reset: logic_reset
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_setup: flow_setup
     - at least 0 ns
     - 3.323
     - 
     - 
     - routed layout (OpenROAD, slow and fast Liberty)
     - met
   * - flow_hold: flow_hold
     - at least 0 ns
     - 0.2046
     - 
     - 
     - routed layout (OpenROAD, slow and fast Liberty)
     - met
   * - flow_violations: flow_violations
     - at most 0
     - 0
     - 
     - 
     - routed layout (OpenROAD, slow and fast Liberty)
     - met
   * - reset_loop_pm_hot_low_supply: reset loop margin at the end of the taper, ff_hot process and temperature at 3.0 V
     - at least 55 deg
     - 
     - 
     - 72.82 (vdd=3.0)
     - schematic
     - met
   * - reset_noise_ratio_hot_low_supply: reset-noise ratio, ff_hot process and temperature at 3.0 V
     - at most 0.75
     - 
     - 
     - 0.6016 (vdd=3.0)
     - schematic
     - met
   * - reset_noise_hard_ktc: hard-reset charge noise over the node capacitance against sqrt(kT/C) of that node, in percent
     - at least -5, at most 5 %
     - 2.421
     - 1.76
     - 2.738
     - schematic
     - met
   * - reset_noise_ratio_voltage: reported: rms voltage noise at pd, feedback over hard reset, .noise from 1 Hz to 1 THz; it includes gate noise of the pixel devices that only moves charge inside pd and grows with the upper limit
     - reported
     - 0.9399
     - 0.9176
     - 0.9557
     - schematic
     - reported
   * - startup_second_row: dark low-range read of the second 5 us row after power-up and 30 us of rst_n, against the settled read (mean of rows 9 to 12), absolute difference
     - at most 2 mV
     - 8.2
     - 21.41
     - 1.863
     - schematic with the extracted amplifier
     - missed, pending
   * - taper_replica_pm: phase margin of the follower loop in otter_bias that drives the replica reset channels' gates and sets taper_raw
     - at least 45 deg
     - 82.86
     - 83.64
     - 81.89
     - schematic
     - met
   * - vtaper_buffer_pm: phase margin of the unity-gain vtaper buffer in otter_bias with 1 pF through 200 kOhm
     - at least 60 deg
     - 70.77
     - 71.63
     - 70.22
     - schematic
     - met
   * - two_pixel_dark_shift: dark low-range read in a 5 us row against a 50 us row, two pixels alternating rows on one column with one follower offset by 20 mV, worse pixel
     - at most 2 mV
     - 4.052
     - 5.381
     - 2.755
     - schematic with the extracted amplifier
     - missed, pending
   * - inl_ss_high_supply: low-range integral nonlinearity at ss, -40 C and 3.6 V
     - at most 1 %
     - 
     - 0.5791 (vdd=3.6)
     - 
     - schematic with the extracted amplifier
     - met
   * - row_time_ss_high_supply: dark low-range read in a 5 us row against a 50 us row at ss, -40 C and 3.6 V
     - at most 2 mV
     - 
     - 3.925 (vdd=3.6)
     - 
     - schematic with the extracted amplifier
     - missed, pending
   * - function_ss_high_supply: whole-column read at ss, -40 C and 3.6 V
     - at most 5 %
     - 
     - 0.3959 (vdd=3.6)
     - 
     - schematic with the extracted amplifier
     - met
   * - ds_amp_pm (otter_dsamp): phase margin of the drawn amplifier in its capacitor network, worse of the two ranges
     - at least 60 deg
     - 76.43
     - 78.17
     - 75.11
     - extracted
     - met

The same run printed these figures, which have no row of their own.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - hard-reset noise charge over C_node, uV (reset_noise)
     - 485
     - 423
     - 532
   * - feedback-reset noise charge over C_node, uV (reset_noise)
     - 285
     - 242
     - 320
   * - reset ratio integrated to 10 GHz / 1 THz / 1 PHz (reset_noise)
     - 0.549 / 0.589 / 0.589
     - 0.523 / 0.571 / 0.572
     - 0.565 / 0.602 / 0.601
   * - pixel node capacitance from the ac reading, fF (reset_noise)
     - 18.5
     - 18.6
     - 18.4
   * - dc gain at rd, dB (reset_loop)
     - 52.1
     - 53.4
     - 50.9
   * - gm R_z G_sf (reset_loop)
     - 3.30
     - 3.56
     - 3.13
   * - end-of-taper channel conductance, nS (reset_loop)
     - 5.16
     - 4.05
     - 6.05
   * - end-of-taper pixel pole, kHz (reset_loop)
     - 59.0
     - 45.6
     - 70.1
   * - readout noise of pixel follower / column source / amplifier / bias, uV (readout_noise)
     - 68 / 70 / 92 / 55
     - 60 / 57 / 76 / 44
     - 75 / 82 / 108 / 66
   * - readout noise of hold followers / hold kT/C / az, uV (readout_noise)
     - 26.2 / 28.5 / 3.3
     - 22.7 / 25.2 / 2.2
     - 29.3 / 31.1 / 4.0
   * - model readout noise / transistor estimate, uV (model)
     - 155.4 / 153.2
     - 129.3 / 127.7
     - 180.1 / 177.5
   * - model reset-noise ratio (model)
     - 0.607
     - 0.585
     - 0.624
   * - model high-range gain error, % (model)
     - -0.21
     - -0.23
     - -0.21
   * - model column noise, median / 99.9th percentile, uV (model)
     - 156.7 / 160.7
     - 130.4 / 135.1
     - 181.6 / 185.9
   * - telegraph traps in the pixel follower / step of one trap, uV (model)
     - 538.8 / 15.1
     - 386.2 / 15.7
     - 688.0 / 14.5
   * - row time, high range at the output, mV (row_time)
     - 7.25
     - 13.08
     - 2.75
   * - largest drift of a held read in its valid window, mV (row_time)
     - 0.021
     - 0.008
     - 0.034
   * - lowest col during a read, V (frame)
     - 0.423
     - 0.366
     - 0.481
   * - pd minus vpix_rst when rst leaves vtaper, mV (frame)
     - 5.4
     - -3.7
     - 11.7
   * - rd's distance from the nearer rail when rst leaves vtaper, V (frame)
     - 1.55
     - 1.26
     - 1.76
   * - hold load vsd minus vdsat at the highest held level, V (frame)
     - 0.85
     - 0.45
     - 1.25
   * - vtaper against taper_raw at the end of the taper, mV (frame)
     - -0.8
     - -4.6
     - 2.0
   * - power at the corner, uW (frame)
     - 268
     - 235
     - 304
   * - pixel swing of the brightest exposure, V (linearity)
     - 0.512
     - 0.514
     - 0.508

The sequencer's benches run once, with no analog corner.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - figure (bench)
     - value
   * - setup slack at the slow / fast Liberty corner, ns (sequencer_flow)
     - 3.323 / 4.152
   * - hold slack at the slow / fast Liberty corner, ns (sequencer_flow)
     - 0.419 / 0.205
   * - router DRC / antenna violations (sequencer_flow)
     - 0 / 0
   * - standard cells / their area, um2 (sequencer_flow)
     - 279 / 3767
   * - output mismatches against the reference model (sequencer_bench)
     - 0
   * - unknown outputs after reset (sequencer_reset)
     - 0
