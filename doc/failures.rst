Design failures
===============

Each entry is a failure met while the column, its model and its sequencer flow were designed, with its cause and its fix. Figures come from schematic runs of the named bench with `signoff sim` unless an entry names another run.

Reset OTA out of headroom when fast, hot and at 3.0 V
-----------------------------------------------------

At ff_hot process and temperature with the analog supply at 3.0 V, the first reset OTA lost its gain: reset_loop printed a dc gain at rd of 7.9 dB and a meaningless margin of 108.8 degrees from a broken operating point, and reset_noise gave a ratio of 0.777. The pMOS pair's source sits one Vsg above the column, and rd must rise to about 1.75 V, so with a low pMOS threshold the output device went into triode. Both OTA inputs were then lifted by matched pMOS source followers with their wells at their sources, in the replica OTA too, and the same run gave 51.1 dB, 71.4 degrees and a ratio of 0.709. The case is kept as the project rows reset_loop_pm_hot_low_supply and reset_noise_ratio_hot_low_supply.

End-of-taper conductance spread by mismatch
-------------------------------------------

Over ten fixed-seed mismatch samples at tt, the end-of-taper channel conductance ranged from 0.9 to 16.7 nS. The pixel follower's Vgs differs from the replica follower's by up to 25 mV (sigma about 14 mV), and the weak-inversion channel follows exp(dV/Ut). The first sizing (reset switch 0.4 um wide, C_z 4.5 pF, g_end 4.4 nS) gave end margins down to 48.3 degrees and ratios up to 0.848. C_z was raised to 8.4 pF and g_end lowered to 3.0 nS, which held the margin at 56.4 degrees or more on every sample. One sample of ten still read a ratio of 0.831 against 0.75, and the row reset_noise_ratio_mismatch stayed pending until the repairs under "Reset-noise ratio and margins over mismatch at every corner". A larger pixel follower halves the offset but raised the nominal ratio to 0.87, so it was not taken.

Pixel noise above 1 GHz
-----------------------

Integrating the reset noise up to 1 THz picks up 300 to 350 uV from inside the pixel above 1 GHz, in both reset modes: the follower's gate noise and the select channel couple through the follower's gate capacitance. This set a floor under the voltage figure, so the ratio stayed near 0.7 and the stretch goal of 0.6 was missed at every corner. The pixel follower was kept small (1 um by 0.6 um) to hold this part down, until the reset-noise row was redefined on the charge that passes the reset channel, which this noise does not reach, and the follower grew to 2 um by 1.2 um.

Unsettled reset in a 5 us row
------------------------------

The first whole-column runs read a dark low-range pixel 8.8 mV apart in 5 us and 50 us rows at tt (7.7 mV at ss_cold, 8.3 mV at ff_hot, row_time bench), against a limit of 2 mV. At the end of the 1 us dwell of a 5 us row, pd was still 12.5 mV above the level that a 50 us row reaches. Between resets the loop was open and the reset OTA drove rd to 2.0 to 2.4 V, and the lag capacitor C_z followed it, so every reset had to bring C_z back through R_z, with a time constant of about 3 us. Slower or faster taper resistors in the row driver changed the shift by less than 0.3 mV.

The lag branch was then given a transmission gate, driven by the sequencer's lag_en from the start of the hard reset to the end of the dwell, so that C_z kept the settled level between resets. With the gate between R_z and C_z the shift fell to 0.75 mV at tt in a scratch run with an ideal gate drive and to 2.7 mV at ss_cold with the real one, where the resistor's own capacitance, charged to the railed rd between resets, was dumped onto C_z at every reset. With the gate on the rd side of R_z the shift was 0.54 mV at tt, 2.23 mV at ss_cold and 1.61 mV at ff_hot. Closing the gate only at the start of the fast taper gave 2.16, 0.93 and 3.76 mV, and a switch at the OTA's output that lets rd and C_z both hold between resets gave 1.95, 0.99 and 2.50 mV. In both the 5 us read landed below the 50 us one, because the end of the taper pulled pd down through the reset overlap and the 1 us dwell did not fully restore it. Neither was kept. The remaining error at ss_cold came from the current that the railed rd drove through R_z into C_z before the loop took over, and the row stayed pending until the lag network was removed (Memory of the lag network).

Hold capacitor sharing charge across the hold_ref edge
------------------------------------------------------

