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

.PHONY: all setup rtl macro sim test check pending clean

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
macro: setup rtl
	signoff sim signoff/revtrim.toml macro --corner tt

sim: setup rtl
	signoff sim signoff/revtrim.toml $(BENCH) --corner $(CORNER)

test: setup
	$(PY) -m pytest -q tests

check: setup rtl test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PY) measure/run_times.py build/signoff/revtrim || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf build
