* CRITICAL SLICE OF THE MACRO
* Bit 0 of the macro with every latch, decoder and clock buffer, used where mismatch samples or long
* evaluate phases make the whole macro too slow. The other fifteen slices are replaced by their gate
* loads, estimated at 1.5 fF/um of gate width at L 0.15, 4.4 fF/um at L 0.5 and 8.5 fF/um at L 1.0.
.subckt mobra_slice_rig clk ra0_0 ra0_1 ra0_2 ra0_3 re0 ra1_0 ra1_1 ra1_2 ra1_3 re1 wa_0 wa_1 wa_2 wa_3 we wd_0 robust hold sleep rd0_0 rd1_0 vdd vss

* INPUT LATCHES
Xlat_ra0_0 ra0_0 rlat rlat_b park ra0_q0 ra0_b0 vdd vss mobra_latch
Xlat_ra0_1 ra0_1 rlat rlat_b park ra0_q1 ra0_b1 vdd vss mobra_latch
Xlat_ra0_2 ra0_2 rlat rlat_b park ra0_q2 ra0_b2 vdd vss mobra_latch
Xlat_ra0_3 ra0_3 rlat rlat_b park ra0_q3 ra0_b3 vdd vss mobra_latch
Xlat_re0 re0 rlat rlat_b park re0_l re0_lb vdd vss mobra_latch
Xlat_ra1_0 ra1_0 rlat rlat_b park ra1_q0 ra1_b0 vdd vss mobra_latch
Xlat_ra1_1 ra1_1 rlat rlat_b park ra1_q1 ra1_b1 vdd vss mobra_latch
Xlat_ra1_2 ra1_2 rlat rlat_b park ra1_q2 ra1_b2 vdd vss mobra_latch
Xlat_ra1_3 ra1_3 rlat rlat_b park ra1_q3 ra1_b3 vdd vss mobra_latch
Xlat_re1 re1 rlat rlat_b park re1_l re1_lb vdd vss mobra_latch
Xlat_wa0 wa_0 wlat wlat_b park wa_q0 wa_b0 vdd vss mobra_latch
Xlat_wa1 wa_1 wlat wlat_b park wa_q1 wa_b1 vdd vss mobra_latch
Xlat_wa2 wa_2 wlat wlat_b park wa_q2 wa_b2 vdd vss mobra_latch
Xlat_wa3 wa_3 wlat wlat_b park wa_q3 wa_b3 vdd vss mobra_latch
Xlat_we we wlat wlat_b park we_l we_lb vdd vss mobra_latch
Xlat_wd0 wd_0 wlat wlat_b park wd_l0 wd_lb0 vdd vss mobra_latch

* CLOCKS AND DECODERS
Xclkgen clk hold sleep robust re0_l re1_l evl evm pch_b wph rlat rlat_b wlat wlat_b park rst0_b rst1_b en0 en1 sleep_buf robust_buf vdd vss mobra_clkgen
Xdec_read0 ra0_q0 ra0_b0 ra0_q1 ra0_b1 ra0_q2 ra0_b2 ra0_q3 ra0_b3 re0_l evl rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 vdd vss mobra_decoder
Xdec_read1 ra1_q0 ra1_b0 ra1_q1 ra1_b1 ra1_q2 ra1_b2 ra1_q3 ra1_b3 re1_l evl rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 vdd vss mobra_decoder
Xdec_write wa_q0 wa_b0 wa_q1 wa_b1 wa_q2 wa_b2 wa_q3 wa_b3 we_l wph wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss mobra_decoder

* SLICE 0
Xslice wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l0 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_0 rd1_0 vdd vss mobra_bitslice

