# MOBRA

MOBRA is a 16-entry by 16-bit register file with two read ports and one write port, built as a
transistor-level hard macro on SKY130 for a 1.62 to 1.98 V rail and -40 to 125 C. Each read port is a
dual-threshold dynamic OR. Eight 10T cells share a precharged local bit line through low-threshold
read stacks, the two halves of a column meet in a NAND with low-threshold pull-ups, and the NAND
sets an output latch. In standby the clock is held high and a standard-threshold sleep NMOS
discharges every local bit line, so the low-threshold stacks have no voltage across them.

```
          clk  hold  sleep  robust
           |    |     |      |
        +--v----v-----v------v--+  evl, pch_b, wph, latch clocks, reset pulses
        |      mobra_clkgen     |------------------------------------+
        +-----------------------+                                    |
 ra0,re0 -> mobra_latch -> mobra_decoder (read 0) -> rwl0[15:0] --+  |
 ra1,re1 -> mobra_latch -> mobra_decoder (read 1) -> rwl1[15:0] --+  |
 wa,we   -> mobra_latch -> mobra_decoder (write)  -> wwl[15:0]  --+  |
 wd      -> mobra_latch --------------------------------------+   |  |
                                                              v   v  v
        +------------------------------------------------------------+
        | 16 x mobra_bitslice                                         |
        |   mobra_wdrv -> wbl, wblb                                   |
        |   upper mobra_column (entries 0-7)  -> lbl0_hi, lbl1_hi --+ |
        |   lower mobra_column (entries 8-15) -> lbl0_lo, lbl1_lo --+ |
        |   (each column with both ports' heads), two mobra_merge     |
        |   -> rd0, rd1                                               |
        +------------------------------------------------------------+
```

## Commands

