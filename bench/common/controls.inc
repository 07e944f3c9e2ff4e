* LAUNCH FLOPS, ENABLES AND PARK CONTROLS
Rsource_re0 d_re0 din_re0 200
Xlaunch_re0 clk din_re0 0 0 vdd vdd re0 sky130_fd_sc_hd__dfxtp_1
Rsource_re1 d_re1 din_re1 200
Xlaunch_re1 clk din_re1 0 0 vdd vdd re1 sky130_fd_sc_hd__dfxtp_1
Rsource_we d_we din_we 200
Xlaunch_we clk din_we 0 0 vdd vdd we sky130_fd_sc_hd__dfxtp_1
Rsource_hold d_hold din_hold 200
Xlaunch_hold clk din_hold 0 0 vdd vdd hold sky130_fd_sc_hd__dfxtp_1
Rsource_sleep d_sleep din_sleep 200
Xlaunch_sleep clk din_sleep 0 0 vdd vdd sleep sky130_fd_sc_hd__dfxtp_1
