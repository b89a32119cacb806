# Red-LED uplink driver

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CONFIG := signoff/led_driver.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CROSSINGS := signoff/crossings/led_driver_crossings.toml
SPACE := $(subst ,, )
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)

.PHONY: all venv rtl stimulus layout latchup pex layout_png sizing test eye crossings datasheet datasheet_plots \
    datasheet_results signoff clean sar_bench sar_reset sar_flow

all: rtl stimulus layout pex

# Python environment
$(PYTHON):
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib gdstk

venv: $(PYTHON)

# Trim search for co-simulation
rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Trim search testbench and reset test in Icarus
# Each compiles the search from its source, so a changed RTL needs no other build first.
sar_bench sar_reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/$@.vvp rtl/trim_sar.sv benches/$@.sv
	vvp -n build/logic/$@.vvp

# Trim search through the kit's stock OpenROAD flow
sar_flow:
	flow/sar_flow.sh

# PRBS7 data of the link benches
stimulus: build/stimulus/prbs7_300.sp build/stimulus/prbs7_300_path.sp build/stimulus/prbs7_50.sp

build/stimulus/prbs7_300.sp: measure/prbs.py Makefile | $(PYTHON)
	$(PYTHON) -m measure.prbs $@ --bit-ns 3.3333 --edge-ns 0.1 --start-ns 4700 --bits 151

# The output path's current bench runs two PRBS7 periods from 20 ns, one with FALL low and one with FALL high.
build/stimulus/prbs7_300_path.sp: measure/prbs.py Makefile | $(PYTHON)
	$(PYTHON) -m measure.prbs $@ --bit-ns 3.3333 --edge-ns 0.1 --start-ns 20 --bits 296

build/stimulus/prbs7_50.sp: measure/prbs.py Makefile | $(PYTHON)
	$(PYTHON) -m measure.prbs $@ --bit-ns 20 --edge-ns 0.5 --start-ns 4700 --bits 149

# Drawn output array
layout: build/gds/output_array.gds

build/gds/output_array.gds: layout/output_array.py layout/pcell.py circuits/output_array.sp | $(PYTHON)
	$(PYTHON) layout/output_array.py

# Substrate tie reach of the drawn array, by the kit's rule LU.b taken part by part
latchup: build/gds/output_array.gds
	klayout -zz -rd gds=$< -rd top=output_array -r layout/latchup.py

# Extracted array for the driver's benches
# Magic's netlist holds every finger and dummy as its own device, which made the trim bench 5.6
# times slower than the schematic, so the benches of the whole driver take it with parallel fingers
# merged and shorted dummies dropped.
pex: build/pex/output_array.spice

build/pex/output_array.spice: build/gds/output_array.gds layout/reduce_netlist.py signoff/output_array.toml | $(PYTHON)
	signoff extract signoff/output_array.toml output_array
	$(PYTHON) layout/reduce_netlist.py build/extracted/output_array.spice $@

# Picture of the drawn array, committed as doc/output_array_layout.png
layout_png: doc/output_array_layout.png

doc/output_array_layout.png: build/gds/output_array.gds layout/output_array_png.py
	klayout -zz -rd gds=$< -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd png=$@ \
	    -rd width=900 -rd height=1000 -r layout/output_array_png.py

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
	$(PYTHON) -m measure.eye build/signoff/led_driver.sim.link300/spec/link300/tt/link/link.raw \
	    --bit-ns 3.3333 --first-bit-ns 4760 --preamble-bits 18 --current 'i(lbond)' --plot doc/eye_300.png \
	    --label "tt, extracted array, model codes"

# Block benches at the crossings of the specification's ranges
# The block benches run first and link50 last, CROSSING_JOBS simulations at a time. A bench that misses a
# row leaves signoff sim failing, so its status is kept and the page still lists the miss.
CROSSING_BENCHES := rx_cml pulse_gen predriver comparator trim_dac trim compliance compliance_full \
    stability startup headroom enable_low bias_lines zero_steer fall_current
