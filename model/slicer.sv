// q = (v + n - offset - threshold > 0); a decision that takes longer than the time it has,
// t = t20 + tau ln(20 mV / |x|), is metastable and lands on a random side
module slicer
  import model_pkg::*;
#(
  parameter longint unsigned SEED = 64'h1
) (
  input logic [5:0] thr
);

  timeunit 1ps;
  timeprecision 1fs;

  // offset is this slicer's random part; the systematic part, step, resolve and tau ramp, [0] at
  // 0 C and [1] at 110 C
  real offset, noise_mv;
  real systematic_mv [2], step_mv [2], resolve_ps [2], tau_ps [2];
  longint unsigned state;
  longint unsigned late;

  initial begin
    state = SEED;
    late = 0;
    offset = normal(draw(), draw()) * figure("slicer_offset_sigma_mv") * 1.0e-3;
    noise_mv = figure("noise_mv");
    for (int hot = 0; hot < 2; hot++) begin
      systematic_mv[hot] = (hot != 0) ? figure_hot("slicer_offset_mv") : figure("slicer_offset_mv");
      step_mv[hot] = (hot != 0) ? figure_hot("slicer_thr_step_mv") : figure("slicer_thr_step_mv");
      resolve_ps[hot] = (hot != 0) ? figure_hot("slicer_resolve_ps") : figure("slicer_resolve_ps");
      tau_ps[hot] = (hot != 0) ? figure_hot("slicer_tau_ps") : figure("slicer_tau_ps");
      assert (step_mv[hot] > 0.2 && step_mv[hot] < 10.0) else $fatal(1, "slicer: threshold step %f mV", step_mv[hot]);
      assert (resolve_ps[hot] > 5.0 && resolve_ps[hot] < 60.0) else $fatal(1, "slicer: resolves 20 mV in %f ps", resolve_ps[hot]);
      assert (tau_ps[hot] > 0.0 && absolute(systematic_mv[hot]) < 20.0)
        else $fatal(1, "slicer: tau %f ps, offset %f mV", tau_ps[hot], systematic_mv[hot]);
    end
    assert (noise_mv >= 0.0) else $fatal(1, "slicer: noise %f mV", noise_mv);
  end

  // random and systematic, at the ramp's present temperature
  function automatic real total_offset();
    return offset + ramp(systematic_mv[0], systematic_mv[1]) * 1.0e-3;
  endfunction

  function automatic real draw();
    state = xorshift(state);
    return unit(state);
  endfunction

  // sign and magnitude: thr[5] high raises the threshold, code 32 is zero
  function automatic real threshold();
    real magnitude = thr[4:0] * ramp(step_mv[0], step_mv[1]) * 1.0e-3;
    return thr[5] ? magnitude : -magnitude;
  endfunction

  function automatic bit decide(real v, real available_ps);
    real x = v + normal(draw(), draw()) * noise_mv * 1.0e-3 - total_offset() - threshold();
    real needed = ramp(resolve_ps[0], resolve_ps[1]) + ramp(tau_ps[0], tau_ps[1]) * $ln(0.02 / (absolute(x) + 1.0e-12));
    if (needed > available_ps) begin
      late++;
      return draw() > 0.5;
    end
    return x > 0.0;
  endfunction

endmodule
