# Invela build

IVERILOG ?= iverilog
PYTHON ?= python3

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/wake_sequencer.vvp

.PHONY: all cosim seq_bench run test signoff clean crossings layout layout-png

all: cosim

# Compile the sequencer for d_cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/wake_sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s wake_sequencer -o $@ $<

# Run the main job: typical wake-up and noise
WAKE_TT := build/signoff/invela.sim.wake/spec/wake/tt

run: cosim layout
	signoff sim signoff/invela.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_TT)/wake.dat $(WAKE_TT)/settled.dat doc/wake_tt.png \
	  --title "Wake-up at tt (extracted layout)"
	signoff sim signoff/invela.toml noise --corner tt

# Pass the tests: unit tests, then sign-off of every configuration
test: all layout
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

# The configurations run at once, each line tagged with its name: each runs the noise
# bench on the extracted core at every corner, which sets the time.
signoff: cosim layout
	@status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  bash -o pipefail -c "signoff run $$config 2>&1 | sed -u 's/^/$$name: /'" & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Run each block's shortest benches at the crossings on the schematic, outside CI
# (without --schematic the extracted core, several times longer)
crossings: cosim layout
	$(PYTHON) scripts/crossings.py --schematic doc/crossings_results.rst

# Run the logic bench
seq_bench:
	$(PYTHON) scripts/seq_bench.py build/seq_bench

# Run the sequencer through the OpenROAD flow
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py build/flow

# Draw the core with the kit's Magic generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a Tcl error, so the GDS is removed first and must be written anew
layout:
	rm -f build/layout/invela_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/invela_core.tcl
	test -s build/layout/invela_core.gds

# Draw the layout picture for the documents; $PYTHON_EXE has KLayout's module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/invela_core.gds doc/layout.png

clean:
	rm -rf $(COSIM_DIR) build/seq_bench
