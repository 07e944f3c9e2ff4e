PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mobra.toml
# One signoff job a core, and no more than the memory holds: a whole-macro ngspice run takes about 4 GB,
# so each job is given 4.5 GB of what the kernel counts as available.
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 4718592); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

LAYOUT := build/layout/mobra_column.gds
PAIR_LAYOUT := build/layout/mobra_column_pair.gds
PROGRAMS := pattern checkerboard read_access power leakage wake droop stages
STIMULUS := $(PROGRAMS:%=build/stim/%.inc) build/stim/leakage_probes.inc

.PHONY: all stimulus layout pattern test clean crossings records
all: stimulus sequencer layout

include scripts/sequencer.mk

# STIMULUS
stimulus: $(STIMULUS)

build/stim/%.inc: mobra/stimulus.py mobra/programs.py
	$(PYTHON) -m mobra.programs $* --out build/stim

# The leakage bench prints every device of the macro, as the simulated netlists hold them: the column
# as extracted from its layout, the other blocks from their subcircuits.
build/stim/leakage_probes.inc: mobra/leakage.py $(wildcard spice/*.sp) build/extracted/mobra_column.spice
	$(PYTHON) -m mobra.leakage probes --netlist build/extracted/mobra_column.spice --out $@

build/extracted/mobra_column.spice: $(LAYOUT) spice/mobra_column.sp spice/mobra_cell.sp spice/mobra_lbl.sp
	$(SIGNOFF) extract $(CONFIG) mobra_column

# LAYOUT
layout: $(LAYOUT) $(PAIR_LAYOUT)

build/layout/%.gds: layout/%.py
	$(PYTHON) $< --out $@

$(PAIR_LAYOUT): layout/mobra_column_pair.py $(LAYOUT)
	$(PYTHON) $< --column $(LAYOUT) --out $@

# The committed picture of the column, remade by hand after a layout change.
doc/mobra_column.png: layout/plot_column.py $(LAYOUT)
	$(PYTHON) layout/plot_column.py --gds $(LAYOUT) --out $@

# MAIN JOB
pattern: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --out build/signoff/pattern
	cat build/signoff/pattern/spec/pattern/tt/post.log

# TESTS
# mobra.implants checks the kit's implant enclosure and spacing rules, which the KLayout deck that signoff runs
# does not hold, on both drawn cells.
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m mobra.implants mobra_column=$(LAYOUT) mobra_column_pair=$(PAIR_LAYOUT)
	$(SIGNOFF) run signoff/column.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md.
crossings: all
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# MODEL RECORDS
# Outside CI: the model at every corner with its block currents over the whole supply and temperature range,
# and the critical slice at ss at three supplies and both temperature ends, for doc/model_records.md and the
# datasheet's plots.
RECORD_CORNERS := tt ss ff_hot sf_cold fs_hot
RECORD_RUN ?= the records run of $(shell git rev-parse --short HEAD)

records: all
	for corner in $(RECORD_CORNERS); do \
		MOBRA_MODEL_RECORDS=1 $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/records/model_$$corner & \
	done; wait
	$(SIGNOFF) sim $(CONFIG) read_access --corner ss --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,125 -j $(JOBS) --out build/records/access_ss
	$(PYTHON) -m mobra.records --runs build/records --run "$(RECORD_RUN)" --doc doc
