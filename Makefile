# aquaslope build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
# Python with the klayout module, for the kit's PCells and the layout picture
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
# numpy takes one thread, as every simulation does, so the tests never crowd the benches
export OPENBLAS_NUM_THREADS := 1
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# synthesisable logic, top last
RTL := $(shell cat rtl/files.f)

.PHONY: all setup rtl gmid sizing layout layout-picture hit test check crossings headroom tail-recovery flow plots clean

all: rtl gmid

# tools and pinned Python packages
setup: build/setup.stamp

build/setup.stamp: .ci/install requirements.txt
	.ci/install
	mkdir -p build && touch $@

# channel logic for d_cosim
rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/files.f $(RTL) rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL) rtl/sequencer_cosim.sv

# gm/ID tables and the device sizes drawn from them
gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: aquaslope/gmid.py aquaslope/kit.py
	$(PYTHON) -m aquaslope.gmid build/gmid

sizing: gmid
	$(PYTHON) -m aquaslope.sizing build/gmid

# drawn OTA core and its picture
layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py
	$(PYTHON) layout/ota.py

layout-picture: build/gds/ota.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/gds/ota.gds doc/plots/ota_layout.png

# main job: two hits through the whole channel at tt
hit: setup rtl layout
	@echo "Simulating a 4 fC and a 40 fC hit through the whole channel at tt (about 2 minutes)..."
	$(SIGNOFF) sim signoff/aquaslope.toml hit --corner tt --samples 0

test: setup rtl
	$(PYTHON) -m pytest -q tests

# what CI runs: the tests, then every configuration whole
check: test layout
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# each block's shortest bench at the crossing corners, outside CI
crossings: setup rtl layout
	$(SIGNOFF) sim benches/crossings.toml hit loop shloop startup comparator dnl bias --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml headroom --schematic --out build/crossings-headroom

# device headroom of the OTA on its schematic at the sign-off corners
headroom: setup
	$(SIGNOFF) sim benches/design.toml headroom --schematic --corner tt,ss_cold,ff_hot

# lowest charge of each range 1, 2 and 5 us into a tube's tail, and a 100 fC tube hit in the
# low range, under the tube setting and outside CI
TAIL_CORNERS ?= tt
tail-recovery: setup rtl layout
	$(SIGNOFF) sim signoff/aquaslope.toml tail_recovery tail_recovery_high --corner $(TAIL_CORNERS) \
		--at probe_delay=1u,2u,5u -j 2 --out build/tail-recovery
	$(SIGNOFF) sim signoff/aquaslope.toml tail --corner $(TAIL_CORNERS) --samples 0 \
		--at tube_q=100f -j 2 --out build/tail-overload

# datasheet plots from a whole sign-off run
RUN ?= build/signoff/aquaslope
plots: layout
	$(PYTHON) doc/plots.py $(RUN) --out doc/plots

# channel logic through the stock OpenROAD flow, then its slack at the slow and fast corners
flow:
	$(PYTHON) -m aquaslope.flow

clean:
	rm -rf build
