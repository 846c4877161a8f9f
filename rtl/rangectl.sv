// Range sequencer of succor-rail, in the vin domain on the 32.768 kHz always-on clock.
// sleep and hi each pass two flops, sleep wins over hi, and the range then moves one step a clock
// along the thermometer code awake, bias_hi, en1, en2, en3, so a change never moves more than one
// control at once and a reversal turns back from the step reached. A step of awake is held for
// AWAKE_HOLD clocks, because the sleep loop recovers from that bias step far more slowly than from
// a segment step. Reset selects the high range, and ready is high once the range that the raw
// pins ask for has been in place for two clocks with no other request left in the synchronisers.

`timescale 1ns / 1ps

module rangectl #(
    // 16 clocks are 32 us at the least clock period of 2 us, against the sleep loop's 30.5 us
    parameter int AWAKE_HOLD = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hi,
    input  logic       sleep,
    output logic [3:1] en,
    output logic       bias_hi,
    output logic       awake,
    output logic       ready
);

    localparam logic [4:0] HIGH   = 5'b11111;
    localparam logic [4:0] LOW    = 5'b00001;
    localparam logic [4:0] ASLEEP = 5'b00000;

    localparam int HOLD_WIDTH = AWAKE_HOLD > 1 ? $clog2(AWAKE_HOLD) : 1;

    // reset release
    logic [1:0] reset_sync;
    logic       reset_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_done = reset_sync[1];

    // synchronisers; reset agrees with the high range, so no step follows reset when hi is high
    // and sleep low
    logic [1:0] hi_sync;
    logic [1:0] sleep_sync;
    logic [4:0] target;
    logic [4:0] coming;

    always_ff @(posedge clk or negedge reset_done)
        if (!reset_done) begin
            hi_sync    <= 2'b11;
            sleep_sync <= 2'b00;
        end else begin
            hi_sync    <= {hi_sync[0], hi};
            sleep_sync <= {sleep_sync[0], sleep};
        end

    assign target = sleep_sync[1] ? ASLEEP : hi_sync[1] ? HIGH : LOW;
    assign coming = sleep_sync[0] ? ASLEEP : hi_sync[0] ? HIGH : LOW;

    // steps: {en3, en2, en1, bias_hi, awake}, filled from awake upward and emptied from en3 downward
    logic [4:0]            step;
    logic [4:0]            next;
    logic [HOLD_WIDTH-1:0] hold;
    logic [1:0]            held;

    assign next = target > step ? {step[3:0], 1'b1} : {1'b0, step[4:1]};

    // A step between sleep and the low range (bias_hi low on both sides of it) loads the hold, and
    // no step follows until it has counted down. A reset is not held. It raises awake together with
    // everything else, and the first steps after its release are segment steps, so awake falls
    // again eight clocks later at the soonest.
    always_ff @(posedge clk or negedge reset_done)
        if (!reset_done) begin
            step <= HIGH;
            hold <= '0;
            held <= 2'b00;
        end else begin
            if (hold != '0) begin
                hold <= hold - 1'b1;
            end else if (step != target) begin
                step <= next;
                if (!step[1] && !next[1])
                    hold <= HOLD_WIDTH'(AWAKE_HOLD - 1);
            end
            held <= {held[0], step == target && step == coming && hold == '0};
        end

    assign {en, bias_hi, awake} = step;

    // ready waits until the range has held for two clocks, so that the last segment's strong
    // switch (about 1 us behind its weak one) and the loop's recovery from that join get a whole
    // clock even at the fastest clock allowed. After a step of awake it also waits out the hold.
    // held also drops as a new request enters the first flops. Between sleep and the low range
    // the step that reaches the new range is a single one, and without this held would fall on
    // the same edge as that step arrives, a hazard that can pulse ready.
    // ready takes the raw pins, so it falls with a pin edge and not two clocks later. Both flops of
    // each synchroniser must agree with their pin too: a short pulse that a clock caught still moves
    // the range one step later, and ready must not return high in between.
    assign ready = &held && hi_sync == {2{hi}} && sleep_sync == {2{sleep}}
                   && step == (sleep ? ASLEEP : hi ? HIGH : LOW);

endmodule