| Command | What it does |
|---|---|
| `make pattern` | Builds the stimulus, the sequencer netlist and the column's layout, then simulates the short pattern at typical and prints each read with the word written to that entry, the word read and the bits counted. |
| `make test` | Runs the Python tests, then `signoff run signoff/column.toml` (DRC, LVS and extraction of the drawn column and of an abutted pair, and the column's droop) and `signoff run signoff/mobra.toml` over every bench and corner, with as many jobs as the cores and the memory allow. |
| `make crossings` | Outside CI: runs pattern, read_access, droop and wake once at each crossing of the specification's ranges, and the checkerboard at ss, 125 C and 1.62 V, then writes doc/crossings.md. |
| `make records` | Outside CI: runs the model at every corner with its block currents over the whole range, and the critical slice at ss at three supplies and both temperature ends, then writes doc/model_records.md and the datasheet's plots. |

Both commands build what they need. `.ci/run` installs pytest and klayout (and make and rsync if they are missing), runs
`make test` with an empty HOME and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Yosys, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item on signoff/pending.

## Results

The table below gives the main figures of the clean-clone `.ci/run` of commit 7bd7121, pinned to six cores of
this machine (`taskset -c 2-7`), whose verdicts were SIGNOFF PASS for signoff/mobra.toml and SIGNOFF OPEN for
signoff/column.toml, where the column's area goal alone stays open on signoff/pending, with all five planted
faults caught. Every
transistor bench simulated the column extracted from its layout in all 32 places and every other block from
its schematic (see Netlists simulated). The worst corner is named for each figure. doc/datasheet.md holds
every row with its margin and source, written from the same run's reports by `python3 -m mobra.datasheet`.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Fast-mode read access | 3.0 ns or less | 1.49 ns | ss, -40 C | read_access, critical slice |
| Robust-mode read access | 4.5 ns or less | 1.51 ns | ss, -40 C | read_access, critical slice |
| Fast-mode read access, whole macro, clk pin to the last rd bit | 3.0 ns or less | 1.52 ns | ss, -40 C | checkerboard, whole macro |
| Robust droop over 20 ns | 150 mV or less | 67.9 mV | ff_hot | droop, column rig |
| Robust droop over 20 ns, 20 mismatch samples | 150 mV or less | 68.9 mV | ff_hot, sample 4 | droop, column rig |
| Robust droop of the column alone (signoff/column.toml) | 150 mV or less | 67.9 mV | ff_hot | column, column rig |
| Peak of every local bit line above the supply | 10% of the supply or less | 5.35% | ff_hot | checkerboard, whole macro |
| Peak of the slice's local bit lines above the supply, 30 mismatch samples | 10% of the supply or less | 4.86% | tt, sample 24 | read_access, critical slice |
| Pattern bits correct | 128 or more | 128 | tt | pattern, whole macro |
| Checkerboard bits correct, fast, 150 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Checkerboard bits correct, robust, 100 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Same-edge write and read, zero among ones | 0 bits wrong | 0 | every corner | wake, critical slice and sequencer |
| First good read after wake, park withdrawn at P1 or P2 | 2 cycles or less | 2 | every corner | wake, critical slice and sequencer |
| Write margin, slowest bit | 0 ps or more | 2585 ps | ss | checkerboard, whole macro |
| Parked leakage, sequencer excluded | 5 uA or less | 0.19 uA | ff_hot | leakage, whole macro |
| Precharged-idle over parked leakage (stretch) | 5 or more | 334 | ff_hot | leakage, whole macro |
| Power, two reads and one write each cycle | 3 mW or less | 1.76 mW | tt, 150 MHz | power, whole macro |
| Read delay sigma over mean, 30 samples (stretch) | 0.0667 or less | 0.0079 | tt | read_access, critical slice |
| Model against the slice on read access, larger of two modes | 15% or less | 5.2% | sf_cold | model |
| Model's fast and robust read access | 3.0 and 4.5 ns or less | 1.44 and 1.44 ns | ss | model |
| Model's droop and parked leakage | 150 mV and 5 uA or less | 0.11 mV and 0.22 uA | ff_hot | model |
| Sequencer checks failed and unknown outputs after reset | 0 | 0 and 0 | RTL and netlist | sequencer, Icarus |
| Sequencer setup and hold slack, slow and fast, 5% derate | 0 ns or more | 0.940 and 0.277 ns | routed | sequencer_flow |
| Sequencer routing violations | 0 | 0 | routed | sequencer_flow |

The three droop rows (droop_robust, droop_robust_mismatch and column_droop_robust) are the larger of the
line's fall from its level as its word line passes 10% and its drop below the rail. In the early case the
line still lies above the rail after precharge turns off, so the figure is mostly its return to the rail
through the keeper. line_overshoot holds that rise.

With both heads drawn, the whole macro reads 2% slower than the critical slice at ss and -40 C: 1.519 ns
(worst checkerboard read) against 1.490 ns. The checkerboard prints the slice's five stages at its own read
of entry 9 on port 0, and the word line and the bit line account for the gap. The rig's word-line loads
were scaled from the extraction of the redrawn column and not measured again, so the gap stays on
signoff/pending (slice_loads). The macro's own row, macro_read_access_fast, holds the macro.

| Stage at ss, -40 C, ps | Clock | Word line | Bit line | Merge | Output |
|---|---|---|---|---|---|
| critical slice (read_access) | 668.5 | 243.7 | 174.0 | 110.4 | 283.6 |
| whole macro (checkerboard) | 667.4 | 263.8 | 187.9 | 106.3 | 277.4 |

In the run of 4b31354, before the column was redrawn, the slice read 1.492 ns against the macro's 1.495 ns,
with every stage within 8 ps.

Each local bit line drives its own keeper, so the line of the half that does not evaluate stays kept. Every
line still rises above the supply twice a cycle: when precharge turns off, and on the idle half when the
merge output rises. The checkerboard prints the highest of all 64 lines and the idle half's own peak, and
read_access the same over the slice's four lines. Rows of the project hold the peak to 10% of the supply.

| Corner | Highest line above the supply (checkerboard) | Line |
|---|---|---|
| tt | 4.74% | xslice1.lbl0_hi, idle |
| ss | 3.76% | xslice2.lbl0_hi, idle |
| ff_hot | 5.35% (106 mV) | xslice0.lbl0_hi, idle |
| sf_cold | 4.21% | xslice0.lbl0_hi, idle |
| fs_hot | 5.06% | xslice1.lbl0_hi, idle |

The races of ordinary cycles held at every corner and in every one of the 30 mismatch samples at tt. The
table gives the worst corner from the checkerboard (whole macro), the spread of the 30 samples of
read_access (critical slice), and the ff_hot margin in tt sigmas.

| Race | Worst corner | Worst sample at tt | Sigma at tt | ff_hot in tt sigmas |
|---|---|---|---|---|
| precharge off before the word line rises | 105.1 ps, ff_hot | 75.0 ps | 4.9 ps | 21 |
| word line low before precharge | 115.2 ps, ff_hot | 298.5 ps | 17.6 ps | 6.5 |
| word line low before the read latches open | 108.4 ps, ff_hot | 289.1 ps | 20.3 ps | 5.3 |
| read-latch hold against dfxtp_1, smaller edge | 40.1 ps, ff_hot | 108.7 ps | 7.7 ps | 5.2 |
| write word line low before new write data | 3211 ps, fs_hot | | | |
| sleep off before precharge at wake | 3451 ps, fs_hot | | | |

The read-latch hold race is now timed on both address edges at 10% and 90%, and the falling edge decides
it: rlat_b, one inverter after rlat, must shut the PMOS side before the falling address arrives. Its
ff_hot margin of 40 ps, 5.2 tt sigmas, is the figure to watch (129.9 ps on the rising edge, and 239.6 ps by
the earlier measure at half supply on the rising edge only). The 30 samples cover about two sigmas.

### Schematic and extracted column

The schematic figures are from the clean-clone CI run of 438d1d7 (estimated wire loads), except where a
run is named, and the extracted ones from that of d2f5133.

| Figure | Schematic | Extracted | Shift |
|---|---|---|---|
| read access, fast, slice, tt 27 C | 1.060 ns | 1.120 ns | +5.7% |
| read access, fast, slice, ss -40 C | 1.597 ns | 1.698 ns | +6.3% |
| read access, robust, slice, ss -40 C | 1.621 ns | 1.695 ns | +4.6% |
| read access, fast, whole macro, tt | 1.029 ns | 1.074 ns | +4.4% |
| read access, fast, whole macro, ss | 1.562 ns | 1.597 ns | +2.3% |
| robust droop, tt | 12.7 mV | 1.5 mV | -88% |
| robust droop, ss | 18.5 mV | 1.5 mV | -92% |
| robust droop, ff_hot | 7.6 mV | 1.5 mV | -80% |
| write margin, tt | 3050 ps | 3021 ps | -1.0% |
| write margin, ss | 2712 ps | 2623 ps | -3.3% |
| precharge-off race, tt | 155.4 ps | 131.6 ps | -15% |
| power, tt | 1.63 mW | 1.79 mW | +10% |

The tt read-access and droop figures at tt and ss are from single `signoff sim` runs on 438d1d7 and on
the extracted column (read_access with `--at temp=27`, droop with `--samples 0`).

- Read access grew because each local bit line carries 12.7 fF of drawn wire against the 6 fF estimated
  (an entry is 5.76 um high). At tt the bit-line stage went from 105.8 to 135.7 ps and the merge, which
  sees the slower edge, from 145.1 to 176.9 ps. Every figure stays far inside its limit.
- Droop fell because the deck of that time measured the wrong event: the 1.5 mV was the dip as precharge
  began to turn off, before the word line moved (doc/failures.md). The droop deck now measures each drop
  from the line's level as its word line passes 10% and from the rail (Results).
- The precharge-off race lost 24 ps. The word lines now carry the wire extracted in the 16 columns that
  they cross in place of the 16 fF estimate, so they most likely rise earlier. The word-line edge was not
  measured on its own in these runs.
- Power grew with the drawn wire: the column's 82.8 fF against about 24 fF estimated inside it, switched
  on every read and write.

### Levers of the run cost

The levers of earlier landings are below, and those of b5ef9fb under Simulation time. Each lever below was measured alone on one machine, before and after, with `signoff sim` at one corner.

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

## Drawn column

layout/mobra_column.py draws mobra_column (eight mobra_cell entries and the bit-line heads of both ports)
with klayout.db and writes build/layout/mobra_column.gds, which is not committed. doc/mobra_column.png shows
it without its met3 straps (written by layout/plot_column.py, `make doc/mobra_column.png`). The entries are
mirrored in pairs in y. Entries 2k and 2k+1 share an n well and an n-tap row, and each pair shares a p-tap
row with the next, so every tap row and well serves two entries. Mirroring in y keeps every read stack of a
port on its own side (lbl0 left). The port-0 head lies upside down on entry 7 and the port-1 head, its mirror
image left to right, lies above it, so both local bit lines end at their own heads at the same end of the
column. The bit lines run on met2 in the order wbl, vdd, lbl0, vss, lbl1, vdd, wblb, so each local bit line
has a supply track on both sides, and the word lines cross on met1. `signoff run signoff/column.toml` checks
it with the kit's KLayout deck and Magic's full rules, extracts it with Magic, compares it with netgen, and
holds the column's own droop row on the column rig.

| Figure | Value | Run |
|---|---|---|
| Column outline | 3.22 x 38.71 um (entry 3.76 um, each head 4.315 um) | layout/mobra_column.py |
| mobra_column.area_um2 | 124.65 (goal 120, open on signoff/pending) | signoff run signoff/column.toml on af7fb3d, and the clean-clone CI run of 7bd7121 |
| mobra_column.wiring_fF | 100.6 | as above |
| lbl0, lbl1 wire | 13.8 fF, 13.9 fF (estimate 6 fF) | as above |
| wbl, wblb wire | 9.2 fF each (estimate 12 fF for two columns and the driver) | as above |
| column_droop_robust, ff_hot | 67.9 mV (150 mV or less), fast mode 85.4 mV | as above |

The entry went from 3.22 x 5.76 um to 3.22 x 3.76 um (18.5 to 12.1 um2). Sharing the tap rows and wells took
it to 4.06 um. Joining the pull-downs' vss to the read stacks' on li, and landing the write bit lines above
the pull-down row so that the write word line can cross it, took it to 3.79 um. The rw0 gate contact sets
the distance to the mirrored entry across the read-stack edge, and turning its poly pad low and wide took
the entry to 3.76 um.

The two heads meet at their keeper rows, whose gates lie 0.21 um apart. Each head has its own n tap under
the vdd source of its control pull-ups, tied to that source on li, so the shared n tap between the heads
and the 0.11 um gap that it needed are gone. The rows of each head are at the kit's spacings, where a poly
contact lies 0.235 um from p diffusion and 0.19 um from n diffusion. The sleep gate is contacted beside the
robust gate and reaches the sleep line on li, so the outer edge lies half a met1 spacing past the sleep line
and no contact's npc sets it. Each head went from 4.60 to 4.315 um.

The eight entries take 96.9 um2 and the two heads 27.8 um2, which leaves the column 4.6 um2 over its goal
of 120 um2. The goal needs both heads in 7.18 um of height against 8.63 um. A joint head of both ports in
six device rows, estimated at about 7.8 um before the heads were tightened, was not drawn.

Each head holds the precharge device, the two keeper legs, the inverter and NAND that drive them from the
line, and the sleep device, and its keeper gates stay inside the column. Each head carries its own met1
piece of pch_b, robust and sleep across the full width. The array joins the pieces at its edge, so both
configurations list them as joined.

Met3 straps cover the whole height: vss, 1.13 um wide, over lbl0, vss and lbl1, and vdd over the outer
tracks, with via2 to the met2 supply tracks in every entry (two cuts on vss, one on each vdd track). They
shield the local bit lines from rd0, rd1 and wd, which the floorplan runs on met4 over the lower column.
Each read stack's terminals take two contact cuts.

By hand, the vss strap is 35 squares of met3, 1.6 ohm from entry 0 to the head end at 47 mohm a square
(1.9 ohm at the high corner), where the 0.14 um met2 track alone is about 35 ohm. A read stack draws 344 uA
at ff_hot with its line at the supply, and 457 uA at ff and -40 C (two nfet_01v8_lvt of 0.84 um at 1.98 V,
DC operating point), so both ports reading in one column draw 0.69 mA, or 0.91 mA cold.

- Fed from the head end only, the strap raises vss at entry 0 by 1.1 mV (1.5 mV cold).
- Inside the reading entry the current passes the two via2 cuts, the via and the mcon (about 16 ohm in all),
  about 11 mV at the li, and then the shared vss contact's two licon cuts (92 ohm at Magic's 185 ohm a cut),
  about 75 mV at the stacks' common source. The contact drop belongs to the devices and slows that read a
  little.
