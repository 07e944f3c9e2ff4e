`timescale 1ns / 1ps
// Behavioural park and wake of the macro, checking what it receives from the sequencer.
module mobra_park_model #(
    parameter realtime PERIOD = 20.0
) (
    input logic clk,
    input logic hold,
    input logic sleep,
    input logic re0,
    input logic re1,
    input logic we
);
    import mobra_checks_pkg::*;

    // MACRO CLOCKS
    wire internal_clk = clk | hold;
    wire precharge = !internal_clk && !sleep;

    int reads_issued = 0;
    int reads_done = 0;
    int writes_issued = 0;
    int writes_done = 0;

    realtime clk_rose = 0.0;
    realtime precharge_off = -1.0;  // when precharge last turned off, negative while it is on or unknown
    logic precharged = 1'b0;        // precharge was on since the last evaluate
    logic read0_latched, read1_latched;

    always @(posedge clk) clk_rose = $realtime;

    // HOLD AND SLEEP TIMING
    // The unit-delay netlist moves its flip-flop outputs 1 ns after the edge, so a quarter period is allowed.
    always @(hold or sleep)
        check(clk === 1'b1 && $realtime - clk_rose < PERIOD / 4,
              $sformatf("hold (%b) or sleep (%b) changed away from a rising edge of clk", hold, sleep));

    // SLEEP AGAINST PRECHARGE
    always @(precharge or sleep)
        check(!(precharge === 1'b1 && sleep === 1'b1), "sleep and precharge are on together");

    always @(precharge) begin
        precharge_off = (precharge === 1'b0) ? $realtime : -1.0;
        if (precharge === 1'b1)
            precharged = 1'b1;
    end

    always @(posedge sleep)
        if (sleep === 1'b1)
            check(precharge_off >= 0.0 && $realtime - precharge_off >= PERIOD,
                  $sformatf("sleep rose %0.3f ns after precharge turned off, under one period",
                            precharge_off >= 0.0 ? $realtime - precharge_off : 0.0));

    // READS
    // Reads launched at one edge of clk are taken by the read latches at the next rising edge of the internal clock.
    always @(posedge clk) begin
        reads_issued += (re0 === 1'b1) + (re1 === 1'b1);
        if (re0 === 1'b1 || re1 === 1'b1)
            check(hold === 1'b0, "a read reached the macro while its clock was held");
    end

    always @(posedge internal_clk) begin
        read0_latched = re0;
        read1_latched = re1;
        if (read0_latched === 1'b1 || read1_latched === 1'b1) begin
            check(sleep === 1'b0, "a read evaluated while sleep was on");
            check(precharged, "a read evaluated without a precharge before it");
            reads_done += (read0_latched === 1'b1) + (read1_latched === 1'b1);
        end
        precharged = 1'b0;
    end

    always @(negedge internal_clk)
        if (read0_latched === 1'b1 || read1_latched === 1'b1)
            check(sleep === 1'b0, "sleep rose during the evaluate phase of a read");

    // Hold must only ever freeze a clock that has no read word line selected.
    always @(posedge hold)
        check(read0_latched !== 1'b1 && read1_latched !== 1'b1, "a read word line stays selected while the clock is held");

    // WRITES
    always @(negedge clk) begin
        if (we === 1'b1) begin
            writes_issued++;
            check(hold === 1'b0, "a write reached the macro while its clock was held");
        end
    end

    always @(negedge internal_clk)
        if (we === 1'b1)
            writes_done++;

    // Every access issued while ready must have been taken by the macro.
    function automatic void final_checks();
        check(reads_issued == reads_done, $sformatf("%0d reads issued, %0d evaluated", reads_issued, reads_done));
        check(writes_issued == writes_done, $sformatf("%0d writes issued, %0d written", writes_issued, writes_done));
    endfunction

endmodule
