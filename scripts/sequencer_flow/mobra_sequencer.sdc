# CLOCK
set period 6.667 ;# the macro's fast-mode cycle, 150 MHz
set half_period [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

set pipeline_inputs [get_ports {park re0_in re1_in we_in}]

# DRIVERS AND LOADS
# The driving cell adds only the load's share of the flip-flop's delay, so the input delays carry its
# clock-to-Q.
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q $pipeline_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.0118 [all_outputs] ;# dfxtp_1 D pin (1.8 fF at most) and 10 fF of wire

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 0.6 $pipeline_inputs ;# dfxtp_1 clock to Q, slow corner
set_input_delay {*}$outside -min 0.15 $pipeline_inputs ;# dfxtp_1 clock to Q, fast corner

set_output_delay {*}$outside -max $half_period [get_ports {hold sleep}] ;# settled within the high phase
set_output_delay {*}$outside -min 0 [get_ports {hold sleep}] ;# no change before the rising edge

set_output_delay {*}$outside -max 0.3 [get_ports {re0 re1}] ;# read latches close at the rising edge
set_output_delay {*}$outside -min -0.1 [get_ports {re0 re1}] ;# they close one gate after the clk pin

set_output_delay {*}$outside -clock_fall -max 0.3 [get_ports we] ;# write latch captures at the falling edge
set_output_delay {*}$outside -clock_fall -min 0 [get_ports we] ;# it closes half a period before the next launch

set_output_delay {*}$outside -max $half_period [get_ports ready] ;# half a period left for the pipeline's own logic
set_output_delay {*}$outside -min -0.1 [get_ports ready] ;# dfxtp_1 hold at the pipeline's flip-flops

# RESET
# rst_n is asynchronous to clk. Its paths keep a one-period bound and lose the hold check.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]
