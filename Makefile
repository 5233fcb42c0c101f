# Healq build and test

CORNER ?= typ
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test loop vco divider pfdcp signoff plots clean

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
