`timescale 1ns / 1ps
// Check counters shared by the sequencer benches.
package mobra_checks_pkg;

    int checks_run = 0;
    int checks_failed = 0;

    // Only a definite 1 passes, so an unknown result counts as a failure.
    function automatic void check(input logic ok, input string what);
        checks_run++;
        if (ok !== 1'b1) begin
            checks_failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endfunction

    function automatic void report();
        $display("checks_run = %0d", checks_run);
        $display("checks_failed = %0d", checks_failed);
    endfunction

endpackage
