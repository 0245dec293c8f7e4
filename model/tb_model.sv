// ---------------------------------------------------------------------------
// tb_model.sv : conversions of the model from a stimulus file
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model;

    localparam real PERIOD = 31.25;
    localparam real TM_AT  = 50.0;
    // count at which the code register takes the finished conversion
    localparam logic [7:0] CODE_LOAD = 8'd130;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       obs = 1'b0;
    logic       force_in = 1'b0;
    real        rf_peak = 0.0;
    real        atest_in = 0.0;
    real        atest_out;
    real        idd;
    logic [6:0] code;
    logic       valid;

    rms_monitor_model dut (
        .clk       (clk),
        .tm        (tm),
        .obs       (obs),
        .force_in  (force_in),
        .rf_peak   (rf_peak),
        .atest_in  (atest_in),
        .atest_out (atest_out),
        .idd       (idd),
        .code      (code),
        .valid     (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Stimulus: one line a conversion, "rf_peak force obs atest"
    // ------------------------------------------------------------------
    string path, line;
    int    handle, fields, index, force_level, obs_level;
    real   peak, level, sleep_idd;

    task automatic read_line(output bit got);
        got = 1'b0;
        while (!got && $fgets(line, handle)) begin
            fields = $sscanf(line, "%f %d %d %f", peak, force_level, obs_level, level);
            if (fields == 4)
                got = 1'b1;
            else if (fields > 0)
                $fatal(1, "tb_model: unreadable stimulus line '%s'", line);
        end
    endtask

    task automatic apply();
        rf_peak  = peak;
        force_in = force_level[0];
        obs      = obs_level[0];
        atest_in = level;
    endtask

    initial begin : conversions
        bit got;

        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "tb_model: no +stimulus=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "tb_model: cannot open %s", path);

        // sleep current before TM, then the first line ahead of TM
        #(TM_AT / 2);
        sleep_idd = idd;
        read_line(got);
        if (!got)
            $fatal(1, "tb_model: %s holds no stimulus", path);
        apply();
        #(TM_AT / 2) tm = 1'b1;

        // the code of each conversion is read as the register takes it,
        // and the next line is applied in the same reset
        index = 0;
        while (got) begin
            do @(posedge clk); while (dut.control.count !== CODE_LOAD);
            #1;
            $display("conversion %0d code %0d det %.9f vin %.9f atest %.9f idd %.6e valid %0d",
                     index, code, dut.det, dut.vin, atest_out, idd, valid);
            index++;
            read_line(got);
            if (got)
                apply();
        end
        $display("sleep idd %.6e", sleep_idd);
        $display("conversions %0d", index);
        $finish;
    end

endmodule
