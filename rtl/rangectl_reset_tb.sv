// Reset test of rangectl: no output bit may be unknown once rst_n has been asserted

`timescale 1ns / 1ps

module rangectl_reset_tb;

    localparam int PERIOD      = 30518;    // 32.768 kHz
    localparam int TRIALS      = 16;
    localparam int CLOCK_LIMIT = 400;      // about three times what a trial takes

    int              unknown [TRIALS];
    int              checked [TRIALS];
    bit [TRIALS-1:0] done;

    for (genvar t = 0; t < TRIALS; t++) begin : trial
        rangectl_reset_trial #(.PERIOD(PERIOD), .SEED(t + 1), .MODE(t % 4)) run (
            .unknown(unknown[t]),
            .checked(checked[t]),
            .done   (done[t])
        );
    end

    initial begin
        int total_unknown;
        int total_checked;

        fork
            wait (&done);
            begin
                #(longint'(CLOCK_LIMIT) * PERIOD);
                $fatal(1, "time limit of %0d clocks reached", CLOCK_LIMIT);
            end
        join_any

        total_unknown = 0;
        total_checked = 0;
        for (int t = 0; t < TRIALS; t++) begin
            total_unknown += unknown[t];
            total_checked += checked[t];
        end
        $display("bit_cycles = %0d", total_checked);
        $display("unknown_after_reset = %0d", total_unknown);
        $finish;
    end

endmodule

// One sequencer from its own unknown start. MODE bit 0 runs the clock before reset and bit 1
// drives rst_n, hi and sleep to random levels before reset; otherwise they stay unknown.
module rangectl_reset_trial #(
    parameter int PERIOD = 30518,
    parameter int SEED = 1,
    parameter int MODE = 0
) (
    output int unknown,
    output int checked,
    output bit done
);

    localparam int CLOCKS_AFTER = 60;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       hi = 1'bx;
    logic       sleep = 1'bx;
    logic [3:1] en;
    logic       bias_hi;
    logic       awake;
    logic       ready;
    bit         clock_on = 1'b0;
    bit         checking = 1'b0;
    int         seed = SEED;

    rangectl dut (.*);

    initial begin
        unknown = 0;
        checked = 0;
        done    = 1'b0;
    end

    always begin
        wait (clock_on);
        #(PERIOD / 2);
        clk = clk !== 1'b1;
    end

    // unknown bits of every output
    task automatic inspect();
        logic [5:0] seen;

        seen = {ready, en, bias_hi, awake};
        for (int i = 0; i < 6; i++)
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1)
                unknown++;
        checked += 6;
    endtask

    always @(posedge clk)
        if (checking)
            #1 inspect();

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // an offset into the clock period that stays clear of both edges
    function automatic int offset();
        return PERIOD / 16 + random_below(3 * PERIOD / 8);
    endfunction

    task automatic toggle_pins_for(input int clocks);
        repeat (clocks) begin
            if (clock_on)
                @(posedge clk);
            else
                #(PERIOD / 2);
            #(offset());
            if (random_below(6) == 0)
                hi = hi !== 1'b1;
            if (random_below(12) == 0)
                sleep = sleep !== 1'b1;
        end
    endtask

    task automatic clocks_then_offset(input int clocks);
        repeat (clocks) @(posedge clk);
        #(offset());
    endtask

    initial begin
        clock_on = MODE[0];
        if (MODE[1]) begin
            #(offset());
            rst_n = random_below(2);
            hi    = random_below(2);
            sleep = random_below(2);
            toggle_pins_for(1 + random_below(3));
        end else begin
            #(PERIOD / 2 + offset());
        end

        // assert with hi unknown in every other trial and sleep in every other pair
        rst_n = 1'b0;
        if (SEED % 2)
            hi = 1'bx;
        if (SEED % 4 >= 2)
            sleep = 1'bx;
        checking = 1'b1;
        #1 inspect();

        if (!clock_on) begin
            #(offset());
            clock_on = 1'b1;
        end
        clocks_then_offset(1 + random_below(4));
        hi    = random_below(2);
        sleep = random_below(2);
        clocks_then_offset(random_below(2));
        rst_n = 1'b1;
        toggle_pins_for(CLOCKS_AFTER);

        // again in the middle of a run, with both pins unknown while reset holds
        clocks_then_offset(1);
        rst_n = 1'b0;
        hi    = 1'bx;
        sleep = 1'bx;
        #1 inspect();
        clocks_then_offset(1 + random_below(3));
        hi    = random_below(2);
        sleep = random_below(2);
        clocks_then_offset(1);
        rst_n = 1'b1;
        toggle_pins_for(CLOCKS_AFTER);

        checking = 1'b0;
        done     = 1'b1;
    end

endmodule
