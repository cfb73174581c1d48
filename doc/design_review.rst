Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the specification and working concrete cases by hand with the kit's numbers. Each finding below was fixed in the plan before design started. A second reading of the revised plan gave five more cases (S1 to S5), which were taken into the first circuit. The last column names the bench or run that covers each finding; its figures are in the README's results table and in the datasheet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 1 pF hold capacitor joined the amplifier late with the previous row's level, and charge sharing left 5 to 10% of full scale unsettled in a 5 us row.
     - serious
     - hold_sig tracks from the start of the pixel reset to the end of the settle phase, hold_ref tracks during the end of auto-zero, and the amplifier's settling is budgeted with 1 pF attached.
     - gain bench (a bright row before a dark one), frame bench (bright, dark, bright)
   * - R2
     - With vcm at 2.2 V the pMOS hold followers clipped out_ref by 0.2 V at ss_cold.
     - serious
     - vcm lowered to 1.6 V, output range 0.6 to 1.6 V, hold-follower headroom rule at ss_cold.
     - gain and frame benches at ss_cold, frame figure hold_margin_v
   * - R3
     - A fixed vref_rst asked for pd at 2.0 V at ss_cold, above what the reset transistor can give, so the OTA railed.
     - serious
     - The bench gives the pixel-level target vpix_rst, and a replica follower in otter_bias makes vref_rst from it at every corner.
     - frame figures pd_error_mv and col_min_v at every corner
   * - R4
     - The three-pole reset loop was unstable while the pixel pole crossed the OTA pole in mid-taper.
     - serious
     - Loop gain of about 4.5 where the poles meet, C_rd kept so that the OTA pole stays below a third of the column pole, margin checked over the whole taper.
     - reset_loop figures pm_deg and pm_taper_deg at every corner, frame bench in 50 us rows (row_time)
   * - R5
     - The OTA pole budget contradicted itself and asked for more gm than the tail could give.
     - serious
     - Budget from gm over (2 pi A0 C_rd) at ff_hot, with the column pole in the phase sum.
     - reset_loop at every corner
   * - R6
     - A fixed final taper voltage moved the end pixel pole by up to 250 times over corners.
     - serious
     - The end of the taper is a channel conductance, set by a replica reset transistor carrying a PTAT current.
     - reset_loop figures g_end_ns and pixel_pole_khz at every corner
   * - R7
     - A linear taper coupled more current through the reset overlap than the channel could carry, railing rd.
     - serious
     - Fast first part, exponential tail, dwell at vtaper.
     - frame figures rd_margin_v and pd_error_mv
   * - R8
     - The amplifier noise line sat below its kT/C floor.
     - minor
     - Line budgeted at 110 uV.
     - readout_noise
   * - R9
     - Devices of the level shifters and the select switch saw 3.6 V.
     - minor
     - hv nMOS L at least 0.6 um and pMOS at least 0.5 um where the full supply appears, col never left unselected for long.
     - cell comments, frame figure col_min_v
   * - R10
     - The gain reduction for R4 cost the reset level 0.2 V of dc error.
     - serious
     - 30 dB or more at dc, with only the mid-band gain lowered by a lag network at rd.
     - reset_loop figure dc_gain_db, frame figure pd_error_mv
   * - R11
     - The replica reset transistor's source sat at vpix_rst while pd settles lower, so the end conductance was 3.6 to 5.8 times too high.
     - serious
     - A replica loop settles where pd settles and carries the replica reset transistor's source.
     - reset_loop figures replica_pm_deg and g_end_ns
   * - R12
     - gm R_z drifted from 2.5 to 8 over corners.
     - serious
     - PTAT tail current and an rppd R_z.
     - reset_loop figure gm_rz_gsf at every corner
   * - R13
     - The lag capacitor needed 7 to 10 pF at the first impedance level.
     - serious
     - Impedance scaled up: gm 15 uS, R_z 330 kOhm, C_z 3 pF. The first circuit used 8.4 pF (5600 um2), because mismatch spread the end-of-taper conductance (S3). The flat loop of W0 removed C_z.
     - reset_loop rows, C_z area in the cell
   * - R14
     - A reset-noise ratio of 0.45 was not reachable with the OTA pole only nine times the end pixel pole.
     - moderate
     - Target 0.58 at every corner.
     - reset_noise
   * - R15
     - The lag network's slow pole-zero pair outlasts one row after a change of row length or rst_n.
     - minor
     - The first row after either was made a priming row, and benches primed with two rows of the same length. In the first circuit the same drift also hit every 5 us row, because rd railed between resets, so a switch (lag_en) was added to hold C_z at its settled level between resets. The flat loop of W0 removed the pair, the switch and the priming rows.
     - row_time and frame benches

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The reset OTA's output headroom was smallest with fast pMOS, hot and at 3.0 V, a crossing that the sign-off corners do not visit.
     - serious
     - The first OTA lost its output headroom there (dc gain 7.9 dB, ratio 0.777). Both OTA inputs were lifted by matched pMOS followers, in the replica OTA too, and the case was kept as project rows.
     - project rows reset_loop_pm_hot_low_supply and reset_noise_ratio_hot_low_supply
   * - S2
     - vtaper was a sub-nA node, yet the row driver must bring a 1 pF line to it.
     - serious
     - A unity-gain buffer was added in otter_bias to drive vtaper, sinking up to 6 uA (rated load 1 pF through 200 kOhm or more, raised to 12 uA in D9). The row driver of the transient benches takes the 1 pF line's charge from it through kit switches and its taper resistors.
     - reset_loop figure vtaper_buffer_pm_deg, frame, row_time and linearity benches
   * - S3
     - The end-of-taper conductance depends on matching between the pixel and its replicas, and no reset figure ran with mismatch.
     - serious
     - Reset rows were also run over ten fixed-seed mismatch samples, C_z was raised to 8.4 pF and g_end lowered to 3 nS. One sample of ten still missed the ratio at tt then, and ten samples at ss_cold (a signoff sim run outside CI) put the end margin at 49.7 deg. Both were met after the repairs of D2.
     - project rows reset_noise_ratio_mismatch, reset_loop_pm_mismatch and reset_loop_pm_taper_mismatch
   * - S4
     - Priming with rows of the same length cancels an unsettled reset, and one priming row does not prime a whole sensor.
     - moderate
     - row_time sets pd to the same level before both measured reads, and the datasheet asks for a priming read of every pixel after a change of row length.
     - row_time
   * - S5
     - The held output is valid for 0.5 us only in back-to-back 5 us rows, and nothing tells the ADC when.
     - moderate
     - The sequencer gives a valid output over that window, and the frame bench samples the ADC load only inside it.
     - frame

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms and rerun with ``signoff sim`` and scratch decks. Each finding below was repaired in the next version of the circuit. D3, D5 and D8 stayed open until the flat loop of W0. Figures are schematic simulations with the drawn amplifier extracted, from the sign-off run named in the README's results table unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The voltage noise at pd did not converge in its upper limit (ratio 0.62 to 10 GHz, 0.70 to 1 THz, 0.75 to 1 PHz at tt), because the follower's and select's gate resistance and induced gate noise keep rising on a node of a few fF. That noise only moves charge inside pd.
     - serious
     - The reset-noise figure is the charge that passes the reset channel (probe current over 2 pi f, integrated) over the node capacitance from an ac reading at the same bias. The probe lives in a copy of the pixel made by the bench. The hard-reset value must land within 5% of kT/C_node (it landed 1.8 to 2.7% above), the ratio moved by under 1.5% between 1 THz and 1 PHz, and the voltage ratio (0.92 to 0.96) stayed printed as a reported row. The ratio was then 0.572 to 0.601 over the corners.
     - reset_noise at every corner and on ten samples (hard_ktc_error_pct, ratio to 10 GHz, 1 THz and 1 PHz), test of the method on an RC reset path with a capacitively coupled source
   * - D2
     - Mismatch between the pixel follower and its replica spread the end-of-taper conductance from 1 to 17 nS, so the ratio reached 0.835 (voltage) on one sample at tt and the end margin 49.5 deg on one at ss_cold.
     - serious
     - Larger pixel follower, longer reset channel (both halve the offset that spreads the conductance), shorter R_z and a higher final taper conductance. Over the thirty samples the ratio reached 0.636, the end margin fell to 72.0 deg and the taper margin to 30.9 deg.
     - locked rows reset_noise_ratio_mismatch, reset_loop_pm_mismatch and reset_loop_pm_taper_mismatch, ten samples at tt, ss_cold and ff_hot
   * - D3
     - The reset did not settle in a 5 us row at ss_cold (dark shift 2.23 mV against 2 mV).
     - serious
     - A faster end of the taper (final taper conductance raised 1.64 times, R_z shortened to 570 um) brought the shift to 1.91 mV at ss_cold on the sparse solver. On KLU, which holds the floating nodes (D6), the shift read 2.18 mV at tt, 3.31 mV at ss_cold and 1.14 mV at ff_hot, so the row stayed open until the flat loop of W0.
     - row_time at every corner, both ranges, and at ss, -40 C and 3.6 V
   * - D4
     - Bias noise of the vbn chain through the column source was 143 uV of the 204 uV readout noise at tt.
     - minor
     - A 1 MOhm rppd and 5.8 pF cap_cmim low-pass was put in front of the sink's gate in otter_colsrc. The readout noise fell to 128 to 178 uV with the extracted amplifier, inside the 200 uV stretch at every corner.
     - readout_noise at every corner, with the extracted amplifier
   * - D5
     - After rst_n the lag capacitor C_z charged to the OTA's upper rail, and the first dark reads at ss_cold were up to 252 mV off.
     - serious
     - lag_en was held low while rst_n is asserted, otter_bias precharged the lag node from a buffered replica level through a power-up window, and the final taper bias was given a start-up boost (it took 0.7 to 1.3 ms before). On KLU the lag node still reached the first reset 8 to 63 mV below its settled level, the second row read up to 21.4 mV off (ss_cold), and reads came within 2 mV from row 6 at the latest. The datasheet asked for five priming rows, and the row stayed open until the flat loop of W0.
     - startup bench (twelve rows from power-up), project row startup_second_row at every corner
   * - D6
     - At ss, -40 C and 3.6 V a floating hold node wandered by up to 30 mV inside a valid window, so linearity read 1.18% INL.
     - serious (verification)
     - The wander came from the default sparse matrix solver. The transient benches were moved to KLU, which holds a floating hold node within 0.1 mV, and were made to read each held value as its average over the valid window and to fail when it drifts by more than 0.2 mV. The same runs showed the held output still settling for about 100 ns after hold_sig opens, so valid was moved two cycles later.
     - project rows inl_ss_high_supply, row_time_ss_high_supply and function_ss_high_supply at ss, -40 C and 3.6 V, and doc/convergence.rst, which replays the sequencer's edges at reltol 1e-4 and 1e-5 at tt and at ss, -40 C and 3.6 V. With the lag network, the row_time shift moved by more than a tenth of its margin there (2.19 to 2.21 mV at tt, 3.77 to 4.06 mV at ss 3.6 V). With the flat loop it read 0.17 mV at tt and 0.11 mV at ss 3.6 V replayed at 1e-4, and moved by 0.01 and 0.10 mV at 1e-5.
   * - D7
     - hold_ref opened 50 ns after az against a 95 ns closed-loop time constant, so only about 41% of the az step reached out_ref.
     - minor
     - az was moved to cycle 4, with hold_ref at cycle 13, more than four time constants apart at every corner. The uncancelled az share (2.2 to 4.0 uV at pd) was counted in readout_noise.
     - readout_noise (az share), gain and frame at every corner
   * - D8
     - The lag hold carried the previous pixel's reset level into the next row, which single-pixel benches could not see.
     - minor
     - A two-pixel bench was added that alternates rows with one follower offset by 20 mV. With the lag network it read 4.05, 5.38 and 2.75 mV at tt, ss_cold and ff_hot, and the row stayed open until the flat loop of W0.
     - project row two_pixel_dark_shift at every corner
   * - D9
     - The vtaper buffer sank 5.6 of its 6 uA tail at the start of the fast taper at ff_hot.
     - minor
     - Tail raised to 12 uA with the pMOS mirror doubled. The frame bench printed vtaper's error against taper_raw at the end of the taper (-4.6 to 2.0 mV), and the buffer kept 70.2 deg or more.
     - frame (vtaper_error_mv) at every corner, project row vtaper_buffer_pm