# The 50 Mb/s link at the model's main code runs at the locked slow and fast corners, which CI leaves out.
CROSSING_JOBS ?= 3
CROSSING_CORNERS := $(subst $(SPACE),,slow_cold,fast_hot_low_supply,ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot, \
    tt_high_vdd_low_vddh,ss_high_vdd_low_vddh,ff_high_vdd_low_vddh)
CROSSING_BLOCKS := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) \
    --out build/crossings/blocks
CROSSING_LINK := signoff sim $(CROSSINGS) link50 --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings/link50
CROSSING_PICK := signoff sim $(CROSSINGS) link50_pick --corner slow_cold,fast -j 1 --out build/crossings/link50_pick

crossings: all
	$(CROSSING_BLOCKS); echo "block benches ended with status $$?"
	$(CROSSING_LINK); echo "link50 ended with status $$?"
	$(CROSSING_PICK); echo "link50_pick ended with status $$?"
	$(PYTHON) -m measure.crossings $(CROSSINGS) build/crossings/blocks/spec build/crossings/link50/spec \
	    build/crossings/link50_pick/spec \
	    --command "$(CROSSING_BLOCKS)" --command "$(CROSSING_LINK)" --command "$(CROSSING_PICK)" \
	    --output doc/crossings.md

# Datasheet plots and results page from a whole sign-off run
# RUN is the run's folder. The sign-off runs pulse_gen at tt alone, so its other corners come from
# their own run, and signoff sim fails there on the tt-only window row, so its status is not taken.
# STABILITY_RUN can name a folder of the stability bench alone, LINK300_RAW the raw file's name in
# each link300 run, and RESULT_VIEWS the view of a bench whose runs keep no cells.spice, such as
# link300=extracted.
RUN ?= build/signoff/led_driver
RUN_COMMAND ?= signoff run $(CONFIG)
STABILITY_RUN ?= $(RUN)
STABILITY_COMMAND ?= $(RUN_COMMAND)
LINK300_RAW ?= link/link.raw
LINK50_RAW ?= link.raw
RESULT_VIEWS ?=
WINDOW_RUN := build/datasheet/pulse_gen
WINDOW_COMMAND := signoff sim $(CONFIG) pulse_gen --corner slow,fast --samples 0 -j 1 --out $(WINDOW_RUN)

$(WINDOW_RUN)/spec/values.csv: benches/pulse_gen.sp circuits/pulse_gen.sp circuits/predriver.sp
	$(WINDOW_COMMAND); echo "pulse_gen ended with status $$?"

datasheet_plots: $(WINDOW_RUN)/spec/values.csv | $(PYTHON)
	$(PYTHON) -m measure.datasheet_plots $(RUN) --label "$(RUN_COMMAND)" --output-dir doc/datasheet \
	    --stability $(STABILITY_RUN) --stability-label "$(STABILITY_COMMAND)" \
	    --window $(WINDOW_RUN) --window-label "$(WINDOW_COMMAND)" \
	    --link300-raw $(LINK300_RAW) --link300-bit-ns 3.3333 --link300-first-bit-ns 4760 --link300-preamble-bits 18 \
	    --link50-raw $(LINK50_RAW) --link50-bit-ns 20 --link50-first-bit-ns 5020 --link50-preamble-bits 16

datasheet_results: $(WINDOW_RUN)/spec/values.csv | $(PYTHON)
	$(PYTHON) -m measure.results_page $(RUN) --command "$(RUN_COMMAND)" \
	    --window $(RUN) --window-command "$(RUN_COMMAND)" --window $(WINDOW_RUN) --window-command "$(WINDOW_COMMAND)" \
	    $(foreach view,$(RESULT_VIEWS),--view $(view)) --output doc/datasheet_results.md

datasheet: datasheet_plots datasheet_results

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
