package model_pkg;

  timeunit 1ps;
  timeprecision 1fs;

  localparam real UI = 1.0e12 / 14.0e9;
  localparam int PER_UI = 64;
  localparam int LEAD_UI = 2;
  localparam int COUNT = 130 * PER_UI;
  localparam int PRBS_PERIOD = 127;

  // parameter file, one `name value` a line, given by +params=FILE
  function automatic string parameter_file();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
    return path;
  endfunction

  // the 110 C file of a temperature ramp, +params_hot=FILE; without one, the +params file
  function automatic string hot_parameter_file();
    string path;
    if (!$value$plusargs("params_hot=%s", path)) return parameter_file();
    return path;
  endfunction

  function automatic real figure_in(string path, string name);
    int fd;
    int fields;
    string line, key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      key = "";
      fields = $sscanf(line, "%s %f", key, value);
      if (key != name) continue;
      $fclose(fd);
      if (fields != 2) $fatal(1, "model: %s holds no number for %s", path, name);
      return value;
    end
    $fclose(fd);
    $fatal(1, "model: %s holds no %s", path, name);
    return 0.0;
  endfunction

  function automatic real figure(string name);
    return figure_in(parameter_file(), name);
  endfunction

  function automatic real figure_hot(string name);
    return figure_in(hot_parameter_file(), name);
  endfunction

  // temperature ramp: every temperature-dependent figure lies between its +params value (0 C,
  // fraction 0) and its +params_hot value (110 C, fraction 1), linearly in the fraction, which
  // moves linearly in time from where it was to a target and holds there
  real ramp_from = 0.0;
  real ramp_to = 0.0;
  real ramp_start = 0.0;
  real ramp_span = 0.0;

  function automatic real ramp_fraction();
    real x;
    if (ramp_span <= 0.0) return ramp_to;
    x = ($realtime - ramp_start) / ramp_span;
    x = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    return ramp_from + (ramp_to - ramp_from) * x;
  endfunction

  function automatic void ramp_move(real to, real span_ps);
    ramp_from = ramp_fraction();
    ramp_to = to;
    ramp_start = $realtime;
    ramp_span = span_ps;
  endfunction

  function automatic void ramp_hold(real at);
    ramp_from = at;
    ramp_to = at;
    ramp_span = 0.0;
  endfunction

  function automatic real ramp(real cold, real hot);
    return cold + (hot - cold) * ramp_fraction();
  endfunction

  // xorshift64* and box-muller, so every stream repeats from its seed on any simulator. Each
  // module advances its own state with state = xorshift(state): passed as an inout argument
  // from a function called across modules, the state read back as zero under Verilator 5.046
  function automatic longint unsigned xorshift(longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state;
  endfunction

  function automatic real unit(longint unsigned state);
    return real'((state * 64'd2685821657736338717) >> 11) / 9007199254740992.0;
  endfunction

  function automatic real normal(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1 < 1.0e-300 ? 1.0e-300 : u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // x^7 + x^6 + 1: the bit out is state[6], then the state moves on
  function automatic bit [6:0] prbs7_step(bit [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  function automatic bit [PRBS_PERIOD-1:0] prbs7_period();
    bit [6:0] state = 7'h7f;
    bit [PRBS_PERIOD-1:0] bits;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      bits[n] = state[6];
      state = prbs7_step(state);
    end
    return bits;
  endfunction

  function automatic real absolute(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real db_to_ratio(real db);
    return 10.0 ** (db / 20.0);
  endfunction

endpackage
