* CAPTURED READ DATA
.save v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7) v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12) v(q0_13) v(q0_14) v(q0_15)
.save v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q1_8) v(q1_9) v(q1_10) v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15)

* In batch mode ngspice runs the analysis again after this block wherever the deck has measures,
* so the block ends with quit.
.control
set wr_singlescale
set wr_vecnames
run
wrdata capture.txt v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7) v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12) v(q0_13) v(q0_14) v(q0_15) v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q1_8) v(q1_9) v(q1_10) v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15)
quit
.endc
