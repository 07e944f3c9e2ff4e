# MOBRA datasheet

MOBRA is a 16-entry by 16-bit register file with two read ports and one write port, a transistor-level hard
macro on SKY130 (sky130A, 1.8 V devices) for one rail of 1.62 to 1.98 V and -40 to 125 C. Each read port is
a dual-threshold dynamic OR. Eight 10T cells share a precharged local bit line through low-threshold read
stacks, two local bit lines meet in a NAND, and the NAND sets an output latch that holds rd until the
next enabled read on that port. In park the clock is held high and a sleep NMOS discharges every local bit
line, so the low-threshold stacks see no voltage. A separate sequencer (rtl/mobra_sequencer.sv, on
sky130_fd_sc_hd) drives hold and sleep.

## Pins

| Pin | Dir | Function |
|---|---|---|
| clk | in | high: evaluate; low: precharge and write |
| ra0[3:0], re0 | in | read port 0 address and enable, captured at the rising edge |
| ra1[3:0], re1 | in | read port 1 address and enable, captured at the rising edge |
| wa[3:0], we, wd[15:0] | in | write address, enable and data, captured at the falling edge |
| rd0[15:0], rd1[15:0] | out | read data, valid t_access after the rising edge that starts the read |
| robust | in | keeper strength: 0 fast (one keeper leg), 1 robust (two legs); static |
| hold | in | holds the internal clock high; changes only while clk is high |
| sleep | in | discharges every local bit line; high only after hold has been high for a full cycle |
| vdd, vss | supply | one rail, 1.62 to 1.98 V |

The sequencer sits beside the macro on the same clk and has these pins.

| Pin | Dir | Function |
|---|---|---|
| clk | in | system clock, the macro's clk |
| rst_n | in | reset, asserted low; clk must give two rising edges while rst_n is low, and rst_n is released from a flip-flop on clk |
| park | in | 1 requests standby |
| re0_in, re1_in, we_in | in | the pipeline's enables |
| hold, sleep | out | to the macro, from flip-flops on the rising edge of clk |
| re0, re1, we | out | the enables to the macro, forced low while parked or waking |
| ready | out | accesses are accepted |

Each rd pin is specified into a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire. The read addresses and
enables are expected from dfxtp_1 flip-flops on clk.

## Timing

A read and a write launched by the same rising edge see the write first. The write completes in that
cycle's low phase, and the read evaluates after the next rising edge.

```
             E0          E1          E2          E3
clk       __/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\___
ra0, re0  --< A      >--< B      >----------------------    launched by dfxtp_1 at each edge
wa, we, wd--< W      >------------------------------------   captured at the falling edge
wwl[W]    _________/‾‾‾\_______________________________      write in the low phase after E0
rwl0[A]   _____________/‾‾‾‾\_________________________       read of A evaluates after E1
rd0       ==================X==== A ==================       t_access after E1

park and wake (sequencer outputs, all change just after a rising edge)
             P0          P1          P2                E0          E1          E2
park      __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
ready     ‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
hold      _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
sleep     ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
re0       ‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  pending read passed at E0
rd0       ====================== held through park ======================X= new =   captured at E2
```

Park is requested by a level. At P0 ready and the enables fall, at P1 hold rises, and at P2 sleep rises,
after precharge has been off for a full cycle. Wake is taken at the first rising edge (E0) that sees the
macro parked and park low. Sleep and hold fall together, a read held pending is passed at E0, evaluates
after E1 and is captured at E2, so the first correct read comes two cycles after the wake edge. A park
withdrawn at P1 or P2 returns to active with the same two-cycle count. rd0 and rd1 hold their last word
through park.

## Modes and operating range

| Mode | robust | Keeper | Clock tested | Use |
|---|---|---|---|---|
| fast | 0 | leg A | 150 MHz | normal operation |
| robust | 1 | legs A and B | 100 MHz, 20 ns evaluate phase in the droop bench | long evaluate phases, hot and leaky corners |

The macro is specified from 1.62 to 1.98 V and from -40 to 125 C. Sign-off runs five corners: tt (1.8 V,
27 C), ss (1.62 V, -40 C, with read access also at 125 C), ff_hot (1.98 V, 125 C), sf_cold (1.62 V, -40 C)
and fs_hot (1.98 V, 125 C). The model extends read access, droop, the highest clock and leakage over the
whole range at every corner (doc/model_records.md). Those records come from the model and not from
transistor runs.

## Rows

Every row of the sign-off configurations, with its limit, figure, margin, worst corner and source. A source
named "extracted column" is a transistor run in which the column extracted from its layout stands in all
32 places and every other block is simulated from its schematic. A source named "model" is the Python model
of mobra/model.py, fitted at that corner from its own block runs.

