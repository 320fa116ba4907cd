# birch-taps
PYTHON ?= python3
SHELL := /bin/bash
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop logic test signoff check crossings crossing-loop tuning sweep wiring agreement FORCE clean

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
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) $$config; \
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

# the closed loop at slow and cold and at fast and hot on low supply, once, outside CI; the results
# go in doc/crossings.rst
crossing-loop: setup
	@mkdir -p build/crossings; set -o pipefail; \
	signoff sim benches/crossings.toml loop --corner ss_cold,ff_hot_low -j 2 --out build/crossings/loop 2>&1 | tee build/crossings/loop.txt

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

# the loop bench at 200, 250 and 320 MHz at tt and at 200 and 320 MHz at slow and fast, two at a
# time, once, outside CI; the table goes in doc/model.rst
AGREEMENT_RUNS := tt_200 tt_250 tt_320 slow_200 slow_320 fast_200 fast_320
AGREEMENT_DIR ?= build/agreement
AGREEMENT_JOBS ?= 2
AGREEMENT_LIMIT_PCT := 20
agreement: setup
	@status=0; commit=$$(git rev-parse --short HEAD); \
	$(MAKE) --no-print-directory -k -j $(AGREEMENT_JOBS) $(AGREEMENT_RUNS:%=$(AGREEMENT_DIR)/loop_%.txt) || status=$$?; \
	echo "== loop bench, commit $$commit, runs in $(AGREEMENT_DIR)"; \
	for name in $(AGREEMENT_RUNS); do \
	  corner=$${name%_*}; mhz=$${name#*_}; \
	  log=$(AGREEMENT_DIR)/loop_$$name/spec/loop/$$corner/command.log; \
	  figures=$$(grep -s -E '^(code|tr_tau_cycles|model_tau_cycles|model_error_pct) = ' $$log | tr '\n' ' '); \
	  failure=$$(grep -s -h -m 1 'loop bench failed' $$log $(AGREEMENT_DIR)/loop_$$name.txt | head -n 1); \
	  error=$$(grep -s -E '^model_error_pct = ' $$log | awk '{ print $$3 }'); \
	  if [ -z "$$error" ]; then failure="$${failure:-no model_error_pct printed}"; \
	  elif awk -v e="$$error" 'BEGIN { exit !(e > $(AGREEMENT_LIMIT_PCT)) }'; then \
	    failure="$${failure:+$$failure; }model_error_pct above $(AGREEMENT_LIMIT_PCT) %"; fi; \
	  if [ -n "$$failure" ]; then status=1; fi; \
	  echo "$$corner $$mhz MHz: $${figures:-no figures }$${failure:+FAILED: $$failure}"; \
	done; \
	exit $$status

$(AGREEMENT_DIR)/loop_%.txt: FORCE
	@mkdir -p $(AGREEMENT_DIR)
	BIRCH_FREF_MHZ=$(lastword $(subst _, ,$*)) signoff sim signoff/birch_taps.toml loop \
	  --corner $(firstword $(subst _, ,$*)) --out $(AGREEMENT_DIR)/loop_$* > $@ 2>&1

FORCE:

clean:
	rm -rf build
