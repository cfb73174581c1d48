OTTER-Column datasheet
======================

OTTER-Column is one column of a low-light image sensor on IHP SG13G2. A 3T photodiode pixel is reset by a feedback loop through its column and a reset OTA, a five-transistor core with level-shifted inputs, and its reset gate is tapered so that the loop suppresses the reset noise before the switch opens. A switched-capacitor double-sampling amplifier with gains of 4 and 1 forms reset minus signal, and a hold stage presents it to an external ADC as the held differential voltage out_ref minus out_sig. A SystemVerilog sequencer times each row, and level shifters turn its 1.2 V phases into switch clocks at the analog supply. Every analog device is sg13_hv and every capacitor is cap_cmim.

Every specified figure is listed under Results with its limit, corners, source (model, schematic or extracted layout) and the run that made it. The figures in the text come from the same sign-off run unless they name another, and they are simulations of the schematic with the drawn amplifier extracted unless they say otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - analog supply vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - logic supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - bias current ibias (into the pin)
     -
     - 1 uA
     -
   * - pixel reset target vpix_rst
     -
     - 1.75 V
     -
   * - amplifier reference vcm
     -
     - 1.6 V
     -
   * - photodiode capacitance at pd
     -
     - 8 fF
     -
   * - column load (other pixels), reset-drain load
     -
     - 2 pF, 0.5 pF
     -
   * - ADC load on each output, besides the 1 pF inside the IP
     -
     - 1 pF
     -
   * - ramp of every supply and reference from 0 V at power-up
     -
     -
     - 5 us

The analog supply must not exceed 3.6 V, because the level shifters and the select switch see the full supply across gate and channel.

Pins of the column netlist
--------------------------

The column is the subcircuit otter_column in top/otter_column.spice.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - pd
     - analog
     - photodiode node, where the 8 fF photodiode and its photocurrent connect
   * - rd
     - analog
     - reset drain line of the column, driven by the reset OTA
   * - rst, sel
     - input, vdda level
     - row reset and row select lines from the row driver
   * - col
     - analog
     - column line
   * - out_ref, out_sig
     - output
     - held reference and signal levels, the pixel value is out_ref minus out_sig, each with 1 pF to vssa inside otter_hold
   * - az_l, hold_ref_l, hold_sig_l, range_l
     - input, logic level
     - switch phases from otter_seq, buffered by kit standard cells and level shifted inside
   * - ibias
     - input
     - 1 uA reference current
   * - vpix_rst, vcm
     - input
     - pixel reset target and amplifier reference
   * - vtaper
     - output
     - buffered final taper bias for the row driver
   * - vdda, vdd_l, vssa
     - supply
     - analog supply, logic supply of the buffers, ground

vtaper can drive up to 1 pF through 200 kOhm or more and sinks up to 12 uA. The row driver must return the reset line's charge through this pin rather than copy its voltage.

Sequencer
---------

otter_seq (rtl/otter_seq.sv) counts cycles of a 20 MHz clock. A row starts when start is high at the end of the previous row, and row_long and range are taken at that moment only.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk, rst_n
     - input
     - 20 MHz clock, asynchronous active-low reset
   * - start, row_long, range
     - input
     - start a row, 50 us row, high range (gain 4)
   * - row_sel, row_rst, row_taper
     - output
     - row driver phases (below)
   * - az, hold_ref, hold_sig, range_hi
     - output
     - column switch phases
   * - busy
     - output
     - a row is in progress
   * - valid
     - output
     - out_ref minus out_sig holds a complete read

While rst_n is asserted every output is in its safe state: az closed, both hold switches open, row lines low, valid low and range_hi low (gain 1). An idle sequencer keeps the same outputs, except that valid and range_hi stay as the last row left them.

Row timing
----------

.. list-table::
   :header-rows: 1

   * - phase
     - 5 us row (cycles)
     - signals
   * - az closed
     - 0 to 4
     - row_sel, az
   * - signal settles
     - 0 to 13
     - row_sel; hold_ref tracks from 6
   * - hold_ref opens
     - 13
     -
   * - hard reset
     - 14 to 20
     - row_rst; hold_sig from 14
   * - fast taper
     - 20 to 24
     - row_rst and row_taper
   * - exponential taper and dwell
     - 24 to 76
     - row_taper
   * - reset level settles
     - 76 to 96
     -
   * - hold_sig opens
     - 96
     -
   * - valid rises
     - 98
     -
   * - deselect
     - 98 to 100
     - row_sel low

