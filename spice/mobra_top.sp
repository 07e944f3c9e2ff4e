.subckt mobra_top clk ra0_0 ra0_1 ra0_2 ra0_3 re0 ra1_0 ra1_1 ra1_2 ra1_3 re1 wa_0 wa_1 wa_2 wa_3 we wd_0 wd_1 wd_2 wd_3 wd_4 wd_5 wd_6 wd_7 wd_8 wd_9 wd_10 wd_11 wd_12 wd_13 wd_14 wd_15 robust hold sleep rd0_0 rd0_1 rd0_2 rd0_3 rd0_4 rd0_5 rd0_6 rd0_7 rd0_8 rd0_9 rd0_10 rd0_11 rd0_12 rd0_13 rd0_14 rd0_15 rd1_0 rd1_1 rd1_2 rd1_3 rd1_4 rd1_5 rd1_6 rd1_7 rd1_8 rd1_9 rd1_10 rd1_11 rd1_12 rd1_13 rd1_14 rd1_15 vdd vss

* READ INPUT LATCHES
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

* WRITE INPUT LATCHES
Xlat_wa0 wa_0 wlat wlat_b park wa_q0 wa_b0 vdd vss mobra_latch
Xlat_wa1 wa_1 wlat wlat_b park wa_q1 wa_b1 vdd vss mobra_latch
Xlat_wa2 wa_2 wlat wlat_b park wa_q2 wa_b2 vdd vss mobra_latch
Xlat_wa3 wa_3 wlat wlat_b park wa_q3 wa_b3 vdd vss mobra_latch
Xlat_we we wlat wlat_b park we_l we_lb vdd vss mobra_latch
Xlat_wd0 wd_0 wlat wlat_b park wd_l0 wd_lb0 vdd vss mobra_latch
Xlat_wd1 wd_1 wlat wlat_b park wd_l1 wd_lb1 vdd vss mobra_latch
Xlat_wd2 wd_2 wlat wlat_b park wd_l2 wd_lb2 vdd vss mobra_latch
Xlat_wd3 wd_3 wlat wlat_b park wd_l3 wd_lb3 vdd vss mobra_latch
Xlat_wd4 wd_4 wlat wlat_b park wd_l4 wd_lb4 vdd vss mobra_latch
Xlat_wd5 wd_5 wlat wlat_b park wd_l5 wd_lb5 vdd vss mobra_latch
Xlat_wd6 wd_6 wlat wlat_b park wd_l6 wd_lb6 vdd vss mobra_latch
Xlat_wd7 wd_7 wlat wlat_b park wd_l7 wd_lb7 vdd vss mobra_latch
Xlat_wd8 wd_8 wlat wlat_b park wd_l8 wd_lb8 vdd vss mobra_latch
Xlat_wd9 wd_9 wlat wlat_b park wd_l9 wd_lb9 vdd vss mobra_latch
Xlat_wd10 wd_10 wlat wlat_b park wd_l10 wd_lb10 vdd vss mobra_latch
Xlat_wd11 wd_11 wlat wlat_b park wd_l11 wd_lb11 vdd vss mobra_latch
Xlat_wd12 wd_12 wlat wlat_b park wd_l12 wd_lb12 vdd vss mobra_latch
Xlat_wd13 wd_13 wlat wlat_b park wd_l13 wd_lb13 vdd vss mobra_latch
Xlat_wd14 wd_14 wlat wlat_b park wd_l14 wd_lb14 vdd vss mobra_latch
Xlat_wd15 wd_15 wlat wlat_b park wd_l15 wd_lb15 vdd vss mobra_latch

* CLOCKS
Xclkgen clk hold sleep robust re0_l re1_l evl evm pch_b wph rlat rlat_b wlat wlat_b park rst0_b rst1_b en0 en1 sleep_buf robust_buf vdd vss mobra_clkgen

* DECODERS
Xdec_read0 ra0_q0 ra0_b0 ra0_q1 ra0_b1 ra0_q2 ra0_b2 ra0_q3 ra0_b3 re0_l evl rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 vdd vss mobra_decoder
Xdec_read1 ra1_q0 ra1_b0 ra1_q1 ra1_b1 ra1_q2 ra1_b2 ra1_q3 ra1_b3 re1_l evl rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 vdd vss mobra_decoder
Xdec_write wa_q0 wa_b0 wa_q1 wa_b1 wa_q2 wa_b2 wa_q3 wa_b3 we_l wph wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss mobra_decoder

* BIT SLICES
Xslice0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l0 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_0 rd1_0 vdd vss mobra_bitslice
Xslice1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l1 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_1 rd1_1 vdd vss mobra_bitslice
Xslice2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l2 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_2 rd1_2 vdd vss mobra_bitslice
Xslice3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l3 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_3 rd1_3 vdd vss mobra_bitslice
Xslice4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l4 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_4 rd1_4 vdd vss mobra_bitslice
Xslice5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l5 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_5 rd1_5 vdd vss mobra_bitslice
Xslice6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l6 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_6 rd1_6 vdd vss mobra_bitslice
Xslice7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l7 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_7 rd1_7 vdd vss mobra_bitslice
Xslice8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l8 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_8 rd1_8 vdd vss mobra_bitslice
Xslice9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l9 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_9 rd1_9 vdd vss mobra_bitslice
Xslice10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l10 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_10 rd1_10 vdd vss mobra_bitslice
Xslice11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l11 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_11 rd1_11 vdd vss mobra_bitslice
Xslice12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l12 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_12 rd1_12 vdd vss mobra_bitslice
Xslice13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l13 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_13 rd1_13 vdd vss mobra_bitslice
Xslice14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l14 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_14 rd1_14 vdd vss mobra_bitslice
Xslice15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd_l15 wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0_15 rd1_15 vdd vss mobra_bitslice

