* CAPTURE FLOPS
Xcapture0_0 clk rd0_0 0 0 vdd vdd q0_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_0 rd0_0 0 10f
Xcapture0_1 clk rd0_1 0 0 vdd vdd q0_1 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_1 rd0_1 0 10f
Xcapture0_2 clk rd0_2 0 0 vdd vdd q0_2 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_2 rd0_2 0 10f
Xcapture0_3 clk rd0_3 0 0 vdd vdd q0_3 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_3 rd0_3 0 10f
Xcapture0_4 clk rd0_4 0 0 vdd vdd q0_4 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_4 rd0_4 0 10f
Xcapture0_5 clk rd0_5 0 0 vdd vdd q0_5 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_5 rd0_5 0 10f
Xcapture0_6 clk rd0_6 0 0 vdd vdd q0_6 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_6 rd0_6 0 10f
Xcapture0_7 clk rd0_7 0 0 vdd vdd q0_7 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_7 rd0_7 0 10f
Xcapture0_8 clk rd0_8 0 0 vdd vdd q0_8 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_8 rd0_8 0 10f
Xcapture0_9 clk rd0_9 0 0 vdd vdd q0_9 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_9 rd0_9 0 10f
Xcapture0_10 clk rd0_10 0 0 vdd vdd q0_10 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_10 rd0_10 0 10f
Xcapture0_11 clk rd0_11 0 0 vdd vdd q0_11 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_11 rd0_11 0 10f
Xcapture0_12 clk rd0_12 0 0 vdd vdd q0_12 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_12 rd0_12 0 10f
Xcapture0_13 clk rd0_13 0 0 vdd vdd q0_13 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_13 rd0_13 0 10f
Xcapture0_14 clk rd0_14 0 0 vdd vdd q0_14 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_14 rd0_14 0 10f
Xcapture0_15 clk rd0_15 0 0 vdd vdd q0_15 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_15 rd0_15 0 10f
Xcapture1_0 clk rd1_0 0 0 vdd vdd q1_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_0 rd1_0 0 10f
Xcapture1_1 clk rd1_1 0 0 vdd vdd q1_1 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_1 rd1_1 0 10f
Xcapture1_2 clk rd1_2 0 0 vdd vdd q1_2 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_2 rd1_2 0 10f
Xcapture1_3 clk rd1_3 0 0 vdd vdd q1_3 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_3 rd1_3 0 10f
Xcapture1_4 clk rd1_4 0 0 vdd vdd q1_4 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_4 rd1_4 0 10f
Xcapture1_5 clk rd1_5 0 0 vdd vdd q1_5 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_5 rd1_5 0 10f
Xcapture1_6 clk rd1_6 0 0 vdd vdd q1_6 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_6 rd1_6 0 10f
Xcapture1_7 clk rd1_7 0 0 vdd vdd q1_7 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_7 rd1_7 0 10f
Xcapture1_8 clk rd1_8 0 0 vdd vdd q1_8 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_8 rd1_8 0 10f
Xcapture1_9 clk rd1_9 0 0 vdd vdd q1_9 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_9 rd1_9 0 10f
Xcapture1_10 clk rd1_10 0 0 vdd vdd q1_10 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_10 rd1_10 0 10f
Xcapture1_11 clk rd1_11 0 0 vdd vdd q1_11 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_11 rd1_11 0 10f
Xcapture1_12 clk rd1_12 0 0 vdd vdd q1_12 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_12 rd1_12 0 10f
Xcapture1_13 clk rd1_13 0 0 vdd vdd q1_13 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_13 rd1_13 0 10f
Xcapture1_14 clk rd1_14 0 0 vdd vdd q1_14 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_14 rd1_14 0 10f
Xcapture1_15 clk rd1_15 0 0 vdd vdd q1_15 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_15 rd1_15 0 10f
