* LAUNCH FLOPS INTO THE SEQUENCER
Rsource_re0_in d_re0_in din_re0_in 200
Xlaunch_re0_in clk din_re0_in 0 0 vdd vdd re0_in sky130_fd_sc_hd__dfxtp_1
Rsource_re1_in d_re1_in din_re1_in 200
Xlaunch_re1_in clk din_re1_in 0 0 vdd vdd re1_in sky130_fd_sc_hd__dfxtp_1
Rsource_we_in d_we_in din_we_in 200
Xlaunch_we_in clk din_we_in 0 0 vdd vdd we_in sky130_fd_sc_hd__dfxtp_1
Rsource_park d_park din_park 200
Xlaunch_park clk din_park 0 0 vdd vdd park sky130_fd_sc_hd__dfxtp_1
Rsource_rst_n d_rst_n din_rst_n 200
Xlaunch_rst_n clk din_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__dfxtp_1

* SEQUENCER, SYNTHESISED TO KIT CELLS
.include ../../build/sequencer/mobra_sequencer.sp
Xsequencer clk rst_n park re0_in re1_in we_in hold sleep re0 re1 we ready vdd 0 mobra_sequencer
Cwire_hold hold 0 5f
Cwire_sleep sleep 0 5f