With the level shifters in the gain bench, the high-range gain read 5.5 and the low-range gain 1.33. otter_lvlshift's falling output lags its rising output by about 13 ns, so when hold_ref opened in the same cycle as hold_sig began to track, the previous row's charge on the hold_sig capacitor reached the hold_ref capacitor through the amplifier output. hold_ref now opens one cycle before hold_sig tracks.

Bias noise on the column
------------------------

The readout-noise estimate was 204 uV at tt and 230 uV at ff_hot against the 200 uV stretch goal. The largest share (143 uV at tt) was noise of the vbn reference chain, amplified by the column source into col. A scratch run with the column source's gate behind a 2 MOhm, 10 pF low-pass brought the ff_hot total to 179 uV. The binding 300 uV row was met, and the filter was built later (Column source gate filter).

Floating amplifier input in the small-signal benches
----------------------------------------------------

The amplifier's input and the held reference node have no dc path when their switches are open, so .op and .noise fail or read a wrong bias. The ds_amp_loop and readout_noise benches hold those switch gates just at the edge of conduction with a bench replica nMOS at 100 pA, which gives a dc path of a few hundred MOhm with its corner near 1 kHz. Its noise is listed on its own line and is counted in the total.

Coupling from inn in the first drawn amplifier
----------------------------------------------

The first drawing of otter_dsamp passed DRC and LVS, but its extraction held 28.5 fF from inn to out and 34.8 fF from out to range_node, against the 100 fF of Cf1. Both add to the high-range feedback capacitor, which by the capacitor ratio alone is a gain error of more than 20%, and that layout was not simulated. Every net ran in one channel in name order, so inn and out were neighbours over about 100 um, and the top plates of neighbouring capacitor units faced each other 2.6 um apart. Grounded straps on both sides of inn and range_node in every channel brought the two couplings to 3.4 fF and 4.4 fF, and a grounded TopMetal1 grid between the units, the inn trunk moved to the right edge between grounded trunks, range_node strapped upward away from inn, and the switches' source and drain straps parted sideways brought them to 1.08 fF (0.76 fF of it inside the Cf1 unit) and 0.48 fF from inn to range_node. With the final layout the gain bench gives 3.966 (high) and 0.9987 (low) at tt from the extracted amplifier, against 3.998 and 1.0007 from the schematic. A first version of the grounded straps in the capacitor channels drew only one of them, because the straps were keyed by net name and the shields shared one key. The shields first stood 0.3 um from inn and loaded it with 170 fF, which cut the high-range crossover of ds_amp_loop at tt from 1.73 MHz (schematic) to 1.22 MHz. At 1.5 um the load is 78 fF and the crossover 1.42 MHz.

KLayout exits with 0 on SystemExit
----------------------------------

Under `klayout -zz -r`, a script that raises SystemExit with a message ends with exit status 0 and prints nothing, so make took a failed layout run for a good one and left the old GDS in place. layout/otter_dsamp.py and layout/layout_png.py raise RuntimeError instead, which KLayout reports with exit status 1.

Loop bench with undrawn neighbours
----------------------------------

The otter_dsamp configuration first reused benches/ds_amp_loop.sp, which biases the amplifier with otter_bias and loads it with otter_hold. signoff failed the row because those two cells have no layout in a configuration of kind analog. benches/dsamp_loop.sp builds the same bias legs and the hold stage's input from kit devices in the bench, so the drawn amplifier is the only project cell there.

Planted tie fault passed by the kit's deck
------------------------------------------

With the sink row's inner substrate ties left out, part of xm4b lies 23.5 um from a tie, yet the kit's DRC passed the layout. Its LU.b flags only an N+ area that does not touch the 20 um reach of any tie, and the long N+ of xm4b touches it at one end. The fault sink_row_ties is therefore judged by the own rule script, which checks every part of the N+.

Column source gate filter
-------------------------

The readout-noise estimate was 204 uV at tt and 230 uV at ff_hot, and 143 uV of it at tt came from the vbn reference chain (xleg2, xvbn, xvbp, xref and xleg1 of otter_bias) through the column source. otter_colsrc now feeds the sink's gate through a 1 MOhm rppd resistor with 5.8 pF of cap_cmim to ground, a corner near 27 kHz. The bias share fell to 45 uV at tt and the total to 156, 133 and 178 uV at tt, ss_cold and ff_hot (readout_noise bench, schematic, with the az share below).

