// H(s) = G (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)); code 0 switches the degeneration
// capacitors off and keeps only G / (1 + s/wp2). The step table is shaped once per code at each
// end of the temperature ramp.
module ctle
  import model_pkg::*;
(
  input  real        pad_step [COUNT],
  input  real        pad_step_hot [COUNT],
  input  bit         pad_ready,
  input  logic [1:0] boost,
  output real        out_step [COUNT],
  output real        out_step_hot [COUNT],
  output real        gain,
  output real        gain_hot,
  output real        limit
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real DT = UI / PER_UI;

  // [0] at 0 C, [1] at 110 C
  real gain_db [2][3];
  real zero_ghz [2][3];
  real pole1_ghz [2], pole2_ghz [2];

  initial begin
    for (int hot = 0; hot < 2; hot++) begin
      gain_db[hot][0] = (hot != 0) ? figure_hot("ctle_gain0_db") : figure("ctle_gain0_db");
      gain_db[hot][1] = (hot != 0) ? figure_hot("ctle_gain1_db") : figure("ctle_gain1_db");
      gain_db[hot][2] = (hot != 0) ? figure_hot("ctle_gain2_db") : figure("ctle_gain2_db");
      zero_ghz[hot][0] = 0.0;
      zero_ghz[hot][1] = (hot != 0) ? figure_hot("ctle_zero1_ghz") : figure("ctle_zero1_ghz");
      zero_ghz[hot][2] = (hot != 0) ? figure_hot("ctle_zero2_ghz") : figure("ctle_zero2_ghz");
      pole1_ghz[hot] = (hot != 0) ? figure_hot("ctle_pole1_ghz") : figure("ctle_pole1_ghz");
      pole2_ghz[hot] = (hot != 0) ? figure_hot("ctle_pole2_ghz") : figure("ctle_pole2_ghz");
      assert (zero_ghz[hot][2] < zero_ghz[hot][1] && zero_ghz[hot][1] < pole1_ghz[hot] && pole1_ghz[hot] < pole2_ghz[hot])
        else $fatal(1, "ctle: zeros %f, %f GHz and poles %f, %f GHz out of order",
                    zero_ghz[hot][2], zero_ghz[hot][1], pole1_ghz[hot], pole2_ghz[hot]);
      assert (gain_db[hot][2] < gain_db[hot][1] && gain_db[hot][1] < gain_db[hot][0])
        else $fatal(1, "ctle: dc gains must fall with the boost code");
    end
    limit = figure("ctle_limit_v");
    assert (limit > 0.1) else $fatal(1, "ctle: output limit %f V", limit);
  end

  // one pole, exact for an input that is linear between samples
  function automatic real low_pass(real y, real x0, real x1, real pole_ghz);
    real tau = 1.0e3 / (6.283185307179586 * pole_ghz);
    real a = $exp(-DT / tau);
    return a * y + x1 - a * x0 - (tau / DT) * (1.0 - a) * (x1 - x0);
  endfunction

  task automatic shape(input real x_step [COUNT], input int hot, input int code, output real y_step [COUNT],
                       output real g);
    real y1, y1_last, lp1, y2, x_last, ratio;
    g = db_to_ratio(gain_db[hot][code]);
    ratio = (code == 0) ? 1.0 : pole1_ghz[hot] / zero_ghz[hot][code];
    x_last = 0.0;
    y1_last = 0.0;
    lp1 = 0.0;
    y2 = 0.0;
    for (int i = 0; i < COUNT; i++) begin
      automatic real x = x_step[i];
      if (code == 0) y1 = x;
      else begin
        lp1 = low_pass(lp1, x_last, x, pole1_ghz[hot]);
        y1 = ratio * x + (1.0 - ratio) * lp1;
      end
      y2 = low_pass(y2, y1_last, y1, pole2_ghz[hot]);
      y_step[i] = g * y2;
      x_last = x;
      y1_last = y1;
    end
  endtask

  always @(boost or pad_ready) begin
    int code;
    assert (!$isunknown(boost) && boost <= 2'd2) else $error("ctle: boost code %b out of range", boost);
    code = (boost > 2'd2 || $isunknown(boost)) ? 2 : int'(boost);
    shape(pad_step, 0, code, out_step, gain);
    shape(pad_step_hot, 1, code, out_step_hot, gain_hot);
  end

endmodule