* ESTIMATED WIRE OF THE WORD LINES
* The bit slices abut, so a word line's wire lies in the sixteen columns that it crosses and counts here
* only where the schematic column is simulated.
Cwire_rwl0_0 rwl0_0 vss {16f*column_wire} $ across sixteen bit slices
Cwire_rwl0_1 rwl0_1 vss {16f*column_wire}
Cwire_rwl0_2 rwl0_2 vss {16f*column_wire}
Cwire_rwl0_3 rwl0_3 vss {16f*column_wire}
Cwire_rwl0_4 rwl0_4 vss {16f*column_wire}
Cwire_rwl0_5 rwl0_5 vss {16f*column_wire}
Cwire_rwl0_6 rwl0_6 vss {16f*column_wire}
Cwire_rwl0_7 rwl0_7 vss {16f*column_wire}
Cwire_rwl0_8 rwl0_8 vss {16f*column_wire}
Cwire_rwl0_9 rwl0_9 vss {16f*column_wire}
Cwire_rwl0_10 rwl0_10 vss {16f*column_wire}
Cwire_rwl0_11 rwl0_11 vss {16f*column_wire}
Cwire_rwl0_12 rwl0_12 vss {16f*column_wire}
Cwire_rwl0_13 rwl0_13 vss {16f*column_wire}
Cwire_rwl0_14 rwl0_14 vss {16f*column_wire}
Cwire_rwl0_15 rwl0_15 vss {16f*column_wire}
Cwire_rwl1_0 rwl1_0 vss {16f*column_wire}
Cwire_rwl1_1 rwl1_1 vss {16f*column_wire}
Cwire_rwl1_2 rwl1_2 vss {16f*column_wire}
Cwire_rwl1_3 rwl1_3 vss {16f*column_wire}
Cwire_rwl1_4 rwl1_4 vss {16f*column_wire}
Cwire_rwl1_5 rwl1_5 vss {16f*column_wire}
Cwire_rwl1_6 rwl1_6 vss {16f*column_wire}
Cwire_rwl1_7 rwl1_7 vss {16f*column_wire}
Cwire_rwl1_8 rwl1_8 vss {16f*column_wire}
Cwire_rwl1_9 rwl1_9 vss {16f*column_wire}
Cwire_rwl1_10 rwl1_10 vss {16f*column_wire}
Cwire_rwl1_11 rwl1_11 vss {16f*column_wire}
Cwire_rwl1_12 rwl1_12 vss {16f*column_wire}
Cwire_rwl1_13 rwl1_13 vss {16f*column_wire}
Cwire_rwl1_14 rwl1_14 vss {16f*column_wire}
Cwire_rwl1_15 rwl1_15 vss {16f*column_wire}
Cwire_wwl0 wwl0 vss {16f*column_wire}
Cwire_wwl1 wwl1 vss {16f*column_wire}
Cwire_wwl2 wwl2 vss {16f*column_wire}
Cwire_wwl3 wwl3 vss {16f*column_wire}
Cwire_wwl4 wwl4 vss {16f*column_wire}
Cwire_wwl5 wwl5 vss {16f*column_wire}
Cwire_wwl6 wwl6 vss {16f*column_wire}
Cwire_wwl7 wwl7 vss {16f*column_wire}
Cwire_wwl8 wwl8 vss {16f*column_wire}
Cwire_wwl9 wwl9 vss {16f*column_wire}
Cwire_wwl10 wwl10 vss {16f*column_wire}
Cwire_wwl11 wwl11 vss {16f*column_wire}
Cwire_wwl12 wwl12 vss {16f*column_wire}
Cwire_wwl13 wwl13 vss {16f*column_wire}
Cwire_wwl14 wwl14 vss {16f*column_wire}
Cwire_wwl15 wwl15 vss {16f*column_wire}

* ESTIMATED WIRE
* pch_b, sleep and robust take no estimate, because every column draws both head rows.
Cwire_evl evl vss 60f $ clock spine to the three decoders
Cwire_evm evm vss 60f $ along the merge row
Cwire_wph wph vss 60f $ write decoder and driver row
Cwire_rst0_b rst0_b vss 40f $ along the merge row
Cwire_rst1_b rst1_b vss 40f $ along the merge row
Cwire_en0 en0 vss 40f $ along the merge row
Cwire_en1 en1 vss 40f $ along the merge row
Cwire_rlat rlat vss 20f $ to ten latches
Cwire_rlat_b rlat_b vss 20f $ to ten latches
Cwire_wlat wlat vss 30f $ to 21 latches
Cwire_wlat_b wlat_b vss 30f $ to 21 latches
Cwire_park park vss 40f $ to 31 latches
.ends mobra_top
