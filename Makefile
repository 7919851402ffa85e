# ==================================================================================================
# Makefile  build, run and test of the weight multiplier
# ==================================================================================================
# shell, tools and paths
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# PYTHON_EXE must name a Python with the klayout module; the layout targets stop without it
export PYTHON_EXE
KLAYOUT_PY = $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set: name a Python with the klayout module))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/mul_core.gds
PEX := build/pex/mul_core.spice
WIRES := build/wires/mul_core_wires.txt

.PHONY: all venv run test pytest signoff pending clean

# everything built from source that the benches simulate
all: venv layout pex $(WIRES) loader

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# product and code-error curve at typical, on the extracted core
run: venv pex
	signoff sim signoff/multiplier.toml func --corner tt --out build/run/func
	signoff sim signoff/multiplier.toml codes --corner tt --samples 0 --out build/run/codes
	cp build/run/codes/spec/codes/tt/codes_curve.csv build/codes_curve_tt.csv
	@echo "== the five worst points of the code-error curve at tt (build/codes_curve_tt.csv)"
	python3 scripts/measure.py worst build/codes_curve_tt.csv

# tests and sign-off
pytest: venv
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# layout rules of the project
.PHONY: rules
rules: $(GDS)
	$(KLAYOUT_PY) scripts/layout_rules.py $(GDS)

# wire resistance from the drawn core: build/wires is checked against the committed file
.PHONY: wires
wires: $(WIRES)
	cp $(WIRES) layout/mul_core_wires.txt

$(WIRES): venv $(GDS) scripts/wire_res.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PY) scripts/wire_res.py $(GDS) $@

# layout, extraction and plot
.PHONY: layout layout-plot pex
layout: $(GDS)

# Magic's extraction by signoff, with parallel fingers merged for simulation speed
pex: $(PEX)

$(PEX): $(GDS) cells/mul_core.spice signoff/mul_core.toml scripts/merge_fingers.py
	signoff extract signoff/mul_core.toml mul_core
	@mkdir -p $(dir $@)
	python3 scripts/merge_fingers.py build/extracted/mul_core.spice $@

$(GDS): layout/mul_core.py
	$(KLAYOUT_PY) layout/mul_core.py $@

layout-plot: $(GDS)
	$(KLAYOUT_PY) scripts/plot_layout.py $(GDS) doc/img/mul_core_layout.png

# test target of CI
test: pytest rules signoff pending

clean:
	rm -rf build

# corner crossings, once outside CI (doc/crossings.md)
CROSSINGS := crossings/crossings.toml
.PHONY: crossings
crossings: venv pex
	signoff sim $(CROSSINGS) step func startup codes --corner ss_cold_hv --out build/cross/ss_cold_hv -j 2
	signoff sim $(CROSSINGS) stab ac wake func codes --corner ff_hot_lv --out build/cross/ff_hot_lv -j 2
	signoff sim $(CROSSINGS) codes ac stab --corner ss_bcs_hot,ff_wcs_cold --out build/cross/passives -j 2

# model records over mismatch and at the crossings, once outside CI
MODEL_RECORDS := benches/model/records.toml
.PHONY: model-records
model-records: venv pex
	signoff sim $(MODEL_RECORDS) model_blocks --corner tt --samples 30 --out build/model_records/samples -j 2
	signoff sim $(MODEL_RECORDS) model --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --out build/model_records/crossings -j 2
	python3 scripts/model_records.py build/model_records

# datasheet plots from a run's tables (the whole run by default)
RUN   ?= build/signoff/multiplier
LABEL ?= signoff run signoff/multiplier.toml
.PHONY: plots plots-run
plots: venv
	python3 scripts/plot_datasheet.py $(RUN) --out doc/img --label "$(LABEL)"

# the benches the plots need, on the extracted core
plots-run: venv pex
	signoff sim signoff/multiplier.toml codes ac wake step serial --out build/plots/run -j 2

# ==================================================================================================
# weight loader through the kit's stock OpenROAD flow
# ==================================================================================================
LOADER_WORK    := $(CURDIR)/build/loader
LOADER_RESULTS := $(LOADER_WORK)/results/ihp-sg13g2/mul_loader/base
LOADER_SPICE   := build/loader/mul_loader.spice
LOADER_GUESS   := build/loader/mul_loader_reset.inc
LOADER_SOURCES := rtl/mul_loader.sv flow/config.mk flow/mul_loader.sdc flow/make_tracks.tcl \
                  flow/fastroute.tcl flow/post_cts.tcl flow/corner_slack.tcl

# The flow's own scripts need a Python with yaml, which the venv lacks, so it runs without the venv.
LOADER_FLOW := env PATH=$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH)) \
               $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
               FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(LOADER_WORK) NUM_CORES=1

.PHONY: loader
loader: $(LOADER_SPICE) $(LOADER_GUESS)

# ORFS tracks its stages by time stamps only, so any change to a source restarts it from synthesis.
$(LOADER_RESULTS)/6_final.odb: $(LOADER_SOURCES)
	rm -rf $(LOADER_WORK)/logs $(LOADER_WORK)/objects $(LOADER_WORK)/reports $(LOADER_WORK)/results
	$(LOADER_FLOW) finish
	$(LOADER_FLOW) $(LOADER_RESULTS)/6_final.cdl

$(LOADER_SPICE): $(LOADER_RESULTS)/6_final.odb flow/gates_spice.py
	python3 flow/gates_spice.py $(LOADER_RESULTS)/6_final.cdl $@

# reset-state guesses of the loader's nodes for the serial bench's operating point
$(LOADER_GUESS): $(LOADER_SPICE) flow/reset_guess.py
	python3 flow/reset_guess.py $(LOADER_SPICE) $@

# ==================================================================================================
# response over all 511 weights, once outside CI
# ==================================================================================================
# The CI subset (all_weights=0) and every weight (all_weights=1) at the four corners, the subset's
# spreads against the full ones, and the datasheet's phase plot from the full sweep.
PHASE_RECORDS := build/phase_records
.PHONY: phase-records
phase-records: venv pex
	signoff sim signoff/multiplier.toml phase --corner tt,ss_hot,ss_cold,ff_cold --at all_weights=0,1 \
	  --out $(PHASE_RECORDS) -j 2
	python3 scripts/measure.py phase-record $(PHASE_RECORDS) | tee $(PHASE_RECORDS)/phase_record.txt
	python3 scripts/plot_datasheet.py $(PHASE_RECORDS) --only phase --phase-record $(PHASE_RECORDS) \
	  --out doc/img --label "make phase-records"
