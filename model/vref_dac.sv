// vref = VDDQ (low + (high - low) code / 63)
module vref_dac
  import model_pkg::*;
(
  input  logic [5:0] code,
  output real        vref
);

  timeunit 1ps;
  timeprecision 1fs;

  real vddq, low [2], high [2];

  initial begin
    vddq = figure("vddq");
    low[0] = figure("vref_low_of_vddq");
    high[0] = figure("vref_high_of_vddq");
    low[1] = figure_hot("vref_low_of_vddq");
    high[1] = figure_hot("vref_high_of_vddq");
    for (int hot = 0; hot < 2; hot++)
      assert (low[hot] > 0.5 && low[hot] < 0.6 && high[hot] > 0.8 && high[hot] < 0.9)
        else $fatal(1, "vref_dac: range %f..%f of VDDQ", low[hot], high[hot]);
  end

  function automatic real level();
    real bottom = ramp(low[0], low[1]);
    return vddq * (bottom + (ramp(high[0], high[1]) - bottom) * code / 63.0);
  endfunction

  always @(code or vddq) begin
    assert (!$isunknown(code)) else $error("vref_dac: code unknown");
    vref = level();
  end

endmodule
