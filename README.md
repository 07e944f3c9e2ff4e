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
| `make records` | Outside CI: runs the model at every corner with its block currents over the whole range, and the critical slice at ss at three supplies and both temperature ends, then writes doc/model_records.md and the datasheet's plots. |

Both commands build what they need. `.ci/run` installs pytest and klayout (and make and rsync if they are missing), runs
`make test` with an empty HOME and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Yosys, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item on signoff/pending.

## Results

The table below gives the main figures of the clean-clone `.ci/run` of commit a2d9c44, whose verdicts were
SIGNOFF PASS for both signoff/column.toml and signoff/mobra.toml, with all four planted faults caught. Every
transistor bench simulated the column extracted from its layout in all 32 places and every other block from
its schematic (see Netlists simulated). The worst corner is named for each figure. doc/datasheet.md holds
every row with its margin and source, written from the same run's reports by `python3 -m mobra.datasheet`.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Fast-mode read access | 3.0 ns or less | 1.70 ns | ss, -40 C | read_access, critical slice |
| Robust-mode read access | 4.5 ns or less | 1.70 ns | ss, -40 C | read_access, critical slice |
| Fast-mode read access, whole macro, clk pin to the last rd bit | 3.0 ns or less | 1.60 ns | ss, -40 C | checkerboard, whole macro |
| Robust droop over 20 ns | 150 mV or less | 1.5 mV | ff_hot | droop, column rig |
| Robust droop over 20 ns, 20 mismatch samples | 150 mV or less | 1.5 mV | ff_hot, sample 4 | droop, column rig |
| Robust droop of the column alone (signoff/column.toml) | 150 mV or less | 1.4 mV | ff_hot | column, column rig |
| Pattern bits correct | 128 or more | 128 | tt | pattern, whole macro |
| Checkerboard bits correct, fast, 150 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Checkerboard bits correct, robust, 100 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Same-edge write and read, zero among ones | 0 bits wrong | 0 | every corner | wake, critical slice and sequencer |
| First good read after wake, park withdrawn at P1 or P2 | 2 cycles or less | 2 | every corner | wake, critical slice and sequencer |
| Write margin, slowest bit | 0 ps or more | 2623 ps | ss | checkerboard, whole macro |
| Parked leakage, sequencer excluded | 5 uA or less | 0.19 uA | ff_hot | leakage, whole macro |
| Precharged-idle over parked leakage (stretch) | 5 or more | 340 | ff_hot | leakage, whole macro |
| Power, two reads and one write each cycle | 3 mW or less | 1.79 mW | tt, 150 MHz | power, whole macro |
| Read delay sigma over mean, 30 samples (stretch) | 0.0667 or less | 0.0084 | tt | read_access, critical slice |
| Model against the slice on read access, larger of two modes | 15% or less | 3.6% | ss | model |
| Model's fast and robust read access | 3.0 and 4.5 ns or less | 1.64 and 1.64 ns | ss | model |
| Model's droop and parked leakage | 150 mV and 5 uA or less | 0.12 mV and 0.22 uA | ff_hot | model |
| Sequencer checks failed and unknown outputs after reset | 0 | 0 and 0 | RTL and netlist | sequencer, Icarus |
| Sequencer setup and hold slack, slow and fast, 5% derate | 0 ns or more | 0.940 and 0.277 ns | routed | sequencer_flow |
| Sequencer routing violations | 0 | 0 | routed | sequencer_flow |

The slice now reads 6.3% slower than the whole macro at ss and -40 C (1.698 against 1.597 ns), against
2.2% on the schematic. Its word lines still carry the capacitors that stand for the other fifteen slices'
gates and the schematic's 16 fF of word-line wire, while in the macro that wire comes from the extracted
columns. The slice errs on the slow side, and its loads are on signoff/pending to be mended.

