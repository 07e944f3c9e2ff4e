* COLUMN RIG
* Bit 0 of the macro with the final stage of every word-line decoder and the clock generator, but no
* input latch or predecoder, used where the critical slice is too slow. The other fifteen slices and the
* input latches are replaced by their gate loads, estimated at 1.5 fF/um of gate width at L 0.15,
* 3.2 fF/um at L 0.35, 4.4 fF/um at L 0.5 and 8.5 fF/um at L 1.0.
.include ../../spice/mobra_gates.sp
.include ../../spice/mobra_cell.sp
.include ../../spice/mobra_lbl.sp
.include ../../spice/mobra_column.sp
.include ../../spice/mobra_merge.sp
.include ../../spice/mobra_wdrv.sp
.include ../../spice/mobra_clkgen.sp
.include ../../spice/mobra_bitslice.sp

.subckt mobra_column_rig clk robust hold sleep enable0 enable1 sel_rwl0_0 sel_rwl1_1 sel_rwl0_8 sel_rwl1_9 sel_wwl0 sel_wwl1_7 sel_wwl8 sel_wwl9_15 wd rd0 rd1 vdd vss

* CLOCKS
* No input latch holds the read enables, so the program raises them a cycle ahead of the read and the
* reset pulses of the output latches come out whole.
Xclkgen clk hold sleep robust enable0 enable1 evl evm pch_b wph rlat rlat_b wlat wlat_b park rst0_b rst1_b en0 en1 sleep_buf robust_buf vdd vss mobra_clkgen

* UPPER READ WORD LINES, PORT 0
* Final NAND3 and driver of mobra_decoder. One pin stands for both predecoded selects of a line that
* is raised, and a line that is never raised has both tied low.
Xrwl0_nand0 evl sel_rwl0_0 sel_rwl0_0 rwl0_b0 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv0 rwl0_b0 rwl0_0 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand1 evl vss vss rwl0_b1 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv1 rwl0_b1 rwl0_1 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand2 evl vss vss rwl0_b2 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv2 rwl0_b2 rwl0_2 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand3 evl vss vss rwl0_b3 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv3 rwl0_b3 rwl0_3 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand4 evl vss vss rwl0_b4 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv4 rwl0_b4 rwl0_4 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand5 evl vss vss rwl0_b5 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv5 rwl0_b5 rwl0_5 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand6 evl vss vss rwl0_b6 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv6 rwl0_b6 rwl0_6 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand7 evl vss vss rwl0_b7 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv7 rwl0_b7 rwl0_7 vdd vss mobra_inv wn=1.0 wp=3.0

* UPPER READ WORD LINES, PORT 1
Xrwl1_nand0 evl vss vss rwl1_b0 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv0 rwl1_b0 rwl1_0 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand1 evl sel_rwl1_1 sel_rwl1_1 rwl1_b1 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv1 rwl1_b1 rwl1_1 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand2 evl vss vss rwl1_b2 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv2 rwl1_b2 rwl1_2 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand3 evl vss vss rwl1_b3 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv3 rwl1_b3 rwl1_3 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand4 evl vss vss rwl1_b4 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv4 rwl1_b4 rwl1_4 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand5 evl vss vss rwl1_b5 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv5 rwl1_b5 rwl1_5 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand6 evl vss vss rwl1_b6 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv6 rwl1_b6 rwl1_6 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand7 evl vss vss rwl1_b7 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv7 rwl1_b7 rwl1_7 vdd vss mobra_inv wn=1.0 wp=3.0

* UPPER WRITE WORD LINES
* Entries 1 to 7 share one select, so that they can be written together.
Xwwl_nand0 wph sel_wwl0 sel_wwl0 wwl_b0 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv0 wwl_b0 wwl0 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand1 wph sel_wwl1_7 sel_wwl1_7 wwl_b1 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv1 wwl_b1 wwl1 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand2 wph sel_wwl1_7 sel_wwl1_7 wwl_b2 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv2 wwl_b2 wwl2 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand3 wph sel_wwl1_7 sel_wwl1_7 wwl_b3 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv3 wwl_b3 wwl3 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand4 wph sel_wwl1_7 sel_wwl1_7 wwl_b4 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv4 wwl_b4 wwl4 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand5 wph sel_wwl1_7 sel_wwl1_7 wwl_b5 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv5 wwl_b5 wwl5 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand6 wph sel_wwl1_7 sel_wwl1_7 wwl_b6 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv6 wwl_b6 wwl6 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand7 wph sel_wwl1_7 sel_wwl1_7 wwl_b7 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv7 wwl_b7 wwl7 vdd vss mobra_inv wn=1.0 wp=3.0

