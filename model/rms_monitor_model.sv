// ---------------------------------------------------------------------------
// rms_monitor_model.sv : conversion logic around the real-number channel
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rms_monitor_model (
    input  logic       clk,
    input  logic       tm,
    input  logic       obs,
    input  logic       force_in,
    input  real        rf_peak,
    input  real        atest_in,
    output real        atest_out,
    output real        idd,
    output logic [6:0] code,
    output logic       valid
);

    logic       pd_n;
    logic       rrst;
    logic [3:0] seg;
    logic       sdet;
    logic       spad;
    logic       cmp;
    real        det;
    real        vin;
    real        ramp;

    rms_ctrl control (
        .clk      (clk),
        .tm       (tm),
        .obs      (obs),
        .force_in (force_in),
        .cmp      (cmp),
        .pd_n     (pd_n),
        .rrst     (rrst),
        .seg      (seg),
        .sdet     (sdet),
        .spad     (spad),
        .code     (code),
        .valid    (valid)
    );

    rms_analog channel (
        .pd_n      (pd_n),
        .rrst      (rrst),
        .seg       (seg),
        .sdet      (sdet),
        .spad      (spad),
        .cmp       (cmp),
        .rf_peak   (rf_peak),
        .atest_in  (atest_in),
        .det       (det),
        .vin       (vin),
        .ramp      (ramp),
        .atest_out (atest_out),
        .idd       (idd)
    );

endmodule