In a 50 us row every edge but the deselect and the rise of valid moves to ten times its cycle, so the row lasts 982 cycles. valid rises two cycles after hold_sig opens at both lengths. az opens nine cycles (450 ns) before hold_ref, at least 4.6 time constants of the amplifier's high-range closed loop (87 to 90 ns from its pole in the readout_noise bench, 89 to 97 ns from its crossover in the ds_amp_loop bench, schematic, every corner), so that out_ref takes the charge that az leaves on the amplifier's input as fully as out_sig does. The column can still settle after az opens, because the read is the column's change from the opening of hold_ref to that of hold_sig. hold_ref opens one cycle before hold_sig starts to track, because the level shifters' outputs fall about 13 ns later than they rise (level-shifter transient, schematic, tt).

The row driver decodes row_rst and row_taper as follows: row_rst alone drives rst to vdda, both together pull rst towards vtaper through about 220 kOhm, row_taper alone through about 500 kOhm, and neither drives rst to 0 V.

Reading the output
------------------

The ADC must sample out_ref minus out_sig while valid is high. In back-to-back 5 us rows the window runs from cycle 98 of one row to cycle 6 of the next, 400 ns. After the hold_sig switch opens, the hold followers need about 100 ns to settle the held difference within 0.1 mV, and they are slowest at the hot corners. valid rises two cycles after the hold_sig phase ends, about 87 ns after the switch opens, because the level shifter opens it about 13 ns late (Row timing). At the hot corners the held difference is then still settling by more than 0.1 mV, so an ADC that needs 0.1 mV must sample at least 15 ns after valid rises. The benches read the held difference 20 ns or more after valid rises. When no row follows, valid stays high until the next row starts. Outside the window out_ref follows the next row's auto-zero level and out_sig the next pixel.

.. figure:: row_timing_tt.png

   One 5 us row at tt, the dark high-range row of the frame bench (schematic with the extracted amplifier, sign-off run named under Results, drawn by doc/plots.py). sel and rst are the row lines at vdda, the other traces are the sequencer's phases at the logic supply.

.. figure:: frame_tt.png

   Whole-column read at tt with the sequencer in co-simulation (frame bench, schematic with the extracted amplifier, sign-off run named under Results, drawn by doc/plots.py). The held difference is drawn in colour where valid is high.

Both outputs sit about one Vsg of the hold followers above the amplifier's output, so out_ref rests near vcm plus 0.6 to 0.8 V and out_sig falls below it by the read. Each output already carries 1 pF of cap_cmim to vssa inside otter_hold, which halves the followers' noise bandwidth, and the ADC adds its own load to it. The levels below are those of the darkest read in each range of the frame bench, and out_sig at full scale lies one full-scale output below the dark level (1.0 V in the high range, 0.5 V in the low range, the definitions of the read error). The ADC's input range must hold both outputs over the corners.

.. include:: levels.rst

Reset loop
----------

During the reset the loop runs from pd through the pixel follower to col, through the reset OTA to rd and back through the reset transistor to pd, so that col settles at vref_rst and pd at vpix_rst. The row driver then tapers rst to vtaper, where the reset channel's conductance g_end is 4.0 to 6.0 nS over the three corners and 1.8 nS on the lowest of ten mismatch samples at ss_cold, and the loop removes most of the channel's noise before the switch opens.

The OTA's load at rd is R_z, 548 um by 0.5 um of rppd, whose far end is rdref. A unity buffer in otter_bias drives rdref from the replica loop's pd, which is the level where rd settles, because the reset channel carries no dc current. The loop gain is therefore flat from dc to the pole of R_z against the 0.5 pF of other pixels' drains at rd, near 1 MHz, at A = gm (R_z + R_buf) G_sf, where R_buf is the buffer's output resistance (8 to 11 kOhm) and G_sf the follower's gain. A lies between 3.1 (ff_hot) and 3.5 (ss_cold), and the loop holds no state from one row to the next, so every row's reset is the same at either row length and for any earlier pixel. At dc the loop corrects pd to within its offsets divided by 1 + A. That error is fixed for each pixel and cancels in the read, because the signal sample of a row is the previous reset of the same pixel less its exposure. Between resets the OTA's whole tail current flows through R_z into the buffer, which holds rd within about 0.4 V of rdref, so every hard reset starts from the same bounded level.

