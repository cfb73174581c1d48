.. written by doc/results.py from the sign-off run named below, do not edit by hand

Every figure in these tables comes from `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26). They are simulations in ngspice with the PDK's models, except where the source says model, RTL or routed layout. Every bench that contains otter_dsamp simulates its extracted netlist, and the other analog blocks are schematics with junction areas and estimated wire loads. A mismatch row gives the worst of its fixed-seed samples at each corner, and a row that names its own supply gives it in parentheses.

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
     - 0.5639
     - 0.5502
     - 0.5724
     - schematic
     - met
   * - reset_noise_ratio_mismatch: reset-noise ratio over ten fixed-seed mismatch samples at every corner
     - at most 0.75
     - 0.6058 (10 samples)
     - 0.6035 (10 samples)
     - 0.607 (10 samples)
     - schematic
     - met
   * - reset_loop_pm_mismatch: phase margin of the reset loop at the end of the taper over ten fixed-seed mismatch samples at every corner
     - at least 55 deg
     - 82.59 (10 samples)
     - 79.52 (10 samples)
     - 84.81 (10 samples)
     - schematic
     - met
   * - reset_loop_pm_taper_mismatch: worst phase margin of the reset loop over the taper over ten fixed-seed mismatch samples at every corner
     - at least 30 deg
     - 34.29 (10 samples)
     - 31.98 (10 samples)
     - 35.64 (10 samples)
     - schematic
     - met
   * - reset_noise_ratio_stretch: stretch goal of the reset-noise ratio
     - at most 0.6
     - 0.5639
     - 0.5502
     - 0.5724
     - schematic
     - stretch, met
   * - readout_noise: readout-chain noise, high range, referred to the pixel node, reset noise excluded; .noise estimate through the double-sampling transfer
     - at most 300 uV
     - 153.1
     - 127.4
     - 177.8
     - schematic with the extracted amplifier
     - met
   * - readout_noise_stretch: stretch goal of the readout-chain noise
     - at most 200 uV
     - 153.1
     - 127.4
     - 177.8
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
     - 3.976 (10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - gain_low_mismatch: low-range gain over ten fixed-seed mismatch samples at typical
     - at least 0.98, at most 1.02
     - 0.998 (10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - offset: untrimmed offset of the held differential output at zero column step, reported as mean plus and minus three sigma
     - reported
     - -4.725 to 2.165 (3sigma of 10 samples)
     - 
     - 
     - schematic with the extracted amplifier
     - reported
   * - row_time: full dark low-range read in a 5 us row against the same read in a 50 us row, absolute difference
     - at most 2 mV
     - 0.1819
     - 0.03837
     - 0.506
     - schematic with the extracted amplifier
     - met
   * - inl: low-range integral nonlinearity, best-fit line over 11 exposure levels, in percent of the 0.5 V pixel swing
     - at most 1 %
     - 0.3548
     - 0.3534
     - 0.3524
     - schematic with the extracted amplifier
     - met
   * - reset_loop_pm: phase margin of the reset loop at the end of the taper
     - at least 55 deg
     - 94.44
     - 94.7
     - 94.61
     - schematic
     - met
   * - reset_loop_pm_taper: worst phase margin of the reset loop over the taper, from the reset switch fully on to the final taper bias
     - at least 30 deg
     - 36.03
     - 34.04
     - 37.03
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
     - 288.8
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - function_typical: worst held-output error of a full row read against the nominal gain times the column step, in percent of the range's full-scale output
     - at most 3 %
     - 0.4216
     - 
     - 
     - schematic with the extracted amplifier
     - met
   * - function_corners: the same whole-column read at every corner
     - at most 5 %
     - 0.4216
     - 0.3953
     - 0.4023
     - schematic with the extracted amplifier
     - met
   * - ds_amp_pm: phase margin of the double-sampling amplifier in its feedback network, worse of the two ranges
     - at least 60 deg
     - 76.29
     - 78.07
     - 74.89
     - schematic with the extracted amplifier
     - met
   * - model_agreement: readout-chain noise of the Python model against the transistor estimate at the same corner
     - at most 10 %
     - 1.294
     - 1.332
     - 1.102
     - model, against the schematic with the extracted amplifier
     - met
   * - model_spread: 99.9th percentile of readout noise over the model's few thousand columns, telegraph noise included; reported
     - reported
     - 160.4
     - 134.9
     - 185.5
     - model, against the schematic with the extracted amplifier
     - reported
   * - logic_bench: output mismatches of the sequencer's self-checking testbench against its reference model, RTL in Icarus
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - logic_reset: unknown sequencer outputs after reset, RTL in Icarus
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_setup: worst setup slack of the routed sequencer over the slow and fast Liberty corners with a 5% derate
     - at least 0 ns
     - 3.144
     - 
     - 
     - routed layout (OpenROAD, slow and fast Liberty)
     - met
   * - flow_hold: worst hold slack of the routed sequencer over the slow and fast Liberty corners with a 5% derate
     - at least 0 ns
     - 0.1982
     - 
     - 
     - routed layout (OpenROAD, slow and fast Liberty)
     - met
   * - flow_violations: routing DRC and antenna violations of the routed sequencer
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
     - 97.06 (vdd=3.0)
     - schematic
     - met
   * - reset_noise_ratio_hot_low_supply: reset-noise ratio, ff_hot process and temperature at 3.0 V
     - at most 0.75
     - 
     - 
     - 0.5734 (vdd=3.0)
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
     - 0.9253
     - 0.9052
     - 0.9389
     - schematic
     - reported
   * - startup_second_row: dark low-range read of the second 5 us row after power-up and 30 us of rst_n, against the settled read (mean of rows 9 to 12), absolute difference
     - at most 2 mV
     - 1.023
     - 1.194
     - 1.179
     - schematic with the extracted amplifier
     - met
   * - taper_replica_pm: phase margin of the follower loop in otter_bias that drives the replica reset channels' gates and sets taper_raw
     - at least 45 deg
     - 82.86
     - 83.64
     - 81.89
     - schematic
     - met
   * - vtaper_buffer_pm: phase margin of the unity-gain vtaper buffer in otter_bias with 1 pF through 200 kOhm
     - at least 60 deg
     - 70.76
     - 71.62
     - 70.21
     - schematic
     - met
   * - rdref_buffer_pm: phase margin of the unity-gain rdref buffer in otter_bias with r_z and 0.5 pF as its load
     - at least 60 deg
     - 65.43
     - 64.8
     - 65.53
     - schematic
     - met
   * - two_pixel_dark_shift: dark low-range read in a 5 us row against a 50 us row, two pixels alternating rows on one column with one follower offset by 20 mV, worse pixel
     - at most 2 mV
     - 0.1774
     - 0.1833
     - 0.4111
     - schematic with the extracted amplifier
     - met
   * - image_lag: dark low-range read of the 5 us row after one lit by 9.3 pA from before its reset until rst leaves vtaper, against the dark read before the lit row, absolute difference
     - at most 2 mV
     - 0.2987
     - 0.3937
     - 0.2722
     - schematic with the extracted amplifier
     - met
   * - power_bias_share: reported: static power of otter_bias, which sits in every column, at its operating point in a read; the power bench prints every block's share
     - reported
     - 148.6
     - 130.6
     - 168.1
     - schematic with the extracted amplifier
     - reported
   * - inl_ss_high_supply: low-range integral nonlinearity at ss, -40 C and 3.6 V
     - at most 1 %
     - 
     - 0.3531 (vdd=3.6)
     - 
     - schematic with the extracted amplifier
     - met
   * - row_time_ss_high_supply: dark low-range read in a 5 us row against a 50 us row at ss, -40 C and 3.6 V
     - at most 2 mV
     - 
     - 0.1699 (vdd=3.6)
     - 
     - schematic with the extracted amplifier
     - met
   * - function_ss_high_supply: whole-column read at ss, -40 C and 3.6 V
     - at most 5 %
     - 
     - 0.3952 (vdd=3.6)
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
     - 273
     - 233
     - 305
   * - reset ratio integrated to 10 GHz / 1 THz / 1 PHz (reset_noise)
     - 0.518 / 0.564 / 0.564
     - 0.496 / 0.549 / 0.550
     - 0.531 / 0.573 / 0.572
   * - pixel node capacitance from the ac reading, fF (reset_noise)
     - 18.5
     - 18.6
     - 18.4
   * - gain from col to rd at dc, dB (reset_loop)
     - 12.1
     - 12.7
     - 11.6
   * - loop gain gm (R_z + R_buf) G_sf (reset_loop)
     - 3.28
     - 3.52
     - 3.13
   * - R_z / rdref buffer output resistance, kOhm (reset_loop)
     - 278.3 / 10.0
     - 303.2 / 8.9
     - 253.3 / 11.0
   * - rdref against the replica loop's pd, mV (reset_loop)
     - 1.10
     - 0.47
     - 1.68
   * - end-of-taper channel conductance, nS (reset_loop)
     - 5.11
     - 4.02
     - 5.97
   * - end-of-taper pixel pole, kHz (reset_loop)
     - 58.4
     - 45.3
     - 69.1
   * - readout noise of pixel follower / column source / amplifier / bias, uV (readout_noise)
     - 68 / 70 / 92 / 54
     - 60 / 57 / 76 / 44
     - 75 / 82 / 108 / 66
   * - readout noise of hold followers / hold kT/C / az, uV (readout_noise)
     - 26.2 / 28.4 / 3.3
     - 22.7 / 24.0 / 2.2
     - 29.3 / 32.7 / 4.1
   * - hold capacitance, pF (readout_noise)
     - 1.004
     - 1.104
     - 0.904
   * - model readout noise / transistor estimate, uV (model)
     - 155.1 / 153.1
     - 129.1 / 127.4
     - 179.7 / 177.8
   * - model reset-noise ratio (model)
     - 0.565
     - 0.547
     - 0.577
   * - model high-range gain error, % (model)
     - -0.21
     - -0.23
     - -0.21
   * - model column noise, median / 99.9th percentile, uV (model)
     - 156.4 / 160.4
     - 130.2 / 134.9
     - 181.3 / 185.5
   * - telegraph traps in the pixel follower / step of one trap, uV (model)
     - 538.8 / 15.1
     - 386.2 / 15.7
     - 688.0 / 14.5
   * - row time, high range at the output, mV (row_time)
     - 1.67
     - 1.84
     - 1.71
   * - largest drift of a held read in its valid window, mV (row_time)
     - 0.023
     - 0.011
     - 0.034
   * - start-up, first / third row against the settled read, mV (startup)
     - 85.07 / 0.53
     - 57.12 / 0.44
     - 62.48 / 0.54
   * - start-up, vtaper at the second row against a settled bias block, mV (startup)
     - 0.15
     - 0.49
     - -0.08
   * - lowest col during a read, V (frame)
     - 0.421
     - 0.362
     - 0.479
   * - pd minus vpix_rst when rst leaves vtaper, mV (frame)
     - 1.8
     - -8.7
     - 9.4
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
     - 289
     - 253
     - 327
   * - pixel swing of the brightest exposure, V (linearity)
     - 0.500
     - 0.494
     - 0.507
   * - conversion gain at pd / at the low-range output, uV per electron (linearity)
     - 11.38 / 9.06
     - 11.24 / 8.92
     - 11.53 / 9.21

The sequencer's benches run once, with no analog corner.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - figure (bench)
     - value
   * - setup slack at the slow / fast Liberty corner, ns (sequencer_flow)
     - 3.144 / 4.075
   * - hold slack at the slow / fast Liberty corner, ns (sequencer_flow)
     - 0.396 / 0.198
   * - router DRC / antenna violations (sequencer_flow)
     - 0 / 0
   * - standard cells / their area, um2 (sequencer_flow)
     - 281 / 3779
   * - output mismatches against the reference model (sequencer_bench)
     - 0
   * - unknown outputs after reset (sequencer_reset)
     - 0
