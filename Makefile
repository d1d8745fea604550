# ------------------------------------------------------------------------------
# Makefile : BUDSET benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

.PHONY: all stage test unit signoff pending trim-sweep plots clean

# ---------------------------------------------------------------- use
all: stage

stage:
	signoff sim signoff/budset.toml stage --corner tt

# ---------------------------------------------------------------- CI
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- recorded sweeps
trim-sweep:
	signoff sim benches/trim_sweep.toml trim_sweep --corner tt
	@cat runs/trim_sweep_tt.csv

plots:
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plot_trim.py runs/trim_sweep_tt.csv doc/trim_sweep_tt.png

clean:
	rm -rf build