Other sizes were run at tt and ff_hot before the az share was counted: 2 MOhm with 9.7 pF gave 152 and 171 uV, 1 MOhm with 7.8 pF 154 and 175 uV, 0.5 MOhm with 7.8 pF 157 and 179 uV, 1 MOhm with 3.9 pF 161 and 184 uV, and 2 MOhm with 1.9 pF 165 and 190 uV. 2 MOhm with 3.9 pF was built first and gave the same readout noise as the final size, but the resistor's own noise reaches pd through the reset loop and raised the reset-noise ratio at ff_hot from 0.7135 to 0.7200 (reset_noise bench, voltage figure). The final size gives 0.7184, and 0.5 MOhm with 7.8 pF gave 0.7167 for 1300 um2 more capacitor. The filter needs about 1000 um2 of resistor and 3900 um2 of capacitor. The filtered gate follows vbn with a time constant of 5.8 us at tt, which was then far inside the 0.8 ms that vtaper needed after power-up, and every bench but the start-up bench solves it in its operating point. Once vtaper started within 30 us, the filter set the start-up itself (Column source filter after power-up).

az charge left out of out_ref
-----------------------------

With hold_ref opening one cycle after az, only about 43% of the step that az leaves on the amplifier's input reached out_ref, because the high range's closed-loop time constant is 87 to 90 ns. The readout_noise bench now counts the rest. A .noise run of the amplifier's input with az closed and hold_ref tracking is integrated from 1 Hz to 1 GHz, scaled by the noise gain from vcm to the amplifier's output and by exp(-t/tau), where t is the time from az to hold_ref read from the sequencer and tau comes from the closed-loop pole seen from vcm, then referred to pd and added to the other terms as uncorrelated. With the first edges this share was 117, 96 and 135 uV at tt, ss_cold and ff_hot, and the totals 195, 164 and 223 uV.

The first repair kept az at cycle 12, opened hold_ref at cycle 21 and moved the whole reset eight cycles later, which shortened the settling after the reset from 20 to 12 cycles. It was replaced by the smaller change below, which leaves the reset where it was. az now opens at cycle 4 and hold_ref stays at cycle 13. The column may still settle after az opens, because the read takes the column's change from hold_ref to hold_sig, and the frame bench now takes the signal level at hold_ref. The az share was then 1.4, 1.0 and 1.6 uV at tt, ss_cold and ff_hot. Because out_ref took the az switch's charge injection as fully as out_sig, the whole-column read error fell from 1.24% to 0.06% at tt.

Both repairs moved the row_time dark shift, to 2.27 and 2.33 mV at tt (0.54 mV before), and the second to 3.17 mV at ss_cold (2.23 mV before) and 1.47 mV at ff_hot (1.61 mV before). In a 50 us row az opened 500 ns before hold_ref already, so only the 5 us read carried 57% of the az step, and that residue partly hid the reset's own shift. The 50 us reads did not move (-33.5 mV at ss_cold in every run). From then on row_time read the reset's own shift. In the first repair's run at tt, pd ended the dwell of a 5 us row 2.8 mV above that of a 50 us row, with C_z starting the row 12 mV above its settled level.

vtaper buffer at its sink limit
-------------------------------

At ff_hot the fast taper started by drawing 5.6 uA of the vtaper buffer's 6 uA tail, and in the frame bench vtaper rose 135 to 140 mV at the start of each fast taper while taper_raw fell 4.4 mV over eight rows. The tail was raised to 12 uA, twice the 6.1 uA that the rated load draws at 3.6 V, and the pMOS mirror doubled to keep its Vsg near vdda at ss_cold. The rise fell to 97 to 105 mV and the drift of taper_raw to 2.6 mV at ff_hot, and vtaper at the end of the taper lay within 2.4 mV of taper_raw at ff_hot and 3.8 mV at ss_cold (frame bench, vtaper_error_mv). What remained was the load current through the buffer's closed-loop output resistance, about 1/gm. A first version also doubled the input pair, which gave a rise of 86 to 91 mV but added its gate capacitance to taper_raw and stretched vtaper's start-up from 0.77 to 1.27 ms (to within 5 mV, transient of otter_bias from a 10 us supply ramp, schematic, tt), so the pair was kept at its old size (0.79 ms). The buffer cost 20 uW more at tt, and the frame bench read 260 uW.

Two pixels alternating on one column
------------------------------------

