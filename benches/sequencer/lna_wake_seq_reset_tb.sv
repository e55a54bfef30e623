// Reset testbench of the wake-up sequencer, counting unknown outputs from power-up.

module lna_wake_seq_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime HALF   = 15.625;  // 32 MHz
    localparam realtime SETTLE = 5.0;     // ENA to outputs, three unit delays in the gate models
    localparam realtime LENGTH = 2500.0;
    localparam int      CASES  = 6;

    // Scenarios, one sequencer each
    localparam int RUNNING            = 0;
    localparam int HELD_LOW           = 1;
    localparam int HELD_HIGH          = 2;
    localparam int HELD_HIGH_PULSED   = 3;
    localparam int RUNNING_BIAS_X     = 4;
    localparam int HELD_LOW_RELEASED  = 5;

    logic [CASES-1:0] clk = '0;
    logic [CASES-1:0] ena;
    logic [CASES-1:0] bias_ok;
    wire  [CASES-1:0] mute_req;
    wire  [CASES-1:0] ready;
    bit   [CASES-1:0] clock_on = '0;
    bit   [CASES-1:0] reached_ready = '0;

    int reset_unknowns = 0;
    int failures = 0;

    for (genvar index = 0; index < CASES; index++) begin : sequencer
        lna_wake_seq dut (
            .clk      (clk[index]),
            .ena      (ena[index]),
            .bias_ok  (bias_ok[index]),
            .mute_req (mute_req[index]),
            .ready    (ready[index])
        );

        always begin
            #(HALF);
            if (clock_on[index])
                clk[index] = ~clk[index];
        end
    end

    // STIMULUS
    // ENA is low from time zero in every case, with the clock started at once or stopped low
    // or high, and bias_ok left unknown in two cases until well after reset.
    initial begin
        ena     = '0;
        bias_ok = 6'b001101;
        bias_ok[HELD_HIGH_PULSED] = 1'bx;
        bias_ok[RUNNING_BIAS_X]   = 1'bx;
        clk[HELD_HIGH]        = 1'b1;
        clk[HELD_HIGH_PULSED] = 1'b1;
        clock_on[RUNNING]        = 1'b1;
        clock_on[RUNNING_BIAS_X] = 1'b1;

        #100;
        bias_ok[HELD_HIGH_PULSED] = 1'b1;
        bias_ok[RUNNING_BIAS_X]   = 1'b1;
        bias_ok[HELD_LOW_RELEASED] = 1'b1;
        ena[HELD_LOW_RELEASED] = 1'b1;

        #50  ena[HELD_HIGH_PULSED] = 1'b1;
        #10  ena[HELD_HIGH_PULSED] = 1'b0;
        #40  bias_ok[HELD_LOW] = 1'b1;
        #3.3 ena[RUNNING] = 1'b1;
        #20  bias_ok[HELD_LOW] = 1'b0;
        #26.7;

        // 250 ns
        ena[HELD_HIGH_PULSED] = 1'b1;
        ena[RUNNING_BIAS_X]   = 1'b1;
        #50;
        ena[HELD_LOW]  = 1'b1;
        ena[HELD_HIGH] = 1'b1;
        bias_ok[HELD_LOW] = 1'b1;
        #100;
        clock_on = '1;
    end

    // CHECKS
    initial begin
        #(SETTLE);
        while ($realtime < LENGTH) begin
            for (int index = 0; index < CASES; index++) begin
                if ($isunknown(mute_req[index]) || $isunknown(ready[index])) begin
                    reset_unknowns++;
                    if (reset_unknowns <= 20)
                        $display("%t: case %0d, mute_req=%b ready=%b", $realtime, index,
                                 mute_req[index], ready[index]);
                end else if (ena[index] === 1'b0 && (mute_req[index] !== 1'b1 || ready[index] !== 1'b0)) begin
                    failures++;
                    $display("%t: case %0d in reset, mute_req=%b ready=%b", $realtime, index,
                             mute_req[index], ready[index]);
                end
                if (ready[index] === 1'b1)
                    reached_ready[index] = 1'b1;
            end
            #1.0;
        end

        // Every case must leave reset and count to ready, or it checked nothing after release
        for (int index = 0; index < CASES; index++)
            if (!reached_ready[index]) begin
                failures++;
                $display("case %0d never raised ready", index);
            end

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
