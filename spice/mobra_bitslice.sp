.subckt mobra_bitslice wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd wph pch_b sleep robust_n evm en0 en1 rst0_b rst1_b rd0 rd1 vdd vss

* UPPER AND LOWER COLUMNS
Xupper wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl wblb lbl0_hi lbl1_hi pch_b keep0 robust_n sleep vdd vss mobra_column
Xlower wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wbl wblb lbl0_lo lbl1_lo pch_b keep0 robust_n sleep vdd vss mobra_column

* PORT 1 BIT-LINE HEADS
Xhead1_hi lbl1_hi pch_b keep1 robust_n sleep vdd vss mobra_lbl
Xhead1_lo lbl1_lo pch_b keep1 robust_n sleep vdd vss mobra_lbl

* MERGES
Xmerge0 lbl0_hi lbl0_lo evm en0 rst0_b keep0 rd0 vdd vss mobra_merge
Xmerge1 lbl1_hi lbl1_lo evm en1 rst1_b keep1 rd1 vdd vss mobra_merge

* WRITE DRIVER
Xwdrv wd wph wbl wblb vdd vss mobra_wdrv

* ESTIMATED WIRE
Cwire_wbl wbl vss 12f $ sixteen cell pitches and the driver
Cwire_wblb wblb vss 12f $ as the true line
Cwire_keep0 keep0 vss 3f $ merge output up both columns to the keepers
Cwire_keep1 keep1 vss 3f $ as port 0
.ends mobra_bitslice
