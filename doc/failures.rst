Design failures
===============

Each entry is a failure met while the first circuit was designed, with its cause and its fix. Figures come from schematic runs of the named bench with `signoff sim`.

Reset OTA out of headroom when fast, hot and at 3.0 V
-----------------------------------------------------

At ff_hot process and temperature with the analog supply at 3.0 V, the first reset OTA lost its gain: reset_loop printed a dc gain at rd of 7.9 dB and a meaningless margin of 108.8 degrees from a broken operating point, and reset_noise gave a ratio of 0.777. The pMOS pair's source sits one Vsg above the column, and rd must rise to about 1.75 V, so with a low pMOS threshold the output device went into triode. Both OTA inputs are now lifted by matched pMOS source followers with their wells at their sources, in the replica OTA too. The same run now gives 51.1 dB, 71.4 degrees and a ratio of 0.709. The case is kept as the project rows reset_loop_pm_hot_low_supply and reset_noise_ratio_hot_low_supply.

End-of-taper conductance spread by mismatch
-------------------------------------------

Over ten fixed-seed mismatch samples at tt, the end-of-taper channel conductance ranged from 0.9 to 16.7 nS. The pixel follower's Vgs differs from the replica follower's by up to 25 mV (sigma about 14 mV), and the weak-inversion channel follows exp(dV/Ut). The first sizing (reset switch 0.4 um wide, C_z 4.5 pF, g_end 4.4 nS) gave end margins down to 48.3 degrees and ratios up to 0.848. C_z was raised to 8.4 pF and g_end lowered to 3.0 nS, which holds the margin at 56.4 degrees or more on every sample. One sample of ten still reads a ratio of 0.831 against 0.75, so the row reset_noise_ratio_mismatch stays pending with three attempts recorded. A larger pixel follower halves the offset but raised the nominal ratio to 0.87, so it was not taken.

Pixel noise above 1 GHz
-----------------------

Integrating the reset noise up to 1 THz picks up 300 to 350 uV from inside the pixel above 1 GHz, in both reset modes: the follower's gate noise and the select channel couple through the follower's gate capacitance. This sets a floor under the feedback figure, so the ratio stays near 0.7 and the stretch goal of 0.6 is missed at every corner. The pixel follower is kept small (1 um by 0.6 um) to hold this part down.

Unsettled reset in a 5 us row
------------------------------

The first whole-column runs read a dark low-range pixel 8.8 mV apart in 5 us and 50 us rows at tt (7.7 mV at ss_cold, 8.3 mV at ff_hot, row_time bench), against a limit of 2 mV. At the end of the 1 us dwell of a 5 us row, pd was still 12.5 mV above the level that a 50 us row reaches. Between resets the loop is open and the reset OTA drives rd to 2.0 to 2.4 V, and the lag capacitor C_z followed it, so every reset had to bring C_z back through R_z, with a time constant of about 3 us. Slower or faster taper resistors in the row driver changed the shift by less than 0.3 mV.

The lag branch now has a transmission gate, driven by the sequencer's lag_en from the start of the hard reset to the end of the dwell, so that C_z keeps the settled level between resets. With the gate between R_z and C_z the shift fell to 0.75 mV at tt in a scratch run with an ideal gate drive and to 2.7 mV at ss_cold with the real one, where the resistor's own capacitance, charged to the railed rd between resets, was dumped onto C_z at every reset. With the gate on the rd side of R_z the shift is 0.54 mV at tt, 2.23 mV at ss_cold and 1.61 mV at ff_hot. Closing the gate only at the start of the fast taper gave 2.16, 0.93 and 3.76 mV, and a switch at the OTA's output that lets rd and C_z both hold between resets gave 1.95, 0.99 and 2.50 mV. In both the 5 us read lands below the 50 us one, because the end of the taper pulls pd down through the reset overlap and the 1 us dwell does not fully restore it. Neither was kept. The remaining error at ss_cold comes from the current that the railed rd drives through R_z into C_z before the loop takes over, and the row stays pending at ss_cold.

Hold capacitor sharing charge across the hold_ref edge
------------------------------------------------------

With the level shifters in the gain bench, the high-range gain read 5.5 and the low-range gain 1.33. otter_lvlshift's falling output lags its rising output by about 13 ns, so when hold_ref opened in the same cycle as hold_sig began to track, the previous row's charge on the hold_sig capacitor reached the hold_ref capacitor through the amplifier output. hold_ref now opens one cycle before hold_sig tracks.

