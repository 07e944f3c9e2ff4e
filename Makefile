PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mobra.toml
# A whole-macro ngspice run holds about 4 GB, so at most five run at once.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && echo 5 || echo $$n)

PROGRAMS := pattern checkerboard read_access power leakage wake droop
STIMULUS := $(PROGRAMS:%=build/stim/%.inc) build/stim/leakage_probes.inc

.PHONY: all stimulus pattern test clean
all: stimulus sequencer

include scripts/sequencer.mk

# STIMULUS
stimulus: $(STIMULUS)

build/stim/%.inc: mobra/stimulus.py mobra/programs.py
	$(PYTHON) -m mobra.programs $* --out build/stim

# The leakage bench prints every device of the macro, as its subcircuits hold them.
build/stim/leakage_probes.inc: mobra/leakage.py $(wildcard spice/*.sp)
	$(PYTHON) -m mobra.leakage probes --out $@

# MAIN JOB
pattern: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --out build/signoff/pattern
	cat build/signoff/pattern/spec/pattern/tt/post.log

# TESTS
test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
