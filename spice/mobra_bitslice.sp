.param column_wire=0 $ 1 to simulate the schematic column with its estimated wire

.subckt mobra_bitslice wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wd wph pch_b sleep robust evm en0 en1 rst0_b rst1_b rd0 rd1 vdd vss

* UPPER AND LOWER COLUMNS
Xupper wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl wblb lbl0_hi lbl1_hi pch_b robust sleep vdd vss mobra_column
Xlower wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 wbl wblb lbl0_lo lbl1_lo pch_b robust sleep vdd vss mobra_column

* MERGES
Xmerge0 lbl0_hi lbl0_lo evm en0 rst0_b hit0 rd0 vdd vss mobra_merge
Xmerge1 lbl1_hi lbl1_lo evm en1 rst1_b hit1 rd1 vdd vss mobra_merge

* WRITE DRIVER
Xwdrv wd wph sleep wbl wblb vdd vss mobra_wdrv

* ESTIMATED WIRE
* Each local bit line leaves its column at the heads and runs about 3 um of met2 to its merge input, taken
* at the 0.33 fF/um that the line carries inside the extracted column.
Cwire_wbl wbl vss 2f $ from the driver to the first column
Cwire_wblb wblb vss 2f $ as the true line
Cstub_lbl0_hi lbl0_hi vss 1f $ 3 um at 0.33 fF/um
Cstub_lbl1_hi lbl1_hi vss 1f $ as lbl0_hi
Cstub_lbl0_lo lbl0_lo vss 1f $ as lbl0_hi
Cstub_lbl1_lo lbl1_lo vss 1f $ as lbl0_hi
Cwire_hit0 hit0 vss 1f $ merge output to its set stack
Cwire_hit1 hit1 vss 1f $ as port 0

* ESTIMATED WIRE OF THE COLUMNS
* These count only where the schematic column is simulated (column_wire = 1), because the extracted
* column carries its own wire.
Cwire_wbl_columns wbl vss {10f*column_wire} $ sixteen cell pitches
Cwire_wblb_columns wblb vss {10f*column_wire} $ as the true line
Cwire_lbl0_hi lbl0_hi vss {6f*column_wire} $ eight cell pitches of local bit line with its shields
Cwire_lbl1_hi lbl1_hi vss {6f*column_wire} $ as port 0
Ccouple_lbl_hi lbl0_hi lbl1_hi {0.2f*column_wire} $ residual coupling past the supply shield between the two ports
Cwire_lbl0_lo lbl0_lo vss {6f*column_wire} $ as the upper column
Cwire_lbl1_lo lbl1_lo vss {6f*column_wire} $ as the upper column
Ccouple_lbl_lo lbl0_lo lbl1_lo {0.2f*column_wire} $ as the upper column
.ends mobra_bitslice
