.subckt mobra_lbl lbl pch_b keep robust_n sleep vdd vss

* PRECHARGE
Xpre lbl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 cuts the off current 1000x against minimum L; 1 um still restores 15 fF in 1 ns at ss

* KEEPER LEG A
Xkeep_a lbl keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: about 6 uA at ss against 60 uA of read stack

* KEEPER LEG B
Xkeep_b lbl keep leg_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ equal to leg A, so robust mode doubles the hold current
Xrobust leg_b robust_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.061 as=0.244 pd=0.71 ps=2.26 $ switch, twice the leg width so that it adds little resistance

* SLEEP
Xsleep lbl sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only needs to discharge the line during park, and adds the least junction
.ends mobra_lbl
