MOBRA leakage, precharged idle, parked with the write inputs toggling, and parked
.include common/macro.inc
.include common/clock.inc
.include common/outputs.inc
.include ../build/stim/leakage.inc

* MACRO SUPPLY, SETTLED
* Each window starts once the internal nodes have settled: 100 ns into the idle interval, and 1.3 us into
* the parked one, where the extracted macro still drifted by 4% over the 90 ns after 100 ns.
.save i(vmacro)
.meas tran idle_current avg i(vmacro) from={t_idle+100n} to={t_idle+190n}
.meas tran toggling_current avg i(vmacro) from={t_toggle_from} to={t_toggle_to}
.meas tran parked_current avg i(vmacro) from={t_parked+1300n} to={t_parked+1390n}
.meas tran i_idle_ua param='-idle_current*1e6'
.meas tran i_parked_ua param='-parked_current*1e6'
.meas tran i_parked_toggling_ua param='-toggling_current*1e6'
.meas tran idle_to_parked_ratio param='idle_current/parked_current'

* The transient ends in the parked window, where the split by block and by device type is taken
* (python3 -m mobra.leakage, which also writes the control block that prints every device).
.tran 100p {t_parked+1390n} 0 1n

* Device bypass is off here: at ff_hot it moved the current with wa and wd toggling from 0.330 to 0.339 uA.
.option bypass=0
.include ../build/stim/leakage_probes.inc
