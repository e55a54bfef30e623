// Smoke testbench of the wake-up sequencer timing and reset.

module lna_wake_seq_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real HALF_PERIOD = 15.625;  // 32 MHz
    localparam int  SYNC_EDGES  = 2;
    localparam int  MUTE_EDGE   = SYNC_EDGES + 32;
    localparam int  READY_EDGE  = SYNC_EDGES + 40;

    logic clk = 1'b0;
    logic ena;
    logic bias_ok = 1'b0;
    logic mute_req;
    logic ready;

    int drop_edges[10] = '{1, 2, 3, 17, 33, 34, 35, 41, 42, 60};
    int failures = 0;
    int reset_unknowns = 0;
    bit reset_done = 1'b0;

    lna_wake_seq dut (
        .clk      (clk),
        .ena      (ena),
        .bias_ok  (bias_ok),
        .mute_req (mute_req),
        .ready    (ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // UNKNOWN OUTPUTS
    // Counted from 1 ns after ena first falls, at both clock phases.
    always @(clk) begin
        #1;
        if (reset_done && ($isunknown(mute_req) || $isunknown(ready))) begin
            reset_unknowns++;
            $display("%t: unknown output, mute_req=%b ready=%b", $time, mute_req, ready);
        end
    end

    // CHECKS
    task automatic check(input logic expect_mute, input logic expect_ready, input string where);
        if (mute_req !== expect_mute || ready !== expect_ready) begin
            failures++;
            $display("%t: %s: mute_req=%b ready=%b, expected %b %b",
                     $time, where, mute_req, ready, expect_mute, expect_ready);
        end
    endtask

    // Counts rising edges from the last input change and checks both outputs after each one.
    task automatic expect_sequence(input int edges, input string name);
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge clk);
            #2;
            check(edge_count < MUTE_EDGE, edge_count >= READY_EDGE,
                  $sformatf("%s, edge %0d", name, edge_count));
        end
    endtask

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge clk);
    endtask

    // Input changes are placed 3 ns after a falling edge unless a case says otherwise.
    task automatic at_low_phase;
        @(negedge clk);
        #3;
    endtask

    task automatic power_down(input int edges);
        at_low_phase();
        ena = 1'b0;
        #1 check(1'b1, 1'b0, "ena low");
        repeat (edges) begin
            @(posedge clk);
            #2 check(1'b1, 1'b0, "ena low, clock running");
        end
    endtask

    initial begin
        ena = 1'b0;
        #1 reset_done = 1'b1;
        check(1'b1, 1'b0, "reset at time zero");
        power_down(4);

        // BIAS ALREADY UP
        bias_ok = 1'b1;
        at_low_phase();
        ena = 1'b1;
        expect_sequence(READY_EDGE + 20, "bias already up");

        // BIAS LATE
        bias_ok = 1'b0;
        power_down(3);
        at_low_phase();
        ena = 1'b1;
        repeat (25) begin
            @(posedge clk);
            #2 check(1'b1, 1'b0, "waiting for bias_ok");
        end
        at_low_phase();
        bias_ok = 1'b1;
        expect_sequence(READY_EDGE + 5, "bias late");

        // ENA LOW AT ANY TIME
        // ena falls in both clock phases, before, at and after each output change.
        foreach (drop_edges[index]) begin
            power_down(2);
            at_low_phase();
            ena = 1'b1;
            wait_edges(drop_edges[index]);
            #(index % 2 ? 3 : 18);
            ena = 1'b0;
            #1 check(1'b1, 1'b0, $sformatf("ena low after %0d edges", drop_edges[index]));
            wait_edges(3);
            #2 check(1'b1, 1'b0, "ena held low");
            at_low_phase();
            ena = 1'b1;
            expect_sequence(READY_EDGE + 2, $sformatf("restart after a drop at %0d", drop_edges[index]));
        end

        // SHORT ENA PULSE AFTER READY
        at_low_phase();
        ena = 1'b0;
        #0.5 ena = 1'b1;
        #1 check(1'b1, 1'b0, "0.5 ns ena pulse");
        expect_sequence(READY_EDGE + 2, "restart after a short ena pulse");

        // BIAS LOST WHILE COUNTING
        // The count restarts from zero once bias_ok returns.
        power_down(2);
        at_low_phase();
        ena = 1'b1;
        wait_edges(20);
        at_low_phase();
        bias_ok = 1'b0;
        repeat (10) begin
            @(posedge clk);
            #2 check(1'b1, 1'b0, "bias lost while counting");
        end
        at_low_phase();
        bias_ok = 1'b1;
        expect_sequence(READY_EDGE + 2, "bias back while counting");

        // BIAS LOST AFTER READY
        at_low_phase();
        bias_ok = 1'b0;
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            @(posedge clk);
            #2;
            if (edge_count < SYNC_EDGES + 1)
                check(1'b0, 1'b1, "bias lost after ready, before the synchroniser");
            else
                check(1'b1, 1'b0, "bias lost after ready");
        end
        at_low_phase();
        bias_ok = 1'b1;
        expect_sequence(READY_EDGE + 2, "bias back after ready");

        power_down(2);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #200us;
        $display("timeout");
        $fatal(1, "testbench did not finish");
    end

endmodule
