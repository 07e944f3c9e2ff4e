MOBRA power at 150 MHz, two reads and one write every cycle
.include common/macro.inc
.include common/clock.inc
.include common/outputs.inc
.include ../build/stim/power.inc
.include common/capture.inc

* MACRO SUPPLY OVER TWELVE CYCLES
.save i(vmacro)
.meas tran supply_current avg i(vmacro) from={t_power_start} to={t_power_stop}
.meas tran power_mw param='-supply_current*vdd*1e3'

.tran 100p {t_stop} 0 1n
