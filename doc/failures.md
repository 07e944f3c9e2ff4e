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

## Output latch not reset at ff_hot (droop bench)

At ff_hot the robust-mode droop read of a stored 0 returned 1. The output latch still held 1 from power-up,
and its reset pulse, five minimum inverters wide, came out of its two buffer stages only 0.2 ns long and
reached 0.7 V instead of ground, so the reset PMOS lost to the long-L feedback NMOS. The same run showed the
read word line rising while the precharge gate was only at two thirds of the supply.

Fix: the reset pulse is taken seven stages down the delay line and its last buffer is wider (3 um NMOS,
8 um PMOS). The evaluate clock has two more inverters before the word-line gates, and precharge and the read
latches wait for stages nine and ten of a longer delay line, so both edges of the word lines stay inside the
precharge-off window.

## Every deck with measures simulated twice

The first whole checkerboard run took about 28 minutes for its transient and then started the same
transient again. In batch mode ngspice runs the deck's analysis once more after a control block that has
already run it, wherever the deck holds measures. The control block that writes the captured read data now
ends with quit.

## Write inputs toggling in park reached the macro again (leakage bench)

With wa and wd toggling at 150 MHz in park, the macro drew 18.6 uA at ff_hot against 0.19 uA parked and
still. The write latches were closed, as planned, but the two hold-delay inverters added in front of every
latch switched with their inputs. The first hold-delay stage is now a NOR with park (hold, buffered in
mobra_clkgen), so it stays low while the macro is parked.

## Checkerboard and CI time over budget

The checkerboard deck needed about 32 minutes of one core at tt and at ss, and the whole CI run 61 to 102
minutes on 8 cores, about 500 CPU-minutes. The kit's combined models give every transistor its own set of
binned model cards, so a whole-macro run reads for about 40 s to 2 minutes and holds 4 GB. A quarter of the
devices were the bench's own flip-flops.

Fix: only the read addresses and enables and the rd pins of bit 0 keep dfxtp_1; the other inputs come through
buf_1 and the other rd pins are loaded by buf_2. The step bound is 1 ns, idle cycles were cut, and the
same-edge, zero-among-ones and wake cases run on the critical slice, droop on a column rig. One checkerboard
run at tt alone fell from 1,373 to 835 s of CPU.

## Operating point of the critical slice (read_access mismatch samples)

The operating point of the slice fails in every run, and ngspice falls back to a transient operating point.
In some mismatch samples that took over 20 minutes, and with a node guess on the local bit lines it still
failed at sf, 125 C, 1.98 V (timestep too small). read_access now starts from zero with uic: every entry that
is read is written first, and 3 ns of settling lie ahead of the first clock edge. The crossing run on 5d4276d
(doc/crossings.md) passed there.

## Leakage split against a supply current of the wrong sign (leakage bench)

The first split compared the devices' shares with the macro's supply current at the transient's last point,
and read +3.4 uA there against -0.18 uA averaged over the parked window. ngspice shortens the last step to land
on the stop time, and over so short a step the capacitor currents are noise of some microamperes. The split
now takes the bench's measured average over the settled window, and the shares come within 1% of it.

## Write data of read_access undriven (critical slice)

After the inputs moved to generated drivers, the slice programs narrowed the write data to one bit named wd,
while the slice's pin is wd_0, so in read_access nothing drove wd_0 and the written words were not the
program's. A wire in bench/read_access.sp now joins wd to wd_0. At tt and 27 C fast access moved from
1.0587 to 1.0597 ns (signoff sim read_access --corner tt --at temp=27). The 30 mismatch samples and the ss
runs have not been made again on the mended deck.

## Droop under-read with a 1 ns step bound (droop bench)

With the 1 ns step bound of the other benches, the column rig read 12.5 mV of robust droop at ss, where a
20 ps bound reads 18.5 mV and 10 ps 18.6 mV (`signoff sim signoff/mobra.toml droop --corner ss --samples 0`
on 9e77a90 with the bound changed). The middle node of the read stack of entry 0, just written from 1 to 0,
dips below 0 V when its word line rises, and a 1 ns bound steps over that dip and the charge it takes from
the line. The droop deck now bounds its step at 20 ps: 22 s of CPU at ss and 21 s at ff_hot (7.58 mV), against
about 14 s before.

## Latch clock and park loads of the critical slice

