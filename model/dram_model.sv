module dram_model
  import model_pkg::*;
#(
  parameter longint unsigned SEED = 64'h21
) (
  input  real        dq_drive,
  input  logic       write,
  input  logic       read,
  input  logic [1:0] far_mode,
  output real        dq_far,
  output logic       dqs_far
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int PREAMBLE_UI = 16;
  localparam int MEMORY = 4096;
  localparam int EYE_UI = 4 * PRBS_PERIOD;
  localparam int EYE_STEPS = 2 * PER_UI + 1;

  real write_step [COUNT], write_step_hot [COUNT];
  real vddq;
  real write_phase_ps, vref_dq, read_skew_ps, strobe_duty, rj_ui, dj_ui, noise_mv;
  real data_lag_ps;
  real lagged [$];
  bit configured;
  longint unsigned state;
  bit memory [MEMORY];
  int written;
  int replayed;
  real lowest_one [EYE_STEPS];
  real highest_zero [EYE_STEPS];
  bit references [4];
  int eye_count;

  channel #(.PLUSARG("write_pulse")) write_channel (
    .source(dq_drive), .shaped(write_step), .shaped_hot(write_step_hot), .step(write_step), .step_hot(write_step_hot),
    .final_level(), .rest(), .ready()
  );

  prbs7_checker prbs ();

  initial begin
    state = SEED;
    prbs_state = 7'h7f;
    dqs_far = 1'b0;
    configured = 1'b0;
    written = 0;
    replayed = 0;
    vddq = figure("vddq");
    rj_ui = figure("rj_ui");
    dj_ui = figure("dj_ui");
    noise_mv = figure("noise_mv");
    if (!$value$plusargs("read_skew_ps=%f", read_skew_ps)) read_skew_ps = 0.0;
    if (!$value$plusargs("strobe_duty=%f", strobe_duty)) strobe_duty = 0.5;
    if (!$value$plusargs("data_lag_ps=%f", data_lag_ps)) data_lag_ps = 0.0;
    assert (data_lag_ps >= 0.0 && data_lag_ps < 4.0 * UI) else $fatal(1, "dram_model: data lag %f ps", data_lag_ps);
    assert (strobe_duty > 0.4 && strobe_duty < 0.6) else $fatal(1, "dram_model: strobe duty %f", strobe_duty);
    dq_far = vddq;
    eye_count = 0;
    foreach (lowest_one[j]) begin
      lowest_one[j] = 1.0e9;
      highest_zero[j] = -1.0e9;
    end
  end

  // the receiver's phase on the grid and its VrefDQ, set once before any write
  function automatic void configure(real phase_ps, real level_v);
    assert (!configured) else $fatal(1, "dram_model: the write receiver is set once, before the run");
    assert (phase_ps >= 0.0 && phase_ps < UI) else $fatal(1, "dram_model: write phase %f ps", phase_ps);
    assert (level_v > 0.5 * vddq && level_v < vddq) else $fatal(1, "dram_model: VrefDQ %f V", level_v);
    write_phase_ps = phase_ps;
    vref_dq = level_v;
    configured = 1'b1;
  endfunction

  function automatic real draw();
    state = xorshift(state);
    return unit(state);
  endfunction

  // write receiver, one decision a UI at its fixed phase
  always @(posedge write) assert (configured) else $fatal(1, "dram_model: write before the receiver is set");

  initial begin
    longint k;
    wait (configured);
    k = longint'($ceil(($realtime - write_phase_ps) / UI));
    forever begin
      real jitter, v;
      bit decision;
      #(k * UI + write_phase_ps - $realtime);
      if (write) begin
        jitter = normal(draw(), draw()) * rj_ui * UI + (draw() > 0.5 ? 0.5 : -0.5) * dj_ui * UI;
        v = write_channel.pad($realtime + jitter) + normal(draw(), draw()) * noise_mv * 1.0e-3;
        decision = v > vref_dq;
        prbs.take(decision);
        memory[written % MEMORY] = decision;
        written++;
        if (prbs.locked && prbs.bits > 64 && eye_count < EYE_UI) monitor(k);
      end
      k++;
    end
  end

  // noise-free pad voltage from one UI before to one UI after the receiver's phase, two UI back
  // so that every source change it needs has happened; the checker's reference labels each bit
  function automatic void monitor(longint k);
    real centre = (k - 2) * UI + write_phase_ps;
    bit reference = references[2'((k - 2) % 4)];
    references[2'(k % 4)] = prbs.expected;
    if (prbs.bits < 68) return;
    for (int j = 0; j < EYE_STEPS; j++) begin
      real v = write_channel.pad(centre + (j - PER_UI) * UI / PER_UI);
      if (reference) lowest_one[j] = (v < lowest_one[j]) ? v : lowest_one[j];
      else highest_zero[j] = (v > highest_zero[j]) ? v : highest_zero[j];
    end
    eye_count++;
  endfunction

  // inner height of the monitored eye at its best offset, and its width at one level
  function automatic real write_eye_seen(input real height_v, output real width_ui, output real offset_ps);
    int best = 0, left, right;
    real level;
    assert (eye_count > 0) else $fatal(1, "dram_model: no write eye was monitored");
    for (int j = 1; j < EYE_STEPS; j++)
      if (lowest_one[j] - highest_zero[j] > lowest_one[best] - highest_zero[best]) best = j;
    level = (lowest_one[best] + highest_zero[best]) / 2.0;
    left = best;
    right = best;
    while (left > 0 && lowest_one[left-1] - level >= height_v / 2 && level - highest_zero[left-1] >= height_v / 2) left--;
    while (right < EYE_STEPS - 1 && lowest_one[right+1] - level >= height_v / 2 && level - highest_zero[right+1] >= height_v / 2) right++;
    width_ui = (lowest_one[best] - highest_zero[best] >= height_v) ? (right - left + 1) / real'(PER_UI) : 0.0;
    offset_ps = (best - PER_UI) * UI / PER_UI;
    return lowest_one[best] - highest_zero[best];
  endfunction

  // read driver and strobe, on the DRAM's own grid
  function automatic bit pattern(longint n);
    case (far_mode)
      2'd1: return 1'((16'h00ff >> (n % 16)) & 16'h1);
      2'd2: return prbs_next();
      default: begin
        bit b = memory[replayed % MEMORY];
        replayed++;
        return b;
      end
    endcase
  endfunction

  bit [6:0] prbs_state;
  function automatic bit prbs_next();
    bit out = prbs_state[6];
    prbs_state = prbs7_step(prbs_state);
    return out;
  endfunction

  initial begin
    automatic longint k = 0;
    automatic longint start = 0;
    automatic bit reading = 1'b0;
    real level;
    forever begin
      #(k * UI + read_skew_ps - $realtime);
      if (read && !reading) begin
        reading = 1'b1;
        start = k + longint'(PREAMBLE_UI) + (k + longint'(PREAMBLE_UI)) % 2;
      end else if (!read && reading) reading = 1'b0;
      if (reading && k >= start) begin
        level = pattern(k - start) ? vddq : 0.0;
        if ((k - start) % 2 == 0) dqs_far = 1'b1;
      end else level = reading ? 0.0 : vddq;
      if (data_lag_ps == 0.0) dq_far = level;
      else lagged.push_back(level);
      k++;
    end
  end

  // data trailing the strobe by data_lag_ps, as where the strobe's path is the shorter
  initial begin
    automatic longint k = 0;
    #1;
    if (data_lag_ps > 0.0)
      forever begin
        #(k * UI + read_skew_ps + data_lag_ps - $realtime);
        if (lagged.size() > 0) dq_far = lagged.pop_front();
        k++;
      end
  end

  always @(posedge dqs_far) begin
    #(strobe_duty * 2 * UI);
    dqs_far = 1'b0;
  end

  // noise-free write eye at the pad over a PRBS7 period with the driver's post tap:
  // inner height at the best delay from a bit's launch, and the width at one level
  function automatic real write_eye(input real post, input real height_v, output real width_ui,
                                    output real best_delay_ps);
    bit [PRBS_PERIOD-1:0] bits = prbs7_period();
    real levels [PRBS_PERIOD];
    real heights [16 * PER_UI];
    real middles [16 * PER_UI];
    real best = -1.0;
    int at = 0, left, right;
    real level;
    for (int n = 0; n < PRBS_PERIOD; n++)
      levels[n] = vddq * ((1.0 - post) * bits[n] + post * (1.0 - bits[(n + PRBS_PERIOD - 1) % PRBS_PERIOD]));
    for (int step = 0; step < 16 * PER_UI; step++) begin
      real high = 1.0e9, low = -1.0e9;
      for (int n = 0; n < PRBS_PERIOD; n++) begin
        real v = write_channel.rest_now() + write_channel.periodic(levels, n, step * UI / PER_UI, 1'b0);
        if (bits[n]) high = (v < high) ? v : high;
        else low = (v > low) ? v : low;
      end
      heights[step] = high - low;
      middles[step] = (high + low) / 2.0;
      if (heights[step] > best) begin
        best = heights[step];
        at = step;
      end
    end
    best_delay_ps = at * UI / PER_UI;
    level = middles[at];
    // width at one level, as a DRAM with one VrefDQ sees it
    left = at;
    right = at;
    while (left > 0 && opening(levels, bits, left - 1, level) >= height_v) left--;
    while (right < 16 * PER_UI - 1 && opening(levels, bits, right + 1, level) >= height_v) right++;
    width_ui = (best >= height_v) ? (right - left + 1) / real'(PER_UI) : 0.0;
    return best;
  endfunction

  // twice the smaller distance of the bits from one level, at one delay
  function automatic real opening(real levels [PRBS_PERIOD], bit [PRBS_PERIOD-1:0] bits, int step, real level);
    real margin = 1.0e9;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      real v = write_channel.rest_now() + write_channel.periodic(levels, n, step * UI / PER_UI, 1'b0);
      real distance = bits[n] ? v - level : level - v;
      margin = (distance < margin) ? distance : margin;
    end
    return 2.0 * margin;
  endfunction

  function automatic real pad_mid();
    return write_channel.rest_now() + write_channel.final_now() * vddq / 2.0;
  endfunction

  always @(far_mode) assert (far_mode != 2'd3) else $error("dram_model: far_mode 3 is not a pattern");

endmodule
