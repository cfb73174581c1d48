# OTTER-Column

OTTER-Column is a low-noise pixel column readout IP for IHP SG13G2. One 3T photodiode pixel is reset by a feedback loop through its column and a five-transistor reset OTA, while the row driver tapers the reset gate, so that the loop suppresses the reset noise before the switch opens. A switched-capacitor double-sampling amplifier with gains of 4 and 1 forms reset minus signal, and a hold stage presents it to an external ADC as a held differential voltage. A SystemVerilog sequencer times each row, and level shifters turn its 1.2 V phases into switch clocks at the 3.3 V analog supply. Every analog device is sg13_hv and every capacitor is cap_cmim.

```
 vpix_rst -> [otter_bias: mirrors, PTAT, replica follower, replica loop, vtaper buffer] -> vref_rst, vtaper, bias lines
                   |                                                     ^ ibias (1 uA)
                vref_rst                                  vcm (1.6 V)
                   |                                        |
   rd  +-C_rd, R_z+C_z-[otter_rst_ota]<-- col --+--[Cs]---+--[otter_dsamp]--+--[otter_hold]--> out_ref
   |   |   (lag hold on lag_en)                  |         |  Cf x1 / x4      |                  out_sig
 [otter_pixel]  pd                          [otter_colsrc] az, range          hold_ref, hold_sig
   |   sel, rst (row driver; rst tapers to vtaper)
 clk, start, row_long, range -> [otter_seq] -> kit buffers -> [otter_lvlshift] x5 -> az, hold_ref, hold_sig, range, lag_en
```

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit 8eb88df (2026-12-25), which ran `signoff run` on signoff/otter_column.toml and signoff/otter_dsamp.toml. They are simulations (ngspice 45, IHP SG13G2 0.3.0 models). otter_dsamp is drawn, and every bench that contains it (readout_noise, gain, ds_amp_loop and the transient benches) simulates its extracted netlist with the drawn capacitance, although signoff's status column says "on the schematic" because the other blocks are still schematics with junction areas and estimated wire loads. The Python model is not built. The run ended SIGNOFF OPEN for otter_column, with every row that is not met listed in signoff/pending, and SIGNOFF PASS for otter_dsamp (DRC clean, LVS match, loop margin of the drawn amplifier alone, layout fault caught). "Worst" is the worst value over the tt, ss_cold and ff_hot corners, and the mismatch rows run ten fixed-seed samples at the corners they name.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms noise charge that the reset channel leaves on the pixel node, over the node capacitance: feedback reset at the final taper bias over hard reset with the switch fully on; .noise estimates at fixed bias of the reset channel current at the pixel node, divided by 2 pi f and integrated | at most 0.75 | 0.60058 |  | ff_hot | 0.57207 | 0.60058 | met on the schematic |
| reset-noise ratio over ten fixed-seed mismatch samples at every corner | at most 0.75 | 0.63634 |  | ff_hot sample 8 | 0.56081 | 0.63634 | met on the schematic |
| phase margin of the reset loop at the end of the taper over ten fixed-seed mismatch samples at every corner | at least 55 | 72.009 | deg | ff_hot sample 1 | 72.009 | 76.153 | met on the schematic |
| worst phase margin of the reset loop over the taper over ten fixed-seed mismatch samples at every corner | at least 30 | 30.924 | deg | ss_cold sample 9 | 30.924 | 40.049 | met on the schematic |
| stretch goal of the reset-noise ratio | at most 0.6 | 0.60058 |  | ff_hot | 0.57207 | 0.60058 | missed on the schematic (stretch) |
| readout-chain noise, high range, referred to the pixel node, reset noise excluded; .noise estimate through the double-sampling transfer | at most 300 | 177.53 | uV | ff_hot | 127.65 | 177.53 | met on the schematic |
| stretch goal of the readout-chain noise | at most 200 | 177.53 | uV | ff_hot | 127.65 | 177.53 | met on the schematic (stretch) |
| column to held differential output, high range, 4.0 within 3% | at least 3.88, at most 4.12 | 3.9803 |  | ss_cold | 3.9803 | 3.9823 | met on the schematic |
| column to held differential output, low range, 1.0 within 2% | at least 0.98, at most 1.02 | 0.99849 |  | ss_cold | 0.99849 | 0.99898 | met on the schematic |
| high-range gain over ten fixed-seed mismatch samples at typical | at least 3.88, at most 4.12 | 3.9676 |  | tt sample 3 | 3.9676 | 3.9843 | met on the schematic |
| low-range gain over ten fixed-seed mismatch samples at typical | at least 0.98, at most 1.02 | 0.99716 |  | tt sample 3 | 0.99716 | 0.99886 | met on the schematic |
| untrimmed offset of the held differential output at zero column step, reported as mean plus and minus three sigma | no limit | -5.9445 | mV | tt, 3sigma of 10 samples | -5.9445 | 2.4603 | measured on the schematic (stretch) |
| full dark low-range read in a 5 us row against the same read in a 50 us row, absolute difference | at most 2 | 3.3092 | mV | ss_cold | 1.1374 | 3.3092 | missed on the schematic |
| low-range integral nonlinearity, best-fit line over 11 exposure levels, in percent of the 0.5 V pixel swing | at most 1 | 0.56943 | % | ss_cold | 0.47965 | 0.56943 | met on the schematic |
| phase margin of the reset loop at the end of the taper | at least 55 | 73.54 | deg | ff_hot | 73.54 | 74.815 | met on the schematic |
| worst phase margin of the reset loop over the taper, from the reset switch fully on to the final taper bias | at least 30 | 34.309 | deg | ss_cold | 34.309 | 38.146 | met on the schematic |
| phase margin of the replica loop that sets the final taper bias | at least 45 | 87.267 | deg | ff_hot | 87.267 | 87.829 | met on the schematic |
| average power per column from every supply in a 5 us row | at most 300 | 267.87 | uW | tt | 267.87 | 267.87 | met on the schematic |
| worst held-output error of a full row read against the nominal gain times the column step, in percent of the range's full-scale output | at most 3 | 0.39851 | % | tt | 0.39851 | 0.39851 | met on the schematic |
| the same whole-column read at every corner | at most 5 | 0.43973 | % | ff_hot | 0.39095 | 0.43973 | met on the schematic |
| phase margin of the double-sampling amplifier in its feedback network, worse of the two ranges | at least 60 | 74.879 | deg | ff_hot | 74.879 | 78.063 | met on the schematic |
| readout-chain noise of the Python model against the transistor estimate at the same corner | at most 10 |  | % |  |  |  | not measured |
| 99.9th percentile of readout noise over the model's few thousand columns, telegraph noise included; reported | no limit |  | uV |  |  |  | not measured (stretch) |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  |  |  | not measured |
| reset loop margin at the end of the taper, ff_hot process and temperature at 3.0 V | at least 55 | 72.821 | deg | ff_hot vdd=3.0 | 72.821 | 72.821 | met on the schematic |
| reset-noise ratio, ff_hot process and temperature at 3.0 V | at most 0.75 | 0.60162 |  | ff_hot vdd=3.0 | 0.60162 | 0.60162 | met on the schematic |
| hard-reset charge noise over the node capacitance against sqrt(kT/C) of that node, in percent | at least -5, at most 5 | 2.7379 | % | ff_hot | 1.7599 | 2.7379 | met on the schematic |
| reported: rms voltage noise at pd, feedback over hard reset, .noise from 1 Hz to 1 THz; it includes gate noise of the pixel devices that only moves charge inside pd and grows with the upper limit | no limit | 0.93989 |  | tt | 0.91755 | 0.95566 | measured on the schematic (stretch) |
| dark low-range read of the second 5 us row after power-up and 30 us of rst_n, against the settled read (mean of rows 9 to 12), absolute difference | at most 2 | 21.414 | mV | ss_cold | 1.8634 | 21.414 | missed on the schematic |
| phase margin of the follower loop in otter_bias that drives the replica reset channels' gates and sets taper_raw | at least 45 | 81.889 | deg | ff_hot | 81.889 | 83.638 | met on the schematic |
| phase margin of the unity-gain vtaper buffer in otter_bias with 1 pF through 200 kOhm | at least 60 | 70.219 | deg | ff_hot | 70.219 | 71.629 | met on the schematic |
| dark low-range read in a 5 us row against a 50 us row, two pixels alternating rows on one column with one follower offset by 20 mV, worse pixel | at most 2 | 5.3806 | mV | ss_cold | 2.7548 | 5.3806 | missed on the schematic |
| low-range integral nonlinearity at ss, -40 C and 3.6 V | at most 1 | 0.57911 | % | ss_cold vdd=3.6 | 0.57911 | 0.57911 | met on the schematic |
| dark low-range read in a 5 us row against a 50 us row at ss, -40 C and 3.6 V | at most 2 | 3.9248 | mV | ss_cold vdd=3.6 | 3.9248 | 3.9248 | missed on the schematic |
| whole-column read at ss, -40 C and 3.6 V | at most 5 | 0.39592 | % | ss_cold vdd=3.6 | 0.39592 | 0.39592 | met on the schematic |