Bias noise on the column
------------------------

The readout-noise estimate is 204 uV at tt and 230 uV at ff_hot against the 200 uV stretch goal. The largest share (143 uV at tt) is noise of the vbn reference chain, amplified by the column source into col. A scratch run with the column source's gate behind a 2 MOhm, 10 pF low-pass brought the ff_hot total to 179 uV. The binding 300 uV row is met, and the filter has not been built.

Floating amplifier input in the small-signal benches
----------------------------------------------------

The amplifier's input and the held reference node have no dc path when their switches are open, so .op and .noise fail or read a wrong bias. The ds_amp_loop and readout_noise benches hold those switch gates just at the edge of conduction with a bench replica nMOS at 100 pA, which gives a dc path of a few hundred MOhm with its corner near 1 kHz. Its noise is listed on its own line and is counted in the total.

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
3. The lag node precharged only through a power-up window, so that C_z holds the settled level between resets again. The shift is 0.23 mV at tt, 1.82 mV at ss_cold and 1.96 mV at ff_hot (8.0 mV and 10.1 mV at the output in the high range). With reltol tightened from 1e-4 to 1e-5 in copies of the same decks, the shift reads 1.40 mV at ss_cold and 2.48 mV at ff_hot. The figure is therefore not converged in the solver's tolerance to better than about 0.5 mV, and at ff_hot the row is met only at the sign-off tolerance. These runs were made before the taper replica's follower was added, which leaves the operating point of the rows unchanged. With R_z at 570 um (below), the shift reads 1.91 mV at ss_cold and 1.93 mV at ff_hot (7.9 mV and 10.3 mV at the output in the high range).

Lag capacitor and taper bias after power-up
-------------------------------------------

With lag_en held high while rst_n was low, C_z charged to the reset OTA's upper rail and the first rows after release read up to 252 mV off at ss_cold. lag_en is now low while rst_n is asserted, and otter_bias drives the lag node for about 18 us after power-up. The startup testbench then showed that vtaper itself had not started: the diode-connected replica reset channel carries well under 1 nA, and taper_raw needed 0.7 to 1.3 ms to come within 5 mV (7 mV of 2.56 V at 30 us at tt, transients of otter_bias alone). With vtaper near 0 V the taper simply switches the reset off, so the reads agreed from row to row at tt without any feedback reset. The testbench now fails whenever vtaper lies more than 3 mV from a bias block on steady supplies at the second row.

1. Lag node refreshed from a buffered copy of the replica loop's pd level whenever lag_en is low. This moved row_time at ff_hot to 2.79 mV (above) and left vtaper unchanged.
2. Replica gates driven by a unity-gain follower of the replica's drain, so that the PTAT current charges only the drain, with a 12 nA kick into the drain through the power-up window. vtaper came within 0.3 mV of its settled value 30 us after power-up at every corner (otter_bias alone). Any transistor on the replica's drain, even one held off, made gmin and source stepping fail in the testbenches' operating points, and reset_noise read a ratio of 0.93 from ngspice's transient fallback, so it was not kept.
3. The same follower, boosted instead by pulling the last PTAT mirror step down through a switch from vbn. The operating point converged, but the replica's drain fell 1.5 V when the boost ended, because the switch edge reached the vbn line that also biases the follower and the follower's wide input pair coupled its tail swing into the drain. It needed tens of us to recover.
4. The boost made by a 0.3 um by 150 um nMOS whose gate is the window signal itself, a follower with a 1 um input pair, and 50 fF on the replica's drain. vtaper lies within 0.05 mV (tt) and 0.39 mV (ss_cold) of its settled value at the second row, and the taper replica loop keeps 82.9 degrees of margin at tt. The second row then read 0.62 mV from the settled read at tt but 2.41 mV at ss_cold, because the lag node was precharged to loop_pd while the resets hold it 11 mV (tt) to 16 mV (ss_cold) higher, where rd sits after the switch-off edge.
5. The lag precharge buffer given a deliberate offset of 11 to 18 mV (its output-side input device 6.5 um wide against 8 um). The second row now reads 1.12 mV (tt), 1.93 mV (ss_cold) and 0.10 mV (ff_hot) from the settled read, and 1.66 mV at ss_cold with R_z at 570 um, so startup_second_row is met at every corner, with little margin at ss_cold.