The critical slice stands in for the 15 write-data latches that it leaves out with capacitors, and two of
them were short of what those latches present: wlat_b carried 49 fF where the clocked PMOS and NMOS of 15
latches and the wire come to 58 fF, and park 59 fF where the 15 hold-delay stages at L 0.35 and the wire
come to 100 fF. Both now carry the full estimate. Neither line is on the read path, and the wake bench runs
on the mended loads.

## Poly-contact implant spacing (drawn column)

The two cross-coupling poly contacts of the cell each had their own npc square, 0.12 um apart against the
0.27 um minimum spacing (npc.2, KLayout deck). One npc rectangle now covers both contacts.

## Poly contact too close to p+ diffusion (drawn column, Magic only)

Magic's full rules want a poly contact 0.235 um from p+ diffusion, more than the 0.19 um (licon.14) of the
KLayout deck, and flagged the qb contact under the pull-ups and the keeper, robust and precharge gate
contacts (licon.9, psdm.5a). The pull-up row and the head devices moved 0.04 to 0.06 um away, and the entry
grew from 5.72 to 5.76 um.

## Contact pads short of their contacts (drawn column)

The sleep gate's contact pad ended 0.04 um past its contact (licon.8, Magic only), and after the pull-ups
moved, the qb contact pad stopped 0.03 um short of the pull-up gate that it joins (poly.2). The sleep pad
now extends 0.08 um, and the qb pad runs up into the gate.

## Local bit-line wire above its estimate (drawn column)

With 0.26 um met2 tracks the local bit line came to 0.29 fF/um, above the 0.2 to 0.25 fF/um that the
schematic estimate assumed. The tracks are now 0.14 um with 0.26 um landing pads at the vias, which gives
0.25 fF/um on lbl0 and 0.23 fF/um on lbl1. The line is still about 12 fF against the 6 fF estimated,
because an entry is 5.76 um high and eight entries and the head make a 51 um line.

## Leakage split on the extracted column

With the extracted column in the macro, the split of parked leakage fell 13% short of the measured supply
current. Two causes were found.

- Magic names either end of a device its drain, and about a third of the extracted devices have Vds < 0.
  ngspice prints their channel, GIDL and substrate currents in the model's frame, which swaps drain and
  source, while the voltages stay those of the terminals. A lone off nfet_01v8 with its drain at 0 V and
  its source at 1.98 V printed id = +7.38e-11 A with vds = -1.98 V. The split now takes Id times |Vds| and
  swaps the GIDL terms for such devices, and a column run alone at ff_hot balanced within 1%.
- The write drivers float both write bit lines whenever clk is high, so in park the lines drifted on
  leakage (wblb at 2.013 V, 30 mV above the supply, after a write, and still moving 2 mV in 90 ns after
  1.3 us of park). Their stored charge fed about 10 nA of the devices' leakage, which the supply never
  delivered. Each write driver now holds both lines low while sleep is high, with a minimum NMOS on each.
- With the bit lines held, the parked current still fell by 4% across the window 100 ns into park (0.211 to
  0.204 uA), and the devices at its end summed 3% below the window's average. The window now starts
  1.3 us into park, where the current is flat (0.1861 to 0.1859 uA) and the split balances within 0.5%,
  for about 60 s more of CPU.

## Model block currents

Two faults were found in the model's first block run, both in the rig and not in the macro.

- The line's leakage was read after the keeper phases, and came out as 194 nA at ss and -40 C and as
  -211 nA at 125 C. Switching leg B's series PMOS off while the keeper gate rose had boosted the node
  between them to 2.2 V on a 1.62 V supply, and that charge drained into the line for nanoseconds. The line
  leakage is now read before any keeper phase, and leg B's switch opens only while the keeper gate is low.
- The model's first parked leakage at ff_hot used one off current per micron for each device type,
  measured on a 1 um device, and came out at 0.51 uA against the leakage bench's 0.19 uA. The kit's models
  are binned by width, and an off pfet_01v8_hvt at L 0.15 leaks 0.96 nA/um at 1 um but 0.10 nA/um at 3 um,
  which is the word-line driver's width. The rig now measures one device of each size in the parked-state
  table, and the model reads 0.22 uA.

## Mismatch samples that stop after the fast reads

The first version of read_access chose its stop time with an ngspice `.if` block on MC_MM_SWITCH, so that a
mismatch sample ends after the fast reads. Every run then stopped with a fatal error: with any `.if` in the
deck, even `.if (0 == 1)`, ngspice 45 reports undefined parameters (rrdl, rcrdlcon, cp1f) in the kit's
model files. The stop time is now one parameter expression, `t_stop - MC_MM_SWITCH*(t_stop - t_fast_written_end)`,
and the robust measures that find nothing in a sample are allowed to fail by name in signoff/mobra.toml.
t_access_robust_ns still fails with any of them, so a corner run that loses one fails its row.

