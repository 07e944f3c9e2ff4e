.subckt mobra_cell wwl wbl wblb rwl0 lbl0 rwl1 lbl1 vdd vss

* LATCH
Xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt at long L for parked leakage, still 4 uA at ss to restore a written 1
Xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
Xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, no read current flows through the latch
Xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* WRITE ACCESS
Xwa_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 30x the long-L pull-up at ss, so writes win easily
Xwa_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* READ STACK PORT 0
Xrw0 lbl0 rwl0 mid0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ word-line device at the bit line; 0.84 um sets the 0.45 ns bit-line budget at ss
Xrd0 mid0 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ data device, matched to the word-line device

* READ STACK PORT 1
Xrw1 lbl1 rwl1 mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ as port 0
Xrd1 mid1 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as port 0
.ends mobra_cell
