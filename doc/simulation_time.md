# MOBRA simulation time

The cost of the CI run by bench and run, and the levers tried on it, each measured before and after.

The decks' control blocks end with `rusage all`, and `python3 -m mobra.runtimes build/signoff/mobra` turns the
logs of a run into a table by bench. `.ci/run` prints that table for both configurations and its own CPU
and wall minutes (user and system time of everything it ran). Each ngspice run is one thread, so its
elapsed seconds are its CPU seconds. The table below sets the clean-clone `.ci/runs` of 45a68a7, 432afdd,
2f12e7f and 4b31354 beside that of f88175a, all pinned to two cores of this machine (`taskset -c 0,1 bash
.ci/run`, so two runs at once). The model bench's runs are summed from their own logs, which the runtimes
table does not read. The budgets are those of the architecture (Budgets, simulation time).

CPU minutes of each bench in the five runs, and CPU seconds and time points of each run of 4b31354. 2f12e7f
added the new bit-line heads (320 devices more in a whole-macro deck, 40 more in the critical slice), and
4b31354 the preloaded array and the droop deck's 50 ps step bound (Levers measured on the decks of 92cab0c):

| Bench | Runs | Devices, f88175a, 432afdd and 2f12e7f on | f88175a | 45a68a7 | 432afdd | 2f12e7f | 4b31354 | CPU s a run, 4b31354 | Time points at tt, 2f12e7f and 4b31354 | Budget (architecture) |
|---|---|---|---|---|---|---|---|---|---|---|
| checkerboard | 5 | 5,384, 5,204 and 5,522 | 109.1 | 85.6 | 98.4 | 102.9 | 96.2 | 1,001 to 1,302 | 9,313 and 9,313 | 15 minutes a run |
| read_access | 32 | 1,544, 1,364 and 1,382 | 29.2 | 15.2 | 20.8 | 26.8 | 19.9 | 46 and 62 at ss, 27 to 47 a sample | 894 and 894 a sample | 1.2 minutes a run |
| wake | 5 | 1,705, 1,505 and 1,523 | 14.4 | 12.5 | 10.1 | 15.0 | 8.5 | 94 to 116 | 5,922 and 4,617 | 3 minutes a run |
| power | 1 | as checkerboard | 11.9 | 9.1 | 8.6 | 11.7 | 7.4 | 441 | 4,265 and 2,241 | 15 minutes for the three |
| leakage | 1 | as checkerboard | 10.4 | 9.3 | 9.3 | 12.3 | 8.2 | 493 | 4,892 and 3,157 at ff_hot | |
| pattern | 1 | as checkerboard | 6.4 | 3.4 | 5.4 | 4.2 | 5.0 | 299 | 1,481 and 1,481 | |
| droop | 21 | 804 and 826 | 6.6 | 7.3 | 10.6 | 10.5 | 7.2 | 14 to 43 | 3,121 and 1,560 at ff_hot | 0.8 minutes a run |
| model | 5 | | 7.8 | 11.0 with the next row | 7.5 | 10.8 | 8.5 | 84 to 118 | | 40 minutes with the next row |
| column configuration, build, layout, pytest, faults, sequencer and flow | | | 4.3 | | 7.3 | 6.9 | 5.1 | | | |
| whole .ci/run, CPU minutes | | | 200.1 | 153.9 | 178.1 | 201.2 | 165.9 | | | 200 |
| whole .ci/run, wall minutes on two cores | | | 101.2 | 78.0 | 90.9 | 102.3 | 84.0 | | | 100 |

The clean-clone `.ci/run` of 4b31354 took 165.9 CPU-minutes (user 163.9, system 2.0) and 84.0 minutes of
wall time on two cores, with SIGNOFF PASS for both configurations, all four planted faults caught and 356
tests passed. The preload took 47% of the time points from power, 35% from leakage and 22% from wake, and
the droop deck's bound half of its points. The checkerboard and read_access simulated the same decks as in
2f12e7f, with the same time points, and took 7% and 26% less CPU (pattern 19% more), so part of the 35.3
CPU-minutes between the two runs is this machine's speed. The benches whose decks changed (wake, power,
leakage and droop) came down by 18.2 CPU-minutes, and the others, the model included, by 16.9. The figures of the
two runs are the same except where the levers moved them: droop_mv 64.3 to 64.7 mV, parked leakage 0.1930
to 0.1909 uA (the read that now sets the output latches) and power 1.7254 to 1.7193 mW.