## Clock edge of the slice after the flip-flops went

Nine of the ten read-address and enable flip-flops of the testbenches were replaced by buf_1 to save
devices. At ss and -40 C, read_access then read fast access 20 ps early (1.678 against 1.698 ns), with the
clock stage 11 ps shorter. The nine flip-flops' clock pins (1.79 fF each) had loaded clk, and the sharper
edge reached the clock generator. The generated stimulus now puts their 16.1 fF back on clk, and fast access
reads 1.700 ns.

## Runtimes table after the sample stop

The first clean-clone `.ci/run` with the sample stop (45a68a7) gave SIGNOFF PASS for both configurations,
but its last steps failed: `python3 -m mobra.runtimes` stopped at "unknown parameter t_end", since it read
only parameters given as plain numbers and split a `.param` line at its spaces. read_access's stop time is
now a brace expression over other parameters. The table now reads each assignment whole and evaluates
brace expressions over the parameters already known, and a test covers a stop time that depends on
MC_MM_SWITCH both ways.

## The idle half's local bit line pumped above the supply

One merge output gated the keepers of both halves of a port. Once one half read a 1 the merge output rose,
turned the other half's keepers off, and left that line floating while the NAND's upper NMOS and the
keepers' channels coupled charge into it. In scratch schematic runs of read_access on 5a817e7 the idle
upper line peaked at 2.45 V on a 1.98 V rail at ff_hot (472 mV, 24% of the supply) and 287 to 346 mV at
ss. Fix: each line drives its own keeper, leg A through an inverter of the line and leg B through a NAND
of the line and robust, and the merge output drives only the set stack. The same runs on 8b99499 peaked at
114 to 127 mV at ff_hot and 69 to 89 mV at ss, and the merge stage lost its four keeper gates, so fast
access at ss and -40 C fell from 1.602 to 1.501 ns on the schematic.

## A floating node in keeper leg B

Leg B was the keeper device in series with a robust_n switch. In fast mode the node between them floated,
and each rise of the keeper gate pumped it above the rail. Fix: leg B's gate comes from the NAND of the
line and robust, which holds it at the supply in fast mode, and the series switch is gone. read_access
prints the gate's excursion in fast mode (leg_b_gate_over_mv and leg_b_gate_under_mv).

## Droop measured as precharge turned off

The droop deck's word line rose about 0.2 ns after precharge turned off, while the precharge device's
channel and overlap charge still held the line 28 to 100 mV above the rail. The charge shared with the
just-written stack only brought the line back to the rail, and the 1.5 mV printed at every corner was the
dip as precharge began to turn off. Fix: each drop is measured from the line's level as the word line
passes 10% and from the rail, and a second case (entry 8 of the lower column) raises its word line once the
line has settled. On the schematic at ff_hot the figure went from 6.2 to 73.8 mV.

An ngspice `.meas` window cannot start at a time that another measure found ("Undefined parameter"), so
each line is copied by a behavioural source that reads one supply higher until its word line passes 10%,
and the minimum is taken over the copy. With the late word line 2.4 ns into the fast phase, the lower
line's lowest point at ss came 20 ps before the 3.3 ns window closed; the late select now rises at 2.2 ns.

## Read-latch hold timed on the easier edge

The hold race was timed from rlat falling at half supply to the latch input rising at half supply, which
is the NMOS side. A falling address is stopped by the PMOS side through rlat_b, one inverter later. Both
edges are now timed at 10% and 90%, and the smaller is printed. At ff_hot on the schematic the falling
edge leaves 39 ps where the rising edge leaves 118 to 130 ps and the old measure read 240 ps.

## The critical slice read 6% slower than the macro

The slice read 1.698 ns at ss and -40 C against the whole macro's 1.597 ns once the column was drawn. The
checkerboard now prints the slice's five stages at its own read of entry 9, and on 5a817e7 (extracted
column) the word line took 304 ps in the slice against 237 ps in the macro, and the bit line, which sees
that edge, 195 against 160 ps. The rig still loaded each word line with the 35 fF estimated before the
column was drawn. A one-off deck that drove one extracted column's word lines at ss and -40 C drew 1.36 fF a
read word line (both ports reading a 1; 1.08 fF reading a 0, 1.72 fF with port 1 idle) and 1.87 fF a write
word line. The rigs now load them with 20 and 28 fF for fifteen slices, and on 5a817e7 the slice then read
1.601 against the macro's 1.591 ns, with every stage within 5 ps.

