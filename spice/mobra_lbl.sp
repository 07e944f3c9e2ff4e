.subckt mobra_lbl lbl pch_b robust sleep vdd vss

* PRECHARGE
Xpre lbl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 cuts the off current 1000x against minimum L; 1 um still restores 15 fF in 1 ns at ss

* KEEPER LEG A
Xkeep_a lbl keep_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: about 6 uA at ss against 60 uA of read stack

* KEEPER LEG B
Xkeep_b lbl keep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal to leg A, so robust mode doubles the hold current

* KEEPER CONTROL
* The line drives its own legs, so the line of the half that does not evaluate stays kept whatever the
* other half reads.
Xctl_a_p keep_a lbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: the least gate on the line
Xctl_a_n keep_a lbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; only turns the leg on after precharge
Xctl_b_p keep_b lbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ as leg A's control, so both legs let go together
Xctl_b_r keep_b robust vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ holds leg B's gate high in fast mode, so no node of the leg floats
Xctl_b_n keep_b lbl ctl_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum
Xctl_b_m ctl_b robust vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum, static

* SLEEP
Xsleep lbl sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only needs to discharge the line during park, and adds the least junction
.ends mobra_lbl
