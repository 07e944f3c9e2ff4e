# MOBRA read path results

Detail behind the results table of the project overview: figures of the clean-clone `.ci/run` of 7bd7121 on six
cores unless another run is named.

## Critical slice and whole macro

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

## Peaks of the local bit lines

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

## Races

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

## Schematic and extracted column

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
  from the line's level as its word line passes 10% and from the rail (project overview, Results).
- The precharge-off race lost 24 ps. The word lines now carry the wire extracted in the 16 columns that
  they cross in place of the 16 fF estimate, so they most likely rise earlier. The word-line edge was not
  measured on its own in these runs.
- Power grew with the drawn wire: the column's 82.8 fF against about 24 fF estimated inside it, switched
  on every read and write.
