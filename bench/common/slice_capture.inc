* CAPTURED READ DATA OF THE CRITICAL SLICE
.save v(clk) v(q0_0) v(q1_0)

* In batch mode ngspice runs the analysis again after this block wherever the deck has measures,
* so the block ends with quit.
.control
set wr_singlescale
set wr_vecnames
run
wrdata capture.txt v(clk) v(q0_0) v(q1_0)
rusage all
quit
.endc
