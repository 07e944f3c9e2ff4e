* RUN AND ITS TOTALS
* In batch mode ngspice runs the analysis again after this block wherever the deck has measures,
* so the block ends with quit.
.control
run
rusage all
quit
.endc