The redrawn column with both heads adds no device to any deck. The clean-clone `.ci/run` of b933621 (both
heads, mirrored entries) pinned to two cores took 188.4 CPU-minutes and 95.3 minutes, with SIGNOFF PASS for
the macro and SIGNOFF OPEN for the column (its area goal), while a second clean-clone run and the crossings
shared the other six cores: its checkerboard at tt took 1,257 s for 9,213 time points, against 1,137 s for
9,313 in the run of 4b31354. The clean-clone `.ci/run` of 7bd7121 on six cores took 182.7 CPU-minutes and
62.6 minutes with the same verdicts.

The decks of 7bd7121 ran twice more, unchanged, in the clean-clone `.ci/run`s of c57e285 and d67372c on all
eight cores, about 90 minutes apart with nothing else of ours running. Both simulated the same time points
(the checkerboard at tt 9,219) and gave the same figures, but took 177.0 and 219.9 CPU-minutes (38.2 and
46.7 minutes of wall time): the checkerboard at tt 1,093 against 1,398 s, pattern 216 against 411 s and all
ngspice runs 160.6 against 202.1 minutes. The second run is over the architecture's 200 CPU-minutes on this
machine's speed alone.

The clean-clone `.ci/run` of 04ee41f, whose drawn column differs from that of 7bd7121 only in its tap
implants and extracts to the same netlist, ran the same decks and time points on eight cores and gave the
same figures and verdicts. It took 306.7 CPU-minutes and 66.8 minutes of wall time, with the checkerboard at
tt 1,907 s and all ngspice runs 275.5 minutes. Pattern at tt, run alone on the idle machine right after it,
took 380 s for its 1,487 time points, against 216 s inside the run of c57e285, so the machine ran about 1.75
times slower than on that run. The clean-clone `.ci/run` of cbe1f49, on the same decks, took 290.7
CPU-minutes and 61.8 minutes, with the checkerboard at tt 1,879 s and the same figures and verdicts.

The architecture's 200 CPU-minutes and 100 minutes of wall time on two cores are met by the runs of
45a68a7, 432afdd and 4b31354, and missed by 1.2 CPU-minutes and 2.3 wall minutes by that of 2f12e7f. The
160 that leaves room for the repairs of the read path, the column and the model (design review, case V35)
is met only by 45a68a7, so it stays on signoff/pending (simulation_time) with that best figure. The
checkerboard (1,001 to 1,302 s a run against 900 s) and pattern, power and leakage together (20.6 minutes
against 15) stay over their part budgets on signoff/pending.

The clean-clone `.ci/run` of 2f12e7f took 201.2 CPU-minutes (user 198.8, system 2.4) and 102.3 minutes of
wall time on two cores. Its runs took about the time points of 432afdd (the checkerboard at tt 9,313
against 9,264) with 6% more devices, but 20 to 40% more CPU a run (power 705 against 514 s, wake 153 to 206
against 94 to 141 s). The clean-clone `.ci/run` of 432afdd took 178.1 CPU-minutes and 90.9 minutes. The
same decks at 45a68a7, started 81 minutes earlier on the same two cores, took 153.9 CPU-minutes and 78.0
minutes with the same time points, but that run's last step failed: the runtimes table could not read the
sample stop of read_access (doc/failures.md). Runs on all 8 cores cost more CPU, as up to four runs share
the machine: 200.4 CPU-minutes for 48fee81 (the decks of 432afdd) and 198.0 for a7c0fb3 (those of 2f12e7f).

The first landing's levers took one checkerboard run at tt from 1,373 s of CPU for 12,957 time points with
6,300 devices (6569e71) to 835 s on the same machine: kit buffers in place of the flip-flops of inputs that
no race measures, buf_2 loads on the rd pins past bit 0, a 1 ns step bound, fewer idle cycles, the same-edge,
zero-among-ones and wake cases on the critical slice, and droop on a column rig. After the column was drawn,
a reduced extracted netlist (parallel and supply capacitors merged, couplings under 0.01 fF grounded, 292 in
place of 500 a column) cut the checkerboard's analysis at tt by only 2 to 3%, and even with every coupling
grounded it took 1,130 s against 1,171 to 1,290 s with Magic's netlist, so it was not kept. A looser
truncation tolerance (trtol 14 against 7) cut the time points of a read_access run at tt from 1,784 to 1,290
but its CPU only from 69 to 63 s, and moved robust access by 3.2% and one race by 52 ps, so it was not kept
either.

