module tb_link;

  timeunit 1ps;
  timeprecision 1fs;
  import model_pkg::*;

  logic [7:0] txd;
  logic tck, rck, erre, erro;
  logic [3:0] rxe, rxo;
  logic [5:0] vref = 6'd32;
  logic [1:0] boost = 2'd2;
  logic cal_en = 1'b0;
  logic [4:0] tap = '0;
  logic [5:0] thr_de = 6'd32, thr_do = 6'd32, thr_ee = 6'd32, thr_eo = 6'd32;
  logic [6:0] dly = '0;
  logic swap = 1'b0;
  logic [2:0] trim = 3'd4;
  logic [1:0] ffe = 2'd2;
  logic ser_rst = 1'b1, rx_rst = 1'b1, tx_en = 1'b0, oe = 1'b0, rx_en = 1'b0, odt_en = 1'b0;
  real dq_drive, dq_far;
  logic dqs_far;
  logic write = 1'b0, read = 1'b0;
  logic [1:0] far_mode = 2'd2;

  afe_model afe (.*);
  dram_model dram (.dq_drive, .write, .read, .far_mode, .dq_far, .dqs_far);
  prbs7_checker read_checker ();

  longint unsigned bits_target, scan_bits;
  longint unsigned even_errors, odd_errors, error_highs, error_samples;
  bit reading;
  real dly_step, trim_step;

  // logic stand-ins: PRBS7 words on tck, and the read words in time order on rck
  bit [6:0] tx_state;
  always @(posedge tck) begin
    logic [7:0] word;
    for (int i = 0; i < 8; i++) begin
      word[i] = tx_state[6];
      tx_state = prbs7_step(tx_state);
    end
    txd <= word;
  end

  always @(posedge rck) if (reading) begin
    error_highs += 64'(erre) + 64'(erro);
    error_samples += 2;
    for (int i = 0; i < 4; i++) begin
      automatic longint unsigned earlier = read_checker.errors;
      read_checker.take(rxe[i]);
      if (read_checker.errors > earlier) even_errors++;
      earlier = read_checker.errors;
      read_checker.take(rxo[i]);
      if (read_checker.errors > earlier) odd_errors++;
    end
  end

  task automatic wait_ui(longint count);
    #(count * UI);
  endtask

  // one code a step, as centring moves it: a jump leaves pulses of the old delay in the line
  task automatic move_dly(logic [6:0] code);
    while (dly != code) begin
      dly = (dly < code) ? dly + 7'd1 : dly - 7'd1;
      wait_ui(8);
    end
  endtask

  task automatic count_read(longint unsigned count, output longint unsigned even, output longint unsigned odd);
    read_checker.restart();
    even_errors = 0;
    odd_errors = 0;
    while (read_checker.bits < count || !read_checker.locked) wait_ui(64);
    even = even_errors;
    odd = odd_errors;
  endtask

  // error-free run of strobe delay codes: widest run of both phases, and each phase's own
  task automatic scan(output int centre, output int left, output int right, output int centre_even,
                      output int centre_odd);
    bit clean [128], clean_even [128], clean_odd [128];
    for (int code = 0; code < 128; code++) begin
      longint unsigned even, odd;
      move_dly(7'(code));
      wait_ui(32);
      count_read(scan_bits, even, odd);
      clean[code] = (even == 0 && odd == 0);
      clean_even[code] = (even == 0);
      clean_odd[code] = (odd == 0);
    end
    widest(clean, left, right);
    centre = (left + right) / 2;
    centre_even = run_centre(clean_even, centre);
    centre_odd = run_centre(clean_odd, centre);
  endtask

  // centre of the clean run that holds a code, or of the nearest one: the line spans two UI,
  // so a phase can show two eyes
  function automatic int run_centre(bit clean [128], int code);
    int best = -1, distance = 999;
    for (int left = 0; left < 128; left++) begin
      int right = left;
      if (!clean[left] || (left > 0 && clean[left-1])) continue;
      while (right < 127 && clean[right+1]) right++;
      if ((code >= left && code <= right ? 0 : (code < left ? left - code : code - right)) < distance) begin
        distance = (code >= left && code <= right) ? 0 : (code < left ? left - code : code - right);
        best = (left + right) / 2;
      end
    end
    return best < 0 ? code : best;
  endfunction

  // widest run of clean codes; a run that reaches either end of the line has an edge the scan
  // never saw, so it counts only when there is no other
  function automatic void widest(bit clean [128], output int left, output int right);
    int start = -1;
    bit inner = 1'b0;
    left = 0;
    right = -1;
    for (int code = 0; code <= 128; code++) begin
      if (code < 128 && clean[code]) begin
        if (start < 0) start = code;
      end else if (start >= 0) begin
        automatic bit touches = (start == 0 || code == 128);
        if ((!touches && (!inner || code - 1 - start > right - left)) || (touches && !inner && code - 1 - start > right - left)) begin
          left = start;
          right = code - 1;
          inner = !touches;
        end
        start = -1;
      end
    end
  endfunction

  function automatic logic [5:0] threshold_code(real level_v, real step_mv);
    int magnitude = int'($floor(absolute(level_v) * 1.0e3 / step_mv + 0.5));
    if (magnitude > 31) magnitude = 31;
    return level_v >= 0.0 ? 6'(32 + magnitude) : 6'(magnitude);
  endfunction

  // clean at one strobe delay code, over scan_bits
  task automatic clean_at(int code, output bit clean);
    longint unsigned even, odd;
    move_dly(7'(code));
    wait_ui(32);
    count_read(scan_bits, even, odd);
    clean = (even == 0 && odd == 0);
  endtask

  // the first failing code beyond the clean run that holds the centre, searched from the old
  // one: inward while the code before it fails, then outward while the next is clean
  task automatic track_edge(int centre, int old_edge, int direction, output int found);
    int code = old_edge - direction;
    bit clean;
    if (code < 0 || code > 127) code = centre;
    forever begin
      if (code == centre) break;
      clean_at(code, clean);
      if (clean) break;
      code -= direction;
    end
    forever begin
      if (code + direction < 0 || code + direction > 127) break;
      clean_at(code + direction, clean);
      if (!clean) break;
      code += direction;
    end
    found = code + direction;
  endtask

  // distance in UI from the sampling code to a failing code, with the line's present delays
  function automatic real margin_to(int centre, int found);
    int code = found < 0 ? 0 : (found > 127 ? 127 : found);
    return absolute(afe.strobe_path.delay_now(code) - afe.strobe_path.delay_now(centre)) / UI;
  endfunction

  function automatic bit interior(int code, int top);
    return code > 0 && code < top;
  endfunction

  function automatic bit threshold_inside(logic [5:0] code);
    return code[4:0] != 5'd31;
  endfunction

  initial begin
    real post, write_height, write_width, write_delay, write_offset, read_height, read_delay;
    real h0, h1, eye_dfe, eye_plain, thr_step, tap_step, gain;
    real cursors [3][4];
    longint unsigned write_errors, write_bits, read_errors, read_bits, even, odd;
    int centre, left, right, centre_even, centre_odd, segments, best;
    real margin_left, margin_right, margin_worst;
    bit codes_inside;
    string channel_name;

    tx_state = 7'h7f;
    txd = '0;
    {even_errors, odd_errors, error_highs, error_samples} = '0;
    reading = 1'b0;
    if (!$value$plusargs("bits=%d", bits_target)) bits_target = 200000;
    if (!$value$plusargs("scan_bits=%d", scan_bits)) scan_bits = 2000;
    if (!$value$plusargs("channel=%s", channel_name)) channel_name = "9";
    // with +ramp_segments=N the long runs ramp from 0 C to 110 C, and the read run stops N times
    // to track the eye's edges and recentre the strobe, as centring does in idle gaps
    if (!$value$plusargs("ramp_segments=%d", segments)) segments = 0;
    thr_step = figure("slicer_thr_step_mv");
    tap_step = figure("tap_step_mv");
    gain = figure("summer_gain");
    dly_step = figure("dly_step_ps");
    trim_step = figure("trim_step_ps");
    ramp_hold(0.0);
    wait_ui(16);

    // write: the DRAM's receiver phase from the write eye's best delay, VrefDQ at the mid level
    post = ffe == 0 ? 0.0 : figure($sformatf("ffe_step%0d_pct", ffe)) / 100.0;
    void'(dram.write_eye(post, 0.05, write_width, write_delay));
    dram.configure(write_delay - UI * $floor(write_delay / UI), dram.pad_mid());
    tx_en = 1'b1;
    oe = 1'b1;
    ser_rst = 1'b0;
    wait_ui(400);
    write = 1'b1;
    if (segments > 0) ramp_move(1.0, bits_target * UI);
    while (dram.prbs.bits < bits_target || !dram.prbs.locked) wait_ui(64);
    write = 1'b0;
    write_errors = dram.prbs.errors;
    write_bits = dram.prbs.bits;
    ramp_hold(0.0);
    write_height = dram.write_eye_seen(0.05, write_width, write_offset);
    tx_en = 1'b0;
    oe = 1'b0;

    // read: the CTLE's cursors at each code; the best eye with one tap among the codes whose first
    // post-cursor the tap can cancel, since the tap only subtracts
    best = -1;
    for (int code = 0; code < 3; code++) begin
      boost = 2'(code);
      #1;
      afe.ctle_cursors(cursors[code][0], cursors[code][1], cursors[code][2], cursors[code][3]);
      $display("ctle code %0d: h0 %.1f mV, h1 %.1f mV, eye with one tap %.1f mV, without %.1f mV", code,
               cursors[code][0] * 1.0e3, cursors[code][1] * 1.0e3, cursors[code][2] * 1.0e3, cursors[code][3] * 1.0e3);
      if (cursors[code][1] >= 0.0 && (best < 0 || cursors[code][2] > cursors[best][2])) best = code;
    end
    if (segments == 0) best = 2;
    else if (best < 0) best = 0;
    boost = 2'(best);
    #1;
    h0 = cursors[best][0];
    h1 = cursors[best][1];
    eye_dfe = cursors[best][2];
    eye_plain = cursors[best][3];
    begin
      automatic int code = int'($floor(gain * h1 * 1.0e3 / tap_step + 0.5));
      tap = 5'(code < 0 ? 0 : code > 31 ? 31 : code);
      // a code given on the command line, such as the lane's, overrides the cursor's
      if ($value$plusargs("tap=%d", code)) tap = 5'(code);
    end
    thr_de = threshold_code(-afe.slicer_offset(0), thr_step);
    thr_do = threshold_code(-afe.slicer_offset(1), thr_step);
    thr_ee = threshold_code(gain * h0 / 2.0 - afe.slicer_offset(2), thr_step);
    thr_eo = threshold_code(gain * h0 / 2.0 - afe.slicer_offset(3), thr_step);
    odt_en = 1'b1;
    rx_en = 1'b1;
    read = 1'b1;
    wait_ui(4);
    rx_rst = 1'b0;
    wait_ui(400);
    reading = 1'b1;

    scan(centre, left, right, centre_even, centre_odd);
    $display("scan at trim 4: codes %0d..%0d, even centre %0d, odd centre %0d", left, right, centre_even, centre_odd);
    begin
      automatic int moved = 4 + int'($floor((centre_odd - centre_even) * dly_step / trim_step + 0.5));
      trim = 3'(moved < 0 ? 0 : moved > 7 ? 7 : moved);
    end
    scan(centre, left, right, centre_even, centre_odd);
    margin_left = margin_to(centre, left - 1);
    margin_right = margin_to(centre, right + 1);
    margin_worst = margin_left < margin_right ? margin_left : margin_right;
    codes_inside = interior(int'(vref), 63) && interior(int'(tap), 31) && interior(int'(trim), 7) && interior(centre, 127)
                   && threshold_inside(thr_de) && threshold_inside(thr_do) && threshold_inside(thr_ee)
                   && threshold_inside(thr_eo);
    $display("trained at fraction 0: dly %0d (eye %0d..%0d), margin %.3f / %.3f UI", centre, left, right,
             margin_left, margin_right);
    move_dly(7'(centre));
    wait_ui(32);
    error_highs = 0;
    error_samples = 0;

    if (segments == 0) begin
      count_read(bits_target, even, odd);
      read_errors = even + odd;
      read_bits = read_checker.bits;
    end else begin
      // each segment carries the ramp on by 1/N at the centre code; then, with the temperature
      // held, both edges are found again, the margin at the code that ran is taken, and the
      // strobe moves to the new centre
      automatic longint unsigned share = (bits_target + longint'(segments) - 1) / longint'(segments);
      automatic int left_edge = left - 1, right_edge = right + 1;
      read_errors = 0;
      read_bits = 0;
      for (int k = 1; k <= segments; k++) begin
        ramp_move(real'(k) / segments, share * UI);
        count_read(share, even, odd);
        read_errors += even + odd;
        read_bits += read_checker.bits;
        ramp_hold(real'(k) / segments);
        track_edge(centre, left_edge, -1, left_edge);
        track_edge(centre, right_edge, 1, right_edge);
        margin_left = margin_to(centre, left_edge);
        margin_right = margin_to(centre, right_edge);
        if (margin_left < margin_worst) margin_worst = margin_left;
        if (margin_right < margin_worst) margin_worst = margin_right;
        $display("ramp %.3f: eye %0d..%0d, margin at dly %0d %.3f / %.3f UI, %0d errors so far", real'(k) / segments,
                 left_edge + 1, right_edge - 1, centre, margin_left, margin_right, read_errors);
        centre = (left_edge + right_edge) / 2;
        codes_inside &= interior(centre, 127);
        move_dly(7'(centre));
        wait_ui(32);
      end
    end
    read_height = afe.slicer_eye(read_delay);
    ramp_hold(0.0);

    if (segments > 0)
      $display("model ramp, channel%s: 0 C (%s) to 110 C (%s) in each direction, read run in %0d segments",
               channel_name, parameter_file(), hot_parameter_file(), segments);
    else $display("model self-test, channel%s, %s", channel_name, parameter_file());
    $display("assumed: RJ %.3f UI rms, DJ %.3f UI dual Dirac, noise %.1f mV rms at each slicer and the DRAM receiver",
             figure("rj_ui"), figure("dj_ui"), figure("noise_mv"));
    $display("seeds: slicers 0x11..0x14, strobe 0x5, DRAM 0x21; read skew 0 ps");
    $display("codes: boost %0d vref %0d tap %0d ffe %0d thr_de %0d thr_do %0d thr_ee %0d thr_eo %0d trim %0d dly %0d",
             boost, vref, tap, ffe, thr_de, thr_do, thr_ee, thr_eo, trim, dly);
    $display("write_errors = %0d", write_errors);
    $display("write_bits = %0d", write_bits);
    $display("write_eye_mv = %.1f", write_height * 1.0e3);
    $display("write_eye_ui = %.3f", write_width);
    $display("write_eye_offset_ps = %.1f", write_offset);
    $display("read_errors = %0d", read_errors);
    $display("read_bits = %0d", read_bits);
    $display("read_eye_mv = %.1f", read_height * 1.0e3);
    $display("read_eye_delay_ps = %.1f", read_delay);
    $display("error_slicer_high = %.3f", real'(error_highs) / error_samples);
    $display("ctle_h0_mv = %.1f", h0 * 1.0e3);
    $display("ctle_h1_mv = %.1f", h1 * 1.0e3);
    $display("ctle_eye_dfe_mv = %.1f", eye_dfe * 1.0e3);
    $display("ctle_eye_plain_mv = %.1f", eye_plain * 1.0e3);
    $display("dly_eye_codes = %0d..%0d", left, right);
    $display("strobe_margin_ui = %.3f", margin_worst);
    $display("codes_in_range = %0d", codes_inside);
    $display("late_decisions = %0d", afe.late_decisions());
    assert (write_errors == 0 && read_errors == 0) else $error("tb_link: %0d write and %0d read errors", write_errors, read_errors);
    assert (write_bits >= bits_target && read_bits >= bits_target) else $error("tb_link: fewer bits than asked");
    assert (margin_worst >= 0.2) else $error("tb_link: strobe margin under 0.2 UI");
    $finish;
  end

endmodule
