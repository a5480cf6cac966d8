# THEDA: build, typical main function, and the whole check that CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cases typical test unit signoff crossings long-records layout views cosim logic flow clean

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

# The configurations share no files, so they run side by side; each log is printed whole when all
# have ended, and any configuration that fails fails the target.
signoff: cases layout cosim
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; code=$$?; \
	    echo "$$config: exit $$code after $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# controller for the whole-circuit benches, compiled for ngspice's d_cosim (ivlng loads it through libvvp)
IVERILOG ?= iverilog

cosim: build/cosim/theda_ctrl_cosim.vvp build/cosim/theda_ctrl_ready_cosim.vvp

build/cosim/%.vvp: benches/%.sv rtl/theda_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s $* -o $@ $^

# controller: Icarus bench and reset test, then the OpenROAD flow and its slack
logic:
	bash scripts/run_logic.sh build/logic

flow:
	bash scripts/run_flow.sh build/flow

# outside CI: the crossings of the proof range, recorded in crossings/results.md, failures too
crossings:
	bash scripts/run_crossings.sh

# outside CI: 10 s records of the model (distortion at 3.0 and 3.6 V, the scenario's ECG input at
# gain 50), recorded in the README, failures too
long-records:
	mkdir -p build/long
	$(PYTHON) model/long_records.py --work build/long > build/long/results.txt 2>&1; \
	  status=$$?; cat build/long/results.txt; exit $$status

# drawn blocks: build/layout/CELL.gds, each drawn by its own Magic script in batch
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := theda_gm theda_out

# Magic exits 0 even when the script stops on an error, so each GDS is removed first and
# looked for afterwards.
layout:
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl"; \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null || exit 1; \
	  test -f build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds"; exit 1; }; \
	done

# xschem views of the blocks, netlisted and matched against cells/ with netgen
views: xschem/theda_fb.sch
	bash scripts/check_views.sh

xschem/theda_fb.sch: xschem/make_fb.py
	$(PYTHON) xschem/make_fb.py --output $@

clean:
	rm -rf build
