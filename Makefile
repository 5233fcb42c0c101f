# Healq build and test

PYTHON ?= python3
CORNER ?= typ

.PHONY: all test loop vco divider pfdcp signoff plots clean

all: test

test:
	$(PYTHON) -m pytest -q tests

loop vco divider pfdcp:
	signoff sim signoff/healq.toml $@ --corner $(CORNER) -j 2

signoff:
	signoff run signoff/healq.toml

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
