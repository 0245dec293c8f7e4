// ---------------------------------------------------------------------------
// analog_model.sv : real-number model behind the logic bench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module analog_model #(
    parameter real PERIOD    = 31.25,
    parameter real CMP_DELAY = 3.0,
    parameter real STEP      = 0.1
) (
    input  logic       pd_n,
    input  logic       rrst,
    input  logic [3:0] seg,
    input  logic       sdet,
    input  logic       spad,
    output logic       cmp
);

    // The bench gives levels in fine steps U above the ramp's start. The ideal
    // parameter set puts V_P sixteen steps under V_R0, with k of 1 and no knee,
    // so DET can also stand under the ramp's start, as an underflow needs.
    localparam real UNDER = 16.0;
    real  rf_peak = 1.0;
    real  atest_in = 1.0;
    real  det, vin, ramp, atest_out, idd;
    logic decided;

    rms_analog model (
        .pd_n      (pd_n),
        .rrst      (rrst),
        .seg       (seg),
        .sdet      (sdet),
        .spad      (spad),
        .cmp       (decided),
        .rf_peak   (rf_peak),
        .atest_in  (atest_in),
        .det       (det),
        .vin       (vin),
        .ramp      (ramp),
        .atest_out (atest_out),
        .idd       (idd)
    );

    initial begin
        #0;
        if (model.det_vp != model.vr0 - UNDER * model.ramp_u || model.det_k != 1.0 || model.det_c != 0.0
                || model.det_q != 0.0)
            $fatal(1, "analog_model: the logic bench needs the ideal parameter set");
        if (model.ramp_clock != PERIOD || model.cmp_delay_slow[0] != CMP_DELAY)
            $fatal(1, "analog_model: clock or comparator delay differ from the bench's");
    end

    // ------------------------------------------------------------------
    // Bench controls
    // ------------------------------------------------------------------
    task automatic set_det(input real level);
        if (level < -UNDER)
            $fatal(1, "analog_model: DET level %0.2f is under the ideal pedestal", level);
        rf_peak = (level + UNDER) * model.ramp_u;
    endtask

    task automatic set_atest(input real level);
        atest_in = model.vr0 + level * model.ramp_u;
    endtask

    // A held level reaches CMP after the comparator's delay, as a decision would
    bit   overridden = 1'b0;
    bit   held = 1'b0;
    logic forced_level = 1'b0;
    logic held_level = 1'b0;

    task automatic hold_cmp(input bit level);
        overridden = 1'b1;
        forced_level = level;
    endtask

    task automatic release_cmp();
        overridden = 1'b0;
    endtask

    always @(overridden or forced_level) begin
        held <= #(CMP_DELAY) overridden;
        held_level <= #(CMP_DELAY) forced_level;
    end

    assign cmp = held ? held_level : decided;

endmodule