<!-- rows: generated by python3 -m mobra.datasheet from the run's report.json, do not edit -->

Figures of the clean-clone .ci/run of 7bd7121 on six cores; verdicts PASS (macro) and OPEN (column).

| Row | Limit | Figure | Margin | Worst corner | Source | Status |
|---|---|---|---|---|---|---|
| read_access_fast | <= 3 ns | 1.48971 ns | 1.51 ns | ss temp=-40 | critical slice, extracted column, other blocks schematic | pass |
| read_access_robust | <= 4.5 ns | 1.50872 ns | 2.991 ns | ss temp=-40 | critical slice, extracted column, other blocks schematic | pass |
| droop_robust | <= 150 mV | 67.8533 mV | 82.15 mV | ff_hot | column rig, extracted column, other blocks schematic | pass |
| droop_robust_mismatch | <= 150 mV | 68.9132 mV | 81.09 mV | ff_hot sample 4 | column rig, extracted column, other blocks schematic | pass |
| pattern_typical | >= 128 | 128 | 0 | tt | whole macro, extracted column, other blocks schematic | pass |
| checkerboard_fast | >= 1024 | 1024 | 0 | tt | whole macro, extracted column, other blocks schematic | pass |
| checkerboard_robust | >= 1024 | 1024 | 0 | tt | whole macro, extracted column, other blocks schematic | pass |
| wake_first_read | <= 2 cycles | 2 cycles | 0 cycles | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| parked_leakage | <= 5 uA | 0.192313 uA | 4.808 uA | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| power | <= 3 mW | 1.75812 mW | 1.242 mW | tt | whole macro, extracted column, other blocks schematic | pass |
| model_read_access | <= 15 % | 5.17014 % | 9.83 % | sf_cold | model, against the critical slice | pass |
| sequencer_checks | <= 0 | 0 | 0 | tt | Icarus, RTL and kit-cell netlist | pass |
| sequencer_reset | <= 0 | 0 | 0 | tt | Icarus, RTL and kit-cell netlist | pass |
| sequencer_setup_slack | >= 0 ns | 0.9402 ns | 0.9402 ns | tt | OpenROAD flow, sky130hd | pass |
| sequencer_hold_slack | >= 0 ns | 0.2771 ns | 0.2771 ns | tt | OpenROAD flow, sky130hd | pass |
| sequencer_route | <= 0 | 0 | 0 | tt | OpenROAD flow, sky130hd | pass |
| leakage_ratio | >= 5 | 333.949 | 328.9 | ff_hot | whole macro, extracted column, other blocks schematic | stretch |
| read_delay_spread | <= 0.06666 | 0.007938655 | 0.05872 | tt, sigma/mean of 30 samples | critical slice, extracted column, other blocks schematic | stretch |
| pattern_bits_bad | <= 0 | 0 | 0 | tt | whole macro, extracted column, other blocks schematic | pass |
| same_edge_fast | <= 0 | 0 | 0 | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| same_edge_robust | <= 0 | 0 | 0 | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| zero_among_ones_fast | <= 0 | 0 | 0 | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| race_precharge_off | >= 0 ps | 105.054 ps | 105.1 ps | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| race_precharge_on | >= 0 ps | 115.212 ps | 115.2 ps | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| race_read_latch_open | >= 0 ps | 108.42 ps | 108.4 ps | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| race_write_data | >= 0 ps | 3210.91 ps | 3211 ps | fs_hot | whole macro, extracted column, other blocks schematic | pass |
| race_read_latch_hold | >= 0 ps | 40.1248 ps | 40.12 ps | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| race_sleep | >= 0 ps | 3450.79 ps | 3451 ps | fs_hot | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| race_precharge_off_mismatch | >= 0 ps | 74.958 ps | 74.96 ps | tt sample 29 | critical slice, extracted column, other blocks schematic | pass |
| race_precharge_on_mismatch | >= 0 ps | 298.522 ps | 298.5 ps | tt sample 8 | critical slice, extracted column, other blocks schematic | pass |
| race_read_latch_open_mismatch | >= 0 ps | 289.096 ps | 289.1 ps | tt sample 8 | critical slice, extracted column, other blocks schematic | pass |
| race_read_latch_hold_mismatch | >= 0 ps | 108.685 ps | 108.7 ps | tt sample 29 | critical slice, extracted column, other blocks schematic | pass |
| line_overshoot | <= 10 % | 5.3494 % | 4.651 % | ff_hot | whole macro, extracted column, other blocks schematic | pass |
| line_overshoot_mismatch | <= 10 % | 4.85712 % | 5.143 % | tt sample 24 | critical slice, extracted column, other blocks schematic | pass |
| macro_read_access_fast | <= 3 ns | 1.5192 ns | 1.481 ns | ss | whole macro, extracted column, other blocks schematic | pass |
| write_margin | >= 0 ps | 2584.78 ps | 2585 ps | ss | whole macro, extracted column, other blocks schematic | pass |
| wake_cancel_p1 | <= 2 cycles | 2 cycles | 0 cycles | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| wake_cancel_p2 | <= 2 cycles | 2 cycles | 0 cycles | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| wake_rd_held | <= 0 | 0 | 0 | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| wake_reset_write | <= 0 | 0 | 0 | tt | critical slice and sequencer netlist, extracted column, other blocks schematic | pass |
| model_access_fast | <= 3 ns | 1.43832 ns | 1.562 ns | ss | model | pass |
| model_access_robust | <= 4.5 ns | 1.438 ns | 3.062 ns | ss | model | pass |
| model_droop | <= 150 mV | 0.107594 mV | 149.9 mV | ff_hot | model | pass |
| model_parked_leakage | <= 5 uA | 0.221911 uA | 4.778 uA | ff_hot | model | pass |
| column_droop_robust | <= 150 mV | 67.8529 mV | 82.15 mV | ff_hot | column rig, drawn column alone | pass |

