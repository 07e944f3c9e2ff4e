MOBRA droop of a local bit line holding a 0, column rig
* SUPPLIES
Vsupply vdd 0 {vdd}
Vmacro vdd_macro 0 {vdd}

* COLUMN RIG
.include common/column_rig.inc
Xdut clk robust hold sleep enable0 enable1 sel_rwl0_0 sel_rwl1_1 sel_wwl0 sel_wwl1_7 wd rd0 rd1 vdd_macro 0 mobra_column_rig
Cload_rd0 rd0 0 12f $ 10 fF of wire and a dfxtp_1 D pin
Cload_rd1 rd1 0 12f $ as port 0

.include common/clock.inc
.include ../build/stim/droop.inc

* DROOP OF THE UPPER PORT 0 LINE
* Entry 0 was just written from 1 to 0, so its read stack's middle node sits at 0 V when its word line
* rises; entries 1 to 7 hold 1s and port 1 discharges the neighbouring line of the same half.
.save v(xdut.xslice.lbl0_hi) v(rd0)
.meas tran robust_low min v(xdut.xslice.lbl0_hi) from={t_droop_robust+0.2n} to={t_droop_robust+20n}
.meas tran fast_low min v(xdut.xslice.lbl0_hi) from={t_droop_fast+0.2n} to={t_droop_fast+3.3n}
.meas tran droop_mv param='(vdd-robust_low)*1e3'
.meas tran droop_fast_mv param='(vdd-fast_low)*1e3'
.meas tran droop_read_robust find v(rd0) at={t_droop_robust+19.9n}
.meas tran droop_read_fast find v(rd0) at={t_droop_fast+3.2n}

* The step is bounded at 20 ps here, not at the 1 ns of the other benches: the just-written middle node of
* entry 0 dips below 0 V as its word line rises, and at ss a 1 ns bound read 12.5 mV where 20 ps reads
* 18.5 mV and 10 ps 18.6 mV (doc/failures.md).
.tran 20p {t_stop} 0 20p

* Device bypass is off here: it skips the slowly drooping line's devices and read 1.30 mV where the full
* load reads 1.50 mV at ff_hot.
.option bypass=0
.include common/run.inc
