module logic_tb;

  timeunit 1ps;
  timeprecision 1fs;
  import model_pkg::*;

  localparam real WCLK_HALF = 8 * UI;
  localparam int RERUN = 4096;
  // the relay schedules each strobe pulse from mid-UI, so the skew may go half a UI short of this
  // base; the range case drifts the strobe up to 100 ps early
  localparam real STROBE_BASE_PS = 200.0;
  localparam int TRAIN_LIMIT = 600000;
  localparam int FILLER_WORDS = 24;
  localparam logic [4:0] CTRL = 5'd0, STATUS = 5'd1, FIFO = 5'd2, CODE_FFE = 5'd12, EYE = 5'd19,
                         CAL = 5'd20;
  localparam logic [3:0] RUN = 4'd10, GAP = 4'd11, CHECK = 4'd12, FAIL = 4'd15;

  // logic side
  logic        wclk = 1'b0, rst = 1'b0;
  logic [15:0] wdata = '0, rdata, reg_wdata = '0, reg_rdata;
  logic        wr_en = 1'b0, rd_valid, rd_en = 1'b0, gap_req, gap_gnt = 1'b0, reg_we = 1'b0;
  logic [1:0]  far_mode;
  logic [4:0]  reg_addr = '0;

  // AFE side
  logic [7:0] txd;
  logic       tck, rck, erre, erro;
  logic [3:0] rxe, rxo;
  logic [5:0] vref, thr_de, thr_do, thr_ee, thr_eo;
  logic [1:0] boost, ffe;
  logic       cal_en, swap, ser_rst, rx_rst, tx_en, oe, rx_en, odt_en;
  logic [4:0] tap;
  logic [6:0] dly;
  logic [2:0] trim;

  // pad side and the far end
  real        dq_drive, dq_far;
  logic       dqs_source, dqs_line = 1'b0;
  logic       write = 1'b0, read = 1'b0;
  logic [1:0] dram_mode;

  core #(.RERUN(RERUN)) dut (.*);

  afe_model afe (
    .txd, .tck, .rxe, .rxo, .erre, .erro, .rck, .vref, .boost, .cal_en, .tap, .thr_de, .thr_do,
    .thr_ee, .thr_eo, .dly, .swap, .trim, .ffe, .ser_rst, .rx_rst, .tx_en, .oe, .rx_en, .odt_en,
    .dq_drive, .dq_far, .dqs_far(dqs_line)
  );

  dram_model dram (.dq_drive, .write, .read, .far_mode(dram_mode), .dq_far, .dqs_far(dqs_source));

  // settings of the run
  string      case_name, trace_path;
  real        strobe_skew_ps, read_latency_ps;
  int         trace_fd = 0;

  // wclk on the model's grid, 16 UI a cycle, with every later edge delayed by a phase step
  real wclk_shift_ps = 0.0;
  longint cycles = 0;

  initial begin
    automatic longint n = 1;
    forever begin
      #(n * WCLK_HALF + wclk_shift_ps - $realtime);
      wclk = ~wclk;
      n++;
    end
  end

  always @(posedge wclk) cycles <= cycles + 1;

  // strobe skew. The far end's strobe rises on its UI grid and falls after its duty, so each rise is
  // found at mid-UI and the delayed pulse is scheduled from there. An always block relaying the
  // strobe lost some of its edges under Verilator 5.046.
  task automatic relay(real rise_ps);
    real start = rise_ps + STROBE_BASE_PS + strobe_skew_ps - $realtime;
    real width = 2.0 * dram.strobe_duty * UI;
    fork
      begin
        #(start);
        dqs_line = 1'b1;
        #(width);
        dqs_line = 1'b0;
      end
    join_none
  endtask

  initial begin
    automatic longint k = 1;
    automatic logic high = 1'b0;
    forever begin
      #(k * UI + 0.5 * UI + dram.read_skew_ps - $realtime);
      if (dqs_source && !high) relay(k * UI + dram.read_skew_ps);
      high = dqs_source;
      k++;
    end
  end

  // afe_model samples the read channel only through its slicers, which calibration cuts off, so the
  // bench folds the far end's settled transitions itself while cal_en is high. It folds one UI back,
  // so that no later sample still needs them.
  always @(posedge wclk) if (cal_en) void'(afe.read_channel.response($realtime - UI, 1'b1));

  // the far end's burst starts read_latency_ps after rd_en rises and ends a few cycles before rd_en
  // falls, so that no read clock runs without ODT.
  typedef enum logic [2:0] {BUS_IDLE, BUS_GAP, BUS_STOP, BUS_RELEASE, BUS_USER} bus_t;

  localparam int STOP_CYCLES = 3;

  bus_t       bus = BUS_IDLE, after_stop = BUS_IDLE;
  logic [1:0] user_mode = 2'd0;

  always @(posedge rd_en) begin
    #(read_latency_ps);
    if (rd_en) read = 1'b1;
  end

  assign dram_mode = (bus == BUS_GAP) ? far_mode : user_mode;

  // controller. Every request is granted as a training read, and a pending user read may cut a gap
  // short after impatient_after cycles, waiting then for the request to fall.
  logic       user_request = 1'b0, user_done = 1'b0;
  int         user_cycles = 0, user_count = 0, gap_count = 0, gap_cycles = 0, impatient_after = 0;
  int         stop_count = 0, gap_mode_errors = 0, shortest_gap = 1 << 30, cut_gaps = 0, cut_restored = 0;
  logic [6:0] dly_at_grant;

  always @(posedge wclk) begin
    user_done <= 1'b0;
    case (bus)
      BUS_IDLE: if (gap_req) begin
        bus          <= BUS_GAP;
        gap_gnt      <= 1'b1;
        rd_en        <= 1'b1;
        gap_cycles   <= 0;
        gap_count    <= gap_count + 1;
        dly_at_grant <= dly;
      end else if (user_request) begin
        bus        <= BUS_USER;
        rd_en      <= 1'b1;
        user_count <= 0;
      end

      BUS_GAP: begin
        gap_cycles <= gap_cycles + 1;
        if (dut.seq.state == GAP && far_mode != 2'd2) gap_mode_errors <= gap_mode_errors + 1;
        if (!gap_req) begin
          bus        <= BUS_STOP;
          after_stop <= BUS_IDLE;
          gap_gnt    <= 1'b0;
          read       <= 1'b0;
          stop_count <= 0;
          if (dut.seq.state == RUN && gap_cycles < shortest_gap) shortest_gap <= gap_cycles;
        end else if (impatient_after != 0 && user_request && gap_cycles == impatient_after &&
                     dut.seq.state == GAP) begin
          bus        <= BUS_STOP;
          after_stop <= BUS_RELEASE;
          gap_gnt    <= 1'b0;
          read       <= 1'b0;
          stop_count <= 0;
          cut_gaps   <= cut_gaps + 1;
        end
      end

      BUS_STOP: begin
        stop_count <= stop_count + 1;
        if (stop_count == STOP_CYCLES - 1) begin
          rd_en <= 1'b0;
          bus   <= after_stop;
        end
      end

      BUS_RELEASE: if (!gap_req) begin
        if (dly == dly_at_grant) cut_restored <= cut_restored + 1;
        bus        <= BUS_USER;
        rd_en      <= 1'b1;
        user_count <= 0;
      end

      BUS_USER: begin
        user_count <= user_count + 1;
        if (user_count == user_cycles - STOP_CYCLES - 1) read <= 1'b0;
        if (user_count == user_cycles - 1) rd_en <= 1'b0;
        if (user_count == user_cycles + 40) begin
          bus       <= BUS_IDLE;
          user_done <= 1'b1;
        end
      end

      default: bus <= BUS_IDLE;
    endcase
  end

  // rdata of user bursts, and any word that reaches rdata outside them
  logic [15:0] words [$];
  int          stray_words = 0;

  always @(posedge wclk) if (rd_valid) begin
    if (bus == BUS_USER) words.push_back(rdata);
    else stray_words++;
  end

  // the strobe code moves one step at a time whenever a read may run
  logic [6:0] dly_before = '0;
  int         dly_jumps = 0, swaps = 0;
  logic       swap_before = 1'b0;

  always @(posedge wclk) begin
    if (rx_en && (int'(dly) > int'(dly_before) + 1 || int'(dly_before) > int'(dly) + 1)) begin
      dly_jumps++;
      $display("dly jump from %0d to %0d in state %0d at cycle %0d", dly_before, dly, dut.seq.state, cycles);
    end
    if (!rst && swap != swap_before) begin
      swaps++;
      $display("swap at %0d fs", longint'($realtime * 1000.0));
    end
    dly_before  <= dly;
    swap_before <= swap;
  end

  // training trace: every change of a code, against wclk cycles
  logic [45:0] codes_before = '0;

  always @(posedge wclk) if (trace_fd != 0) begin
    automatic logic [45:0] codes = {dut.seq.state, boost, tap, thr_de, thr_do, thr_ee, thr_eo, dly, swap, trim};
    if (codes != codes_before)
      $fwrite(trace_fd, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", cycles, dut.seq.state, boost, tap,
              thr_de, thr_do, thr_ee, thr_eo, dly, swap, trim);
    codes_before <= codes;
  end

  // results
  int failures = 0, cases = 0;

  task automatic report(string name, bit ok, string detail);
    cases++;
    if (ok) $display("case %s: pass (%s)", name, detail);
    else begin
      failures++;
      $display("case %s: FAIL (%s)", name, detail);
    end
  endtask

  // register port
  task automatic reg_write(logic [4:0] address, logic [15:0] value);
    @(negedge wclk);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge wclk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(logic [4:0] address, output logic [15:0] value);
    @(negedge wclk);
    reg_addr = address;
    @(negedge wclk);
    value = reg_rdata;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge wclk);
  endtask

  // training, by the sequencer's own end or the bench's cycle limit
  task automatic train(output bit trained, output int spent, output logic [15:0] status);
    longint start = cycles;
    reg_write(CTRL, 16'h0001);
    wait_cycles(4);
    while (!dut.seq.trained && dut.seq.state != FAIL && cycles - start < TRAIN_LIMIT) wait_cycles(256);
    spent = int'(cycles - start);
    reg_read(STATUS, status);
    trained = status[4] && status[3:0] == RUN;
  endtask

  // the far end's memory, zeros and then the words, bit 0 of each word first
  task automatic load(logic [15:0] data [$]);
    for (int i = 0; i < 4096; i++) dram.memory[i] = 1'b0;
    foreach (data[w])
      for (int b = 0; b < 16; b++) dram.memory[(FILLER_WORDS + w) * 16 + b] = data[w][b];
    dram.replayed = 0;
  endtask

  task automatic user_read(int length, logic [1:0] mode);
    words.delete();
    user_mode    = mode;
    user_cycles  = length;
    user_request = 1'b1;
    @(posedge wclk iff user_done);
    user_request = 1'b0;
  endtask

  // ordinary words through a user burst, zeros and then exactly the words loaded, and where they start
  int first_lowest = 1 << 30, first_highest = -1;

  task automatic word_read(logic [15:0] data [$], output bit ok, output string detail);
    int first = -1;
    int wrong = 0;
    load(data);
    user_read(FILLER_WORDS + data.size() + 24, 2'd0);
    foreach (words[i]) if (first < 0 && words[i] != 16'h0000) first = i;
    if (first < 0) begin
      ok = 1'b0;
      detail = $sformatf("%0d words, all filler", words.size());
      return;
    end
    foreach (data[w])
      if (first + w >= words.size() || words[first + w] != data[w]) wrong++;
    if (first < first_lowest) first_lowest = first;
    if (first > first_highest) first_highest = first;
    ok = wrong == 0;
    detail = $sformatf("%0d words, %0d wrong", data.size(), wrong);
    if (wrong != 0)
      detail = {detail, $sformatf(", read %h %h %h", words[first], words[first + 1], words[first + 2])};
  endtask

  function automatic void ordinary(output logic [15:0] data [$]);
    logic [15:0] base [6] = '{16'h0001, 16'h8000, 16'ha5c3, 16'h5a3c, 16'h00ff, 16'hff00};
    data.delete();
    for (int i = 0; i < 48; i++) data.push_back(base[i % 6] ^ (i >= 6 ? 16'(i) << 4 : 16'h0));
  endfunction

  // PRBS7 from the far end through a user burst, checked self-synchronously on rdata after the
  // first 8 words. A stream of zeros would pass that check, so the ones are counted too.
  task automatic prbs_read(int length, output longint unsigned bits, output longint unsigned errors,
                           output longint unsigned ones);
    bit history [$];
    user_read(length, 2'd2);
    bits = 0;
    errors = 0;
    ones = 0;
    for (int i = 8; i < words.size(); i++)
      for (int b = 0; b < 16; b++) begin
        automatic bit value = words[i][b];
        if (history.size() >= 7) begin
          bits++;
          ones += value;
          if (value != (history[history.size() - 6] ^ history[history.size() - 7])) errors++;
          void'(history.pop_front());
        end
        history.push_back(value);
      end
  endtask

  function automatic bit prbs_ok(longint unsigned bits, longint unsigned errors, longint unsigned ones,
                                 longint unsigned needed);
    return bits >= needed && errors == 0 && ones > bits * 45 / 100 && ones < bits * 55 / 100;
  endfunction

  function automatic string codes();
    return $sformatf("boost %0d tap %0d ffe %0d thr %0d %0d %0d %0d dly %0d swap %0d trim %0d slip %0d exchange %0d",
                     boost, tap, ffe, thr_de, thr_do, thr_ee, thr_eo, dly, swap, trim, dut.slip, dut.exchange);
  endfunction

  // trained, then ordinary words and PRBS7 read back
  task automatic train_and_read(string name, longint unsigned prbs_bits, output bit trained);
    int spent;
    logic [15:0] status, fifo;
    logic [15:0] data [$];
    bit ok;
    string detail;
    longint unsigned bits, errors, ones;
    train(trained, spent, status);
    $display("%s: trained %0d in %0d cycles, status %h, %s", name, trained, spent, status, codes());
    if (!trained) begin
      report(name, 1'b0, $sformatf("not trained after %0d cycles, status %h", spent, status));
      return;
    end
    ordinary(data);
    word_read(data, ok, detail);
    prbs_read(int'(prbs_bits / 16) + 40, bits, errors, ones);
    reg_read(FIFO, fifo);
    report(name, ok && prbs_ok(bits, errors, ones, prbs_bits) && fifo[3:0] == 4'd0 && stray_words == 0,
           $sformatf("%s; PRBS7 %0d bits, %0d errors; FIFO %b; %0d stray words; %0d cycles to train; slip %0d exchange %0d swap %0d dly %0d trim %0d boost %0d",
                     detail, bits, errors, fifo[3:0], stray_words, spent, dut.slip, dut.exchange, swap, dly, trim, boost));
  endtask

  // the model's cursors at the flat CTLE code, read when training first sets it
  real h0_flat, h1_flat;
  bit  have_cursors = 1'b0;

  always @(boost) if (boost == 2'd0 && !rst && !have_cursors) begin
    real eye_dfe, eye_plain;
    #1;
    afe.ctle_cursors(h0_flat, h1_flat, eye_dfe, eye_plain);
    have_cursors = 1'b1;
  end

  // post slices k of 12 nearest to h1 / (h0 + h1); near a rounding point either neighbour passes
  task automatic ffe_case(string name);
    real ratio;
    int expected;
    bit near;
    logic [15:0] value;
    reg_read(CODE_FFE, value);
    if (!have_cursors) begin
      report(name, 1'b0, $sformatf("ffe %0d, but training never set the flat CTLE code", value[1:0]));
      return;
    end
    ratio = 12.0 * h1_flat / (h0_flat + h1_flat);
    expected = int'($floor(ratio + 0.5));
    if (expected > 3) expected = 3;
    if (expected < 0) expected = 0;
    near = absolute(ratio - $floor(ratio) - 0.5) < 0.15 && ratio < 3.5;
    report(name, int'(value[1:0]) == expected ||
                 (near && (int'(value[1:0]) == int'($floor(ratio)) || int'(value[1:0]) == int'($floor(ratio)) + 1)),
           $sformatf("ffe %0d, model h0 %.1f mV h1 %.1f mV at code 0, 12 h1/(h0+h1) = %.2f", value[1:0],
                     h0_flat * 1.0e3, h1_flat * 1.0e3, ratio));
  endtask

  // the model's noise-free inner eyes at the trained codes, for the lane's comparison with its
  // transistors: read at the even summing node, write at the DRAM pad, each at its best delay
  task automatic model_eyes(string name);
    real post, read_delay, write_width, write_delay, read_height, write_height;
    post = ffe == 2'd0 ? 0.0 : figure($sformatf("ffe_step%0d_pct", ffe)) / 100.0;
    read_height = afe.slicer_eye(read_delay);
    write_height = dram.write_eye(post, 0.05, write_width, write_delay);
    $display("%s: model eyes: read %.4f mV at %.2f ps, write %.4f mV at %.2f ps", name, read_height * 1.0e3,
             read_delay, write_height * 1.0e3, write_delay);
  endtask

  // read, then a PRBS7 write burst into the DRAM's receiver, then read again
  task automatic turnaround_case(string name);
    logic [15:0] data [$];
    bit first_ok, second_ok;
    string first_detail, second_detail;
    real post, width, delay;
    longint unsigned write_bits, write_errors;
    ordinary(data);
    word_read(data, first_ok, first_detail);

    post = ffe == 2'd0 ? 0.0 : figure($sformatf("ffe_step%0d_pct", ffe)) / 100.0;
    void'(dram.write_eye(post, 0.05, width, delay));
    dram.configure(delay - UI * $floor(delay / UI), dram.pad_mid());
    write_bits = dram.prbs.bits;
    write_errors = dram.prbs.errors;
    reg_write(CTRL, 16'h0010);
    @(negedge wclk) wr_en = 1'b1;
    wait_cycles(24);
    write = 1'b1;
    wait_cycles(1000);
    write = 1'b0;
    @(negedge wclk) wr_en = 1'b0;
    reg_write(CTRL, 16'h0000);
    write_bits = dram.prbs.bits - write_bits;
    write_errors = dram.prbs.errors - write_errors;
    wait_cycles(40);

    data.reverse();
    word_read(data, second_ok, second_detail);
    report(name, first_ok && second_ok && write_bits > 15000 && write_errors == 0,
           $sformatf("first read %s; write %0d bits, %0d errors at the DRAM (ffe %0d); second read %s",
                     first_detail, write_bits, write_errors, ffe, second_detail));
  endtask

  // wclk moved one UI later at a time over one wclk period, during one long PRBS7 burst
  task automatic phase_case(string name);
    longint unsigned bits, errors, ones;
    logic [15:0] fifo;
    logic [15:0] data [$];
    bit ok;
    string detail;
    int expected;
    reg_write(FIFO, 16'h000f);
    fork
      prbs_read(16 * 400 + 600, bits, errors, ones);
      begin
        wait_cycles(400);
        for (int step = 0; step < 16; step++) begin
          wclk_shift_ps += UI;
          wait_cycles(400);
        end
      end
    join
    expected = 16 * 400 + 600 - 8;
    reg_read(FIFO, fifo);
    ordinary(data);
    word_read(data, ok, detail);
    report(name, prbs_ok(bits, errors, ones, 16 * (expected - 40)) && words.size() > 0 && fifo[3:0] == 4'd0 && ok,
           $sformatf("PRBS7 %0d bits, %0d errors over 16 steps of one UI; FIFO %b; words after: %s", bits, errors,
                     fifo[3:0], detail));
  endtask

  // gaps granted as training reads, and a user read cutting one short mid-sweep
  task automatic gap_case(string name);
    logic [15:0] data [$];
    bit ok, reads_ok;
    string detail;
    int gaps_before, cut_before, restored_before, reads;
    logic [6:0] held_dly;
    ordinary(data);
    reg_write(CTRL, 16'h0002);
    gaps_before = gap_count;
    shortest_gap = 1 << 30;
    reads_ok = 1'b1;
    reads = 0;
    while (gap_count < gaps_before + 3) begin
      word_read(data, ok, detail);
      reads++;
      if (!ok) begin
        reads_ok = 1'b0;
        $display("%s: read %0d %s", name, reads, detail);
      end
      wait_cycles(200);
    end
    wait (bus == BUS_IDLE && !gap_req);

    cut_before = cut_gaps;
    restored_before = cut_restored;
    impatient_after = 600;
    for (int k = 0; k < 3; k++) begin
      @(posedge wclk iff bus == BUS_GAP);
      load(data);
      words.delete();
      user_mode    = 2'd0;
      user_cycles  = FILLER_WORDS + data.size() + 24;
      user_request = 1'b1;
      @(posedge wclk iff user_done);
      user_request = 1'b0;
      begin
        int first = -1, wrong = 0;
        foreach (words[i]) if (first < 0 && words[i] != 16'h0000) first = i;
        foreach (data[w]) if (first < 0 || first + w >= words.size() || words[first + w] != data[w]) wrong++;
        if (wrong != 0) reads_ok = 1'b0;
        reads++;
      end
    end
    impatient_after = 0;
    held_dly = dly;
    report(name, gap_count >= gaps_before + 3 && shortest_gap >= 1024 && gap_mode_errors == 0 &&
                 cut_gaps - cut_before == 3 && cut_restored - restored_before == 3 && reads_ok && stray_words == 0 &&
                 dut.seq.trained,
           $sformatf("%0d gaps, shortest %0d cycles, far_mode other than 2 in %0d gap cycles; %0d cut short, %0d restored; %0d reads %s; %0d stray words; dly %0d",
                     gap_count - gaps_before, shortest_gap, gap_mode_errors, cut_gaps - cut_before,
                     cut_restored - restored_before, reads, reads_ok ? "correct" : "WRONG", stray_words, held_dly));
  endtask

  // the strobe drifts against its data until centring in a gap makes a range move
  task automatic range_case(string name);
    logic [15:0] data [$];
    logic [15:0] eye, status;
    bit ok, reads_ok;
    string detail;
    int swaps_before, reads, checks, moves_done;
    real rate, expected_codes;
    longint start;
    ordinary(data);
    reg_write(CTRL, 16'h0002);
    reg_read(EYE, eye);
    expected_codes = UI / figure("dly_step_ps");
    rate = dly >= 7'd64 ? -0.0005 : 0.0005;
    swaps_before = swaps;
    reads_ok = 1'b1;
    reads = 0;
    checks = 0;
    moves_done = -1;
    start = cycles;
    fork
      begin : drift
        forever begin
          @(posedge wclk);
          strobe_skew_ps += rate;
        end
      end
    join_none
    while (cycles - start < 200000 && (moves_done < 0 || cycles - moves_done < 30000)) begin
      word_read(data, ok, detail);
      reads++;
      if (!ok) begin
        reads_ok = 1'b0;
        $display("%s: read %0d at cycle %0d: %s", name, reads, cycles, detail);
      end
      if (dut.seq.state == CHECK) checks++;
      if (moves_done < 0 && swaps != swaps_before) moves_done = int'(cycles);
      wait_cycles(100);
    end
    disable drift;
    reg_read(STATUS, status);
    report(name, swaps != swaps_before && reads_ok && dly_jumps == 0 && status[4] &&
                 absolute(real'(eye[14:8]) - expected_codes) <= 2.0 && stray_words == 0,
           $sformatf("%0d swaps, strobe drift %.1f ps, %0d reads %s, %0d code jumps, codes per UI %0d (model %.1f), trained %0d, %s",
                     swaps - swaps_before, strobe_skew_ps, reads, reads_ok ? "correct" : "WRONG", dly_jumps,
                     eye[14:8], expected_codes, status[4], codes()));
  endtask

  // a slicer offset beyond the trim: cal_fail naming exactly the slicers out of reach
  task automatic cal_case(string name);
    bit trained;
    int spent;
    logic [15:0] status, cal;
    logic [3:0] expected;
    real step = figure("slicer_thr_step_mv") * 1.0e-3;
    bit clear = 1'b1;
    for (int s = 0; s < 4; s++) begin
      real offset = absolute(afe.slicer_offset(s));
      expected[s] = offset > 31 * step;
      if (offset > 28 * step && offset < 34 * step) clear = 1'b0;
    end
    train(trained, spent, status);
    reg_read(CAL, cal);
    report(name, clear && status[5] && status[3:0] == FAIL && cal[3:0] == expected && spent < TRAIN_LIMIT,
           $sformatf("status %h, CAL %b for offsets %.1f %.1f %.1f %.1f mV (expected %b), %0d cycles", status,
                     cal[4:0], afe.slicer_offset(0) * 1.0e3, afe.slicer_offset(1) * 1.0e3,
                     afe.slicer_offset(2) * 1.0e3, afe.slicer_offset(3) * 1.0e3, expected, spent));
  endtask

  initial begin
    bit trained;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME given");
    if (!$value$plusargs("strobe_skew_ps=%f", strobe_skew_ps)) strobe_skew_ps = 0.0;
    if (!$value$plusargs("read_latency_ui=%f", read_latency_ps)) read_latency_ps = 160.0;
    read_latency_ps *= UI;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "logic_tb: cannot write %s", trace_path);
      $fwrite(trace_fd, "cycle,state,boost,tap,thr_de,thr_do,thr_ee,thr_eo,dly,swap,trim\n");
    end

    // reset from the first picosecond, before the model's first tck edge
    #1 rst = 1'b1;
    repeat (8) @(posedge wclk);
    @(negedge wclk) rst = 1'b0;
    wait_cycles(64);

    case (case_name)
      "main9": begin
        train_and_read("train_9db", 200000, trained);
        if (trained) begin
          ffe_case("ffe_9db");
          turnaround_case("read_write_read");
          phase_case("rck_phase");
          gap_case("idle_gap");
          range_case("range_move");
        end
      end
      "main3": begin
        train_and_read("train_3db", 200000, trained);
        if (trained) ffe_case("ffe_3db");
      end
      "cal": cal_case("cal_fail");
      "lane_train": begin
        train_and_read(case_name, 20000, trained);
        if (trained) model_eyes(case_name);
      end
      default: train_and_read(case_name, 20000, trained);
    endcase

    if (trace_fd != 0) $fclose(trace_fd);
    if (first_highest >= 0) $display("first data word of a user burst: word %0d to %0d", first_lowest, first_highest);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
