module rx_gear_tb;

    localparam logic [15:0] FRAME = 16'h00ff;

    logic        rck = 1'b0;
    logic        rst = 1'b1;
    logic [3:0]  rxe, rxo;
    logic        erre, erro;
    logic [3:0]  slip, bench_slip = '0, lock_slip;
    logic        exchange, bench_exchange = 1'b0, lock_exchange;
    logic [19:0] word;
    logic        word_write;

    // stream: framing words or random bits, delayed by offset, odd bits first when exchanged
    int          offset = 0;
    logic        framing = 1'b1;
    logic        stream_exchanged = 1'b0;
    longint      position = 0;
    logic [7:0]  random_byte;
    logic [31:0] noise = 32'h1234_5678;

    always #286 rck = ~rck;

    function automatic logic stream_bit(input longint n);
        return FRAME[int'((n + 64 - longint'(offset)) % 16)];
    endfunction

    always @(posedge rck) begin
        logic [7:0] b;
        noise       = noise ^ (noise << 13);
        noise       = noise ^ (noise >> 17);
        noise       = noise ^ (noise << 5);
        random_byte = noise[7:0];
        for (int i = 0; i < 8; i++) b[i] = framing ? stream_bit(position + longint'(i)) : random_byte[i];
        for (int i = 0; i < 4; i++) begin
            rxe[i] <= stream_exchanged ? b[2*i+1] : b[2*i];
            rxo[i] <= stream_exchanged ? b[2*i] : b[2*i+1];
        end
        erre <= stream_exchanged ? b[7] : b[6];
        erro <= stream_exchanged ? b[6] : b[7];
        position <= position + 8;
    end

    // word_lock takes the alignment while it runs
    logic lock_start = 1'b0, lock_busy, lock_done, lock_fail, use_lock = 1'b0;

    assign slip     = use_lock ? lock_slip : bench_slip;
    assign exchange = use_lock ? lock_exchange : bench_exchange;

    rx_gear dut (.rck, .rst, .rxe, .rxo, .erre, .erro, .slip, .exchange, .word, .word_write);

    word_lock #(.SETTLE(8), .MATCHES(8), .WINDOW(32)) lock (
        .clk(rck), .rst, .start(lock_start), .abort(1'b0), .slip_start(4'd0), .exchange_start(1'b0),
        .word(word[15:0]), .word_valid(word_write), .busy(lock_busy), .done(lock_done), .fail(lock_fail),
        .slip(lock_slip), .exchange(lock_exchange)
    );

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // words at the present alignment: all framing, and error bits at their data positions
    task automatic collect(input int words, output logic all_frame, output logic errors_placed);
        int seen;
        logic [2:0] s;
        int first, second;
        all_frame     = 1'b1;
        errors_placed = 1'b1;
        seen          = 0;
        repeat (8) @(posedge rck);
        s             = slip[2:0];
        while (seen < words) begin
            @(posedge rck);
            if (word_write) begin
                seen++;
                if (word[15:0] != FRAME) all_frame = 1'b0;
                first  = (6 - int'(s)) & 7;
                second = (7 - int'(s)) & 7;
                if (word[16] != word[first] || word[17] != word[second] ||
                    word[18] != word[first + 8] || word[19] != word[second + 8])
                    errors_placed = 1'b0;
            end
        end
    endtask

    initial begin
        logic [15:0] slip_seen;
        logic        distinct;

        repeat (4) @(posedge rck);
        @(negedge rck) rst = 1'b0;

        // every stream offset has exactly one slip that gives the framing word, a different one each
        slip_seen = '0;
        distinct  = 1'b1;
        for (int o = 0; o < 16; o++) begin
            int   hits, found;
            logic all_frame, placed;
            offset  = o;
            hits = 0;
            found   = -1;
            for (int s = 0; s < 16; s++) begin
                @(negedge rck) bench_slip = 4'(s);
                collect(8, all_frame, placed);
                if (all_frame) begin
                    hits++;
                    found = s;
                end
            end
            if (found >= 0) begin
                if (slip_seen[found]) distinct = 1'b0;
                slip_seen[found] = 1'b1;
            end
            check($sformatf("slip_offset_%0d", o), hits == 1, $sformatf("matching slips %0d, slip %0d", hits, found));
        end
        check("slips_distinct", distinct && slip_seen == 16'hffff, $sformatf("slips seen %h", slip_seen));

        // error bits follow their data bits at every slip, both exchanges
        framing = 1'b0;
        for (int x = 0; x < 2; x++) begin
            logic all_placed, all_frame, placed;
            stream_exchanged = x[0];
            bench_exchange   = x[0];
            all_placed = 1'b1;
            for (int s = 0; s < 16; s++) begin
                @(negedge rck) bench_slip = 4'(s);
                collect(16, all_frame, placed);
                all_placed &= placed;
            end
            check($sformatf("error_positions_exchange_%0d", x), all_placed, "");
        end

        // slip changes keep one word every second cycle
        begin
            int writes;
            writes = 0;
            for (int k = 0; k < 400; k++) begin
                @(negedge rck);
                if (k % 7 == 0) bench_slip = 4'((k * 5) % 16);
                if (word_write) writes++;
            end
            check("slip_changes_keep_word_rate", writes == 200, $sformatf("writes %0d in 400 cycles", writes));
        end

        // word_lock finds every offset and either exchange from slip 0
        framing = 1'b1;
        for (int x = 0; x < 2; x++) begin
            for (int o = 0; o < 16; o++) begin
                logic all_frame, placed, locked;
                int   cycles;
                offset           = o;
                stream_exchanged = x[0];
                @(negedge rck);
                use_lock   = 1'b1;
                lock_start = 1'b1;
                @(negedge rck) lock_start = 1'b0;
                cycles = 0;
                while (!lock_done && cycles < 20000) begin
                    @(posedge rck);
                    cycles++;
                end
                locked = lock_done && !lock_fail;
                collect(8, all_frame, placed);
                check($sformatf("lock_offset_%0d_exchange_%0d", o, x), locked && all_frame,
                      $sformatf("slip %0d exchange %0d after %0d cycles", lock_slip, lock_exchange, cycles));
            end
        end

        $display("summary rx_gear: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "rx_gear bench failed");
        $finish;
    end

endmodule
