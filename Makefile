# Jerit: build everything from source, test, and sign off.
#   make            the sequencer's gate netlist and the benches' stimulus files
#   make demo       the macro bench at the typical corner: the eight searches' flags and times
#   make check      unit tests, then `signoff run` whole on signoff/jerit.toml, then the pending list
#   make sizing     refit the velocity-saturation model and rewrite sizing/tables (ngspice, about a minute)
#   make frozen     rewrite trim/frozen.json: the production trim of each process's nominal die (ngspice, minutes)
PYTHON ?= .venv/bin/python
BENCH := build/bench
# benches signoff runs at once: a whole-macro ngspice run needs about 8 GB (.ci/run sets it from free memory)
JOBS ?= 1

.PHONY: all seq stim test signoff check demo sizing frozen clean
all: seq stim

seq:
	$(MAKE) -f synth/Makefile PYTHON=$(PYTHON) all

build/seq/seq.sp: $(wildcard rtl/*.sv) synth/seq.ys tools/yosys2spice.py
	$(MAKE) -f synth/Makefile PYTHON=$(PYTHON) all

stim: $(BENCH)/macro_stim.sp $(BENCH)/wake_stim.sp

# the starting states' pulses name nodes inside the netlists, so the stimulus follows them
NETLISTS := $(wildcard netlist/*.sp) build/seq/seq.sp bench/states.py

$(BENCH)/macro_stim.sp: tests/cases/macro_case.txt bench/stimulus.py $(NETLISTS)
	mkdir -p $(BENCH)
	$(PYTHON) bench/stimulus.py $< $@ $(BENCH)/macro_plan.json macro

$(BENCH)/wake_stim.sp: tests/cases/wake_case.txt bench/stimulus.py bench/host.sp $(NETLISTS)
	mkdir -p $(BENCH)
	$(PYTHON) bench/stimulus.py $< $@ $(BENCH)/wake_plan.json wake

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -f synth/Makefile PYTHON=$(PYTHON) test

signoff: all
	signoff run signoff/jerit.toml -j $(JOBS)

check: test
	status=0; signoff run signoff/jerit.toml -j $(JOBS) || status=$$?; \
	echo "--- signoff/pending (unmet rows and parts not yet built)"; cat signoff/pending; exit $$status

frozen: seq
	$(PYTHON) trim/frozen.py --jobs $(or $(FROZEN_JOBS),3)

demo: all
	signoff sim signoff/jerit.toml macro --corner tt -j 1

sizing:
	$(PYTHON) -m sizing.fit --out build/sizing --tables sizing/tables

clean:
	rm -rf build
