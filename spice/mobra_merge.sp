.subckt mobra_merge lbl_hi lbl_lo evl en rst_b hit rd vdd vss

* MERGE NAND
Xnand_p_hi hit lbl_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at its minimum L trips early on a falling bit line; 1 um gives the set stack a sharp edge
Xnand_p_lo hit lbl_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
Xnand_n_hi hit lbl_hi nand_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.095 pd=1.88 ps=0.94 $ small pull-down keeps the trip point high; only resets the set stack at precharge
Xnand_n_lo nand_mid lbl_lo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.095 as=0.189 pd=0.94 ps=1.88 $ as above

* QUALIFIED SET
Xset_data qn hit set_1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ three-high stack still gives about 120 uA at ss against the 4 uA feedback pull-up
Xset_clock set_1 evl set_2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ evaluate clock: no set during precharge
Xset_enable set_2 en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ latched enable: rd holds through park and unread cycles

* RESET
Xreset qn rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ beats the long-L feedback pull-down by about 2x at ss

* LATCH
Xfwd_p q qn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives only the feedback gates
Xfwd_n q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xfb_p qn q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: the set stack must overpower it
Xfb_n qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: the reset device must overpower it

* OUTPUT DRIVER
Xout_p rd qn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a dfxtp_1 D pin and 10 fF of wire in about 0.3 ns at ss
Xout_n rd qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced with the hvt pull-up
.ends mobra_merge
