# THEDA: build, typical main function, and the whole check that CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cases typical test unit signoff crossings clean

all: cases typical

# generated test input, committed beside its generator
cases: tests/cases/ecg_source.spice

tests/cases/ecg_source.spice: scripts/make_ecg.py
	$(PYTHON) scripts/make_ecg.py --output $@

typical: cases
	$(SIGNOFF) sim signoff/theda.toml scenario --corner tt --out build/typical

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: cases
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# outside CI: the crossings of the proof range, recorded in crossings/results.md, failures too
crossings:
	bash scripts/run_crossings.sh

clean:
	rm -rf build
