# Invela build

IVERILOG ?= iverilog
PYTHON ?= python3

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/wake_sequencer.vvp
COSIM_BANK_VVP := $(COSIM_DIR)/wake_sequencers.vvp

.PHONY: all cosim seq_bench run test signoff clean crossings layout layout-png model model-mc datasheet robustness

all: cosim

# Compile the sequencer for d_cosim, alone and three in one for the wake bench
cosim: $(COSIM_VVP) $(COSIM_BANK_VVP)

$(COSIM_VVP): rtl/wake_sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s wake_sequencer -o $@ $<

$(COSIM_BANK_VVP): benches/wake_sequencers.sv rtl/wake_sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s wake_sequencers -o $@ $^

# Run the main job: typical wake-up and noise
WAKE_TT := build/signoff/invela.sim.wake/spec/wake/tt

run: cosim layout
	signoff sim signoff/invela.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_TT)/wake.dat $(WAKE_TT)/settled.dat doc/wake_tt.png \
	  --title "Wake-up at tt (extracted layout)"
	signoff sim signoff/invela.toml noise --corner tt

# Pass the tests: unit tests and the sign-off of every configuration
# The unit tests run beside the sign-off, whose extracted start-up ramps set the time
test: all layout
	@status=0; \
	$(PYTHON) -m pytest -v tests & tests=$$!; \
	$(MAKE) signoff || status=1; \
	wait $$tests || status=1; \
	exit $$status

# The configurations run at once, each line tagged with its name; the extracted
# start-up ramps set the time.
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

# Robustness benches on the extracted core at the three corners, outside CI, three
# runs at once (the longest first), then the datasheet's robustness tables and supply-rejection plot
ROBUST_BENCHES := kicks short vddd crosstalk psrr
ROBUST_CORNERS := tt ss_cold ff_hot
ROBUST_RUNS := $(foreach b,$(ROBUST_BENCHES),$(foreach c,$(ROBUST_CORNERS),robustness-$(b)-$(c)))
ROBUST_NAME := make robustness at commit $(shell git describe --always --dirty), extracted invela_core

.PHONY: $(ROBUST_RUNS)
robustness: cosim layout
	$(MAKE) -j3 $(ROBUST_RUNS)
	$(PYTHON) scripts/robustness_results.py doc/robustness_results.rst build/robustness \
	  --run "$(ROBUST_NAME)" --plot doc/psrr.png

$(ROBUST_RUNS): robustness-%:
	bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2); \
	signoff sim tests/cases/robustness.toml $$bench --corner $$corner --out build/robustness/$${bench}_$$corner -j 1

# Run the model bench at the three corners, outside CI (about a minute a corner)
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_DIRS := $(foreach c,$(MODEL_CORNERS),build/model/$(c)/spec/model/$(c))

model: cosim layout
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/invela.toml model --corner $$c --out build/model/$$c -j 1 || exit 1; \
	done

# Long Monte Carlo spread of the outputs from the model, and the filter sizes that the
# 1 kHz stretch limit needs, outside CI
model-mc: model
	$(PYTHON) -m model.mc doc/model_mc_results.rst $(MODEL_DIRS)
	$(PYTHON) -m model.stretch doc/model_stretch_results.rst $(MODEL_DIRS)

# Datasheet table and noise plot from a finished signoff run (make test or .ci/run)
RUN ?= build/signoff/invela/spec
CORE_RUN ?= build/signoff/invela_core/spec
RUN_NAME ?= the signoff run in $(RUN)
datasheet:
	$(PYTHON) scripts/datasheet_table.py doc/datasheet_table.rst $(RUN) $(CORE_RUN) --run "$(RUN_NAME)"
	$(PYTHON) scripts/plot_noise.py doc/noise.png $(foreach c,$(MODEL_CORNERS),$(RUN)/model/$(c)) \
	  --title "Output noise, extracted macro (solid) and model (dashed)"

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

# Draw the datasheet's plots: the curves bench on the extracted core at each corner
# (make -j3 runs the corners at once), then the mismatch and wake-up plots of the
# signoff run in RUN
CURVE_CORNERS := tt ss_cold ff_hot
CURVE_RUNS := $(CURVE_CORNERS:%=datasheet-curves-%)

.PHONY: datasheet-plots $(CURVE_RUNS)
datasheet-plots: $(CURVE_RUNS)
	$(PYTHON) scripts/plot_curves.py $(CURVE_CORNERS:%=build/datasheet/curves_%) --out-dir doc
	$(PYTHON) scripts/plot_mismatch.py $(RUN)/mismatch doc/mismatch.png
	$(PYTHON) scripts/plot_wake_corners.py $(RUN)/wake doc/wake_corners.png

$(CURVE_RUNS): datasheet-curves-%: layout
	signoff sim signoff/invela.toml curves --corner $* --out build/datasheet/curves_$* -j 1

clean:
	rm -rf $(COSIM_DIR) build/seq_bench
