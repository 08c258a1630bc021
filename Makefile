# dumpling-spread builds and tests

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/profile.sv rtl/mash111.sv rtl/modulator.sv
COSIM := benches/cosim/modulator_cosim.sv

.PHONY: all setup rtl kit tables loop test pytest signoff clean

all: setup

setup: rtl kit

rtl: build/rtl/modulator.vvp

# Only the d_cosim wrapper carries a timescale, and the RTL inherits it
build/rtl/modulator.vvp: $(COSIM) $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s modulator_cosim -o $@ $(COSIM) $(RTL)

kit: build/kitcells.spice

build/kitcells.spice: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $@

# Regenerate the committed kit tables
tables:
	$(PYTHON) tools/kit_tables.py --out tables

# Main job: the closed loop at the typical corner
loop: setup
	signoff sim signoff/sscg.toml loop --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests/cases

# Run every configuration whole, then show what is still open
signoff: setup
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build .pytest_cache
