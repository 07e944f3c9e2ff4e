* CAPTURE FLOPS OF BIT 0
* Bit 0 of each port is the critical slice's bit, so its capture is a real dfxtp_1.
Xcapture0_0 clk rd0_0 0 0 vdd vdd q0_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd0_0 rd0_0 0 10f
Xcapture1_0 clk rd1_0 0 0 vdd vdd q1_0 sky130_fd_sc_hd__dfxtp_1
Cwire_rd1_0 rd1_0 0 10f

* LOADS OF THE OTHER RD PINS
* The A pin of buf_2 is 1.73 fF against 1.68 fF for a dfxtp_1 D pin (tt Liberty). These pins are read
* at the capture edge.
Xload0_1 rd0_1 0 0 vdd vdd open0_1 sky130_fd_sc_hd__buf_2
Cwire_rd0_1 rd0_1 0 10f
Xload0_2 rd0_2 0 0 vdd vdd open0_2 sky130_fd_sc_hd__buf_2
Cwire_rd0_2 rd0_2 0 10f
Xload0_3 rd0_3 0 0 vdd vdd open0_3 sky130_fd_sc_hd__buf_2
Cwire_rd0_3 rd0_3 0 10f
Xload0_4 rd0_4 0 0 vdd vdd open0_4 sky130_fd_sc_hd__buf_2
Cwire_rd0_4 rd0_4 0 10f
Xload0_5 rd0_5 0 0 vdd vdd open0_5 sky130_fd_sc_hd__buf_2
Cwire_rd0_5 rd0_5 0 10f
Xload0_6 rd0_6 0 0 vdd vdd open0_6 sky130_fd_sc_hd__buf_2
Cwire_rd0_6 rd0_6 0 10f
Xload0_7 rd0_7 0 0 vdd vdd open0_7 sky130_fd_sc_hd__buf_2
Cwire_rd0_7 rd0_7 0 10f
Xload0_8 rd0_8 0 0 vdd vdd open0_8 sky130_fd_sc_hd__buf_2
Cwire_rd0_8 rd0_8 0 10f
Xload0_9 rd0_9 0 0 vdd vdd open0_9 sky130_fd_sc_hd__buf_2
Cwire_rd0_9 rd0_9 0 10f
Xload0_10 rd0_10 0 0 vdd vdd open0_10 sky130_fd_sc_hd__buf_2
Cwire_rd0_10 rd0_10 0 10f
Xload0_11 rd0_11 0 0 vdd vdd open0_11 sky130_fd_sc_hd__buf_2
Cwire_rd0_11 rd0_11 0 10f
Xload0_12 rd0_12 0 0 vdd vdd open0_12 sky130_fd_sc_hd__buf_2
Cwire_rd0_12 rd0_12 0 10f
Xload0_13 rd0_13 0 0 vdd vdd open0_13 sky130_fd_sc_hd__buf_2
Cwire_rd0_13 rd0_13 0 10f
Xload0_14 rd0_14 0 0 vdd vdd open0_14 sky130_fd_sc_hd__buf_2
Cwire_rd0_14 rd0_14 0 10f
Xload0_15 rd0_15 0 0 vdd vdd open0_15 sky130_fd_sc_hd__buf_2
Cwire_rd0_15 rd0_15 0 10f
Xload1_1 rd1_1 0 0 vdd vdd open1_1 sky130_fd_sc_hd__buf_2
Cwire_rd1_1 rd1_1 0 10f
Xload1_2 rd1_2 0 0 vdd vdd open1_2 sky130_fd_sc_hd__buf_2
Cwire_rd1_2 rd1_2 0 10f
Xload1_3 rd1_3 0 0 vdd vdd open1_3 sky130_fd_sc_hd__buf_2
Cwire_rd1_3 rd1_3 0 10f
Xload1_4 rd1_4 0 0 vdd vdd open1_4 sky130_fd_sc_hd__buf_2
Cwire_rd1_4 rd1_4 0 10f
Xload1_5 rd1_5 0 0 vdd vdd open1_5 sky130_fd_sc_hd__buf_2
Cwire_rd1_5 rd1_5 0 10f
Xload1_6 rd1_6 0 0 vdd vdd open1_6 sky130_fd_sc_hd__buf_2
Cwire_rd1_6 rd1_6 0 10f
Xload1_7 rd1_7 0 0 vdd vdd open1_7 sky130_fd_sc_hd__buf_2
Cwire_rd1_7 rd1_7 0 10f
Xload1_8 rd1_8 0 0 vdd vdd open1_8 sky130_fd_sc_hd__buf_2
Cwire_rd1_8 rd1_8 0 10f
Xload1_9 rd1_9 0 0 vdd vdd open1_9 sky130_fd_sc_hd__buf_2
Cwire_rd1_9 rd1_9 0 10f
Xload1_10 rd1_10 0 0 vdd vdd open1_10 sky130_fd_sc_hd__buf_2
Cwire_rd1_10 rd1_10 0 10f
Xload1_11 rd1_11 0 0 vdd vdd open1_11 sky130_fd_sc_hd__buf_2
Cwire_rd1_11 rd1_11 0 10f
Xload1_12 rd1_12 0 0 vdd vdd open1_12 sky130_fd_sc_hd__buf_2
Cwire_rd1_12 rd1_12 0 10f
Xload1_13 rd1_13 0 0 vdd vdd open1_13 sky130_fd_sc_hd__buf_2
Cwire_rd1_13 rd1_13 0 10f
Xload1_14 rd1_14 0 0 vdd vdd open1_14 sky130_fd_sc_hd__buf_2
Cwire_rd1_14 rd1_14 0 10f
Xload1_15 rd1_15 0 0 vdd vdd open1_15 sky130_fd_sc_hd__buf_2
Cwire_rd1_15 rd1_15 0 10f
