# Invela build

IVERILOG ?= iverilog
PYTHON ?= python3

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/wake_sequencer.vvp

.PHONY: all cosim seq_bench run test signoff clean crossings layout

all: cosim

# Compile the sequencer for d_cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/wake_sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s wake_sequencer -o $@ $<

# Run the main job: typical wake-up and noise
WAKE_TT := build/signoff/invela.sim.wake/spec/wake/tt

run: cosim
	signoff sim signoff/invela.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_TT)/wake.dat $(WAKE_TT)/settled.dat doc/wake_tt.png \
	  --title "Wake-up at tt (schematic)"
	signoff sim signoff/invela.toml noise --corner tt

# Pass the tests: unit tests, then sign-off of every configuration
test: all
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff: cosim
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# Run each block's shortest benches at the crossings, outside CI
crossings: cosim
	$(PYTHON) scripts/crossings.py doc/crossings_results.rst

# Run the logic bench
seq_bench:
	$(PYTHON) scripts/seq_bench.py build/seq_bench

# Run the sequencer through the OpenROAD flow
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py build/flow

# Draw the core with the kit's Magic generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LVS_DIR := build/layout/lvs
CORE_CELLS := invela_core level_shifter bmr_core startup mirror_array noise_filter

# LVS schematics: the wire-load and well-junction estimates (cw_*, cj_*) are
# simulation-only capacitors that no layout draws, so the copies drop them.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/invela_core.tcl
	mkdir -p $(LVS_DIR)
	for cell in $(CORE_CELLS); do \
		sed -e '/^c[wj]_/d' analog/$$cell.spice > $(LVS_DIR)/$$cell.spice; \
		echo "layout: wrote $(LVS_DIR)/$$cell.spice"; \
	done

clean:
	rm -rf $(COSIM_DIR) build/seq_bench
