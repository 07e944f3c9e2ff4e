.include mobra_gates.sp

.subckt mobra_decoder a0 a0_b a1 a1_b a2 a2_b a3 a3_b en phase wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* LOW PAIR PREDECODE, ENABLE FOLDED IN
Xlow_nand0 a1_b a0_b en low_b0 vdd vss mobra_nand3 wn=0.84 wp=0.42 $ off the access path: the address settles while clk is low
Xlow_inv0 low_b0 low0 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xlow_nand1 a1_b a0 en low_b1 vdd vss mobra_nand3 wn=0.84 wp=0.42 $ off the access path: the address settles while clk is low
Xlow_inv1 low_b1 low1 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xlow_nand2 a1 a0_b en low_b2 vdd vss mobra_nand3 wn=0.84 wp=0.42 $ off the access path: the address settles while clk is low
Xlow_inv2 low_b2 low2 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xlow_nand3 a1 a0 en low_b3 vdd vss mobra_nand3 wn=0.84 wp=0.42 $ off the access path: the address settles while clk is low
Xlow_inv3 low_b3 low3 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire

* HIGH PAIR PREDECODE
Xhigh_nand0 a3_b a2_b high_b0 vdd vss mobra_nand2 wn=0.65 wp=0.42 $ off the access path
Xhigh_inv0 high_b0 high0 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xhigh_nand1 a3_b a2 high_b1 vdd vss mobra_nand2 wn=0.65 wp=0.42 $ off the access path
Xhigh_inv1 high_b1 high1 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xhigh_nand2 a3 a2_b high_b2 vdd vss mobra_nand2 wn=0.65 wp=0.42 $ off the access path
Xhigh_inv2 high_b2 high2 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire
Xhigh_nand3 a3 a2 high_b3 vdd vss mobra_nand2 wn=0.65 wp=0.42 $ off the access path
Xhigh_inv3 high_b3 high3 vdd vss mobra_inv wn=0.65 wp=1.0 $ four final gates and wire

* FINAL NAND3 AND WORD-LINE DRIVERS
Xword_nand0 phase high0 low0 word_b0 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ phase input at the output end of the stack, since it arrives last
Xword_drv0 word_b0 wl0 vdd vss mobra_inv wn=1.0 wp=3.0 $ hvt 3 um raises 16 read devices and 16 fF of wire in about 0.15 ns at ss; the NMOS holds the line low in park
Xword_nand1 phase high0 low1 word_b1 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv1 word_b1 wl1 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand2 phase high0 low2 word_b2 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv2 word_b2 wl2 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand3 phase high0 low3 word_b3 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv3 word_b3 wl3 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand4 phase high1 low0 word_b4 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv4 word_b4 wl4 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand5 phase high1 low1 word_b5 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv5 word_b5 wl5 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand6 phase high1 low2 word_b6 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv6 word_b6 wl6 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand7 phase high1 low3 word_b7 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv7 word_b7 wl7 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand8 phase high2 low0 word_b8 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv8 word_b8 wl8 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand9 phase high2 low1 word_b9 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv9 word_b9 wl9 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand10 phase high2 low2 word_b10 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv10 word_b10 wl10 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand11 phase high2 low3 word_b11 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv11 word_b11 wl11 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand12 phase high3 low0 word_b12 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv12 word_b12 wl12 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand13 phase high3 low1 word_b13 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv13 word_b13 wl13 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand14 phase high3 low2 word_b14 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv14 word_b14 wl14 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
Xword_nand15 phase high3 low3 word_b15 vdd vss mobra_nand3 wn=1.26 wp=0.84 $ as entry 0
Xword_drv15 word_b15 wl15 vdd vss mobra_inv wn=1.0 wp=3.0 $ as entry 0
.ends mobra_decoder
