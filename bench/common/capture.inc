* CAPTURED READ DATA
.save v(clk) v(q0_0) v(q1_0) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7) v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15)
.save v(rd1_0) v(rd1_1) v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11) v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)

* In batch mode ngspice runs the analysis again after this block wherever the deck has measures,
* so the block ends with quit. A deck that needs more waveforms sets extra_data to a file name and
* extra_vectors to a list of vectors in a control block of its own ahead of this include, and this
* block saves and writes them.
.control
set wr_singlescale
set wr_vecnames
if $?extra_vectors
  save $extra_vectors
end
run
wrdata capture.txt v(clk) v(q0_0) v(q1_0) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7) v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15) v(rd1_0) v(rd1_1) v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11) v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)
if $?extra_vectors
  wrdata $extra_data $extra_vectors
end
rusage all
quit
.endc
