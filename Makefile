# ---------------------------------------------------------------------------
# Makefile  Build, test and sign off the HAVEL detector
# ---------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# crossing runs, outside CI
CROSSINGS        := ss_cold ss_cold_high_vdd ff_hot_low_vdd \
                    ss_low_rc_cold ss_low_rc_hot ff_high_rc_cold ff_high_rc_hot \
                    sf_cold_low_vdd sf_hot_high_vdd fs_cold_low_vdd fs_hot_high_vdd
CROSSING_BENCHES := spike step powerup leakage idle

.PHONY: all requirements gmid cosim model logic flow layout pictures datasheet test signoff check pending crossings clean

# main job: sources built, then every configuration signed off
all: gmid cosim model signoff

requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

gmid: build/gmid/summary.txt

build/gmid/summary.txt: havel/gmid.py | requirements
	$(PYTHON) -m havel.gmid build/gmid

cosim: build/cosim/havel_capture.vvp

build/cosim/havel_capture.vvp: rtl/havel_capture.sv rtl/build_cosim.sh
	rtl/build_cosim.sh build/cosim

# behavioural model for ngspice
model: build/model/havel.osdi

build/model/havel.osdi: models/havel.va
	@mkdir -p build/model
	openvaf $< -o $@

# capture testbench and reset test in Icarus
logic:
	sh rtl/tb/run_logic.sh build/logic

# capture block through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# drawn core blocks, one GDS each
layout: requirements
	$(PYTHON) layout/havel_layout.py build/gds

# PNGs for doc/img, with a Python that carries KLayout's module
pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds doc/img
	$(PYTHON_EXE) layout/plot_layout.py build/gds doc/img --rows havel_blocks \
	    havel_latch,havel_timer,havel_clamp_driver,havel_input_inv,havel_buffer,havel_up_channel,havel_up_channel,havel_up_channel,havel_dn_latch,havel_dn_latch,havel_dn_latch \
	    havel_dn_bias,havel_up_bias,havel_up_divider,havel_dn_att0,havel_dn_att1,havel_dn_att2

# datasheet plots and characteristics table from a signoff run (make signoff first)
RUN ?= build/signoff
datasheet: requirements
	$(PYTHON) doc/datasheet_plots.py $(RUN)/havel doc/img --core $(RUN)/havel_core --datasheet doc/datasheet.md

test: requirements
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration is run even when one fails, and the target fails after.
signoff: requirements cosim model layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending: items not met or not built yet"
	@cat signoff/pending

# what CI runs: tests and sign-off both, failing when either fails
check: gmid cosim model layout
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Each crossing is its own run, so that signoff's table judges one corner.
# The table is written even when a run fails, and the target fails after.
crossings: requirements layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	    echo "== $(SIGNOFF) sim at $$corner"; \
	    $(SIGNOFF) sim crossings/havel_crossings.toml $(CROSSING_BENCHES) \
	        --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner \
	        > build/crossings/$$corner.log 2>&1 || status=1; \
	    grep '^row ' build/crossings/$$corner.log; \
	done; \
	$(PYTHON) crossings/table.py build/crossings doc/crossings.rst $(CROSSINGS) || status=1; \
	exit $$status

clean:
	rm -rf build
