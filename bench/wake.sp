MOBRA wake, critical slice with its synthesised sequencer
.include common/slice.inc
.include common/clock.inc
.include common/sequenced.inc
.include ../build/stim/wake.inc
.include common/slice_capture.inc

* SLEEP AGAINST PRECHARGE AT WAKE
.save v(xdut.sleep_buf) v(xdut.pch_b)
.meas tran sleep_off trig v(xdut.sleep_buf) val={0.1*vdd} fall=1 td={t_wake-1n} targ v(xdut.pch_b) val={0.9*vdd} fall=1 td={t_wake-1n}
.meas tran race_sleep_ps param='sleep_off*1e12'

.tran 100p {t_stop} 0 1n