## Levers measured on the decks of b5ef9fb

Each pair of runs below was started at the same moment with `signoff sim` at one corner, among 6 to 10 runs
sharing 8 cores of this machine, so the CPU of the two runs of a pair compares, and not across pairs.

Device bypass (`bypass=1` in the [spice] options) was kept where bit counts stayed the same, timings moved by
less than 2 ps or 0.5%, and currents, power and droop by less than 2%. Elsewhere the deck turns it off with an
`.option bypass=0` line of its own.

| Bench, corner | Figure | Without bypass | With bypass | CPU s without / with | Bypass |
|---|---|---|---|---|---|
| checkerboard, ss | bits correct, fast and robust | 1024 and 1024 | 1024 and 1024 | 1,851 / 1,639 | on |
| | t_access_fast_ns, write_margin_ps | 1.5864 ns, 2623.3 ps | 1.5872 ns, 2623.0 ps | | |
| | the five races | | within 0.2 ps | | |
| pattern, tt | bits correct | 128 | 128 | 469 / 415 | on |
| power, tt | power_mw | 1.7866 | 1.7866 | 928 / 811 | on |
| wake, ss | every count and bit figure | | unchanged | 249 / 202 | on |
| | race_sleep_ps | 4091.6 | 4091.7 | | |
| read_access, ss, -40 C | race_read_latch_hold_ps | 487.3 | 500.7 | 108 / 106 | off |
| | t_access_fast_ns | 1.67845 | 1.67836 | | |
| leakage, ff_hot | i_parked_toggling_ua | 0.3300 | 0.3386 | 965 / 825 | off |
| | i_parked_ua, i_idle_ua | 0.1882, 63.227 | 0.1889, 63.231 | | |
| model, ff_hot | access_fast_ns, stage_output_ps | 0.9959, 177.2 | 1.0032, 184.0 | | off |
| model, ss | access_fast_ns | 1.6370 | 1.6368 | | off |
| droop, ff_hot and ss | droop_mv | 1.50 | 1.30 and 1.19 | | off |

The droop pair is from f88175a, where the droop deck's own `.option bypass=0` also gave 1.5019 mV. The read_access
pair was run before the clock-pin load below was added, and the model's comparison covers its block runs.

The read addresses and enables came from ten dfxtp_1 of 24 devices each. Only ra0_1 still does, because the
read-latch hold race is timed at its latch, and the other nine come through buf_1 of 4 devices. That takes
180 devices from every whole-macro deck (5,384 to 5,204) and from read_access (1,544 to 1,364), and 200 from
wake (1,705 to 1,505). The nine flip-flops' clock pins stay on clk as 16.1 fF. Without them the sharper clk
edge read fast access 20 ps early (doc/failures.md). A flip-flop's D input now moves on the falling edge
before the edge that launches it, so its PWL corners are the clock's. On read_access at ss and -40 C, without
bypass:

| Figure | f88175a | buf_1, no clock-pin load | buf_1 and 16.1 fF on clk |
|---|---|---|---|
| t_access_fast_ns | 1.6981 | 1.6785 | 1.7001 |
| t_access_robust_ns | 1.6952 | 1.6863 | 1.7066 |
| stage_clock_ps | 666.1 | 655.0 | 667.9 |
| race_precharge_off_ps | 168.7 | 169.5 | 166.8 |
| race_precharge_on_ps | 599.8 | 614.9 | 558.9 |
| race_read_latch_open_ps | 659.7 | 669.1 | 629.4 |
| race_read_latch_hold_ps | 495.8 | 487.3 | 481.3 |
| time points | 1,735 | 1,647 | 1,704 |

The races at the falling edge moved by 14 to 41 ps, far inside margins of hundreds of ps. Part of that is the
test bench's own switching. On the f88175a deck, moving only the flip-flops' D edges to the falling edge moved
race_precharge_on_ps to 619.1 ps, so D inputs switching among the precharge events had held it back by 19 ps.
The rest follows the buffered address edges, which now reach the input latches about 150 ps earlier. Neither
is numerical. A redundant PWL corner on the f88175a deck moved no race by more than 0.2 ps, and a 0.2 ns step
bound in place of 1 ns moved them by up to 11 ps.