.. figure:: reset_loop_taper.png

   Phase margin of the reset loop with the reset gate stepped from vdda to vtaper (reset_loop bench, schematic, sign-off run named under Results, drawn by doc/plots.py).

Image lag
~~~~~~~~~

A photocurrent that still flows while the pixel is reset must be carried by the reset channel at the end of the taper, so pd settles low by

``dV_pd = I_ph / (g_end (1 + A))``

and the first dark read after a bright row reads G_sf times that amount bright. The read after it is clear. The bench image_lag lights one pixel with 9.3 pA, the current that fills the 0.5 V low range in a 1 ms frame, from before its reset until rst leaves vtaper, and compares the next dark low-range read of a 5 us row with the dark read before the lit row. In a 5 us row the loop has not fully settled when the taper ends, so the reads lie 6 to 14% below the formula. Lag grows with the photocurrent and with 1/g_end. On the lowest-conductance of the ten mismatch samples at ss_cold (1.82 nS, doc/crossings.rst) the formula gives about 0.9 mV at the output at 9.3 pA, and that sample was not simulated with the light on.

.. include:: lag.rst

Readout chain
-------------

The column line drives the double-sampling amplifier through its sampling capacitor Cs of 400 fF, four 100 fF cap_cmim units. The amplifier is a folded cascode with a pMOS input pair (40 um by 1 um, 16 uA tail), a cascoded pMOS mirror and 0.5 pF of load at out. In the high range one 100 fF unit is in feedback and the gain from col to out is 4. In the low range the range switches add the other three units and the gain is 1. range_hi changes only when a row starts.

While az is closed the amplifier sits in unity feedback at vcm and Cs samples the column's signal level. hold_ref tracks out and opens with the az charge on it. The pixel is then reset, out moves by the gain times the column's step from its signal level to its reset level, and hold_sig opens on that level. The held difference out_ref minus out_sig is therefore the gain times the column's change, free of the amplifier's offset and of the charge that az leaves on its input. Each hold capacitor is 1 pF and is read through a pMOS source follower (6 uA) into 1 pF of ADC load.

The column-to-output gain is 3.98 in the high range and 0.999 in the low range, and the low-range read departs from a straight line by at most 0.36% of the 0.5 V pixel swing at every corner (results table). The linearity bench's eleven exposures are even steps of charge from dark to the exposure that takes pd down by 0.494 to 0.507 V over the corners. The gain error is set by the amplifier's finite loop gain and the parasitic capacitance at its input, and the noise model below gives it from the amplifier's own loop gain.

.. figure:: gain_inl.png

   Low-range read against exposure and its deviation from the best-fit line, at every corner (linearity bench, schematic with the extracted amplifier, sign-off run named under Results, drawn by doc/plots.py). The legend gives each corner's gain from the gain bench of the same run.

The readout-chain noise is referred to pd and covers the pixel follower, the column source, the amplifier, the bias lines, the hold followers, kT/C of both hold capacitors at their capacitance in the same run (hold_c_pf) and the part of the az charge that the read does not cancel. It is a .noise estimate at fixed bias, weighted by the double-sampling transfer ``|2 sin(pi f T)|^2`` with T the time from hold_ref opening to hold_sig opening (4.15 us in a 5 us row), and integrated from 1 Hz to 1 GHz, where the last decade holds under 0.2% of the total. ngspice has no periodic noise analysis, so the figure is an estimate. The shares of each group are listed with the results.

Conversion gain and noise in electrons
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion gain at pd is taken from the linearity bench, as the pixel swing of its brightest exposure over that exposure's photocharge, read back from the photocurrent source. pd is sampled where the read samples the column, at the previous row's hold_sig opening and at this row's hold_ref opening, so the pixel is selected at both ends and the step that its deselect puts on pd cancels against that of its next select. The readout-chain noise in electrons is the readout_noise figure at pd over the conversion gain. The reset noise in electrons is the noise charge that the feedback reset leaves on pd (reset_noise bench, feedback figure times the node capacitance of its ac reading). A read takes the reset of its own row and, in its signal sample, the reset of the same pixel one frame earlier, so both resets count and the total is ``sqrt(readout^2 + 2 reset^2)``. Telegraph noise of single traps is left out here and given by the noise model's spread.