- The extraction carries no resistance, so the simulated reads include none of these drops.

The met4 lines rd0, rd1 and wd of each bit cross the whole lower column. We extracted their coupling to
the local bit lines with Magic, with the same commands that signoff uses for the column, from scratch copies
of the column of 4210685 with 0.3 um met4 lines added over its full height, with and without the met3 straps.
A line couples most where it lies over one of the two 0.3 um gaps between the straps (x 0.745 to 1.045 and
2.175 to 2.475), because the via landing pads of the local bit line beside the gap reach into it. Places
mirrored about the centre couple the same to the other line.

| Met4 line, x of its centre (um) | To lbl0, straps | To lbl1, straps | To lbl0, no straps | To lbl1, no straps |
|---|---|---|---|---|
| alone, over the gap beside lbl0 (0.895) | 98 aF | 12 aF | 173 aF | 78 aF |
| alone, over lbl0 (1.15) | 33 aF | 11 aF | 205 aF | 81 aF |
| alone, at the centre (1.61) | 11 aF | 11 aF | 102 aF | 102 aF |
| left one of three at the 0.92 um met4 track pitch (0.69) | 34 aF | 2 aF | 106 aF | 6 aF |
| centre one of the same three (1.61) | 8 aF | 8 aF | 95 aF | 95 aF |
| left one of three at the 0.6 um minimum pitch (1.01) | 70 aF | 2 aF | 185 aF | 6 aF |