Review of the model, the logic and the flow
-------------------------------------------

The Python model, the sequencer's testbenches and its OpenROAD flow were built against the transistor benches and the datasheet, and each finding below was met while doing so. Figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The drawn amplifier's az switches were named by the extraction (X21 and the like), so readout_noise counted their 28 uV under the amplifier instead of the bench's edge bias. The total did not change.
     - minor (verification)
     - readout_noise finds the az switches in the netlist by their connections, and the model bench shares that code and compares the share with the model's own 4kT g on C_f.
     - readout_noise and model at every corner
   * - M2
     - A pixel follower drawn at the kit's HV minimum (0.30 um by 0.45 um) read 259 uV of readout noise at ff_hot, under the 300 uV row, so the readout-noise row alone did not catch a follower 18 times too small (scratch runs).
     - minor (verification)
     - The same follower raised the reset-noise ratio to 0.94 at ff_hot, and the planted fault small_pixel_follower was judged on that row. The model's reset ratio, readout noise and 99.9th percentile move with it (0.89, 260 uV and 435 uV at ff_hot in a scratch run of the model bench, made before its spread seed was set to 1).
     - fault small_pixel_follower
   * - M3
     - readout_noise took kT/C of the hold capacitors at a fixed 1 pF, while the kit's capacitor corners give 1.10 pF at ss_cold and 0.90 pF at ff_hot (model bench). A drawn hold capacitor of another size would not have moved the row.
     - minor
     - Left unchanged at first, because the share moved by under 1.5 uV of the 128 to 178 uV. With the flat loop, readout_noise was made to read both hold capacitors from its own run at the corner (hold_c_pf), and the model bench shares that code.
     - readout_noise and model (hold_c_pf)
   * - M4
     - The datasheet did not say what range_hi and valid do under rst_n or while the sequencer is idle, so the testbench's reference model had to assume it.
     - minor
     - They were added to the datasheet: under rst_n range_hi and valid are low, and an idle sequencer keeps valid and range_hi as the last row left them.
     - sequencer_bench, sequencer_reset
   * - M5
     - With a minimum output delay of 0 ns, the flow put hold buffers on 29 endpoints, phase outputs such as hold_ref and hold_sig among them.
     - minor
     - Kept. They added under 1 ns to those phases, and the 5 ns output budget held at the slow corner (setup slack 3.3 ns).
     - sequencer_flow
   * - M6
     - The PDK's KLayout deck reported whole-die density rules (AFil, GFil, Metal1 to Metal5 and TopMetal fill) on the routed sequencer in its bare 140 um die. USE_FILL cleared only the TopMetal ones (run of ``make drc`` outside CI).
     - minor
     - Left to the chip's fill, as the block has no fill of its own. The sign-off figure counts the router's DRC and antenna violations only, and the datasheet says so.
     - sequencer_flow (violations)

