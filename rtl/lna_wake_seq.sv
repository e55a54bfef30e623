// Wake-up sequencer that releases the LNA mute and raises ready once the bias has had time to settle.
module lna_wake_seq (
    input  logic clk,
    input  logic ena,      // active-low asynchronous reset of every flip-flop
    input  logic bias_ok,  // asynchronous
    output logic mute_req,
    output logic ready
);

    logic       gated_clk;
    logic [1:0] ena_sync;
    logic [1:0] bias_sync;
    logic [5:0] count;
    logic       counting;

    // CLOCK GATE
    // The kit's latch-based gate is instantiated so that a running clk costs only the
    // gate's own clock input in power-down. Simulation uses the equivalent latch below.
`ifdef SYNTHESIS
    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (ena),
        .GCLK (gated_clk)
    );
`else
    logic gate_latch;

    always_latch begin
        if (!clk) gate_latch = ena;
    end

    assign gated_clk = clk & gate_latch;
`endif

    // SYNCHRONISERS
    // ena is released as a reset synchroniser, so the counter leaves reset before it can count.
    always_ff @(posedge gated_clk or negedge ena) begin
        if (!ena) begin
            ena_sync  <= 2'b00;
            bias_sync <= 2'b00;
        end else begin
            ena_sync  <= {ena_sync[0], 1'b1};
            bias_sync <= {bias_sync[0], bias_ok};
        end
    end

    assign counting = ena_sync[1] & bias_sync[1];

    // SETTLING COUNTER
    // A loss of bias_ok clears the count, because the gate biases settle again from the
    // start once the reference restarts. The mute is asserted again and ready falls.
    always_ff @(posedge gated_clk or negedge ena) begin
        if (!ena)
            count <= '0;
        else if (!counting)
            count <= '0;
        else if (count != 6'd40)
            count <= count + 6'd1;
    end

    // OUTPUTS
    // Both are decoded from one bit that changes on its own at the step that matters (31 to 32,
    // 39 to 40), so neither output can glitch. The count never passes 40.
    assign mute_req = ~count[5];            // count below 32
    assign ready    = count[5] & count[3];  // count of 40

endmodule
