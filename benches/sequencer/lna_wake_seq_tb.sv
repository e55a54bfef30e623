// Self-checking testbench of the wake-up sequencer against its reference model.

module lna_wake_seq_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD  = 31.25;  // 32 MHz
    localparam realtime HALF    = PERIOD / 2;
    localparam realtime COMPARE = 24.0;   // compare point, from the start of a period
    localparam realtime SETTLE  = 6.0;    // quiet inputs before the compare point
    localparam realtime WINDOW  = 2.0;
    localparam int      KINDS   = 8;
    localparam int      REPORTED = 20;

    // Scenario kinds
    localparam int WAKE             = 0;
    localparam int ENA_MID_COUNT    = 1;
    localparam int BIAS_AFTER_READY = 2;
    localparam int BIAS_MID_COUNT   = 3;
    localparam int CLOCK_HELD_LOW   = 4;
    localparam int CLOCK_HELD_HIGH  = 5;
    localparam int SHORT_ENA_PULSE  = 6;
    localparam int NEAR_EDGE        = 7;

    int cases = 320;
    int seed  = 91;

    logic clk = 1'b0;
    logic ena;
    logic bias_ok = 1'b0;
    logic mute_req;
    logic ready;

    int      failures = 0;
    int      compares = 0;
    int      ready_compares = 0;
    int      open_compares = 0;
    int      hold_ticks = 0;
    bit      hold_level = 1'b0;
    realtime tick_start = 0.0;
    int      kind_count[KINDS];
    event    tick;

    lna_wake_seq dut (
        .clk      (clk),
        .ena      (ena),
        .bias_ok  (bias_ok),
        .mute_req (mute_req),
        .ready    (ready)
    );

    lna_wake_seq_model #(.WINDOW(WINDOW)) model (
        .clk     (clk),
        .ena     (ena),
        .bias_ok (bias_ok)
    );

    // CLOCK
    // Edges stay on the period grid, and a held clock skips its edges for hold_ticks periods.
    always begin
        tick_start = $realtime;
        -> tick;
        if (!(hold_ticks > 0 && hold_level == 1'b0))
            clk = 1'b1;
        #(HALF);
        if (!(hold_ticks > 0 && hold_level == 1'b1))
            clk = 1'b0;
        if (hold_ticks > 0)
            hold_ticks--;
        #(HALF);
    end

    // COMPARE
    // Each output is tested alone, because $isunknown of a concatenation returns 1 for known
    // bits in this Icarus.
    always @(tick) begin
        #(COMPARE);
        compares++;
        if ($isunknown(mute_req) || $isunknown(ready) || !model.accept(mute_req, ready)) begin
            failures++;
            if (failures <= REPORTED)
                $display("%t: mute_req=%b ready=%b, model allows%s", $realtime, mute_req, ready,
                         model.expected());
        end else begin
            if (ready)
                ready_compares++;
            if (!mute_req)
                open_compares++;
        end
    end

    // TIMING HELPERS
    function automatic int draw(input int low, input int high);
        return low + int'($urandom() % (high - low + 1));
    endfunction

    // Moves an offset within a period out of the quiet time before the compare point.
    function automatic realtime free_offset(input realtime offset);
        if (offset > COMPARE - SETTLE && offset <= COMPARE)
            return COMPARE + 0.5;
        return offset;
    endfunction

    function automatic realtime any_offset();
        return free_offset(draw(0, int'(PERIOD * 1000.0) - 1) / 1000.0);
    endfunction

    task automatic wait_ticks(input int count);
        repeat (count) @(tick);
    endtask

    // Waits for the given offset in the current period, or in the next one if it has passed.
    task automatic at(input realtime offset);
        realtime target;

        target = tick_start + free_offset(offset);
        if (target <= $realtime)
            target += PERIOD;
        #(target - $realtime);
    endtask

    task automatic hold_clock(input bit level, input int count);
        hold_level = level;
        hold_ticks = count;
    endtask

    // An ENA low pulse shorter than a period. Widths stay above 2 ns because ENA comes
    // through the filter in lna_ctrl, and the 1 ns unit delay of the gate models would
    // swallow a shorter pulse.
    task automatic ena_pulse(input realtime offset, input realtime width);
        at(offset);
        ena = 1'b0;
        #(width);
        ena = 1'b1;
    endtask

    task automatic power_down;
        at(any_offset());
        ena = 1'b0;
        wait_ticks(draw(1, 4));
    endtask

    // Releases ENA with bias_ok already high, or raises bias_ok some periods later.
    task automatic wake(input bit bias_late);
        power_down();
        if (!bias_late) begin
            at(any_offset());
            bias_ok = 1'b1;
        end else begin
            bias_ok = 1'b0;
        end
        at(any_offset());
        ena = 1'b1;
        if (bias_late) begin
            wait_ticks(draw(0, 12));
            at(any_offset());
            bias_ok = 1'b1;
        end
    endtask

    task automatic wake_to_ready;
        wake(draw(0, 1));
        wait_ticks(draw(44, 50));
    endtask

    // SCENARIOS
    task automatic run_case(input int kind);
        kind_count[kind]++;
        case (kind)
            WAKE: begin
                wake(draw(0, 1));
                wait_ticks(draw(44, 60));
            end

            ENA_MID_COUNT: begin
                wake(1'b0);
                wait_ticks(draw(0, 44));
                at(any_offset());
                ena = 1'b0;
                wait_ticks(draw(0, 4));
                at(any_offset());
                ena = 1'b1;
                wait_ticks(draw(44, 48));
            end

            BIAS_AFTER_READY: begin
                wake_to_ready();
                at(any_offset());
                bias_ok = 1'b0;
                if (draw(0, 2) == 0)
                    #(draw(2000, 28000) / 1000.0);
                else
                    wait_ticks(draw(1, 6));
                at(any_offset());
                bias_ok = 1'b1;
                wait_ticks(draw(44, 48));
            end

            BIAS_MID_COUNT: begin
                wake(1'b0);
                wait_ticks(draw(1, 43));
                at(any_offset());
                bias_ok = 1'b0;
                wait_ticks(draw(0, 5));
                at(any_offset());
                bias_ok = 1'b1;
                wait_ticks(draw(44, 48));
            end

            CLOCK_HELD_LOW, CLOCK_HELD_HIGH: begin
                if (draw(0, 1))
                    wake_to_ready();
                else begin
                    wake(1'b0);
                    wait_ticks(draw(0, 40));
                end
                at(kind == CLOCK_HELD_LOW ? HALF + 1.0 : 1.0);
                hold_clock(kind == CLOCK_HELD_HIGH, draw(3, 12));

                // Inputs that change while the clock is stopped
                wait_ticks(1);
                case (draw(0, 3))
                    0: ena_pulse(any_offset(), draw(2000, 28000) / 1000.0);
                    1: begin
                        at(any_offset());
                        bias_ok = 1'b0;
                        wait_ticks(1);
                        at(any_offset());
                        bias_ok = 1'b1;
                    end
                    2: begin
                        at(any_offset());
                        ena = 1'b0;
                        wait_ticks(1);
                        at(any_offset());
                        ena = 1'b1;
                    end
                    default: ;
                endcase
                wait(hold_ticks == 0);
                wait_ticks(draw(44, 48));
            end

            SHORT_ENA_PULSE: begin
                wake(1'b0);
                wait_ticks(draw(0, 50));
                ena_pulse(any_offset(), draw(2000, 28000) / 1000.0);
                wait_ticks(draw(44, 48));
            end

            NEAR_EDGE: begin
                wake(1'b0);
                wait_ticks(draw(0, 50));

                // Offsets up to 3 ns either side of a rising edge, so that some fall outside WINDOW
                case (draw(0, 3))
                    0: begin
                        at(PERIOD - draw(0, 3000) / 1000.0);
                        ena = 1'b0;
                        wait_ticks(draw(1, 3));
                        at(PERIOD - draw(0, 3000) / 1000.0);
                        ena = 1'b1;
                    end
                    1: begin
                        at(draw(1, 3000) / 1000.0);
                        ena = 1'b0;
                        wait_ticks(draw(1, 3));
                        at(draw(1, 3000) / 1000.0);
                        ena = 1'b1;
                    end
                    2: begin
                        at(PERIOD - draw(0, 3000) / 1000.0);
                        bias_ok = 1'b0;
                        wait_ticks(draw(1, 3));
                        at(draw(1, 3000) / 1000.0);
                        bias_ok = 1'b1;
                    end
                    default: begin
                        at(draw(1, 3000) / 1000.0);
                        bias_ok = 1'b0;
                        wait_ticks(draw(1, 3));
                        at(PERIOD - draw(0, 3000) / 1000.0);
                        bias_ok = 1'b1;
                    end
                endcase
                wait_ticks(draw(44, 48));
            end

            default: $fatal(1, "unknown scenario kind %0d", kind);
        endcase
    endtask

    // RUN
    // The seed is set once, so every run draws the same cases.
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cases=%d", cases));
        void'($urandom(seed));
        ena = 1'b0;

        wait_ticks(2);
        for (int index = 0; index < cases; index++)
            run_case(index % KINDS);
        power_down();

        // A bench that never saw ready or an open mute has tested nothing
        if (ready_compares == 0 || open_compares == 0) begin
            failures++;
            $display("no compare saw ready or the mute released");
        end
        foreach (kind_count[kind])
            if (kind_count[kind] == 0) begin
                failures++;
                $display("scenario kind %0d never ran", kind);
            end

        $display("%0d cases, %0d compares, %0d with ready, %0d ambiguous edges", cases,
                 compares, ready_compares, model.ambiguous_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
