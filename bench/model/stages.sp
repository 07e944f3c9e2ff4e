MOBRA stage delays of a fast read, column rig
* SUPPLIES
Vsupply vdd 0 {vdd}
Vmacro vdd_macro 0 {vdd}

* COLUMN RIG
* The lower column is neither written nor read here, so its selects are tied low.
.include ../common/column_rig.inc
Xdut clk robust hold sleep enable0 enable1 sel_rwl0_0 sel_rwl1_1 0 0 sel_wwl0 sel_wwl1_7 0 0 wd rd0 rd1 vdd_macro 0 mobra_column_rig
Cload_rd0 rd0 0 12f $ 10 fF of wire and a dfxtp_1 D pin
Cload_rd1 rd1 0 12f $ as port 0

.include ../common/clock.inc
.include ../../build/stim/stages.inc

* STAGES OF THE READ OF ENTRY 0, PORT 0
.save v(clk) v(xdut.evl) v(xdut.rwl0_0) v(xdut.xslice.lbl0_hi) v(xdut.xslice.hit0) v(rd0)
.meas tran clock trig v(clk) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.evl) val={0.5*vdd} rise=1 td={t_stage_read-1n}
.meas tran word_line trig v(xdut.evl) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.rwl0_0) val={0.5*vdd} rise=1 td={t_stage_read-1n}
.meas tran bit_line trig v(xdut.rwl0_0) val={0.5*vdd} rise=1 td={t_stage_read-1n} targ v(xdut.xslice.lbl0_hi) val={0.5*vdd} fall=1 td={t_stage_read}
.meas tran merge trig v(xdut.xslice.lbl0_hi) val={0.5*vdd} fall=1 td={t_stage_read} targ v(xdut.xslice.hit0) val={0.5*vdd} rise=1 td={t_stage_read}
.meas tran output trig v(xdut.xslice.hit0) val={0.5*vdd} rise=1 td={t_stage_read} targ v(rd0) val={0.5*vdd} rise=1 td={t_stage_read}
.meas tran stage_clock_ps param='clock*1e12'
.meas tran stage_word_line_ps param='word_line*1e12'
.meas tran stage_bit_line_ps param='bit_line*1e12'
.meas tran stage_merge_ps param='merge*1e12'
.meas tran stage_output_ps param='output*1e12'

.tran 100p {t_stop} 0 1n

* Device bypass is off in the model's block runs: at ff_hot it moved the model's fast access from 0.996 to
* 1.003 ns, most of it in the output stage.
.option bypass=0
.include ../common/run.inc
