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

Every figure below comes from `bash .ci/run` on a clean clone of commit ee2a3cd (2026-12-25), which ran `signoff run signoff/otter_column.toml` with signoff 1.6c. All of them are schematic simulations (ngspice 45, IHP SG13G2 0.3.0 models, junction areas from the kit and estimated wire loads); nothing is drawn or extracted yet, and the Python model is not built. The run ended SIGNOFF OPEN: the rows that are not met are listed in signoff/pending, with the Python model, the logic benches and flow, the drawn amplifier and the faults still to come. "Worst" is the worst value over the tt, ss_cold and ff_hot corners, and the mismatch rows run ten fixed-seed samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms noise at the pixel node, feedback reset at the final taper bias over hard reset with the switch fully on; .noise estimates at fixed bias, 1 Hz to 1 THz | at most 0.75 | 0.71346 |  | ff_hot | 0.67597 | 0.71346 | met on the schematic |
| stretch goal of the reset-noise ratio | at most 0.6 | 0.71346 |  | ff_hot | 0.67597 | 0.71346 | missed on the schematic (stretch) |
| readout-chain noise, high range, referred to the pixel node, reset noise excluded; .noise estimate through the double-sampling transfer | at most 300 | 230.22 | uV | ff_hot | 169.45 | 230.22 | met on the schematic |
| stretch goal of the readout-chain noise | at most 200 | 230.22 | uV | ff_hot | 169.45 | 230.22 | missed on the schematic (stretch) |
| column to held differential output, high range, 4.0 within 3% | at least 3.88, at most 4.12 | 3.9963 |  | ss_cold | 3.9963 | 3.9996 | met on the schematic |
| column to held differential output, low range, 1.0 within 2% | at least 0.98, at most 1.02 | 1.0011 |  | ff_hot | 1.0003 | 1.0011 | met on the schematic |
| high-range gain over ten fixed-seed mismatch samples at typical | at least 3.88, at most 4.12 | 3.9895 |  | tt sample 2 | 3.9895 | 4.0068 | met on the schematic |
| low-range gain over ten fixed-seed mismatch samples at typical | at least 0.98, at most 1.02 | 1.0018 |  | tt sample 5 | 0.99934 | 1.0018 | met on the schematic |
| untrimmed offset of the held differential output at zero column step, reported as mean plus and minus three sigma | no limit | -13.838 | mV | tt, 3sigma of 10 samples | -13.838 | -8.4541 | measured on the schematic (stretch) |
| full dark low-range read in a 5 us row against the same read in a 50 us row, absolute difference | at most 2 | 2.2311 | mV | ss_cold | 0.53934 | 2.2311 | missed on the schematic |
| low-range integral nonlinearity, best-fit line over 11 exposure levels, in percent of the 0.5 V pixel swing | at most 1 | 0.27289 | % | ff_hot | 0.19295 | 0.27289 | met on the schematic |
| phase margin of the reset loop at the end of the taper | at least 55 | 71.739 | deg | ff_hot | 71.739 | 73.17 | met on the schematic |
| worst phase margin of the reset loop over the taper, from the reset switch fully on to the final taper bias | at least 30 | 34.208 | deg | ss_cold | 34.208 | 36.469 | met on the schematic |
| phase margin of the replica loop that sets the final taper bias | at least 45 | 87.114 | deg | ff_hot | 87.114 | 87.724 | met on the schematic |
| average power per column from every supply in a 5 us row | at most 300 | 237.82 | uW | tt | 237.82 | 237.82 | met on the schematic |
| worst held-output error of a full row read against the nominal gain times the column step, in percent of the range's full-scale output | at most 3 | 1.2389 | % | tt | 1.2389 | 1.2389 | met on the schematic |
| the same whole-column read at every corner | at most 5 | 1.7665 | % | ff_hot | 0.70284 | 1.7665 | met on the schematic |
| phase margin of the double-sampling amplifier in its feedback network, worse of the two ranges | at least 60 | 76.144 | deg | ff_hot | 76.144 | 80.016 | met on the schematic |
| readout-chain noise of the Python model against the transistor estimate at the same corner | at most 10 |  | % |  |  |  | not measured |
| 99.9th percentile of readout noise over the model's few thousand columns, telegraph noise included; reported | no limit |  | uV |  |  |  | not measured (stretch) |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  |  |  | not measured |
| reset loop margin at the end of the taper, ff_hot process and temperature at 3.0 V | at least 55 | 71.228 | deg | ff_hot vdd=3.0 | 71.228 | 71.228 | met on the schematic |
| reset-noise ratio, ff_hot process and temperature at 3.0 V | at most 0.75 | 0.70856 |  | ff_hot vdd=3.0 | 0.70856 | 0.70856 | met on the schematic |
| reset-noise ratio over ten fixed-seed mismatch samples | at most 0.75 | 0.83472 |  | tt sample 8 | 0.67089 | 0.83472 | missed on the schematic |
| reset loop margin at the end of the taper over ten fixed-seed mismatch samples | at least 55 | 56.502 | deg | tt sample 2 | 56.502 | 73.478 | met on the schematic |
| worst reset loop margin over the taper, ten fixed-seed mismatch samples | at least 30 | 33.665 | deg | tt sample 3 | 33.665 | 37.419 | met on the schematic |
| phase margin of the unity-gain vtaper buffer in otter_bias with 1 pF through 200 kOhm | at least 60 | 76.304 | deg | ff_hot | 76.304 | 77.647 | met on the schematic |

The same run printed these further figures, which have no row of their own.

| figure (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest col during a read, V (frame) | 0.415 | 0.356 | 0.476 |
| pd minus vpix_rst when rst leaves vtaper, mV (frame) | 4.1 | -20.8 | 18.2 |
| rd's distance from the nearer rail when rst leaves vtaper, V (frame) | 1.55 | 1.27 | 1.77 |
| reset OTA rd-side input device, vsd minus vdsat, V (frame) | 0.57 | 0.66 | 0.49 |
| hold load vsd minus vdsat at the highest held level, V (frame) | 0.84 | 0.45 | 1.23 |
| dc gain at rd, dB (reset_loop) | 52.2 | 53.5 | 51.1 |
| gm R_z G_sf (reset_loop) | 4.26 | 4.60 | 4.04 |
| end-of-taper channel conductance, nS (reset_loop) | 2.93 | 2.28 | 3.50 |
| end-of-taper pixel pole, kHz (reset_loop) | 39.0 | 29.8 | 47.4 |
| hard-reset noise at pd, uV (reset_noise) | 629 | 550 | 694 |
| feedback-reset noise at pd, uV (reset_noise) | 438 | 372 | 495 |

`.ci/run` took 313 s for `make test` on 8 cores, of which the spec check of the sign-off run took 310 s.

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
