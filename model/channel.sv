// v(t) = rest + sum_j dv_j s(t - t_j): every change of the source level is one step of the
// table, so a run of equal bits costs nothing and the tail settles to the exact DC level
module channel
  import model_pkg::*;
#(
  parameter string PLUSARG = "read_pulse",
  parameter int RING = 512
) (
  input  real source,
  input  real shaped [COUNT],
  input  real shaped_hot [COUNT],
  output real step [COUNT],
  output real step_hot [COUNT],
  output real final_level,
  output real rest,
  output bit  ready
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real DT = UI / PER_UI;
  localparam real SPAN = (COUNT - 1 - LEAD_UI * PER_UI - 4 * PER_UI) * DT;

  real event_time [RING];
  real event_step [RING];
  int head;
  int live;
  real level;
  real settled;

  real final_cold, final_hot, rest_cold, rest_hot;

  // tables at 0 C (+PLUSARG) and 110 C (+PLUSARG_hot, the same file without a ramp)
  initial begin
    string path, path_hot;
    head = 0;
    live = 0;
    level = 0.0;
    settled = 0.0;
    if (!$value$plusargs({PLUSARG, "=%s"}, path)) $fatal(1, "channel: no +%s=FILE given", PLUSARG);
    if (!$value$plusargs({PLUSARG, "_hot=%s"}, path_hot)) path_hot = path;
    load(path, step, final_cold, rest_cold);
    load(path_hot, step_hot, final_hot, rest_hot);
    final_level = final_cold;
    rest = rest_cold;
    ready = 1;
  end

  task automatic load(string path, output real samples [COUNT], output real final_value, output real rest_value);
    string line, key;
    int fd, per_ui, lead_ui, count;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "channel: cannot open %s", path);
    per_ui = 0;
    lead_ui = -1;
    count = 0;
    final_value = 0.0;
    rest_value = -1.0;
    while ($fgets(line, fd) > 0) begin
      if (line.substr(0, 0) == "#") continue;
      key = "";
      void'($sscanf(line, "%s %f", key, value));
      if (key == "values") break;
      case (key)
        "per_ui": per_ui = int'(value);
        "lead_ui": lead_ui = int'(value);
        "count": count = int'(value);
        "final": final_value = value;
        "rest_v": rest_value = value;
        default: ;
      endcase
    end
    assert (per_ui == PER_UI && lead_ui == LEAD_UI && count == COUNT)
      else $fatal(1, "channel: %s is %0d samples a UI, lead %0d, %0d samples; the model takes %0d, %0d, %0d",
                  path, per_ui, lead_ui, count, PER_UI, LEAD_UI, COUNT);
    for (int i = 0; i < COUNT; i++)
      if ($fscanf(fd, "%f", samples[i]) != 1) $fatal(1, "channel: %s ends at sample %0d", path, i);
    $fclose(fd);
    assert (final_value > 0.3 && final_value < 1.0 && rest_value > 0.0)
      else $fatal(1, "channel: %s has final %f and rest %f", path, final_value, rest_value);
    assert (absolute(samples[COUNT-1] - final_value) < 0.01 * final_value)
      else $fatal(1, "channel: %s does not settle to its final level", path);
  endtask

  function automatic real rest_now();
    return ramp(rest_cold, rest_hot);
  endfunction

  function automatic real final_now();
    return ramp(final_cold, final_hot);
  endfunction

  // source events
  always @(source) begin
    assert (live < RING) else $fatal(1, "channel: more than %0d source changes inside the table", RING);
    event_time[head] = $realtime;
    event_step[head] = source - level;
    level = source;
    head = (head + 1) % RING;
    live++;
  end

  function automatic real sample(int i, bit use_shaped, real x);
    real cold = use_shaped ? shaped[i] : step[i];
    real hot = use_shaped ? shaped_hot[i] : step_hot[i];
    return cold + (hot - cold) * x;
  endfunction

  // the table at the ramp's present temperature
  function automatic real lookup(real age, bit use_shaped);
    real x, low, high, hot;
    int i;
    hot = ramp_fraction();
    x = age / DT + LEAD_UI * PER_UI;
    if (x <= 0.0) return 0.0;
    if (x >= COUNT - 1) return sample(COUNT - 1, use_shaped, hot);
    i = int'($floor(x));
    low = sample(i, use_shaped, hot);
    high = sample(i + 1, use_shaped, hot);
    return low + (x - i) * (high - low);
  endfunction

  // response at time t to every source change so far; older changes fold into one settled level
  function automatic real response(real t, bit use_shaped);
    real total = 0.0;
    int index = head;
    for (int n = 0; n < live; n++) begin
      real age;
      index = (index == 0) ? RING - 1 : index - 1;
      age = t - event_time[index];
      if (age > SPAN) begin
        for (int m = n; m < live; m++) begin
          settled += event_step[index];
          index = (index == 0) ? RING - 1 : index - 1;
        end
        live = n;
        break;
      end
      total += event_step[index] * lookup(age, use_shaped);
    end
    return total + settled * sample(COUNT - 1, use_shaped, ramp_fraction());
  endfunction

  // a periodic pattern of source levels: response at tau after the launch of bit k, which takes
  // in the bits launched after k as well while tau is longer than a UI
  function automatic real periodic(real levels [PRBS_PERIOD], int k, real tau, bit use_shaped);
    real total = 0.0;
    for (int m = -int'($floor(tau / UI)) - 1; m <= COUNT / PER_UI; m++) begin
      logic [6:0] n = 7'(((k - m) % PRBS_PERIOD + PRBS_PERIOD) % PRBS_PERIOD);
      total += levels[n] * (lookup(tau + m * UI, use_shaped) - lookup(tau + (m - 1) * UI, use_shaped));
    end
    return total;
  endfunction

  function automatic real pad(real t);
    return rest_now() + response(t, 1'b0);
  endfunction

endmodule
