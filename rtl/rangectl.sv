// Range sequencer of succor-rail, in the vin domain on the 32.768 kHz always-on clock.
// hi passes two flops, and the range moves one step a clock along a thermometer code of
// bias_hi, en1, en2 and en3, so a change never joins or drops more than one pass segment at
// once and a reversal turns back from the step reached. Reset (asserted asynchronously,
// released synchronously) selects the high range. ready is high only while the raw hi pin
// asks for the range that is fully in place, two clocks after its last step, and no other
// request is still in the synchroniser.

`timescale 1ns / 1ps

module rangectl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hi,
    output logic [3:1] en,
    output logic       bias_hi,
    output logic       ready
);

    // reset release
    logic [1:0] reset_sync;
    logic       reset_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_done = reset_sync[1];

    // hi synchroniser; reset agrees with the high range, so no step follows reset when hi is high
    logic [1:0] hi_sync;
    logic       want_hi;

    always_ff @(posedge clk or negedge reset_done)
        if (!reset_done)
            hi_sync <= 2'b11;
        else
            hi_sync <= {hi_sync[0], hi};

    assign want_hi = hi_sync[1];

    // steps: {en3, en2, en1, bias_hi}, filled from bias_hi upward and emptied from en3 downward
    logic [3:0] step;
    logic [1:0] held;
    logic       at_high;
    logic       at_low;

    assign at_high = &step;
    assign at_low  = ~|step;

    always_ff @(posedge clk or negedge reset_done)
        if (!reset_done) begin
            step <= 4'b1111;
            held <= 2'b00;
        end else begin
            if (want_hi && !at_high)
                step <= {step[2:0], 1'b1};
            else if (!want_hi && !at_low)
                step <= {1'b0, step[3:1]};
            held <= {held[0], want_hi ? at_high : at_low};
        end

    assign bias_hi = step[0];
    assign en      = step[3:1];

    // ready waits until the range has held for two clocks, so that the last segment's strong
    // switch (about 1 us behind its weak one) and the loop's recovery from that join get a whole
    // clock even at the fastest clock allowed.
    // ready takes the raw pin, so it falls with the hi edge and not two clocks later. Both
    // synchroniser flops must agree with it too: a short hi pulse that a clock caught still moves
    // the range one step later, and ready must not return high in between.
    assign ready = &held && hi_sync == {2{hi}} && (hi ? at_high : at_low);

endmodule