The straps take the worst coupling from 205 to 98 aF, and to about 10 aF wherever a line stays clear of the
gaps. A line alone has 6.2 to 7.7 fF in all with the straps, by its place, and about 3.6 fF without them,
and three lines at the track pitch have 3.1 fF between neighbours.

Until the strip is drawn, the column rig couples each of rd0, rd1 and wd to both lbl0_lo and lbl1_lo by
98 aF, as if each line lay over the gap beside each local bit line, which overstates the sum. The rig has no
input latch, so its wd pin stands for the latched write data that crosses the column. The droop figures
below are from `signoff sim signoff/mobra.toml droop --corner ff_hot --samples 0` on 4210685 and with the
capacitors added.

| Figure at ff_hot (mV) | Without | With 98 aF |
|---|---|---|
| droop_mv | 67.665 | 67.664 |
| droop_fast_mv | 85.082 | 85.082 |
| droop_robust_late_line_mv (lower line) | 6.819 | 6.770 |
| droop_fast_late_line_mv (lower line) | 13.108 | 14.025 |
| overshoot_robust_hi_mv, overshoot_robust_lo_mv | 77.963, 78.014 | 77.963, 77.377 |
| overshoot_fast_hi_mv, overshoot_fast_lo_mv | 90.382, 90.497 | 90.382, 89.665 |

