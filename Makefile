# Healq build and test

CORNER ?= typ
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test loop vco divider pfdcp signoff plots clean pair-sweep logic quadrature model vctrl-currents

all: test

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

loop vco divider pfdcp: $(VENV)/ready
	signoff sim signoff/healq.toml $@ --corner $(CORNER) -j 2

signoff: $(VENV)/ready
	signoff run signoff/healq.toml

plots: $(VENV)/ready
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# Phase noise against the switching pair's width at the slow corner, two widths at a time
PAIR_WIDTHS ?= 40 48 56 64
pair-sweep:
	HEALQ_PAIR_WIDTHS="$(PAIR_WIDTHS)" signoff sim signoff/healq.toml vco_noise --corner slow

# Logic bench: Verilator cases around the block models and the Icarus reset test
logic:
	signoff sim signoff/healq.toml logic --corner typ

quadrature:
	signoff sim signoff/healq.toml divider --corner $(CORNER) --samples 20 -j 2

# Loop model: block runs at the corner, then bandwidth, phase margin and the jitter budget
model:
	signoff sim signoff/healq.toml model --corner $(CORNER)

# DC current into vctrl from every terminal on it in the whole loop at the lock point, at the corner and at -40 and 125 C, outside CI
vctrl-currents:
	$(PYTHON) scripts/vctrl_currents.py --corner $(CORNER)