The two_pixel bench puts a second otter_pixel on the column and the reset drain, with a bench source of 20 mV in series with its column output so that its pd settles about 20 mV above the first pixel's, and alternates the two pixels row by row through two row drivers. Dark low-range reads of each pixel in 5 us rows against 50 us rows differ by 3.63 and 0.72 mV at tt, 4.51 and 1.80 mV at ss_cold, and 2.54 and 0.33 mV at ff_hot (first pixel and offset pixel), against the 2 mV of the project row two_pixel_dark_shift. Against the single-pixel shift that row_time reads (2.33, 3.17 and 1.47 mV), the first pixel's shift is 1.1 to 1.3 mV larger and the offset pixel's 1.1 to 1.6 mV smaller at every corner. That part was the other pixel's reset level, carried into a 5 us row by the lag capacitor. With the first filter size, tightening reltol from 1e-4 to 1e-5 moved the figure at tt from 3.67 to 3.62 mV, less than a tenth of its distance from the limit. The row stayed open until the lag network was removed (Memory of the lag network).

Reset-noise ratio and margins over mismatch at every corner
-----------------------------------------------------------

With the reset-noise row read as the charge through the reset channel, ten fixed-seed samples gave ratios up to 0.720 at tt, 0.753 at ss_cold and 0.704 at ff_hot, and end-of-taper margins down to 49.5 degrees at ss_cold (reset_noise and reset_loop benches, ten samples at each corner). The end-of-taper conductance spread from 0.5 to 20 nS at ss_cold. Both the lowest conductances (the crossover falls onto the lag network's phase dip) and the highest (the crossover runs past the pole of R_z against C_rd) lost margin. Each attempt below was checked with ten samples at ss_cold.

1. Pixel follower from 1 um by 0.6 um to 2 um by 1.2 um, with the replica loop's copy alike. The follower offset against its replica fell from -24 to +23 mV to -14 to +12 mV, but the conductance still spread from 0.64 to 12 nS. End margins ran from 51.4 to 72.7 degrees and the worst margin over the taper fell to between 25.8 and 29.4 degrees, because the larger follower lowers the column pole.
2. Reset channel lengthened from 0.6 um to 2.4 um, with the replica stack alike, which halves its threshold mismatch. The conductance spread fell to 0.85 to 7.6 nS and every end margin reached 56.7 degrees, but the taper margins stayed between 25.3 and 29.0 degrees.
3. R_z shortened from 720 um to 600 um of rppd (gm R_z G_sf from 4.5 to 3.7 at ss_cold). The taper margins rose to 30.4 degrees or more and the ratio to 0.60 or less, but the sample with the lowest conductance (0.85 nS) kept an end margin of only 51.4 degrees.
4. Final taper conductance raised 1.64 times (the last PTAT step in otter_bias_gend from 41 um to 25 um long), and the reference follower in otter_bias resized to 4.8 um by 2.4 um so that pd settles at vpix_rst again. Every row was met on every sample at tt, ss_cold and ff_hot. The stretch ratio of 0.6 is missed by 0.001 at tt and 0.008 at ff_hot, on sample 5 each time.
5. The start-up circuits added later to otter_bias moved the mismatch draws, and sample 3 at ss_cold then read a worst taper margin of 29.96 degrees. R_z was shortened to 570 um, which gives 31.6 degrees on that sample. With this, ratios over the ten samples reach 0.619 at tt, 0.612 at ss_cold and 0.625 at ff_hot, so the stretch goal is missed on the mismatch samples and met at the three nominal corners (0.578, 0.562, 0.589).

The larger follower adds about 2 fF to pd at low frequency and about 5.7 fF above the column pole, and its gate noise raises the voltage ratio at pd (reported row reset_noise_ratio_voltage) to about 0.93. That noise only moves charge inside pd.

Row time at ss_cold
-------------------

The dark low-range read of a 5 us row lay 2.23 mV from that of a 50 us row at ss_cold (row_time bench). Each attempt was run at ss_cold. The figure in the high range is read at the output, so it is four times the column-referred shift.

1. With the larger pixel follower, the 2.4 um reset channel and R_z of 600 um (the loop of attempt 3 above), the shift grew to 2.83 mV, because the end-of-taper conductance fell to 2.4 nS and the loop grew slower.
2. Final taper conductance raised 1.64 times, and the lag node refreshed from a buffered copy of the replica loop's pd level whenever lag_en was low. The shift was 1.16 mV at ss_cold, but 0.61 mV at tt and 2.79 mV at ff_hot. The refresh level lies 1 to 4 mV from the level that the last reset settled to (the buffer's own offset), and a 5 us row does not recover that difference.
3. The lag node precharged only through a power-up window, so that C_z held the settled level between resets again. The shift was 0.23 mV at tt, 1.82 mV at ss_cold and 1.96 mV at ff_hot (8.0 mV and 10.1 mV at the output in the high range). With reltol tightened from 1e-4 to 1e-5 in copies of the same decks, the shift read 1.40 mV at ss_cold and 2.48 mV at ff_hot. The figure was therefore not converged in the solver's tolerance to better than about 0.5 mV, and at ff_hot the row was met only at the sign-off tolerance. These runs were made before the taper replica's follower was added, which leaves the operating point of the rows unchanged. With R_z at 570 um (above), the shift read 1.91 mV at ss_cold and 1.93 mV at ff_hot (7.9 mV and 10.3 mV at the output in the high range).