The droop program moves none of the three lines while the lower line holds after its word line rises. The
last edges of rd1 come 1.4 to 2.6 ns before that, and rd0 and wd hold, so the lower line's figures moved by
under 1 mV and the upper line's, which set droop_mv and droop_fast_mv, not at all. A full-swing fall of one
line through 98 aF would take about 8 mV from a local bit line of about 23 fF.

We estimate the macro at about 9,200 um2. The 32 columns make an array of 51.5 x 79.3 um (4,084 um2). The
other 1,888 devices (merges, write drivers, latches, decoders and the clock generator) are not drawn. At
the 1.81 um2 a device of the column as first drawn, since they are logic rather than a tiled array, and with
half as much again for their wiring, they add about 5,100 um2.

The redrawn column moved read access at ss by up to 1%. The figures below are from
`signoff sim signoff/mobra.toml read_access --corner ss --samples 0` on 4b31354 (the column as first drawn,
port-1 heads schematic) and on 1edcb6f.

| Figure at ss | 4b31354, -40 C | 1edcb6f, -40 C | 4b31354, 125 C | 1edcb6f, 125 C |
|---|---|---|---|---|
| t_access_fast_ns | 1.4916 | 1.4970 | 1.4516 | 1.4666 |
| t_access_robust_ns | 1.4888 | 1.5041 | 1.4729 | 1.4838 |
| fast read of a written 1, port 1, ns | 1.4705 | 1.4970 | 1.4463 | 1.4664 |
| stage_bit_line_ps (port 0) | 168.7 | 174.5 | 201.6 | 208.7 |
| line_overshoot_pct | 3.87 | 3.82 | 4.91 | 4.59 |
| idle_overshoot_pct | 3.71 | 3.82 | 4.91 | 4.58 |
| leg_b_gate_over_mv | 4.0 | 8.8 | 4.6 | 10.7 |
| leg_b_gate_under_mv | 23.5 | 30.0 | 20.0 | 25.9 |

