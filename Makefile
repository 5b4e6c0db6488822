# thuja-qvco build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup rtl test pytest signoff system plots clean

all: rtl

# Python packages of the measurements
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# logic for the cosimulation
rtl: build/rtl/amp_cal.vvp

build/rtl/amp_cal.vvp: rtl/amp_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole oscillator at the typical corner
system: all
	$(SIGNOFF) sim signoff/qvco.toml system --corner tt

# measurement tests, then sign-off of every configuration
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

# datasheet curves from the last sign-off run
plots:
	$(PYTHON) doc/plot_tuning.py build/signoff/qvco doc/tuning.png

clean:
	rm -rf build
