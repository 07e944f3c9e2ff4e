.subckt mobra_inv a y vdd vss wn=0.42 wp=0.42
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends mobra_inv

.subckt mobra_nand2 a b y vdd vss wn=0.42 wp=0.42
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends mobra_nand2

.subckt mobra_nand3 a b c y vdd vss wn=0.42 wp=0.42
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends mobra_nand3

.subckt mobra_nor2 a b y vdd vss wn=0.42 wp=0.84
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends mobra_nor2

.subckt mobra_nor3 a b c y vdd vss wn=0.42 wp=1.26
Xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
Xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp+0.3} ps={wp+0.3}
Xpc y c mid2 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends mobra_nor3