- Port 1 now reads through its drawn head and wire, and its read word lines carry the wire of the new
  entry, so it became the slower port where it was the faster one.
- The leg-B gate is now the extracted node (0.94 fF of wire beside its line) where it was a schematic node
  with no wire, so it moves further from the supply in fast mode, by 30 mV at most.

The column must also tile. layout/mobra_column_pair.py reads build/layout/mobra_column.gds and places the
column twice, side by side at the width of its outline and in the same orientation, as neighbouring bit
slices sit. signoff/column.toml runs DRC and LVS on that cell, mobra_column_pair, against
spice/mobra_column_pair.sp. Its pins repeat the column's labels. The word lines, pch_b, robust, sleep and
the supplies are shared, and every other label gets the name of its column (wbl_left, wbl_right and so on),
so a per-bit net that reaches the edge of the column shorts the two columns and fails the pair's LVS. The
planted fault keep_a_full_width draws such a net, a met1 strap on keep_a across the full width, which the
column alone passes.

The crossings in doc/crossings.md were run on b933621, on the netlists that CI simulates, and every row that
they judged was met. At ss, 125 C and 1.62 V the whole macro's checkerboard read 1.484 ns in fast mode and
1.489 ns in robust mode (port 1, entry 8), against the critical slice's 1.467 and 1.484 ns at the same point.

### Netlists simulated

Every bench simulates the column extracted from its layout, in all 32 places of the macro, and every other
block from its schematic.

| Block | Netlist in every bench |
|---|---|
| mobra_column (mobra_cell and both mobra_lbl heads inside it) | extracted by Magic (capacitance only) |
| mobra_merge, mobra_wdrv | schematic, spice/ |
| mobra_latch, mobra_decoder, mobra_clkgen, mobra_gates | schematic, spice/ |
| mobra_bitslice, mobra_top, the rigs in bench/common/ | schematic levels above, included by the decks |
| sequencer (wake) | synthesised netlist in kit cells, build/sequencer/ |

The stub from each column's end to its merge input is not drawn. mobra_bitslice holds it as 1 fF a local bit
line, 3 um of met2 at the 0.33 fF/um that the line carries inside the extracted column. The rigs stand for
the other fifteen slices with loads from the extracted column: 20 fF on a port-0 read word line, 22 fF on a
port-1 read word line and 34 fF on a write word line, and the gates of pch_b, sleep and robust with the 65,
62 and 72 fF of wire that those slices' heads hold. mobra_top has no estimate on these three lines, since
every column draws both head rows.

The estimated wire of the columns (local and write bit lines and word lines) sits in mobra_bitslice and
mobra_top, scaled by column_wire, which is 0 so that no wire is counted twice. A run of the schematic
column (`signoff sim ... --schematic`) needs column_wire set to 1 in spice/mobra_bitslice.sp, and the
checkerboard's write-margin probes and read_access's leg-B probe then need the schematic names of their
nodes (xcell0.q in place of xcell0_q, xhead1.keep_b in place of xhead1_keep_b).

## Sequencer bench

