module train_tb;

    // idealised read channel: an eye of a set width per CTLE code around the bit centre, a post
    // cursor per CTLE code that the DFE tap must cancel, and slicer offsets in threshold steps
    localparam real UI        = 71.43;
    localparam real DLY_STEP  = 1.2;
    localparam real TRIM_STEP = 1.2;
    localparam real ODD_SKEW  = 3.0;
    localparam real H0        = 27.0;
    localparam real TAP_MV    = 2.2;
    localparam real THR_MV    = 2.0;
    localparam real NOISE     = 1.0;
    localparam int  WCLK_HALF = 572;
    localparam int  LINE_HALF = 286;
    localparam logic [15:0] FRAME = 16'h00ff;

    real half_eye [3] = '{0.18, 0.26, 0.22};
    real post     [3] = '{5.0, 3.0, 2.0};
    real offset   [4] = '{2.4, -3.1, 2.2, -1.7};
    real skew_ps      = 20.0;

    logic        wclk = 1'b0, tck = 1'b0, rck = 1'b0, rst = 1'b1;
    logic [15:0] wdata = '0, rdata, reg_wdata = '0, reg_rdata;
    logic        wr_en = 1'b0, rd_valid, rd_en = 1'b0, gap_req, gap_gnt = 1'b0, reg_we = 1'b0;
    logic [1:0]  far_mode, boost, ffe;
    logic [4:0]  reg_addr = '0, tap;
    logic [7:0]  txd;
    logic [3:0]  rxe = '0, rxo = '0;
    logic        erre = 1'b0, erro = 1'b0;
    logic [5:0]  vref, thr_de, thr_do, thr_ee, thr_eo;
    logic        cal_en, swap, ser_rst, rx_rst, tx_en, oe, rx_en, odt_en;
    logic [6:0]  dly;
    logic [2:0]  trim;

    core #(.RERUN(4096)) dut (.*);

    always #WCLK_HALF wclk = ~wclk;
    always #LINE_HALF tck = ~tck;

    // rx_div: rck stays high in reset and starts on the strobe after the release, so the first
    // byte of every read lands on a fixed bit of the far end's word
    longint wclk_count = 0;
    always @(posedge wclk) wclk_count <= wclk_count + 1;

    initial begin
        rck = 1'b1;
        forever begin
            wait (!rx_rst);
            #300;
            cycle = 2 * wclk_count + 100;
            while (!rx_rst) begin
                #LINE_HALF rck = 1'b0;
                #LINE_HALF rck = 1'b1;
            end
        end
    end

    longint cycle = 100;

    // far end
    logic [126:0] prbs;
    initial begin
        logic [6:0] h;
        h = 7'h7f;
        for (int n = 0; n < 127; n++) begin
            prbs[n] = h[6] ^ h[5];
            h = {h[5:0], prbs[n]};
        end
    end

    function automatic logic far_bit(input longint n, input logic [1:0] mode);
        case (mode)
            2'd1:    return FRAME[int'(n % 16)];
            2'd2:    return prbs[int'(n % 127)];
            default: return 1'((n / 16) >> (n % 16));
        endcase
    endfunction

    logic [31:0] state = 32'h1357_9bdf;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return real'(state) / 4294967296.0;
    endfunction

    // the slicer DACs' sign and magnitude, in threshold steps
    function automatic real threshold(input logic [5:0] code);
        return code[5] ? real'(code[4:0]) : -real'(code[4:0]);
    endfunction

    function automatic real gauss();
        return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.732;
    endfunction

    // slicers and deserialisers, one rck cycle of 8 bit slots at a time

    always @(posedge rck) begin
        logic [7:0] data, level_error;
        for (int m = 0; m < 8; m++) begin
            real    tau, x, distance, tap_error;
            longint n;
            logic   odd, bit_now, bit_before;
            int     b, slicer;
            odd    = m % 2 == 1;
            slicer = odd ? 1 : 0;
            b      = int'(boost);
            tau    = real'(8 * cycle + m) * UI + skew_ps + real'(dly) * DLY_STEP + (swap ? UI : 0.0) +
                     (odd ? ODD_SKEW + (real'(trim) - 4.0) * TRIM_STEP : 0.0);
            n        = longint'($floor(tau / UI));
            x        = tau / UI - real'(n);
            bit_now    = far_bit(n, far_mode);
            bit_before = far_bit(n - 1, far_mode);
            tap_error  = post[b] - real'(tap);
            distance   = (x > 0.5 ? x - 0.5 : 0.5 - x) + 0.01 * (tap_error > 0.0 ? tap_error : -tap_error);
            if (cal_en) begin
                data[m]        = offset[slicer] + 0.3 * gauss() > threshold(odd ? thr_do : thr_de);
                level_error[m] = offset[slicer + 2] + 0.3 * gauss() > threshold(odd ? thr_eo : thr_ee);
            end else begin
                data[m] = distance > half_eye[b] + 0.03 * uniform() ? 1'(uniform() > 0.5) : bit_now;
                level_error[m] = (bit_now ? H0 : -H0) + tap_error * TAP_MV / THR_MV * (bit_before ? 1.0 : -1.0) +
                                 NOISE * gauss() + offset[slicer + 2] > threshold(odd ? thr_eo : thr_ee);
            end
        end
        for (int i = 0; i < 4; i++) begin
            rxe[i] <= data[2*i];
            rxo[i] <= data[2*i+1];
        end
        erre  <= level_error[6];
        erro  <= level_error[7];
        cycle <= cycle + 1;
    end

    // controller: user read bursts when enabled, every request granted as a training read, and
    // when impatient a gap cut short for a user read, which then waits for the request to fall
    typedef enum logic [1:0] {IDLE, GAP, WAIT_RELEASE, USER} controller_t;

    controller_t controller = IDLE;
    logic        user_reads = 1'b0, impatient = 1'b0;
    int          burst = 0, gap_cycles = 0, aborts = 0, restored = 0;
    logic [6:0]  dly_before;

    always @(posedge wclk) begin
        case (controller)
            IDLE: if (gap_req) begin
                controller <= GAP;
                gap_gnt    <= 1'b1;
                rd_en      <= 1'b1;
                gap_cycles <= 0;
                dly_before <= dly;
            end else if (user_reads) begin
                controller <= USER;
                burst      <= 1;
                rd_en      <= 1'b1;
            end
            GAP: begin
                gap_cycles <= gap_cycles + 1;
                if (!gap_req) begin
                    controller <= IDLE;
                    gap_gnt    <= 1'b0;
                    rd_en      <= 1'b0;
                end else if (impatient && gap_cycles == 300) begin
                    controller <= WAIT_RELEASE;
                    gap_gnt    <= 1'b0;
                    rd_en      <= 1'b0;
                    aborts     <= aborts + 1;
                end
            end
            WAIT_RELEASE: if (!gap_req) begin
                if (dly == dly_before) restored <= restored + 1;
                controller <= USER;
                burst      <= 1;
                rd_en      <= 1'b1;
            end
            USER: begin
                burst <= burst + 1;
                rd_en <= burst < 200;
                if (burst == 250) controller <= IDLE;
            end
        endcase
    end

    // user words must count up within a burst
    int          words_read = 0, word_errors = 0;
    logic        have_previous = 1'b0;
    logic [15:0] previous;

    always @(posedge wclk) begin
        if (!rd_en) have_previous <= 1'b0;
        if (rd_valid) begin
            words_read++;
            if (have_previous && rdata != previous + 16'd1) begin
                word_errors++;
                if (word_errors < 30)
                    $display("%0t read %h after %h state %0d dly %0d swap %0d slip %0d position %.2f burst %0d",
                             $time, rdata, previous, dut.state_code, dly, swap, dut.slip, even_position(), burst);
            end
            previous      <= rdata;
            have_previous <= 1'b1;
        end
    end

    // write path: bytes on txd while oe is high, low byte first and txd[0] the earliest bit
    int          tx_words = 0, tx_errors = 0, tx_bits = 0, tx_prbs_errors = 0;
    logic        tx_high = 1'b0, tx_have_previous = 1'b0;
    logic [7:0]  tx_low;
    logic [15:0] tx_previous;
    logic [6:0]  tx_history = '0;

    always @(posedge tck) begin
        if (!oe) begin
            tx_high          <= 1'b0;
            tx_have_previous <= 1'b0;
        end else begin
            for (int i = 0; i < 8; i++) begin
                if (tx_bits >= 7 && (txd[i] ^ tx_history[5] ^ tx_history[6])) tx_prbs_errors++;
                tx_history = {tx_history[5:0], txd[i]};
                tx_bits++;
            end
            if (!tx_high) begin
                tx_low <= txd;
            end else begin
                tx_words++;
                if (tx_have_previous && {txd, tx_low} != tx_previous + 16'd1) tx_errors++;
                tx_previous      <= {txd, tx_low};
                tx_have_previous <= 1'b1;
            end
            tx_high <= !tx_high;
        end
    end

    task automatic write_burst(input int words, inout logic [15:0] value);
        for (int k = 0; k < words; k++) begin
            @(negedge wclk);
            wr_en = 1'b1;
            wdata = value;
            value = value + 16'd1;
        end
        @(negedge wclk) wr_en = 1'b0;
        repeat (20) @(posedge wclk);
    endtask

    // every scan point hands the strobe back at the code that centring holds
    int scans = 0, scans_restored = 0;
    always @(posedge wclk) if (dut.eye_scan.state == dut.eye_scan.FINISH) begin
        scans++;
        if (dut.eye_scan.dly == dut.centre_dly) scans_restored++;
    end

    real drift = 0.0;
    always @(posedge wclk) skew_ps <= skew_ps + drift;

    task automatic reg_write(input logic [4:0] address, input logic [15:0] value);
        @(negedge wclk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [4:0] address, output logic [15:0] value);
        @(negedge wclk);
        reg_addr = address;
        @(negedge wclk);
        value = reg_rdata;
    endtask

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

    logic [3:0] last_state = '0;
    always @(posedge wclk) if (dut.state_code != last_state) begin
        last_state <= dut.state_code;
        $display("%0t state %0d boost %0d dly %0d swap %0d tap %0d levels %0d %0d trim %0d",
                 $time, dut.state_code, boost, dly, swap, tap, thr_ee, thr_eo, trim);
    end

    task automatic restart();
        @(negedge wclk) rst = 1'b1;
        repeat (8) @(posedge wclk);
        @(negedge wclk) rst = 1'b0;
        repeat (40) @(posedge wclk);
    endtask

    task automatic train(output int cycles);
        reg_write(5'd0, 16'h0001);
        cycles = 0;
        do begin
            repeat (1000) @(posedge wclk);
            cycles += 1000;
        end while (!dut.trained && dut.state_code != 4'd15 && cycles < 1_000_000);
    endtask

    // post slices k of 12 nearest to h1 / (h0 + h1) of the flat CTLE code
    function automatic int expected_ffe();
        real h1, h0;
        int  k;
        h1 = post[0] * TAP_MV;
        h0 = H0 * THR_MV;
        k  = int'($floor(12.0 * h1 / (h0 + h1) + 0.5));
        return k > 3 ? 3 : k;
    endfunction

    // where the even slicer samples within its bit, 0.5 being the centre
    function automatic real even_position();
        real tau;
        tau = skew_ps + real'(dly) * DLY_STEP + (swap ? UI : 0.0);
        return tau / UI - $floor(tau / UI);
    endfunction

    task automatic check_codes(input string name);
        logic [15:0] status, eye;
        real         position, level, odd_error;
        reg_read(5'd1, status);
        reg_read(5'd19, eye);
        position  = even_position();
        level     = threshold(thr_ee) - offset[2];
        odd_error = ODD_SKEW + (real'(trim) - 4.0) * TRIM_STEP;
        $display("%s: status %h eye %h boost %0d dly %0d swap %0d trim %0d tap %0d thr %0d %0d %0d %0d ffe %0d",
                 name, status, eye, boost, dly, swap, trim, tap, thr_de, thr_do, thr_ee, thr_eo, ffe);
        check({name, "_trained"}, dut.trained, $sformatf("state %0d timeout %0d", status[3:0], status[9:6]));
        check({name, "_offset_trims"}, threshold(thr_de) > offset[0] - 1.5 && threshold(thr_de) < offset[0] + 1.5 &&
              threshold(thr_do) > offset[1] - 1.5 && threshold(thr_do) < offset[1] + 1.5,
              $sformatf("thresholds %.0f %.0f for offsets %.1f %.1f", threshold(thr_de), threshold(thr_do),
                        offset[0], offset[1]));
        check({name, "_widest_ctle"}, boost == 2'd1, $sformatf("boost %0d", boost));
        check({name, "_tap"}, real'(tap) > post[1] - 1.5 && real'(tap) < post[1] + 1.5, $sformatf("tap %0d", tap));
        check({name, "_level"}, level > H0 - 2.0 && level < H0 + 2.0, $sformatf("level %.1f", level));
        check({name, "_ffe"}, int'(ffe) == expected_ffe(), $sformatf("ffe %0d for %0d", ffe, expected_ffe()));
        check({name, "_centred"}, position > 0.4 && position < 0.6, $sformatf("position %.2f UI", position));
        check({name, "_trim"}, odd_error > -1.5 * TRIM_STEP && odd_error < 1.5 * TRIM_STEP,
              $sformatf("odd offset %.1f ps", odd_error));
    endtask

    task automatic check_reads(input string name, input int cycles);
        words_read  = 0;
        word_errors = 0;
        user_reads  = 1'b1;
        repeat (cycles) @(posedge wclk);
        user_reads = 1'b0;
        repeat (300) @(posedge wclk);
        check({name, "_reads"}, words_read > cycles / 2 && word_errors == 0,
              $sformatf("words %0d errors %0d", words_read, word_errors));
    endtask

    always @(posedge wclk) if (dut.centre.state == dut.centre.TRIM_JUDGE)
        $display("trim %0d skew %0d edges even %0d %0d odd %0d %0d", trim, dut.centre.skew,
                 dut.centre.left_even, dut.centre.right_even, dut.centre.left_odd, dut.centre.right_odd);

    initial begin
        int cycles;
        logic [15:0] status;

        repeat (8) @(posedge wclk);
        @(negedge wclk) rst = 1'b0;
        repeat (40) @(posedge wclk);

        // strobe to data skew over one UI
        for (int k = 0; k < 8; k++) begin
            skew_ps = 9.0 * k;
            restart();
            train(cycles);
            $display("skew %.0f ps: %0d cycles", skew_ps, cycles);
            check_codes($sformatf("skew_%0d", 9 * k));
            check_reads($sformatf("skew_%0d", 9 * k), 3000);
        end

        // mission: centring reruns in gaps follow a drift of two UI, through range moves
        skew_ps = 30.0;
        restart();
        train(cycles);
        reg_write(5'd0, 16'h0002);
        begin
            logic first_swap;
            int   moves;
            first_swap = swap;
            moves      = 0;
            drift      = 0.0005;
            words_read  = 0;
            word_errors = 0;
            user_reads  = 1'b1;
            for (int k = 0; k < 300; k++) begin
                logic swap_before;
                swap_before = swap;
                repeat (1000) @(posedge wclk);
                if (swap != swap_before) moves++;
            end
            user_reads = 1'b0;
            drift      = 0.0;
            repeat (8000) @(posedge wclk);
            $display("drift %.0f ps, range moves %0d, words %0d errors %0d", 300000 * 0.0005, moves, words_read, word_errors);
            check("mission_range_move", moves >= 1, $sformatf("moves %0d", moves));
            check("mission_reads", word_errors == 0 && words_read > 100000, $sformatf("words %0d errors %0d", words_read, word_errors));
            check("mission_still_trained", dut.trained, "");
            reg_write(5'd0, 16'h0000);
            wait (dut.state_code == 4'd10 && !gap_req);
            check_codes("mission");
        end

        // a user read cuts a gap short: the code in use comes back before the request falls
        reg_write(5'd0, 16'h0002);
        begin
            aborts     = 0;
            restored   = 0;
            impatient  = 1'b1;
            user_reads = 1'b1;
            words_read  = 0;
            word_errors = 0;
            repeat (60000) @(posedge wclk);
            impatient  = 1'b0;
            user_reads = 1'b0;
            repeat (2000) @(posedge wclk);
            check("gap_abort_restores", aborts >= 3 && restored == aborts,
                  $sformatf("aborts %0d restored %0d", aborts, restored));
            check("gap_abort_reads", word_errors == 0 && words_read > 20000,
                  $sformatf("words %0d errors %0d", words_read, word_errors));
        end

        // eye scan: a point at the trained code is open, one beyond the eye is not
        begin
            logic [15:0] data, address;
            int          open_count, closed_count, waited;
            logic [6:0]  trained_dly;
            wait (dut.state_code == 4'd10 && !gap_req);
            trained_dly = dly;
            reg_write(5'd17, {2'd0, 6'd32, 1'b0, trained_dly});
            reg_write(5'd0, 16'h000a);
            waited = 0;
            do begin
                repeat (100) @(posedge wclk);
                waited += 100;
                reg_read(5'd18, data);
            end while (!data[15] && waited < 200000);
            open_count = int'(data[14:0]);
            reg_write(5'd18, 16'd0);
            reg_read(5'd17, address);
            check("scan_steps_address", address[6:0] == trained_dly + 7'd1, $sformatf("address %h", address));
            reg_write(5'd17, {2'd0, 6'd32, 1'b0, trained_dly + 7'd35});
            waited = 0;
            do begin
                repeat (100) @(posedge wclk);
                waited += 100;
                reg_read(5'd18, data);
            end while (!data[15] && waited < 200000);
            closed_count = int'(data[14:0]);
            reg_write(5'd0, 16'h0002);
            repeat (2000) @(posedge wclk);
            check("scan_open_at_code", open_count == 0, $sformatf("errors %0d", open_count));
            check("scan_closed_beyond", closed_count > 100, $sformatf("errors %0d", closed_count));
            check("scan_restores_code", scans >= 2 && scans_restored == scans,
                  $sformatf("points %0d restored %0d", scans, scans_restored));
        end

        // write bursts, counting words and then PRBS7 from the generator
        begin
            logic [15:0] value;
            value    = 16'h1230;
            tx_words = 0;
            tx_errors = 0;
            for (int b = 0; b < 5; b++) write_burst(100 + 37 * b, value);
            check("write_words", tx_words == 5 * 100 + 37 * 10 && tx_errors == 0,
                  $sformatf("words %0d errors %0d", tx_words, tx_errors));
            reg_write(5'd0, 16'h0010);
            tx_bits        = 0;
            tx_prbs_errors = 0;
            write_burst(300, value);
            reg_write(5'd0, 16'h0000);
            check("write_prbs7", tx_bits == 300 * 16 && tx_prbs_errors == 0,
                  $sformatf("bits %0d errors %0d", tx_bits, tx_prbs_errors));
        end

        begin
            logic [15:0] fifo;
            reg_read(5'd2, fifo);
            check("fifo_sticky_clear", fifo[3:0] == 4'd0, $sformatf("FIFO %b", fifo[3:0]));
        end

        // a slicer offset beyond its trim ends in cal_fail
        offset[1] = 40.0;
        reg_write(5'd0, 16'h0000);
        restart();
        train(cycles);
        reg_read(5'd1, status);
        check("cal_fail", status[5] && status[3:0] == 4'd15 && cycles < 1_000_000,
              $sformatf("status %h after %0d cycles", status, cycles));

        $display("summary train: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "train bench failed");
        $finish;
    end

endmodule
