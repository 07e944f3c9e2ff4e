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
        |   mobra_lbl heads of port 1, two mobra_merge -> rd0, rd1   |
        +------------------------------------------------------------+
```

## Commands

| Command | What it does |
|---|---|
| `make pattern` | Builds the stimulus, the sequencer netlist and the column's layout, then simulates the short pattern at typical and prints each read with the word written to that entry, the word read and the bits counted. |
| `make test` | Runs the Python tests, then `signoff run signoff/column.toml` (the drawn column's DRC, LVS, extraction and droop) and `signoff run signoff/mobra.toml` over every bench and corner, with as many jobs as the cores and the memory allow. |
| `make crossings` | Outside CI: runs pattern, read_access, droop and wake once at each crossing of the specification's ranges and writes doc/crossings.md. |

Both commands build what they need. `.ci/run` installs pytest and klayout (and make and rsync if they are missing), runs
`make test` with an empty HOME and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Yosys, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item on signoff/pending.

## Results

The table below gives the figures of the clean-clone CI run of commit 438d1d7 (`signoff run
signoff/mobra.toml -j 5`, verdict SIGNOFF OPEN), on the schematic with estimated wire loads. No column is
drawn yet, so no figure is from an extracted layout. The worst corner is named for each figure.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Fast-mode read access | 3.0 ns or less | 1.60 ns | ss, -40 C | read_access, critical slice |
| Robust-mode read access | 4.5 ns or less | 1.62 ns | ss, -40 C | read_access, critical slice |
| Fast-mode read access, whole macro, clk pin to the last rd bit | 3.0 ns or less | 1.56 ns | ss, -40 C | checkerboard, whole macro |
| Robust droop over 20 ns | 150 mV or less | 7.6 mV | ff_hot | droop, column rig |
| Robust droop over 20 ns, 20 mismatch samples | 150 mV or less | 7.9 mV | ff_hot, sample 18 | droop, column rig |
| Pattern bits correct | 128 or more | 128 | tt | pattern, whole macro |
| Checkerboard bits correct, fast, 150 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Checkerboard bits correct, robust, 100 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Same-edge write and read, zero among ones | 0 bits wrong | 0 | every corner | wake, critical slice and sequencer |
| First good read after wake, park withdrawn at P1 or P2 | 2 cycles or less | 2 | every corner | wake, critical slice and sequencer |
| Write margin, slowest bit | 0 ps or more | 2712 ps | ss | checkerboard, whole macro |
| Parked leakage, sequencer excluded | 5 uA or less | 0.18 uA | ff_hot | leakage, whole macro |
| Precharged-idle over parked leakage (stretch) | 5 or more | 348 | ff_hot | leakage, whole macro |
| Power, two reads and one write each cycle | 3 mW or less | 1.63 mW | tt, 150 MHz | power, whole macro |
| Read delay sigma over mean, 30 samples (stretch) | 0.0667 or less | 0.0059 | tt | read_access, critical slice |

The slice and the whole macro agree on fast-mode read access at ss and -40 C within 3%: 1.597 ns on the
slice against 1.562 ns for the whole macro, so the slice is 2.2% pessimistic.

The races of ordinary cycles held at every corner and in every one of the 30 mismatch samples at tt. The
table gives the worst corner from the checkerboard (whole macro), the spread of the 30 samples of
read_access (critical slice), and the ff_hot margin in tt sigmas.

| Race | Worst corner | Worst sample at tt | Sigma at tt | ff_hot in tt sigmas |
|---|---|---|---|---|
| precharge off before the word line rises | 115.7 ps, ff_hot | 89.7 ps | 5.0 ps | 23 |
| word line low before precharge | 122.6 ps, ff_hot | 237.7 ps | 19.7 ps | 6.2 |
| word line low before the read latches open | 106.8 ps, ff_hot | 228.5 ps | 23.8 ps | 4.5 |
| read-latch hold against dfxtp_1 | 238.9 ps, ff_hot | 308.7 ps | 6.3 ps | 38 |
| write word line low before new write data | 3200 ps, fs_hot | | | |
| sleep off before precharge at wake | 3530 ps, fs_hot | | | |

The read-latch opening race has the least margin in sigmas. Its spread comes from the word-line driver
and the delay line, which mismatch moves apart, and the sample count (30) covers about two sigmas, so the
ff_hot margin of 4.5 tt sigmas is the figure to watch once the column is extracted.

The clean-clone `.ci/run` of commit 438d1d7 ended SIGNOFF OPEN with every failing item on signoff/pending
and exited 0. It took 182.5 CPU-minutes (user 180.8, system 1.7) and 37.1 minutes of wall time on 8 cores,
against the budget of 160 CPU-minutes, so the run stands on signoff/pending. This machine ran the same
checkerboard deck 1.3 times slower than the one that ran commit 5d4276d (1135 against 869 CPU-s alone at
ss), where the whole `.ci/run` took 132.4 CPU-minutes.

### Levers of the run cost

Each lever below was measured alone on one machine, before and after, with `signoff sim` at one corner.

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

layout/mobra_column.py draws mobra_column (eight mobra_cell entries and the port-0 bit-line head) with
klayout.db and writes build/layout/mobra_column.gds, which is not committed. doc/mobra_column.png shows
it (written by layout/plot_column.py, `make doc/mobra_column.png`). The entries are placed by translation, so every read stack of a port has the
same orientation. The bit lines run on met2 in the order wbl, vdd, lbl0, vss, lbl1, vdd, wblb, so each
local bit line has a supply track on both sides, and the word lines cross on met1.
`signoff run signoff/column.toml` checks it with the kit's KLayout deck and Magic's full rules, extracts
it with Magic, compares it with netgen, and holds the column's own droop row on the column rig.

| Figure | Value | Run |
|---|---|---|
| Column outline | 3.22 x 51.38 um (entry 5.76 um, head 5.30 um) | layout/mobra_column.py |
| mobra_column.area_um2 | 165.44 | signoff run signoff/column.toml |
| mobra_column.wiring_fF | 82.8 | as above |
| lbl0, lbl1 wire | 12.7 fF, 11.9 fF (estimate 6 fF) | as above |
| wbl, wblb wire | 9.0 fF each (estimate 12 fF for two columns and the driver) | as above |
| lbl0 to lbl1 coupling | 0.002 fF (estimate 0.2 fF) | as above |
| column_droop_robust, ff_hot | 1.38 mV (150 mV or less) | as above |

We estimate the macro at about 11,000 um2. The 32 columns make an array of 51.5 x 102.8 um
(5,294 um2). The other 2,018 devices (port-1 heads, merges, write drivers, latches, decoders and the clock
generator) are not drawn; at the column's 1.95 um2 a device, with half as much again for their wiring,
they add about 5,900 um2.

### Netlists simulated

Every bench simulates the column extracted from its layout, in all 32 places of the macro, and every other
block from its schematic.

| Block | Netlist in every bench |
|---|---|
| mobra_column (mobra_cell and the port-0 head inside it) | extracted by Magic (capacitance only) |
| mobra_lbl (port-1 heads), mobra_merge, mobra_wdrv | schematic, spice/ |
| mobra_latch, mobra_decoder, mobra_clkgen, mobra_gates | schematic, spice/ |
| mobra_bitslice, mobra_top, the rigs in bench/common/ | schematic levels above, included by the decks |
| sequencer (wake) | synthesised netlist in kit cells, build/sequencer/ |

The estimated wire of the columns (local and write bit lines and word lines) sits in mobra_bitslice and
mobra_top, scaled by column_wire, which is 0 so that no wire is counted twice. A run of the schematic
column (`signoff sim ... --schematic`) needs column_wire set to 1 in spice/mobra_bitslice.sp, and the
checkerboard's write-margin probes then need the schematic names of the storage nodes (xcell0.q in place
of xcell0_q).

## Simulation time

The decks' control blocks end with `rusage all`, and `python3 -m mobra.runtimes build/signoff/mobra` turns the
logs of a run into the table below. `.ci/run` prints that table and its own CPU and wall minutes (user and
system time of everything it ran). Each ngspice run is one thread, so its elapsed seconds are its CPU
seconds. The table is from the clean-clone `.ci/run` of 438d1d7, with five runs sharing 8 cores.

| Bench | Devices | Simulated ns | Time points at tt | CPU s at tt | CPU s at ss | Runs in one CI | CPU minutes | Budget a run |
|---|---|---|---|---|---|---|---|---|
| checkerboard | 5,352 | 570 | 9,621 | 1,125 | 1,224 | 5 | 96.6 | 900 s |
| pattern | 5,352 | 83 | 1,518 | 312 | | 1 | 5.2 | 900 s for the three |
| power | 5,352 | 216 | 4,384 | 614 | | 1 | 10.2 | |
| leakage | 5,352 | 606 | 3,586 (ff_hot) | 488 (ff_hot) | | 1 | 8.1 | |
| read_access | 1,542 | 103 | 1,807 | 51 | 69 | 32 | 36.0 | 72 s |
| wake | 1,703 | 333 | 5,844 | 187 | 192 | 5 | 16.3 | 180 s |
| droop | 802 | 60 | 3,109 (ff_hot) | 36 (ff_hot) | | 21 | 9.1 | 48 s |
| all ngspice runs | | | | | | 66 | 181.6 | |

The checkerboard (every corner) and wake (at ss) are over their budgets. The checkerboard's CPU time is
mostly transient (1045 of 1135 s alone at ss, with 22% of its time points rejected); netlist expansion and
parsing take another 111 s. Its two passes already overlap each write with a read, so no cycle is left to
cut. Both stand on signoff/pending with the whole run.

Before the levers one checkerboard run at tt alone took 1,373 s of CPU for 12,957 time points with 6,300
devices (6569e71), against 835 s after them on the same machine. The levers were: kit buffers in place of
the flip-flops of inputs that no race measures, buf_2 loads on the rd pins past bit 0, a 1 ns step bound,
fewer idle cycles, the same-edge, zero-among-ones and wake cases on the critical slice, and droop on a
column rig.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| rtl/ | the park and wake sequencer |
| bench/ | ngspice testbenches and their shared includes in bench/common/ |
| layout/ | the klayout.db script that draws mobra_column, and the plot of it in doc/ |
| mobra/ | stimulus programs, their generator and the checks of captured read data |
| scripts/ | sequencer synthesis and its SPICE netlist writer |
| signoff/ | the sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings and the column's plot |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
