# MOBRA drawn column

The drawing, extraction, straps, coupling and tiling of mobra_column, and the netlists that the benches simulate.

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
holds the column's own droop row on the column rig. That deck holds the width and spacing of nsdm and psdm but
not their enclosure of diff and tap or their spacing to diff and tap of the other type, so `make test` also
runs mobra/implants.py on the column and the pair (n/psd.5a, 5b, 7 and 9). Every tap's implant runs 0.13 um
past the tap.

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

The crossings in doc/crossings.md were run on f7465c3, whose drawn column differs from that of 7bd7121
only in its tap implants and extracts to the same netlist, on the netlists that CI simulates, and every
row that they judged was met. At ss, 125 C and 1.62 V the whole
macro's checkerboard read 1.484 ns in fast mode and 1.488 ns in robust mode, against the critical slice's
1.466 and 1.483 ns at the same point.

## Netlists simulated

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
