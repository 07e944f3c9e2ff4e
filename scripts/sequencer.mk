PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

SEQUENCER_DIR ?= build/sequencer
SEQUENCER_SOURCE ?= rtl/mobra_sequencer.sv
SEQUENCER_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_KIT ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer
sequencer: $(SEQUENCER_DIR)/mobra_sequencer.sp $(SEQUENCER_DIR)/mobra_sequencer.v

# SYNTHESIS
# One recipe writes the Verilog and the JSON netlist; the grouped target keeps make from running it twice.
$(SEQUENCER_DIR)/mobra_sequencer.v $(SEQUENCER_DIR)/mobra_sequencer.json &: $(SEQUENCER_SOURCE) scripts/synth_sequencer.tcl $(SEQUENCER_LIBERTY)
	@mkdir -p $(SEQUENCER_DIR)
	TMPDIR=/tmp SEQUENCER_SOURCE=$(SEQUENCER_SOURCE) SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_DIR=$(SEQUENCER_DIR) \
		$(YOSYS) -q -l $(SEQUENCER_DIR)/synth.log -c scripts/synth_sequencer.tcl

# SPICE NETLIST
$(SEQUENCER_DIR)/mobra_sequencer.sp: $(SEQUENCER_DIR)/mobra_sequencer.json scripts/sequencer_spice.py $(SEQUENCER_KIT)
	$(PYTHON) scripts/sequencer_spice.py $< --kit $(SEQUENCER_KIT) --top mobra_sequencer -o $@
