PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mobra.toml
# One signoff job a core, and no more than the memory holds: a whole-macro ngspice run takes about 4 GB,
# so each job is given 4.5 GB of what the kernel counts as available.
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 4718592); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

PROGRAMS := pattern checkerboard read_access power leakage wake droop
STIMULUS := $(PROGRAMS:%=build/stim/%.inc) build/stim/leakage_probes.inc

.PHONY: all stimulus pattern test clean crossings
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

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md.
crossings: all
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)