.. include:: electrons.rst

Offset
~~~~~~

The offset of the column as used is its dark read, out_ref minus out_sig with its own pixel dark, given below for each range from the dark reads of the frame bench. The gain bench gives the high range's offset in another way. It drives the column from a step source through 10 kOhm, with no pixel reset between the two samples, and takes out_ref minus out_sig at zero column step at each corner, and over ten mismatch samples at tt as mean plus and minus three sigma. The two figures differ, because the offset depends on the column's path through the pixel reset and not only on its step. The frame bench has one pixel and no mismatch, so the spread of the dark read between columns and between the pixels of a column was not simulated.

.. include:: offset.rst

Noise model
-----------

model/column.py is a Python model of the column's noise and gain. The command bench model (benches/model_bench.py) runs the block simulations it needs at each corner, fits the model's parameters to them, and compares the model's readout-chain noise with the transistor estimate, which it computes in the same run from the readout_noise deck.

The block runs are .op, .ac and .noise analyses of the pixel with its column source and 2 pF column load, of the amplifier and hold stage (extracted), of the bias lines vbn and vbp, and of the reset loop at the final taper bias. Each noise density is fitted as S_white (1 + (f_c / f)^n) with the slope n free between 0.5 and 1.5, behind the output pole that shapes it. From these the model takes the follower gain G_sf, the column pole, the amplifier's gain, open-loop gain A0, noise gain and closed-loop pole, the hold pole, the capacitances C_f, C_node and the hold capacitors, and the reset loop's gm, output resistance, R_z, the rdref buffer's output resistance R_buf, C_rd and g_end, with the noise density of the rdref line.

The readout-chain noise is the sum of these shares, each referred to pd:

.. list-table::
   :header-rows: 1

   * - share
     - model
   * - pixel follower, column source
     - fitted densities through the chain's poles and ``|2 sin(pi f T)|^2``, T = 4.15 us
   * - column source gate resistor
     - 4kT R through the gate low-pass and the same transfer
   * - amplifier
     - input-referred density through the noise gain, the az high pass and the closed-loop pole
   * - open az switch
     - 4kT g of the switch integrated on C_f
   * - bias lines
     - each line's fitted density through its own path to out_sig, taken as uncorrelated
   * - hold followers
     - their density once each after sampling, not through the double-sampling transfer
   * - hold capacitors
     - kT/C of each
   * - az charge
     - the noise frozen on the amplifier's input, times the part left unsettled when hold_ref opens

The reset-noise ratio is modelled as the reset channel's noise current 4kT g_end charging C_node, answered by the loop through g_end, so that v_pd = i_n / (j w C_node + g_end (1 + L)), with L = gm Z_rd G_sf through the column pole. Z_rd is the flat load at rd: the OTA's output resistance, C_rd, and R_z in series with R_buf, read as the buffer's output impedance at 1 kHz. Noise at the follower's gate (follower, column source, OTA input, vref_rst) reaches pd through g_end L. R_z's own noise and the noise of the rdref line, most of it the replica loop's follower passed on by the buffer, lie in series with R_z + R_buf and reach rd through R_z, and pd through g_end. The loop is taken as linear at the final taper bias and the sources as uncorrelated. The model's ratio is listed with the results beside the transistors' figure, and it falls at low g_end, where the channel's own noise is suppressed and the gate noise that the loop copies onto pd is left.

.. figure:: reset_noise_gend.png

   Reset-noise ratio against the end-of-taper conductance, model with the parameters of each corner, and the transistor figure at the design point (model and reset_noise benches, schematic, sign-off run named under Results, drawn by doc/plots.py).

The gain is G = (Cs/Cf) / (1 + (1 + Cs/Cf + Cp/Cf) / A0), with Cp the parasitic capacitance at the amplifier's input. The model gives 3.991 in the high range against the transistors' 3.98, because it leaves out settling and charge injection.

