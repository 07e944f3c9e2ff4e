MOBRA read access on the critical slice, clock pin to loaded rd output
.include common/slice.inc
.include common/clock.inc
.include ../build/stim/read_access.inc

* WRITE DATA
* The program's one write-data bit is named wd and the slice's pin wd_0, so a short wire joins them.
Rwire_wd wd wd_0 1

* ACCESS TIMES
* Each read is timed from the macro's clk pin to its rd pin at half supply, on both ports: a 1 after
* a 0, a 0 after a 1 (the reset pulse), and a 1 written by the same edge.
.save v(clk) v(rd0_0) v(rd1_0)
.meas tran fast_settled_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_settled-1n} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_fast_settled}
.meas tran fast_settled_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_settled-1n} targ v(rd1_0) val={0.5*vdd} rise=1 td={t_fast_settled}
.meas tran fast_zero_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_zero-1n} targ v(rd0_0) val={0.5*vdd} fall=1 td={t_fast_zero}
.meas tran fast_zero_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_zero-1n} targ v(rd1_0) val={0.5*vdd} fall=1 td={t_fast_zero}
.meas tran fast_written_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_written-1n} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_fast_written}
.meas tran fast_written_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_fast_written-1n} targ v(rd1_0) val={0.5*vdd} rise=1 td={t_fast_written}
.meas tran t_access_fast_ns param='max(max(max(max(max(fast_settled_0_0,fast_settled_1_0),fast_zero_0_0),fast_zero_1_0),fast_written_0_0),fast_written_1_0)*1e9'

* ROBUST READS
* A mismatch sample (MC_MM_SWITCH 1 in the kit's header) stops after the fast reads, since its rows need
* only those and the races. Its robust measures then find nothing, and so does t_access_robust_ns, which
* rests on them (signoff/mobra.toml lets the six fail).
.param t_end={t_stop - MC_MM_SWITCH*(t_stop - t_fast_written_end)}
.meas tran robust_settled_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_settled-1n} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_robust_settled}
.meas tran robust_settled_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_settled-1n} targ v(rd1_0) val={0.5*vdd} rise=1 td={t_robust_settled}
.meas tran robust_zero_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_zero-1n} targ v(rd0_0) val={0.5*vdd} fall=1 td={t_robust_zero}
.meas tran robust_zero_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_zero-1n} targ v(rd1_0) val={0.5*vdd} fall=1 td={t_robust_zero}
.meas tran robust_written_0_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_written-1n} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_robust_written}
.meas tran robust_written_1_0 trig v(clk) val={0.5*vdd} rise=1 td={t_robust_written-1n} targ v(rd1_0) val={0.5*vdd} rise=1 td={t_robust_written}
.meas tran t_access_robust_ns param='max(max(max(max(max(robust_settled_0_0,robust_settled_1_0),robust_zero_0_0),robust_zero_1_0),robust_written_0_0),robust_written_1_0)*1e9'

* STAGES OF THE SETTLED FAST READ, PORT 0 BIT 0
.save v(xdut.evl) v(xdut.rwl0_9) v(xdut.xslice.lbl0_lo) v(xdut.xslice.hit0)
.meas tran clock trig v(clk) val={0.5*vdd} rise=1 td={t_fast_settled-1n} targ v(xdut.evl) val={0.5*vdd} rise=1 td={t_fast_settled-1n}
.meas tran word_line trig v(xdut.evl) val={0.5*vdd} rise=1 td={t_fast_settled-1n} targ v(xdut.rwl0_9) val={0.5*vdd} rise=1 td={t_fast_settled-1n}
.meas tran bit_line trig v(xdut.rwl0_9) val={0.5*vdd} rise=1 td={t_fast_settled-1n} targ v(xdut.xslice.lbl0_lo) val={0.5*vdd} fall=1 td={t_fast_settled}
.meas tran merge trig v(xdut.xslice.lbl0_lo) val={0.5*vdd} fall=1 td={t_fast_settled} targ v(xdut.xslice.hit0) val={0.5*vdd} rise=1 td={t_fast_settled}
.meas tran output trig v(xdut.xslice.hit0) val={0.5*vdd} rise=1 td={t_fast_settled} targ v(rd0_0) val={0.5*vdd} rise=1 td={t_fast_settled}
.meas tran stage_clock_ps param='clock*1e12'
.meas tran stage_word_line_ps param='word_line*1e12'
.meas tran stage_bit_line_ps param='bit_line*1e12'
.meas tran stage_merge_ps param='merge*1e12'
.meas tran stage_output_ps param='output*1e12'