<!-- end of rows -->

droop_robust, droop_robust_mismatch and column_droop_robust are the larger of the line's fall from its
level as its word line passes 10% and its drop below the rail. In the early case the line still lies above
the rail after precharge turns off, so the figure is mostly its return to the rail through the keeper.
line_overshoot holds that rise. The late case, whose word line rises once the line has settled at the rail,
holds the charge shared with the selected stack and the leakage, and the droop deck prints it on its own
(droop_robust_late_line_mv, droop_fast_late_line_mv).

## Model

The model (mobra/model.py) gives read access as the sum of five stage delays, each two terms of a supply
over a device current: the clock chain and word line (NMOS and hvt PMOS drive), the local bit line (half the
supply over the read stack's current less the keeper's, plus its overlap with the word line), the merge NAND
(low-threshold PMOS) and the output driver. The weights are fitted at each corner from column-rig reads at
1.62 and 1.98 V and -40 and 125 C, with device and block currents measured at the same points. Droop is the
leakage of seven unselected stacks against the keeper's conductance over the evaluate time. It leaves out
the rise when precharge turns off and the line's return from it, which set the droop bench's figure, so it
reads far below the bench. Parked and idle leakage are the off width of each device size in a table of the
parked state times its measured off current. The table counts a series stack as one device and a
data-dependent state as half of each side, so it errs high.

![Read access against supply at ss](access_vs_supply.png)

The plot shows the model's read access at ss as lines and the critical slice's transistor runs as points,
both at -40 and 125 C (make records).

![Leakage against temperature](leakage_vs_temperature.png)

Parked and precharged-idle leakage at 1.98 V against temperature, from the model at the ff and tt process
corners. Precharged idle is dominated by the merge NAND's low-threshold pull-ups, which are off with the
full supply across while the lines are high.

![Droop against evaluate time](droop_vs_evaluate.png)

Droop of a line read as 0 at ff_hot against the time since evaluate began, from the model, in both modes.
The vertical lines mark the fast mode's 3.3 ns high phase at 150 MHz and the 20 ns robust evaluate phase of
the droop bench.

## Area

![Drawn column](mobra_column.png)

The drawn column (eight cells and the heads of both ports) measures 3.22 x 38.71 um, 124.65 um2
(layout/mobra_column.py, signoff run signoff/column.toml on af7fb3d). The 32 columns make an array of
51.5 x 77.4 um (3,989 um2). The other 1,888 devices (merges, write drivers, latches, decoders and the clock
generator) are not drawn. At the 1.81 um2 a device of the column as first drawn, with half as much again for
their wiring, they add about 5,100 um2, so we estimate the macro at about 9,100 um2. The routed sequencer
takes 322 um2 of cells in a 50 x 50 um die.

## Not applicable

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up figure.
Its clocking is static CMOS and dynamic logic driven from the user's clock, and its only bias is the
static robust pin. Power-up state is not specified: cells and latches start random. The sequencer's reset
parks the macro at the second rising edge of clk in reset. With clk stopped the reset does not park it:
hold and sleep stay unknown, and a high sleep with clk low holds precharge on against the sleep devices.