The sequencer is checked in Icarus by `python3 -m mobra.sequencer_check`, which signoff runs as the command
bench sequencer after `make sequencer`. It runs two benches from bench/sequencer/, each on the RTL and on the
synthesised netlist with the kit's functional cell models and unit delays, and prints checks_failed,
checks_run and unknown_after_reset summed over the four runs. A failed check is printed, not an exit code.
The runner exits non-zero only when a compile or simulation fails, a count is missing or unreadable, or a
bench judged nothing. Compiled images and logs go to $SIGNOFF_DIR, or to build/sequencer/icarus/ by hand.

The self-checking bench drives a behavioural model of the macro's park and wake. The model gates clk with
hold into the internal clock, derives precharge from that clock and sleep, and counts the reads and writes
that the macro takes. Twice a cycle, every output is compared with an expected model that counts the rising
edges in a row that saw park. The macro model checks that:

- hold and sleep change only while clk is high, within a quarter period of a rising edge
- sleep and precharge are never on together, and sleep rises only after precharge has been off for a period
- no read or write reaches the macro while its clock is held, and no read evaluates in sleep or without a
  precharge before it
- no read word line is left selected when hold rises
- every access issued while ready is taken

The directed cases are park entry, the enables toggling while parked, wake with a read pending (passed at
E0 and evaluated after E1), park withdrawn at P1 and at P2, and a reset before and after the macro takes a
write. A random run of 4,000 cycles follows, with its seed in the bench. It fails unless it woke from park,
withdrew park at P1 and at P2, and reset at least once.

The reset test holds rst_n low for four edges with the clock running and with park and the enables
unknown, then parks and wakes once. Every output is judged twice a cycle from the second edge in reset on,
because hold and sleep have no reset pin and are set by the first and second edges.

| Figure | RTL and netlist together | Row |
|---|---|---|
| checks_run | 138,846 | |
| checks_failed | 0 | sequencer_checks |
| unknown_after_reset | 0 | sequencer_reset |

The clean-clone `.ci/run` of 432afdd gave the same counts. The command takes about 2 s of CPU, or 3 s when it synthesises the netlist first. The planted fault
tests/faults/sleep_with_hold.patch drops hold from the sleep term, so a reset that finds hold low raises
sleep at the same edge as hold. The bench fails 84 checks on it, 42 on each design.

## Simulation time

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

### Levers measured on the decks of b5ef9fb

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

### Levers measured on the decks of 92cab0c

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

## Model

mobra/model.py gives read access, droop and leakage from currents and fitted capacitances, and the command
bench model (`python3 -m mobra.model bench`) fits it at each corner from block runs that it makes there
through the same cell netlists as the other benches, the drawn column included.

- Read access is the sum of five stages: clock chain, word line, local bit line, merge and output driver.
  Each stage is two terms of the supply over a current: the gate stages over the NMOS and hvt PMOS on
  currents, the bit line over the read stack's current less the keeper's (with a second term for its
  overlap with the word line), and the merge over the low-threshold PMOS.
- The weights are fitted from column-rig reads (bench/model/stages.sp) at 1.62 and 1.98 V and -40 and
  125 C, with the currents of bench/model/currents.sp measured at the same points and at the corner.
  Robust mode changes only the keeper current of the bit-line term.
- Droop is seven unselected stacks' leakage against the keeper's conductance over the evaluate time. It
  leaves out the rise when precharge turns off and the line's return from it, which set the droop bench's
  figure, so it reads far below the bench.
- Parked and precharged-idle leakage are the off width of each device size in a table of the parked state
  times that size's off current. The kit's models are binned by width, so each size is measured.
- The bench then runs bench/read_access.sp on the critical slice at the corner and prints
  read_access_error_pct, the larger error of the two modes.

| Corner | Model fast / robust (ns) | Slice fast / robust (ns) | Error | Model droop (mV) | Model parked (uA) | Model idle (uA) |
|---|---|---|---|---|---|---|
| tt | 1.110 / 1.114 | 1.120 / 1.137 | 2.1% | 0.000 | 0.0008 | 0.22 |
| ss | 1.637 / 1.640 | 1.698 / 1.695 | 3.6% | 0.000 | 0.0002 | 0.000 |
| ff_hot | 0.996 / 1.000 | 0.969 / 0.981 | 2.8% | 0.117 | 0.222 | 63.6 |
| sf_cold | 1.446 / 1.447 | 1.486 / 1.494 | 3.1% | 0.000 | 0.0002 | 0.000 |
| fs_hot | 1.066 / 1.075 | 1.043 / 1.063 | 2.2% | 0.007 | 0.121 | 102 |