The local bit line of the half that does not evaluate is pushed above the supply once the other half
has read a 1: by 370 mV at ff and 125 C (2.35 V on a 1.98 V rail) and by 212 to 357 mV at the other corners
(bench/read_access.sp, line_overshoot_mv, in scratch runs of 925b8e5 at every corner and both
temperature ends). The likely cause is the merge output's rise, which turns both keepers off and couples
into the floating line through the NAND and keeper gates; that is not confirmed yet. The specification
sets no limit on it, but every device on the line is a 1.8 V device, so it stands on signoff/pending.

The races of ordinary cycles held at every corner and in every one of the 30 mismatch samples at tt. The
table gives the worst corner from the checkerboard (whole macro), the spread of the 30 samples of
read_access (critical slice), and the ff_hot margin in tt sigmas.

| Race | Worst corner | Worst sample at tt | Sigma at tt | ff_hot in tt sigmas |
|---|---|---|---|---|
| precharge off before the word line rises | 93.9 ps, ff_hot | 89.2 ps | 5.2 ps | 18 |
| word line low before precharge | 143.1 ps, ff_hot | 236.2 ps | 21.4 ps | 6.7 |
| word line low before the read latches open | 135.0 ps, ff_hot | 226.7 ps | 25.8 ps | 5.2 |
| read-latch hold against dfxtp_1 | 239.0 ps, ff_hot | 299.8 ps | 9.3 ps | 26 |
| write word line low before new write data | 3240 ps, fs_hot | | | |
| sleep off before precharge at wake | 3472 ps, fs_hot | | | |

The read-latch opening race has the least margin in sigmas. The 30 samples cover about two sigmas, so its
ff_hot margin of 5.2 tt sigmas is the figure to watch.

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
- Droop fell because the supply tracks on both sides of each local bit line leave 0.002 fF between the
  two ports' lines, against the 0.2 fF that the schematic assumed, so port 1's discharge no longer couples
  into port 0's line. What is left is the charge shared with the just-written middle node.
- The precharge-off race lost 24 ps. The word lines now carry the wire extracted in the 16 columns that
  they cross in place of the 16 fF estimate, so they most likely rise earlier. The word-line edge was not
  measured on its own in these runs.
- Power grew with the drawn wire: the column's 82.8 fF against about 24 fF estimated inside it, switched
  on every read and write.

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

The crossings in doc/crossings.md were run on the schematic (5d4276d) and have not been run again on the
extracted column.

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

The clean-clone `.ci/run` of a2d9c44 gave the same counts. The command takes about 2 s of CPU, or 3 s when it synthesises the netlist first. The planted fault
tests/faults/sleep_with_hold.patch drops hold from the sleep term, so a reset that finds hold low raises
sleep at the same edge as hold. The bench fails 84 checks on it, 42 on each design.

## Simulation time

The decks' control blocks end with `rusage all`, and `python3 -m mobra.runtimes build/signoff/mobra` turns the
logs of a run into the table below. `.ci/run` prints that table for both configurations and its own CPU
and wall minutes (user and system time of everything it ran). Each ngspice run is one thread, so its
elapsed seconds are its CPU seconds. The table is from the clean-clone `.ci/run` of a2d9c44, with four runs
sharing 8 cores (the job count follows the free memory). The model bench's runs are summed from their own
logs, which the runtimes table does not read.

| Bench | Devices | Simulated ns | Time points at tt | CPU s at tt | CPU s at ss | Runs in one CI | CPU minutes | Budget a run |
|---|---|---|---|---|---|---|---|---|
| checkerboard | 5,384 | 570 | 9,755 | 1,290 | 1,389 | 5 | 114.4 | 900 s |
| pattern | 5,384 | 83 | 1,547 | 217 | | 1 | 3.6 | 900 s for the three |
| power | 5,384 | 216 | 4,411 | 751 | | 1 | 12.5 | |
| leakage | 5,384 | 1,806 | | | | 1 | 12.0 | |
| read_access | 1,544 | 103 | 1,812 | 70 | 67 | 32 | 31.6 | 72 s |
| wake | 1,705 | 333 | 5,869 | 190 | 221 | 5 | 19.0 | 180 s |
| droop | 804 | 60 | | | | 21 | 8.2 | 48 s |
| model (blocks and the slice) | | | | 174 | 126 | 5 | 10.9 | 240 s |
| column (signoff/column.toml) | 804 | 60 | | | | 1 | 0.5 | |
| all ngspice runs | | | | | | 71 | 212.7 | |

