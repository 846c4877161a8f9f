// Self-checking testbench of rangectl against a cycle-level reference model

`timescale 1ns / 1ps

module rangectl_tb;

    localparam int PERIOD        = 30518;    // 32.768 kHz
    localparam int SETTLE        = 1;        // check this long after every event
    localparam int RANDOM_EVENTS = 1500;
    localparam int CLOCK_LIMIT   = 20000;    // about three times what the stimulus takes
    localparam int REPORTED      = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       hi;
    logic [3:1] en;
    logic       bias_hi;
    logic       ready;

    rangectl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // level counts the outputs that are on, from bias_hi (1) up to en3 (4). request holds hi
    // as sampled at the last two clocks (request[1] is the older), release counts the clocks
    // since rst_n rose and held counts the last clocks, up to two, at which the level stayed put.
    int       level;
    logic [1:0] request;
    int       release_clocks;
    int       held;
    int       last_move;   // +1 up, -1 down, 0 none since reset
    bit       powered;

    // coverage of the model
    bit turned_up[0:4];
    bit turned_down[0:4];
    bit reset_at_level[0:4];
    bit reset_in_release[0:1];
    bit reset_while_moving;
    bit pulse_caught;
    bit pulse_missed;

    function automatic bit released();
        return release_clocks >= 2;
    endfunction

    always @(negedge rst_n) begin
        if (powered && !released())
            reset_in_release[release_clocks] = 1'b1;
        if (powered && released()) begin
            reset_at_level[level] = 1'b1;
            if (level > 0 && level < 4)
                reset_while_moving = 1'b1;
        end
        powered        = 1'b1;
        level          = 4;
        request        = 2'b11;
        release_clocks = 0;
        held           = 0;
        last_move      = 0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (released()) begin
                int target;
                int move;

                target = request[1] ? 4 : 0;
                if (target > level)
                    move = 1;
                else if (target < level)
                    move = -1;
                else
                    move = 0;
                if (move != 0 && move == -last_move)
                    if (move > 0)
                        turned_up[level] = 1'b1;
                    else
                        turned_down[level] = 1'b1;
                if (move != 0)
                    last_move = move;
                level   = level + move;
                held    = move != 0 ? 0 : held < 2 ? held + 1 : 2;
                request = {request[0], hi};
            end
            if (release_clocks < 2)
                release_clocks = release_clocks + 1;
        end
    end

    function automatic logic expected_ready();
        if (held < 2 || request !== {2{hi}})
            return 1'b0;
        return hi ? level == 4 : level == 0;
    endfunction

    // checks
    int checks = 0;
    int failures = 0;

    task automatic check(input string event_name);
        logic [4:0] expected;
        logic [4:0] seen;

        expected = {expected_ready(), level >= 4, level >= 3, level >= 2, level >= 1};
        seen     = {ready, en, bias_hi};
        checks   = checks + 1;
        if (seen !== expected) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("mismatch at %0.3f us after %s: {ready, en3, en2, en1, bias_hi} = %b, expected %b (hi %b, level %0d)",
                         $realtime / 1000.0, event_name, seen, expected, hi, level);
        end
    endtask

    always @(posedge clk) #SETTLE check("clock");
    always @(hi)          #SETTLE check("hi edge");
    always @(rst_n)       #SETTLE check("rst_n edge");

    // stimulus helpers; every input moves at least PERIOD / 16 away from a rising clock
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_offset(input int offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic set_hi(input logic value);
        at_offset(PERIOD / 4);
        hi = value;
    endtask

    task automatic settle_in(input logic value);
        set_hi(value);
        clocks(10);
    endtask

    task automatic reset_pulse(input int hold_clocks);
        at_offset(PERIOD / 4);
        rst_n = 1'b0;
        if (hold_clocks > 0)
            clocks(hold_clocks);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    // waits from start after a rising clock until finish after the edges-th clock that follows
    task automatic hold(input int start, input int finish, input int edges);
        if (edges == 0) begin
            #(finish - start);
        end else begin
            clocks(edges - 1);
            at_offset(finish);
        end
    endtask

    // a pulse away from hi's present value that spans at most one edge, so it is shorter than
    // the synchroniser; one that spans an edge is caught by the first flop, one that does not
    // is never seen
    task automatic hi_pulse(input int start, input int finish, input int edges);
        logic rest;

        rest = hi;
        at_offset(start);
        hi = ~rest;
        hold(start, finish, edges);
        hi = rest;
        if (edges > 0)
            pulse_caught = 1'b1;
        else
            pulse_missed = 1'b1;
    endtask

    // stimulus
    int seed = 7;

    initial begin
        int d;

        #1;
        rst_n = 1'b0;
        hi    = 1'b1;

        // power-on reset with hi high, then hi low
        clocks(2);
        reset_pulse(2);
        clocks(6);
        settle_in(1'b0);
        settle_in(1'b1);

        // a reversal after every number of clocks, both directions
        for (d = 0; d <= 7; d++) begin
            set_hi(1'b0);
            clocks(d);
            settle_in(1'b1);
        end
        settle_in(1'b0);
        for (d = 0; d <= 7; d++) begin
            set_hi(1'b1);
            clocks(d);
            settle_in(1'b0);
        end

        // reset at every clock of a change, both directions
        for (d = 0; d <= 8; d++) begin
            settle_in(1'b1);
            set_hi(1'b0);
            clocks(d);
            reset_pulse(1);
            clocks(10);
        end
        for (d = 0; d <= 8; d++) begin
            settle_in(1'b0);
            set_hi(1'b1);
            clocks(d);
            reset_pulse(d % 3);
            clocks(10);
        end

        // reset again before, at and after the release has passed its flops, hi low and high
        for (d = 0; d <= 5; d++) begin
            settle_in(d[0]);
            reset_pulse(1);
            if (d / 2 == 0) begin
                #(PERIOD / 2);
            end else begin
                clocks(d / 2 - 1);
                at_offset(PERIOD / 4);
            end
            rst_n = 1'b0;
            at_offset(PERIOD / 2);
            rst_n = 1'b1;
            clocks(10);
        end

        // hi moves during reset and just before the release
        settle_in(1'b0);
        at_offset(PERIOD / 4);
        rst_n = 1'b0;
        set_hi(1'b1);
        set_hi(1'b0);
        #(PERIOD / 8);
        rst_n = 1'b1;
        clocks(1);
        set_hi(1'b1);
        clocks(10);

        // short pulses in each range and part way through a change
        for (d = 0; d <= 1; d++) begin
            settle_in(d[0]);
            hi_pulse(PERIOD / 4, PERIOD / 2, 0);
            clocks(8);
            hi_pulse(3 * PERIOD / 4, PERIOD / 4, 1);
            clocks(8);
            hi_pulse(PERIOD / 2, PERIOD / 2, 1);
            clocks(8);
            hi_pulse(PERIOD / 8, 7 * PERIOD / 8, 1);
            clocks(8);
            set_hi(~d[0]);
            clocks(3);
            hi_pulse(PERIOD / 16, 15 * PERIOD / 16, 0);
            hi_pulse(PERIOD / 2, PERIOD / 4, 1);
            clocks(10);
        end

        // random events
        repeat (RANDOM_EVENTS) begin
            int offset;
            int finish;
            int edges;

            clocks($unsigned($random(seed)) % 6);
            offset = PERIOD / 16 + $unsigned($random(seed)) % (7 * PERIOD / 8);
            finish = PERIOD / 16 + $unsigned($random(seed)) % (7 * PERIOD / 8);
            edges  = $unsigned($random(seed)) % 4;
            if (edges == 0 && finish <= offset)
                edges = 1;
            case ($unsigned($random(seed)) % 10)
                0, 1, 2, 3, 4, 5: begin
                    at_offset(offset);
                    hi = ~hi;
                end
                6, 7:
                    hi_pulse(offset, finish, edges % 2 == 0 && finish > offset ? 0 : 1);
                default: begin
                    at_offset(offset);
                    rst_n = 1'b0;
                    hold(offset, finish, edges);
                    rst_n = 1'b1;
                end
            endcase
        end
        clocks(10);

        report();
    end

    // results
    int uncovered = 0;

    task automatic expect_covered(input bit seen, input string what);
        if (!seen) begin
            $display("not covered: %s", what);
            uncovered++;
        end
    endtask

    task automatic report();
        int l;

        for (l = 0; l <= 3; l++)
            expect_covered(turned_up[l], $sformatf("a turn up at level %0d", l));
        for (l = 1; l <= 4; l++)
            expect_covered(turned_down[l], $sformatf("a turn down at level %0d", l));
        for (l = 0; l <= 4; l++)
            expect_covered(reset_at_level[l], $sformatf("reset at level %0d", l));
        for (l = 0; l <= 1; l++)
            expect_covered(reset_in_release[l], $sformatf("reset %0d clocks into a release", l));
        expect_covered(reset_while_moving, "reset during a change");
        expect_covered(pulse_caught, "a short hi pulse caught by the synchroniser");
        expect_covered(pulse_missed, "a short hi pulse between two clocks");

        $display("checks = %0d", checks);
        $display("uncovered = %0d", uncovered);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(longint'(CLOCK_LIMIT) * PERIOD);
        $fatal(1, "time limit of %0d clocks reached", CLOCK_LIMIT);
    end

endmodule