* LOWER READ WORD LINES
Xrwl0_nand8 evl sel_rwl0_8 sel_rwl0_8 rwl0_b8 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv8 rwl0_b8 rwl0_8 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand9 evl vss vss rwl0_b9 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv9 rwl0_b9 rwl0_9 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand10 evl vss vss rwl0_b10 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv10 rwl0_b10 rwl0_10 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand11 evl vss vss rwl0_b11 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv11 rwl0_b11 rwl0_11 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand12 evl vss vss rwl0_b12 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv12 rwl0_b12 rwl0_12 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand13 evl vss vss rwl0_b13 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv13 rwl0_b13 rwl0_13 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand14 evl vss vss rwl0_b14 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv14 rwl0_b14 rwl0_14 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl0_nand15 evl vss vss rwl0_b15 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl0_drv15 rwl0_b15 rwl0_15 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand8 evl vss vss rwl1_b8 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv8 rwl1_b8 rwl1_8 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand9 evl sel_rwl1_9 sel_rwl1_9 rwl1_b9 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv9 rwl1_b9 rwl1_9 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand10 evl vss vss rwl1_b10 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv10 rwl1_b10 rwl1_10 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand11 evl vss vss rwl1_b11 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv11 rwl1_b11 rwl1_11 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand12 evl vss vss rwl1_b12 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv12 rwl1_b12 rwl1_12 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand13 evl vss vss rwl1_b13 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv13 rwl1_b13 rwl1_13 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand14 evl vss vss rwl1_b14 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv14 rwl1_b14 rwl1_14 vdd vss mobra_inv wn=1.0 wp=3.0
Xrwl1_nand15 evl vss vss rwl1_b15 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xrwl1_drv15 rwl1_b15 rwl1_15 vdd vss mobra_inv wn=1.0 wp=3.0

* LOWER WRITE WORD LINES
* Entries 9 to 15 share one select, as entries 1 to 7 do.
Xwwl_nand8 wph sel_wwl8 sel_wwl8 wwl_b8 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv8 wwl_b8 wwl8 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand9 wph sel_wwl9_15 sel_wwl9_15 wwl_b9 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv9 wwl_b9 wwl9 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand10 wph sel_wwl9_15 sel_wwl9_15 wwl_b10 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv10 wwl_b10 wwl10 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand11 wph sel_wwl9_15 sel_wwl9_15 wwl_b11 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv11 wwl_b11 wwl11 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand12 wph sel_wwl9_15 sel_wwl9_15 wwl_b12 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv12 wwl_b12 wwl12 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand13 wph sel_wwl9_15 sel_wwl9_15 wwl_b13 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv13 wwl_b13 wwl13 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand14 wph sel_wwl9_15 sel_wwl9_15 wwl_b14 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv14 wwl_b14 wwl14 vdd vss mobra_inv wn=1.0 wp=3.0
Xwwl_nand15 wph sel_wwl9_15 sel_wwl9_15 wwl_b15 vdd vss mobra_nand3 wn=1.26 wp=0.84
Xwwl_drv15 wwl_b15 wwl15 vdd vss mobra_inv wn=1.0 wp=3.0

* BIT 0
Xslice wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd wph pch_b sleep_buf robust_buf evm en0 en1 rst0_b rst1_b rd0 rd1 vdd vss mobra_bitslice

* WIRE AND THE GATES OF FIFTEEN SLICES
* The rig drives the same blocks as the critical slice on these lines, so they take its loads
* (slice_rig.inc).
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

* WIRE AND THE INPUT LATCHES
Cload_rlat rlat vss 33f $ 20 fF of wire and ten read latches
Cload_rlat_b rlat_b vss 39f $ as rlat, on the wider clocked PMOS
Cload_wlat wlat vss 56f $ 30 fF of wire and 21 write latches
Cload_wlat_b wlat_b vss 70f $ as wlat, on the wider clocked PMOS
Cload_park park vss 164f $ 40 fF of wire and 31 hold-delay stages at L 0.35

* MET4 LINES OVER THE LOWER COLUMN
* The floorplan runs rd0, rd1 and wd on met4 over the full height of the lower column, above its met3
* straps. Their places in the strip are not drawn yet, so each capacitor takes its line over the strap gap
* beside that local bit line, the worst place found by extraction (MOBRA drawn column). A line can lie
* beside one gap only, so the six together overstate the coupling.
* The rig has no write-data latch, so the wd pin stands for the latched line that crosses the column.
* ngspice names a node of the slice xslice.NAME inside this subcircuit, so these capacitors reach the
* lower local bit lines without a port.
Ccouple_rd0_lbl0_lo rd0 xslice.lbl0_lo 98a $ 98 aF extracted, met4 over the gap beside lbl0 (x 0.745-1.045)
Ccouple_rd0_lbl1_lo rd0 xslice.lbl1_lo 98a $ 98 aF extracted, met4 over the gap beside lbl1 (x 2.175-2.475)
Ccouple_rd1_lbl0_lo rd1 xslice.lbl0_lo 98a $ as rd0
Ccouple_rd1_lbl1_lo rd1 xslice.lbl1_lo 98a $ as rd0
Ccouple_wd_lbl0_lo wd xslice.lbl0_lo 98a $ as rd0
Ccouple_wd_lbl1_lo wd xslice.lbl1_lo 98a $ as rd0
.ends mobra_column_rig