Telegraph noise is modelled at the pixel follower, trap by trap. A trap at depth x_T into the oxide has a time constant tau = tau_0 exp(x_T / lambda), with tau_0 = 0.1 ns and lambda = 0.08 nm, and a threshold step of q / (W L Cox) (1 - x_T / t_ox) (Noise, a chapter of an analog integrated circuits course, sections "One trap" and "How big is one step"; Analog Integrated Circuits Design using the Inversion Coefficient, section 3.3.4). Its Lorentzian goes through the same transfer as the follower. Traps are taken as even in log tau from 10 ns to 100 s and even in energy over 8 kT about the Fermi level. These ranges and the tau_0 and lambda above are the model's assumptions. The trap density is not chosen freely: it is set so that the McWhorter sum of the follower's traps equals its own fitted flicker density (Noise chapter, "Many traps"), so that a column's traps replace its share of flicker noise rather than add to it. This gives 2.0 to 3.6 traps per um2, decade and kT over the corners, close to the 2.4 per um2 and decade that the course counts for a sky130 nfet ("How many traps"), and about 540 traps in the follower's 2.4 um2 with a step of 15 uV.

The spread is drawn over 4096 columns from a fixed seed: each column gets a Poisson count of traps with their time constants, energies and steps, and a column-current offset from the kit's mismatch coefficient, which scales the shares that go as 1/I. The 99.9th percentile of the columns' readout noise is row model_spread.

.. figure:: noise_spread.png

   Readout-chain noise over 4096 model columns at each corner, with the 99.9th percentile (dotted) and the transistor estimate (dashed) (model bench, sign-off run named under Results, drawn by doc/plots.py).

The model agrees with the transistor estimate within 1.5% at every corner (row model_agreement). The largest differences between shares are the bias lines, 8 to 9% low because vbn and vbp come from the same reference leg but are added as uncorrelated, and the amplifier, about 4% high because one closed-loop pole stands in for a steeper roll-off above 3 MHz.

Start-up
--------

The final taper bias is made by a replica of the pixel's reset channel that carries well under 1 nA. otter_bias starts it with a boost through a power-up window of about 18 us, and through the same window a switch across the column source's gate filter lets the filter follow vbn at once. Without it the 5.8 us filter left the column current drifting through the first rows. The window opens when the bias current appears part of the way up the supply ramp.

Start-up is shown with the supplies ramped in 5 us, and the operating conditions allow no slower ramp. With that ramp no row needs priming, because the reset loop itself holds no state. In the startup testbench (every supply and reference ramped together from 0 V in 5 us, rst_n held for 30 us, then twelve dark low-range 5 us rows, KLU solver) the second row's read lies within 2 mV of the settled read (the mean of rows 9 to 12) at every corner (row startup_second_row), and vtaper lies within 3 mV of a bias block on steady supplies at the second row. The first row after rst_n compares a reset with a pixel level that no reset made, because the bench sets pd to 1.75 V before it, so its read is not a pixel value. The testbench solves its operating point at t = 0 with every column source at 0 V, where the two hold capacitors float behind switches that are off, so their voltage is stated there (.ic at 0 V). The testbench holds rst_n for 30 us after the supplies start to rise, and shorter holds were not run. The same testbench at ss, -40 C, 3.6 V and at ff, 85 C, 3.0 V reads the second row 1.16 and 1.31 mV from the settled read (doc/crossings.rst). The ff, 85 C, 3.0 V case sets the strength of the start-up boost, because the power-up window is shortest there.

A 100 us ramp fails. The power-up window closes before the supplies are up, vtaper is still far below its operating point at the second row, and no read is valid until it has settled. The startup testbench runs the 5 us ramp only.

After a change of row_long every pixel still holds a reset made at the old row length. The reset level does not depend on the row length (rows row_time and two_pixel_dark_shift), so no read needs to be discarded.

Power
-----

The column draws its power from vdda, with a small share for the kit buffers from the logic supply. The table gives each part's static power at its operating point in a read, from the power bench at tt (each block on its own supply source, otter_dsamp extracted), and the average power of a whole 5 us row from the frame bench. otter_bias sits in every column today and takes about half of the power, so sharing it between columns is the main saving left. The level shifters draw current only while they switch.

.. include:: parts.rst

Layout
------

The double-sampling amplifier otter_dsamp is drawn by layout/otter_dsamp.py, passes the PDK's KLayout DRC and matches its schematic in LVS, and every bench that contains it simulates its extracted netlist. doc/layout.rst gives its floorplan and matching. The other analog blocks are schematics simulated with junction areas and estimated wire loads.

