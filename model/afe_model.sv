module afe_model
  import model_pkg::*;
(
  // logic side
  input  logic [7:0] txd,
  output logic       tck,
  output logic [3:0] rxe,
  output logic [3:0] rxo,
  output logic       erre,
  output logic       erro,
  output logic       rck,
  input  logic [5:0] vref,
  input  logic [1:0] boost,
  input  logic       cal_en,
  input  logic [4:0] tap,
  input  logic [5:0] thr_de,
  input  logic [5:0] thr_do,
  input  logic [5:0] thr_ee,
  input  logic [5:0] thr_eo,
  input  logic [6:0] dly,
  input  logic       swap,
  input  logic [2:0] trim,
  input  logic [1:0] ffe,
  input  logic       ser_rst,
  input  logic       rx_rst,
  input  logic       tx_en,
  input  logic       oe,
  input  logic       rx_en,
  input  logic       odt_en,

  // pad side: the driver's source level, and the far end's data and strobe at their sources
  output real        dq_drive,
  input  real        dq_far,
  input  logic       dqs_far
);

  timeunit 1ps;
  timeprecision 1fs;

  real pad_step [COUNT], pad_step_hot [COUNT];
  real ctle_step [COUNT], ctle_step_hot [COUNT];
  real ctle_gain, ctle_gain_hot, ctle_limit;
  real rx_delay_ps, available_cold_ps, available_hot_ps;
  real node_e, node_o;
  bit pad_ready;
  logic clk_e, clk_o;
  logic d_e, err_e, d_o, err_o;
  bit d_e_before, d_o_before;

  // write path
  transmitter transmitter (
    .txd, .ser_rst, .tx_en, .oe, .ffe, .tck, .drive(dq_drive)
  );

  // read path
  channel #(.PLUSARG("read_pulse")) read_channel (
    .source(dq_far), .shaped(ctle_step), .shaped_hot(ctle_step_hot), .step(pad_step), .step_hot(pad_step_hot),
    .final_level(), .rest(), .ready(pad_ready)
  );

  ctle ctle (
    .pad_step, .pad_step_hot, .pad_ready, .boost, .out_step(ctle_step), .out_step_hot(ctle_step_hot),
    .gain(ctle_gain), .gain_hot(ctle_gain_hot), .limit(ctle_limit)
  );

  vref_dac vref_dac (.code(vref), .vref());

  dfe_sum sum_e (.tap);
  dfe_sum sum_o (.tap);

  slicer #(.SEED(64'h11)) slicer_de (.thr(thr_de));
  slicer #(.SEED(64'h12)) slicer_ee (.thr(thr_ee));
  slicer #(.SEED(64'h13)) slicer_do (.thr(thr_do));
  slicer #(.SEED(64'h14)) slicer_eo (.thr(thr_eo));

  strobe_path strobe_path (
    .dqs(dqs_far), .rx_en, .dly, .swap, .trim, .clk_e, .clk_o
  );

  deserialiser deserialiser (
    .clk_e, .clk_o, .rx_rst, .d_e, .err_e, .d_o, .err_o, .rxe, .rxo, .erre, .erro, .rck
  );

  initial begin
    real settle_cold, settle_hot;
    {d_e, err_e, d_o, err_o, d_e_before, d_o_before} = '0;
    rx_delay_ps = figure("rx_delay_ps");
    settle_cold = figure("tap_settle_ps") - figure("slicer_resolve_ps");
    settle_hot = figure_hot("tap_settle_ps") - figure_hot("slicer_resolve_ps");
    // a decision must reach the other phase's tap before that phase's edge, one UI on
    available_cold_ps = UI - settle_cold;
    available_hot_ps = UI - settle_hot;
    assert (settle_cold > 0.0 && settle_hot > 0.0 && available_cold_ps > 20.0 && available_hot_ps > 20.0)
      else $fatal(1, "afe_model: tap settles %f ps (0 C) and %f ps (110 C) after the decision", settle_cold, settle_hot);
  end

  function automatic real available_ps();
    return ramp(available_cold_ps, available_hot_ps);
  endfunction

  function automatic real offset_in(real level);
    return ramp(ctle_gain, ctle_gain_hot) * (read_channel.rest_now() - level);
  endfunction

  // CTLE output: G (pad - vref) through the poles and zero, limited at its output swing
  function automatic real ctle_out(real t);
    real linear;
    if (cal_en) return 0.0;
    linear = offset_in(vref_dac.level()) + read_channel.response(t - rx_delay_ps, 1'b1);
    return ctle_limit * $tanh(linear / ctle_limit);
  endfunction

  always @(posedge clk_e) begin
    node_e = sum_e.node(ctle_out($realtime), d_o, d_o_before);
    d_e_before = d_e;
    d_e = slicer_de.decide(node_e, available_ps());
    err_e = slicer_ee.decide(node_e, available_ps());
  end

  always @(posedge clk_o) begin
    node_o = sum_o.node(ctle_out($realtime), d_e, d_e_before);
    d_o_before = d_o;
    d_o = slicer_do.decide(node_o, available_ps());
    err_o = slicer_eo.decide(node_o, available_ps());
  end

  // inner eye at the even summing node over a PRBS7 period, each bit's DFE tap from the bit
  // before: the opening at the best delay from a bit's launch at the far end
  function automatic real slicer_eye(output real best_delay_ps);
    bit [PRBS_PERIOD-1:0] bits = prbs7_period();
    real levels [PRBS_PERIOD];
    real vddq = figure("vddq");
    real best = -1.0;
    for (int n = 0; n < PRBS_PERIOD; n++) levels[n] = bits[n] ? vddq : 0.0;
    for (int step = 0; step < 16 * PER_UI; step++) begin
      real tau = step * UI / PER_UI;
      real high = 1.0e9, low = -1.0e9;
      for (int n = 0; n < PRBS_PERIOD; n++) begin
        real u = offset_in(vref_dac.level()) + read_channel.periodic(levels, n, tau - rx_delay_ps, 1'b1);
        real y = sum_e.node(ctle_limit * $tanh(u / ctle_limit), bits[(n + PRBS_PERIOD - 1) % PRBS_PERIOD],
                            bits[(n + PRBS_PERIOD - 3) % PRBS_PERIOD]);
        if (bits[n]) high = (y < high) ? y : high;
        else low = (y > low) ? y : low;
      end
      if (high - low > best) begin
        best = high - low;
        best_delay_ps = tau;
      end
    end
    return best;
  endfunction

  // cursors of one far-end bit at the CTLE output, a UI apart, at the delay that opens the
  // peak-distortion eye most with one DFE tap; the eyes count cursors from -2 to 27
  function automatic void ctle_cursors(output real h0, output real h1, output real eye_dfe, output real eye_plain);
    real vddq = figure("vddq");
    eye_dfe = -1.0e9;
    eye_plain = -1.0e9;
    for (int step = 0; step < 16 * PER_UI; step++) begin
      real tau = step * UI / PER_UI;
      real main = pulse(tau, vddq);
      real first = pulse(tau + UI, vddq);
      real others = 0.0;
      for (int k = -2; k <= 27; k++)
        if (k != 0 && k != 1) others += absolute(pulse(tau + k * UI, vddq));
      if (main - others - absolute(first) > eye_plain) eye_plain = main - others - absolute(first);
      if (main - others > eye_dfe) begin
        eye_dfe = main - others;
        h0 = main;
        h1 = first;
      end
    end
  endfunction

  function automatic real pulse(real tau, real amplitude);
    return amplitude * (read_channel.lookup(tau, 1'b1) - read_channel.lookup(tau - UI, 1'b1));
  endfunction

  function automatic real slicer_offset(int which);
    case (which)
      0: return slicer_de.total_offset();
      1: return slicer_do.total_offset();
      2: return slicer_ee.total_offset();
      default: return slicer_eo.total_offset();
    endcase
  endfunction

  function automatic longint unsigned late_decisions();
    return slicer_de.late + slicer_do.late + slicer_ee.late + slicer_eo.late;
  endfunction

  always @(tap or thr_de or thr_do or thr_ee or thr_eo or cal_en)
    assert (!$isunknown({tap, thr_de, thr_do, thr_ee, thr_eo, cal_en})) else $error("afe_model: code unknown");

  // the read channel's table holds the 60 ohm ODT, so a read without it is outside the model
  always @(posedge clk_e) assert (odt_en && !oe) else $error("afe_model: read with odt_en %b, oe %b", odt_en, oe);

endmodule
