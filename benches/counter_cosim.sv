// ==============================================================================
// counter_cosim.sv  period counter with one input and one output vector
// ==============================================================================
// d_cosim maps the node lists of its instance onto one vector each, most
// significant bit first.

`timescale 1ns/1ps

module counter_cosim (
    input  wire [3:0]  in,      // clk, rst_n, pulse, periods16
    output wire [21:0] out      // overflow, done, count[19:0]
);

    period_counter counter (
        .clk       (in[3]),
        .rst_n     (in[2]),
        .pulse     (in[1]),
        .periods16 (in[0]),
        .count     (out[19:0]),
        .done      (out[20]),
        .overflow  (out[21])
    );

endmodule
