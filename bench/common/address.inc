* LAUNCH FLOPS, ADDRESS AND DATA
Rsource_ra0_0 d_ra0_0 din_ra0_0 200
Xlaunch_ra0_0 clk din_ra0_0 0 0 vdd vdd ra0_0 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_1 d_ra0_1 din_ra0_1 200
Xlaunch_ra0_1 clk din_ra0_1 0 0 vdd vdd ra0_1 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_2 d_ra0_2 din_ra0_2 200
Xlaunch_ra0_2 clk din_ra0_2 0 0 vdd vdd ra0_2 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_3 d_ra0_3 din_ra0_3 200
Xlaunch_ra0_3 clk din_ra0_3 0 0 vdd vdd ra0_3 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_0 d_ra1_0 din_ra1_0 200
Xlaunch_ra1_0 clk din_ra1_0 0 0 vdd vdd ra1_0 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_1 d_ra1_1 din_ra1_1 200
Xlaunch_ra1_1 clk din_ra1_1 0 0 vdd vdd ra1_1 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_2 d_ra1_2 din_ra1_2 200
Xlaunch_ra1_2 clk din_ra1_2 0 0 vdd vdd ra1_2 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_3 d_ra1_3 din_ra1_3 200
Xlaunch_ra1_3 clk din_ra1_3 0 0 vdd vdd ra1_3 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_0 d_wa_0 din_wa_0 200
Xlaunch_wa_0 clk din_wa_0 0 0 vdd vdd wa_0 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_1 d_wa_1 din_wa_1 200
Xlaunch_wa_1 clk din_wa_1 0 0 vdd vdd wa_1 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_2 d_wa_2 din_wa_2 200
Xlaunch_wa_2 clk din_wa_2 0 0 vdd vdd wa_2 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_3 d_wa_3 din_wa_3 200
Xlaunch_wa_3 clk din_wa_3 0 0 vdd vdd wa_3 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_0 d_wd_0 din_wd_0 200
Xlaunch_wd_0 clk din_wd_0 0 0 vdd vdd wd_0 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_1 d_wd_1 din_wd_1 200
Xlaunch_wd_1 clk din_wd_1 0 0 vdd vdd wd_1 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_2 d_wd_2 din_wd_2 200
Xlaunch_wd_2 clk din_wd_2 0 0 vdd vdd wd_2 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_3 d_wd_3 din_wd_3 200
Xlaunch_wd_3 clk din_wd_3 0 0 vdd vdd wd_3 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_4 d_wd_4 din_wd_4 200
Xlaunch_wd_4 clk din_wd_4 0 0 vdd vdd wd_4 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_5 d_wd_5 din_wd_5 200
Xlaunch_wd_5 clk din_wd_5 0 0 vdd vdd wd_5 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_6 d_wd_6 din_wd_6 200
Xlaunch_wd_6 clk din_wd_6 0 0 vdd vdd wd_6 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_7 d_wd_7 din_wd_7 200
Xlaunch_wd_7 clk din_wd_7 0 0 vdd vdd wd_7 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_8 d_wd_8 din_wd_8 200
Xlaunch_wd_8 clk din_wd_8 0 0 vdd vdd wd_8 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_9 d_wd_9 din_wd_9 200
Xlaunch_wd_9 clk din_wd_9 0 0 vdd vdd wd_9 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_10 d_wd_10 din_wd_10 200
Xlaunch_wd_10 clk din_wd_10 0 0 vdd vdd wd_10 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_11 d_wd_11 din_wd_11 200
Xlaunch_wd_11 clk din_wd_11 0 0 vdd vdd wd_11 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_12 d_wd_12 din_wd_12 200
Xlaunch_wd_12 clk din_wd_12 0 0 vdd vdd wd_12 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_13 d_wd_13 din_wd_13 200
Xlaunch_wd_13 clk din_wd_13 0 0 vdd vdd wd_13 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_14 d_wd_14 din_wd_14 200
Xlaunch_wd_14 clk din_wd_14 0 0 vdd vdd wd_14 sky130_fd_sc_hd__dfxtp_1
Rsource_wd_15 d_wd_15 din_wd_15 200
Xlaunch_wd_15 clk din_wd_15 0 0 vdd vdd wd_15 sky130_fd_sc_hd__dfxtp_1
Rsource_robust d_robust din_robust 200
Xlaunch_robust clk din_robust 0 0 vdd vdd robust sky130_fd_sc_hd__dfxtp_1