Lag capacitor and taper bias after power-up
-------------------------------------------

With lag_en held high while rst_n was low, C_z charged to the reset OTA's upper rail and the first rows after release read up to 252 mV off at ss_cold. lag_en was then held low while rst_n is asserted, and otter_bias drove the lag node for about 18 us after power-up. The startup testbench then showed that vtaper itself had not started: the diode-connected replica reset channel carries well under 1 nA, and taper_raw needed 0.7 to 1.3 ms to come within 5 mV (7 mV of 2.56 V at 30 us at tt, transients of otter_bias alone). With vtaper near 0 V the taper simply switched the reset off, so the reads agreed from row to row at tt without any feedback reset. Since then the testbench fails whenever vtaper lies more than 3 mV from a bias block on steady supplies at the second row.

1. Lag node refreshed from a buffered copy of the replica loop's pd level whenever lag_en is low. This moved row_time at ff_hot to 2.79 mV (above) and left vtaper unchanged.
2. Replica gates driven by a unity-gain follower of the replica's drain, so that the PTAT current charges only the drain, with a 12 nA kick into the drain through the power-up window. vtaper came within 0.3 mV of its settled value 30 us after power-up at every corner (otter_bias alone). Any transistor on the replica's drain, even one held off, made gmin and source stepping fail in the testbenches' operating points, and reset_noise read a ratio of 0.93 from ngspice's transient fallback, so it was not kept.
3. The same follower, boosted instead by pulling the last PTAT mirror step down through a switch from vbn. The operating point converged, but the replica's drain fell 1.5 V when the boost ended, because the switch edge reached the vbn line that also biases the follower and the follower's wide input pair coupled its tail swing into the drain. It needed tens of us to recover.
4. The boost made by a 0.3 um by 150 um nMOS whose gate is the window signal itself, a follower with a 1 um input pair, and 50 fF on the replica's drain. vtaper lies within 0.05 mV (tt) and 0.39 mV (ss_cold) of its settled value at the second row, and the taper replica loop keeps 82.9 degrees of margin at tt. The second row then read 0.62 mV from the settled read at tt but 2.41 mV at ss_cold, because the lag node was precharged to loop_pd while the resets hold it 11 mV (tt) to 16 mV (ss_cold) higher, where rd sits after the switch-off edge.
5. The lag precharge buffer given a deliberate offset of 11 to 18 mV (its output-side input device 6.5 um wide against 8 um). The second row then read 1.12 mV (tt), 1.93 mV (ss_cold) and 0.10 mV (ff_hot) from the settled read on the sparse solver, and 1.66 mV at ss_cold with R_z at 570 um. On KLU the same circuit read 8.2 mV at tt and 21.4 mV at ss_cold (Floating nodes wander under the sparse solver).

Floating nodes wander under the sparse solver
---------------------------------------------

At ss, -40 C and 3.6 V the linearity bench read 1.18% INL. Inside a valid window held_sig climbed by up to 30 mV at a steady rate while both of its switches were off and the amplifier output was flat, which no current in the circuit explains. The same 16 us of the bench, rerun from the run folder of ``signoff sim``, gave a spread of held_sig over one window of 33 mV at reltol 1e-4, 17 mV with trapezoidal integration, 2.9 mV at reltol 1e-5, and 0.10 mV with the KLU solver at reltol 1e-4. reltol 1e-6 stopped with a time reversal in the Icarus co-simulation. The default sparse solver therefore loses the charge of a node that has no dc path, and every transient bench now selects KLU (.options klu). The small-signal benches keep the sparse solver, because KLU breaks .noise.

