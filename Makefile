# ---------------------------------------------------------------------------
# Makefile  Build, test and sign off the HAVEL detector
# ---------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all requirements gmid cosim layout pictures test signoff check pending clean

# main job: sources built, then every configuration signed off
all: gmid cosim signoff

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

# drawn core blocks, one GDS each
layout: requirements
	$(PYTHON) layout/havel_layout.py build/gds

# PNGs for doc/img, with a Python that carries KLayout's module
pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds doc/img

test: requirements
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration is run even when one fails, and the target fails after.
signoff: requirements cosim layout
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
check: gmid cosim layout
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
