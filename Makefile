# thuja-qvco build

# Fail a recipe when any command of a pipe fails, not only the last
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
# CPU time of each sign-off run, for doc/cpu_cost.rst
TIME ?= /usr/bin/time
CONFIGS := $(wildcard signoff/*.toml)
DRAWN := quad_core tail_dac

.PHONY: all setup rtl layout merged test pytest signoff system logic flow plots crossings powerup clean
.SECONDARY:

all: rtl layout merged

# Python packages of the measurements
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# logic for the cosimulation
rtl: build/rtl/amp_cal.vvp

build/rtl/amp_cal.vvp: rtl/amp_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn cells, with the kit's PCells
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd output=$@ -r $<

# Magic's extraction has a device for every finger, and the whole-circuit benches simulate
# the drawn cells with their fingers merged back, which is several times faster. RF-mode
# devices come back as the schematic's instance copied by m.
merged: $(DRAWN:%=build/merged/%.spice)

build/extracted/%.spice: build/layout/%.gds layout/extract.toml circuits/%.sp
	$(SIGNOFF) extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py circuits/%.sp
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py $< $@ --schematic circuits/$*.sp

# whole oscillator at the typical corner
system: all
	@echo "make system: the whole oscillator at tt, about 5 CPU-minutes on one ngspice thread, with no output until its figures"
	$(SIGNOFF) sim signoff/qvco.toml system --corner tt

# logic testbench and reset test in Icarus
logic:
	$(PYTHON) benches/rtl.py

# stock OpenROAD flow of amp_cal, at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# measurement tests, then sign-off of every configuration
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(TIME) -f "signoff run $$config: %U s user CPU, %S s system CPU, %e s wall" $(SIGNOFF) run $$config; \
	done

# runs outside CI, recorded in doc/
crossings: all
	$(PYTHON) benches/crossings.py --jobs 5

powerup: all
	$(SIGNOFF) sim benches/offline.toml powerup --corner slow --out build/powerup | tee build/powerup.log
	@grep -Eq '^powerup slow: [A-Za-z_][A-Za-z0-9_]*=' build/powerup.log || \
		{ echo "make powerup: the run printed no figures (no line 'powerup slow: name=value'), see build/powerup.log" >&2; exit 1; }

# datasheet curves from the last sign-off run, and a tune run on the schematic core
SIGNOFF_RUN := build/signoff/qvco
PLOT_INPUTS := $(SIGNOFF_RUN)/spec/system/tt/system.dat \
	$(foreach corner,slow tt fast,$(SIGNOFF_RUN)/spec/tune/$(corner)/command.log $(SIGNOFF_RUN)/spec/model/$(corner)/model_curves.csv)

plots: layout
	@for input in $(PLOT_INPUTS); do \
		[ -f $$input ] || { echo "make plots: no sign-off run to plot ($$input is missing); run make test or signoff run signoff/qvco.toml first" >&2; exit 1; }; \
	done
	$(SIGNOFF) sim signoff/qvco.toml tune --corner tt --schematic --out build/schematic
	$(PYTHON) doc/plot_tuning.py $(SIGNOFF_RUN) doc/tuning.png
	PYTHONPATH=. $(PYTHON) doc/plot_calibration.py $(SIGNOFF_RUN) doc/calibration.png
	$(PYTHON) doc/plot_model.py $(SIGNOFF_RUN) build/schematic doc
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plot_layout.py build/layout/$$cell.gds doc/$$cell.png; done

clean:
	rm -rf build