The figures are from the records run of 619c24d (`make records`), which runs the same bench at every
corner. At ff_hot the model's parked leakage of 0.22 uA stands against the leakage bench's 0.19 uA, and its
idle of 63.6 uA against the bench's 63 uA (0.186 uA times 340), where the merge NAND's low-threshold
pull-ups carry almost all of it. Its droop of 0.12 mV is leakage alone, against the droop bench's 64 mV in the clean-clone
CI run of 2f12e7f. Rows of our own hold the model's access at ss to 3.0 and 4.5 ns, its
droop at ff_hot to 150 mV and its parked leakage there to 5 uA, so that a fault which moves model and
transistors together still fails a row. The planted fault evaluate_buffer_minimum gives the final
evaluate-clock inverter the sizes of a pin buffer; on a patched copy the model read 3.65 ns at ss (slice
3.82 ns) and model_access_fast failed.

In the clean-clone `.ci/run` of 432afdd each bench run took 74 to 104 s of CPU, summed from the logs of its
block runs, most of it the slice's read_access run. In that of a2d9c44 it gave the same figures as the
records run at every corner; the records were not run again.
`make records` also measures the block currents over 1.62, 1.8 and 1.98 V and five temperatures and writes
doc/model_records.md (access, droop and highest clock over the range at every corner, and leakage against
temperature) with the datasheet's plots. Those records come from the model and say so.

## Sequencer flow

`python3 -m mobra.sequencer_flow` takes rtl/mobra_sequencer.sv through the stock OpenROAD flow at
`$FLOW_HOME` on sky130hd, with the configuration, SDC and hooks in scripts/sequencer_flow/, and prints the
three figures of the bench sequencer_flow. Under signoff the flow works in `$SIGNOFF_DIR`, otherwise in
build/sequencer_flow/. It uses two threads and starts from synthesis every time.

- The flow repairs and reports at two corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), which are the
  kit corners that signoff takes for sky130hd. The die is 50 x 50 um.
- Port delays count from the mean clock arrival at the registers, so timing is repaired after the clock
  tree, once the SDC has been read again.
- The stock final report gives only the worst slack over both corners. A hook at the end of that step
  writes each corner's setup and hold slack of the routed design, with the flow's SPEF and the SDC's 5%
  derate, to 6_corners.rpt, and the paths to 6_corners_paths.rpt. The figures are the worst of the two.
- The flow extracts one set of parasitics with the platform's RCX rules and uses it at both corners.
- route_violations is the count in the final detailed route's DRC report, and it must agree with the
  router's own count in its log.
- rst_n clears the state register asynchronously, but it also reaches the D inputs of the hold and sleep
  flip-flops through the next state. Its release must therefore come from a flip-flop on clk, as from the
  user's reset synchronizer, and the SDC bounds that path to one period with no hold check.

| Figure | Limit | Result | Worst path |
|---|---|---|---|
| setup_slack_ns | 0 ns or more | 0.940 ns | slow, state register to we, captured at the falling edge |
| hold_slack_ns | 0 ns or more | 0.277 ns | fast, hold to sleep |
| route_violations | 0 | 0 | |

The run took 50 s of wall time and 58 CPU-seconds, and placed 322 um2 of cells (22% of the core). The
clean-clone `.ci/run` of 432afdd gave the same three figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| rtl/ | the park and wake sequencer |
| bench/ | ngspice testbenches and their shared includes in bench/common/, and the sequencer's Icarus benches in bench/sequencer/ |
| layout/ | the klayout.db scripts that draw mobra_column and the abutted pair mobra_column_pair, and the plot of the column in doc/ |
| mobra/ | stimulus programs, their generator, the checks of captured read data, the sequencer bench's runner and the flow runner |
| scripts/ | sequencer synthesis and its SPICE netlist writer, and the sequencer's OpenROAD flow in scripts/sequencer_flow/ |
| signoff/ | the sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings and the column's plot |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
