# ---------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the alnstrobe slice
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/alnstrobe_pkg.sv rtl/prbs7_generator.sv rtl/prbs7_checker.sv \
       rtl/tx_serializer.sv rtl/rx_word_fifo.sv rtl/register_block.sv \
       rtl/slicer_calibration.sv rtl/delay_vref_search.sv rtl/word_lock.sv \
       rtl/training_sequencer.sv rtl/alnstrobe_logic.sv

# BLAS threads fight the ngspice runs for the cores and slow the model
export OPENBLAS_NUM_THREADS := 1

BLOCK_BENCHES := serial_order driver rx_nibbles vref_settle
CORNERS       := typical slow fast

# crossings of supply, temperature and process outside the locked corners
CROSSED_DEVICE := slow_cold,fast_hot_low,skew_sf,skew_fs
CROSSED_ALL    := $(CROSSED_DEVICE),slow_bcs,fast_wcs

.PHONY: all setup build channel vref lint layout extract lane blocks idle crossed flow tests signoff release pending test plots clean

all: build

# generated sources, rebuilt and compared with the committed copies, and the logic read
build: channel vref lint

channel:
	$(PYTHON) scripts/gen_channel.py --check

vref:
	@mkdir -p build/generated
	$(PYTHON) scripts/gen_rx_vref.py build/generated/rx_vref.spice
	cmp build/generated/rx_vref.spice spice/rx_vref.spice

lint:
	verilator --lint-only -Wall --top-module alnstrobe_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top alnstrobe_logic; hierarchy -top alnstrobe_logic"

# drawn strobe receiver, with the kit's PCells in KLayout's own Python
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import pya" || { echo "layout: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/rx_strobe.py build/layout/rx_strobe.gds

# rx_strobe from Magic, its parallel fingers merged for the benches
extract: layout
	signoff extract signoff/rx_strobe.toml rx_strobe -D merged=
	$(PYTHON) scripts/merge_fingers.py build/extracted/rx_strobe.spice build/extracted/rx_strobe.merged.spice

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical lane on transistors, one corner
lane: setup extract
	@echo "lane: about 30 CPU minutes; each step is logged as it starts in"
	@echo "      build/signoff/alnstrobe.sim.lane/spec/lane/typical/command.log (tail -f)"
	signoff sim signoff/alnstrobe.toml lane --corner typical

# block benches that hold no specification row, at every corner
blocks: setup extract
	@for bench in $(BLOCK_BENCHES); do \
	    for corner in $(CORNERS); do \
	        signoff sim signoff/alnstrobe.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

# idle entry and exit of the strobe path at slow, code 63, counting clk rises
idle: setup extract
	signoff sim signoff/alnstrobe.toml idle_entry --corner slow --out build/run/idle -j 1

# block benches at the crossed corners, outside CI
# Only rx_vref holds kit passives, so the passive crossings run vref and channel.
crossed: setup extract
	@for bench in channel vref vref_settle; do \
	    signoff sim benches/crossed.toml $$bench --corner $(CROSSED_ALL) --samples 0 \
	        --out build/run/crossed/$$bench -j 1 || exit 1; \
	done
	@for bench in driver slicer_resolve serializer serial_order rx_clocks rx_nibbles; do \
	    signoff sim benches/crossed.toml $$bench --corner $(CROSSED_DEVICE) --samples 0 \
	        --out build/run/crossed/$$bench -j 1 || exit 1; \
	done

# stock OpenROAD flow on the logic, alone
FLOW_WORK := build/flow/run
FLOW_GDS  := $(FLOW_WORK)/results/ihp-sg13g2/alnstrobe_logic/base/6_final.gds

flow:
	$(PYTHON) flow/flow.py --work $(FLOW_WORK)

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# the release bars on every configuration, outside CI: nothing may be open
release: setup build extract
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config --release || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# what CI runs
test: setup build tests extract signoff pending

plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rx_strobe.gds doc/plots/rx_strobe_layout.png
	@test -f $(FLOW_GDS) || { echo "plots: $(FLOW_GDS) is missing: run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) doc/plots/logic_layout.png --width 700
	$(PYTHON) scripts/plot_channel.py
	@for corner in $(CORNERS); do $(PYTHON) scripts/plot_lane.py --corner $$corner || exit 1; done
	$(PYTHON) scripts/plot_training.py --corner typical
	$(PYTHON) scripts/plot_bathtub.py

clean:
	rm -rf build
