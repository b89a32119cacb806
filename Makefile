# Red-LED uplink driver

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CONFIG := signoff/led_driver.toml
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)

.PHONY: all venv rtl stimulus sizing test eye signoff clean

all: rtl stimulus

# Python environment
$(PYTHON):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

venv: $(PYTHON)

# Trim search for co-simulation
rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# PRBS7 data of the link benches
stimulus: build/stimulus/prbs7_300.sp build/stimulus/prbs7_50.sp

build/stimulus/prbs7_300.sp: measure/prbs.py Makefile | $(PYTHON)
	$(PYTHON) -m measure.prbs $@ --bit-ns 3.3333 --edge-ns 0.1 --start-ns 4400 --bits 151

build/stimulus/prbs7_50.sp: measure/prbs.py Makefile | $(PYTHON)
	$(PYTHON) -m measure.prbs $@ --bit-ns 20 --edge-ns 0.5 --start-ns 4400 --bits 149

# Device tables for sizing
sizing: | $(PYTHON)
	for corner in tt slow fast; do $(PYTHON) sizing/mos_table.py $$corner || exit 1; done
	$(PYTHON) sizing/delay_table.py

# Unit tests of the measurements and the LED model
test: all
	$(PYTHON) -m pytest -v tests

# Link at 300 Mb/s, typical corner, with its eye diagram
eye: all
	signoff sim $(CONFIG) link300 --corner tt
	$(PYTHON) -m measure.eye build/signoff/led_driver.sim.link300/spec/link300/tt/link.raw \
	    --bit-ns 3.3333 --first-bit-ns 4460 --lead-in-bits 18 --current 'i(lbond)' --plot doc/eye_300.png \
	    --label "link300, tt, schematic, codes 12/13/3"

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