On KLU the held output still moved by about 1 mV in the first 100 ns of each valid window at ss, -40 C and 3.6 V. That is the hold followers settling after hold_sig opens, so valid was moved to rise two cycles after hold_sig opens, and the linearity, row_time and frame benches were made to average each held value over its valid window and to fail where it drifts by more than 0.2 mV. The linearity bench then read 0.18% INL at that crossing.

The lag node between resets floated too, and the lag precharge and the row-time repairs above were tuned on the sparse solver. On KLU the row_time bench read 2.18 mV at tt, and the start-up bench read the second row 8.2 mV from the read of its eighth row at tt, with the lag node still 26 mV below its settled level at the first row. Both rows stayed open until the lag network was removed, and the start-up bench was made to read twelve rows so that its settled read is defined.

Tighter tolerance stops the co-simulation
-----------------------------------------

``make convergence`` first ran linearity, row_time and frame at tt and at ss, -40 C and 3.6 V with reltol 1e-4 and 1e-5 on KLU. Every run at reltol 1e-5 stopped with "time reversal in Icarus Shim VPI", because ngspice's d_cosim cannot step back after a rejected time point that the Icarus side has already passed. The same stop was seen at reltol 1e-6 on the sparse solver.

The convergence runs now replay the sequencer's recorded edges instead of co-simulating it (doc/convergence.rst). A replay through an XSPICE d_source into the same bridges stopped with "Timestep too small" at the source's own event times (3.985 us at reltol 1e-4 and 177.8 ns at 1e-5, linearity at tt). PWL sources that reproduce the bridges' 1 ns ramps at the recorded times run cleanly. A replay without any XSPICE device first read held values up to 3.7 mV off at ss, -40 C and 3.6 V and the row_time shift 0.18 mV off at tt, because ngspice lowers trtol to 1 whenever XSPICE devices are present and the co-simulated benches therefore integrate with trtol 1, while the replay kept the default of 7. The replayed decks now set trtol=1, and their figures at reltol 1e-4 agree with the co-simulated ones within 0.001% for INL and the read error and within 0.16 mV for the row_time shift.

Model bench shadowed the model package
--------------------------------------

benches/model.py shared its name with the model package, so ``from model import column`` imported the bench itself. The script first took its own folder off the import path and loaded the sibling benches by file. It was later renamed benches/model_bench.py, and the helpers that several benches use moved to model/readout.py and model/spice.py, so that no bench imports another.

Model shares integrated on the noise grid
-----------------------------------------

The first model read the double-sampling integrals about 8% high, because it integrated on the .noise run's 20 points per decade, which cannot follow ``|2 sin(pi f T)|^2``. It now resamples on a linear grid of 1/(40 T) steps above 10 kHz, as readout_noise does.

Bias lines without their own pole
---------------------------------

The first model gave a bias share of 91 uV against the transistors' 55 uV, because the fitted densities of vbn and vbp had no pole of their own and carried their white noise far above the lines' filters. Each line's output pole is now fitted too.

Hold follower flicker steeper than 1/f
--------------------------------------

The hold followers' flicker falls as 1/f^1.15, and a plain 1/f fit missed it. Every fit now takes the slope as a free parameter between 0.5 and 1.5.

Follower fault below the kit's minimum
--------------------------------------

The planted follower fault was first drawn at 0.15 um by 0.34 um, which moves readout_noise above 300 uV at every corner (343, 307 and 368 uV) but lies below the kit's minimum for sg13_hv_nmos (0.30 um by 0.45 um), so no drawn cell could carry it. At the kit's minimum the readout noise reads 259 uV at ff_hot and the reset-noise ratio 0.94, so the fault is drawn there and judged on the reset-noise row.

Slack read as zero
------------------

The flow script first formatted OpenROAD's worst slack in ns and printed 0.0000, because sta::worst_slack_cmd returns seconds. It now parses report_worst_slack -digits 4, and tests/test_flow.py checks the sign and the unit.

Memory of the lag network
-------------------------

