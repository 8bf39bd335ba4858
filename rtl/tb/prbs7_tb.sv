module prbs7_tb;

    // first 32 bits after the all-ones seed, bit 0 first
    localparam logic [15:0] FIRST_WORD  = 16'h3040;
    localparam logic [15:0] SECOND_WORD = 16'h4f14;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        generate_en = 1'b0;
    logic [15:0] pattern;
    logic [15:0] word = '0;
    logic        word_valid = 1'b0;
    logic [15:0] sync_errors, split_errors, reference_errors, expected;
    int          split_even, split_odd;
    logic        count_clear = 1'b0;
    logic        count_sync = 1'b0;
    logic [31:0] error_count, bit_count;

    int passed = 0;
    int failed = 0;

    prbs7 dut (.*);

    always #500 clk = ~clk;

    task automatic check(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // a stream of 254 bits from the generator, two periods
    logic [253:0] stream;

    // feeds a window of the stream as words, from bit offset, with one bit flipped at flip (-1: none)
    task automatic feed(input int offset, input int words, input int flip, input logic sync_mode);
        count_sync = sync_mode;
        split_even = 0;
        split_odd  = 0;
        for (int k = 0; k < words; k++) begin
            logic [15:0] w;
            for (int i = 0; i < 16; i++) w[i] = stream[(offset + 16 * k + i) % 127];
            if (flip >= 16 * k && flip < 16 * (k + 1)) w[flip - 16 * k] = ~w[flip - 16 * k];
            @(negedge clk);
            word       = w;
            word_valid = 1'b1;
            count_clear = k == 4;
            #1;
            if (k > 5) begin
                split_even += $countones(split_errors & 16'h5555);
                split_odd  += $countones(split_errors & 16'haaaa);
            end
        end
        @(negedge clk);
        word_valid  = 1'b0;
        count_clear = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst = 1'b0;

        // generator
        generate_en = 1'b1;
        for (int k = 0; k < 16; k++) begin
            for (int i = 0; i < 16; i++) if (16 * k + i < 254) stream[16 * k + i] = pattern[i];
            if (k == 0) check("generator_first_word", pattern == FIRST_WORD, $sformatf("got %h", pattern));
            if (k == 1) check("generator_second_word", pattern == SECOND_WORD, $sformatf("got %h", pattern));
            @(negedge clk);
        end
        generate_en = 1'b0;
        begin
            int ones;
            logic repeats;
            ones    = 0;
            repeats = 1'b1;
            for (int i = 0; i < 127; i++) begin
                ones += int'(stream[i]);
                if (stream[i] != stream[i + 127]) repeats = 1'b0;
            end
            check("generator_period_127", repeats, "");
            check("generator_64_ones", ones == 64, $sformatf("ones %0d", ones));
        end

        // clean stream at several bit offsets: no errors once counting starts
        for (int offset = 0; offset < 16; offset += 5) begin
            feed(offset, 40, -1, 1'b0);
            check($sformatf("reference_clean_offset_%0d", offset), error_count == 0 && bit_count == 35 * 16,
                  $sformatf("errors %0d bits %0d", error_count, bit_count));
            feed(offset, 40, -1, 1'b1);
            check($sformatf("sync_clean_offset_%0d", offset), error_count == 0 && bit_count == 35 * 16,
                  $sformatf("errors %0d bits %0d", error_count, bit_count));
            check($sformatf("split_clean_offset_%0d", offset), split_even == 0 && split_odd == 0,
                  $sformatf("even %0d odd %0d", split_even, split_odd));
        end

        // one planted error: once by the reference, three times by the self-synchronous check
        feed(3, 40, 16 * 20 + 9, 1'b0);
        check("reference_planted_error", error_count == 1, $sformatf("errors %0d", error_count));
        feed(3, 40, 16 * 20 + 9, 1'b1);
        check("sync_planted_error", error_count == 3, $sformatf("errors %0d", error_count));
        check("split_planted_error", split_even == 0 && split_odd == 3,
              $sformatf("even %0d odd %0d", split_even, split_odd));
        feed(3, 40, 16 * 20 + 15, 1'b1);
        check("sync_planted_error_word_end", error_count == 3, $sformatf("errors %0d", error_count));

        $display("summary prbs7: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "prbs7 bench failed");
        $finish;
    end

endmodule
