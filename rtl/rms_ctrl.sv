// ---------------------------------------------------------------------------
// rms_ctrl.sv : single-slope conversion control and counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rms_ctrl (
    input  logic       clk,
    input  logic       tm,
    input  logic       obs,
    input  logic       force_in,
    input  logic       cmp,
    output logic       pd_n,
    output logic       rrst,
    output logic [3:0] seg,
    output logic       sdet,
    output logic       spad,
    output logic [6:0] code,
    output logic       valid
);

    // ------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------
    localparam logic [7:0] WAKE_START  = 8'd200;   // 48 wake clocks
    localparam logic [7:0] WAKE_RESET  = 8'd255;   // last of 8 reset clocks
    localparam logic [7:0] COUNT_LAST  = 8'd129;   // 130 counting clocks
    localparam logic [7:0] RESET_START = 8'd130;
    localparam logic [7:0] RESET_LAST  = 8'd137;   // last of 8 reset clocks
    localparam int         CMP_LATENCY = 2;

    logic       tm_meta;
    logic       cmp_meta;
    logic       cmp_sync;
    logic       obs_meta;
    logic       obs_sync;
    logic       force_meta;
    logic       force_sync;
    logic       want_det;
    logic       want_pad;
    logic [7:0] count;
    logic [7:0] count_next;
    logic       tripped;
    logic [6:0] result;

    // ------------------------------------------------------------------
    // TM synchroniser
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            tm_meta <= 1'b0;
            pd_n    <= 1'b0;
        end else begin
            tm_meta <= 1'b1;
            pd_n    <= tm_meta;
        end
    end

    // ------------------------------------------------------------------
    // CMP synchroniser
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // ------------------------------------------------------------------
    // Sequence counter
    // ------------------------------------------------------------------
    // Counting edges from the first rising clock that sees tm high as edge 1,
    // pd_n rises on edge 2, the wake runs as counts 200 to 247 and the first
    // reset as 248 to 255, so rrst falls and the ramp starts on edge 58. Later
    // resets run as counts 130 to 137, which the wake never visits. Ramp
    // interval c is the clock in which count = c, and rrst and seg are loaded
    // from count_next so that they change on the same edge as count.
    always_comb begin
        if (!pd_n)
            count_next = count;
        else if (count == RESET_LAST)
            count_next = 8'd0;
        else
            count_next = count + 8'd1;
    end

    always_ff @(posedge clk or negedge tm) begin
        if (!tm)
            count <= WAKE_START;
        else
            count <= count_next;
    end

    // ------------------------------------------------------------------
    // Ramp reset and slope
    // ------------------------------------------------------------------
    function automatic logic [3:0] slope_thermometer(input logic [7:0] value);
        if (value > COUNT_LAST)
            return 4'b0000;
        else if (value[7])
            return 4'b1111;
        else if (!value[6])
            return 4'b0000;
        else
            case (value[5:4])
                2'd0:    return 4'b0001;
                2'd1:    return 4'b0011;
                2'd2:    return 4'b0111;
                default: return 4'b1111;
            endcase
    endfunction

    // rrst is low in sleep, so the reset switch is open with the others. It
    // rises on the first clock after TM, one clock ahead of pd_n.
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            rrst <= 1'b0;
            seg  <= 4'b0000;
        end else begin
            rrst <= count_next > COUNT_LAST;
            seg  <= slope_thermometer(count_next);
        end
    end

    // ------------------------------------------------------------------
    // Trip capture
    // ------------------------------------------------------------------
    // cmp_sync in count n shows cmp as it was on the edge that began count
    // n - 1, so a crossing in ramp interval c is first seen in count c + 2
    // and stored as c. A comparator already high in the last reset clock is
    // an underflow and reads 0. After that, the first high sample is a rising
    // edge, so no separate edge detector is kept. A trip seen in count 0 or 1
    // happened before the ramp left V_R0 and also reads 0.
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            tripped <= 1'b0;
            result  <= 7'd0;
        end else if (count == RESET_LAST || count == WAKE_RESET) begin
            tripped <= cmp_sync;
            result  <= 7'd0;
        end else if (count <= COUNT_LAST && !tripped && cmp_sync) begin
            tripped <= 1'b1;
            result  <= (count < CMP_LATENCY) ? 7'd0 : 7'(count - CMP_LATENCY);
        end else if (count == COUNT_LAST && !tripped) begin
            result  <= 7'd127;
        end
    end

    // ------------------------------------------------------------------
    // Code register
    // ------------------------------------------------------------------
    // Loaded at the end of the first reset clock, one clock after the window
    // closes, because result is final only at the end of count 129. The first
    // load is on edge 189 and later ones follow every 138 clocks.
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            code  <= 7'd0;
            valid <= 1'b0;
        end else if (count == RESET_START) begin
            code  <= result;
            valid <= 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // OBS and FORCE synchronisers
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            obs_meta   <= 1'b0;
            obs_sync   <= 1'b0;
            force_meta <= 1'b0;
            force_sync <= 1'b0;
        end else begin
            obs_meta   <= obs;
            obs_sync   <= obs_meta;
            force_meta <= force_in;
            force_sync <= force_meta;
        end
    end

    // ------------------------------------------------------------------
    // Mux gating
    // ------------------------------------------------------------------
    // A gate opens on the first clock that no longer asks for it, but closes
    // only once the other gate is not on its way open, so when FORCE moves
    // the gate that opens goes one clock ahead of the gate that closes and
    // DET never meets a driven ATEST. TM low opens both at once.
    assign want_det = pd_n & ~force_sync;
    assign want_pad = pd_n & (obs_sync | force_sync);

    always_ff @(posedge clk or negedge tm) begin
        if (!tm) begin
            sdet <= 1'b0;
            spad <= 1'b0;
        end else begin
            sdet <= want_det & (sdet | ~(spad & ~want_pad));
            spad <= want_pad & (spad | ~(sdet & ~want_det));
        end
    end

endmodule