With every block built, the dark low-range read of a 5 us row still lay 2.18, 3.31 and 1.14 mV from that of a 50 us row at tt, ss_cold and ff_hot (sign-off run of 525573d, KLU), against 2 mV. Two pixels alternating on the column read up to 5.38 mV, and the second row after power-up 21.4 mV off, at ss_cold. The cause was the lag network at rd, R_z in series with 8.4 pF of C_z, whose slow pole-zero pair kept a memory of earlier rows. Between resets the open-loop OTA held rd at 2.40 V at ss_cold, 0.66 V above its settled level. When lag_en closed with the hard reset, rd pushed 21 mV into C_z through R_z within 0.2 us, and only the pair's slow mode (2.6 to 3.8 us) brought it back. A 5 us row gave it 3.1 us and ended with C_z 15.9 mV and pd 4.3 mV high, and the next row started from there. The held C_z also carried one pixel's reset level into the next pixel's row, and a precharge level that differed from the settled one into the first rows. The pair gave no noise reduction, because the charge that the reset freezes on pd depends on the loop gain around the closed-loop band only, where the lag network was already flat.

The lag capacitor, its hold switch, lag_en with its level shifter and the lag precharge were removed. R_z now returns from rd to rdref, which a unity buffer of the replica loop's pd drives in otter_bias, so the loop gain is flat at A = gm (R_z + R_buf) G_sf from dc to the rd pole and no node of the loop holds a state from row to row. The buffer's 8.3 kOhm at ss_cold adds to R_z, so R_z was shortened from 570 um to 548 um, which keeps A at 3.50 there. With the start-up fix below, ``signoff sim`` runs (schematic with the extracted amplifier) read row_time 0.20 mV at tt and 0.04 mV at ss_cold, two_pixel 0.25 mV at ss_cold and the second row after power-up 1.19 mV at ss_cold.

Column source filter after power-up
-----------------------------------

With the flat loop, the second row after power-up still read 14.2 mV from the settled read at ss_cold (startup bench), and the reads approached it by about half each row. A scratch copy of the run that saved the inner nodes showed the column source's gate 29 mV below its settled level when rst_n was released at 30 us and 8 mV below at the second row. The gate follows vbn through the 1 MOhm, 5.8 pF filter with a 5.8 us time constant, and the filter's charging current also held vbn about 1 mV low. The column current therefore drifted through each read, between the signal sample and the reset sample. An nMOS switch across the filter resistor, driven by otter_bias's power-up window (port startup), now charges the filter within the first 18 us. It is off at every solved operating point, where the window's capacitor sits at vdda, so it adds no noise. The second row then read 1.19 mV at ss_cold.

Offset of the rdref buffer
--------------------------

The first rdref buffer, an nMOS pair of 40 um by 1 um, read a systematic offset of 2.0 mV at ss_cold (reset_loop bench, rdref_offset_mv, no mismatch), and a pair of 80 um by 2 um read 0.94 mV at ss_cold, 2.27 mV at tt and 3.54 mV at ff_hot, against the plan's 3 mV. The input devices see drains up to 0.9 V apart at ff_hot, the diode side at vdda less one Vsg and the output side at rdref, and the short channels turned that into a difference in current. A pMOS mirror of 8 um length in place of 4 um moved the ff_hot figure by 0.06 mV only. The pair was made 160 um by 4 um, which reads 1.68 mV at ff_hot, and the buffer keeps 65.5 degrees of margin there with R_z and 0.5 pF as its load. An offset of rdref shifts every pixel's reset level in the column by about offset / (1 + A), which the double sampling removes.

Taper bias start-up at ff, 85 C, 3.0 V
--------------------------------------

The start-up testbench at ff, 85 C and 3.0 V, a crossing that the sign-off corners do not visit (``make corners-beyond``), measured no figure, because its guard found vtaper 35.5 mV below that of a bias block on steady supplies at the second row after rst_n. The power-up window is shortest there (it ended at 16.7 us) and the boost current smallest, since the boost device's gate is the window signal at the 3.0 V supply. vtaper rose at about 0.16 V/us from 8 us, was still 0.27 V short when the window ended, and then crept up at the unboosted rate, 3.7 mV short at the fourth row. The boost device was made twice as wide (0.6 um by 150 um). The second row then read 1.31 mV from the settled read with vtaper 0.12 mV from its settled level at ff, 85 C, 3.0 V, and 1.19 mV at ss_cold and 1.16 mV at ss, -40 C, 3.6 V (startup bench, ``signoff sim``, schematic with the extracted amplifier).

