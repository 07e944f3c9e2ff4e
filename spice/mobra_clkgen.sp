.include mobra_gates.sp

.subckt mobra_clkgen clk hold sleep robust en0_l en1_l evl evm pch_b wph rlat rlat_b wlat wlat_b park rst0_b rst1_b en0 en1 sleep_buf robust_buf vdd vss

* HOLD GATING
Xgate clk hold clk_low vdd vss mobra_nor2 wn=1.0 wp=4.0 $ first stage, so the pipeline's clock and the macro's differ by one gate; wide series PMOS for a sharp fall of the low phase
Xck clk_low ck vdd vss mobra_inv wn=1.0 wp=2.0 $ internal clock, feeds the evaluate buffers and the delay line

* EVALUATE CLOCK TO THE READ WORD-LINE GATES
* Four stages where two would drive the load, so that the word lines rise only after precharge is off.
Xevl_1 ck evl_1 vdd vss mobra_inv wn=0.65 wp=1.3 $ taper of about 4
Xevl_2 evl_1 evl_2 vdd vss mobra_inv wn=1.0 wp=2.0 $ taper
Xevl_3 evl_2 evl_b vdd vss mobra_inv wn=1.5 wp=3.0 $ taper of about 4
Xevl_4 evl_b evl vdd vss mobra_inv wn=6.0 wp=12.0 $ 32 final NAND3 inputs and 60 fF of wire

* EVALUATE CLOCK TO THE OUTPUT-LATCH SETS
Xevm_1 ck evm_b vdd vss mobra_inv wn=1.0 wp=2.0 $ taper of about 4
Xevm_2 evm_b evm vdd vss mobra_inv wn=3.0 wp=6.0 $ 32 set-stack gates and 60 fF of wire

* DELAY LINE
Xdelay_1 ck delay1 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum; the line sets how long after the word lines fall precharge starts and the read latches open
Xdelay_2 delay1 delay2 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_3 delay2 delay3 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_4 delay3 delay4 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_5 delay4 delay5 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_6 delay5 delay6 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_7 delay6 delay7 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_8 delay7 delay8 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_9 delay8 delay9 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum
Xdelay_10 delay9 delay10 vdd vss mobra_inv wn=0.42 wp=0.42 $ minimum

* PRECHARGE
Xpch_nand clk_low delay9 pch_on_b vdd vss mobra_nand2 wn=3.0 wp=3.0 $ turns precharge off straight from the gated clock, on only once the delayed clock is low
Xpch_1 pch_on_b pch_on vdd vss mobra_inv wn=4.0 wp=8.0 $ taper of about 4 into the final stage
Xpch_2 pch_on pch_b vdd vss mobra_inv wn=10.0 wp=30.0 $ 64 precharge gates at L 0.5 and 60 fF of wire; wide PMOS because its rise must lead the word lines

* READ LATCH CLOCK
* The read latches close one gate after the clk pin, ahead of everything else, because the pipeline's
* flip-flops launch the next address on the same edge.
Xrlat_nor clk hold delay10 rlat vdd vss mobra_nor3 wn=1.5 wp=3.0 $ wide NMOS for the closing edge; the slow three-high PMOS only opens the latches
Xrlat_inv rlat rlat_b vdd vss mobra_inv wn=1.5 wp=3.0 $ ten latch gates

* WRITE LATCH CLOCK
Xhold_inv hold hold_b vdd vss mobra_inv wn=0.42 wp=0.84 $ static while parked
Xpark_inv hold_b park vdd vss mobra_inv wn=1.0 wp=2.0 $ 31 latch input gates and 40 fF of wire
Xwlat_nand ck delay6 hold_b wlat_b vdd vss mobra_nand3 wn=2.0 wp=1.5 $ opens after the write word lines fall, stays shut while hold is high
Xwlat_inv wlat_b wlat vdd vss mobra_inv wn=1.5 wp=3.0 $ 21 latch gates

* WRITE PHASE
Xwph_1 clk_low wph_n vdd vss mobra_inv wn=1.0 wp=2.0 $ taper of about 4
Xwph_2 wph_n wph vdd vss mobra_inv wn=4.0 wp=8.0 $ 16 NAND3 inputs, 16 write drivers and 60 fF of wire

* OUTPUT-LATCH RESET PULSES
Xrst0_nand ck delay7 en0_l rst0_n vdd vss mobra_nand3 wn=1.5 wp=1.0 $ low for seven line delays after an enabled rising edge, ending before the earliest set
Xrst0_1 rst0_n rst0 vdd vss mobra_inv wn=1.0 wp=2.0 $ taper
Xrst0_2 rst0 rst0_b vdd vss mobra_inv wn=3.0 wp=8.0 $ 16 reset PMOS gates and 40 fF of wire; strong, so that the pulse keeps its depth at ff
Xrst1_nand ck delay7 en1_l rst1_n vdd vss mobra_nand3 wn=1.5 wp=1.0 $ as port 0
Xrst1_1 rst1_n rst1 vdd vss mobra_inv wn=1.0 wp=2.0 $ as port 0
Xrst1_2 rst1 rst1_b vdd vss mobra_inv wn=3.0 wp=8.0 $ as port 0

* ENABLES TO THE OUTPUT LATCHES
Xen0_1 en0_l en0_n vdd vss mobra_inv wn=0.42 wp=0.84 $ light load on the latch output
Xen0_2 en0_n en0 vdd vss mobra_inv wn=1.5 wp=3.0 $ 16 set-stack gates and 40 fF of wire
Xen1_1 en1_l en1_n vdd vss mobra_inv wn=0.42 wp=0.84 $ as port 0
Xen1_2 en1_n en1 vdd vss mobra_inv wn=1.5 wp=3.0 $ as port 0

* SLEEP AND KEEPER STRENGTH
Xsleep_1 sleep sleep_n vdd vss mobra_inv wn=0.42 wp=0.84 $ light load on the pin
Xsleep_2 sleep_n sleep_buf vdd vss mobra_inv wn=1.5 wp=3.0 $ 64 sleep and 32 clamp gates and 60 fF of wire
Xrobust_1 robust robust_m vdd vss mobra_inv wn=0.42 wp=0.84 $ light load on the pin
Xrobust_2 robust_m robust_buf vdd vss mobra_inv wn=1.5 wp=3.0 $ 64 keeper-control NAND inputs and 60 fF of wire
.ends mobra_clkgen
