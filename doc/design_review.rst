Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported the faults below, each with its failing
case. A second reading of the plan added C1 to C4, and a review of the first landing and of the plan of the
later work added V1 to V11. Of the cases from the review of the third landing and of the revised plan, V12 to V19, V30 to V33 are built and in the table, and the others are not built yet. A review of the cost of a run on a 2-core machine added V35. A reading of the documents against the sequencer and the droop deck added V36. The last
column names the bench or test that covers the case in this project. Figures come from the runs named with the results in the project overview.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Parked leakage at ff, 1.98 V, 125 C over 5 uA once word-line drivers, precharge devices and cell
       pull-ups are counted by their off PMOS width.
     - breaks parked_leakage
     - hvt pull-ups at L 1.0 in the cell, standard-threshold precharge and keepers at L 0.5 and 1.0, hvt
       PMOS in every logic gate, no floating word line or cell supply. No block sits behind a sleep header.
     - leakage bench at ff_hot: i_parked_ua, and its split by block (block_*_ua) and by device type
       (type_*_ua), charged to each device by the power it takes in the settled parked state
   * - R2
     - Clock pin to word line at ss, -40 C, too slow with a NOR4 final gate and an unbudgeted 125 C.
     - costs margin
     - Active-high predecode with the enable folded in, final NAND3 with the phase clock at the output end
       of its stack, inverting word-line driver.
     - read_access at ss, -40 and 125 C, with its stage delays printed
   * - R3
     - Read-latch hold at ff. A park hold gate in front of the macro's clock lets the pipeline's next
       address through the read latches and fires a second word line.
     - breaks function
     - hold is a macro pin gating clk in the first stage of mobra_clkgen. The read latches close one NOR3
       after the clk pin and have a two-stage hold delay at L 0.35 on their inputs.
     - race_read_latch_hold_ps in the checkerboard, every corner; inputs launched by dfxtp_1 in every bench
   * - R4
     - Read latches reopening before the word lines close, so a runt word-line pulse sets a latch that
       holds 0.
     - breaks function
     - Read latches open only after a delay line longer than the word-line fall. The output latch sets
       only while the evaluate clock and its port's latched enable are high.
     - race_read_latch_open_ps in the checkerboard; back-to-back reads of 0000 then FFFF in the pattern
   * - R5
     - Droop beyond leakage: a just-written 0 shares charge with its stack's middle node, and full-swing
       neighbours couple into the line.
     - breaks droop_robust
     - Write bit lines are driven only while clk is low. The droop bench has worst data, a just-written 0
       and port 1 discharging its line in the same half, read once while precharge charge still holds the
       line above the rail and once after the line has settled at the rail.
     - droop bench (droop_mv, droop_fast_mv)
   * - R6
     - Asynchronous reset while a write word line is up cuts the low phase and overlaps sleep with
       precharge.
     - breaks function
     - rst_n acts on the state register only. hold and sleep are flip-flop outputs, and sleep rises only at
       an edge where hold is already high. Wake is taken from the level.
     - wake bench (reset_bits_bad). The Icarus reset test is not built yet.
   * - R7
     - Write latches transparent through park, so toggling write inputs cost 20 to 30 uA.
     - costs standby current
     - The write-latch clock is a NAND3 of the clock, the delayed clock and not hold. The first stage of
       every input latch's hold delay is a NOR with park, so toggling inputs switch nothing inside.
     - leakage bench (i_parked_toggling_ua)
   * - R8
     - The wake row passing with no real read, because every output latch read FFFF in park.
     - a locked row measured falsely
     - The set is qualified by the evaluate clock and the latched enable, so rd holds through park.
     - wake bench reads A5C3 before park and 5A3C first after it on both ports (rd_lost_bits)
   * - C1
     - A read-enable latch behind a sleep header loses its 0 in a long park, so wake sets every output
       latch and rd reads FFFF.
     - breaks function
     - Already handled: no block sits behind a header. The read-enable latches and reset-pulse generators
       are on the permanent supply.
     - wake bench, rd_lost_bits
   * - C2
     - A read launched with a write to the same entry sees a half-restored cell at ss, cold, 150 MHz.
     - breaks function
     - Cell pull-up sized to finish the write within the low phase. The checkerboard reads an entry on
       both ports in the cycle that writes it, with both data changes, and read_access times a 1 written
       by the same edge.
     - wake bench on the critical slice (bits_bad_same_edge_fast, bits_bad_same_edge_robust), read_access
   * - C3
     - The fast-mode keeper is never tested with worst data, so a stored 0 among ones can read as 1.
     - breaks function
     - The checkerboard writes 0000 to entry 0 and FFFF to the other 15, then reads entry 0 on both ports
       in fast mode at every corner.
     - wake bench on the critical slice (bits_bad_zero_among_ones_fast)
   * - C4
     - Withdrawing park during entry delays the first read to three or four cycles.
     - breaks wake_first_read
     - park low cancels entry. At P1 the sequencer returns to active with hold low; at P2 it drops hold,
       keeps sleep low and raises ready at that edge.
     - wake bench, counted from the first edge that sees park low (first_good_read_cycles_cancel_p1 and _p2)
   * - V1
     - The cost of a run: a clean-clone CI run took 102 minutes on 8 cores and about 500 CPU-minutes of
       ngspice, against a CI machine of 2 cores that stops at 120 minutes.
     - blocks every later landing
     - Inputs that no race measures are driven through buf_1 and rd pins past bit 0 are loaded by buf_2,
       so the whole-macro decks lose about 1,300 flip-flop devices. A 1 ns step bound, fewer idle cycles,
       the same-edge, zero-among-ones and wake cases on the critical slice, droop on a column rig.
     - .ci/run prints its CPU and wall minutes and the cost of every ngspice run by bench
       (python3 -m mobra.runtimes); the table by bench in MOBRA simulation time
   * - V2
     - read_access, droop and the races are judged on rigs whose other slices are capacitors, and nothing
       compared a rig with the whole macro.
     - a locked row measured on an unchecked rig
     - The checkerboard prints the whole macro's fast-mode read access, clk pin to the last rd bit, at
       every corner, held by a row of our own to 3.0 ns.
     - checkerboard (t_access_fast_ns, row checkerboard_access_fast); the slice and the whole macro are
       compared in MOBRA read path results
   * - V3
     - The races had no mismatch run, and read-latch hold is fastest at ff, -40 C, 1.98 V, which no corner
       has.
     - can break function unseen
     - read_access prints the four races of ordinary cycles and rows of our own hold each positive in
       every one of its 30 mismatch samples at tt. The ff cold crossing is run.
     - read_access race rows with 30 samples; doc/crossings.md (ff_cold_high)
   * - V4
     - No crossing run of slow and hot, fast and hot at low supply, fast and cold at high supply, sf and fs
       at the other temperature, or passives against transistors.
     - corners not closed
     - make crossings runs the shortest bench of each block at each crossing, outside CI. The netlists
       hold no kit resistor or capacitor, so the passive crossings need no run.
     - doc/crossings.md, written by scripts/crossings.py
   * - V5
     - Run times were read from file times, because a control block ending with quit prints no totals.
     - a figure not from its run
     - Every control block runs rusage before quit. .ci/run prints the CPU minutes of all that it runs.
     - .ci/run output; python3 -m mobra.runtimes fails on a log without rusage
   * - V6
     - mobra/programs.py and mobra/stimulus.py imported each other.
     - style
     - The command line lives in mobra/programs.py (python3 -m mobra.programs), above the stimulus writer.
     - the import graph
   * - V7
     - Once the column is extracted, the leakage probes written from spice/*.sp name devices that the
       extracted netlist lacks.
     - breaks a met row
     - The leakage probes are written from the extracted column (signoff extract) with the other blocks
       from their subcircuits, and the split is checked against the netlist of the run itself
       (its cells.spice), so a device of one netlist missing in the other fails the run.
     - leakage bench at ff_hot on the extracted column (clean-clone CI run of d2f5133); tests/test_leakage.py
   * - V8
     - The locked sample counts and five checkerboard corners set a floor near 200 CPU-minutes at the old
       cost a run.
     - a target that cannot be met
     - A budget by bench (checkerboard 15 CPU-minutes a corner, read_access 1.2 a run, droop 0.8 a run),
       met by the levers of V1.
     - the table by bench in MOBRA simulation time
   * - V9
     - The budget covered one configuration and a sum of logs, which misses command benches and fault
       copies.
     - CI times out when the last parts land
     - .ci/run measures the CPU of everything it runs, children included.
     - .ci/run output
   * - V10
     - The model refits from the same corner, so a circuit fault moves model and transistors together.
     - a required fault that proves nothing
     - The model's own read access, droop and parked leakage are rows of the project (model_access_fast,
       model_access_robust at ss, model_droop and model_parked_leakage at ff_hot). The planted fault
       evaluate_buffer_minimum shrinks the final evaluate-clock inverter, which the model characterises
       through the column rig, and moves the model's fast access at ss past 3.0 ns.
     - model bench rows; fault evaluate_buffer_minimum
   * - V11
     - Once the column is extracted, a patch to the cell or bit-line head reaches no simulated netlist.
     - circuit faults go uncaught
     - Every bench simulates the column extracted from its layout, and the other blocks from their
       schematics (MOBRA drawn column, Netlists simulated). The planted circuit fault is in the clock generator,
       which stays schematic in every bench, and the planted layout fault is a patch to the layout script.
     - faults sleep_from_robust (signoff/mobra.toml, droop_robust) and port1_gate_on_rwl0
       (signoff/column.toml, lvs), both caught in the clean-clone CI run of 9b600c8
   * - V12
     - One merge output gated the keepers of both halves, so once one half read a 1 the other half's local
       bit line floated and was pumped above the rail (472 mV at ff_hot in a scratch schematic run).
     - reliability of every device on the line
     - Each local bit line drives its own keeper: an inverter of the line gates leg A and a NAND of the line
       and robust gates leg B. The merge output drives only its set stack.
     - rows line_overshoot (checkerboard, every corner) and line_overshoot_mismatch (read_access, 30 samples
       at tt): in the clean-clone CI run of 2f12e7f every line peaked at most 5.69% of the supply above it
       (ff_hot)
   * - V13
     - In fast mode the node between keeper leg B and its series switch floated and was pumped above the
       rail.
     - a floating node in the read path
     - The series switch is gone. Leg B's gate comes from the NAND of the line and robust, which holds it at
       the supply in fast mode.
     - read_access prints leg B's gate in fast mode (leg_b_gate_over_mv, leg_b_gate_under_mv): at most
       6.1 mV above and 28.3 mV below the supply in its 32 runs of the clean-clone CI run of 2f12e7f. Robust
       reads slower than fast at 125 C (1.473 against 1.452 ns at ss); at -40 C the second leg's current is
       too small to show and the two modes lie within 3 ps
   * - V14
     - The read-latch hold race was timed on the NMOS side at half supply, the easier edge.
     - a row that guards the easier edge
     - Both address edges are timed at 10% and 90% (rlat falling against a rising address, rlat_b rising
       against a falling one), and the smaller is printed.
     - rows race_read_latch_hold and race_read_latch_hold_mismatch: the falling edge decides, 40.0 ps at
       ff_hot in the checkerboard of the same run (239.6 ps by the old measure)
   * - V15
     - A per-bit net of the head was drawn as a full-width met1 line, so abutted columns would short the
       merge outputs of all 16 bits, and one column alone passed DRC and LVS.
     - the drawn column cannot tile
     - Every per-bit net stays inside its column. The cell mobra_column_pair places two columns side by side
       at the column's pitch, in the orientation of neighbouring bit slices, with its own schematic, and
       signoff/column.toml runs DRC and LVS on it. The halves do not abut, since the heads and the merge row
       lie between them.
     - signoff/column.toml: DRC and LVS of mobra_column_pair, and the planted fault keep_a_full_width (a
       met1 strap on keep_a across the full width), which the column alone passes and the pair's LVS
       catches, in the clean-clone CI run of b933621
   * - V16
     - The wire from the column's end to the port-1 head and the merge was in no netlist.
     - read access and droop optimistic
     - The port-1 head is drawn in the column beside the port-0 head, so both local bit lines end at their
       own heads and their wire is extracted. The stub to each merge input, not drawn, is 1 fF in
       mobra_bitslice (3 um of met2 at the line's own 0.33 fF/um).
     - read access rows on the extracted column (read_access and checkerboard) in the same run
   * - V17
     - The head-row lines were counted twice: 60 fF estimates in mobra_top beside the wire of the 32
       extracted heads.
     - a race read optimistic
     - Every column draws both heads, so mobra_top carries no estimate on pch_b, sleep and robust, and the
       rigs load them with the wire that the other fifteen slices' heads hold.
     - checkerboard races in the same run
   * - V18
     - The 10T entry was 3.22 x 5.76 um, because entries were translated and each had its own taps and well
       edge.
     - area
     - Entries are mirrored in pairs in y and share tap rows and wells, with every read stack of a port on
       its own side. The entry is 3.22 x 3.79 um and the column with both heads 127.61 um2.
     - goal mobra_column.area_um2 (120 um2 or less), open on signoff/pending at 127.61 um2 with its attempts
   * - V19
     - The column's vss was one 0.14 um met2 track, about 46 ohm a column.
     - read and droop margins on paper
     - vdd and vss are strapped on met3 over the column, with via2 to the met2 supply tracks in every entry.
       By hand the vss strap is 1.6 ohm along the column, and both ports reading in one column raise vss by
       1.1 mV at entry 0 (MOBRA drawn column).
     - MOBRA drawn column; DRC and LVS of the strapped column in the same run
   * - V30
     - Crossings were run on the schematic before the column was drawn, and the whole macro's read access
       was printed only at -40 C.
     - corners closed on an old netlist
     - make crossings runs each block's shortest bench on the netlists that CI simulates, with the extracted
       column, and the whole macro's checkerboard at ss, 125 C and 1.62 V.
     - doc/crossings.md, from the run of f7465c3
   * - V31
     - The droop figure measured the dip as precharge turned off, before the word line moved.
     - a margin that is not what it says
     - Droop is measured from the line's level as the word line passes 10% and from the rail, in a case where
       the word line rises 0.2 ns after precharge turns off and in one where it rises once the line has
       settled (entry 8 of the lower column); the larger is printed, without device bypass.
     - rows droop_robust, droop_robust_mismatch and column_droop_robust: 64.3 mV at ff_hot and 63.0 to
       65.9 mV in the 20 samples in the same run
   * - V32
     - With per-line keepers the idle line still peaks near 100 mV above a 1.98 V rail at ff_hot, and
       read_access never ran at the hot fast corners.
     - a row that fails on stub wire and mismatch
     - The peak of every local bit line above the supply, in percent of the supply, is held to 10% at every
       corner from the checkerboard (all 64 lines) and in the 30 samples of read_access, with the idle
       half's own peak printed beside it.
     - rows line_overshoot and line_overshoot_mismatch, as V12
   * - V33
     - rd0, rd1 and wd run on met4 over the lower column, above the met2 local bit lines.
     - droop and reads disturbed by a full-swing neighbour
     - The met3 supply straps cover the local bit lines. By extraction a met4 line over the column couples
       at most 98 aF to a local bit line, over the gap between two straps, against 205 aF without the straps.
       The droop rig couples each of rd0, rd1 and wd to both lower local bit lines by 98 aF.
     - rows droop_robust and column_droop_robust on the rig in the same run. The droop program moves none of
       the three lines while a lower line holds; by hand one line falling full swing through 98 aF takes
       about 8 mV from a line of about 23 fF
   * - V35
     - The CPU budget cannot close by additions alone. A clean clone of f88175a pinned to two cores took
       200.1 CPU-minutes and 101.2 minutes of wall time, and the repairs of the read path, the column and the
       model add about 25 CPU-minutes, so a 2-core CI run would stop at 120 minutes by luck alone.
     - blocks every later landing
     - Savings measured before anything is added. Device bypass where a bench's figures do not move (the
       checkerboard, pattern, power and wake), off in read_access, leakage, droop and the model's block runs,
       where it moved a figure. The 30 typical samples stop after the fast reads. Only ra0_1 is launched by a
       dfxtp_1, the other inputs come through buf_1, with the nine flip-flops' clock pins kept on clk as
       16.1 fF. Power, leakage and wake start from an array preloaded by initial conditions in place of
       their fill writes, and the droop deck's step bound is 50 ps. Each lever's before-and-after runs are in
       MOBRA simulation time.
     - .ci/run's ci cpu line and runtimes table, pinned to two cores: the clean-clone run of 4b31354, with the
       bit-line heads of V12, took 165.9 CPU-minutes and 84.0 minutes with SIGNOFF PASS for both
       configurations. Those of 432afdd and 45a68a7 (the same decks) took 178.1 and 153.9 CPU-minutes. 160 is
       met by 45a68a7 only, and simulation_time stays on signoff/pending.
   * - V36
     - Reset without a running clock leaves hold and sleep unknown, and the droop rows were put down to
       shared charge.
     - misleads a user
     - The datasheet states the two-edge reset rule and what the droop rows hold.
     - documents only, no bench
