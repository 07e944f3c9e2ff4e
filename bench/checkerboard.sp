MOBRA checkerboard, fast mode at 150 MHz then robust mode at 100 MHz
.include common/macro.inc
.include common/clock.inc
.include common/outputs.inc
.include ../build/stim/checkerboard.inc

* RACES
* Measured at the edge that ends the write of entry 6 and starts the read of entry 5; every
* word line, bit line and latch clock of the macro is loaded alike in the schematic.
.save v(xdut.pch_b) v(xdut.rwl0_5) v(xdut.rlat) v(xdut.rlat_b) v(xdut.wwl6) v(xdut.xslice0.wbl) v(xdut.xlat_ra0_1.d_2)
.meas tran precharge_off trig v(xdut.pch_b) val={0.9*vdd} rise=1 td={t_race-1n} targ v(xdut.rwl0_5) val={0.1*vdd} rise=1 td={t_race-1n}
.meas tran race_precharge_off_ps param='precharge_off*1e12'
.meas tran precharge_on trig v(xdut.rwl0_5) val={0.1*vdd} fall=1 td={t_race} targ v(xdut.pch_b) val={0.9*vdd} fall=1 td={t_race}
.meas tran race_precharge_on_ps param='precharge_on*1e12'
.meas tran read_latch_open trig v(xdut.rwl0_5) val={0.1*vdd} fall=1 td={t_race} targ v(xdut.rlat) val={0.1*vdd} rise=1 td={t_race}
.meas tran race_read_latch_open_ps param='read_latch_open*1e12'
.meas tran write_data trig v(xdut.wwl6) val={0.1*vdd} fall=1 td={t_race-1n} targ v(xdut.xslice0.wbl) val={0.5*vdd} cross=1 td={t_race}
.meas tran race_write_data_ps param='write_data*1e12'

* READ-LATCH HOLD ON BOTH EDGES
* A rising address is stopped by rlat falling at the input stage's NMOS, a falling one by rlat_b rising at
* its PMOS, so each edge is timed from its own gate near the point where that device turns off. ra0_1
* rises at the race edge and falls at the address_fall edge, where the read of entry 3 evaluates.
.meas tran read_latch_hold_rise trig v(xdut.rlat) val={0.1*vdd} fall=1 td={t_race-1n} targ v(xdut.xlat_ra0_1.d_2) val={0.1*vdd} rise=1 td={t_race-1n}
.meas tran read_latch_hold_fall trig v(xdut.rlat_b) val={0.9*vdd} rise=1 td={t_address_fall-1n} targ v(xdut.xlat_ra0_1.d_2) val={0.9*vdd} fall=1 td={t_address_fall-1n}
.meas tran race_read_latch_hold_rise_ps param='read_latch_hold_rise*1e12'
.meas tran race_read_latch_hold_fall_ps param='read_latch_hold_fall*1e12'
.meas tran race_read_latch_hold_ps param='min(read_latch_hold_rise,read_latch_hold_fall)*1e12'

* WRITE MARGIN
* Entry 0 is written twice in fast mode with every bit flipping, to the inverse and back to the
* checkerboard. Every slice is the same schematic on one write word line with no wire resistance
* between slices, so bits differ only in the direction of their write. Bits 0 and 1 take opposite
* directions in each write, which covers both directions of both bits.
.save v(xdut.wwl0) v(xdut.xslice0.xupper.xcell0_q) v(xdut.xslice1.xupper.xcell0_q)
.meas tran low_inverse trig v(clk) val={0.5*vdd} fall=1 td={t_write_inverse} targ v(clk) val={0.5*vdd} rise=1 td={t_write_inverse_end-1n}
.meas tran write_inverse_0 trig v(xdut.wwl0) val={0.5*vdd} rise=1 td={t_write_inverse} targ v(xdut.xslice0.xupper.xcell0_q) val={0.5*vdd} fall=1 td={t_write_inverse}
.meas tran write_inverse_1 trig v(xdut.wwl0) val={0.5*vdd} rise=1 td={t_write_inverse} targ v(xdut.xslice1.xupper.xcell0_q) val={0.5*vdd} rise=1 td={t_write_inverse}
.meas tran low_checker trig v(clk) val={0.5*vdd} fall=1 td={t_write_checker} targ v(clk) val={0.5*vdd} rise=1 td={t_write_checker_end-1n}
.meas tran write_checker_0 trig v(xdut.wwl0) val={0.5*vdd} rise=1 td={t_write_checker} targ v(xdut.xslice0.xupper.xcell0_q) val={0.5*vdd} rise=1 td={t_write_checker}
.meas tran write_checker_1 trig v(xdut.wwl0) val={0.5*vdd} rise=1 td={t_write_checker} targ v(xdut.xslice1.xupper.xcell0_q) val={0.5*vdd} fall=1 td={t_write_checker}
.meas tran write_margin_ps param='min(low_inverse-max(write_inverse_0,write_inverse_1),low_checker-max(write_checker_0,write_checker_1))*1e12'

