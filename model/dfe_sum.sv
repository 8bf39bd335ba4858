// y = g x - A (2 q - 1): the other phase's last decision, with the residual r of the one before
// still on the node at this phase's edge
module dfe_sum
  import model_pkg::*;
(
  input logic [4:0] tap
);

  timeunit 1ps;
  timeprecision 1fs;

  // [0] at 0 C, [1] at 110 C
  real gain [2], step_mv [2], residual [2];

  initial begin
    gain[0] = figure("summer_gain");
    step_mv[0] = figure("tap_step_mv");
    residual[0] = figure("tap_residual_pct") / 100.0;
    gain[1] = figure_hot("summer_gain");
    step_mv[1] = figure_hot("tap_step_mv");
    residual[1] = figure_hot("tap_residual_pct") / 100.0;
    for (int hot = 0; hot < 2; hot++) begin
      assert (gain[hot] > 0.3 && gain[hot] < 2.0) else $fatal(1, "dfe_sum: gain %f", gain[hot]);
      assert (step_mv[hot] > 1.0 && step_mv[hot] < 4.0) else $fatal(1, "dfe_sum: tap step %f mV", step_mv[hot]);
      assert (absolute(residual[hot]) < 0.2) else $fatal(1, "dfe_sum: residual %f of the step", residual[hot]);
    end
  end

  function automatic real amplitude();
    return tap * ramp(step_mv[0], step_mv[1]) * 1.0e-3;
  endfunction

  function automatic real node(real ctle_out, bit last, bit earlier);
    real sign_last = last ? 1.0 : -1.0;
    real sign_before = earlier ? 1.0 : -1.0;
    real r = ramp(residual[0], residual[1]);
    return ramp(gain[0], gain[1]) * ctle_out - amplitude() * ((1.0 - r) * sign_last + r * sign_before);
  endfunction

endmodule
