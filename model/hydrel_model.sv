// Hydrel phase-domain real-number model: plant and closed loop around the controller
`timescale 1ps / 1fs

// Phase-domain plant of the Hydrel core, with the core's digital ports, reading its parameters from +params=PATH.
// Each reference edge samples the 1.6 GHz I/Q phase, and the cycle is then integrated between events (pump
// pulse, comparator decision, fb edges, helper gate), with the loop filter solved exactly and the oscillator
// phase by Simpson's rule. An fb edge is placed where the phase reaches the divider's next count, so a counter
// on fb sees the true count.
module hydrel_plant (
  input  logic [3:0] band,
  input  logic [2:0] tpul,
  input  logic       pump_en,
  input  logic       fll_on,
  input  logic       dzac_en,
  input  logic [2:0] n0,
  input  logic       preset,
  input  logic [1:0] psel,
  input  logic       div_rst,
  input  logic       pd,
  output logic       clk25,
  output logic       fb,
  output logic       com_q,
  output logic       com_i
);

  localparam real T_REF = 10.0e-9;
  localparam real F_I_NOMINAL = 16.0 / T_REF;
  localparam real F_OSC_NOMINAL = 32.0 / T_REF;
  localparam real PI = 3.14159265358979323846;
  localparam real NEVER = 1.0e30;
  localparam real SEGMENT_MAX = 1.0e-9;

  // Model time 0 is simulation time 1 ps, so that inputs set at time 0 are seen at the first edge.
  localparam real ORIGIN_PS = 1.0;

  // The comparators decide about 1 ns after the sample and en follows 225 ps later.
  localparam real DECISION_DELAY = 1.25e-9;

  // Thevenin resistance of the preset ladder tap with its switch
  localparam real PRESET_R = 8.0e3;

  // parameter file
  real vdd, temp_c, kvco, push_osc, push_div, push_buf, push_clk;
  real div_swing, div_delay, div16_delay, sampler_slope, kick_offset;
  real pump_gm, pump_offset, tpul_quarter, cmp_offset, tdz, tdz_release, ifll_per_n;
  real lf_r, lf_c1, lf_c2, loop_delay;
  int  preset_band, band_count, vctrl_count, tpul_code;

  // loop gains measured in the core, and what the plant derives from them
  real kd_gain, held_slope, kvco_loop, kvco_static, osc_lag;
  int  gain_band, gain_tpul;
  real held_amplitude, detector_g, kvco_scale;
  real vctrl_point[5];
  real band_f[16][5];

  // scenario plusargs; supply ripple is a sine of +ripple_vpp (V peak to peak) at +ripple_hz; the oscillator's own
  // drift is +osc_offset (Hz) at the first reference edge and +osc_drift (Hz/s) after it, both zero unless given
  real ripple_vpp, ripple_hz, fb_offset, start_error, vctrl_start, osc_offset, osc_drift;
  int  ripple_mask;
  real lockin_from, lockin_periods;
  string trace_path;
  int  trace_file;

  // state
  real t, v1, v2, v_osc, phase;
  real v_anchor;
  int  band_before;
  real t_ref;
  longint cycle;
  logic en;
  logic passed_cycle;
  logic decision;
  logic decision_passed;
  int  clean_count;
  logic divider_held;
  real next_target;
  logic next_is_rise;
  real fb_rise_at, fb_fall_at;
  int  pfd_state;
  logic pfd_armed;
  real arm_at;
  int  helper_mode;
  real helper_current, direct_current, copy_current;
  real gate_check_at, gate_off_at, pulse_start_at;
  real pulse_on_at, pulse_off_at, pulse_current;
  logic pulse_active;
  real decide_at;
  logic pending_com_q, pending_com_i;
  logic clk25_phase;

  // codes held for the cycle
  int  band_now, n_now;
  logic pump_on, fll_now, dzac_now, preset_now, pd_now;
  int  n0_now;
  real tap_now;

  // observations of the last sample
  real held_i, held_q, timing_error, sampler_error;
  real out_error;
  real lockin_sin, lockin_cos, lockin_t0, lockin_t1;
  real out_error_min, out_error_max;
  int  passed_count;

  // parameter file reader
  // Icarus mishandles escaped string literals in byte compares, hence the numeric codes.
  function automatic logic is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic logic is_blank(string line);
    for (int i = 0; i < line.len(); i++)
      if (!is_space(line[i])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    return line;
  endfunction

  function automatic int token_count(string line);
    int count;
    logic in_token;
    count = 0;
    in_token = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      if (is_space(line[i])) in_token = 1'b0;
      else if (!in_token) begin
        in_token = 1'b1;
        count = count + 1;
      end
    end
    return count;
  endfunction

  function automatic logic is_number(string word);
    logic digit = 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      if (word[i] >= "0" && word[i] <= "9") digit = 1'b1;
      else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-") return 1'b0;
    end
    return digit;
  endfunction

  // $sscanf does not match literal text after a conversion, so split names at underscores
  function automatic string spaced(string name);
    string result = "";
    for (int i = 0; i < name.len(); i++)
      if (name[i] == "_") result = {result, " "};
      else result = {result, name.substr(i, i)};
    return result;
  endfunction

  localparam int KEY_COUNT = 34;

  function automatic string key_name(int index);
    case (index)
      0: return "vdd";
      1: return "temp";
      2: return "preset_band";
      3: return "band_count";
      4: return "vctrl_count";
      5: return "kvco";
      6: return "push_osc";
      7: return "push_div";
      8: return "push_buf";
      9: return "push_clk";
      10: return "div_swing";
      11: return "div_delay";
      12: return "div16_delay";
      13: return "sampler_slope";
      14: return "kick_offset";
      15: return "pump_gm";
      16: return "pump_offset";
      17: return "tpul_quarter";
      18: return "tpul_code";
      19: return "cmp_offset";
      20: return "tdz";
      21: return "tdz_release";
      22: return "ifll_per_n";
      23: return "lf_r";
      24: return "lf_c1";
      25: return "lf_c2";
      26: return "loop_delay";
      27: return "gain_band";
      28: return "gain_tpul";
      29: return "kd_fc_ps";
      30: return "held_slope_mv_ps";
      31: return "kvco_loop_mhz_v";
      32: return "osc_lag_ns";
      default: return "kvco_static_mhz_v";
    endcase
  endfunction

  task automatic load_parameters(string path);
    int fd, fields, b, k, found;
    string line, name, word1, word2;
    real value;
    real scalar[KEY_COUNT];
    bit [KEY_COUNT-1:0] seen;
    bit [79:0] curve_seen;
    int vctrl_seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hydrel_plant: cannot open parameter file %s", path);
    seen = '0;
    curve_seen = '0;
    vctrl_seen = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line = strip_comment(line);
      if (is_blank(line)) continue;
      fields = $sscanf(line, "%s %s", name, word2);
      if (fields != 2 || token_count(line) != 2 || !is_number(word2))
        $fatal(1, "hydrel_plant: %s: garbled line '%s'", path, line);
      fields = $sscanf(word2, "%f", value);
      found = 0;
      for (int i = 0; i < KEY_COUNT; i++)
        if (name == key_name(i)) begin
          scalar[i] = value;
          seen[i] = 1'b1;
          found = 1;
        end
      if (found == 0) begin
        if ($sscanf(spaced(name), "%s %d %s %d", word1, b, word2, k) == 4 && word1 == "band" && word2 == "f") begin
          if (b < 0 || b > 15 || k < 0 || k > 4)
            $fatal(1, "hydrel_plant: %s: %s out of range", path, name);
          band_f[b][k] = value;
          curve_seen[b * 5 + k] = 1'b1;
        end else if ($sscanf(spaced(name), "%s %d", word1, k) == 2 && word1 == "vctrl") begin
          if (k < 0 || k > 4) $fatal(1, "hydrel_plant: %s: %s out of range", path, name);
          vctrl_point[k] = value;
          vctrl_seen = vctrl_seen | (1 << k);
        end
      end
    end
    $fclose(fd);

    for (int i = 0; i < KEY_COUNT; i++)
      if (!seen[i]) $fatal(1, "hydrel_plant: %s: missing key %s", path, key_name(i));
    vdd = scalar[0];
    temp_c = scalar[1];
    preset_band = int'(scalar[2]);
    band_count = int'(scalar[3]);
    vctrl_count = int'(scalar[4]);
    kvco = scalar[5];
    push_osc = scalar[6];
    push_div = scalar[7];
    push_buf = scalar[8];
    push_clk = scalar[9];
    div_swing = scalar[10];
    div_delay = scalar[11];
    div16_delay = scalar[12];
    sampler_slope = scalar[13];
    kick_offset = scalar[14];
    pump_gm = scalar[15];
    pump_offset = scalar[16];
    tpul_quarter = scalar[17];
    tpul_code = int'(scalar[18]);
    cmp_offset = scalar[19];
    tdz = scalar[20];
    tdz_release = scalar[21];
    ifll_per_n = scalar[22];
    lf_r = scalar[23];
    lf_c1 = scalar[24];
    lf_c2 = scalar[25];
    loop_delay = scalar[26];
    gain_band = int'(scalar[27]);
    gain_tpul = int'(scalar[28]);
    kd_gain = scalar[29] * 1.0e-3;
    held_slope = scalar[30] * 1.0e9;
    kvco_loop = scalar[31] * 1.0e6;
    osc_lag = scalar[32] * 1.0e-9;
    kvco_static = scalar[33] * 1.0e6;
    if (curve_seen != '1) $fatal(1, "hydrel_plant: %s: band curves incomplete", path);
    if (vctrl_seen != 31) $fatal(1, "hydrel_plant: %s: vctrl points incomplete", path);
    if (band_count != 16 || vctrl_count != 5) $fatal(1, "hydrel_plant: %s: expected 16 bands at 5 points", path);
    if (lf_r <= 0 || lf_c1 <= 0 || lf_c2 <= 0 || div_swing <= 0 || tpul_quarter <= 0 || sampler_slope <= 0)
      $fatal(1, "hydrel_plant: %s: non-positive filter, swing, slope or pulse value", path);
    if (tdz_release <= 0 || tdz_release >= tdz)
      $fatal(1, "hydrel_plant: %s: tdz_release must lie between 0 and tdz", path);
    for (int i = 1; i < 5; i++)
      if (vctrl_point[i] <= vctrl_point[i-1]) $fatal(1, "hydrel_plant: %s: vctrl points not rising", path);
    if (kd_gain <= 0 || held_slope <= 0 || kvco_loop <= 0 || kvco_static <= 0 || osc_lag < 0)
      $fatal(1, "hydrel_plant: %s: non-positive loop gain or negative lag", path);
    if (gain_tpul < 0 || gain_tpul > 7) $fatal(1, "hydrel_plant: %s: gain_tpul out of range", path);

    // The held sample's crest follows from the held slope, and the pump's conductance is what turns that
    // slope into the measured charge at the gain file's code.
    held_amplitude = held_slope / (2.0 * PI * F_I_NOMINAL);
    detector_g = kd_gain / (held_slope * (gain_tpul + 5) * tpul_quarter);
    kvco_scale = kvco_loop / kvco_static;
  endtask

  // band curve: quartic through the five points, held at its end values beyond them
  function automatic real curve_value(int b, real v);
    real total = 0.0;
    for (int i = 0; i < 5; i++) begin
      real weight = 1.0;
      for (int j = 0; j < 5; j++)
        if (j != i) weight = weight * (v - vctrl_point[j]) / (vctrl_point[i] - vctrl_point[j]);
      total = total + weight * band_f[b][i];
    end
    return total;
  endfunction

  function automatic real curve_slope(int b, real v);
    real total = 0.0;
    for (int i = 0; i < 5; i++)
      for (int m = 0; m < 5; m++) begin
        real term;
        if (m == i) continue;
        term = 1.0 / (vctrl_point[i] - vctrl_point[m]);
        for (int j = 0; j < 5; j++)
          if (j != i && j != m) term = term * (v - vctrl_point[j]) / (vctrl_point[i] - vctrl_point[j]);
        total = total + term * band_f[b][i];
      end
    return total;
  endfunction

  function automatic real band_frequency(int b, real v);
    if (v < vctrl_point[0]) v = vctrl_point[0];
    if (v > vctrl_point[4]) v = vctrl_point[4];
    return curve_value(b, v);
  endfunction

  // supply ripple
  function automatic real ripple(real at);
    if (ripple_vpp == 0.0) return 0.0;
    return 0.5 * ripple_vpp * $sin(2.0 * PI * ripple_hz * at);
  endfunction

  function automatic real path_push(int bit_index, real coefficient);
    return ripple_mask[bit_index] ? coefficient : 0.0;
  endfunction

  // While the loop is closed the oscillator moves from the anchor with its gain on the 10 ns scale; the
  // anchor follows vctrl whenever the loop is open, so counts of a held preset see the static curve.
  function automatic real i_frequency(real v, real at);
    real anchor;
    if (pd_now) return 0.0;
    anchor = band_frequency(band_now, v_anchor);
    return 0.5 * (anchor + kvco_scale * (band_frequency(band_now, v) - anchor)
                  + path_push(0, push_osc) * ripple(at) + osc_offset + osc_drift * at);
  endfunction

  // vctrl behind the oscillator's lag, driven by a straight line from x0 to x1 over dt
  function automatic real lagged(real y0, real x0, real x1, real dt);
    real decay, drift;
    if (osc_lag <= 0.0) return x1;
    decay = $exp(-dt / osc_lag);
    drift = (x1 - x0) * osc_lag / dt;
    return x1 - drift + (y0 - x0 + drift) * decay;
  endfunction

  function automatic real divider_delay(real at);
    return div_delay + path_push(1, push_div) * ripple(at);
  endfunction

  // loop filter over dt with constant current; exact, with or without the preset pull
  task automatic filter_step(input real x1, input real x2, input real current, input real dt,
                             output real y1, output real y2);
    if (!preset_now) begin
      real charge, diff, tau, decay;
      tau = lf_r * lf_c1 * lf_c2 / (lf_c1 + lf_c2);
      decay = $exp(-dt / tau);
      charge = lf_c1 * x1 + lf_c2 * x2 + current * dt;
      diff = (x2 - x1) * decay + current * tau / lf_c2 * (1.0 - decay);
      y1 = (charge - lf_c2 * diff) / (lf_c1 + lf_c2);
      y2 = y1 + diff;
    end else begin
      real a11, a12, a21, a22, b2, tr, det, disc, l1, l2, p1, p2, e1, e2, d1, d2;
      a11 = -1.0 / (lf_r * lf_c1);
      a12 = 1.0 / (lf_r * lf_c1);
      a21 = 1.0 / (lf_r * lf_c2);
      a22 = -1.0 / (lf_r * lf_c2) - 1.0 / (PRESET_R * lf_c2);
      b2 = (current + tap_now / PRESET_R) / lf_c2;
      tr = a11 + a22;
      det = a11 * a22 - a12 * a21;
      disc = $sqrt(tr * tr / 4.0 - det);
      l1 = tr / 2.0 + disc;
      l2 = tr / 2.0 - disc;
      // particular solution, -A^-1 b
      p1 = a12 * b2 / det;
      p2 = -a11 * b2 / det;
      d1 = x1 - p1;
      d2 = x2 - p2;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      // exp(A dt) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
      y1 = p1 + (e1 * ((a11 - l2) * d1 + a12 * d2) - e2 * ((a11 - l1) * d1 + a12 * d2)) / (l1 - l2);
      y2 = p2 + (e1 * (a21 * d1 + (a22 - l2) * d2) - e2 * (a21 * d1 + (a22 - l1) * d2)) / (l1 - l2);
    end
  endtask

  function automatic real total_current();
    real current = 0.0;
    if (pd_now) return 0.0;
    if (pump_on) begin
      current = current + pump_offset;
      if (pulse_active) current = current + pulse_current;
    end
    current = current + helper_current;
    return current;
  endfunction

  // phase advance over dt from (v1, v2, v_osc, phase) at t, currents held
  task automatic segment(input real dt, output real y1, output real y2, output real yo, output real phase_end);
    real m1, m2, mo, current, f0, fm, f1;
    current = total_current();
    filter_step(v1, v2, current, dt / 2.0, m1, m2);
    filter_step(v1, v2, current, dt, y1, y2);
    mo = (dt > 0.0) ? lagged(v_osc, v2, m2, dt / 2.0) : v_osc;
    yo = (dt > 0.0) ? lagged(mo, m2, y2, dt / 2.0) : v_osc;
    f0 = i_frequency(v_osc, t);
    fm = i_frequency(mo, t + dt / 2.0);
    f1 = i_frequency(yo, t + dt);
    phase_end = phase + dt / 6.0 * (f0 + 4.0 * fm + f1);
  endtask

  // output edge error against the ideal 3.2 GHz clock, s
  function automatic real output_error(real at, real phase_at);
    return path_push(2, push_buf) * ripple(at) - (2.0 * phase_at - F_OSC_NOMINAL * at) / F_OSC_NOMINAL;
  endfunction

  task automatic advance(real dt);
    real y1, y2, yo, phase_end, e0, e1, w0;
    segment(dt, y1, y2, yo, phase_end);
    e0 = out_error;
    e1 = output_error(t + dt, phase_end);
    if (ripple_vpp != 0.0 && t >= lockin_t0 - 1e-18 && t + dt <= lockin_t1 + 1e-18) begin
      w0 = 2.0 * PI * ripple_hz;
      lockin_sin = lockin_sin + 0.5 * dt * (e0 * $sin(w0 * t) + e1 * $sin(w0 * (t + dt)));
      lockin_cos = lockin_cos + 0.5 * dt * (e0 * $cos(w0 * t) + e1 * $cos(w0 * (t + dt)));
      if (e1 < out_error_min) out_error_min = e1;
      if (e1 > out_error_max) out_error_max = e1;
    end
    v1 = y1;
    v2 = y2;
    v_osc = yo;
    phase = phase_end;
    t = t + dt;
    out_error = e1;
    if (!preset_now && !pd_now) begin
      if (v1 < 0.0) v1 = 0.0;
      if (v1 > vdd) v1 = vdd;
    end
  endtask

  // time to the divider's next count within dt, or NEVER
  task automatic crossing_within(input real dt, input real phase_end, output real tau);
    real y1, y2, yo, p_at;
    if (divider_held || pd_now || phase_end < next_target) begin
      tau = NEVER;
      return;
    end
    tau = (next_target - phase) / ((phase_end - phase) / dt);
    for (int iteration = 0; iteration < 4; iteration++) begin
      segment(tau, y1, y2, yo, p_at);
      tau = tau + (next_target - p_at) / i_frequency(yo, t + tau);
      if (tau < 0.0) tau = 0.0;
      if (tau > dt) tau = dt;
    end
  endtask

  // helper: three-state PFD, dead-zone gate, pump
  localparam int IDLE = 0, DIRECT = 1, WAITING = 2, PASSING = 3;

  task automatic helper_update();
    helper_current = direct_current + copy_current;
  endtask

  task automatic pfd_pulse_start(int sign);
    pfd_state = sign;
    pulse_start_at = t;
    if (en) begin
      helper_mode = DIRECT;
      direct_current = sign * ifll_per_n * n_now;
      gate_check_at = t + tdz_release;
    end else begin
      helper_mode = WAITING;
      gate_check_at = t + tdz;
    end
    helper_update();
  endtask

  task automatic pfd_pulse_end();
    case (helper_mode)
      DIRECT: begin
        direct_current = 0.0;
        gate_check_at = NEVER;
      end
      WAITING: gate_check_at = NEVER;
      PASSING: gate_off_at = t + tdz;
      default: ;
    endcase
    helper_mode = IDLE;
    pfd_state = 0;
    helper_update();
  endtask

  task automatic pfd_reference_edge();
    if (!pfd_armed || divider_held) return;
    if (pfd_state == -1) pfd_pulse_end();
    else if (pfd_state == 0) pfd_pulse_start(1);
  endtask

  task automatic pfd_fb_edge();
    if (!pfd_armed || divider_held) return;
    if (pfd_state == 1) pfd_pulse_end();
    else if (pfd_state == 0) pfd_pulse_start(-1);
  endtask

  task automatic helper_reset();
    pfd_state = 0;
    helper_mode = IDLE;
    direct_current = 0.0;
    copy_current = 0.0;
    gate_check_at = NEVER;
    gate_off_at = NEVER;
    pulse_start_at = NEVER;
    helper_update();
  endtask

  // Falling reference edge: the PFD is armed on the first one with fll_on high, as its arming flip-flop is, so
  // the first edge it takes after the enable is the nearer one. The logic moves fll_on just after a rising edge.
  task automatic reference_fall();
    arm_at = NEVER;
    if (fll_on && !pd) pfd_armed = 1'b1;
    else if (pfd_armed) begin
      pfd_armed = 1'b0;
      helper_reset();
    end
  endtask

  // A pulse still high after tdz passes whole, as a copy delayed by tdz. While en is high the pump follows
  // the PFD directly, and a pulse still high after tdz_release only raises passed, which holds en.
  task automatic gate_check();
    gate_check_at = NEVER;
    if (helper_mode == DIRECT) begin
      passed_cycle = 1'b1;
      passed_count = passed_count + 1;
      return;
    end
    if (helper_mode != WAITING) return;
    helper_mode = PASSING;
    copy_current = pfd_state * ifll_per_n * n_now;
    passed_cycle = 1'b1;
    passed_count = passed_count + 1;
    if (dzac_now) en = 1'b1;
    helper_update();
  endtask

  task automatic gate_off();
    gate_off_at = NEVER;
    copy_current = 0.0;
    helper_update();
  endtask

  // reference edge: codes, sample, pump pulse, divider release
  task automatic reference_edge();
    real sample_at, phase_at, f_now;

    band_now = int'(band);
    n_now = int'(tpul) + 5;
    pump_on = pump_en && !pd;
    fll_now = fll_on && !pd;
    dzac_now = dzac_en;
    preset_now = preset;
    pd_now = pd;
    n0_now = (n0 == 0) ? 1 : int'(n0);
    case (psel)
      2'd0: tap_now = 0.6;
      2'd1: tap_now = 0.9;
      default: tap_now = 1.2;
    endcase

    clk25_phase = ~clk25_phase;
    if (clk25_phase) clk25 = ~clk25;
    if (!pump_on || preset_now || band_now != band_before) begin
      v_anchor = v_osc;
      band_before = band_now;
    end

    // sample of the I/Q clock, referred to the reference edge. The plant's phase is positive with the
    // oscillator ahead, while the timing and sampler errors it reports are positive with it behind, as the
    // transistor benches count them; the held I sample here is the circuit's with its sign turned.
    f_now = i_frequency(v_osc, t);
    if (cycle == 0) begin
      phase = -start_error * F_I_NOMINAL + f_now * divider_delay(t);
      out_error = output_error(t, phase);
    end
    sample_at = t + path_push(3, push_clk) * ripple(t);
    phase_at = phase + f_now * (sample_at - t) - f_now * divider_delay(t);
    timing_error = -(phase_at - $floor(phase_at + 0.5)) / F_I_NOMINAL;
    held_i = held_amplitude * $sin(2.0 * PI * phase_at) - kick_offset;
    held_q = held_amplitude * $cos(2.0 * PI * phase_at) + kick_offset;
    sampler_error = -held_i / held_slope;
    if (pd_now) begin
      held_i = 0.0;
      held_q = 0.0;
    end
    pending_com_i = (held_i + cmp_offset) > 0.0;
    pending_com_q = (held_q + cmp_offset) < 0.0;
    decide_at = t + DECISION_DELAY;

    if (pump_on) begin
      pulse_current = -detector_g * held_i;
      pulse_on_at = t + loop_delay;
      pulse_off_at = pulse_on_at + n_now * tpul_quarter;
    end

    // divide-by-16: held in reset, or released on this edge
    if (div_rst || pd_now) begin
      divider_held = 1'b1;
      fb_rise_at = NEVER;
      fb_fall_at = NEVER;
      fb = 1'b0;
    end else if (divider_held) begin
      real at_divider;
      divider_held = 1'b0;
      at_divider = phase - f_now * divider_delay(t);
      next_target = $floor(at_divider) + 1.0;
      next_is_rise = 1'b1;
      if (next_target <= phase) begin
        fb_rise_at = t - (phase - next_target) / f_now + divider_delay(t) + div16_delay + fb_offset;
        next_target = next_target + 8.0;
        next_is_rise = 1'b0;
      end
    end
    if (!fll_now || divider_held) helper_reset();
    if (!fll_now) pfd_armed = 1'b0;
    pfd_reference_edge();
    arm_at = t + T_REF / 2.0;

    if (trace_file != 0)
      $fwrite(trace_file, "%0d %.6e %.6e %.6f %0d%0d%0d%0d\n", cycle, timing_error, sampler_error, v2,
              pending_com_q, pending_com_i, en, passed_cycle);
  endtask

  // comparator decision and dead-zone controller update
  task automatic decide();
    com_q = pd_now ? 1'b0 : pending_com_q;
    com_i = pd_now ? 1'b0 : pending_com_i;
    if (!dzac_now || !fll_now) begin
      en = 1'b0;
      clean_count = 0;
    end else if (com_q || passed_cycle) begin
      en = 1'b1;
      clean_count = 0;
    end else begin
      clean_count = clean_count + 1;
      if (en && clean_count >= n0_now) en = 1'b0;
    end
    // en rising during a gated pulse lets the rest of it through at once, and the shorter threshold then
    // applies from the pulse's start
    if (en && helper_mode == WAITING) begin
      helper_mode = DIRECT;
      gate_check_at = earliest(gate_check_at, pulse_start_at + tdz_release);
      if (gate_check_at < t) gate_check_at = t;
      direct_current = pfd_state * ifll_per_n * n_now;
      helper_update();
    end
    decision_passed = passed_cycle;
    decision = ~decision;
    passed_cycle = 1'b0;
    decide_at = NEVER;
  endtask

  function automatic real earliest(real a, real b);
    return (a < b) ? a : b;
  endfunction

  task automatic wait_until(real at);
    real delay_ps = at * 1.0e12 + ORIGIN_PS - $realtime;
    if (delay_ps > 0.0) #(delay_ps);
  endtask

  initial begin
    string params_path;
    real t_next, t_event, y1, y2, yo, phase_end, dt, crossing;

    clk25 = 1'b0;
    fb = 1'b0;
    com_q = 1'b0;
    com_i = 1'b0;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "hydrel_plant: no parameter file, give +params=PATH");
    load_parameters(params_path);

    ripple_vpp = 0.0;
    ripple_hz = 1.0e6;
    ripple_mask = 15;
    fb_offset = 0.0;
    start_error = 0.0;
    vctrl_start = 0.9;
    osc_offset = 0.0;
    osc_drift = 0.0;
    lockin_from = 0.0;
    lockin_periods = 1.0;
    void'($value$plusargs("ripple_vpp=%f", ripple_vpp));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("ripple_mask=%d", ripple_mask));
    void'($value$plusargs("fb_offset=%f", fb_offset));
    void'($value$plusargs("start_error=%f", start_error));
    void'($value$plusargs("vctrl_start=%f", vctrl_start));
    void'($value$plusargs("osc_offset=%f", osc_offset));
    void'($value$plusargs("osc_drift=%f", osc_drift));
    void'($value$plusargs("lockin_from=%f", lockin_from));
    void'($value$plusargs("lockin_periods=%f", lockin_periods));
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "hydrel_plant: cannot write %s", trace_path);
    end
    lockin_t0 = lockin_from;
    lockin_t1 = lockin_from + lockin_periods / ripple_hz;
    lockin_sin = 0.0;
    lockin_cos = 0.0;
    out_error_min = NEVER;
    out_error_max = -NEVER;

    // start state: filter settled at vctrl_start, first sample at start_error
    t = 0.0;
    v1 = vctrl_start;
    v2 = vctrl_start;
    v_osc = vctrl_start;
    v_anchor = vctrl_start;
    band_before = -1;
    phase = 0.0;
    out_error = 0.0;
    en = 1'b0;
    passed_cycle = 1'b0;
    decision_passed = 1'b0;
    decision = 1'b0;
    clean_count = 0;
    passed_count = 0;
    divider_held = 1'b1;
    fb_rise_at = NEVER;
    fb_fall_at = NEVER;
    pulse_active = 1'b0;
    pulse_on_at = NEVER;
    pulse_off_at = NEVER;
    pulse_current = 0.0;
    decide_at = NEVER;
    clk25_phase = 1'b1;
    pfd_armed = 1'b0;
    arm_at = NEVER;
    helper_reset();
    cycle = 0;
    t_ref = 0.0;

    forever begin
      wait_until(t_ref);
      reference_edge();
      t_next = t_ref + T_REF;

      while (t < t_next) begin
        t_event = earliest(t_next, t + SEGMENT_MAX);
        t_event = earliest(t_event, (pulse_on_at > t) ? pulse_on_at : NEVER);
        t_event = earliest(t_event, (pulse_off_at > t) ? pulse_off_at : NEVER);
        t_event = earliest(t_event, decide_at);
        t_event = earliest(t_event, fb_rise_at);
        t_event = earliest(t_event, fb_fall_at);
        t_event = earliest(t_event, gate_check_at);
        t_event = earliest(t_event, gate_off_at);
        t_event = earliest(t_event, arm_at);
        if (ripple_vpp != 0.0) begin
          if (lockin_t0 > t) t_event = earliest(t_event, lockin_t0);
          if (lockin_t1 > t) t_event = earliest(t_event, lockin_t1);
        end
        dt = t_event - t;

        // stop at the divider's next count and put its fb edge on the calendar
        segment(dt, y1, y2, yo, phase_end);
        crossing_within(dt, phase_end, crossing);
        if (crossing != NEVER) dt = crossing;
        advance(dt);
        if (crossing != NEVER) begin
          real edge_at;
          edge_at = t + divider_delay(t) + div16_delay + fb_offset;
          if (next_is_rise) begin
            if (fb_rise_at != NEVER) $fatal(1, "hydrel_plant: fb rise overrun at %g s", t);
            fb_rise_at = edge_at;
          end else begin
            if (fb_fall_at != NEVER) $fatal(1, "hydrel_plant: fb fall overrun at %g s", t);
            fb_fall_at = edge_at;
          end
          next_target = next_target + 8.0;
          next_is_rise = ~next_is_rise;
        end

        wait_until(t);
        if (pulse_on_at <= t + 1e-18) begin
          pulse_active = pump_on;
          pulse_on_at = NEVER;
        end
        if (pulse_off_at <= t + 1e-18) begin
          pulse_active = 1'b0;
          pulse_off_at = NEVER;
        end
        if (arm_at <= t + 1e-18) reference_fall();
        if (decide_at <= t + 1e-18) decide();
        if (gate_off_at <= t + 1e-18) gate_off();
        if (gate_check_at <= t + 1e-18) gate_check();
        if (fb_rise_at <= t + 1e-18) begin
          fb = 1'b1;
          fb_rise_at = NEVER;
          pfd_fb_edge();
        end
        if (fb_fall_at <= t + 1e-18) begin
          fb = 1'b0;
          fb_fall_at = NEVER;
        end
      end

      cycle = cycle + 1;
      t_ref = t_next;
      t = t_next;
    end
  end

  final begin
    real amplitude;
    if (trace_file != 0) $fclose(trace_file);
    if (ripple_vpp != 0.0) begin
      if (t < lockin_t1) $display("plant: ripple window not reached");
      else begin
        amplitude = 2.0 / (lockin_t1 - lockin_t0) * $sqrt(lockin_sin * lockin_sin + lockin_cos * lockin_cos);
        $display("plant: ripple_amplitude_s = %.6e", amplitude);
        $display("plant: ripple_peak_to_peak_s = %.6e", out_error_max - out_error_min);
      end
    end
    $display("plant: passed_pulses = %0d", passed_count);
    $display("plant: vctrl_end = %.6f", v2);
  end

endmodule


// Closed loop: the plant around the controller, with the dead-zone rules as assertions
module hydrel_model (
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       clk25
);
  logic [3:0] band;
  logic [2:0] tpul, n0;
  logic [1:0] psel;
  logic pump_en, fll_on, dzac_en, preset, div_rst, pd;
  logic fb, com_q, com_i;

  hydrel_plant plant (.*);

  hydrel_ctrl ctrl (
    .clk25, .rst_n, .fb, .com_q, .com_i,
    .addr, .wdata, .we, .rdata,
    .band, .tpul, .pump_en, .fll_on, .dzac_en, .n0, .preset, .psel, .div_rst, .pd
  );

  // The loop counts as locked after 64 decisions in a row with com_q low.
  localparam int LOCK_DECISIONS = 64;

  int clean_run, quiet_run, failures;
  logic en_before;

  initial begin
    clean_run = 0;
    quiet_run = 0;
    failures = 0;
    en_before = 1'b0;
  end

  always @(plant.decision) begin
    logic clean;
    clean = !plant.com_q && !plant.decision_passed;

    if (quiet_run >= LOCK_DECISIONS) begin
      assert (!plant.decision_passed)
      else begin
        failures++;
        $error("hydrel_model: helper pulse passed after lock at %t", $realtime);
      end
    end
    quiet_run = plant.com_q ? 0 : quiet_run + 1;

    clean_run = clean ? clean_run + 1 : 0;
    if (en_before && !plant.en && plant.dzac_now && plant.fll_now) begin
      assert (clean_run >= plant.n0_now)
      else begin
        failures++;
        $error("hydrel_model: en cleared after %0d clean cycles, N0 = %0d, at %t", clean_run, plant.n0_now,
               $realtime);
      end
    end
    en_before = plant.en;
  end

  final $display("model: assertion_failures = %0d", failures);
endmodule