* STAGES OF A READ, PORT 0 BIT 0
* The stages that the critical slice prints, at the read of entry 9 that raises rd0_0.
.save v(xdut.evl) v(xdut.rwl0_9) v(xdut.xslice0.lbl0_lo) v(xdut.xslice0.hit0)
.meas tran clock trig v(clk) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.evl) val={0.5*vdd} rise=1 td={t_stage_read-1n}
.meas tran word_line trig v(xdut.evl) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.rwl0_9) val={0.5*vdd} rise=1 td={t_stage_read-1n}
.meas tran bit_line trig v(xdut.rwl0_9) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.xslice0.lbl0_lo) val={0.5*vdd} fall=1 td={t_stage_read}
.meas tran merge trig v(xdut.xslice0.lbl0_lo) val={0.5*vdd} fall=1 td={t_stage_read} targ v(xdut.xslice0.hit0) val={0.5*vdd} rise=1 td={t_stage_read}
.meas tran output trig v(xdut.xslice0.hit0) val={0.5*vdd} rise=1 td={t_stage_read} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_stage_read}
.meas tran stage_clock_ps param='clock*1e12'
.meas tran stage_word_line_ps param='word_line*1e12'
.meas tran stage_bit_line_ps param='bit_line*1e12'
.meas tran stage_merge_ps param='merge*1e12'
.meas tran stage_output_ps param='output*1e12'

* LOCAL BIT LINES
* Saved and written to lines.txt for python3 -m mobra.overshoot by the control block of capture.inc,
* which must follow this one.
.control
set extra_data = lines.txt
set extra_vectors = (
+ v(xdut.xslice0.lbl0_hi) v(xdut.xslice0.lbl0_lo) v(xdut.xslice0.lbl1_hi) v(xdut.xslice0.lbl1_lo) v(xdut.xslice1.lbl0_hi) v(xdut.xslice1.lbl0_lo) v(xdut.xslice1.lbl1_hi) v(xdut.xslice1.lbl1_lo)
+ v(xdut.xslice2.lbl0_hi) v(xdut.xslice2.lbl0_lo) v(xdut.xslice2.lbl1_hi) v(xdut.xslice2.lbl1_lo) v(xdut.xslice3.lbl0_hi) v(xdut.xslice3.lbl0_lo) v(xdut.xslice3.lbl1_hi) v(xdut.xslice3.lbl1_lo)
+ v(xdut.xslice4.lbl0_hi) v(xdut.xslice4.lbl0_lo) v(xdut.xslice4.lbl1_hi) v(xdut.xslice4.lbl1_lo) v(xdut.xslice5.lbl0_hi) v(xdut.xslice5.lbl0_lo) v(xdut.xslice5.lbl1_hi) v(xdut.xslice5.lbl1_lo)
+ v(xdut.xslice6.lbl0_hi) v(xdut.xslice6.lbl0_lo) v(xdut.xslice6.lbl1_hi) v(xdut.xslice6.lbl1_lo) v(xdut.xslice7.lbl0_hi) v(xdut.xslice7.lbl0_lo) v(xdut.xslice7.lbl1_hi) v(xdut.xslice7.lbl1_lo)
+ v(xdut.xslice8.lbl0_hi) v(xdut.xslice8.lbl0_lo) v(xdut.xslice8.lbl1_hi) v(xdut.xslice8.lbl1_lo) v(xdut.xslice9.lbl0_hi) v(xdut.xslice9.lbl0_lo) v(xdut.xslice9.lbl1_hi) v(xdut.xslice9.lbl1_lo)
+ v(xdut.xslice10.lbl0_hi) v(xdut.xslice10.lbl0_lo) v(xdut.xslice10.lbl1_hi) v(xdut.xslice10.lbl1_lo) v(xdut.xslice11.lbl0_hi) v(xdut.xslice11.lbl0_lo) v(xdut.xslice11.lbl1_hi) v(xdut.xslice11.lbl1_lo)
+ v(xdut.xslice12.lbl0_hi) v(xdut.xslice12.lbl0_lo) v(xdut.xslice12.lbl1_hi) v(xdut.xslice12.lbl1_lo) v(xdut.xslice13.lbl0_hi) v(xdut.xslice13.lbl0_lo) v(xdut.xslice13.lbl1_hi) v(xdut.xslice13.lbl1_lo)
+ v(xdut.xslice14.lbl0_hi) v(xdut.xslice14.lbl0_lo) v(xdut.xslice14.lbl1_hi) v(xdut.xslice14.lbl1_lo) v(xdut.xslice15.lbl0_hi) v(xdut.xslice15.lbl0_lo) v(xdut.xslice15.lbl1_hi) v(xdut.xslice15.lbl1_lo)
+ )
.endc

.tran 100p {t_stop} 0 1n
.include common/capture.inc
