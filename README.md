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
| `make test` | Runs the Python tests and the implant rules of the drawn cells (mobra/implants.py), then `signoff run signoff/column.toml` (DRC, LVS and extraction of the drawn column and of an abutted pair, and the column's droop) and `signoff run signoff/mobra.toml` over every bench and corner, with as many jobs as the cores and the memory allow. |
| `make crossings` | Outside CI: runs pattern, read_access, droop and wake once at each crossing of the specification's ranges, and the checkerboard at ss, 125 C and 1.62 V, then writes doc/crossings.md. |
| `make records` | Outside CI: runs the model at every corner with its block currents over the whole range, and the critical slice at ss at three supplies and both temperature ends, then writes doc/model_records.md and the datasheet's plots. |

Both commands build what they need. `.ci/run` installs pytest and klayout (and make and rsync if they are missing), runs
`make test` with an empty HOME and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Yosys, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item on signoff/pending.

## Results

The table below gives the main figures of the clean-clone `.ci/run` of commit 7bd7121, pinned to six cores
of this machine (`taskset -c 2-7`), whose verdicts were SIGNOFF PASS for signoff/mobra.toml and SIGNOFF OPEN
for signoff/column.toml, where the column's area goal alone stays open on signoff/pending, with all five
planted faults caught. Every transistor bench simulated the column extracted from its layout in all 32
places and every other block from its schematic (MOBRA drawn column, Netlists simulated). The worst corner
is named for each figure. doc/datasheet.md holds every row with its margin and source, written from the same
run's reports by `python3 -m mobra.datasheet`. The clean-clone runs of d67372c, 04ee41f and cbe1f49 on
eight cores gave the same figure in every row, with the same verdicts.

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

## Open items

Each stands on signoff/pending with its reason, attempts and best figure, and .ci/run prints that list.

- slice_loads: the critical slice reads 1.490 ns at ss and -40 C against the whole macro's 1.519 ns in the
  run of 7bd7121, since the rig's word-line loads were scaled from the redrawn column's extraction and not
  measured. The macro's own row, macro_read_access_fast, holds the macro (MOBRA read path results).
- column:goals:mobra_column.area_um2: the drawn column is 124.65 um2 against its goal of 120, in signoff
  run signoff/column.toml on af7fb3d (MOBRA drawn column).
- simulation_time, simulation_time_checkerboard and simulation_time_singles: the clean-clone runs of
  4b31354 and b933621 on two cores took 165.9 and 188.4 CPU-minutes, over the 160 that leaves room for the
  repairs. The same decks and time points took 177.0 CPU-minutes in the clean-clone run of c57e285 and
  219.9, 306.7 and 290.7 in those of d67372c, 04ee41f and cbe1f49 (all on eight cores), the last three over
  the architecture's 200 on this machine's speed. The checkerboard and the three single runs stay over their part budgets
  (MOBRA simulation time).
- implant_rules: the KLayout deck that signoff runs holds no rule on the enclosure of diff and tap by nsdm
  and psdm or on their spacing to the other type. mobra/implants.py checks those rules on the column and the
  pair in `make test` (MOBRA drawn column).
- The design review cases V20 to V29 and V34 are not built yet (Design review).

## Notes

| Note | Contents |
|---|---|
| doc/datasheet.md | pins, timing, modes, every row with its margin and source, the model, area |
| doc/read_path.md | the slice against the whole macro, the peaks of the local bit lines, the races, schematic against extracted |
| doc/column.md | the drawn column, its straps, coupling and tiling, and the netlists that the benches simulate |
| doc/sequencer.md | the sequencer's Icarus benches and its OpenROAD flow |
| doc/model.md | the Python model, its fit and its agreement with the slice |
| doc/simulation_time.md | the run's cost by bench and the levers tried on it |
| doc/crossings.md, doc/model_records.md | generated records of `make crossings` and `make records` |
| doc/design_review.rst, doc/failures.md | faults found in the plan and their fixes, and design failures with cause and fix |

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
| doc/ | the datasheet, the notes above and their plots |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
