`timescale 1ns / 1ps
// Power-up reset test of the sequencer, counting outputs left unknown once reset has acted.
module mobra_sequencer_reset_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime INPUT_DELAY = 2.0;
    localparam int RESET_EDGES = 4;
    localparam int RUN_EDGES = 16;

    // Outputs are judged from the second rising edge in reset on. hold and sleep come from flip-flops with no
    // reset pin, and hold is set by the first edge while sleep, which waits for hold, is set by the second.
    localparam int FIRST_JUDGED_EDGE = 2;

    // The pipeline may itself be in reset, so park and the enables are unknown until rst_n is released.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic park = 1'bx;
    logic re0_in = 1'bx;
    logic re1_in = 1'bx;
    logic we_in = 1'bx;
    wire hold, sleep, re0, re1, we, ready;

    mobra_sequencer dut (
        .clk(clk), .rst_n(rst_n), .park(park), .re0_in(re0_in), .re1_in(re1_in), .we_in(we_in),
        .hold(hold), .sleep(sleep), .re0(re0), .re1(re1), .we(we), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // JUDGING
    int edges = 0;
    int outputs_judged = 0;
    int unknown_after_reset = 0;

    task automatic judge(input string phase);
        string names[6] = '{"hold", "sleep", "ready", "re0", "re1", "we"};
        logic seen[6];
        seen = '{hold, sleep, ready, re0, re1, we};
        for (int index = 0; index < 6; index++) begin
            outputs_judged++;
            if ($isunknown(seen[index])) begin
                unknown_after_reset++;
                $display("UNKNOWN at %0t ps, edge %0d, %s: %s is %b", $time, edges, phase, names[index], seen[index]);
            end
        end
    endtask

    always @(posedge clk) begin
        edges++;
        if (edges >= FIRST_JUDGED_EDGE) begin
            #(0.4 * PERIOD) judge("clk high");
            #(0.5 * PERIOD) judge("clk low");
        end
    end

    // STIMULUS
    initial begin
        repeat (RESET_EDGES) @(posedge clk);
        #(INPUT_DELAY);
        rst_n = 1'b1;
        {park, re0_in, re1_in, we_in} = 4'b0000;

        // Park and wake once, with the enables cycling through every pattern.
        for (int cycle = 0; cycle < RUN_EDGES; cycle++) begin
            @(posedge clk);
            #(INPUT_DELAY);
            park = (cycle >= 3 && cycle < 9);
            {re0_in, re1_in, we_in} = 3'(cycle);
        end
        @(posedge clk);
        #(PERIOD / 2);

        $display("outputs_judged = %0d", outputs_judged);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        if (outputs_judged == 0)
            $fatal(1, "no output was judged");
        $finish;
    end

endmodule
