# MOBRA sequencer

The park and wake sequencer's Icarus benches and its OpenROAD flow.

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

The clean-clone `.ci/run` of 432afdd gave the same counts. The command takes about 2 s of CPU, or 3 s when it synthesises the netlist first. The planted fault
tests/faults/sleep_with_hold.patch drops hold from the sleep term, so a reset that finds hold low raises
sleep at the same edge as hold. The bench fails 84 checks on it, 42 on each design.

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
clean-clone `.ci/run` of 432afdd gave the same three figures.
