# ------------------------------------------------------------------------------
# Makefile : BUDSET benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all stage test unit signoff pending trim-sweep plots layout layout-png layout-wiring clean

# ---------------------------------------------------------------- use
all: stage

stage:
	signoff sim signoff/budset.toml stage --corner tt

# ---------------------------------------------------------------- CI
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- recorded sweeps
SWEEP_CORNERS ?= tt ss_cold ss_hot ff_hot
SWEEP_CODES   ?= 0,1,2,3,4,5,6,7

# Every corner runs even when one fails, and the target fails at the end.
trim-sweep:
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
	    echo "== trim sweep at $$corner, codes $(SWEEP_CODES)"; \
	    signoff sim benches/trim_sweep.toml trim_sweep --corner $$corner -j 2 \
	        -D codes=$(SWEEP_CODES) --out build/trim_sweep/$$corner || status=1; \
	    cat runs/trim_sweep_$$corner.csv || status=1; \
	done; \
	exit $$status

plots:
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plot_trim.py runs/trim_sweep_tt.csv doc/trim_sweep_tt.png

# ---------------------------------------------------------------- layout
layout: build/gds/mdac.gds

build/gds/mdac.gds: layout/mdac.py layout/netlist.py cells/mdac.spice cells/ota.spice cells/trim_switch.spice
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/mdac.py -rd out=$@

layout-png: build/gds/mdac.gds
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=doc/mdac_layout.png

layout-wiring: build/gds/mdac.gds
	signoff extract signoff/mdac.toml mdac
	$(PYTHON) layout/wiring.py build/extracted/mdac.spice

clean:
	rm -rf build
