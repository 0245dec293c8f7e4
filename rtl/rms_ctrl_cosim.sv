// ---------------------------------------------------------------------------
// rms_ctrl_cosim.sv : rms_ctrl packed into d_cosim vectors
// ---------------------------------------------------------------------------
//
// d_cosim with ivlng takes the first node of a bracketed port list as the
// leftmost bit of the vector, so the bits below are in the order of the
// rms_logic pins.

`timescale 1ns / 1ps

module rms_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [15:0] dout
);

    logic       pd_n;
    logic       rrst;
    logic [3:0] seg;
    logic       sdet;
    logic       spad;
    logic [6:0] code;
    logic       valid;

    rms_ctrl control (
        .clk      (din[4]),
        .tm       (din[3]),
        .obs      (din[2]),
        .force_in (din[1]),
        .cmp      (din[0]),
        .pd_n     (pd_n),
        .rrst     (rrst),
        .seg      (seg),
        .sdet     (sdet),
        .spad     (spad),
        .code     (code),
        .valid    (valid)
    );

    assign dout = {pd_n, rrst, seg[0], seg[1], seg[2], seg[3], sdet, spad,
                   code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                   valid};

endmodule
