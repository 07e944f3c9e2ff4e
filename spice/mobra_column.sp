.include mobra_cell.sp
.include mobra_lbl.sp

.subckt mobra_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 wbl wblb lbl0 lbl1 pch_b robust sleep vdd vss

* CELLS
Xcell0 wwl0 wbl wblb rwl0_0 lbl0 rwl1_0 lbl1 vdd vss mobra_cell
Xcell1 wwl1 wbl wblb rwl0_1 lbl0 rwl1_1 lbl1 vdd vss mobra_cell
Xcell2 wwl2 wbl wblb rwl0_2 lbl0 rwl1_2 lbl1 vdd vss mobra_cell
Xcell3 wwl3 wbl wblb rwl0_3 lbl0 rwl1_3 lbl1 vdd vss mobra_cell
Xcell4 wwl4 wbl wblb rwl0_4 lbl0 rwl1_4 lbl1 vdd vss mobra_cell
Xcell5 wwl5 wbl wblb rwl0_5 lbl0 rwl1_5 lbl1 vdd vss mobra_cell
Xcell6 wwl6 wbl wblb rwl0_6 lbl0 rwl1_6 lbl1 vdd vss mobra_cell
Xcell7 wwl7 wbl wblb rwl0_7 lbl0 rwl1_7 lbl1 vdd vss mobra_cell

* BIT-LINE HEADS
Xhead0 lbl0 pch_b robust sleep vdd vss mobra_lbl
Xhead1 lbl1 pch_b robust sleep vdd vss mobra_lbl

.ends mobra_column