The same run printed these further figures, which have no row of their own.

| figure (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| hard-reset noise charge over C_node, uV (reset_noise) | 485 | 423 | 532 |
| feedback-reset noise charge over C_node, uV (reset_noise) | 285 | 242 | 320 |
| ratio integrated to 10 GHz / 1 THz / 1 PHz (reset_noise) | 0.549 / 0.589 / 0.589 | 0.523 / 0.571 / 0.572 | 0.565 / 0.602 / 0.601 |
| pixel node capacitance from the ac reading, fF (reset_noise) | 18.5 | 18.6 | 18.4 |
| dc gain at rd, dB (reset_loop) | 52.1 | 53.4 | 51.0 |
| gm R_z G_sf (reset_loop) | 3.30 | 3.56 | 3.13 |
| end-of-taper channel conductance, nS (reset_loop) | 5.17 | 4.05 | 6.05 |
| end-of-taper pixel pole, kHz (reset_loop) | 59.0 | 45.6 | 70.1 |
| readout noise shares: pixel follower / column source / amplifier / bias, uV (readout_noise) | 68 / 70 / 96 / 55 | 60 / 57 / 79 / 44 | 75 / 82 / 113 / 66 |
| uncancelled az share, uV (readout_noise) | 3.3 | 2.2 | 4.0 |
| row time, high range at the output, mV (row_time) | 7.25 | 13.08 | 2.75 |
| largest drift of a held read in its valid window, mV (row_time) | 0.021 | 0.008 | 0.034 |
| second row after power-up against the settled read, mV (startup) | 8.20 | 21.41 | 1.86 |
| two-pixel dark shift, worse pixel, mV (two_pixel) | 4.05 | 5.38 | 2.75 |
| lowest col during a read, V (frame) | 0.423 | 0.366 | 0.481 |
| pd minus vpix_rst when rst leaves vtaper, mV (frame) | 5.4 | -3.7 | 11.7 |
| rd's distance from the nearer rail when rst leaves vtaper, V (frame) | 1.55 | 1.26 | 1.76 |
| hold load vsd minus vdsat at the highest held level, V (frame) | 0.85 | 0.45 | 1.25 |
| vtaper against taper_raw at the end of the taper, mV (frame) | -0.8 | -4.6 | 2.0 |
| power at the corner, uW (frame) | 268 | 235 | 304 |
| pixel swing of the brightest exposure, V (linearity) | 0.512 | 0.514 | 0.508 |

`.ci/run` took 1113 s on 8 cores, of which the spec check of otter_column took 1086 s.

## Use

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs a whole-column read at typical (`signoff sim ... frame --corner tt`), then prints its results table |
| `make test` | pytest, the rule check, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws otter_dsamp with layout/otter_dsamp.py into build/gds/ |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on the drawn GDS |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the specified ranges, written to doc/crossings.rst |
| `make convergence` | outside CI: the transient benches at reltol 1e-4 and 1e-5, written to doc/convergence.rst |
| `bash .ci/run` | installs what the tests need and runs `make test`; CI calls it |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys with read_slang, KLayout with the kit's PCells, Magic and Netgen (which signoff uses for LVS and extraction), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy, pytest and the klayout module (and matplotlib for doc/plots.py, which draws the datasheet plots from a sign-off run). `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

## Contents

| folder | content |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE with the reason for each size beside the device |
| top/ | the column netlist otter_column |
| rtl/ | the sequencer otter_seq |
| benches/ | ngspice decks, one per sign-off figure, and their post scripts |
| layout/ | the drawing script of otter_dsamp, its picture script and the own rule check |
| crossings/ | configuration and scripts of the crossing and convergence runs outside CI |
| model/ | measurement code (noise integration, reset channel charge, loop gain, INL, held reads, power) |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest, test circuits in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, layout, crossings and convergence reports |

The datasheet (doc/datasheet.rst) gives pins, timing, the valid window and the priming rules. doc/design_review.rst keeps the review of the plan and what covers each finding, and doc/failures.rst the failures met while designing.
