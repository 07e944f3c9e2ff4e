MOBRA block currents for the model: read stack, keeper legs, line leakage and devices
* SUPPLIES
Vsupply vdd 0 {vdd}

* COLUMN
* Every entry is written to 1, then the port-0 local bit line is held by a source: at the supply with
* every word line low (leakage, 1 to 5 ns), at half supply with the read stack of entry 0 on (5 to 6 ns),
* for keeper leg A (6 to 7 ns) and both legs (7 to 8 ns), and 50 mV below the supply for both legs
* (8 to 9 ns) and leg A (9 to 10 ns). The line drives its own keeper's gates, so at half supply the legs
* give what they give while a read pulls the line through that level.
Xcol wwl wwl wwl wwl wwl wwl wwl wwl rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl wblb lbl0 lbl1 vdd robust 0 vdd 0 mobra_column
Vwwl wwl 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vwbl wbl 0 {vdd}
Vwblb wblb 0 0
Vrwl0 rwl0 0 PWL(0 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
Vrobust robust 0 PWL(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
Vlbl0 lbl0 0 PWL(0 {vdd} 5n {vdd} 5.05n {vdd/2} 8n {vdd/2} 8.05n {vdd-0.05})
Vlbl1 lbl1 0 {vdd}

.meas tran line find i(Vlbl0) at=4.9n
.meas tran stack find i(Vlbl0) at=5.9n
.meas tran keep_a find i(Vlbl0) at=6.9n
.meas tran keep_ab find i(Vlbl0) at=7.9n
.meas tran hold_ab find i(Vlbl0) at=8.9n
.meas tran hold_a find i(Vlbl0) at=9.9n
.meas tran stack_ua param='(keep_a-stack)*1e6'
.meas tran keep_a_ua param='keep_a*1e6'
.meas tran keep_ab_ua param='keep_ab*1e6'
.meas tran hold_a_us param='hold_a/0.05*1e6'
.meas tran hold_ab_us param='hold_ab/0.05*1e6'
.meas tran line_leak_na param='-line*1e9'

* ON CURRENT OF ONE MICRON, GATE AND DRAIN AT FULL SUPPLY
Vm_on_n15 vdd d_on_n15 0
Xon_n15 d_on_n15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_on_phvt15 d_on_phvt15 0 0
Xon_phvt15 d_on_phvt15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_on_plvt35 d_on_plvt35 0 0
Xon_plvt35 d_on_plvt35 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MEASURES
.meas tran on_n15 find i(Vm_on_n15) at=9.9n
.meas tran on_n15_ua param='on_n15*1e6'
.meas tran on_phvt15 find i(Vm_on_phvt15) at=9.9n
.meas tran on_phvt15_ua param='on_phvt15*1e6'
.meas tran on_plvt35 find i(Vm_on_plvt35) at=9.9n
.meas tran on_plvt35_ua param='on_plvt35*1e6'

* The off currents at -40 C lie below the default gmin of 1 pS times the supply, so gmin is lowered.
.option gmin=1e-16
.tran 10p 10n 0 50p

* Device bypass is off in the model's block runs: at ff_hot it moved the model's fast access from 0.996 to
* 1.003 ns, most of it in the output stage.
.option bypass=0
.include ../common/run.inc
