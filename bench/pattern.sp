MOBRA pattern at typical
.include common/macro.inc
.include common/clock.inc
.include common/outputs.inc
.include ../build/stim/pattern.inc
.include common/capture.inc

.tran 100p {t_stop} 0 1n