## Head-row wire counted twice

mobra_top carried 60 fF estimates on pch_b, sleep_buf and the keeper-strength line beside the wire that
the 32 extracted heads already hold. The estimates are now cut by the extracted wire (33, 30 and 37 fF
with the new head).

## Stale device count in a leakage test

A leakage test counted five devices in each bit-line head and failed once the head had ten. The count now
follows the head.

## Contact enclosure in the new head

The first drawing of the new head failed licon.8a at the robust gate contact: its poly pad started at the
top of the pull-down row and enclosed the contact by 0.075 um against 0.08 um. The pad is now centred on
the contact.

## Parked leakage hung on the output latches' state at time 0

The leakage program read nothing, so each merge's output latch kept the state that the operating point at
time 0 gave it. With the array preloaded by initial conditions in place of 16 writes, that operating point
came out otherwise, and the parked current at ff_hot moved from 0.1930 to 0.1883 uA, all of it in the merge
block (0.0276 against 0.0229 uA). The program now reads entries 0 and 1 before the idle interval, so rd0
holds 5555 and rd1 AAAA through idle and park. Written or preloaded, the array then gives 0.1911 and 0.1909 uA.

## Rule failures in the mirrored entry

Mirroring the entries in pairs brought several drawings below the kit's rules, each caught by Magic's full
rules or the KLayout deck and mended in the drawing:

- The pull-up gate ends of two mirrored entries met across their shared well edge 0.14 um apart (poly.2).
  The gap between the facing pull-up rows was widened.
- An n tap butted between the two pull-up rows was refused, since a tap must lie 0.27 um from a p-channel
  gate and had less than the minimum area. The tap got a row of its own.
- The cross-coupling contact pads left 0.175 um notches against pull-up gates of the same net (poly.2), and
  the vss via and via2 pads left a met2 notch (m2.2). The pads were extended, and the two met2 pads merged.
- The implant left in the gap between the two heads was 0.11 um wide (psdm.1). The gap was filled.
- The write bit-line contact's li came 0.16 um from the write word-line contact's once the write bit-line vias
  moved up (li.3), and the two cuts of each read contact left a 0.01 um li notch. The first li was turned
  horizontal, and each pair of cuts takes one bar.
- A slip in the script passed an x range where a y coordinate belonged and drew met1 3.8 um wide. Boxes that
  are drawn on one side of the centre line now go through one helper.

## Head-row lines in two pieces

With both heads in the column, each head carries its own met1 piece of pch_b, robust and sleep, and LVS
found the three ports open. The array joins the pieces at its edge, so both configurations list them as
joined.

## Rule failures in the tightened heads

- Poly contacts moved to 0.19 um from diffusion failed licon.9 and psdm.5a next to p diffusion, which needs
  0.235 um. The contacts sit at 0.235 um from p and 0.19 um from n diffusion.
- A new n tap at the column's left edge shorted pch_b to vdd through its met1 link, and its well could not
  enclose it by 0.18 um inside the outline. The tap now lies under the vdd source of the control pull-ups,
  tied on li.
- The sleep contact, moved beside the robust one, came 0.17 um from the lbl drain contact's li (li.3). Its li
  was turned horizontal.

## A tighter head that raised droop

Taking both lbl gates of each head to one poly strap made the column 124.07 um2, but the lbl met1 bar then
crossed the precharge gate and the line's coupling to pch_b went from 0.15 to 0.34 fF. The line then sat
higher above the supply as the word line rose, and droop_mv at ff_hot went from 67.9 to 78.9 mV, while the
drop from the rail did not change. The step was not kept, and the column stays at 124.65 um2.

## Tap implants short of the kit's rules (drawn column)

The nsdm of each n tap between two pull-up rows ended 0.105 um past the tap's top and bottom edges, against
0.125 um (nsd.5b), and every tap's implant ended 0.125 um past it where the other implant began, against the
0.13 um that an implant must keep from a tap of the other type (nsd.7, psd.7). Neither the KLayout deck that
signoff runs nor Magic's full rules reported them. Every tap's implant now runs 0.13 um past the tap, and
mobra/implants.py checks these rules on the column and the pair in `make test`. The extracted column did not
change.
