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

<!-- results: written by doc/results.py, do not edit by hand -->
<!-- end of results -->

## Use

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs a whole-column read at typical (`signoff sim ... frame --corner tt`), then prints its results table |
| `make test` | pytest, the rule check, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws otter_dsamp with layout/otter_dsamp.py into build/gds/ |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on the drawn GDS |
| `make logic` | the sequencer's self-checking testbench and its reset test in Icarus, into build/logic/ |
| `make flow` | places and routes the sequencer with the PDK's stock OpenROAD flow into build/flow/ and prints its slack and violations (`make flow-png` redraws doc/otter_seq_layout.png) |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the specified ranges, written to doc/crossings.rst |
| `make convergence` | outside CI: the transient benches at reltol 1e-4 and 1e-5, written to doc/convergence.rst |
| `python3 doc/results.py CLONE/build/signoff --commit HASH --date DATE --ci-seconds N` | writes the results tables of this README and of doc/results.rst from a clean clone's sign-off run |
| `python3 doc/plots.py CLONE/build/signoff/otter_column/spec` | draws the datasheet's plots from the same run |
| `bash .ci/run` | installs what the tests need and runs `make test`; CI calls it |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and its ihp-sg13g2 platform, KLayout with the kit's PCells, Magic and Netgen (which signoff uses for LVS and extraction), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy, pytest and the klayout module (and matplotlib for doc/plots.py, which draws the datasheet plots from a sign-off run). `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

## Contents

| folder | content |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE with the reason for each size beside the device |
| top/ | the column netlist otter_column |
| rtl/ | the sequencer otter_seq |
| tb/ | its self-checking testbench and its reset test |
| flow/ | the script, configuration and constraints that place and route the sequencer |
| benches/ | ngspice decks, one per sign-off figure, and their post scripts |
| layout/ | the drawing script of otter_dsamp, its picture script and the own rule check |
| crossings/ | configuration and scripts of the crossing and convergence runs outside CI |
| model/ | the Python noise and gain model (column.py), measurement code (noise integration, reset channel charge, loop gain, INL, held reads, power) and the Icarus runner |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest, test circuits in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, layout, crossings and convergence reports, the results and plot scripts |

The datasheet (doc/datasheet.rst) gives pins, timing, the valid window, the noise model, the layout and the priming rules. doc/design_review.rst keeps the review of the plan and what covers each finding, and doc/failures.rst the failures met while designing.
