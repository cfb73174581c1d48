PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 2

.PHONY: all rtl logic layout layout-png flow flow-png rules frame test pytest signoff pending crossings convergence \
	corners-beyond clean

all: frame

rtl: build/otter_seq.vvp

build/otter_seq.vvp: rtl/otter_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# sequencer testbenches in Icarus, as the sign-off benches run them
logic:
	mkdir -p build/logic/bench build/logic/reset
	@echo "start sequencer_bench (RTL in Icarus)"
	SIGNOFF_DIR=build/logic/bench $(PYTHON) benches/sequencer_bench.py
	@echo "start sequencer_reset (RTL in Icarus)"
	SIGNOFF_DIR=build/logic/reset $(PYTHON) benches/sequencer_reset.py

layout: build/gds/otter_dsamp.gds

build/gds/otter_dsamp.gds: layout/otter_dsamp.py
	$(KLAYOUT) -r layout/otter_dsamp.py

# doc/otter_dsamp_layout.png is committed; remake it after a layout change
layout-png: layout
	$(KLAYOUT) -rd gds=build/gds/otter_dsamp.gds -rd png=doc/otter_dsamp_layout.png -rd size=640x800 -rd text=true \
		-r layout/layout_png.py

# sequencer place and route in build/flow
flow:
	$(PYTHON) flow/run.py --work build/flow

# doc/otter_seq_layout.png is committed and is remade after a flow change
flow-png: flow
	$(KLAYOUT) -rd gds=build/flow/results/ihp-sg13g2/otter_seq/base/6_final.gds -rd png=doc/otter_seq_layout.png \
		-rd size=600x600 -rd text=false -r layout/layout_png.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/otter_dsamp.gds

# whole-column read at typical, with its results table
frame: rtl layout
	$(PYTHON) model/runs.py signoff/otter_column.toml frame --corner tt -j $(JOBS) --out build/signoff/otter_column.sim.frame

test: pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	set -e; for config in $(CONFIGS); do echo "start signoff run $$config, every row at its own points"; \
		signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# outside CI: block benches at the crossings of the ranges, transient figures at two tolerances
crossings: rtl layout
	$(PYTHON) crossings/run.py

convergence: rtl layout
	$(PYTHON) crossings/convergence.py

# outside CI: row time on the lowest-conductance mismatch sample at ss_cold, start-up at the supply ends
corners-beyond: rtl layout
	$(PYTHON) crossings/beyond.py

clean:
	rm -rf build
