# ------------------------------------------------------------------------------
# Makefile : BUDSET benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all stage test unit signoff pending trim-sweep cm-tail sweeps picks tracking crossings mismatch-residue \
        schematic-results waves plots layout layout-png layout-wiring logic flow clean

# ---------------------------------------------------------------- use
all: stage

stage:
	signoff sim signoff/budset.toml stage --corner tt

# ---------------------------------------------------------------- CI
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff runs JOBS benches side by side; each runs its own ngspice decks one
# at a time, so the machine holds JOBS simulations and no more.
signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    BUDSET_JOBS=1 signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- recorded sweeps
SWEEP_CORNERS ?= tt ss_cold ss_hot ff_hot
SWEEP_CODES   ?= 0,1,2,3,4,5,6,7
SWEEP_RESUME  ?=

# The corners run side by side, two cores each. Every corner runs even when
# one fails, and the target fails at the end. SWEEP_RESUME=1 keeps the codes
# that ended well in the CSVs of an earlier sweep at the same stretch.
trim-sweep:
	@mkdir -p build
	@status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	    echo "== trim sweep at $$corner, codes $(SWEEP_CODES)"; \
	    signoff sim benches/trim_sweep.toml trim_sweep --corner $$corner -j 2 \
	        -D codes=$(SWEEP_CODES) $(if $(SWEEP_RESUME),-D resume=--resume) --out build/trim_sweep/$$corner > build/trim_sweep_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SWEEP_CORNERS); do cat runs/trim_sweep_$$corner.csv || status=1; done; \
	exit $$status

CM_TAIL_LABEL   ?= before
CM_TAIL_VIEW    ?= extracted
CM_TAIL_CORNERS ?= $(SWEEP_CORNERS)
CM_TAIL_PICKS   ?=
CM_TAIL_SERIAL  ?=
CM_TAIL_JOBS    ?= 2
CM_TAIL_NAME    := $(CM_TAIL_LABEL)$(if $(filter schematic,$(CM_TAIL_VIEW)),_schematic)
CM_TAIL_BUILD   := build/cm_tail/$(CM_TAIL_NAME)

# Each corner runs the product and a scratch deck with an ideal output-CM
# servo, CM_TAIL_JOBS cores a corner. CM_TAIL_SERIAL=1 runs the corners one
# after another. Every corner runs even when one fails.
cm-tail: $(if $(filter extracted,$(CM_TAIL_VIEW)),layout)
	@case "$(CM_TAIL_VIEW)" in extracted|schematic) ;; *) echo "CM_TAIL_VIEW is extracted or schematic"; exit 2;; esac; \
	rm -rf $(CM_TAIL_BUILD); mkdir -p $(CM_TAIL_BUILD); status=0; pids=""; \
	for corner in $(CM_TAIL_CORNERS); do \
	    echo "== CM tail at $$corner, $(CM_TAIL_VIEW)"; \
	    signoff sim benches/cm_tail.toml cm_tail --corner $$corner -j $(CM_TAIL_JOBS) $(if $(filter schematic,$(CM_TAIL_VIEW)),--schematic) \
	        -D part=$(CM_TAIL_BUILD)/part -D jobs=$(CM_TAIL_JOBS) $(if $(CM_TAIL_PICKS),-D picks=$(CM_TAIL_PICKS)) \
	        --out $(CM_TAIL_BUILD)/$$corner > $(CM_TAIL_BUILD)/$$corner.log 2>&1 & \
	    pid=$$!; \
	    if [ -n "$(CM_TAIL_SERIAL)" ]; then wait $$pid || status=1; else pids="$$pids $$pid"; fi; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) benches/cm_tail.py --merge runs/cm_tail_$(CM_TAIL_NAME).csv runs/cm_tail_outcm_$(CM_TAIL_NAME).csv \
	    "make cm-tail CM_TAIL_LABEL=$(CM_TAIL_LABEL) CM_TAIL_VIEW=$(CM_TAIL_VIEW)$(if $(CM_TAIL_PICKS), CM_TAIL_PICKS=$(CM_TAIL_PICKS))" \
	    $(foreach corner,$(CM_TAIL_CORNERS),$(CM_TAIL_BUILD)/part/$(corner)) || status=1; \
	cat runs/cm_tail_$(CM_TAIL_NAME).csv || status=1; \
	exit $$status

# The model side runs in a few minutes a corner. The transistor side is the
# trim sweep, which SWEEP_RESUME=1 keeps where its rows ended well.
sweeps: trim-sweep
	@mkdir -p build/sweeps; status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/sweeps.toml model_sweep --corner $$corner --out build/sweeps/$$corner \
	        > build/sweeps/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SWEEP_CORNERS); do cat runs/sweep_$$corner.csv || status=1; done; \
	exit $$status

