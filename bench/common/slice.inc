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

* CAPTURE FLOPS
Xcapture0_0 clk rd0_0 0 0 vdd vdd q0_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_0 rd0_0 0 10f
Xcapture1_0 clk rd1_0 0 0 vdd vdd q1_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_0 rd1_0 0 10f
