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

Coupling from inn in the first drawn amplifier
----------------------------------------------

The first drawing of otter_dsamp passed DRC and LVS, but its extraction held 28.5 fF from inn to out and 34.8 fF from out to range_node, against the 100 fF of Cf1. Both add to the high-range feedback capacitor, which by the capacitor ratio alone is a gain error of more than 20%, and that layout was not simulated. Every net ran in one channel in name order, so inn and out were neighbours over about 100 um, and the top plates of neighbouring capacitor units faced each other 2.6 um apart. Grounded straps on both sides of inn and range_node in every channel brought the two couplings to 3.4 fF and 4.4 fF, and a grounded TopMetal1 grid between the units, the inn trunk moved to the right edge between grounded trunks, range_node strapped upward away from inn, and the switches' source and drain straps parted sideways brought them to 1.08 fF (0.76 fF of it inside the Cf1 unit) and 0.48 fF from inn to range_node. With the final layout the gain bench gives 3.966 (high) and 0.9987 (low) at tt from the extracted amplifier, against 3.998 and 1.0007 from the schematic. A first version of the grounded straps in the capacitor channels drew only one of them, because the straps were keyed by net name and the shields shared one key. The shields first stood 0.3 um from inn and loaded it with 170 fF, which cut the high-range crossover of ds_amp_loop at tt from 1.73 MHz (schematic) to 1.22 MHz. At 1.5 um the load is 78 fF and the crossover 1.42 MHz.

KLayout exits with 0 on SystemExit
----------------------------------

Under `klayout -zz -r`, a script that raises SystemExit with a message ends with exit status 0 and prints nothing, so make took a failed layout run for a good one and left the old GDS in place. layout/otter_dsamp.py and layout/otter_dsamp_png.py raise RuntimeError instead, which KLayout reports with exit status 1.

Loop bench with undrawn neighbours
----------------------------------

The otter_dsamp configuration first reused benches/ds_amp_loop.sp, which biases the amplifier with otter_bias and loads it with otter_hold. signoff failed the row because those two cells have no layout in a configuration of kind analog. benches/dsamp_loop.sp builds the same bias legs and the hold stage's input from kit devices in the bench, so the drawn amplifier is the only project cell there.

Planted tie fault passed by the kit's deck
------------------------------------------

With the sink row's inner substrate ties left out, part of xm4b lies 23.5 um from a tie, yet the kit's DRC passed the layout. Its LU.b flags only an N+ area that does not touch the 20 um reach of any tie, and the long N+ of xm4b touches it at one end. The fault sink_row_ties is therefore judged by the own rule script, which checks every part of the N+.
