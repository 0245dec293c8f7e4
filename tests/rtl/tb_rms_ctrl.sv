// ---------------------------------------------------------------------------
// tb_rms_ctrl.sv : self-checking testbench for rms_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_rms_ctrl;

    localparam real PERIOD      = 31.25;
    localparam real CMP_DELAY   = 3.0;
    localparam real STEP        = 0.1;
    localparam int  FIRST_VALID = 189;
    localparam int  CONVERSION  = 138;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       obs = 1'b0;
    logic       force_in = 1'b0;
    logic       cmp = 1'b0;
    logic       pd_n;
    logic       rrst;
    logic [3:0] seg;
    logic       sdet;
    logic       spad;
    logic [6:0] code;
    logic       valid;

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

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Code law
    // ------------------------------------------------------------------
    function automatic real step_start(input int c);
        if (c < 64)       return c;
        else if (c < 80)  return 64 + 2 * (c - 64);
        else if (c < 96)  return 96 + 4 * (c - 80);
        else if (c < 112) return 160 + 8 * (c - 96);
        else              return 288 + 16 * (c - 112);
    endfunction

    function automatic real step_size(input int c);
        if (c < 64)       return 1;
        else if (c < 80)  return 2;
        else if (c < 96)  return 4;
        else if (c < 112) return 8;
        else              return 16;
    endfunction

    function automatic logic [3:0] expected_seg(input int c);
        int s;
        if (c >= 128)
            s = 4;
        else
            s = c[6] ? c[5:4] + 1 : 0;
        return 4'((1 << s) - 1);
    endfunction

    // ------------------------------------------------------------------
    // Behavioural ramp and comparator
    // ------------------------------------------------------------------
    // The ramp is held at 0 while rrst is high and rises by the slope of
    // seg per clock otherwise. x_in is the comparator input in fine steps.
    real x_in = 1000.0;
    real x_base = 0.0;
    real t_edge = 0.0;
    bit  cmp_override = 1'b0;
    bit  cmp_forced = 1'b0;
    logic cmp_raw = 1'b0;

    function automatic int slope(input logic [3:0] thermometer);
        return 1 + thermometer[0] + 2 * thermometer[1] + 4 * thermometer[2]
                 + 8 * thermometer[3];
    endfunction

    always @(posedge clk) begin
        if (rrst !== 1'b0)
            x_base = 0.0;
        else
            x_base = x_base + slope(seg) * ($realtime - t_edge) / PERIOD;
        t_edge = $realtime;
    end

    function automatic real ramp_now();
        if (rrst !== 1'b0)
            return 0.0;
        return x_base + slope(seg) * ($realtime - t_edge) / PERIOD;
    endfunction

    always #(STEP) cmp_raw = cmp_override ? cmp_forced : (ramp_now() > x_in);
    always @(cmp_raw) cmp <= #(CMP_DELAY) cmp_raw;

    // ------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------
    task automatic sleep_and_wake(input real phase);
        tm = 1'b0;
        repeat (3) @(posedge clk);
        #(phase);
        tm = 1'b1;
    endtask

    // The code register loads on the clock after rrst rises.
    task automatic wait_code_update();
        @(posedge rrst);
        @(posedge clk);
        #(1.0);
    endtask

    // Returns just after the edge that starts count c of the next window.
    task automatic wait_count(input int c);
        @(negedge rrst);
        repeat (c) @(posedge clk);
    endtask

    // Sets the input right after a code update, so that the whole next
    // conversion sees it, then returns the code of that conversion.
    task automatic convert(input real x, output int result);
        x_in = x;
        wait_code_update();
        result = code;
    endtask

    task automatic check_code(input real x, input int expected, input string what);
        int result;
        convert(x, result);
        check(result == expected && valid === 1'b1,
              $sformatf("%s: x %0.2f gave code %0d, expected %0d", what, x, result,
                        expected));
    endtask

    // ------------------------------------------------------------------
    // Segment monitor
    // ------------------------------------------------------------------
    // Counts the clocks of each window from the fall of rrst and checks seg,
    // the window length and the reset length on every clock.
    int  window_count = -1;
    int  reset_count = 0;
    bit  monitor_on = 1'b0;
    bit  window_seen = 1'b0;

    always @(posedge clk) begin
        #(1.0);
        if (monitor_on && pd_n === 1'b1) begin
            if (rrst === 1'b0) begin
                if (window_count < 0) begin
                    if (window_seen)
                        check(reset_count == 8,
                              $sformatf("reset lasted %0d clocks", reset_count));
                    window_seen = 1'b1;
                    window_count = 0;
                end else begin
                    window_count++;
                end
                check(seg === expected_seg(window_count),
                      $sformatf("seg %b in count %0d", seg, window_count));
                reset_count = 0;
            end else begin
                if (window_count >= 0)
                    check(window_count == 129,
                          $sformatf("window lasted %0d clocks", window_count + 1));
                window_count = -1;
                reset_count++;
                check(seg === 4'b0000, $sformatf("seg %b during reset", seg));
            end
        end else begin
            window_count = -1;
            reset_count = 0;
            window_seen = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    int codes[] = '{0, 1, 2, 31, 62, 63, 64, 65, 79, 80, 95, 96, 111, 112, 120, 125, 126, 127};
    real fractions[] = '{0.15, 0.5, 0.85};
    real phases[] = '{0.5, 15.0, 30.5};

    initial begin
        int result;
        int edges;
        real t_rise;

        // Sleep state
        tm = 1'b0;
        obs = 1'b1;
        force_in = 1'b1;
        #(100.0);
        check(pd_n === 1'b0 && rrst === 1'b0 && seg === 4'b0000 && sdet === 1'b0
              && spad === 1'b0 && code === 7'd0 && valid === 1'b0,
              "outputs in sleep");
        obs = 1'b0;
        force_in = 1'b0;

        // First code at 189 clocks, three phases of tm
        foreach (phases[i]) begin
            x_in = step_start(40) + 0.5;
            sleep_and_wake(phases[i]);
            t_rise = $realtime;
            edges = 0;
            while (valid !== 1'b1 && edges < 400) begin
                @(posedge clk);
                edges++;
                #(0.5);
            end
            check(edges == FIRST_VALID,
                  $sformatf("first valid on edge %0d after tm, phase %0.1f ns", edges,
                            phases[i]));
            check(($realtime - 0.5 - t_rise) > (FIRST_VALID - 1) * PERIOD &&
                  ($realtime - 0.5 - t_rise) <= FIRST_VALID * PERIOD,
                  $sformatf("first valid %0.2f ns after tm", $realtime - 0.5 - t_rise));
            check(code == 40, $sformatf("first code %0d, expected 40", code));
        end

        // Conversion period
        begin
            real t_first;
            wait_code_update();
            t_first = $realtime;
            wait_code_update();
            check(($realtime - t_first) == CONVERSION * PERIOD,
                  $sformatf("conversion period %0.2f ns", $realtime - t_first));
        end

        // Codes in every segment
        monitor_on = 1'b1;
        foreach (codes[i])
            foreach (fractions[j])
                check_code(step_start(codes[i]) + fractions[j] * step_size(codes[i]),
                           codes[i], "segment");

        // Underflow and overflow
        check_code(-3.0, 0, "comparator high in reset");
        check_code(540.0, 127, "trip in count 127");
        check_code(550.0, 127, "trip after count 127");
        check_code(1000.0, 127, "no trip");
        check_code(20.5, 20, "recovery after no trip");

        // A trip that lands in the two clocks after the ramp starts
        cmp_override = 1'b1;
        convert(1000.0, result);
        wait_count(0);
        #(2.0);
        cmp_forced = 1'b1;
        wait_code_update();
        check(code == 0, $sformatf("trip at ramp start gave %0d", code));

        // Comparator high at the last reset clock, low later, high again
        cmp_forced = 1'b1;
        wait_count(0);
        #(PERIOD * 3);
        cmp_forced = 1'b0;
        #(PERIOD * 20);
        cmp_forced = 1'b1;
        wait_code_update();
        check(code == 0, $sformatf("underflow with a later edge gave %0d", code));

        // Only the first rising edge counts
        cmp_forced = 1'b0;
        wait_count(0);
        #(PERIOD * 10 + 5.0);
        cmp_forced = 1'b1;
        #(PERIOD * 3);
        cmp_forced = 1'b0;
        #(PERIOD * 30);
        cmp_forced = 1'b1;
        wait_code_update();
        check(code == 10, $sformatf("first of two edges gave %0d, expected 10", code));
        cmp_override = 1'b0;
        monitor_on = 1'b0;

        // Mux gating
        for (int pattern = 0; pattern < 4; pattern++) begin
            obs = pattern[0];
            force_in = pattern[1];
            #(1.0);
            check(sdet === !force_in && spad === (obs | force_in),
                  $sformatf("awake, obs %b force %b: sdet %b spad %b", obs, force_in,
                            sdet, spad));
        end

        // Asynchronous reset in the middle of a conversion
        obs = 1'b1;
        force_in = 1'b0;
        x_in = 300.0;
        wait_count(90);
        #(5.0);
        tm = 1'b0;
        #(0.1);
        check(pd_n === 1'b0 && rrst === 1'b0 && seg === 4'b0000 && sdet === 1'b0
              && spad === 1'b0 && code === 7'd0 && valid === 1'b0,
              "outputs right after tm falls");
        for (int pattern = 0; pattern < 4; pattern++) begin
            obs = pattern[0];
            force_in = pattern[1];
            repeat (2) @(posedge clk);
            check(sdet === 1'b0 && spad === 1'b0 && pd_n === 1'b0,
                  $sformatf("asleep, obs %b force %b: sdet %b spad %b", obs, force_in,
                            sdet, spad));
        end
        obs = 1'b0;
        force_in = 1'b0;

        // Wake again after the reset
        x_in = step_start(100) + 4.0;
        #(7.0);
        tm = 1'b1;
        edges = 0;
        while (valid !== 1'b1 && edges < 400) begin
            @(posedge clk);
            edges++;
            #(0.5);
        end
        check(edges == FIRST_VALID && code == 100,
              $sformatf("after reset: first valid on edge %0d, code %0d", edges, code));

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "rms_ctrl testbench failed");
        $finish(0);
    end

    // Bounds the run if a wait never returns
    initial begin
        #(2_000_000.0);
        $display("FAIL: testbench timed out");
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "rms_ctrl testbench timed out");
    end

endmodule
