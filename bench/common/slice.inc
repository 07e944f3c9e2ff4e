* SUPPLIES
Vsupply vdd 0 {vdd}
Vmacro vdd_macro 0 {vdd}

* CRITICAL SLICE
.include ../../spice/mobra_gates.sp
.include ../../spice/mobra_cell.sp
.include ../../spice/mobra_lbl.sp
.include ../../spice/mobra_column.sp
.include ../../spice/mobra_merge.sp
.include ../../spice/mobra_wdrv.sp
.include ../../spice/mobra_bitslice.sp
.include ../../spice/mobra_latch.sp
.include ../../spice/mobra_decoder.sp
.include ../../spice/mobra_clkgen.sp
.include slice_rig.inc
Xdut clk ra0_0 ra0_1 ra0_2 ra0_3 re0 ra1_0 ra1_1 ra1_2 ra1_3 re1 wa_0 wa_1 wa_2 wa_3 we wd_0 robust hold sleep rd0_0 rd1_0 vdd_macro 0 mobra_slice_rig

* LAUNCH FLOPS
Rsource_ra0_0 d_ra0_0 din_ra0_0 200
Xlaunch_ra0_0 clk din_ra0_0 0 0 vdd vdd ra0_0 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_1 d_ra0_1 din_ra0_1 200
Xlaunch_ra0_1 clk din_ra0_1 0 0 vdd vdd ra0_1 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_2 d_ra0_2 din_ra0_2 200
Xlaunch_ra0_2 clk din_ra0_2 0 0 vdd vdd ra0_2 sky130_fd_sc_hd__dfxtp_1
Rsource_ra0_3 d_ra0_3 din_ra0_3 200
Xlaunch_ra0_3 clk din_ra0_3 0 0 vdd vdd ra0_3 sky130_fd_sc_hd__dfxtp_1
Rsource_re0 d_re0 din_re0 200
Xlaunch_re0 clk din_re0 0 0 vdd vdd re0 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_0 d_ra1_0 din_ra1_0 200
Xlaunch_ra1_0 clk din_ra1_0 0 0 vdd vdd ra1_0 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_1 d_ra1_1 din_ra1_1 200
Xlaunch_ra1_1 clk din_ra1_1 0 0 vdd vdd ra1_1 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_2 d_ra1_2 din_ra1_2 200
Xlaunch_ra1_2 clk din_ra1_2 0 0 vdd vdd ra1_2 sky130_fd_sc_hd__dfxtp_1
Rsource_ra1_3 d_ra1_3 din_ra1_3 200
Xlaunch_ra1_3 clk din_ra1_3 0 0 vdd vdd ra1_3 sky130_fd_sc_hd__dfxtp_1
Rsource_re1 d_re1 din_re1 200
Xlaunch_re1 clk din_re1 0 0 vdd vdd re1 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_0 d_wa_0 din_wa_0 200
Xlaunch_wa_0 clk din_wa_0 0 0 vdd vdd wa_0 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_1 d_wa_1 din_wa_1 200
Xlaunch_wa_1 clk din_wa_1 0 0 vdd vdd wa_1 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_2 d_wa_2 din_wa_2 200
Xlaunch_wa_2 clk din_wa_2 0 0 vdd vdd wa_2 sky130_fd_sc_hd__dfxtp_1
Rsource_wa_3 d_wa_3 din_wa_3 200
Xlaunch_wa_3 clk din_wa_3 0 0 vdd vdd wa_3 sky130_fd_sc_hd__dfxtp_1
Rsource_we d_we din_we 200
Xlaunch_we clk din_we 0 0 vdd vdd we sky130_fd_sc_hd__dfxtp_1
Rsource_wd_0 d_wd_0 din_wd_0 200
Xlaunch_wd_0 clk din_wd_0 0 0 vdd vdd wd_0 sky130_fd_sc_hd__dfxtp_1
Rsource_robust d_robust din_robust 200
Xlaunch_robust clk din_robust 0 0 vdd vdd robust sky130_fd_sc_hd__dfxtp_1
Rsource_hold d_hold din_hold 200
Xlaunch_hold clk din_hold 0 0 vdd vdd hold sky130_fd_sc_hd__dfxtp_1
Rsource_sleep d_sleep din_sleep 200
Xlaunch_sleep clk din_sleep 0 0 vdd vdd sleep sky130_fd_sc_hd__dfxtp_1

* CAPTURE FLOPS
Xcapture0_0 clk rd0_0 0 0 vdd vdd q0_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_0 rd0_0 0 10f
Xcapture1_0 clk rd1_0 0 0 vdd vdd q1_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_0 rd1_0 0 10f
