// Cycle-level reference model of the wake-up sequencer, kept as the set of states it may be in.

module lna_wake_seq_model #(
    parameter realtime WINDOW = 2.0  // ns either side of a rising CLK edge
) (
    input logic clk,
    input logic ena,
    input logic bias_ok
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam int MUTE_COUNT  = 32;
    localparam int READY_COUNT = 40;

    // STATE
    // A state holds the last two bias_ok samples taken at counted edges (bits 1 and 0) and the
    // run of consecutive high samples before them (bits 7 to 2), saturated at READY_COUNT. The
    // two-sample lag is the synchroniser, and edges before ENA rose count as low samples.
    typedef bit [7:0] state_t;

    state_t  possible[$];
    state_t  next[$];
    realtime ena_changed  = -1.0e9;
    realtime bias_changed = -1.0e9;
    logic    ena_seen;
    logic    bias_seen;
    int      ambiguous_edges = 0;

    function automatic int run_of(input state_t state);
        return state[7:2];
    endfunction

    task automatic add_next(input state_t state);
        foreach (next[index])
            if (next[index] == state)
                return;
        next.push_back(state);
    endtask

    task automatic reset_states;
        possible.delete();
        possible.push_back('0);
    endtask

    // One counted edge, for each sample value allowed. keep_old also keeps the states before
    // the edge, for an edge that may not have reached the flip-flops.
    task automatic advance(input bit low_sample, input bit high_sample, input bit keep_old);
        state_t state;
        int     run;

        next.delete();
        foreach (possible[index]) begin
            state = possible[index];
            if (keep_old)
                add_next(state);
            run = state[1] ? run_of(state) + 1 : 0;
            run = run > READY_COUNT ? READY_COUNT : run;
            if (low_sample)
                add_next({run[5:0], state[0], 1'b0});
            if (high_sample)
                add_next({run[5:0], state[0], 1'b1});
        end
        possible = next;
    endtask

    // OUTPUTS OF A STATE
    function automatic bit state_mute(input state_t state);
        return run_of(state) < MUTE_COUNT;
    endfunction

    function automatic bit state_ready(input state_t state);
        return run_of(state) >= READY_COUNT;
    endfunction

    // True if some possible state drives these outputs. States that do not are dropped, since
    // an ambiguous sample has then been resolved by what the sequencer shows.
    function automatic bit accept(input bit mute, input bit ready);
        next.delete();
        foreach (possible[index])
            if (state_mute(possible[index]) == mute && state_ready(possible[index]) == ready)
                next.push_back(possible[index]);
        if (next.size() == 0)
            return 1'b0;
        possible = next;
        return 1'b1;
    endfunction

    // Names the outputs of the possible states, for a failure message.
    function automatic string expected();
        string text = "";

        foreach (possible[index])
            text = {text, $sformatf(" %b%b", state_mute(possible[index]),
                                    state_ready(possible[index]))};
        return text;
    endfunction

    // INPUT HISTORY
    always @(ena) begin
        ena_changed = $realtime;
        ena_seen = ena;
        if (ena !== 1'b1)
            reset_states();
    end

    always @(bias_ok) begin
        bias_changed = $realtime;
        bias_seen = bias_ok;
    end

    // EDGES
    // An edge is judged WINDOW after it happens, once the inputs around it are known. WINDOW
    // stands for the aperture of the first flip-flop, inside which an input may be caught
    // either way. At 2 ns it is well above the kit's setup and hold times and covers the 1 ns
    // unit delay of the gate models, so the same bench runs on the netlist. An input that
    // changes at the very end of the window may not be recorded yet, so it is caught by
    // comparing its value with the last one recorded.
    initial reset_states();

    always @(posedge clk) begin
        realtime edge_time;
        bit      bias_now;
        bit      bias_unsure;
        bit      ena_unsure;

        edge_time = $realtime;
        #(WINDOW);
        bias_now    = bias_ok === 1'b1;
        bias_unsure = bias_changed >= edge_time - WINDOW || bias_ok !== bias_seen;

        if (ena === 1'b1) begin
            ena_unsure = ena_changed >= edge_time - WINDOW || ena !== ena_seen;
            advance(bias_unsure || !bias_now, bias_unsure || bias_now, ena_unsure);
            if (ena_unsure || bias_unsure)
                ambiguous_edges++;
        end
    end

endmodule
