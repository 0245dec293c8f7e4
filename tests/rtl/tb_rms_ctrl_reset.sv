// ---------------------------------------------------------------------------
// tb_rms_ctrl_reset.sv : unknown-output check of rms_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_rms_ctrl_reset;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       tm = 1'bx;
    logic       obs = 1'bx;
    logic       force_in = 1'bx;
    logic       cmp = 1'bx;
    logic       pd_n;
    logic       rrst;
    logic [3:0] seg;
    logic       sdet;
    logic       spad;
    logic [6:0] code;
    logic       valid;

    int unknown = 0;
    int passed = 0;
    int failed = 0;

    rms_ctrl dut (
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

    // Counts every output bit that is X or Z
    task automatic sample(input string where);
        logic [16:0] outputs;
        int bad;
        outputs = {pd_n, rrst, seg, sdet, spad, code, valid};
        bad = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bad++;
        if (bad == 0) begin
            passed++;
        end else begin
            unknown += bad;
            failed++;
            $display("FAIL at %0.3f ns, %s: %0d unknown outputs (%b)", $realtime, where,
                     bad, outputs);
        end
    endtask

    initial begin
        // Reset with no clock and unknown test inputs
        #(10.0);
        tm = 1'b0;
        #(1.0);
        sample("tm low, no clock");

        // Clock running, still in reset, test inputs unknown
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            sample("tm low, clocked");
        end

        // Awake through the wake and two conversions
        obs = 1'b0;
        force_in = 1'b0;
        cmp = 1'b0;
        #(7.0);
        tm = 1'b1;
        repeat (500) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            sample("awake");
        end

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (unknown != 0)
            $fatal(1, "rms_ctrl has unknown outputs after reset");
        $finish(0);
    end

endmodule
