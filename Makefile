# dumpling-spread builds and tests

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/profile.sv rtl/mash111.sv rtl/modulator.sv
COSIM_SHARED := benches/cosim/known_levels.sv benches/cosim/modulus_logger.sv
COSIM := $(COSIM_SHARED) benches/cosim/modulator_cosim.sv
LOGIC_RTL := $(RTL) rtl/reset_release.sv rtl/synchroniser.sv rtl/feedback_gray.sv rtl/feedback_count.sv \
	rtl/band_search.sv rtl/lock_detect.sv rtl/duty_trim.sv rtl/registers.sv rtl/sequencer.sv rtl/sscg_logic.sv
LOGIC_COSIM := $(COSIM_SHARED) benches/cosim/sscg_logic_cosim.sv

.PHONY: all setup rtl lint kit layout tables loop loop-whole test pytest signoff clean

all: setup

setup: rtl kit layout

rtl: build/rtl/modulator.vvp build/rtl/sscg_logic.vvp

# Only the d_cosim wrapper carries a timescale, and the RTL inherits it
build/rtl/modulator.vvp: $(COSIM) $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s modulator_cosim -o $@ $(COSIM) $(RTL)

build/rtl/sscg_logic.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sscg_logic_cosim -o $@ $(LOGIC_COSIM) $(LOGIC_RTL)

# Lint the logic in Verilator and synthesise it in Yosys
lint:
	verilator --lint-only -Wall --top-module sscg_logic $(LOGIC_RTL)
	mkdir -p build/lint
	TMPDIR=/tmp yosys -q -l build/lint/yosys.log -p "read_slang $(LOGIC_RTL) --top sscg_logic; synth -top sscg_logic; check -assert"

kit: build/kitcells.spice

build/kitcells.spice: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $@

# Draw the PFD and pump cell; run layout/pfdcp.py alone to redraw doc/img/pfdcp_layout.png too
layout:
	$(PYTHON) layout/pfdcp.py --gds build/gds/pfdcp.gds --no-png

# Regenerate the committed kit tables
tables:
	$(PYTHON) tools/kit_tables.py --out tables

# Main job: the closed loop at the typical corner
loop: setup
	signoff sim signoff/sscg.toml loop --corner tt

# Whole transistor loop from the chip's start at one corner, tt unless LOOP_CORNER is given, outside CI
# (about two CPU hours). The prepare step prints only the band and the first reference edge, so signoff
# reports the loop's rows as not measured; the deck it writes is the result.
LOOP_CORNER ?= tt
WHOLE_DIR = build/work/loop/whole-$(LOOP_CORNER)

loop-whole: setup
	rm -f $(WHOLE_DIR)/whole.sp
	LOOP_WHOLE=prepare LOOP_WHOLE_FOLDER=$(CURDIR)/$(WHOLE_DIR) \
		signoff sim signoff/sscg.toml loop --corner $(LOOP_CORNER) --out build/work/loop/whole-prepare-$(LOOP_CORNER) \
		|| test -f $(WHOLE_DIR)/whole.sp
	$(PYTHON) benches/loop.py --whole run --folder $(WHOLE_DIR)

# Block benches at the crossing corners, outside CI
.PHONY: crossings
crossings: setup
	$(PYTHON) tools/crossings.py

# Logic through the stock OpenROAD flow, into build/flow
.PHONY: flow dcc
flow:
	$(PYTHON) flow/run.py

# Corrector benches alone at every corner: trim search with its samples, code sweep, temperature, clock at
# both temperature ends, code changes and supply ripple
dcc: setup
	signoff sim signoff/sscg.toml dcc dcc_sweep dcc_temperature dcc_clock dcc_code_change dcc_ripple --corner tt,ss,ff --samples 6 -j 2 --out build/dcc/run

pytest: setup
	$(PYTHON) -m pytest -q tests/cases

# Run every configuration whole, then show what is still open
signoff: setup
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build .pytest_cache
