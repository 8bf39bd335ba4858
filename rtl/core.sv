module core #(
    parameter int SER_RELEASE = 16,
    parameter int RX_RELEASE  = 8,
    parameter int RX_RESTART  = 16,
    parameter int RERUN       = 65536
) (
    input  logic        wclk,
    input  logic        rst,

    input  logic [15:0] wdata,
    input  logic        wr_en,
    output logic [15:0] rdata,
    output logic        rd_valid,
    input  logic        rd_en,
    output logic        gap_req,
    input  logic        gap_gnt,
    output logic [1:0]  far_mode,

    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [7:0]  txd,
    input  logic        tck,
    input  logic [3:0]  rxe,
    input  logic [3:0]  rxo,
    input  logic        erre,
    input  logic        erro,
    input  logic        rck,
    output logic [5:0]  vref,
    output logic [1:0]  boost,
    output logic        cal_en,
    output logic [4:0]  tap,
    output logic [5:0]  thr_de,
    output logic [5:0]  thr_do,
    output logic [5:0]  thr_ee,
    output logic [5:0]  thr_eo,
    output logic [6:0]  dly,
    output logic        swap,
    output logic [2:0]  trim,
    output logic [1:0]  ffe,
    output logic        ser_rst,
    output logic        rx_rst,
    output logic        tx_en,
    output logic        oe,
    output logic        rx_en,
    output logic        odt_en
);

    localparam logic [5:0] VREF_MID = 6'd32;

    // resets
    logic       rst_w, rst_t, rst_r, tx_reset_w, rx_reset_w;
    logic [7:0] ser_count, rx_count, restart_count;

    reset_sync wclk_reset (.clk(wclk), .rst_in(rst), .rst_out(rst_w));
    reset_sync tck_reset (.clk(tck), .rst_in(rst || ser_rst), .rst_out(rst_t));
    reset_sync rck_reset (.clk(rck), .rst_in(rst || rx_rst), .rst_out(rst_r));

    assign tx_reset_w = rst_w || ser_rst;
    assign rx_reset_w = rst_w || rx_rst;

    // rx_div and the read path start at a fixed point of each read preamble
    logic rx_restart;

    always_ff @(posedge wclk or posedge rst_w) begin
        if (rst_w) begin
            ser_count     <= '0;
            ser_rst       <= 1'b1;
            rx_count      <= '0;
            restart_count <= '0;
            rx_rst        <= 1'b1;
            tx_en         <= 1'b0;
            rx_en         <= 1'b0;
            odt_en        <= 1'b0;
        end else begin
            if (ser_count != 8'(SER_RELEASE)) ser_count <= ser_count + 8'd1;
            ser_rst <= ser_count != 8'(SER_RELEASE);

            if (!rd_en)                         rx_count <= '0;
            else if (rx_count != 8'(RX_RELEASE)) rx_count <= rx_count + 8'd1;

            if (rx_restart)                  restart_count <= 8'(RX_RESTART);
            else if (restart_count != 8'd0) restart_count <= restart_count - 8'd1;

            rx_rst <= !rd_en || rx_count != 8'(RX_RELEASE) || rx_restart || restart_count != 8'd0;
            tx_en  <= wr_en;
            rx_en  <= rd_en;
            odt_en <= rd_en;
        end
    end

    // registers
    logic        train, mission, override, tx_prbs, count_clear, count_sync;
    logic [3:0]  state_code, timeout_state, fifo_errors;
    logic        trained, cal_fail;
    logic [5:0]  set_vref, set_thr_de, set_thr_do, set_thr_ee, set_thr_eo;
    logic [1:0]  set_boost, set_ffe;
    logic [4:0]  set_tap;
    logic [6:0]  set_dly;
    logic        set_swap;
    logic [2:0]  set_trim;
    logic [31:0] error_count, bit_count;
    logic [6:0]  scan_point_dly;
    logic [5:0]  scan_point_vref;
    logic        scan_request;

    // trained codes
    logic [5:0]  run_vref, run_thr_de, run_thr_do, run_thr_ee, run_thr_eo;
    logic [1:0]  run_boost, run_ffe;
    logic [4:0]  run_tap;
    logic [6:0]  run_dly;
    logic        run_swap;
    logic [2:0]  run_trim;

    // alignment
    logic [3:0]  seq_slip, lock_slip, next_slip, slip;
    logic        seq_exchange, lock_exchange, next_exchange, exchange, align_force, lock_busy;
    logic [15:0] even_mask;

    assign next_slip     = align_force ? 4'd0 : lock_busy ? lock_slip : seq_slip;
    assign next_exchange = align_force ? 1'b0 : lock_busy ? lock_exchange : seq_exchange;

    always_ff @(posedge wclk or posedge rst_w) begin
        if (rst_w) begin
            slip      <= '0;
            exchange  <= 1'b0;
            even_mask <= 16'h5555;
        end else begin
            slip      <= next_slip;
            exchange  <= next_exchange;
            even_mask <= (next_slip[0] ^ next_exchange) ? 16'haaaa : 16'h5555;
        end
    end

    // write path
    logic [15:0] pattern;
    logic [16:0] tx_word;
    logic        tx_word_valid, tx_word_read, tx_overflow, tx_underflow, tx_underflow_w;

    gray_fifo #(.WIDTH(17), .READ_PAIRED(1'b1)) tx_fifo (
        .wr_clk(wclk), .wr_rst(tx_reset_w), .wr_en(1'b1),
        .wr_data({wr_en, tx_prbs ? pattern : wdata}), .overflow(tx_overflow),
        .rd_clk(tck), .rd_rst(rst_t), .rd_en(tx_word_read),
        .rd_data(tx_word), .rd_valid(tx_word_valid), .underflow(tx_underflow)
    );

    tx_gear tx_gear (
        .tck, .rst(rst_t), .word(tx_word), .word_valid(tx_word_valid),
        .word_read(tx_word_read), .txd, .oe
    );

    sync2 tx_underflow_sync (.clk(wclk), .rst(rst_w), .d(tx_underflow), .q(tx_underflow_w));

    // read path
    logic [3:0]  slip_r;
    logic        exchange_r;
    logic [19:0] line_word, rx_word;
    logic        line_write, rx_valid, rx_overflow, rx_overflow_w, rx_underflow;

    sync2 #(.WIDTH(5)) alignment_sync (.clk(rck), .rst(rst_r), .d({exchange, slip}), .q({exchange_r, slip_r}));

    rx_gear rx_gear (
        .rck, .rst(rst_r), .rxe, .rxo, .erre, .erro, .slip(slip_r), .exchange(exchange_r),
        .word(line_word), .word_write(line_write)
    );

    gray_fifo #(.WIDTH(20), .WRITE_PAIRED(1'b1)) rx_fifo (
        .wr_clk(rck), .wr_rst(rst_r), .wr_en(line_write), .wr_data(line_word), .overflow(rx_overflow),
        .rd_clk(wclk), .rd_rst(rx_reset_w), .rd_en(1'b1),
        .rd_data(rx_word), .rd_valid(rx_valid), .underflow(rx_underflow)
    );

    sync2 rx_overflow_sync (.clk(wclk), .rst(rst_w), .d(rx_overflow), .q(rx_overflow_w));

    assign fifo_errors = {rx_underflow, rx_overflow_w, tx_underflow_w, tx_overflow};

    // the second checker sees each bit pair exchanged, for the phase search
    logic [15:0] swapped_word, sync_errors, sync_errors_swapped, split_errors, reference_errors, expected;
    logic [15:0] unused_pattern, unused_split, unused_reference, unused_expected;
    logic [31:0] unused_errors, unused_bits;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            swapped_word[2*i]   = rx_word[2*i+1];
            swapped_word[2*i+1] = rx_word[2*i];
        end
    end

    prbs7 prbs (
        .clk(wclk), .rst(rst_w), .generate_en(tx_prbs && wr_en), .pattern,
        .word(rx_word[15:0]), .word_valid(rx_valid), .sync_errors, .split_errors, .reference_errors, .expected,
        .count_clear, .count_sync, .error_count, .bit_count
    );

    prbs7 prbs_swapped (
        .clk(wclk), .rst(rst_w), .generate_en(1'b0), .pattern(unused_pattern),
        .word(swapped_word), .word_valid(rx_valid), .sync_errors(sync_errors_swapped), .split_errors(unused_split),
        .reference_errors(unused_reference), .expected(unused_expected),
        .count_clear(1'b1), .count_sync(1'b1), .error_count(unused_errors), .bit_count(unused_bits)
    );

    // training engines
    logic cal_start, cal_busy, cal_done, cal_failed, cal_timed_out;
    logic [3:0] cal_which;
    logic [5:0] cal_code, trim_de, trim_do, zero_ee, zero_eo;

    offset_cal offset_cal (
        .clk(wclk), .rst(rst_w), .start(cal_start), .word(rx_word[15:0]), .word_errors(rx_word[19:16]),
        .word_valid(rx_valid), .busy(cal_busy), .done(cal_done), .fail(cal_failed),
        .timed_out(cal_timed_out), .failed(cal_which), .code(cal_code),
        .trim_de, .trim_do, .zero_ee, .zero_eo
    );

    logic lms_init, lms_start, lms_track, lms_decision, lms_done, lms_moved, lms_timed_out;
    logic [5:0] level_e, level_o;
    logic [1:0] lms_ffe;

    lms lms (
        .clk(wclk), .rst(rst_w), .init(lms_init), .zero_e(zero_ee), .zero_o(zero_eo),
        .start(lms_start), .track(lms_track), .decision(lms_decision),
        .word(rx_word[15:0]), .expected, .word_errors(rx_word[19:16]), .word_valid(rx_valid),
        .shift(slip[2:0]), .exchange, .done(lms_done), .moved(lms_moved),
        .timed_out(lms_timed_out), .tap(run_tap), .level_e, .level_o, .ffe(lms_ffe)
    );

    logic search_start, period_start, centre_start, trim_start, centre_abort;
    logic centre_done, centre_fail, centre_timed_out, centre_moved, centre_range_moved;
    logic exchange_found;
    logic [6:0] centre_dly, codes_per_ui, eye_width;

    centre centre (
        .clk(wclk), .rst(rst_w), .search_start, .period_start, .centre_start, .trim_start,
        .abort(centre_abort), .word_valid(rx_valid), .sync_errors, .sync_errors_swapped, .split_errors,
        .reference_errors, .even_mask, .done(centre_done), .fail(centre_fail),
        .timed_out(centre_timed_out), .moved(centre_moved), .range_moved(centre_range_moved),
        .rx_restart, .exchange_found, .dly(centre_dly), .swap(run_swap), .trim(run_trim),
        .codes_per_ui, .width(eye_width)
    );

    logic lock_start, lock_abort, lock_done, lock_fail;

    word_lock word_lock (
        .clk(wclk), .rst(rst_w), .start(lock_start), .abort(lock_abort),
        .slip_start(seq_slip), .exchange_start(seq_exchange),
        .word(rx_word[15:0]), .word_valid(rx_valid), .busy(lock_busy), .done(lock_done),
        .fail(lock_fail), .slip(lock_slip), .exchange(lock_exchange)
    );

    logic scan_start, scan_abort, scan_active, scan_done;
    logic [6:0] scan_dly;
    logic [5:0] scan_vref;
    logic [14:0] scan_errors;
    logic [6:0]  scan_measured_dly;
    logic [5:0]  scan_measured_vref;

    eye_scan eye_scan (
        .clk(wclk), .rst(rst_w), .start(scan_start), .abort(scan_abort),
        .point_dly(scan_point_dly), .point_vref(scan_point_vref), .home_dly(centre_dly),
        .home_vref(VREF_MID), .word_valid(rx_valid), .reference_errors, .active(scan_active),
        .done(scan_done), .dly(scan_dly), .vref(scan_vref),
        .errors(scan_errors), .measured_dly(scan_measured_dly), .measured_vref(scan_measured_vref)
    );

    logic hold, seq_cal_en, seq_gap_req;
    logic [1:0] seq_far_mode;

    seq #(.RERUN_INTERVAL(RERUN)) seq (
        .clk(wclk), .rst(rst_w), .train, .mission, .scan_request, .gap_gnt, .rd_en,
        .gap_req(seq_gap_req), .far_mode(seq_far_mode), .hold, .state_code, .trained, .cal_fail, .timeout_state,
        .cal_en(seq_cal_en), .boost(run_boost), .ffe(run_ffe), .align_force,
        .slip(seq_slip), .exchange(seq_exchange),
        .cal_start, .cal_done, .cal_failed, .cal_timed_out,
        .lms_init, .lms_start, .lms_track, .lms_decision, .lms_done, .lms_moved, .lms_timed_out, .lms_ffe,
        .search_start, .period_start, .centre_start, .trim_start, .centre_abort,
        .centre_done, .centre_fail, .centre_timed_out, .centre_moved, .centre_range_moved,
        .exchange_found, .eye_width,
        .lock_start, .lock_abort, .lock_done, .lock_fail, .lock_slip, .lock_exchange,
        .scan_start, .scan_abort, .scan_done
    );

    assign run_vref   = scan_active ? scan_vref : VREF_MID;
    assign run_dly    = scan_active ? scan_dly : centre_dly;
    assign run_thr_de = cal_busy ? cal_code : trim_de;
    assign run_thr_do = cal_busy ? cal_code : trim_do;
    assign run_thr_ee = cal_busy ? cal_code : level_e;
    assign run_thr_eo = cal_busy ? cal_code : level_o;

    regs regs (
        .clk(wclk), .rst(rst_w), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .train, .mission, .override, .tx_prbs, .count_clear, .count_sync,
        .state_code, .trained, .cal_fail, .timeout_state, .slip, .exchange, .fifo_errors,
        .vref, .boost, .tap, .thr_de, .thr_do, .thr_ee, .thr_eo, .dly, .swap, .trim, .ffe,
        .set_vref, .set_boost, .set_tap, .set_thr_de, .set_thr_do, .set_thr_ee, .set_thr_eo,
        .set_dly, .set_swap, .set_trim, .set_ffe,
        .error_count, .bit_count,
        .scan_dly(scan_point_dly), .scan_vref(scan_point_vref), .scan_request, .scan_done, .scan_errors,
        .scan_measured_dly, .scan_measured_vref,
        .eye_width, .codes_per_ui, .cal_failed(cal_which), .cal_timed_out
    );

    // the slicer DACs take sign and magnitude, the engines count in offset binary around code 32
    function automatic logic [5:0] sign_magnitude(input logic [5:0] code);
        if (code[5])           return code;
        else if (code == 6'd0) return 6'd31;
        else                   return 6'd32 - code;
    endfunction

    // AFE codes, registered
    always_ff @(posedge wclk or posedge rst_w) begin
        if (rst_w) begin
            vref   <= VREF_MID;
            boost  <= 2'd0;
            cal_en <= 1'b0;
            tap    <= '0;
            thr_de <= 6'd32;
            thr_do <= 6'd32;
            thr_ee <= 6'd32;
            thr_eo <= 6'd32;
            dly    <= '0;
            swap   <= 1'b0;
            trim   <= 3'd4;
            ffe    <= '0;
        end else begin
            vref   <= override ? set_vref : run_vref;
            boost  <= override ? set_boost : run_boost;
            cal_en <= seq_cal_en;
            tap    <= override ? set_tap : cal_busy ? 5'd0 : run_tap;
            thr_de <= override ? set_thr_de : sign_magnitude(run_thr_de);
            thr_do <= override ? set_thr_do : sign_magnitude(run_thr_do);
            thr_ee <= override ? set_thr_ee : sign_magnitude(run_thr_ee);
            thr_eo <= override ? set_thr_eo : sign_magnitude(run_thr_eo);
            dly    <= override ? set_dly : run_dly;
            swap   <= override ? set_swap : run_swap;
            trim   <= override ? set_trim : run_trim;
            ffe    <= override ? set_ffe : run_ffe;
        end
    end

    // a burst is the user's when it starts outside training and gaps, and the read path restarts
    // with every burst, so no training word reaches rdata
    logic rd_en_before, user_burst;

    always_ff @(posedge wclk or posedge rst_w) begin
        if (rst_w) begin
            rd_en_before <= 1'b0;
            user_burst   <= 1'b0;
            gap_req      <= 1'b0;
            far_mode     <= 2'd0;
            rdata        <= '0;
            rd_valid     <= 1'b0;
        end else begin
            rd_en_before <= rd_en;
            gap_req      <= seq_gap_req;
            far_mode     <= seq_far_mode;
            if (!rd_en)             user_burst <= 1'b0;
            else if (!rd_en_before) user_burst <= (!hold || override) && seq_far_mode == 2'd0;
            rd_valid <= rx_valid && user_burst && (!hold || override);
            if (rx_valid) rdata <= rx_word[15:0];
        end
    end

endmodule
