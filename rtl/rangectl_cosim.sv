// rangectl for ngspice's d_cosim: one input vector and one output vector.
// d_cosim lists a vector's bits from the top down, so an instance connects
// [hi rst_n clk] and [ready bias_hi en3 en2 en1].

`timescale 1ns / 1ps

module rangectl_cosim (
    input  logic [2:0] pins,     // {hi, rst_n, clk}
    output logic [4:0] drives    // {ready, bias_hi, en3, en2, en1}
);

    rangectl sequencer (
        .clk    (pins[0]),
        .rst_n  (pins[1]),
        .hi     (pins[2]),
        .en     (drives[2:0]),
        .bias_hi(drives[3]),
        .ready  (drives[4])
    );

endmodule
