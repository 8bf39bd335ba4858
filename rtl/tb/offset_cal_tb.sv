module offset_cal_tb;

    localparam int SETTLE    = 16;
    localparam int WORDS     = 32;
    localparam int TIMEOUT   = 1024;
    localparam int MAX_CYCLE = 64 * (SETTLE + TIMEOUT + 8);
    localparam real NOISE    = 0.3;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    logic [15:0] word = '0;
    logic [3:0]  word_errors = '0;
    logic        word_valid = 1'b0;
    logic        busy, done, fail, timed_out;
    logic [3:0]  failed;
    logic [5:0]  code, trim_de, trim_do, zero_ee, zero_eo;

    offset_cal #(.SETTLE(SETTLE), .WORDS(WORDS), .TIMEOUT(TIMEOUT)) dut (.*);

    always #500 clk = ~clk;

    // behavioural slicers with the CTLE inputs shorted: a decision is the sign of offset plus noise
    // less the threshold, all in threshold steps (code 32 is zero)
    real         offset [4];
    logic        words_on = 1'b1;
    logic [31:0] state = 32'h2545_f491;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return real'(state) / 4294967296.0;
    endfunction

    function automatic logic decide(input int slicer);
        real noise;
        noise = (uniform() + uniform() + uniform() + uniform() - 2.0) * NOISE * 1.732;
        return offset[slicer] + noise > real'(code) - 32.0;
    endfunction

    always @(posedge clk) begin
        logic [15:0] w;
        logic [3:0]  e;
        for (int i = 0; i < 8; i++) begin
            w[2*i]   = decide(0);
            w[2*i+1] = decide(1);
        end
        e[0] = decide(2);
        e[2] = decide(2);
        e[1] = decide(3);
        e[3] = decide(3);
        word        <= w;
        word_errors <= e;
        word_valid  <= words_on;
    end

    int passed = 0;
    int failed_checks = 0;

    task automatic check(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed_checks++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // runs one calibration; a run that never reports is a hang
    task automatic calibrate(output logic finished, output int cycles);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles   = 0;
        finished = 1'b0;
        while (!finished && cycles < MAX_CYCLE) begin
            @(posedge clk);
            cycles++;
            finished = done;
        end
        @(negedge clk);
    endtask

    function automatic logic near(input logic [5:0] trim, input real v);
        real expected;
        expected = 32.0 + v;
        return real'(trim) > expected - 1.5 && real'(trim) < expected + 1.5;
    endfunction

    initial begin
        logic finished;
        int   cycles;

        repeat (3) @(negedge clk);
        rst = 1'b0;

        // offsets inside the trim
        offset = '{5.3, -7.6, 12.2, -3.4};
        calibrate(finished, cycles);
        check("cal_in_range_finishes", finished && !fail, $sformatf("cycles %0d fail %0d failed %b", cycles, fail, failed));
        check("cal_in_range_trim_de", near(trim_de, offset[0]), $sformatf("trim %0d for %.1f", trim_de, offset[0]));
        check("cal_in_range_trim_do", near(trim_do, offset[1]), $sformatf("trim %0d for %.1f", trim_do, offset[1]));
        check("cal_in_range_zero_ee", near(zero_ee, offset[2]), $sformatf("zero %0d for %.1f", zero_ee, offset[2]));
        check("cal_in_range_zero_eo", near(zero_eo, offset[3]), $sformatf("zero %0d for %.1f", zero_eo, offset[3]));

        // one slicer's offset beyond the trim, either way: cal_fail, not a hang
        offset = '{3.0, 40.0, -2.0, 0.5};
        calibrate(finished, cycles);
        check("cal_beyond_high_fails", finished && fail && failed == 4'b0010 && !timed_out,
              $sformatf("cycles %0d failed %b", cycles, failed));

        offset = '{3.0, 1.0, -40.0, 0.5};
        calibrate(finished, cycles);
        check("cal_beyond_low_fails", finished && fail && failed == 4'b0100 && !timed_out,
              $sformatf("cycles %0d failed %b", cycles, failed));

        // toggle points on the last and the first step: a trim at its end
        offset = '{30.8, -31.5, 0.0, 0.0};
        calibrate(finished, cycles);
        check("cal_trim_at_end_fails", finished && fail && failed == 4'b0011,
              $sformatf("cycles %0d failed %b trims %0d %0d", cycles, failed, trim_de, trim_do));

        // no words from the slicers: a time-out, not a hang
        offset   = '{0.0, 0.0, 0.0, 0.0};
        words_on = 1'b0;
        calibrate(finished, cycles);
        check("cal_no_words_times_out", finished && fail && timed_out, $sformatf("cycles %0d", cycles));
        words_on = 1'b1;

        // and a clean run afterwards
        offset = '{-1.2, 2.7, 20.4, -18.9};
        calibrate(finished, cycles);
        check("cal_after_failure", finished && !fail && near(trim_de, offset[0]) && near(trim_do, offset[1]) &&
              near(zero_ee, offset[2]) && near(zero_eo, offset[3]),
              $sformatf("trims %0d %0d %0d %0d", trim_de, trim_do, zero_ee, zero_eo));

        $display("summary offset_cal: %0d passed, %0d failed", passed, failed_checks);
        if (failed_checks != 0) $fatal(1, "offset_cal bench failed");
        $finish;
    end

endmodule
