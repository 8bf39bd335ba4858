module fifo_tb;

    localparam int WCLK_HALF = 572;
    localparam int LINE_HALF = 286;
    localparam int STEPS     = 16;
    localparam int WORDS     = 400;

    // line clock (rck or tck) and word clock (wclk)
    logic wclk = 1'b0;
    logic line_clk = 1'b0;
    logic line_run = 1'b0;
    int   phase = 0;

    always #WCLK_HALF wclk = ~wclk;

    always begin
        wait (line_run);
        #(phase);
        while (line_run) begin
            line_clk = 1'b1;
            #LINE_HALF line_clk = 1'b0;
            #LINE_HALF;
        end
    end

    // rx: the line writes a word every other rck, wclk reads every cycle
    logic        rx_wr_rst = 1'b1, rx_rd_rst = 1'b1, rx_wr_en = 1'b0, rx_rd_en = 1'b1;
    logic [15:0] rx_wr_data = '0, rx_rd_data;
    logic        rx_rd_valid, rx_overflow, rx_underflow;

    gray_fifo #(.WIDTH(16), .WRITE_PAIRED(1'b1)) rx (
        .wr_clk(line_clk), .wr_rst(rx_wr_rst), .wr_en(rx_wr_en), .wr_data(rx_wr_data), .overflow(rx_overflow),
        .rd_clk(wclk), .rd_rst(rx_rd_rst), .rd_en(rx_rd_en), .rd_data(rx_rd_data), .rd_valid(rx_rd_valid),
        .underflow(rx_underflow)
    );

    // tx: wclk writes every cycle, the line reads every other tck
    logic        tx_wr_rst = 1'b1, tx_rd_rst = 1'b1, tx_wr_en = 1'b1, tx_rd_en = 1'b0;
    logic [15:0] tx_wr_data = '0, tx_rd_data;
    logic        tx_rd_valid, tx_overflow, tx_underflow;

    gray_fifo #(.WIDTH(16), .READ_PAIRED(1'b1)) tx (
        .wr_clk(wclk), .wr_rst(tx_wr_rst), .wr_en(tx_wr_en), .wr_data(tx_wr_data), .overflow(tx_overflow),
        .rd_clk(line_clk), .rd_rst(tx_rd_rst), .rd_en(tx_rd_en), .rd_data(tx_rd_data), .rd_valid(tx_rd_valid),
        .underflow(tx_underflow)
    );

    // sources: counting words, the line side on every other edge
    logic line_pause = 1'b0, word_pause = 1'b0;

    always @(posedge line_clk) begin
        if (rx_wr_rst) begin
            rx_wr_en   <= 1'b0;
            rx_wr_data <= '0;
        end else begin
            rx_wr_en <= !rx_wr_en && !line_pause;
            if (rx_wr_en) rx_wr_data <= rx_wr_data + 16'd1;
        end
        tx_rd_en <= tx_rd_rst ? 1'b0 : !tx_rd_en;
    end

    always @(posedge wclk) begin
        if (tx_wr_rst) tx_wr_data <= '0;
        else if (tx_wr_en) tx_wr_data <= tx_wr_data + 16'd1;
        tx_wr_en <= !word_pause;
    end

    // sinks: every word must follow the one before
    int   rx_read, tx_read, rx_gaps, tx_gaps;
    logic [15:0] rx_next, tx_next;

    always @(posedge wclk) if (rx_rd_valid) begin
        if (rx_rd_data != rx_next) rx_gaps++;
        rx_next <= rx_rd_data + 16'd1;
        rx_read++;
    end

    always @(posedge line_clk) if (tx_rd_valid) begin
        if (tx_rd_data != tx_next) tx_gaps++;
        tx_next <= tx_rd_data + 16'd1;
        tx_read++;
    end

    // words stored, sampled once running, for the margin to full and empty
    int rx_low, rx_high, tx_low, tx_high;

    always @(negedge wclk) begin
        int rx_stored, tx_stored;
        rx_stored = int'(4'(rx.wr_bin - rx.rd_bin));
        tx_stored = int'(4'(tx.wr_bin - tx.rd_bin));
        if (rx.running) begin
            if (rx_stored < rx_low) rx_low = rx_stored;
            if (rx_stored > rx_high) rx_high = rx_stored;
        end
        if (tx.running) begin
            if (tx_stored < tx_low) tx_low = tx_stored;
            if (tx_stored > tx_high) tx_high = tx_stored;
        end
    end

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

    task automatic restart(input int line_phase);
        rx_wr_rst = 1'b1;
        rx_rd_rst = 1'b1;
        tx_wr_rst = 1'b1;
        tx_rd_rst = 1'b1;
        line_run  = 1'b0;
        #(4 * WCLK_HALF);
        @(posedge wclk);
        phase    = line_phase;
        line_run = 1'b1;
        repeat (4) @(posedge wclk);
        rx_read = 0;
        tx_read = 0;
        rx_low  = 8;
        rx_high = 0;
        tx_low  = 8;
        tx_high = 0;
        rx_gaps = 0;
        tx_gaps = 0;
        rx_next = '0;
        tx_next = '0;
        @(negedge wclk);
        rx_rd_rst = 1'b0;
        tx_wr_rst = 1'b0;
        @(negedge line_clk);
        rx_wr_rst = 1'b0;
        tx_rd_rst = 1'b0;
    endtask

    initial begin
        // the line clock's phase stepped over one wclk period
        for (int step = 0; step < STEPS; step++) begin
            int line_phase;
            line_phase = step * 2 * WCLK_HALF / STEPS;
            restart(line_phase);
            repeat (WORDS) @(posedge wclk);
            check($sformatf("rx_phase_%0d_ps", line_phase),
                  rx_gaps == 0 && rx_read >= WORDS - 12 && !rx_overflow && !rx_underflow && rx_low >= 2 && rx_high <= 6,
                  $sformatf("read %0d gaps %0d overflow %0d underflow %0d stored %0d to %0d",
                            rx_read, rx_gaps, rx_overflow, rx_underflow, rx_low, rx_high));
            check($sformatf("tx_phase_%0d_ps", line_phase),
                  tx_gaps == 0 && tx_read >= WORDS - 12 && !tx_overflow && !tx_underflow && tx_low >= 2 && tx_high <= 6,
                  $sformatf("read %0d gaps %0d overflow %0d underflow %0d stored %0d to %0d",
                            tx_read, tx_gaps, tx_overflow, tx_underflow, tx_low, tx_high));
        end

        // sticky overflow: the reader stops, then resumes
        restart(300);
        repeat (50) @(posedge wclk);
        check("rx_no_overflow_before", !rx_overflow, "");
        @(negedge wclk) rx_rd_en = 1'b0;
        repeat (20) @(posedge wclk);
        @(negedge wclk) rx_rd_en = 1'b1;
        repeat (50) @(posedge wclk);
        check("rx_overflow_sticky", rx_overflow, "");

        // sticky underflow: the line stops writing, then resumes
        restart(300);
        repeat (50) @(posedge wclk);
        check("rx_no_underflow_before", !rx_underflow, "");
        @(negedge line_clk) line_pause = 1'b1;
        repeat (20) @(posedge wclk);
        @(negedge line_clk) line_pause = 1'b0;
        repeat (50) @(posedge wclk);
        check("rx_underflow_sticky", rx_underflow, "");

        // the same on the write side
        restart(700);
        repeat (50) @(posedge wclk);
        @(negedge wclk) word_pause = 1'b1;
        repeat (20) @(posedge wclk);
        @(negedge wclk) word_pause = 1'b0;
        repeat (50) @(posedge wclk);
        check("tx_underflow_sticky", tx_underflow && !tx_overflow, "");

        $display("summary fifo: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "fifo bench failed");
        $finish;
    end

endmodule
