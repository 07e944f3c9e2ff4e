.subckt mobra_wdrv d wph sleep wbl wblb vdd vss

* ENABLE AND DATA INVERTERS
Xwph_p wph_b wph vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, local enable complement
Xwph_n wph_b wph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdb_p d_b d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdb_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* TRUE BIT LINE
Xt_pe t_p wph_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ tristate, drives only while clk is low; 2 um swings 20 fF in about 0.3 ns at ss
Xt_pd wbl d_b t_p vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as above
Xt_nd wbl d_b t_n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ pulls the 1 side of the cell down through the access device
Xt_ne t_n wph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ as above

* COMPLEMENT BIT LINE
Xc_pe c_p wph_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as the true side
Xc_pd wblb d c_p vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as the true side
Xc_nd wblb d c_n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ as the true side
Xc_ne c_n wph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ as the true side

* PARK CLAMPS
* The drivers float the bit lines whenever clk is high, and while parked the lines would drift on
* leakage for tens of microseconds. Both lines are held low instead.
Xclamp_t wbl sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only holds the line against leakage
Xclamp_c wblb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the true line
.ends mobra_wdrv
