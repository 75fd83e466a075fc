# sram16x16 build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists benches test unit signoff pending plots clean

all: build
	$(SIGNOFF) sim signoff/sram16x16.toml macro --corner typical --samples 0

build: netlists benches rtl

netlists:
	$(PYTHON) spice/make_netlists.py

benches:
	$(PYTHON) benches/make_benches.py

include rtl/rtl.mk

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# Needs matplotlib and a finished signoff run in build/signoff/sram16x16
plots:
	$(PYTHON) doc/make_plots.py

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
