* A small hierarchy for the leakage split tests: a top with a latch (a block of the split) holding a gate,
* and a gate of its own.
.subckt tiny a y z vdd vss
Xgate a y vdd vss tiny_inv
Xlat y z vdd vss mobra_latch
.ends tiny

.subckt mobra_latch d q vdd vss
Xfwd d q vdd vss tiny_inv
Xpull q d vdd vss sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15 $ a device of the block itself
.ends mobra_latch

.subckt tiny_inv a y vdd vss wn=0.42
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends tiny_inv