The whole `.ci/run` of a2d9c44 took 217.8 CPU-minutes (user 215.6, system 2.2) and 56.6 minutes of wall
time on 8 cores, against 200 for the whole specification (ce202c2, the same benches: 225.8). On a 2-core
machine that is about 109 minutes against CI's 120-minute stop. The three planted faults of the macro took
115 s of wall time together, the
sequencer bench about 2 s and its flow about 60 s of CPU. The per-run CPU depends on how many runs share the
machine: the same read_access deck took 84 to 88 s with five runs at once (d2f5133) and 61 to 70 s with four.
The extracted column added about a quarter to each whole-macro run, but its capacitors are not what
costs. A reduced netlist (parallel and supply capacitors merged, couplings under 0.01 fF grounded, 292 in
place of 500 a column) cut the checkerboard's analysis at tt by 2 to 3%, within the 11% that identical runs
differ by, and even with every coupling grounded (66 a column) the analysis took 1,130 s against 1,171 to
1,290 s with Magic's netlist. It moved no figure by more than 0.2 ps, and it was not kept because it saved too little. A looser
truncation tolerance (trtol 14 against 7) cut the time points of a read_access run at tt from 1,784 to 1,290
but its CPU only from 69 to 63 s, and moved robust access by 3.2% and one race by 52 ps, so it was not kept
either. The checkerboard, wake and the whole run stand over their budgets on signoff/pending.

Before the levers of the first landing one checkerboard run at tt alone took 1,373 s of CPU for 12,957
time points with 6,300 devices (6569e71), against 835 s after them on the same machine. The levers were:
kit buffers in place of the flip-flops of inputs that no race measures, buf_2 loads on the rd pins past
bit 0, a 1 ns step bound, fewer idle cycles, the same-edge, zero-among-ones and wake cases on the
critical slice, and droop on a column rig.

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
  leaves out charge sharing and coupling, which the droop bench includes.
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
pull-ups carry almost all of it. Its droop of 0.12 mV is a tenth of the droop bench's 1.5 mV, which adds
charge sharing and port-1 coupling. Rows of our own hold the model's access at ss to 3.0 and 4.5 ns, its
droop at ff_hot to 150 mV and its parked leakage there to 5 uA, so that a fault which moves model and
transistors together still fails a row. The planted fault evaluate_buffer_minimum gives the final
evaluate-clock inverter the sizes of a pin buffer; on a patched copy the model read 3.65 ns at ss (slice
3.82 ns) and model_access_fast failed.

In the clean-clone `.ci/run` of a2d9c44 each bench run took 101 to 174 s of CPU, most of it the slice's
read_access run, and gave the same figures as the records run at every corner.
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
clean-clone `.ci/run` of a2d9c44 gave the same three figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| rtl/ | the park and wake sequencer |
| bench/ | ngspice testbenches and their shared includes in bench/common/, and the sequencer's Icarus benches in bench/sequencer/ |
| layout/ | the klayout.db script that draws mobra_column, and the plot of it in doc/ |
| mobra/ | stimulus programs, their generator, the checks of captured read data, the sequencer bench's runner and the flow runner |
| scripts/ | sequencer synthesis and its SPICE netlist writer, and the sequencer's OpenROAD flow in scripts/sequencer_flow/ |
| signoff/ | the sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings and the column's plot |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
