* SUPPLIES
* The macro has a source of its own, so that its current leaves out the test bench's flip-flops.
Vsupply vdd 0 {vdd}
Vmacro vdd_macro 0 {vdd}

* MACRO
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
.include ../../spice/mobra_top.sp
Xdut clk ra0_0 ra0_1 ra0_2 ra0_3 re0 ra1_0 ra1_1 ra1_2 ra1_3 re1 wa_0 wa_1 wa_2 wa_3 we wd_0 wd_1 wd_2 wd_3 wd_4 wd_5 wd_6 wd_7 wd_8 wd_9 wd_10 wd_11 wd_12 wd_13 wd_14 wd_15 robust hold sleep rd0_0 rd0_1 rd0_2 rd0_3 rd0_4 rd0_5 rd0_6 rd0_7 rd0_8 rd0_9 rd0_10 rd0_11 rd0_12 rd0_13 rd0_14 rd0_15 rd1_0 rd1_1 rd1_2 rd1_3 rd1_4 rd1_5 rd1_6 rd1_7 rd1_8 rd1_9 rd1_10 rd1_11 rd1_12 rd1_13 rd1_14 rd1_15 vdd_macro 0 mobra_top
