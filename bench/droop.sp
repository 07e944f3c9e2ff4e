MOBRA droop of a local bit line holding a 0, critical slice
.include common/slice.inc
.include common/clock.inc
.include ../build/stim/droop.inc

* DROOP OF THE UPPER PORT 0 LINE
* Entry 0 was just written from 1 to 0, so its read stack's middle node sits at 0 V when its word line
* rises; entries 1 to 7 hold 1s and port 1 discharges the neighbouring line of the same half.
.save v(xdut.xslice.lbl0_hi) v(rd0_0)
.meas tran robust_low min v(xdut.xslice.lbl0_hi) from={t_droop_robust+0.2n} to={t_droop_robust+20n}
.meas tran fast_low min v(xdut.xslice.lbl0_hi) from={t_droop_fast+0.2n} to={t_droop_fast+3.3n}
.meas tran droop_mv param='(vdd-robust_low)*1e3'
.meas tran droop_fast_mv param='(vdd-fast_low)*1e3'
.meas tran droop_read_robust find v(rd0_0) at={t_droop_robust+19.9n}
.meas tran droop_read_fast find v(rd0_0) at={t_droop_fast+3.2n}

.tran 100p {t_stop} 0 1n
.include common/run.inc
