# Healq build and test

CORNER ?= typ
PDK_ROOT ?= /opt/pdk
VENV := build/venv
CORE_NETLIST := build/layout/vco_core.merged.spice
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test loop vco divider pfdcp window signoff plots clean pair-sweep logic quadrature model sideband vctrl-currents params osc-noise layout layout-plot extract fb-count crossings

all: test

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

loop vco divider pfdcp window: $(VENV)/ready $(CORE_NETLIST)
	signoff sim signoff/healq.toml $@ --corner $(CORNER) -j 2

signoff: $(VENV)/ready $(CORE_NETLIST)
	signoff run signoff/healq.toml

plots: $(VENV)/ready
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# Oscillator core layout from the klayout.db script, with the kit's PCells
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py -rd output=build/layout/vco_core.gds

# Magic's netlist of the drawn core, then its parallel fingers merged and its devices named as in
# the schematic: the core that every bench simulates (signoff/vco_core.toml and signoff/healq.toml)
extract: layout $(VENV)/ready
	signoff extract -D core_netlist= signoff/vco_core.toml vco_core --out build/signoff/vco_core_magic --to build/layout/magic
	$(PYTHON) scripts/merge_fingers.py build/layout/magic/vco_core.spice circuits/vco_core.spice vco_core build/layout/vco_core.merged.spice

# The benches need the extracted core, which is made again when its sources change
$(CORE_NETLIST): layout/vco_core.py circuits/vco_core.spice scripts/merge_fingers.py healq/fingers.py
	$(MAKE) extract

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} scripts/layout_plot.py build/layout/vco_core.gds doc/vco_core_layout.png

# Phase noise against the switching pair's width at the slow corner, one width at a time
PAIR_WIDTHS ?= 40 48 56 64
pair-sweep: $(VENV)/ready $(CORE_NETLIST)
	HEALQ_PAIR_WIDTHS="$(PAIR_WIDTHS)" signoff sim signoff/healq.toml vco_noise --corner slow

# Logic bench's typical parameters: the vco, model, pfdcp and window benches at typ, into models/model_typ.json
params: $(VENV)/ready $(CORE_NETLIST)
	$(PYTHON) scripts/model_params_typ.py

# Logic bench: Verilator cases around the block models and the Icarus reset test
logic: $(VENV)/ready $(CORE_NETLIST)
	signoff sim signoff/healq.toml logic --corner typ

# Feedback count with the tank driven at 7.8 and 8.2 GHz, at a corner of signoff/healq_crossings.toml
# (typ, slow, fast, fast_hot_low or slow_bcs), and that configuration's whole sign-off
fb-count: $(VENV)/ready
	signoff sim signoff/healq_crossings.toml fb_count --corner $(CORNER)

crossings: $(VENV)/ready
	signoff run signoff/healq_crossings.toml

quadrature: $(VENV)/ready $(CORE_NETLIST)
	signoff sim signoff/healq.toml divider --corner $(CORNER) --samples 20 -j 2

# Loop model: block runs at the corner, then bandwidth, phase margin and the jitter budget
model: $(VENV)/ready $(CORE_NETLIST)
	signoff sim signoff/healq.toml model --corner $(CORNER)

# FM sideband of a 10 MHz tone on one bias node against the noise estimate's sensitivity, outside CI
# (about 6 CPU-minutes). SIDEBAND_NODE is tail (the tail gate) or gate (the varactor gate bias).
# signoff sim exits non-zero here because a sideband run prints no phase-noise figures, so the
# awk check alone decides: it fails without a ratio or with one beyond 3 dB either way.
SIDEBAND_NODE ?= tail
SIDEBAND_RUN = build/sideband_$(SIDEBAND_NODE)_$(CORNER)
sideband: $(VENV)/ready $(CORE_NETLIST)
	rm -rf $(SIDEBAND_RUN)
	-HEALQ_SIDEBAND=$(SIDEBAND_NODE) signoff sim signoff/healq.toml vco_noise --corner $(CORNER) --out $(SIDEBAND_RUN)
	awk '/^sideband_ratio = / { found = 1; ratio = $$3 } \
	    END { if (!found) { print "no sideband_ratio in the run"; exit 1 } \
	          printf "measured over predicted deviation: %.3f\n", ratio; exit (ratio < 0.708 || ratio > 1.413) }' \
	    $(SIDEBAND_RUN)/spec/vco_noise/$(CORNER)/command.log

# DC current into vctrl from every terminal on it in the whole loop at the lock point, at the corner and at -40 and 125 C, outside CI
vctrl-currents: $(VENV)/ready $(CORE_NETLIST)
	$(PYTHON) scripts/vctrl_currents.py --corner $(CORNER)

# Oscillator noise table of the model bench: the vco_noise bench at every corner, into models/osc_noise.json
osc-noise: $(VENV)/ready $(CORE_NETLIST)
	$(PYTHON) scripts/osc_noise_table.py