* RACES OF AN ORDINARY CYCLE
* Measured as the checkerboard measures them on the macro, at the edge where the settled read of
* entry 9 evaluates and the flip-flops launch the read of entry 6.
.save v(xdut.pch_b) v(xdut.rlat) v(xdut.rlat_b) v(xdut.xlat_ra0_1.d_2)
.meas tran precharge_off trig v(xdut.pch_b) val={0.9*vdd} rise=1 td={t_fast_settled-1n} targ v(xdut.rwl0_9) val={0.1*vdd} rise=1 td={t_fast_settled-1n}
.meas tran race_precharge_off_ps param='precharge_off*1e12'
.meas tran precharge_on trig v(xdut.rwl0_9) val={0.1*vdd} fall=1 td={t_fast_settled} targ v(xdut.pch_b) val={0.9*vdd} fall=1 td={t_fast_settled}
.meas tran race_precharge_on_ps param='precharge_on*1e12'
.meas tran read_latch_open trig v(xdut.rwl0_9) val={0.1*vdd} fall=1 td={t_fast_settled} targ v(xdut.rlat) val={0.1*vdd} rise=1 td={t_fast_settled}
.meas tran race_read_latch_open_ps param='read_latch_open*1e12'

* READ-LATCH HOLD ON BOTH EDGES
* A rising address is stopped by rlat falling at the input stage's NMOS, a falling one by rlat_b rising at
* its PMOS, so each edge is timed from its own gate near the point where that device turns off. ra0_1
* rises at the fast_settled edge and falls at the address_fall edge, where the read of entry 6 evaluates.
.meas tran read_latch_hold_rise trig v(xdut.rlat) val={0.1*vdd} fall=1 td={t_fast_settled-1n} targ v(xdut.xlat_ra0_1.d_2) val={0.1*vdd} rise=1 td={t_fast_settled-1n}
.meas tran read_latch_hold_fall trig v(xdut.rlat_b) val={0.9*vdd} rise=1 td={t_address_fall-1n} targ v(xdut.xlat_ra0_1.d_2) val={0.9*vdd} fall=1 td={t_address_fall-1n}
.meas tran race_read_latch_hold_rise_ps param='read_latch_hold_rise*1e12'
.meas tran race_read_latch_hold_fall_ps param='read_latch_hold_fall*1e12'
.meas tran race_read_latch_hold_ps param='min(read_latch_hold_rise,read_latch_hold_fall)*1e12'

* LOCAL BIT LINES ABOVE THE SUPPLY
* Peaks in percent of the supply: the highest of the four lines from the first clock edge to the end, and
* that of the upper lines while the lower half reads FFFF from entry 9 on both ports.
.save v(xdut.xslice.lbl0_lo) v(xdut.xslice.lbl0_hi) v(xdut.xslice.lbl1_lo) v(xdut.xslice.lbl1_hi)
.meas tran lbl0_lo_max max v(xdut.xslice.lbl0_lo) from=3n to={t_end}
.meas tran lbl0_hi_max max v(xdut.xslice.lbl0_hi) from=3n to={t_end}
.meas tran lbl1_lo_max max v(xdut.xslice.lbl1_lo) from=3n to={t_end}
.meas tran lbl1_hi_max max v(xdut.xslice.lbl1_hi) from=3n to={t_end}
.meas tran line_overshoot_pct param='(max(max(lbl0_lo_max,lbl0_hi_max),max(lbl1_lo_max,lbl1_hi_max))-vdd)/vdd*100'
.meas tran lbl0_idle_max max v(xdut.xslice.lbl0_hi) from={t_fast_settled} to={t_fast_settled_end}
.meas tran lbl1_idle_max max v(xdut.xslice.lbl1_hi) from={t_fast_settled} to={t_fast_settled_end}
.meas tran idle_overshoot_pct param='(max(lbl0_idle_max,lbl1_idle_max)-vdd)/vdd*100'

* KEEPER LEG B IN FAST MODE
* Its gate must sit at the supply through the fast reads, neither pulled down nor pumped above it. The node
* is probed in the port-1 head of the lower column by its extracted name (xhead1.keep_b in the schematic).
.save v(xdut.xslice.xlower.xhead1_keep_b)
.meas tran leg_b_gate_max max v(xdut.xslice.xlower.xhead1_keep_b) from=3n to={t_fast_written_end}
.meas tran leg_b_gate_min min v(xdut.xslice.xlower.xhead1_keep_b) from=3n to={t_fast_written_end}
.meas tran leg_b_gate_over_mv param='(leg_b_gate_max-vdd)*1e3'
.meas tran leg_b_gate_under_mv param='(vdd-leg_b_gate_min)*1e3'

* START FROM ZERO
* The operating point of the slice fails in every run, and the transient that ngspice then falls back on
* took over 20 minutes in some mismatch samples. The run therefore starts with every node at 0 V and the
* sources at their first values (uic). Every entry that is read is written first, and 3 ns of settling
* lie ahead of the first clock edge.
.tran 100p {t_end} 0 1n uic

* Device bypass is off here: at ss and -40 C it moved race_read_latch_hold_ps from 487.3 to 500.7 ps.
.option bypass=0
.include common/run.inc
