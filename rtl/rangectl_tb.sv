// Self-checking testbench of rangectl against a cycle-level reference model

`timescale 1ns / 1ps

module rangectl_tb;

    localparam int PERIOD        = 30518;    // 32.768 kHz
    localparam int SETTLE        = 1;        // check this long after every event
    localparam int AWAKE_HOLD    = 16;       // the sequencer's default
    localparam int SETTLE_CLOCKS = 2 * AWAKE_HOLD + 12;
    localparam int TURN_CLOCKS   = AWAKE_HOLD + 8;
    localparam int RANDOM_EVENTS = 1500;
    localparam int CLOCK_LIMIT   = 120000;   // about three times what the stimulus takes
    localparam int REPORTED      = 20;

    // pin states, {sleep, hi}
    localparam logic [1:0] LOW        = 2'b00;
    localparam logic [1:0] HIGH       = 2'b01;
    localparam logic [1:0] SLEEP_LOW  = 2'b10;
    localparam logic [1:0] SLEEP_HIGH = 2'b11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       hi;
    logic       sleep;
    logic [3:1] en;
    logic       bias_hi;
    logic       awake;
    logic       ready;

    rangectl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // level counts the outputs that are on, from awake (1) up to en3 (5), so sleep is level 0,
    // the low range level 1 and the high range level 5. hi_request and sleep_request hold the pins
    // as sampled at the last two clocks ([1] is the older), release counts the clocks since rst_n
    // rose, age counts the clocks since awake last moved (up to AWAKE_HOLD, at which the level is
    // free to move again) and held counts the last clocks, up to two, at which the level sat free
    // at its target.
    int         level;
    logic [1:0] hi_request;
    logic [1:0] sleep_request;
    int         release_clocks;
    int         age;
    int         held;
    int         last_move;     // +1 up, -1 down, 0 none since reset
    int         last_target;
    int         last_ready;    // level at which ready was last expected, -1 since reset
    bit         powered;

    // coverage of the model
    bit turned_up[0:5];
    bit turned_down[0:5];
    bit request_in_hold[0:1];
    bit reset_at_level[0:5];
    bit reset_in_hold;
    bit reset_in_release[0:1];
    bit reset_while_moving;
    bit pins_together;
    bit pulse_caught[0:1];     // [0] hi, [1] sleep
    bit pulse_missed[0:1];
    bit changed[0:5][0:5];     // from one ready level to another

    function automatic bit released();
        return release_clocks >= 2;
    endfunction

    function automatic int target_of(input logic asleep, input logic high);
        return asleep ? 0 : high ? 5 : 1;
    endfunction

    always @(negedge rst_n) begin
        if (powered && !released())
            reset_in_release[release_clocks] = 1'b1;
        if (powered && released()) begin
            reset_at_level[level] = 1'b1;
            if (age < AWAKE_HOLD)
                reset_in_hold = 1'b1;
            if (level != last_target)
                reset_while_moving = 1'b1;
        end
        powered        = 1'b1;
        level          = 5;
        hi_request     = 2'b11;
        sleep_request  = 2'b00;
        release_clocks = 0;
        age            = AWAKE_HOLD;
        held           = 0;
        last_move      = 0;
        last_target    = 5;
        last_ready     = -1;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (released()) begin
                int  target;
                int  move;
                bit  free;

                target = target_of(sleep_request[1], hi_request[1]);
                if (age < AWAKE_HOLD)
                    age = age + 1;
                free = age >= AWAKE_HOLD;
                if (!free && target != last_target && level <= 1)
                    request_in_hold[level] = 1'b1;

                if (!free || target == level)
                    move = 0;
                else if (target > level)
                    move = 1;
                else
                    move = -1;
                if (move != 0 && move == -last_move)
                    if (move > 0)
                        turned_up[level] = 1'b1;
                    else
                        turned_down[level] = 1'b1;
                if (move != 0)
                    last_move = move;

                held = free && target == level ? (held < 2 ? held + 1 : 2) : 0;
                if (move != 0 && level + move <= 1 && level <= 1)
                    age = 0;
                level       = level + move;
                last_target = target;

                if (hi_request[0] !== hi && sleep_request[0] !== sleep)
                    pins_together = 1'b1;
                hi_request    = {hi_request[0], hi};
                sleep_request = {sleep_request[0], sleep};
            end
            if (release_clocks < 2)
                release_clocks = release_clocks + 1;
        end
    end

    function automatic logic expected_ready();
        if (held < 2 || hi_request !== {2{hi}} || sleep_request !== {2{sleep}})
            return 1'b0;
        return level == target_of(sleep, hi);
    endfunction

    // checks
    int checks = 0;
    int failures = 0;

    task automatic check(input string event_name);
        logic [5:0] expected;
        logic [5:0] seen;

        expected = {expected_ready(), level >= 5, level >= 4, level >= 3, level >= 2, level >= 1};
        seen     = {ready, en, bias_hi, awake};
        checks   = checks + 1;
        if (seen !== expected) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("mismatch at %0.3f us after %s: {ready, en3, en2, en1, bias_hi, awake} = %b, expected %b (sleep %b, hi %b, level %0d)",
                         $realtime / 1000.0, event_name, seen, expected, sleep, hi, level);
        end
        if (expected[5] === 1'b1) begin
            if (last_ready >= 0 && last_ready != level)
                changed[last_ready][level] = 1'b1;
            last_ready = level;
        end
    endtask

    // a pulse of ready shorter than SETTLE is a hazard of its logic, which no stimulus here asks for
    always @(posedge ready) begin
        #SETTLE;
        checks = checks + 1;
        if (ready !== 1'b1) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("mismatch at %0.3f us: ready pulsed for less than %0d ns", $realtime / 1000.0, SETTLE);
        end
    end

    always @(posedge clk) #SETTLE check("clock");
    always @(hi)          #SETTLE check("hi edge");
    always @(sleep)       #SETTLE check("sleep edge");
    always @(rst_n)       #SETTLE check("rst_n edge");

    // stimulus helpers; every input moves at least PERIOD / 16 away from a rising clock
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_offset(input int offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic set_pins(input logic [1:0] state);
        at_offset(PERIOD / 4);
        {sleep, hi} = state;
    endtask

    task automatic settle_in(input logic [1:0] state);
        set_pins(state);
        clocks(SETTLE_CLOCKS);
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
    task automatic wait_span(input int start, input int finish, input int edges);
        if (edges == 0) begin
            #(finish - start);
        end else begin
            clocks(edges - 1);
            at_offset(finish);
        end
    endtask

    task automatic flip(input bit pin);
        if (pin)
            sleep = ~sleep;
        else
            hi = ~hi;
    endtask

    // a pulse of one pin (0 hi, 1 sleep) away from its present value that spans at most one edge,
    // so it is shorter than the synchroniser; one that spans an edge is caught by the first flop,
    // one that does not is never seen
    task automatic pulse(input bit pin, input int start, input int finish, input int edges);
        at_offset(start);
        flip(pin);
        wait_span(start, finish, edges);
        flip(pin);
        if (edges > 0)
            pulse_caught[pin] = 1'b1;
        else
            pulse_missed[pin] = 1'b1;
    endtask

    // stimulus
    int seed = 7;

    initial begin
        int d;
        int from;
        int to;
        int pin;

        #1;
        rst_n = 1'b0;
        hi    = 1'b1;
        sleep = 1'b0;

        // power-on reset in the high range, then through every range
        clocks(2);
        reset_pulse(2);
        clocks(6);
        settle_in(LOW);
        settle_in(SLEEP_LOW);
        settle_in(HIGH);
        settle_in(SLEEP_HIGH);
        settle_in(LOW);
        settle_in(HIGH);

        // every change of the pins, reversed after every number of clocks; sleep and hi move
        // together between HIGH and SLEEP_LOW and between LOW and SLEEP_HIGH
        for (from = 0; from < 4; from++)
            for (to = 0; to < 4; to++)
                if (to != from)
                    for (d = 0; d <= TURN_CLOCKS; d++) begin
                        settle_in(from[1:0]);
                        set_pins(to[1:0]);
                        clocks(d);
                        set_pins(from[1:0]);
                    end
        clocks(SETTLE_CLOCKS);

        // reset at every clock of a change between the ranges
        for (from = 0; from < 3; from++)
            for (to = 0; to < 3; to++)
                if (to != from)
                    for (d = 0; d <= TURN_CLOCKS; d++) begin
                        settle_in(from[1:0]);
                        set_pins(to[1:0]);
                        clocks(d);
                        reset_pulse(d % 3);
                    end
        clocks(SETTLE_CLOCKS);

        // reset again before, at and after the release has passed its flops, in each range
        for (d = 0; d <= 8; d++) begin
            settle_in(2'(d % 3));
            reset_pulse(1);
            if (d / 3 == 0) begin
                #(PERIOD / 2);
            end else begin
                clocks(d / 3 - 1);
                at_offset(PERIOD / 4);
            end
            rst_n = 1'b0;
            at_offset(PERIOD / 2);
            rst_n = 1'b1;
            clocks(SETTLE_CLOCKS);
        end

        // the pins move during reset and just before the release
        for (d = 0; d < 4; d++) begin
            settle_in(d[1:0]);
            at_offset(PERIOD / 4);
            rst_n = 1'b0;
            set_pins(~d[1:0]);
            set_pins(d[1:0] ^ 2'b01);
            #(PERIOD / 8);
            rst_n = 1'b1;
            clocks(1);
            set_pins(d[1:0] ^ 2'b10);
            clocks(SETTLE_CLOCKS);
        end

        // short pulses of each pin in every state and part way through a change
        for (pin = 0; pin <= 1; pin++)
            for (d = 0; d < 4; d++) begin
                settle_in(d[1:0]);
                pulse(pin[0], PERIOD / 4, PERIOD / 2, 0);
                clocks(SETTLE_CLOCKS);
                pulse(pin[0], 3 * PERIOD / 4, PERIOD / 4, 1);
                clocks(SETTLE_CLOCKS);
                pulse(pin[0], PERIOD / 2, PERIOD / 2, 1);
                clocks(SETTLE_CLOCKS);
                pulse(pin[0], PERIOD / 8, 7 * PERIOD / 8, 1);
                clocks(SETTLE_CLOCKS);
                set_pins(d[1:0] ^ (pin ? 2'b10 : 2'b01));
                clocks(3);
                pulse(pin[0], PERIOD / 16, 15 * PERIOD / 16, 0);
                pulse(pin[0], PERIOD / 2, PERIOD / 4, 1);
                clocks(SETTLE_CLOCKS);
            end

        // random events, now and then long enough apart for a hold to run out
        repeat (RANDOM_EVENTS) begin
            int offset;
            int finish;
            int edges;

            if ($unsigned($random(seed)) % 8 == 0)
                clocks(AWAKE_HOLD + $unsigned($random(seed)) % 8);
            else
                clocks($unsigned($random(seed)) % 6);
            offset = PERIOD / 16 + $unsigned($random(seed)) % (7 * PERIOD / 8);
            finish = PERIOD / 16 + $unsigned($random(seed)) % (7 * PERIOD / 8);
            edges  = $unsigned($random(seed)) % 4;
            if (edges == 0 && finish <= offset)
                edges = 1;
            case ($unsigned($random(seed)) % 12)
                0, 1, 2: begin
                    at_offset(offset);
                    hi = ~hi;
                end
                3, 4, 5: begin
                    at_offset(offset);
                    sleep = ~sleep;
                end
                6: begin
                    at_offset(offset);
                    {sleep, hi} = ~{sleep, hi};
                end
                7:
                    pulse(1'b0, offset, finish, edges % 2 == 0 && finish > offset ? 0 : 1);
                8:
                    pulse(1'b1, offset, finish, edges % 2 == 0 && finish > offset ? 0 : 1);
                default: begin
                    at_offset(offset);
                    rst_n = 1'b0;
                    wait_span(offset, finish, edges);
                    rst_n = 1'b1;
                end
            endcase
        end
        clocks(SETTLE_CLOCKS);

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
        int m;

        for (l = 0; l <= 4; l++)
            expect_covered(turned_up[l], $sformatf("a turn up at level %0d", l));
        for (l = 1; l <= 5; l++)
            expect_covered(turned_down[l], $sformatf("a turn down at level %0d", l));
        for (l = 0; l <= 1; l++)
            expect_covered(request_in_hold[l], $sformatf("a new request during the hold at level %0d", l));
        for (l = 0; l <= 5; l++)
            expect_covered(reset_at_level[l], $sformatf("reset at level %0d", l));
        for (l = 0; l <= 1; l++)
            expect_covered(reset_in_release[l], $sformatf("reset %0d clocks into a release", l));
        expect_covered(reset_in_hold, "reset during a hold");
        expect_covered(reset_while_moving, "reset during a change");
        expect_covered(pins_together, "sleep and hi sampled anew at one clock");
        for (l = 0; l <= 1; l++) begin
            expect_covered(pulse_caught[l], $sformatf("a short %s pulse caught by the synchroniser", l ? "sleep" : "hi"));
            expect_covered(pulse_missed[l], $sformatf("a short %s pulse between two clocks", l ? "sleep" : "hi"));
        end
        for (l = 0; l <= 5; l++)
            for (m = 0; m <= 5; m++)
                if (l != m && (l <= 1 || l == 5) && (m <= 1 || m == 5))
                    expect_covered(changed[l][m], $sformatf("ready at level %0d after ready at level %0d", m, l));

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
