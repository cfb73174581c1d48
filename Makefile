PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl frame test pytest signoff pending crossings convergence clean

all: frame

rtl: build/otter_seq.vvp

build/otter_seq.vvp: rtl/otter_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# whole-column read at typical, with its results table
frame: rtl
	signoff sim signoff/otter_column.toml frame --corner tt
	cat build/signoff/otter_column.sim.frame/spec/table.md

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# outside CI: block benches at the crossings of the ranges, transient figures at two tolerances
crossings: rtl
	$(PYTHON) crossings/run.py

convergence: rtl
	$(PYTHON) crossings/convergence.py

clean:
	rm -rf build
