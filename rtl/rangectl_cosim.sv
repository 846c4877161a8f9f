// rangectl for ngspice's d_cosim: one input vector and one output vector.
// d_cosim lists a vector's bits from the top down, so an instance connects
// [hi sleep rst_n clk] and [ready awake bias_hi en3 en2 en1].

`timescale 1ns / 1ps

module rangectl_cosim (
    input  logic [3:0] pins,     // {hi, sleep, rst_n, clk}
    output logic [5:0] drives    // {ready, awake, bias_hi, en3, en2, en1}
);

    rangectl sequencer (
        .clk    (pins[0]),
        .rst_n  (pins[1]),
        .sleep  (pins[2]),
        .hi     (pins[3]),
        .en     (drives[2:0]),
        .bias_hi(drives[3]),
        .awake  (drives[4]),
        .ready  (drives[5])
    );

endmodule
