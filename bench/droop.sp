MOBRA droop of a local bit line holding a 0, column rig
* SUPPLIES
Vsupply vdd 0 {vdd}
Vmacro vdd_macro 0 {vdd}

* COLUMN RIG
* The lower column is written with the upper one, and its two word lines rise late from sel_late.
.include common/column_rig.inc
Xdut clk robust hold sleep enable0 enable1 sel_rwl0_0 sel_rwl1_1 sel_late sel_late sel_wwl0 sel_wwl1_7 sel_wwl0 sel_wwl1_7 wd rd0 rd1 vdd_macro 0 mobra_column_rig
Cload_rd0 rd0 0 12f $ 10 fF of wire and a dfxtp_1 D pin
Cload_rd1 rd1 0 12f $ as port 0

.include common/clock.inc
.include ../build/stim/droop.inc

* DROOP OF THE PORT 0 LINES
* Entries 0 and 8 were just written from 1 to 0, so the middle node of each one's read stack sits below
* 0 V when its word line rises. The other entries hold 1s, and port 1 discharges the neighbouring line of
* the same half at the same moment (entries 1 and 9).
* Entry 0's word line rises about 0.2 ns after precharge turns off, while the precharge device's channel
* and overlap charge still hold the upper line 28 to 100 mV above the rail (ss to ff_hot, both modes).
* Its drop from the rail then hides the shared charge, and its drop from that level takes in the line's
* return to the rail through the keeper. Entry 8's word line rises once the lower line has settled at the
* rail, so its drops hold only the shared charge and the leakage. Each case is measured from the line's
* level as its word line passes 10% and from the rail.
.save v(xdut.xslice.lbl0_hi) v(xdut.xslice.lbl0_lo) v(xdut.rwl0_0) v(xdut.rwl0_8) v(rd0) v(selected_hi) v(selected_lo)

* SELECTED LINES
* A .meas window cannot start at a measured time, so each line is copied one supply higher until its
* word line passes 10% (fully added back by 11%), and the minima are taken over the copies.
Bselected_hi selected_hi 0 V=v(xdut.xslice.lbl0_hi)+{vdd}*(1-min(1,max(0,(v(xdut.rwl0_0)/{vdd}-0.1)*100)))
Bselected_lo selected_lo 0 V=v(xdut.xslice.lbl0_lo)+{vdd}*(1-min(1,max(0,(v(xdut.rwl0_8)/{vdd}-0.1)*100)))

* ROBUST MODE
.meas tran level_robust_early find v(xdut.xslice.lbl0_hi) when v(xdut.rwl0_0)={0.1*vdd} rise=1 td={t_droop_robust}
.meas tran level_robust_late find v(xdut.xslice.lbl0_lo) when v(xdut.rwl0_8)={0.1*vdd} rise=1 td={t_droop_robust}
.meas tran low_robust_early min v(selected_hi) from={t_droop_robust} to={t_droop_robust+20n}
.meas tran low_robust_late min v(selected_lo) from={t_droop_robust} to={t_droop_robust+20n}
.meas tran peak_robust_hi max v(xdut.xslice.lbl0_hi) from={t_droop_robust} to={t_droop_robust+20n}
.meas tran peak_robust_lo max v(xdut.xslice.lbl0_lo) from={t_droop_robust} to={t_droop_robust+20n}

* FAST MODE
.meas tran level_fast_early find v(xdut.xslice.lbl0_hi) when v(xdut.rwl0_0)={0.1*vdd} rise=1 td={t_droop_fast}
.meas tran level_fast_late find v(xdut.xslice.lbl0_lo) when v(xdut.rwl0_8)={0.1*vdd} rise=1 td={t_droop_fast}
.meas tran low_fast_early min v(selected_hi) from={t_droop_fast} to={t_droop_fast+3.3n}
.meas tran low_fast_late min v(selected_lo) from={t_droop_fast} to={t_droop_fast+3.3n}
.meas tran peak_fast_hi max v(xdut.xslice.lbl0_hi) from={t_droop_fast} to={t_droop_fast+3.3n}
.meas tran peak_fast_lo max v(xdut.xslice.lbl0_lo) from={t_droop_fast} to={t_droop_fast+3.3n}

* DROPS
* The drops from the rail carry their level at zero weight, so that they fail with it when a word line
* never rises.
.meas tran droop_robust_early_line_mv param='(level_robust_early-low_robust_early)*1e3'
.meas tran droop_robust_early_rail_mv param='(vdd-low_robust_early)*1e3+0*level_robust_early'
.meas tran droop_robust_late_line_mv param='(level_robust_late-low_robust_late)*1e3'
.meas tran droop_robust_late_rail_mv param='(vdd-low_robust_late)*1e3+0*level_robust_late'
.meas tran droop_fast_early_line_mv param='(level_fast_early-low_fast_early)*1e3'
.meas tran droop_fast_early_rail_mv param='(vdd-low_fast_early)*1e3+0*level_fast_early'
.meas tran droop_fast_late_line_mv param='(level_fast_late-low_fast_late)*1e3'
.meas tran droop_fast_late_rail_mv param='(vdd-low_fast_late)*1e3+0*level_fast_late'
.meas tran droop_mv param='max(max(droop_robust_early_line_mv,droop_robust_early_rail_mv),max(droop_robust_late_line_mv,droop_robust_late_rail_mv))'
.meas tran droop_fast_mv param='max(max(droop_fast_early_line_mv,droop_fast_early_rail_mv),max(droop_fast_late_line_mv,droop_fast_late_rail_mv))'

* PEAKS ABOVE THE RAIL
.meas tran overshoot_robust_hi_mv param='(peak_robust_hi-vdd)*1e3'
.meas tran overshoot_robust_lo_mv param='(peak_robust_lo-vdd)*1e3'
.meas tran overshoot_fast_hi_mv param='(peak_fast_hi-vdd)*1e3'
.meas tran overshoot_fast_lo_mv param='(peak_fast_lo-vdd)*1e3'

* READS
.meas tran droop_read_robust find v(rd0) at={t_droop_robust+19.9n}
.meas tran droop_read_fast find v(rd0) at={t_droop_fast+3.2n}

* The step is bounded at 50 ps here, not at the 1 ns of the other benches: a just-written middle node
* charges from below 0 V within a few hundred ps of its word line, and at ss a 1 ns bound read 12.5 mV of
* droop where 20 ps read 18.5 mV and 10 ps 18.6 mV (Design failures, Droop under-read with a 1 ns step bound).
* On this deck 50 ps reads droop_mv and droop_fast_mv within 0.7% of 20 ps at ff_hot and ss in half the
* time points, and 100 ps moved droop_fast_mv at ss by 2.7% (MOBRA simulation time).
.tran 20p {t_stop} 0 50p

* Device bypass is off here: it skips the devices of the slowly moving lines, and moved the smaller drops
* by up to 7% at ss and ff_hot.
.option bypass=0
.include common/run.inc
