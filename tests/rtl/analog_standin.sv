// ---------------------------------------------------------------------------
// analog_standin.sv : behavioural ramp, mux and comparator for rms_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module analog_standin #(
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

    // Levels are in fine steps U, and the ramp rises by one U per clock on
    // the first segment. VIN keeps its last level while both gates are open.
    real det = 1000.0;
    real atest = 1000.0;
    real vin = 1000.0;
    real ramp_base = 0.0;
    real t_change = 0.0;
    bit  overridden = 1'b0;
    bit  forced_level = 1'b0;
    logic raw = 1'b0;

    // ------------------------------------------------------------------
    // Bench controls
    // ------------------------------------------------------------------
    task automatic set_det(input real level);
        det = level;
    endtask

    task automatic set_atest(input real level);
        atest = level;
    endtask

    task automatic hold_cmp(input bit level);
        overridden = 1'b1;
        forced_level = level;
    endtask

    task automatic release_cmp();
        overridden = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------
    function automatic int slope(input logic [3:0] thermometer);
        return 1 + thermometer[0] + 2 * thermometer[1] + 4 * thermometer[2]
                 + 8 * thermometer[3];
    endfunction

    function automatic bit held();
        return pd_n !== 1'b1 || rrst !== 1'b0;
    endfunction

    function automatic real ramp_now();
        if (held())
            return 0.0;
        return ramp_base + slope(seg) * ($realtime - t_change) / PERIOD;
    endfunction

    // The slope in force up to a change of seg or rrst is folded in first
    logic       was_held = 1'b1;
    logic [3:0] was_seg = 4'b0000;

    always @(pd_n or rrst or seg) begin
        if (was_held || held())
            ramp_base = 0.0;
        else
            ramp_base = ramp_base + slope(was_seg) * ($realtime - t_change) / PERIOD;
        t_change = $realtime;
        was_held = held();
        was_seg = seg;
    end

    // ------------------------------------------------------------------
    // Mux and comparator
    // ------------------------------------------------------------------
    always #(STEP) begin
        if (sdet === 1'b1)
            vin = det;
        else if (spad === 1'b1)
            vin = atest;
        if (overridden)
            raw = forced_level;
        else
            raw = pd_n === 1'b1 && ramp_now() > vin;
    end

    initial cmp = 1'b0;
    always @(raw) cmp <= #(CMP_DELAY) raw;

endmodule
