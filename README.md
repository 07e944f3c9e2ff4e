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
| `make pattern` | Builds the stimulus and the sequencer netlist, then simulates the short pattern at typical and prints each read with the word written to that entry, the word read and the bits counted. |
| `make test` | Runs the Python tests, then `signoff run signoff/mobra.toml` over every bench and corner. |

Both commands build what they need. `.ci/run` installs pytest (and make and rsync if they are missing), runs
`make test` with an empty HOME and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
Yosys and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item on signoff/pending.

## Results

All figures below come from `.ci/run` on a clean clone of commit a633243 (`signoff run
signoff/mobra.toml -j 5`, verdict SIGNOFF OPEN), on the schematic with estimated wire loads. Later runs on
commit debfb6d, which changed only documents and a comment, and on commit a71c684, which made the leakage
split refuse non-finite and repeated values, gave the same figures. No column is drawn yet, so
no figure is from an extracted layout. The worst corner is named for each figure.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Fast-mode read access | 3.0 ns or less | 1.62 ns | ss, -40 C | read_access, critical slice |
| Robust-mode read access | 4.5 ns or less | 1.61 ns | ss, -40 C | read_access, critical slice |
| Robust droop over 20 ns | 150 mV or less | 6.2 mV | ff_hot | droop, critical slice |
| Robust droop, 20 mismatch samples | 150 mV or less | 6.7 mV | ff_hot, sample 14 | droop, critical slice |
| Fast-mode droop over 3.3 ns | none | 1.1 mV | ff_hot | droop, critical slice |
| Pattern bits correct | 128 or more | 128 | tt | pattern, whole macro |
| Checkerboard bits correct, fast, 150 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Checkerboard bits correct, robust, 100 MHz | 1024 or more | 1024 | every corner | checkerboard, whole macro |
| Same-edge write and read, zero among ones | 0 bits wrong | 0 | every corner | checkerboard, whole macro |
| First good read after wake | 2 cycles or less | 2 | every corner | wake, whole macro and sequencer |
| First good read, park withdrawn at P1 or P2 | 2 cycles or less | 2 | every corner | wake, whole macro and sequencer |
| Parked leakage, sequencer excluded | 5 uA or less | 0.18 uA | ff_hot | leakage, whole macro |
| Parked leakage, wa and wd toggling at 150 MHz | none | 0.23 uA | ff_hot | leakage, whole macro |
| Precharged-idle over parked leakage (stretch) | 5 or more | 352 | ff_hot | leakage, whole macro |
| Power, two reads and one write each cycle | 3 mW or less | 1.62 mW | tt, 150 MHz | power, whole macro |
| Read delay sigma over mean, 30 samples (stretch) | 0.0667 or less | 0.0054 | tt | read_access, critical slice |

The races are printed in picoseconds and held to be positive by rows of our own. Their worst margins in the
same run were: precharge off before the word line rises 105 ps, word line low before precharge 122 ps, word
line low before the read latches open 106 ps, read-latch hold against dfxtp_1 236 ps (all at ff_hot), write
word line low before new write data 3194 ps and sleep off before precharge at wake 3537 ps (both at fs_hot).

At ss and -40 C the settled fast read splits into 672 ps from the clk pin to the evaluate clock, 302 ps to the
word line, 161 ps of bit line, 190 ps through the merge and 291 ps into the loaded rd pin.

The leakage bench splits the parked current at ff_hot by block and by device type. Each device is charged
with the power it takes in the settled parked state, over VDD, so a leakage path's current falls on the off
device that sets it. The shares add up to 0.178 uA of the measured 0.180 uA; the 0.9% left is charged to no
device (python3 -m mobra.leakage, which fails when more than 2% is left). The plan's budget is by off PMOS width:

| Block | Plan's budget | Parked share |
|---|---|---|
| 256 cells (mobra_cell) | 1.0 uA | 0.031 uA |
| 64 bit-line heads (mobra_lbl) | 1.2 uA | 0.0025 uA |
| decoders and word-line drivers (mobra_decoder) | 1.0 uA | 0.050 uA |
| 32 output latches and drivers (mobra_merge) | 0.8 uA | 0.024 uA |
| blocks behind a sleep header | 0.5 uA | none built |
| clock, hold, sleep and strength buffers (mobra_clkgen) | 0.3 uA | 0.017 uA |
| 31 input latches (mobra_latch) | not budgeted | 0.043 uA |
| 16 write drivers (mobra_wdrv) | not budgeted | 0.011 uA |

By device type: pfet_01v8_hvt 0.108 uA, nfet_01v8 0.068 uA, pfet_01v8 0.0025 uA, nfet_01v8_lvt 4 pA and
pfet_01v8_lvt under 1 pA. In park every local bit line is at 0 V, so the low-threshold read stacks and merge
pull-ups have no voltage across them.

The model, the sequencer's own bench and flow, the drawn column, the planted faults and the datasheet are not
built yet. Their rows stand in signoff/pending.

## Simulation time

Each whole-macro ngspice run holds about 4 GB and spends about 2 minutes reading the kit's model cards for its
6,300 devices. With five one-threaded simulations sharing 8 cores, the checkerboard deck ran 26.5 minutes at
tt and 25.6 minutes at ss in the run on a633243, 29.1 and 28.3 minutes on debfb6d, and 30.6 and 29.8 minutes
on a71c684 (from the times of its run folder's files). The plan's budget for that deck is 10 minutes of one
core, so it is missed by a factor of about 2.6 to 3.1. The whole `.ci/run` took 61, 75 and 74 minutes on 8
cores against an aim of 30. Both
misses stand in signoff/pending.
Read access and droop run on a critical slice (bench/common/slice_rig.inc) so that their 30 and 20 mismatch
samples take about 2 minutes each.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| rtl/ | the park and wake sequencer |
| bench/ | ngspice testbenches and their shared includes in bench/common/ |
| mobra/ | stimulus programs, their generator and the checks of captured read data |
| scripts/ | sequencer synthesis and its SPICE netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
