.subckt mobra_latch d g g_b park q q_b vdd vss

* HOLD DELAY
* Long L adds hold margin against the launching flip-flop, at the cost of setup time that the low phase
* has to spare. The first stage is a NOR with park, so that inputs toggling while parked switch nothing
* inside the macro.
Xhd1_pd hd1_mid d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ series pair at twice the width of one device
Xhd1_pp d_1 park hd1_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as above
Xhd1_nd d_1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width at long L
Xhd1_np d_1 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the stage low while parked
Xhd2_p d_2 d_1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L, as the first stage
Xhd2_n d_2 d_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L, as the first stage

* INPUT CLOCKED INVERTER
Xin_pd in_p d_2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ stacked pair, twice minimum to match one minimum device
Xin_pg store g_b in_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as above
Xin_ng store g in_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum
Xin_nd in_n d_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum

* FORWARD INVERTER
Xq_p q store vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q drives four predecoder gates and wire
Xq_n q store vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ balanced with the hvt pull-up

* FEEDBACK CLOCKED INVERTER
Xfb_pd fb_p q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum, holds only
Xfb_pg store g fb_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum
Xfb_ng store g_b fb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum
Xfb_nd fb_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum

* COMPLEMENT OUTPUT
Xqb_p q_b q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as q, so both address rails load alike
Xqb_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as q
.ends mobra_latch