Review of the whole column
--------------------------

With every block built, the open row-time family was traced with ``signoff sim`` runs at ss_cold and scratch decks on KLU, a fix was tried on a scratch copy, and the revised reset loop was then read once more by hand calculation. W0 was the traced cause and W1 to W4 were the findings on the revised loop. Figures are schematic runs with the drawn amplifier extracted, and the sign-off figures are those of the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W0
     - The lag network kept a memory of earlier rows. At ss_cold the open-loop OTA held rd 0.66 V above its settled level between resets, the hard reset pushed 21 mV into C_z, and a 5 us row left the pair's 2.6 to 3.8 us mode only 3.1 us to recover. The dark read of a 5 us row lay 3.3 mV from that of a 50 us row, C_z carried one pixel's level into the next pixel's row (5.38 mV), and the second row after power-up read 21.4 mV off.
     - serious
     - Flat-gain loop. R_z was returned from rd to rdref, which a per-column unity buffer of the replica loop's pd drives without ever switching. The lag capacitor, its hold switch, lag_en, its level shifter and the lag precharge were removed. The column source's gate filter was given a bypass through otter_bias's power-up window, because its 5.8 us time constant alone still left the second row 14 mV off at ss_cold.
     - row_time, row_time_ss_high_supply, two_pixel_dark_shift and startup_second_row at every corner. row_time on the lowest-conductance of ten mismatch samples at ss_cold (1.82 nS) read 0.66 mV and moved by 0.02 mV from reltol 1e-4 to 1e-5, and the start-up bench read the second row 1.16 mV at ss, -40 C, 3.6 V and 1.31 mV at ff, 85 C, 3.0 V (``make corners-beyond``, doc/crossings.rst)
   * - W1
     - The rdref buffer's output resistance was in series with R_z and would have eaten the taper margin, about 1 deg for every 10 kOhm at the worst sample.
     - serious
     - The loop gain was budgeted and printed as A = gm (R_z + R_buf) G_sf. The buffer read 8.3 kOhm at ss_cold, so R_z was shortened from 570 um to 548 um of rppd, which put A at 3.50 there.
     - reset_loop (gm_rz_gsf, r_buf_kohm) and reset_loop_pm_taper_mismatch, ten samples at every corner, project row rdref_buffer_pm
   * - W2
     - A photocurrent that still flowed through the reset had to pass the reset channel at the end of the taper, so pd settled I_ph / (g_end (1 + A)) low and the next dark read came out bright. The lag network's integrator had removed about half of it, and no bench had the light on through the reset.
     - medium
     - A bench was added with 9.3 pA on through the reset of a bright row, followed by dark rows, and its dark-read shift became a project row of at most 2 mV. The formula and the measured figure went into the datasheet.
     - image_lag at every corner
   * - W3
     - The plan's power table summed 45 uA where the column drew 81 uA, and a second 12 uA buffer for rdref would have brought the column to about 301 uW.
     - minor
     - The rdref buffer was given an 8 uA tail and replaced the 2 uA lag precharge buffer. A table of the column's parts with their power went into the datasheet.
     - power at tt, frame power at every corner
   * - W4
     - The plan budgeted a reset-noise ratio of 0.46 for the flat loop, but its closed-loop band sat against the rd pole and peaked, so the channel alone gave about 0.52 to 0.56 nominal and 0.59 to 0.62 on the highest-conductance samples.
     - minor
     - Budget restated as about 0.57 nominal and 0.62 on the worst sample, with A between 3.1 and 3.6. The 0.6 stretch goal was expected to miss on the worst samples.
     - reset_noise_ratio and reset_noise_ratio_mismatch, ten samples at every corner
   * - W5
     - Datasheet claims held under fewer conditions than stated: start-up ramp, settling at valid, pd swing read across the deselect, offset without the pixel.
     - minor
     - Conditions stated, swing sampled with the pixel selected.
     - linearity and frame benches