A mismatch sample of read_access stops after the six fast reads, since the spread and the four races need no
more. In one run at tt a sample took 908 time points and 33 s of analysis, against 1,818 and 69 s for the
whole deck.

Tried and not kept:

- Leakage with a 10 ns step bound: parked and idle current unchanged (0.18742 and 63.224 uA), CPU 796 to
  682 s, but the current with wa and wd toggling went from 0.382 to 0.470 uA. That figure is the average of
  large switching currents over six cycles and has no row. It read 0.330, 0.350 and 0.382 uA on decks that
  differ only in the test bench, so it is not resolved to better than about a tenth.
- A parked window earlier than 1.3 us: the parked current over 90 ns windows read 0.1924, 0.1893, 0.1880 and
  0.1874 uA at 400, 700, 1,000 and 1,300 ns into park. The split by block needs the settled state, and the
  saving at most 1.5 CPU-minutes, so the window stays.
- Newton and step-control options on read_access at ss and -40 C, with bypass (before the deck turned it off):

  | Change | Time points | Rejected | Newton iterations | Largest figure move |
  |---|---|---|---|---|
  | none | 1,642 | 345 | 8,579 | |
  | rshunt=1e12 | 1,632 | 340 | 8,432 | 1.8 ps |
  | abstol=1e-11 and vntol=1e-5 | 1,644 | 350 | 8,344 | 2.2 ps |
  | vntol=1e-5 | 1,641 | 348 | 8,337 | 7.6 ps |
  | source edges of 0.2 ns | 1,707 | 405 | 8,741 | 28.5 ps |
  | method=gear | 2,698 | 674 | 12,333 | 14.8 ps |

  None saves more than 3% of the iterations, which is inside the spread of identical runs. The rejected
  points fall in the 2.5 to 3 ns after each clock edge, where the clock generator's delay line, reset
  pulses and latch clocks switch. Nodes held at a rail by a strong device (the delay line, clk_mid, the
  flip-flops' inner nodes) ring under the trapezoidal rule once the step grows, and the step is then
  rejected at the next event. Gear damps that but costs more points. A reference run with reltol=1e-4 gave
  fast access 17 ps and robust access 22 ps lower than the default tolerance, so the decks' figures carry
  an integration error of that size, which a re-baselining against a converged reference would remove.

## Levers measured on the decks of 92cab0c

Each pair below was run with `signoff sim` at one corner on this machine. The figures of a pair compare;
the CPU seconds compare only where both runs were started at the same moment, and the time points and
Newton iterations, which do not depend on the machine's load, always do.

The droop deck's step bound went from 20 to 50 ps. Pairs started at the same moment, nominal process:

| Corner | Step bound | droop_mv | droop_fast_mv | Time points | CPU s |
|---|---|---|---|---|---|
| ff_hot | 20 ps | 64.331 | 82.791 | 3,121 | 27.0 |
| ff_hot | 50 ps | 64.737 | 83.016 | 1,560 | 17.0 |
| ff_hot | 100 ps | 64.830 | 83.105 | 1,140 | 15.0 |
| ss | 20 ps | 29.723 | 38.815 | 3,109 | 23.3 |
| ss | 50 ps | 29.752 | 38.543 | 1,443 | 14.5 |
| ss | 100 ps | 29.432 | 37.770 | 1,047 | 15.4 |

At 50 ps both figures stay within 0.7% of 20 ps at both corners, and the 20 mismatch samples at ff_hot read
63.35 to 66.30 mV against 63.01 to 65.91 mV in the clean-clone run of 2f12e7f. At 100 ps droop_fast_mv at
ss moved by 2.7%, so the bound is 50 ps.

Power, leakage and wake now start with the array's contents held by `.ic` on each cell's q node
(`preload` of a program in mobra/stimulus.py), in place of the write cycles that only filled it:

- Power keeps the last cycle of its fill pass (write entry 15, read entry 14) before the 12-cycle window,
  so that the window starts from the same inputs and outputs. 32 cycles became 17.
- Leakage drops its 16 write cycles and keeps its write inputs where the fill left them (wa 15, wd AAAA).
- Wake preloads the twelve entries that no case writes with the words of the zero-among-ones case, so
  that the fill writes only the four entries that the cases wrote, in free cycles of the write port.

| Bench, corner | Figure | Cycles written | Preloaded | Time points | Newton iterations |
|---|---|---|---|---|---|
| power, tt | power_mw | 1.7254 | 1.7193 | 4,265 and 2,241 | 21,872 and 11,531 |
| | bits correct | 416 | 416 | | |
| leakage, ff_hot | i_parked_ua | 0.19105 | 0.19094 | 5,023 and 3,157 | 19,961 and 11,244 |
| | i_idle_ua | 64.222 | 64.201 | | |
| | i_parked_toggling_ua (no row) | 0.4074 | 0.4106 | | |
| | parked current by block | | within 0.0001 uA a block | | |
| wake, tt | every count and bit figure | | unchanged | 5,922 and 4,617 | 28,274 and 22,177 |
| | race_sleep_ps | 3682.66 | 3682.72 | | |
| wake, ss | every count and bit figure | | unchanged | 5,633 and 4,368 | 28,694 and 22,362 |
| | race_sleep_ps | 4095.54 | 4095.55 | | |

The power and wake runs without preload are those of the clean-clone run of 2f12e7f. The leakage pair holds the read of entries 0 and 1 below in both runs. The runs took
705 and 381 s (power), 617 and 494 s (leakage) and 153 and 98 s (wake at tt), but not at the same moments.

- Setting qb as well as q held the same states, but the operating point of the leakage deck at ff_hot then
  fell back on gmin stepping and took 147 s, against 43 s with q alone and about 2 s with no initial
  conditions. `.nodeset` in place of `.ic` also needed gmin stepping and moved i_idle_ua by 0.4%.
- The leakage program read nothing, so each merge's output latch held whatever state the operating point
  at time 0 gave it. A first preload moved the parked current from 0.1930 to 0.1883 uA, all of it in the
  merge block (doc/failures.md). The program now reads entries 0 and 1 before its idle interval, so rd0
  holds 5555 and rd1 AAAA through idle and park, and the two runs above agree.

Tried and not kept: the 30 buf_2 loads on rd pins past bit 0 as 11.73 fF capacitors (their A pin in the tt
Liberty and 10 fF of wire), 180 devices fewer in each whole-macro deck. The checkerboard then took 1,044
against 1,036 s of analysis at tt and 1,106 against 1,141 s at ss, started at the same moment, with more
time points at both corners (9,356 against 9,313 and 9,447 against 9,443): the loads are bypassed while
they hold. Its worst access moved by 6 and 7 ps at ss.

## Levers of the run cost

The levers of earlier landings are below, and those of b5ef9fb and 92cab0c above. Each lever below was measured alone on one machine, before and after, with `signoff sim` at one corner.

| Figure | Before | After | Run |
|---|---|---|---|
| pattern bits correct, tt | 128 | 128 | pattern at tt, 4d14754 |
| power, tt | 1.62 mW | 1.625 mW | power at tt, 4d14754 |
| parked leakage, ff_hot | 0.180 uA | 0.182 uA | leakage at ff_hot, 915b633 |
| parked leakage with wa and wd toggling, ff_hot | 0.23 uA (18 cycles averaged) | 0.25 uA (6 cycles) | leakage at ff_hot, 915b633 |
| race_read_latch_hold_ps, checkerboard, tt | 332 ps | 318 ps | checkerboard at tt, 6569e71 and 915b633 |
| race_precharge_off_ps, checkerboard, tt | 144 ps | 155 ps | as above |
| robust droop, ff_hot | 6.2 mV (critical slice) | 8.0 mV (column rig) | droop at ff_hot, 915b633 |
| robust droop, column rig, ss | 12.5 mV (1 ns step bound) | 18.5 mV (20 ps) | droop at ss, 9e77a90 and 7f843e8 |
| robust droop, column rig, ff_hot | 7.9 mV (1 ns step bound) | 7.6 mV (20 ps) | droop at ff_hot, as above |

The read-latch hold race moved by 14 ps because the address flip-flops now drive a macro whose other inputs
come through buf_1. The droop moved because the column rig has the real decoder word-line drivers and no
input latches. The droop deck alone went back to a tight step bound, because the 1 ns bound stepped over
the dip of a just-written middle node at ss (doc/failures.md). Every figure stays far inside its limit.