.. figure:: otter_dsamp_layout.png

   otter_dsamp, 137.5 um by 200.0 um (build/gds/otter_dsamp.gds from ``make layout``, drawn by layout/layout_png.py).

The sequencer is placed and routed by the PDK's stock OpenROAD flow (flow/run.py, ``make flow``) from rtl/otter_seq.sv, synthesised by Yosys with read_slang. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once, with a 5% derate (early 0.95, late 1.05) and a 50 ns clock. The inputs arrive up to 20 ns after the clock edge, and every phase must leave the block within 5 ns of the edge so that the kit buffers and level shifters keep the order of the cycles. The slack is then taken again with each corner's Liberty loaded alone, and the violations are the detailed router's DRC count plus the nets that fail the antenna check. The flow's ``make lvs`` fails as installed and is not run. The PDK's KLayout deck, run once outside CI with ``make drc`` of the flow, reports only the whole-die density rules on the 140 um by 140 um die, because the block has no fill of its own. Density is left to the chip's fill.

.. figure:: otter_seq_layout.png

   otter_seq routed in a 140 um by 140 um die (``make flow``, drawn by layout/layout_png.py).

Verification
------------

``bash .ci/run`` runs pytest and then ``signoff run`` on signoff/otter_column.toml and signoff/otter_dsamp.toml. The benches run at three corners (tt at 3.3 V and 27 C, ss_cold with slow transistors at 3.0 V and -40 C, ff_hot with fast transistors at 3.6 V and 85 C, with the worst and best passives respectively), the reset rows over ten fixed-seed mismatch samples at every corner and the gain rows over ten at tt. The whole column runs with every analog block as transistors and the sequencer co-simulated in Icarus. Rows that name their own crossing (fast and hot at 3.0 V, slow and cold at 3.6 V) are listed with the results. ngspice has no periodic noise analysis, so every noise figure is a .noise estimate at fixed bias, and its devices are silent in transient. The transient figures are shown converged in the solver's tolerance in doc/convergence.rst, where the sequencer's edges are replayed so that the runs can go to reltol 1e-5 at tt and at ss, -40 C, 3.6 V. Every figure of the co-simulated benches (row_time, two_pixel, image_lag, startup, linearity and frame) moves by less than a tenth of its margin where a row applies. At ss, -40 C, 3.6 V, where no two-pixel row applies, the two-pixel shift moved from 0.44 to 0.27 mV, slightly more than a tenth of its distance to 2 mV, and that item stays in signoff/pending. The linearity runs there used the bench's earlier full-scale exposure of 77 nA, about 0.6 V at pd, and were not repeated with the present 64 nA, so that item is in signoff/pending as well.

The sequencer is checked by two testbenches in Icarus. tb/otter_seq_tb.sv holds a reference model written from the row timing above and compares every output on every cycle over 5 us and 50 us rows in both ranges, rows started from idle and back to back, start withdrawn at the end of a row, inputs that change inside a row, and rst_n asserted in the middle of a row. tb/otter_seq_reset_tb.sv asserts rst_n with the clock stopped and running and with unknown or toggling inputs, and counts every unknown output after reset.

Each planted fault is a patch that signoff applies to a copy of the project, and each must be caught.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - short_loop_resistor
     - R_z drawn at a tenth of its length, so the loop gain falls tenfold
     - reset_noise_ratio
   * - small_pixel_follower
     - pixel follower drawn at the kit's smallest sg13_hv_nmos, 0.30 um by 0.45 um
     - reset_noise_ratio, and it moves the model's reset ratio, readout noise and spread
   * - late_az_open
     - az timed from the hold_ref edge, so it is still closed when hold_ref opens
     - logic_bench
   * - sink_row_ties
     - substrate ties of the amplifier's sink row kept at the row ends only
     - the project's rule script (LU.b), which the kit's deck passes

Results
-------

.. include:: results.rst

Open items
----------

Every row of the specification and every project row is met in the run named under Results, so no row is listed in signoff/pending. The list holds two budgets of the plan that the circuit misses, neither of them a row: the pixel node is larger than the 12 fF that the plan allowed, because the pixel follower grew to hold the end-of-taper conductance over mismatch, and the column source's saturation voltage is above the plan's 0.15 V while the source stays saturated at the lowest column level of a read. Items of the runs outside CI (doc/crossings.rst and doc/convergence.rst) that are not shown stand in the same list with their reasons.
