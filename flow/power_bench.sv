// ---------------------------------------------------------------------------
// power_bench.sv : one whole conversion of the routed logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module power_bench;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       cmp;
    logic       pd_n;
    logic       rrst;
    logic [3:0] seg;
    logic       sdet;
    logic       spad;
    logic [6:0] code;
    logic       valid;

    rms_ctrl dut (
        .clk      (clk),
        .tm       (tm),
        .obs      (1'b0),
        .force_in (1'b0),
        .cmp      (cmp),
        .pd_n     (pd_n),
        .rrst     (rrst),
        .seg      (seg),
        .sdet     (sdet),
        .spad     (spad),
        .code     (code),
        .valid    (valid)
    );

    analog_standin #(.PERIOD(PERIOD)) analog (
        .pd_n (pd_n),
        .rrst (rrst),
        .seg  (seg),
        .sdet (sdet),
        .spad (spad),
        .cmp  (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // The window runs from the start of the second conversion's reset to the
    // start of the third's, with DET at +level in fine steps
    real level;
    int  expected;

    initial begin
        if (!$value$plusargs("level=%f", level) || !$value$plusargs("code=%d", expected))
            $fatal(1, "power_bench needs +level= and +code=");
        analog.set_det(level);
        #(50.0);
        tm = 1'b1;

        @(posedge valid);
        @(posedge rrst);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        @(posedge rrst);
        $display("window_code = %0d", code);
        if (code !== expected[6:0])
            $fatal(1, "the routed logic read %0d, expected %0d", code, expected);
        $finish(0);
    end

    initial begin
        #(20_000.0);
        $fatal(1, "power_bench timed out");
    end

endmodule
