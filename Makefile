SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/trim_logic.sv rtl/trim_cosim.sv
BENCH ?= macro
CORNER ?= tt

.PHONY: all setup rtl macro sim test check pending clean layout implants layout-png mismatch crossings logic flow plots

all: rtl

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/trim_cosim.vvp

build/rtl/trim_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# whole macro at typical
macro: setup rtl layout
	signoff sim signoff/revtrim.toml macro --corner tt --samples 0

sim: setup rtl layout
	signoff sim signoff/revtrim.toml $(BENCH) --corner $(CORNER)

test: setup
	$(PY) -m pytest -q tests

check: setup rtl layout implants test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PY) measure/run_times.py build/signoff/revtrim || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# drawn blocks, each a klayout.db script
PYTHON_EXE ?= $(PY)
LAYOUT_CELLS := bgr_core trim_mirror comparator bias_dac dac_bias

layout: setup $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/bgr_core.gds: spice/ota.spice spice/startup.spice

build/gds/%.gds: layout/%.py layout/draw.py spice/%.spice
	$(PYTHON_EXE) layout/$*.py

# nsd.5a and psd.5a on diffusion and tap together, which signoff's drc does not report
implants: layout
	status=0; for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/implants.py build/gds/$$cell.gds $$cell || status=1; done; exit $$status

layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/picture.py $$cell || exit 1; done

# untrimmed master current over mismatch, on a draw of samples that CI does not use
MISMATCH_SEED ?= 11
MISMATCH_CORNERS := tt,ss_cold,ff_hot

mismatch: setup
	signoff sim signoff/extra/mismatch.toml untrimmed --corner $(MISMATCH_CORNERS) \
		--samples 30 --seed $(MISMATCH_SEED) --out build/mismatch/samples -j 2
	signoff sim signoff/extra/mismatch.toml core_sensitivity --corner $(MISMATCH_CORNERS) \
		--out build/mismatch/sensitivity -j 2
	@echo "untrimmed master current, schematic, seed $(MISMATCH_SEED)"
	$(PY) measure/mismatch.py build/mismatch/samples/spec/untrimmed --samples 30 \
		--sensitivity build/mismatch/sensitivity/spec/core_sensitivity

# each block's shortest benches at the crossings of the specification's ranges
CROSSING_BENCHES := dac comparator first_decision itest_loop cascode_loop loop trim_loop trim_settle search_fall startup trim_sweep macro model

crossings: setup rtl layout
	signoff sim signoff/extra/crossings.toml $(CROSSING_BENCHES) --out build/crossings -j $(shell nproc)

# trim logic benches in Icarus, and the trim logic through the stock OpenROAD flow
logic: setup
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PY) -m measure.logic

flow:
	bash flow/run.sh build/flow

# datasheet plots, after make check (build/signoff/revtrim/spec) and make mismatch
plots: setup rtl layout
	signoff sim signoff/extra/datasheet.toml datasheet_startup datasheet_loop --corner tt \
		--out build/datasheet/plots -j 2
	$(PY) doc/plots.py --signoff build/signoff/revtrim/spec --datasheet build/datasheet/plots/spec \
		--mismatch build/mismatch/samples/spec --samples 30

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf build
