proc setting {name fallback} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $fallback}]
}

set pdk_root [setting PDK_ROOT /opt/pdk]
set source [setting SEQUENCER_SOURCE rtl/mobra_sequencer.sv]
set out_dir [setting SEQUENCER_DIR build/sequencer]
set liberty [setting SEQUENCER_LIBERTY $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]

# Power-gating and probe cells carry extra supplies or serve no logic purpose.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

# READ
yosys read_liberty -lib $liberty
yosys read_slang $source
yosys hierarchy -check -top mobra_sequencer

# GENERIC SYNTHESIS
yosys synth -top mobra_sequencer -flatten
yosys setundef -zero

# TECHNOLOGY MAPPING
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# An output tied straight to an input or to another output would leave no cell driving it.
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys rename -enumerate -pattern u% c:*
yosys rename -enumerate -pattern n% w:*

# CHECK AND WRITE
yosys check -assert -mapped -noinit
yosys tee -o $out_dir/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out_dir/mobra_sequencer.v
yosys write_json -selected $out_dir/mobra_sequencer.json
