# birch-taps
PYTHON ?= python3
SHELL := /bin/bash
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop logic test signoff check crossings tuning sweep wiring agreement FORCE clean

setup:
	bash tools/setup.sh

# closed loop at the typical corner: the settling run on a fitted line, then ten cycles of the whole DLL on transistors
loop: setup
	signoff sim signoff/birch_taps.toml loop --corner tt
	$(PYTHON) doc/plots/lock_transient.py build/signoff/birch_taps.sim.loop/spec/loop/tt

# dll_ctrl's cases around the model and the Icarus reset test
logic: setup
	$(PYTHON) benches/logic.py

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole, with each bench's time
signoff: setup
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml); \
	done; \
	times > build/signoff_cpu.txt; \
	awk 'NR == 2 { print "== CPU time of every signoff run (ngspice, bench scripts and signoff), user and system: " $$1 ", " $$2 }' build/signoff_cpu.txt

check: test signoff

# each block's shortest bench at the crossing corners, once, outside CI; its results go in doc/
CROSSING_BENCHES := range phasegen pump pfd vwin refdet refbuf div8 bias
crossings: setup
	@mkdir -p build/crossings; set -eo pipefail; for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim benches/crossings.toml $$bench -j 2 --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.txt; \
	done

# tuning curves at tt, slow and fast, once, outside CI; the figure goes in doc/plots
tuning: setup
	signoff sim benches/tuning.toml tuning --corner tt,slow,fast -j 3 --out build/tuning
	$(PYTHON) doc/plots/tuning_curves.py build/tuning/spec/tuning/tt build/tuning/spec/tuning/slow build/tuning/spec/tuning/fast

# cold starts of the model with the logic from 200 to 320 MHz in 5 MHz steps at tt, slow and fast,
# once, outside CI; the results go in doc/sweep.rst
sweep: setup
	signoff sim benches/sweep.toml sweep --corner tt,slow,fast -j 3 --out build/sweep

# range at slow with 2, 5 and 10 fF more on every column node than the wiring estimate, once,
# outside CI; the results go in doc/wiring_sensitivity.rst
WIRING_EXTRA_FF := 2 5 10
wiring: setup
	@set -eo pipefail; for extra in $(WIRING_EXTRA_FF); do \
	  $(PYTHON) tools/wiring_copy.py $$extra build/wiring/plus$$extra; \
	  echo "== +$$extra fF a node"; \
	  signoff sim benches/wiring.toml range -D extra=$$extra --out build/wiring/run_plus$$extra 2>&1 | tail -n 5; \
	done

# the loop bench at 200, 250 and 320 MHz at tt, three at a time, once, outside CI; the table goes in doc/model.rst
AGREEMENT_MHZ := 200 250 320
AGREEMENT_DIR ?= build/agreement
agreement: setup
	@status=0; $(MAKE) --no-print-directory -k -j 3 $(AGREEMENT_MHZ:%=$(AGREEMENT_DIR)/loop%.txt) || status=$$?; \
	echo "== loop bench at tt, commit $$(git rev-parse --short HEAD), runs in $(AGREEMENT_DIR)"; \
	for mhz in $(AGREEMENT_MHZ); do \
	  log=$(AGREEMENT_DIR)/loop$$mhz/spec/loop/tt/command.log; \
	  echo "$$mhz MHz: $$(grep -s -E '^(code|tr_tau_cycles|model_tau_cycles|model_error_pct) = ' $$log | tr '\n' ' ')"; \
	  grep -q '^model_error_pct = ' $$log 2>/dev/null || status=1; \
	done; \
	exit $$status

$(AGREEMENT_DIR)/loop%.txt: FORCE
	@mkdir -p $(AGREEMENT_DIR)
	BIRCH_FREF_MHZ=$* signoff sim signoff/birch_taps.toml loop --corner tt --out $(AGREEMENT_DIR)/loop$* > $@ 2>&1

FORCE:

clean:
	rm -rf build
