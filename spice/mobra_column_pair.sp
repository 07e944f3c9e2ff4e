.include mobra_column.sp

.subckt mobra_column_pair wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl_left wblb_left lbl0_left lbl1_left wbl_right wblb_right lbl0_right lbl1_right pch_b robust sleep vdd vss

* LEFT AND RIGHT COLUMNS
Xleft wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl_left wblb_left lbl0_left lbl1_left pch_b robust sleep vdd vss mobra_column
Xright wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl_right wblb_right lbl0_right lbl1_right pch_b robust sleep vdd vss mobra_column

.ends mobra_column_pair
