# Design failures

Each failure met while bringing the macro up, with its cause and fix.

## Reads one cycle early, and a runt word line (pattern at tt, first run)

The first pattern run at tt read 88 of 128 bits. Entry 0 read FFFF on both ports and some reads returned the
previous word. The read latches closed about 0.45 ns after the clk pin, three gates behind the hold NOR, which
also drove the evaluate, precharge and write-phase chains. The launching dfxtp_1 put the next enable and address
through the still-open latches, so each read evaluated one cycle early, and the address change decoded a runt
pulse on another word line. The runt pulse half-discharged a local bit line that the keeper no longer held,
and the output latch set to 1.

Fix: a NOR3 of clk, hold and the end of the delay line drives the read latch clock on its own, so the latches
close one gate after the clk pin. Two inverters at L 0.35 in front of every input latch add hold margin. The
checkerboard prints the remaining margin as race_read_latch_hold_ps.

## Simulation time of the whole macro

The first pattern deck used a 5 ps print step, which ngspice also takes as its largest time step, and ran
more than 15 minutes of CPU for 83 ns. With a 100 ps print step and the KLU solver the same deck takes about
5 minutes, of which about 2 minutes are spent reading the model cards of some 6,300 devices.

## Out of memory with mismatch samples of the whole macro

A whole-macro deck holds about 3 GB in ngspice. The read-access rows with 30 mismatch samples started 32 such
runs at once and the kernel stopped them. Read access and droop now run on the critical slice
(bench/common/slice_rig.inc): bit 0 of the macro with every latch, decoder and clock buffer, and the gate
loads of the other fifteen slices as estimated capacitors.