picks:
	@mkdir -p build/picks; rm -f build/picks/*.csv; status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/sweeps.toml picks --corner $$corner --out build/picks/run_$$corner \
	        > build/picks/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) benches/model.py --merge-picks runs/picks.csv build/picks/*.csv || status=1; \
	cat runs/picks.csv; exit $$status

# ---------------------------------------------------------------- recorded runs
TRACK_CODE ?= 2

tracking:
	@mkdir -p build/tracking; status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/tracking.toml tracking --corner $$corner -j 2 \
	        -D frozen=$(TRACK_CODE) --out build/tracking/$$corner > build/tracking/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) benches/record.py runs/k_tracking.csv "k tracking with the tt code frozen, make tracking" \
	    $(foreach corner,$(SWEEP_CORNERS),build/tracking/$(corner)) || status=1; \
	cat runs/k_tracking.csv; exit $$status

crossings:
	signoff sim benches/crossings.toml loop thresholds stage --corner ff_hot_low,ff_wcs,ss_bcs \
	    -j $(JOBS) --out build/crossings; \
	status=$$?; \
	$(PYTHON) benches/record.py runs/crossings.csv "block benches at the crossings, make crossings" build/crossings \
	    && cat runs/crossings.csv && exit $$status

mismatch-residue:
	signoff sim benches/mismatch.toml residue --corner tt --samples 2 -j 4 --out build/mismatch; \
	status=$$?; \
	$(PYTHON) benches/record.py runs/mismatch_residue.csv "residue on mismatch samples, make mismatch-residue" build/mismatch \
	    && cat runs/mismatch_residue.csv && exit $$status

# The MDAC benches on the schematic, for the README beside the extracted
# figures of signoff run.
schematic-results:
	signoff sim signoff/budset.toml residue loop noise stage startup --corner tt,ss_cold,ss_hot,ff_hot \
	    --schematic -j $(JOBS) --out build/schematic; \
	status=$$?; \
	$(PYTHON) benches/record.py runs/schematic.csv "MDAC benches on the schematic, make schematic-results" build/schematic \
	    && cat runs/schematic.csv && exit $$status

CORNER ?= tt
CODE   ?= 2

waves:
	signoff sim benches/waves.toml waves --corner $(CORNER) -D code=$(CODE) --out build/waves/$(CORNER)
	head -4 runs/step_response_$(CORNER).csv
	head -2 runs/loop_gain_$(CORNER).csv

plots:
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plot_trim.py doc/trim_sweep.png --tracking runs/k_tracking.csv \
	    $(foreach corner,$(SWEEP_CORNERS),$(corner)=runs/trim_sweep_$(corner).csv)
	$(PYTHON) doc/plot_datasheet.py step doc/step_response.png runs/step_response_tt.csv
	$(PYTHON) doc/plot_datasheet.py loop doc/loop_gain.png runs/loop_gain_tt.csv
	$(PYTHON) doc/plot_datasheet.py sweep doc/settling_vs_code.png --picks runs/picks.csv \
	    $(foreach corner,$(SWEEP_CORNERS),$(corner)=runs/sweep_$(corner).csv)

# ---------------------------------------------------------------- layout
layout: build/gds/mdac.gds

# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so builds that run at once (the fault copies of
# signoff run) clash unless each has a folder of its own.
build/gds/mdac.gds: layout/mdac.py layout/devices.py layout/netlist.py cells/mdac.spice cells/ota.spice cells/trim_switch.spice
	@mkdir -p build/gds build/pcell-tmp
	TMPDIR=$(abspath build/pcell-tmp) $(KLAYOUT) -r layout/mdac.py -rd out=$@

layout-png: build/gds/mdac.gds
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=doc/mdac_layout.png

layout-wiring: build/gds/mdac.gds
	signoff extract signoff/mdac.toml mdac
	$(PYTHON) layout/wiring.py build/extracted/mdac.spice

.PHONY: pn-balance
pn-balance: build/gds/mdac.gds
	signoff extract signoff/mdac.toml mdac
	$(PYTHON) layout/pn_balance.py build/extracted/mdac.spice runs/pn_balance.csv

clean:
	rm -rf build

# ---------------------------------------------------------------- stage encoder
logic:
	signoff sim signoff/budset.toml logic --corner tt --out build/encoder/logic

flow:
	signoff sim signoff/budset.toml flow --corner tt --out build/encoder/flow
