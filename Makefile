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
export PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/mul_core.gds
PEX := build/pex/mul_core.spice
WIRES := build/wires/mul_core_wires.txt

.PHONY: all venv run test pytest signoff pending clean

# everything built from source
all: venv layout

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# product and code-error curve at typical
run: venv
	signoff sim signoff/multiplier.toml func --corner tt --out build/run/func
	signoff sim signoff/multiplier.toml codes --corner tt --samples 0 --out build/run/codes
	cp build/run/codes/spec/codes/tt/codes_curve.csv build/codes_curve_tt.csv
	@echo "== the five worst points of the code-error curve at tt (build/codes_curve_tt.csv)"
	python3 scripts/measure.py worst build/codes_curve_tt.csv

# tests and sign-off
pytest: venv
	python3 -m pytest -q tests

signoff: venv layout pex $(WIRES)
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
	$(PYTHON_EXE) scripts/layout_rules.py $(GDS)

# wire resistance from the drawn core: build/wires is checked against the committed file
.PHONY: wires
wires: $(WIRES)
	cp $(WIRES) layout/mul_core_wires.txt

$(WIRES): venv $(GDS) scripts/wire_res.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) scripts/wire_res.py $(GDS) $@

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
	$(PYTHON_EXE) layout/mul_core.py $@

layout-plot: $(GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(GDS) doc/img/mul_core_layout.png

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
