// t_edge = channel crossing (duty) + line delay (dly) + jitter, the line's delay interpolated
// between the table's codes; clk_o adds the skew and trim of ck_split; swap hands each clock the
// other strobe edge two rising edges later
module strobe_path
  import model_pkg::*;
#(
  parameter longint unsigned SEED = 64'h5
) (
  input  logic       dqs,
  input  logic       rx_en,
  input  logic [6:0] dly,
  input  logic       swap,
  input  logic [2:0] trim,
  output logic       clk_e,
  output logic       clk_o
);

  timeunit 1ps;
  timeprecision 1fs;

  real duties [$];
  real rise_delays [$];
  real fall_delays [$];
  // line delay at every LINE_STEP-th code and at 127, [0] at 0 C and [1] at 110 C
  localparam int LINE_STEP = 16;
  localparam int LINE_POINTS = 128 / LINE_STEP + 1;
  real line_ps [2][LINE_POINTS];
  real skew0_ps [2], trim_step_ps [2];
  real rj_ui, dj_ui;
  real duty;
  real last_rise;
  real last_clk_e;
  bit [1:0] swap_sync;
  int since_change;
  longint unsigned state;

  initial begin
    string path, line;
    int fd;
    real d, r, f;
    clk_e = 1'b0;
    clk_o = 1'b0;
    duty = 0.5;
    last_rise = -1.0e9;
    last_clk_e = -1.0e9;
    swap_sync = 2'b00;
    since_change = 99;
    state = SEED;
    if (!$value$plusargs("strobe_table=%s", path)) $fatal(1, "strobe_path: no +strobe_table=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "strobe_path: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%f %f %f", d, r, f) != 3) $fatal(1, "strobe_path: %s holds a garbled row", path);
      duties.push_back(d);
      rise_delays.push_back(r);
      fall_delays.push_back(f);
    end
    $fclose(fd);
    assert (duties.size() >= 2) else $fatal(1, "strobe_path: %s holds fewer than two duties", path);
    for (int hot = 0; hot < 2; hot++) begin
      for (int k = 0; k < LINE_POINTS; k++) begin
        automatic string name = $sformatf("dly_code%0d_ps", k < LINE_POINTS - 1 ? k * LINE_STEP : 127);
        line_ps[hot][k] = (hot != 0) ? figure_hot(name) : figure(name);
        if (k > 0)
          assert (line_ps[hot][k] > line_ps[hot][k-1] && line_ps[hot][k] - line_ps[hot][k-1] < 3.0 * LINE_STEP)
            else $fatal(1, "strobe_path: line delay %f ps at %s after %f ps", line_ps[hot][k], name, line_ps[hot][k-1]);
      end
      assert (line_ps[hot][LINE_POINTS-1] - line_ps[hot][0] > UI)
        else $fatal(1, "strobe_path: dly range %f ps is under one UI", line_ps[hot][LINE_POINTS-1] - line_ps[hot][0]);
      skew0_ps[hot] = (hot != 0) ? figure_hot("trim_skew0_ps") : figure("trim_skew0_ps");
      trim_step_ps[hot] = (hot != 0) ? figure_hot("trim_step_ps") : figure("trim_step_ps");
      assert (trim_step_ps[hot] > 0.0 && absolute(skew0_ps[hot]) < 20.0)
        else $fatal(1, "strobe_path: trim %f ps, skew %f ps", trim_step_ps[hot], skew0_ps[hot]);
    end
    rj_ui = figure("rj_ui");
    dj_ui = figure("dj_ui");
    assert (rj_ui >= 0.0 && rj_ui < 0.1 && dj_ui >= 0.0 && dj_ui < 0.2) else $fatal(1, "strobe_path: jitter out of range");
  end

  function automatic real channel_delay(bit rising);
    int i;
    real x;
    if (duty <= duties[0]) return rising ? rise_delays[0] : fall_delays[0];
    for (i = 1; i < duties.size() - 1 && duties[i] < duty; i++) ;
    if (duty >= duties[i]) return rising ? rise_delays[i] : fall_delays[i];
    x = (duty - duties[i-1]) / (duties[i] - duties[i-1]);
    return rising ? rise_delays[i-1] + x * (rise_delays[i] - rise_delays[i-1])
                  : fall_delays[i-1] + x * (fall_delays[i] - fall_delays[i-1]);
  endfunction

  function automatic real draw();
    state = xorshift(state);
    return unit(state);
  endfunction

  // random jitter, and deterministic jitter as a dual Dirac of +/- half its peak to peak
  function automatic real jitter();
    real rj = normal(draw(), draw()) * rj_ui * UI;
    real dj = (draw() > 0.5 ? 0.5 : -0.5) * dj_ui * UI;
    return rj + dj;
  endfunction

  function automatic real line_delay(int code, int hot);
    int k = code / LINE_STEP;
    int low = k * LINE_STEP;
    int high = (k + 1 < LINE_POINTS - 1) ? low + LINE_STEP : 127;
    if (k >= LINE_POINTS - 1) return line_ps[hot][LINE_POINTS-1];
    return line_ps[hot][k] + (line_ps[hot][k+1] - line_ps[hot][k]) * (code - low) / real'(high - low);
  endfunction

  function automatic real delay_now(int code);
    return ramp(line_delay(code, 0), line_delay(code, 1));
  endfunction

  task automatic launch(bit rising);
    real when = channel_delay(rising) + ramp(line_delay(int'(dly), 0), line_delay(int'(dly), 1)) + jitter();
    if (rising ^ swap_sync[1]) begin
      clk_e <= #(when) 1'b1;
      clk_e <= #(when + UI) 1'b0;
    end else begin
      when += ramp(skew0_ps[0], skew0_ps[1]) + trim * ramp(trim_step_ps[0], trim_step_ps[1]);
      clk_o <= #(when) 1'b1;
      clk_o <= #(when + UI) 1'b0;
    end
  endtask

  always @(posedge dqs) begin
    last_rise = $realtime;
    if (swap_sync[1] != swap_sync[0]) since_change = 0;
    else if (since_change < 99) since_change++;
    swap_sync = {swap_sync[0], swap};
    if (rx_en) launch(1'b1);
  end

  always @(negedge dqs) begin
    if ($realtime - last_rise < 2 * UI) duty = ($realtime - last_rise) / (2 * UI);
    if (rx_en) launch(1'b0);
  end

  // clocks' order: clk_o samples about one UI after clk_e, except around a swap or a code change
  always @(posedge clk_e) last_clk_e = $realtime;
  always @(posedge clk_o)
    if (since_change > 8 && $realtime - last_clk_e < 4 * UI)
      assert ($realtime - last_clk_e > 0.6 * UI && $realtime - last_clk_e < 1.4 * UI)
        else $error("strobe_path: clk_o %f ps after clk_e", $realtime - last_clk_e);

  always @(dly or trim or swap) begin
    assert (!$isunknown({dly, trim, swap})) else $error("strobe_path: code unknown");
    since_change = 0;
  end

endmodule
