# Jerit: build everything from source, test, and sign off.
#   make            the sequencer's gate netlist and the benches' stimulus files
#   make demo       the macro bench at the typical corner: the eight searches' flags and times
#   make check      unit tests, then `signoff run` whole on signoff/jerit.toml, then the pending list
#   make macro, wake, leak, margin   the whole-macro benches at their corners and the margin bench (hours; outside CI)
#   make sizing     refit the velocity-saturation model and rewrite sizing/tables (ngspice, about a minute)
PYTHON ?= .venv/bin/python
BENCH := build/bench

.PHONY: all seq stim test signoff check demo macro wake leak margin sizing clean
all: seq stim

seq:
	$(MAKE) -f synth/Makefile PYTHON=$(PYTHON) all

stim: $(BENCH)/macro_stim.sp $(BENCH)/wake_stim.sp

$(BENCH)/macro_stim.sp: tests/cases/macro_case.txt bench/stimulus.py
	mkdir -p $(BENCH)
	$(PYTHON) bench/stimulus.py $< $@ $(BENCH)/macro_plan.json macro

$(BENCH)/wake_stim.sp: tests/cases/wake_case.txt bench/stimulus.py bench/host.sp
	mkdir -p $(BENCH)
	$(PYTHON) bench/stimulus.py $< $@ $(BENCH)/wake_plan.json wake

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -f synth/Makefile PYTHON=$(PYTHON) test

signoff: all
	signoff run signoff/jerit.toml

check: test
	status=0; signoff run signoff/jerit.toml || status=$$?; \
	echo "--- signoff/pending (unmet rows and parts not yet built)"; cat signoff/pending; exit $$status

demo: all
	signoff sim bench/benches.toml macro --corner tt

# The whole-macro benches and the margin bench, outside CI (bench/benches.toml): 6.6 GB and over 40 minutes a
# whole-macro run on this machine; at most three at once.
macro: all
	for c in tt ss_cold ff_hot sf_cold fs_hot; do signoff sim bench/benches.toml macro --corner $$c; done

wake: all
	for c in tt ss_cold ff_hot sf_cold fs_hot; do signoff sim bench/benches.toml wake --corner $$c; done

# The margin bench: 30 one-session mismatch samples at ss_cold and at ff_hot.
margin: all
	signoff sim bench/benches.toml margin --corner ss_cold
	signoff sim bench/benches.toml margin --corner ff_hot

sizing:
	$(PYTHON) -m sizing.fit --out build/sizing --tables sizing/tables

clean:
	rm -rf build