* WIRE AND THE GATES OF FIFTEEN SLICES
* The word-line loads are what fifteen extracted columns take: 1.36 fF a slice on a read word line
* (both ports reading a 1) and 1.87 fF on a write word line (a cell flipping), from the charge that one
* column drew as its lines rose at ss and -40 C. The entries mirrored in pairs carry 0.10 fF more wire
* on a port-1 read word line and 0.37 fF more on a write word line than the entries of that
* measurement, so those lines take 1.46 and 2.24 fF a slice. The earlier 35 fF, estimated before the
* column was drawn, made the slice read 6% slower than the whole macro.
Cload_rwl0_0 rwl0_0 vss 20f
Cload_rwl0_1 rwl0_1 vss 20f
Cload_rwl0_2 rwl0_2 vss 20f
Cload_rwl0_3 rwl0_3 vss 20f
Cload_rwl0_4 rwl0_4 vss 20f
Cload_rwl0_5 rwl0_5 vss 20f
Cload_rwl0_6 rwl0_6 vss 20f
Cload_rwl0_7 rwl0_7 vss 20f
Cload_rwl0_8 rwl0_8 vss 20f
Cload_rwl0_9 rwl0_9 vss 20f
Cload_rwl0_10 rwl0_10 vss 20f
Cload_rwl0_11 rwl0_11 vss 20f
Cload_rwl0_12 rwl0_12 vss 20f
Cload_rwl0_13 rwl0_13 vss 20f
Cload_rwl0_14 rwl0_14 vss 20f
Cload_rwl0_15 rwl0_15 vss 20f
Cload_rwl1_0 rwl1_0 vss 22f
Cload_rwl1_1 rwl1_1 vss 22f
Cload_rwl1_2 rwl1_2 vss 22f
Cload_rwl1_3 rwl1_3 vss 22f
Cload_rwl1_4 rwl1_4 vss 22f
Cload_rwl1_5 rwl1_5 vss 22f
Cload_rwl1_6 rwl1_6 vss 22f
Cload_rwl1_7 rwl1_7 vss 22f
Cload_rwl1_8 rwl1_8 vss 22f
Cload_rwl1_9 rwl1_9 vss 22f
Cload_rwl1_10 rwl1_10 vss 22f
Cload_rwl1_11 rwl1_11 vss 22f
Cload_rwl1_12 rwl1_12 vss 22f
Cload_rwl1_13 rwl1_13 vss 22f
Cload_rwl1_14 rwl1_14 vss 22f
Cload_rwl1_15 rwl1_15 vss 22f
Cload_wwl0 wwl0 vss 34f
Cload_wwl1 wwl1 vss 34f
Cload_wwl2 wwl2 vss 34f
Cload_wwl3 wwl3 vss 34f
Cload_wwl4 wwl4 vss 34f
Cload_wwl5 wwl5 vss 34f
Cload_wwl6 wwl6 vss 34f
Cload_wwl7 wwl7 vss 34f
Cload_wwl8 wwl8 vss 34f
Cload_wwl9 wwl9 vss 34f
Cload_wwl10 wwl10 vss 34f
Cload_wwl11 wwl11 vss 34f
Cload_wwl12 wwl12 vss 34f
Cload_wwl13 wwl13 vss 34f
Cload_wwl14 wwl14 vss 34f
Cload_wwl15 wwl15 vss 34f
Cload_evl evl vss 60f
Cload_evm evm vss 105f
Cload_pch_b pch_b vss 329f $ gates and the 65 fF of wire that the other slices' drawn heads hold
Cload_wph wph vss 124f
Cload_sleep_buf sleep_buf vss 119f $ as pch_b, 62 fF of wire
Cload_robust_buf robust_buf vss 148f $ as pch_b, 72 fF of wire
Cload_rst0_b rst0_b vss 74f
Cload_rst1_b rst1_b vss 74f
Cload_en0 en0 vss 62f
Cload_en1 en1 vss 62f
Cload_rlat rlat vss 20f
Cload_rlat_b rlat_b vss 20f
Cload_wlat wlat vss 49f $ 30 fF of wire and 15 write-data latches
Cload_wlat_b wlat_b vss 58f $ as wlat, on the wider clocked PMOS
Cload_park park vss 100f $ 40 fF of wire and 15 hold-delay stages at L 0.35
.ends mobra_slice_rig
