// lock_detect with one input and one output vector for d_cosim
`timescale 1ns / 1ps

module lock_detect_wrap (
    input  wire [3:0] in,
    output wire [2:0] out
);

    lock_detect detector (
        .clk(in[3]),
        .rst_n(in[2]),
        .enable(in[1]),
        .lockwin(in[0]),
        .lockwin_clr(out[2]),
        .lock(out[1]),
        .lost(out[0])
    );

endmodule
