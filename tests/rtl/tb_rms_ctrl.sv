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
    logic       cmp;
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
    // Analog blocks
    // ------------------------------------------------------------------
    analog_model #(.PERIOD(PERIOD), .CMP_DELAY(CMP_DELAY), .STEP(STEP)) analog (
        .pd_n (pd_n),
        .rrst (rrst),
        .seg  (seg),
        .sdet (sdet),
        .spad (spad),
        .cmp  (cmp)
    );

    // ------------------------------------------------------------------
    // Mux gate monitor
    // ------------------------------------------------------------------
    // Records the edge on which each gate last opened or closed, and fails
    // any edge on which one gate closes while the other opens.
    int   edge_index = 0;
    int   det_opened = -1;
    int   det_closed = -1;
    int   pad_opened = -1;
    int   pad_closed = -1;
    logic det_was = 1'b0;
    logic pad_was = 1'b0;

    always @(posedge clk) begin
        edge_index++;
        #(1.0);
        if (sdet !== det_was) begin
            if (sdet === 1'b1) det_closed = edge_index;
            else               det_opened = edge_index;
        end
        if (spad !== pad_was) begin
            if (spad === 1'b1) pad_closed = edge_index;
            else               pad_opened = edge_index;
        end
        check(!((det_closed == edge_index && pad_opened == edge_index)
                || (pad_closed == edge_index && det_opened == edge_index)),
              $sformatf("one gate closed as the other opened on edge %0d", edge_index));
        det_was = sdet;
        pad_was = spad;
    end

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
        analog.set_det(x);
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
    // Mode helpers
    // ------------------------------------------------------------------
    function automatic bit all_reset();
        return pd_n === 1'b0 && rrst === 1'b0 && seg === 4'b0000 && sdet === 1'b0
               && spad === 1'b0 && code === 7'd0 && valid === 1'b0;
    endfunction

    // Clocks from the rise of TM to the first VALID
    task automatic edges_to_valid(output int edges);
        edges = 0;
        while (valid !== 1'b1 && edges < 400) begin
            @(posedge clk);
            edges++;
            #(0.5);
        end
    endtask

    // Moves FORCE or OBS 5 ns after the edge that starts count c, and
    // returns that edge's index
    task automatic move_at_count(input int c, input bit is_force, input bit level,
                                 output int moved);
        wait_count(c);
        #(5.0);
        if (is_force) force_in = level;
        else          obs = level;
        moved = edge_index;
    endtask

    // The two synchroniser flops and the gating flop put the first gate
    // change three edges after the input moved
    localparam int GATE_LATENCY = 3;

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    int codes[] = '{0, 1, 2, 31, 62, 63, 64, 65, 79, 80, 95, 96, 111, 112, 120, 125, 126, 127};
    real fractions[] = '{0.15, 0.5, 0.85};
    real phases[] = '{0.5, 15.0, 30.5};

    initial begin
        int result;
        int edges;
        int moved;
        real t_rise;
        real det_level;
        real pad_level;

        // Sleep state
        tm = 1'b0;
        obs = 1'b1;
        force_in = 1'b1;
        #(100.0);
        check(all_reset(), "outputs in sleep");
        obs = 1'b0;
        force_in = 1'b0;

        // First code at 189 clocks, three phases of tm
        foreach (phases[i]) begin
            analog.set_det(step_start(40) + 0.5);
            sleep_and_wake(phases[i]);
            t_rise = $realtime;
            edges_to_valid(edges);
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

        // Underflow and overflow, each after the other
        check_code(-3.0, 0, "comparator high in reset");
        check_code(540.0, 127, "trip in count 127");
        check_code(550.0, 127, "trip after count 127");
        check_code(1000.0, 127, "no trip");
        check_code(-3.0, 0, "underflow after no trip");
        check_code(1000.0, 127, "no trip after underflow");
        check_code(20.5, 20, "recovery after no trip");

        // A trip that lands in the two clocks after the ramp starts
        analog.hold_cmp(1'b0);
        convert(1000.0, result);
        wait_count(0);
        #(2.0);
        analog.hold_cmp(1'b1);
        wait_code_update();
        check(code == 0, $sformatf("trip at ramp start gave %0d", code));

        // Comparator high at the last reset clock, low later, high again
        analog.hold_cmp(1'b1);
        wait_count(0);
        #(PERIOD * 3);
        analog.hold_cmp(1'b0);
        #(PERIOD * 20);
        analog.hold_cmp(1'b1);
        wait_code_update();
        check(code == 0, $sformatf("underflow with a later edge gave %0d", code));

        // Only the first rising edge counts
        analog.hold_cmp(1'b0);
        wait_count(0);
        #(PERIOD * 10 + 5.0);
        analog.hold_cmp(1'b1);
        #(PERIOD * 3);
        analog.hold_cmp(1'b0);
        #(PERIOD * 30);
        analog.hold_cmp(1'b1);
        wait_code_update();
        check(code == 10, $sformatf("first of two edges gave %0d, expected 10", code));
        analog.release_cmp();

        // Mux gating, settled
        for (int pattern = 0; pattern < 4; pattern++) begin
            obs = pattern[0];
            force_in = pattern[1];
            repeat (GATE_LATENCY + 2) @(posedge clk);
            #(1.0);
            check(sdet === !force_in && spad === (obs | force_in),
                  $sformatf("awake, obs %b force %b: sdet %b spad %b", obs, force_in,
                            sdet, spad));
        end
        obs = 1'b0;
        force_in = 1'b0;

        // FORCE raised and lowered in the middle of a conversion
        det_level = step_start(40) + 0.5;
        pad_level = step_start(100) + 4.0;
        analog.set_atest(pad_level);
        check_code(det_level, 40, "DET on VIN before FORCE");
        move_at_count(20, 1'b1, 1'b1, moved);
        wait_code_update();
        check(det_opened == moved + GATE_LATENCY && pad_closed == moved + GATE_LATENCY + 1,
              $sformatf("FORCE rose after edge %0d: DET opened on %0d, ATEST closed on %0d",
                        moved, det_opened, pad_closed));
        check(code == 100 && valid === 1'b1,
              $sformatf("FORCE raised in count 20 gave %0d, expected 100", code));
        convert(det_level, result);
        check(result == 100, $sformatf("ATEST forced gave %0d, expected 100", result));
        move_at_count(20, 1'b1, 1'b0, moved);
        wait_code_update();
        check(pad_opened == moved + GATE_LATENCY && det_closed == moved + GATE_LATENCY + 1,
              $sformatf("FORCE fell after edge %0d: ATEST opened on %0d, DET closed on %0d",
                        moved, pad_opened, det_closed));
        check(code == 40, $sformatf("FORCE lowered in count 20 gave %0d, expected 40", code));
        check_code(det_level, 40, "DET on VIN after FORCE");

        // OBS raised and lowered in the middle of a conversion
        det_opened = -1;
        move_at_count(20, 1'b0, 1'b1, moved);
        wait_code_update();
        check(pad_closed == moved + GATE_LATENCY && det_opened == -1 && sdet === 1'b1,
              $sformatf("OBS rose after edge %0d: ATEST closed on %0d, DET opened on %0d",
                        moved, pad_closed, det_opened));
        check(code == 40, $sformatf("OBS raised in count 20 gave %0d, expected 40", code));
        move_at_count(20, 1'b0, 1'b0, moved);
        wait_code_update();
        check(pad_opened == moved + GATE_LATENCY && det_opened == -1 && sdet === 1'b1,
              $sformatf("OBS fell after edge %0d: ATEST opened on %0d, DET opened on %0d",
                        moved, pad_opened, det_opened));
        check(code == 40, $sformatf("OBS lowered in count 20 gave %0d, expected 40", code));
        monitor_on = 1'b0;

        // TM falls in the middle of a conversion with both gates closed
        obs = 1'b1;
        force_in = 1'b0;
        analog.set_det(300.0);
        wait_count(90);
        #(5.0);
        check(sdet === 1'b1 && spad === 1'b1 && pd_n === 1'b1 && seg !== 4'b0000,
              "both gates closed and the ramp running before TM falls");
        tm = 1'b0;
        #(0.1);
        check(all_reset(), "outputs right after tm falls");
        for (int pattern = 0; pattern < 4; pattern++) begin
            obs = pattern[0];
            force_in = pattern[1];
            repeat (GATE_LATENCY + 2) @(posedge clk);
            check(all_reset(),
                  $sformatf("asleep, obs %b force %b: sdet %b spad %b", obs, force_in,
                            sdet, spad));
        end
        obs = 1'b0;
        force_in = 1'b0;

        // Wake again after the reset, observing, so both gates close together
        analog.set_det(step_start(100) + 4.0);
        obs = 1'b1;
        #(7.0);
        tm = 1'b1;
        edges_to_valid(edges);
        check(edges == FIRST_VALID && code == 100,
              $sformatf("after reset: first valid on edge %0d, code %0d", edges, code));
        check(sdet === 1'b1 && spad === 1'b1 && det_closed == pad_closed,
              $sformatf("woken observing: sdet %b spad %b, closed on edges %0d and %0d",
                        sdet, spad, det_closed, pad_closed));
        obs = 1'b0;

        // TM falls with ATEST forced, and rises again 2 ns later
        force_in = 1'b1;
        analog.set_atest(step_start(70) + 1.0);
        repeat (GATE_LATENCY + 2) @(posedge clk);
        wait_count(50);
        #(10.0);
        check(sdet === 1'b0 && spad === 1'b1, "ATEST forced before the short TM pulse");
        tm = 1'b0;
        #(1.0);
        check(all_reset(), "outputs during a 2 ns low pulse of tm");
        #(1.0);
        tm = 1'b1;
        edges_to_valid(edges);
        check(edges == FIRST_VALID && code == 70,
              $sformatf("TM raised 2 ns after it fell: first valid on edge %0d, code %0d",
                        edges, code));

        // TM low across a clock edge, rising 1 ns after it
        analog.set_det(step_start(33) + 0.5);
        force_in = 1'b0;
        wait_count(100);
        #(PERIOD - 1.0);
        tm = 1'b0;
        #(0.5);
        check(all_reset(), "outputs with tm low across an edge");
        #(1.5);
        tm = 1'b1;
        edges_to_valid(edges);
        check(edges == FIRST_VALID && code == 33,
              $sformatf("TM low across an edge: first valid on edge %0d, code %0d", edges,
                        code));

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
