# MOBRA model

The Python model of mobra/model.py, its fit and its agreement with the transistor benches.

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
