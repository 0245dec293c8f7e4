// ---------------------------------------------------------------------------
// rms_analog.sv : real-number model of the analog channel
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rms_analog (
    input  logic       pd_n,
    input  logic       rrst,
    input  logic [3:0] seg,
    input  logic       sdet,
    input  logic       spad,
    output logic       cmp,
    input  real        rf_peak,
    input  real        atest_in,
    output real        det,
    output real        vin,
    output real        ramp,        // RAMP as it stood at the last event
    output real        atest_out,
    output real        idd
);

    // ------------------------------------------------------------------
    // Parameters, read from the file named by +rms_params
    // ------------------------------------------------------------------
    localparam int PARAMETER_COUNT = 33;
    localparam int MODES = 3;

    real det_vp, det_k, det_c, det_q;
    real vr0, ramp_u, ramp_clock, ramp_release, ramp_tau;
    real ramp_ratio [1:4];
    real ramp_lag_level [0:MODES-1];
    real ramp_lag [0:MODES-1];
    real cmp_mode [0:MODES-1];
    real cmp_offset [0:MODES-1];
    real cmp_delay_slow [0:MODES-1];
    real cmp_delay_fast [0:MODES-1];
    real idd_sleep, idd_test;

    bit loaded = 1'b0;

    // index of each name in the file's set, which must hold every name once
    function automatic int set_parameter(input string name, input real value);
        if (name == "det_vp")                begin det_vp = value; return 0; end
        else if (name == "det_k")            begin det_k = value; return 1; end
        else if (name == "det_c")            begin det_c = value; return 2; end
        else if (name == "det_q")            begin det_q = value; return 3; end
        else if (name == "vr0")              begin vr0 = value; return 4; end
        else if (name == "ramp_u")           begin ramp_u = value; return 5; end
        else if (name == "ramp_clock")       begin ramp_clock = value; return 6; end
        else if (name == "ramp_release")     begin ramp_release = value; return 7; end
        else if (name == "ramp_tau")         begin ramp_tau = value; return 8; end
        else if (name == "ramp_ratio1")      begin ramp_ratio[1] = value; return 9; end
        else if (name == "ramp_ratio2")      begin ramp_ratio[2] = value; return 10; end
        else if (name == "ramp_ratio3")      begin ramp_ratio[3] = value; return 11; end
        else if (name == "ramp_ratio4")      begin ramp_ratio[4] = value; return 12; end
        else if (name == "ramp_lag_level0")  begin ramp_lag_level[0] = value; return 13; end
        else if (name == "ramp_lag_level1")  begin ramp_lag_level[1] = value; return 14; end
        else if (name == "ramp_lag_level2")  begin ramp_lag_level[2] = value; return 15; end
        else if (name == "ramp_lag0")        begin ramp_lag[0] = value; return 16; end
        else if (name == "ramp_lag1")        begin ramp_lag[1] = value; return 17; end
        else if (name == "ramp_lag2")        begin ramp_lag[2] = value; return 18; end
        else if (name == "cmp_mode0")        begin cmp_mode[0] = value; return 19; end
        else if (name == "cmp_mode1")        begin cmp_mode[1] = value; return 20; end
        else if (name == "cmp_mode2")        begin cmp_mode[2] = value; return 21; end
        else if (name == "cmp_offset0")      begin cmp_offset[0] = value; return 22; end
        else if (name == "cmp_offset1")      begin cmp_offset[1] = value; return 23; end
        else if (name == "cmp_offset2")      begin cmp_offset[2] = value; return 24; end
        else if (name == "cmp_delay_slow0")  begin cmp_delay_slow[0] = value; return 25; end
        else if (name == "cmp_delay_slow1")  begin cmp_delay_slow[1] = value; return 26; end
        else if (name == "cmp_delay_slow2")  begin cmp_delay_slow[2] = value; return 27; end
        else if (name == "cmp_delay_fast0")  begin cmp_delay_fast[0] = value; return 28; end
        else if (name == "cmp_delay_fast1")  begin cmp_delay_fast[1] = value; return 29; end
        else if (name == "cmp_delay_fast2")  begin cmp_delay_fast[2] = value; return 30; end
        else if (name == "idd_sleep")        begin idd_sleep = value; return 31; end
        else if (name == "idd_test")         begin idd_test = value; return 32; end
        return -1;
    endfunction

    initial begin : load
        string path, line, name;
        real value;
        int handle, fields, index;
        bit seen [0:PARAMETER_COUNT-1];

        cmp = 1'b0;
        det = 0.0;
        vin = 0.0;
        ramp = 0.0;
        atest_out = 0.0;
        idd = 0.0;

        if (!$value$plusargs("rms_params=%s", path))
            $fatal(1, "rms_analog: no +rms_params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "rms_analog: cannot open %s", path);

        for (int k = 0; k < PARAMETER_COUNT; k++)
            seen[k] = 1'b0;
        while ($fgets(line, handle)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "rms_analog: unreadable line '%s' in %s", line, path);
            index = set_parameter(name, value);
            if (index < 0)
                $fatal(1, "rms_analog: unknown parameter '%s' in %s", name, path);
            if (seen[index])
                $fatal(1, "rms_analog: parameter '%s' given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (!seen[k])
                $fatal(1, "rms_analog: %s lacks parameter %0d of the set", path, k);
        if (ramp_u <= 0.0 || ramp_clock <= 0.0 || ramp_tau <= 0.0 || det_k <= 0.0)
            $fatal(1, "rms_analog: ramp_u, ramp_clock, ramp_tau and det_k must be positive");
        loaded = 1'b1;
        update();
    end

    // ------------------------------------------------------------------
    // Detector and test mux
    // ------------------------------------------------------------------
    // DET = V_P + k (sqrt(A^2 + c^2) - c) (1 - q A^2), zero while powered down
    function automatic real det_of(input real amplitude);
        real knee;
        knee = $sqrt(amplitude * amplitude + det_c * det_c) - det_c;
        return det_vp + det_k * knee * (1.0 - det_q * amplitude * amplitude);
    endfunction

    // ------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------
    // Offset and delays are piecewise linear over the common mode, and so is
    // the ramp's lag, all held flat outside the measured levels. The lag is
    // the charge that the comparator's input takes as RAMP nears VIN, as
    // volts of the ramp, so it adds to the trip level.
    typedef enum {OFFSET, DELAY_SLOW, DELAY_FAST, LAG} figure_t;

    function automatic real figure_at(input figure_t figure, input int k);
        case (figure)
            OFFSET:     return cmp_offset[k];
            DELAY_SLOW: return cmp_delay_slow[k];
            DELAY_FAST: return cmp_delay_fast[k];
            default:    return ramp_lag[k];
        endcase
    endfunction

    function automatic real level_at(input figure_t figure, input int k);
        return figure == LAG ? ramp_lag_level[k] : cmp_mode[k];
    endfunction

    function automatic real over_level(input real level, input figure_t figure);
        real share;
        if (level <= level_at(figure, 0))
            return figure_at(figure, 0);
        for (int k = 1; k < MODES; k++)
            if (level <= level_at(figure, k)) begin
                share = (level - level_at(figure, k-1)) / (level_at(figure, k) - level_at(figure, k-1));
                return figure_at(figure, k-1) + share * (figure_at(figure, k) - figure_at(figure, k-1));
            end
        return figure_at(figure, MODES-1);
    endfunction

    // the delay moves from the first-segment slope to the last in log2 of the slope
    function automatic real delay_of(input real level, input real gain);
        real slow, fast, share;
        slow = over_level(level, DELAY_SLOW);
        fast = over_level(level, DELAY_FAST);
        share = $ln(gain) / $ln(gain_of(4'b1111));
        if (share < 0.0)
            share = 0.0;
        if (share > 1.0)
            share = 1.0;
        return slow + share * (fast - slow);
    endfunction

    // ------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------
    // Slope in units of the first segment's. Each SEG line switches its own
    // group, whose weight follows from the measured segment ratios.
    function automatic real gain_of(input logic [3:0] lines);
        real reach, weight, gain;
        reach = 1.0;
        gain = 1.0;
        for (int k = 0; k < 4; k++) begin
            weight = reach * (ramp_ratio[k+1] - 1.0);
            reach = reach * ramp_ratio[k+1];
            if (lines[k])
                gain = gain + weight;
        end
        return gain;
    endfunction

    typedef enum {ASLEEP, RESET, COUNTING} phase_t;

    phase_t phase = ASLEEP;
    real    ramp_from = 0.0;
    realtime since = 0.0;
    real    slope = 0.0;
    real    gain = 1.0;

    function automatic real ramp_at(input realtime at);
        case (phase)
            ASLEEP:  return 0.0;
            RESET:   return vr0 + (ramp_from - vr0) * $exp(-(at - since) / ramp_tau);
            default: return ramp_from + slope * (at - since);
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Decision and its planned change
    // ------------------------------------------------------------------
    // Every input change plans the next crossing of RAMP and the trip level
    // afresh. A plan carries the generation that made it, and a plan from
    // an older generation is dropped when it falls due.
    logic   decision = 1'b0;
    logic   planned = 1'b0;
    int     generation = 0;
    int     due = 0;

    task automatic update();
        real now, trip, wait_ns;
        phase_t next;

        if (!loaded)
            return;
        now = $realtime;

        // test mux: FORCE drives VIN from ATEST, OBS puts DET on ATEST
        det = pd_n ? det_of(rf_peak) : 0.0;
        if (sdet)
            vin = det;
        else if (spad)
            vin = atest_in;
        atest_out = spad ? vin : 0.0;
        idd = pd_n ? idd_test : idd_sleep;

        // ramp phase, with the release step as the reset switch opens
        ramp_from = ramp_at(now);
        if (!pd_n)
            next = ASLEEP;
        else if (rrst)
            next = RESET;
        else
            next = COUNTING;
        if (phase == RESET && next == COUNTING)
            ramp_from = ramp_from + ramp_release;
        if (next == ASLEEP)
            ramp_from = 0.0;
        phase = next;
        since = now;
        gain = gain_of(seg);
        slope = ramp_u / ramp_clock * gain;
        ramp = ramp_from;

        // trip level and the decision now
        trip = vin + over_level(vin, OFFSET) + over_level(vin, LAG);
        generation++;
        set_decision(phase != ASLEEP && ramp_from >= trip);

        // next crossing within this phase, if any
        wait_ns = -1.0;
        if (phase == COUNTING && !decision && slope > 0.0)
            wait_ns = (trip - ramp_from) / slope;
        else if (phase == RESET && decision && trip > vr0)
            wait_ns = ramp_tau * $ln((ramp_from - vr0) / (trip - vr0));
        else if (phase == RESET && !decision && vr0 > trip)
            wait_ns = ramp_tau * $ln((vr0 - ramp_from) / (vr0 - trip));
        if (wait_ns >= 0.0) begin
            planned = !decision;
            due <= #(wait_ns) generation;
        end
    endtask

    // CMP follows the decision after the comparator's delay. Only the latest
    // change may land: VIN can settle one event after PD_N in the same time
    // step, and the short glitch between them would otherwise land after its
    // own undoing whenever the two delays differ.
    int     flips = 0;
    int     flip_due = 0;

    task automatic set_decision(input logic value);
        if (value !== decision) begin
            decision = value;
            flips++;
            flip_due <= #(delay_of(vin, gain)) flips;
        end
    endtask

    always @(flip_due)
        if (flip_due == flips)
            cmp = decision;

    always @(due)
        if (due == generation) begin
            ramp = ramp_at($realtime);
            set_decision(planned);
        end

    always @(pd_n, rrst, seg, sdet, spad, rf_peak, atest_in)
        update();

endmodule
