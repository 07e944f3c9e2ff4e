`timescale 1ns / 1ps
// Self-checking bench of the park and wake sequencer driving a model of the macro.
module mobra_sequencer_tb;
    import mobra_checks_pkg::*;

    localparam realtime PERIOD = 20.0;
    localparam realtime INPUT_DELAY = 2.0;  // inputs follow each rising edge, as from the pipeline's flip-flops
    localparam int SEED = 1607;
    localparam int RANDOM_CYCLES = 4000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic park = 1'b0;
    logic re0_in = 1'b0;
    logic re1_in = 1'b0;
    logic we_in = 1'b0;
    wire hold, sleep, re0, re1, we, ready;

    mobra_sequencer dut (
        .clk(clk), .rst_n(rst_n), .park(park), .re0_in(re0_in), .re1_in(re1_in), .we_in(we_in),
        .hold(hold), .sleep(sleep), .re0(re0), .re1(re1), .we(we), .ready(ready)
    );

    mobra_park_model #(.PERIOD(PERIOD)) macro (
        .clk(clk), .hold(hold), .sleep(sleep), .re0(re0), .re1(re1), .we(we)
    );

    always #(PERIOD / 2) clk = ~clk;

    // EXPECTED OUTPUTS
    // park_edges counts the rising edges in a row that saw park, up to 3 for parked. Reset parks at once,
    // but hold and sleep still only move at edges, sleep one edge after hold.
    int park_edges = 0;
    int next_edges;
    logic hold_expected, sleep_expected;
    wire ready_expected = (park_edges == 0);

    int wakes = 0;
    int withdrawn_p1 = 0;
    int withdrawn_p2 = 0;
    int resets = 0;

    always @(negedge rst_n) begin
        park_edges = 3;
        resets++;
    end

    always @(posedge clk) begin
        if (rst_n !== 1'b1)
            next_edges = 3;
        else if (park === 1'b1)
            next_edges = (park_edges < 3) ? park_edges + 1 : 3;
        else
            next_edges = 0;

        if (rst_n === 1'b1 && next_edges == 0) begin
            wakes += (park_edges == 3);
            withdrawn_p1 += (park_edges == 1);
            withdrawn_p2 += (park_edges == 2);
        end

        hold_expected <= (next_edges >= 2);
        sleep_expected <= (next_edges == 3) && hold_expected;
        park_edges <= next_edges;
    end

    // EVERY-CYCLE CHECKS
    string scenario = "power-up reset";

    task automatic compare_outputs(input string phase);
        string names[6] = '{"hold", "sleep", "ready", "re0", "re1", "we"};
        logic seen[6];
        logic wanted[6];
        seen = '{hold, sleep, ready, re0, re1, we};
        wanted = '{hold_expected, sleep_expected, ready_expected,
                   re0_in & ready_expected, re1_in & ready_expected, we_in & ready_expected};
        for (int index = 0; index < 6; index++)
            check(!$isunknown(wanted[index]) && seen[index] === wanted[index],
                  $sformatf("%s, %s: %s is %b, expected %b", scenario, phase, names[index], seen[index], wanted[index]));
        check((re0 !== 1'b1 && re1 !== 1'b1 && we !== 1'b1) || ready === 1'b1,
              $sformatf("%s, %s: an enable is high while ready is low", scenario, phase));
    endtask

    logic comparing = 1'b0;

    always @(posedge clk) begin
        if (comparing) begin
            #(0.4 * PERIOD) compare_outputs("clk high");
            #(0.5 * PERIOD) compare_outputs("clk low");
        end
    end

    // STIMULUS
    task automatic next_edge(input logic park_level, input logic [2:0] enables);
        @(posedge clk);
        #(INPUT_DELAY);
        park = park_level;
        {re0_in, re1_in, we_in} = enables;
    endtask

    // Called straight after next_edge, so it judges what the edge just passed did.
    task automatic expect_outputs(input logic hold_wanted, sleep_wanted, ready_wanted, input string edge_name);
        #(INPUT_DELAY);
        check(hold === hold_wanted && sleep === sleep_wanted && ready === ready_wanted,
              $sformatf("%s, %s: hold %b sleep %b ready %b, expected %b %b %b", scenario, edge_name,
                        hold, sleep, ready, hold_wanted, sleep_wanted, ready_wanted));
    endtask

    task automatic assert_reset(input realtime delay);
        #(delay);
        rst_n = 1'b0;
        #(INPUT_DELAY);
        check(ready === 1'b0 && {re0, re1, we} === 3'b000,
              $sformatf("%s: ready or an enable still high after rst_n fell", scenario));
    endtask

    // Reset offsets after the inputs change, placed away from the clock edges and the every-cycle samples.
    realtime reset_offsets[5] = '{1.5, 3.5, 9.5, 11.5, 13.5};

    int seed = SEED;
    int reads_before, writes_before;
    int wakes_before, withdrawn_p1_before, withdrawn_p2_before, resets_before;
    int reset_edges = 0;
    logic park_level = 1'b0;

    initial begin
        // POWER-UP RESET
        #1 rst_n = 1'b0;
        repeat (2) next_edge(1'b0, 3'b000);

        // Power-up leaves hold unknown until the first edge of reset and sleep until the second.
        comparing = 1'b1;
        next_edge(1'b0, 3'b000);
        rst_n = 1'b1;
        next_edge(1'b0, 3'b000); expect_outputs(1'b0, 1'b0, 1'b1, "wake after reset");

        // PARK ENTRY
        scenario = "park entry";
        next_edge(1'b0, 3'b111);
        next_edge(1'b1, 3'b111);
        next_edge(1'b1, 3'b111); expect_outputs(1'b0, 1'b0, 1'b0, "P0");
        next_edge(1'b1, 3'b111); expect_outputs(1'b1, 1'b0, 1'b0, "P1");
        next_edge(1'b1, 3'b111); expect_outputs(1'b1, 1'b1, 1'b0, "P2");
        next_edge(1'b1, 3'b111); expect_outputs(1'b1, 1'b1, 1'b0, "parked");

        // ENABLES WHILE PARKED
        scenario = "enables toggling while parked";
        reads_before = macro.reads_done;
        writes_before = macro.writes_done;
        for (int pattern = 0; pattern < 8; pattern++) begin
            next_edge(1'b1, 3'(pattern));
            expect_outputs(1'b1, 1'b1, 1'b0, "parked");
        end
        check(macro.reads_done == reads_before && macro.writes_done == writes_before,
              "the macro took an access while parked");

        // WAKE WITH A READ PENDING
        scenario = "wake with a read pending";
        next_edge(1'b1, 3'b110);
        next_edge(1'b0, 3'b110);
        reads_before = macro.reads_done;
        next_edge(1'b0, 3'b110); expect_outputs(1'b0, 1'b0, 1'b1, "E0");
        check(re0 === 1'b1 && re1 === 1'b1, "the pending read is not passed at E0");
        next_edge(1'b0, 3'b000);
        check(macro.reads_done == reads_before + 2, "the pending read did not evaluate after E1");

        // PARK WITHDRAWN AT P1
        scenario = "park withdrawn at P1";
        next_edge(1'b0, 3'b111);
        next_edge(1'b1, 3'b111);
        next_edge(1'b0, 3'b111); expect_outputs(1'b0, 1'b0, 1'b0, "P0");
        next_edge(1'b0, 3'b111); expect_outputs(1'b0, 1'b0, 1'b1, "P1");
        next_edge(1'b0, 3'b111); expect_outputs(1'b0, 1'b0, 1'b1, "after P1");

        // PARK WITHDRAWN AT P2
        scenario = "park withdrawn at P2";
        next_edge(1'b1, 3'b111);
        next_edge(1'b1, 3'b111); expect_outputs(1'b0, 1'b0, 1'b0, "P0");
        next_edge(1'b0, 3'b111); expect_outputs(1'b1, 1'b0, 1'b0, "P1");
        next_edge(1'b0, 3'b111); expect_outputs(1'b0, 1'b0, 1'b1, "P2");
        next_edge(1'b0, 3'b111); expect_outputs(1'b0, 1'b0, 1'b1, "after P2");

        // RESET DURING A WRITE
        // First in the high phase, before the write is taken, then in the low phase, after it is taken.
        scenario = "reset before a write is taken";
        next_edge(1'b0, 3'b001);
        writes_before = macro.writes_done;
        assert_reset(0.15 * PERIOD);
        check(hold === 1'b0 && sleep === 1'b0, "hold or sleep moved with rst_n");
        next_edge(1'b0, 3'b001); expect_outputs(1'b1, 1'b0, 1'b0, "first edge in reset");
        next_edge(1'b0, 3'b001); expect_outputs(1'b1, 1'b1, 1'b0, "second edge in reset");
        check(macro.writes_done == writes_before, "a write cut by reset in the high phase was taken");
        rst_n = 1'b1;
        next_edge(1'b0, 3'b001); expect_outputs(1'b0, 1'b0, 1'b1, "wake after reset");

        scenario = "reset after a write is taken";
        next_edge(1'b0, 3'b001);
        writes_before = macro.writes_done;
        assert_reset(0.5 * PERIOD);
        check(hold === 1'b0 && sleep === 1'b0, "hold or sleep moved with rst_n");
        check(macro.writes_done == writes_before + 1, "the write taken before reset was lost");
        next_edge(1'b1, 3'b001); expect_outputs(1'b1, 1'b0, 1'b0, "first edge in reset");
        next_edge(1'b1, 3'b001); expect_outputs(1'b1, 1'b1, 1'b0, "second edge in reset");
        rst_n = 1'b1;
        next_edge(1'b1, 3'b001); expect_outputs(1'b1, 1'b1, 1'b0, "parked after reset");
        next_edge(1'b0, 3'b001); expect_outputs(1'b1, 1'b1, 1'b0, "parked after reset");
        next_edge(1'b0, 3'b001); expect_outputs(1'b0, 1'b0, 1'b1, "E0");

        // RANDOM RUN
        // park toggles on one edge in eight, so runs of park reach every state, and a reset comes about one edge in 256.
        scenario = "random";
        wakes_before = wakes;
        withdrawn_p1_before = withdrawn_p1;
        withdrawn_p2_before = withdrawn_p2;
        resets_before = resets;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (($random(seed) & 7) == 0)
                park_level = !park_level;
            next_edge(park_level, 3'($random(seed)));
            if (reset_edges > 0) begin
                reset_edges--;
                if (reset_edges == 0)
                    rst_n = 1'b1;
            end else if (($random(seed) & 255) == 0) begin
                reset_edges = 1 + ($random(seed) & 3);
                assert_reset(reset_offsets[($random(seed) & 32'h7fff_ffff) % 5]);
            end
        end
        check(wakes > wakes_before && withdrawn_p1 > withdrawn_p1_before && withdrawn_p2 > withdrawn_p2_before
              && resets > resets_before,
              $sformatf("random run missed a case: %0d wakes, %0d withdrawn at P1, %0d at P2, %0d resets",
                        wakes - wakes_before, withdrawn_p1 - withdrawn_p1_before,
                        withdrawn_p2 - withdrawn_p2_before, resets - resets_before));
        $display("random run: %0d wakes, %0d withdrawn at P1, %0d at P2, %0d resets",
                 wakes - wakes_before, withdrawn_p1 - withdrawn_p1_before,
                 withdrawn_p2 - withdrawn_p2_before, resets - resets_before);

        // CLOSE
        scenario = "close";
        rst_n = 1'b1;
        repeat (4) next_edge(1'b0, 3'b000);
        macro.final_checks();
        report();
        if (checks_run == 0)
            $fatal(1, "no check ran");
        $finish;
    end

    initial begin
        #(PERIOD * (RANDOM_CYCLES + 1000));
        $fatal(1, "the bench did not finish");
    end

endmodule
