// Self-checking bench of hydrel_ctrl in a closed loop with the phase-domain plant
`timescale 1ns/1ps

module logic_bench;

  localparam real F_TARGET  = 3.2e9;
  localparam real MAX_TIME  = 4.0e6;    // ns, one case
  localparam int  ST_POWER  = 1;
  localparam int  ST_TRIAL  = 2;
  localparam int  ST_FINE   = 3;
  localparam int  ST_GAIN   = 4;
  localparam int  ST_CLOSE  = 5;
  localparam int  ST_TRACK  = 6;
  localparam int  ST_FAIL   = 7;

  // core ports
  logic [3:0] band;
  logic [2:0] tpul, n0;
  logic       pump_en, fll_on, dzac_en, preset, div_rst, pd;
  logic [1:0] psel;
  logic       clk25_plant, fb_plant, com_q, com_i;
  logic       rst_n, we;
  logic [2:0] addr;
  logic [7:0] wdata, rdata;

  // Disturbances: a held reference stops clk25, a held fb stops fb, an open loop keeps the
  // pump and helper off at the plant. Each hold changes only while its clock is low.
  logic ref_hold = 1'b0, fb_hold = 1'b0, loop_open = 1'b0;
  logic clk25, fb;

  assign clk25 = clk25_plant & ~ref_hold;
  assign fb    = fb_plant & ~fb_hold;

  hydrel_plant plant (
    .band    (band),
    .tpul    (tpul),
    .pump_en (pump_en & ~loop_open),
    .fll_on  (fll_on & ~loop_open),
    .dzac_en (dzac_en),
    .n0      (n0),
    .preset  (preset),
    .psel    (psel),
    .div_rst (div_rst),
    .pd      (pd),
    .clk25   (clk25_plant),
    .fb      (fb_plant),
    .com_q   (com_q),
    .com_i   (com_i)
  );

  hydrel_ctrl dut (.*);

  // tuning table of this case
  real   table_f [16][5];
  real   table_v [5];
  string case_name, corner, params_path;
  int    failures = 0;

  function automatic real freq_at(int b, real v);
    int i;
    i = 0;
    while (i < 3 && v > table_v[i + 1]) i++;
    return table_f[b][i] + (table_f[b][i + 1] - table_f[b][i]) * (v - table_v[i]) / (table_v[i + 1] - table_v[i]);
  endfunction

  function automatic real tap_volts(logic [1:0] code);
    return code == 2'd0 ? 0.6 : (code == 2'd2 ? 1.2 : 0.9);
  endfunction

  // Counts allowed between fb and the table: two for quantisation and settling, plus the band's
  // largest bend between table points and 5 mV of tap error at the local slope, over the window.
  function automatic real table_tolerance(int b, real v, real duration);
    real bend, second, slope;
    bend = 0.0;
    for (int k = 1; k < 4; k++) begin
      second = table_f[b][k - 1] - 2.0 * table_f[b][k] + table_f[b][k + 1];
      if (second < 0) second = -second;
      if (second / 8.0 > bend) bend = second / 8.0;
    end
    slope = (freq_at(b, v + 0.05) - freq_at(b, v - 0.05)) / 0.1;
    if (slope < 0) slope = -slope;
    return 2.0 + (bend + 0.005 * slope) / 32.0 * duration;
  endfunction

  // pulse code that brings n * slope nearest 8 * 180.94, n = 5 to 12
  function automatic int gain_rule(real slope);
    int  best;
    real best_error, error;
    best       = 5;
    best_error = 1.0e30;
    for (int n = 5; n <= 12; n++) begin
      error = n * slope - 8.0 * 180.94;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best       = n;
        best_error = error;
      end
    end
    return best - 5;
  endfunction

  // band_B_f_K; scanned by hand because %d takes the underscore as a digit separator
  function automatic bit band_key(string key, output int b, output int k);
    int split;
    split = -1;
    if (key.len() < 10 || key.substr(0, 4) != "band_") return 1'b0;
    for (int i = 5; i + 2 < key.len(); i++)
      if (key.substr(i, i + 2) == "_f_") split = i;
    if (split < 6 || split + 3 >= key.len()) return 1'b0;
    b = key.substr(5, split - 1).atoi();
    k = key.substr(split + 3, key.len() - 1).atoi();
    return 1'b1;
  endfunction

  task automatic read_table;
    int    fd, b, k, found;
    string line, key;
    real   value;
    found = 0;
    fd    = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "logic_bench: cannot open %s", params_path);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if ($sscanf(line, "%s %f", key, value) != 2) continue;
      if (band_key(key, b, k)) begin
        if (b < 0 || b > 15 || k < 0 || k > 4) $fatal(1, "logic_bench: bad key %s", key);
        table_f[b][k] = value;
        found++;
      end else if ($sscanf(key, "vctrl_%d", k) == 1) begin
        if (k < 0 || k > 4) $fatal(1, "logic_bench: bad key %s", key);
        table_v[k] = value;
        found++;
      end
    end
    $fclose(fd);
    if (found != 85) $fatal(1, "logic_bench: %s holds %0d of the 85 tuning values", params_path, found);
  endtask

  // results
  task automatic check(string name, bit ok, string detail);
    $display("%s %s/%s %s: %s", ok ? "PASS" : "FAIL", corner, case_name, name, detail);
    if (!ok) failures++;
  endtask

  // register bus
  task automatic bus_write(logic [2:0] address, logic [7:0] data);
    @(negedge clk25);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    @(negedge clk25);
    we = 1'b0;
  endtask

  task automatic bus_read(logic [2:0] address, output logic [7:0] data);
    @(negedge clk25);
    addr = address;
    we   = 1'b0;
    @(negedge clk25);
    data = rdata;
  endtask

  // Count monitor: every count of the search and gain step against fb edges seen here over the
  // same clk25 window, and against the table at the preset tap, where the oscillator must sit
  // while the pump and helper are off.
  int   window_edges, counts_checked = 0, counts_bad = 0, worst_own = 0;
  real  window_open, worst_table = 0.0;
  int   open_state, gain_low = -1, gain_high = -1, track_entries = 0;
  logic [3:0] open_band;
  logic [1:0] open_tap;
  logic       open_second;
  bit   disturbed = 1'b0, window_disturbed;

  // Each stop's start and end count one hold edge, so an odd number means a hold is on. A window
  // that saw a hold edge, or opened during a hold, is left out of the count checks.
  int   hold_edges = 0, open_hold_edges;

  // the fine step's counts as the monitor saw them, by c and c + 1
  int   fine_value [2];
  int   fine_band [2];
  bit   fine_seen [2];

  int fb_total = 0, window_id = 0;

  always @(posedge fb) begin
    fb_total++;
    if (dut.counter.window) window_edges++;
  end

  always @(posedge dut.counter.window) begin
    window_id++;
    window_open      = $realtime;
    window_edges     = 0;
    open_state       = int'(dut.state);
    open_band        = band;
    open_tap         = psel;
    open_second      = dut.second;
    window_disturbed = disturbed;
    open_hold_edges  = hold_edges;
  end

  always @(negedge dut.counter.window) begin
    real duration, expected, table_error;
    int  own_error, cycles, id, holds;
    duration = ($realtime - window_open) * 1e-9;
    cycles   = int'(dut.count_cycles);
    id       = window_id;
    holds    = open_hold_edges;
    @(posedge dut.counter.done);
    #1;
    if (window_disturbed || disturbed || id != window_id || dut.counter.stopped || holds != hold_edges
        || holds % 2 == 1) begin
      // a stop or a restart overlaps this window
    end else if (open_state == ST_TRIAL || open_state == ST_FINE || open_state == ST_GAIN) begin
      expected    = freq_at(open_band, tap_volts(open_tap)) / 32.0 * duration;
      table_error = window_edges - expected;
      own_error   = int'(dut.counter.value) - window_edges;
      counts_checked++;
      if (own_error < 0) own_error = -own_error;
      if (table_error < 0) table_error = -table_error;
      if (own_error > worst_own) worst_own = own_error;
      if (table_error > worst_table) worst_table = table_error;
      if (own_error > 1 || table_error > table_tolerance(int'(open_band), tap_volts(open_tap), duration)) begin
        counts_bad++;
        $display("  count in state %0d, band %0d, tap %0d: logic %0d, fb edges %0d, table %.1f",
                 open_state, open_band, open_tap, dut.counter.value, window_edges, expected);
      end
      if (open_state == ST_GAIN) begin
        if (open_tap == 2'd0) gain_low = int'(dut.counter.value);
        else gain_high = int'(dut.counter.value);
      end
      if (open_state == ST_FINE) begin
        fine_value[open_second] = int'(dut.counter.value);
        fine_band[open_second]  = int'(open_band);
        fine_seen[open_second]  = 1'b1;
      end
    end
  end

  // The fine step's choice and verdict against its two counts: the nearer of c and c + 1, and cal_fail
  // when that one misses 4,096 by more than half their difference plus 2 counts. A manual band is
  // counted alone and never fails.
  int fine_checked = 0, fine_bad = 0, fine_state_last = 0;

  always @(posedge clk25) begin
    int  chosen, miss, other, step;
    bit  reject;
    #1;
    if (fine_state_last != ST_FINE && int'(dut.state) == ST_FINE) begin
      fine_seen[0] = 1'b0;
      fine_seen[1] = 1'b0;
    end
    if (fine_state_last == ST_FINE && (int'(dut.state) == ST_GAIN || int'(dut.state) == ST_FAIL)) begin
      if (fine_seen[0] && (fine_seen[1] || dut.ctrl_manual)) begin
        chosen = 0;
        miss   = fine_value[0] - 4096;
        if (miss < 0) miss = -miss;
        reject = 1'b0;
        if (!dut.ctrl_manual) begin
          other = fine_value[1] - 4096;
          if (other < 0) other = -other;
          if (other < miss) begin
            chosen = 1;
            miss   = other;
          end
          step = fine_value[0] - fine_value[1];
          if (step < 0) step = -step;
          reject = 2 * miss > step + 4;
        end
        fine_checked++;
        if (int'(dut.band_work) != fine_band[chosen] || dut.cal_fail != reject) begin
          fine_bad++;
          $display("  fine step: counts %0d and %0d for bands %0d and %0d, kept band %0d with cal_fail %0d",
                   fine_value[0], fine_value[1], fine_band[0], fine_band[1], dut.band_work, dut.cal_fail);
        end
      end
    end
    fine_state_last = int'(dut.state);
  end

  // calibration counts that the logic threw away
  int interrupted_counts = 0;
  always @(posedge clk25) if (dut.interrupted) interrupted_counts++;

  int trial_counts = 0;
  always @(posedge clk25) if (int'(dut.state) == ST_TRIAL && dut.count_start) trial_counts++;

  // the pump and helper must stay off until CLOSE
  int calibration_pump = 0;
  always @(posedge clk25)
    if (int'(dut.state) <= ST_GAIN && (pump_en || fll_on)) calibration_pump++;

  // the gain step's code against its own counts
  int gain_checked = 0, gain_bad = 0;
  always @(posedge clk25)
    if (int'(dut.state) == ST_CLOSE && !dut.second && dut.timer == 16'd0 && gain_low >= 0 && gain_high >= 0) begin
      gain_checked++;
      if (int'(dut.tpul_cal) != gain_rule(real'(gain_high - gain_low))) begin
        gain_bad++;
        $display("  gain code %0d from counts %0d and %0d, expected %0d", dut.tpul_cal, gain_low,
                 gain_high, gain_rule(real'(gain_high - gain_low)));
      end
    end

  real track_start = 0.0, lock_rise = 0.0;

  always @(posedge clk25)
    if (int'(dut.state) == ST_CLOSE && dut.second) begin
      track_entries++;
      track_start = $realtime;
    end

  always @(posedge dut.lock) lock_rise = $realtime;

  // Expected outcome of the search, from the table at 0.9 V over 1,024 cycles. The fine pair is c and
  // c + 1 for the slowest band c still at or above 3.2 GHz (14 and 15 past band 15, 0 and 1 before
  // band 0). With 3.2 GHz between two bands the nearer misses by at most half their step, which is
  // always inside the threshold.
  real miss_best, fine_threshold;
  int  band_best, pair_low;
  bit  bracketed;

  function automatic real fine_count(int b);
    return table_f[b][2] * 1.28e-6;
  endfunction

  task automatic expect_search;
    real miss;
    miss_best = 1.0e30;
    band_best = 0;
    pair_low  = 0;
    bracketed = 1'b0;
    for (int b = 0; b < 16; b++) begin
      miss = fine_count(b) - 4096.0;
      if (miss < 0) miss = -miss;
      if (miss < miss_best) begin
        miss_best = miss;
        band_best = b;
      end
      if (fine_count(b) >= 4096.0) pair_low = b;
      if (b < 15 && fine_count(b) >= 4096.0 && fine_count(b + 1) <= 4096.0) bracketed = 1'b1;
    end
    if (pair_low == 15) pair_low = 14;
    fine_threshold = (fine_count(pair_low) - fine_count(pair_low + 1)) / 2.0 + 2.0;
  endtask

  function automatic bit band_acceptable(int chosen);
    real miss;
    miss = table_f[chosen][2] * 1.28e-6 - 4096.0;
    if (miss < 0) miss = -miss;
    return miss <= miss_best + 2.0;
  endfunction

  // wait for lock or cal_fail, polling STATUS
  task automatic wait_outcome(real limit_ns, output logic [7:0] status);
    real start;
    start = $realtime;
    do begin
      #1000;
      bus_read(3'd2, status);
    end while (!status[0] && !status[3] && $realtime - start < limit_ns);
  endtask

  // Two counts of quantisation either way make the verdict open within 2 counts of the threshold.
  // The fine_rule check still holds the logic to its rule on its own counts there.
  task automatic check_search(logic [7:0] status);
    logic [7:0] band_reg;
    string      text, expectation;
    bit         must_fail, must_pass;
    bus_read(3'd3, band_reg);
    must_pass = bracketed || miss_best < fine_threshold - 2.0;
    must_fail = !bracketed && miss_best > fine_threshold + 2.0;
    $sformat(text, "band %0d, nearest %0d (miss %.1f counts)", band_reg[3:0], band_best, miss_best);
    check("band", band_acceptable(int'(band_reg[3:0])), text);
    if (bracketed) expectation = "expected 0, 3.2 GHz lies between two bands";
    else if (must_fail) expectation = "expected 1";
    else if (must_pass) expectation = "expected 0";
    else expectation = "either, the miss is within 2 counts of the threshold";
    $sformat(text, "cal_fail %0d, %s (threshold %.1f counts from bands %0d and %0d)", status[3], expectation,
             fine_threshold, pair_low, pair_low + 1);
    check("cal_fail", must_fail ? status[3] : (must_pass ? !status[3] : 1'b1), text);
  endtask

  // lock is reported and true: fb runs at 512 counts a 128-cycle window with com_q quiet
  task automatic check_lock(logic [7:0] status);
    logic [7:0] state_reg;
    int         edges, q_ones;
    string      text;
    bus_read(3'd6, state_reg);
    $sformat(text, "STATUS 0x%02h, state %0d, lock %.2f us after the loop closed", status, state_reg[3:0],
             (lock_rise - track_start) / 1000.0);
    check("lock_reported", status[0] && status[2] && state_reg[3:0] == 4'(ST_TRACK), text);
    q_ones = 0;
    @(posedge clk25);
    edges = fb_total;
    repeat (128) @(posedge clk25) if (com_q) q_ones++;
    edges = fb_total - edges;
    bus_read(3'd2, status);
    $sformat(text, "%0d fb edges in 128 cycles, com_q high %0d times, lock still %0d", edges, q_ones, status[0]);
    check("lock_true", edges >= 511 && edges <= 513 && q_ones == 0 && status[0], text);
  endtask

  task automatic check_preset_hold;
    int    bad;
    string text;
    bad = 0;
    repeat (500) begin
      @(posedge clk25);
      if (!preset || psel != 2'd1 || pump_en || fll_on || int'(dut.state) != ST_FAIL) bad++;
    end
    $sformat(text, "%0d of 500 cycles left the 0.9 V preset or turned the loop on", bad);
    check("stays_preset", bad == 0, text);
  endtask

  task automatic check_counts;
    string text;
    $sformat(text, "%0d counts, %0d off, worst %0d against fb edges and %.2f against the table",
             counts_checked, counts_bad, worst_own, worst_table);
    check("counts", counts_checked > 0 && counts_bad == 0, text);
    $sformat(text, "pump or helper on in %0d calibration cycles", calibration_pump);
    check("pump_off_in_calibration", calibration_pump == 0, text);
    $sformat(text, "%0d fine steps, %0d off the rule", fine_checked, fine_bad);
    check("fine_rule", fine_checked > 0 && fine_bad == 0, text);
  endtask

  task automatic check_gain;
    string text;
    int    expected;
    expected = gain_rule((freq_at(int'(band), 1.2) - freq_at(int'(band), 0.6)) * 5.12e-6);
    $sformat(text, "code %0d, table gives %0d; %0d codes checked, %0d off their counts", dut.tpul_cal,
             expected, gain_checked, gain_bad);
    check("gain", gain_checked > 0 && gain_bad == 0 && (int'(dut.tpul_cal) - expected) <= 1
          && (expected - int'(dut.tpul_cal)) <= 1, text);
  endtask

  // whole calibration and lock of an undisturbed loop
  task automatic calibrate_and_lock(real limit_ns);
    logic [7:0] status;
    wait_outcome(limit_ns, status);
    check_search(status);
    if (status[3]) check_preset_hold();
    else begin
      check_lock(status);
      check_gain();
    end
  endtask

  task automatic restart;
    bus_write(3'd0, 8'h0d);
    repeat (4) @(posedge clk25);
    bus_write(3'd2, 8'hc2);
    bus_write(3'd0, 8'h0c);
  endtask

  task automatic stop_fb(real length_ns);
    disturbed = 1'b1;
    @(negedge fb_plant);
    fb_hold = 1'b1;
    hold_edges++;
    #(length_ns);
    @(negedge fb_plant);
    fb_hold = 1'b0;
    hold_edges++;
  endtask

  task automatic stop_ref(real length_ns);
    disturbed = 1'b1;
    @(negedge clk25_plant);
    ref_hold = 1'b1;
    hold_edges++;
    #(length_ns);
    @(negedge clk25_plant);
    ref_hold = 1'b0;
    hold_edges++;
  endtask

  // a stop: its flag, no stuck state, then a clean run after a restart
  task automatic check_stop(int flag_bit, string flag_name, bit in_track);
    logic [7:0] status;
    string      text;
    // a window that spans the stop must have closed before the flags are read
    if (in_track) begin
      #20000;
      bus_read(3'd2, status);
    end else wait_outcome(600000.0, status);
    $sformat(text, "STATUS 0x%02h", status);
    check(flag_name, status[flag_bit], text);
    if (in_track) check("loss_of_lock", status[1], text);
    wait_outcome(600000.0, status);
    $sformat(text, "STATUS 0x%02h, state %0d at %.1f us", status, dut.state, $realtime / 1000.0);
    check("no_stuck_state", status[0] || (status[3] && int'(dut.state) == ST_FAIL), text);
    disturbed = 1'b0;
    restart();
    calibrate_and_lock(2.5e6);
  endtask

  // A stop inside one calibration count. The logic must count again, so the band and pulse code equal
  // those of the same case's calibration without the stop, and STATUS still shows the stop.
  task automatic check_repeat(bit reference, int in_state, real delay_ns, real length_ns);
    logic [7:0] status, clean, stopped;
    int         thrown;
    string      text;
    calibrate_and_lock(2.5e6);
    bus_read(3'd3, clean);
    restart();
    wait (int'(dut.state) == in_state && dut.counter.window && !dut.second);
    thrown = interrupted_counts;
    #(delay_ns);
    if (reference) stop_ref(length_ns);
    else stop_fb(length_ns);
    // the hold edges keep the window that spans the stop out of the count checks
    disturbed = 1'b0;
    wait_outcome(2.5e6, status);
    bus_read(3'd3, stopped);
    $sformat(text, "STATUS 0x%02h", status);
    check(reference ? "ref_stopped" : "fb_stopped", reference ? status[7] : status[6], text);
    $sformat(text, "%0d counts thrown away", interrupted_counts - thrown);
    check("count_repeated", interrupted_counts > thrown, text);
    $sformat(text, "band %0d, tpul %0d; without the stop band %0d, tpul %0d", stopped[3:0], stopped[6:4],
             clean[3:0], clean[6:4]);
    check("same_result", stopped[6:0] == clean[6:0], text);
    check_search(status);
    if (status[3]) check("lock_reported", 1'b0, "cal_fail after the stop");
    else begin
      check_lock(status);
      check_gain();
    end
  endtask

  // the chosen band reaches 3.2 GHz between its table points at 0.5 and 1.3 V
  task automatic check_reach;
    real   low, high;
    string text;
    low  = table_f[int'(band)][0];
    high = table_f[int'(band)][4];
    $sformat(text, "band %0d spans %.4f to %.4f GHz over 0.5 to 1.3 V, vctrl %.3f V in lock", band, low / 1e9,
             high / 1e9, plant.v2);
    check("reach", low <= F_TARGET && F_TARGET <= high, text);
  endtask

  initial begin
    logic [7:0] status, state_reg;
    string      text;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic_bench: no +params");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case");
    if (!$value$plusargs("corner=%s", corner)) corner = "-";
    read_table();
    expect_search();

    rst_n = 1'b0;
    addr  = '0;
    wdata = '0;
    we    = 1'b0;
    if (case_name == "sign_fast" || case_name == "sign_slow") loop_open = 1'b1;
    #200;
    @(negedge clk25_plant);
    rst_n = 1'b1;

    // the reset synchroniser holds the registers for two more cycles
    repeat (3) @(posedge clk25);

    case (case_name)
      "edge_0", "edge_half", "edge_1", "none_low", "none_high", "miss_25_fastest", "miss_25_slowest",
      "threshold_inside", "threshold_outside": begin
        calibrate_and_lock(2.5e6);
        check_counts();
      end

      // oscillator gain set for n = 6, 8 and 12 in the middle of each code's range
      "gain_6", "gain_8", "gain_12": begin
        int n;
        n = case_name.substr(5, case_name.len() - 1).atoi();
        calibrate_and_lock(2.5e6);
        $sformat(text, "tpul %0d for n = %0d", dut.tpul_cal, n);
        check("gain_code", int'(dut.tpul_cal) == n - 5, text);
        check_counts();
      end

      // reset in the middle of the search
      "reset_search": begin
        wait (int'(dut.state) == ST_TRIAL && dut.bit_index == 2'd1);
        #2000;
        rst_n = 1'b0;
        #200;
        $sformat(text, "band %0d preset %0d psel %0d pump %0d fll %0d dzac %0d div_rst %0d pd %0d state %0d",
                 band, preset, psel, pump_en, fll_on, dzac_en, div_rst, pd, dut.state);
        check("outputs_in_reset", band == 0 && preset && psel == 2'd1 && !pump_en && !fll_on && !dzac_en
              && div_rst && !pd && int'(dut.state) == 0, text);
        @(negedge clk25_plant);
        rst_n = 1'b1;
        calibrate_and_lock(2.5e6);
        check_counts();
      end

      // fb stopped for 30 us during the first trial count, for 3 us during the fine step's and GAIN's
      // first count, and for 3 us in lock
      "fb_stop_search": begin
        check_repeat(1'b0, ST_TRIAL, 1000.0, 30000.0);
        check_counts();
      end

      "fb_stop_fine": begin
        check_repeat(1'b0, ST_FINE, 10000.0, 3000.0);
        check_counts();
      end

      "fb_stop_gain": begin
        check_repeat(1'b0, ST_GAIN, 20000.0, 3000.0);
        check_counts();
      end

      "fb_stop_track": begin
        wait_outcome(2.5e6, status);
        check("lock_before_stop", status[0], "");
        stop_fb(3000.0);
        check_stop(6, "fb_stopped", 1'b1);
        check_counts();
      end

      // fb dead from the first trial on: every count is repeated until the limit ends the search
      "fb_dead": begin
        wait (int'(dut.state) == ST_TRIAL && dut.counter.window);
        disturbed = 1'b1;
        @(negedge fb_plant);
        fb_hold = 1'b1;
        hold_edges++;
        wait_outcome(600000.0, status);
        $sformat(text, "STATUS 0x%02h, state %0d, %0d counts thrown away at %.1f us", status, dut.state,
                 interrupted_counts, $realtime / 1000.0);
        check("fb_stopped", status[6], text);
        check("repeats_then_cal_fail", status[3] && int'(dut.state) == ST_FAIL
              && interrupted_counts == int'(dut.REPEAT_LIMIT) + 1, text);
        check_preset_hold();
      end

      // clk25 stopped for 3 us during the first count of the trials, the fine step and GAIN, and in lock
      "ref_stop_search": begin
        check_repeat(1'b1, ST_TRIAL, 1000.0, 3000.0);
        check_counts();
      end

      "ref_stop_fine": begin
        check_repeat(1'b1, ST_FINE, 10000.0, 3000.0);
        check_counts();
      end

      "ref_stop_gain": begin
        check_repeat(1'b1, ST_GAIN, 20000.0, 3000.0);
        check_counts();
      end

      "ref_stop_track": begin
        wait_outcome(2.5e6, status);
        check("lock_before_stop", status[0], "");
        stop_ref(3000.0);
        check_stop(7, "ref_stopped", 1'b1);
        check_counts();
      end

      // open loop off frequency: the slip direction in STATUS, then two returns and cal_fail
      "sign_fast", "sign_slow": begin
        wait (int'(dut.state) == ST_TRACK);
        #20000;
        bus_read(3'd2, status);
        $sformat(text, "STATUS 0x%02h, band %0d at %.4f GHz", status, band, freq_at(int'(band), 0.9) / 1e9);
        check("frequency_sign", status[5] && status[4] == (freq_at(int'(band), 0.9) > F_TARGET), text);
        wait_outcome(2.5e6, status);
        bus_read(3'd6, state_reg);
        $sformat(text, "STATUS 0x%02h, %0d returns, %0d TRACK entries", status, state_reg[5:4], track_entries);
        check("returns_then_cal_fail", status[3] && state_reg[5:4] == 2'd2 && track_entries == 3, text);
        check_preset_hold();
        check_counts();
      end

      // register reset values, overrides, and a manual band that skips the search
      "registers": begin
        logic [7:0] ctrl_reg, tune_reg;
        bus_read(3'd0, ctrl_reg);
        bus_read(3'd1, tune_reg);
        $sformat(text, "CTRL 0x%02h, TUNE 0x%02h", ctrl_reg, tune_reg);
        check("reset_values", ctrl_reg == 8'h0c && tune_reg == 8'h04, text);
        bus_write(3'd1, 8'hde);
        bus_read(3'd1, tune_reg);
        @(posedge clk25);
        $sformat(text, "TUNE 0x%02h, tpul %0d, n0 %0d", tune_reg, tpul, n0);
        check("tune_override", tune_reg == 8'h5e && tpul == 3'd5 && n0 == 3'd6, text);
        bus_write(3'd1, 8'h04);
        bus_write(3'd0, 8'h0f | 8'(band_best << 4));
        repeat (4) @(posedge clk25);
        bus_write(3'd0, 8'h0e | 8'(band_best << 4));
        calibrate_and_lock(2.5e6);
        bus_read(3'd6, state_reg);
        $sformat(text, "band %0d with manual band %0d, %0d trial counts", band, band_best, trial_counts);
        check("manual_band", band == 4'(band_best) && trial_counts == 0, text);
        check_counts();
      end

      default:
        // the preset band's 3.2 GHz point at sweep_V volts: lock in a band that reaches it
        if (case_name.len() > 6 && case_name.substr(0, 5) == "sweep_") begin
          calibrate_and_lock(2.5e6);
          bus_read(3'd2, status);
          $sformat(text, "STATUS 0x%02h", status);
          check("sweep_lock", status[0] && !status[3], text);
          if (status[0]) check_reach();
          check_counts();
        end else $fatal(1, "logic_bench: unknown case %s", case_name);
    endcase

    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(MAX_TIME);
    check("finished", 1'b0, "the case did not end in time");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
