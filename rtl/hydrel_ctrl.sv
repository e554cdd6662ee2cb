// The sequencer powers the core up with vctrl preset to 0.9 V, finds the oscillator band by counting fb
// against clk25 MSB first and then between the two nearest bands, measures the oscillator gain at the
// 0.6 V and 1.2 V presets to pick the pump pulse code, and closes the loop. In TRACK it watches com_q
// and the fb count for lock, and goes back to the search when lock does not come within 50 us.
// fb is counted in its own clock domain over a window that clk25 opens and closes, and the count is
// taken only after the fb side has let go of the window. A calibration count that a stopped reference
// or fb interrupted is thrown away and counted again.

module hydrel_ctrl #(
  parameter int unsigned POWER_WAIT    = 50,    // 2 us
  parameter int unsigned BAND_SETTLE   = 25,    // 1 us
  parameter int unsigned PRESET_SETTLE = 125,   // 5 us
  parameter int unsigned CLOSE_HOLD    = 25,    // 1 us
  parameter int unsigned LOCK_TIMEOUT  = 1250,  // 50 us
  parameter int unsigned REPEAT_LIMIT  = 31     // repeats of an interrupted count before cal_fail
) (
  input  logic       clk25,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       com_q,
  input  logic       com_i,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [2:0] tpul,
  output logic       pump_en,
  output logic       fll_on,
  output logic       dzac_en,
  output logic [2:0] n0,
  output logic       preset,
  output logic [1:0] psel,
  output logic       div_rst,
  output logic       pd
);

  // register addresses
  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_TUNE     = 3'd1;
  localparam logic [2:0] ADDR_STATUS   = 3'd2;
  localparam logic [2:0] ADDR_BAND     = 3'd3;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd4;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd5;
  localparam logic [2:0] ADDR_STATE    = 3'd6;

  // preset taps
  localparam logic [1:0] TAP_0V6 = 2'd0;
  localparam logic [1:0] TAP_0V9 = 2'd1;
  localparam logic [1:0] TAP_1V2 = 2'd2;

  // count targets at 3.2 GHz
  localparam logic [15:0] TRIAL_TARGET = 16'd512;    // 128 cycles
  localparam logic [15:0] FINE_TARGET  = 16'd4096;   // 1,024 cycles
  localparam logic [15:0] TRACK_TARGET = 16'd512;

  // Twice n times the 0.6-1.2 V count difference that gives nominal gain: n = 8 at 58.9 MHz/V,
  // where 4,096 cycles at each tap lie 180.94 counts apart. The nominal keeps the preset band's
  // chord at every corner (57.2 to 60.8 MHz/V) more than 3% from a code boundary.
  localparam int GAIN_PRODUCT = 2895;

  typedef enum logic [3:0] {
    ST_RESET = 4'd0,
    ST_POWER = 4'd1,
    ST_TRIAL = 4'd2,
    ST_FINE  = 4'd3,
    ST_GAIN  = 4'd4,
    ST_CLOSE = 4'd5,
    ST_TRACK = 4'd6,
    ST_FAIL  = 4'd7
  } state_t;

  // reset synchroniser
  logic rst_meta, rst_sync_n;

  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // comparator synchronisers
  logic [1:0] com_q_meta, com_i_meta;
  logic       com_q_sync, com_i_sync;

  always_ff @(posedge clk25 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      com_q_meta <= '0;
      com_i_meta <= '0;
    end else begin
      com_q_meta <= {com_q_meta[0], com_q};
      com_i_meta <= {com_i_meta[0], com_i};
    end

  assign com_q_sync = com_q_meta[1];
  assign com_i_sync = com_i_meta[1];

  // registers
  logic [7:0] ctrl_reg, tune_reg;
  logic       ctrl_pd, ctrl_manual, ctrl_dzac, ctrl_fll;
  logic [3:0] ctrl_band;
  logic [2:0] tune_n0, tune_tpul;
  logic       tune_override;

  assign ctrl_pd       = ctrl_reg[0];
  assign ctrl_manual   = ctrl_reg[1];
  assign ctrl_dzac     = ctrl_reg[2];
  assign ctrl_fll      = ctrl_reg[3];
  assign ctrl_band     = ctrl_reg[7:4];
  assign tune_n0       = tune_reg[2:0];
  assign tune_override = tune_reg[3];
  assign tune_tpul     = tune_reg[6:4];

  always_ff @(posedge clk25 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ctrl_reg <= 8'h0c;
      tune_reg <= 8'h04;
    end else if (we) begin
      if (addr == ADDR_CTRL) ctrl_reg <= wdata;
      if (addr == ADDR_TUNE) tune_reg <= {1'b0, wdata[6:0]};
    end

  // fb counter
  logic        count_start, count_abort, count_busy, count_done, count_stopped, count_interrupted;
  logic        fb_lost, ref_lost;
  logic [12:0] count_cycles;
  logic [15:0] count_value;
  state_t      state;

  assign count_abort = (state == ST_RESET);

  hydrel_fb_counter counter (
    .clk25   (clk25),
    .rst_n   (rst_sync_n),
    .fb      (fb),
    .start   (count_start),
    .abort   (count_abort),
    .fb_held (div_rst | pd),
    .cycles  (count_cycles),
    .busy    (count_busy),
    .done    (count_done),
    .value   (count_value),
    .stopped (count_stopped),
    .interrupted(count_interrupted),
    .fb_lost (fb_lost),
    .ref_lost(ref_lost)
  );

  // count distances
  function automatic logic [16:0] distance(input logic [15:0] count, input logic [15:0] target);
    logic signed [17:0] diff;
    diff = $signed({2'b00, count}) - $signed({2'b00, target});
    return diff[17] ? 17'(-diff) : 17'(diff);
  endfunction

  // Pulse code from the 0.6 V and 1.2 V counts, n = 5 to 12. n + 1 beats n when
  // (2n + 1) * slope <= GAIN_PRODUCT, so each step is one compare against a constant.
  function automatic logic [2:0] gain_code(input logic [15:0] high, input logic [15:0] low);
    logic signed [16:0] slope;
    logic [2:0]         code;
    slope = $signed({1'b0, high}) - $signed({1'b0, low});
    code  = 3'd0;
    for (int n = 5; n < 12; n++)
      if (slope <= 17'(GAIN_PRODUCT / (2 * n + 1))) code = 3'(n - 4);
    return code;
  endfunction

  // sequencer
  logic [15:0] timer, track_timer;
  logic        settling;
  logic [1:0]  bit_index;
  logic [3:0]  band_work;
  logic        second;
  logic [15:0] first_count;
  logic [2:0]  tpul_cal;
  logic [1:0]  returns;
  logic [4:0]  repeats;
  logic [15:0] last_count;
  logic        lock, cal_done, cal_fail, sign_fast, sign_seen;
  logic        loss_event, fb_stop_event;
  logic [6:0]  quiet;
  logic [7:0]  history;
  logic        track_valid, track_near, track_far;
  logic [1:0]  quadrant, quadrant_last;

  // quadrants in the order of a rising phase error
  always_comb
    case ({com_i_sync, com_q_sync})
      2'b00:   quadrant = 2'd0;
      2'b10:   quadrant = 2'd1;
      2'b11:   quadrant = 2'd2;
      default: quadrant = 2'd3;
    endcase

  logic [3:0] history_ones;
  always_comb begin
    history_ones = '0;
    for (int k = 0; k < 8; k++) history_ones += 4'(history[k]);
  end

  logic [3:0] trial_band;
  assign trial_band = band_work | (4'b0001 << bit_index);

  // nearer of c and c + 1, and its miss
  logic [16:0] miss_new, miss_first, chosen_miss;
  logic        take_next;

  assign miss_new    = distance(count_value, FINE_TARGET);
  assign miss_first  = distance(first_count, FINE_TARGET);
  assign take_next   = second && miss_new < miss_first;
  assign chosen_miss = (second && !take_next) ? miss_first : miss_new;

  // The chosen band fails when it misses 4,096 by more than half the step between c and c + 1 plus
  // 2 counts. Between the two bands the nearer one never misses by more than half the step, so only
  // a 3.2 GHz beyond band 0 or band 15 can fail, and a band that passes stays within the varactor's reach.
  logic [17:0] fine_step;
  logic        fine_reject;

  assign fine_step   = {1'b0, distance(first_count, count_value)};
  assign fine_reject = {chosen_miss, 1'b0} > fine_step + 18'd4;

  // SEARCH and GAIN measure in one way: wait for the band or preset to settle, then count fb
  logic        measuring, settled, measured;
  logic [15:0] settle_len;
  logic [12:0] count_len;

  always_comb
    case (state)
      ST_TRIAL: begin settle_len = 16'(BAND_SETTLE);   count_len = 13'd128;  end  // 5.1 us window
      ST_FINE:  begin settle_len = 16'(BAND_SETTLE);   count_len = 13'd1024; end  // 41 us window
      default:  begin settle_len = 16'(PRESET_SETTLE); count_len = 13'd4096; end  // 164 us window
    endcase
  logic        interrupted;

  assign measuring   = state == ST_TRIAL || state == ST_FINE || state == ST_GAIN;
  assign settled     = timer >= settle_len - 16'd1;
  assign measured    = measuring && !settling && count_done && !count_interrupted;
  assign interrupted = measuring && !settling && count_done && count_interrupted;

  always_ff @(posedge clk25 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state         <= ST_RESET;
      timer         <= '0;
      track_timer   <= '0;
      settling      <= 1'b1;
      bit_index     <= 2'd3;
      band_work     <= '0;
      second        <= 1'b0;
      first_count   <= '0;
      tpul_cal      <= 3'd3;
      returns       <= '0;
      repeats       <= '0;
      last_count    <= '0;
      lock          <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      sign_fast     <= 1'b0;
      sign_seen     <= 1'b0;
      loss_event    <= 1'b0;
      fb_stop_event <= 1'b0;
      quiet         <= '0;
      history       <= '0;
      track_valid   <= 1'b0;
      track_near    <= 1'b0;
      track_far     <= 1'b0;
      quadrant_last <= '0;
      count_start   <= 1'b0;
      count_cycles  <= 13'd128;
      band          <= '0;
      pump_en       <= 1'b0;
      fll_on        <= 1'b0;
      dzac_en       <= 1'b0;
      preset        <= 1'b1;
      psel          <= TAP_0V9;
      div_rst       <= 1'b1;
      pd            <= 1'b0;
    end else begin
      count_start   <= 1'b0;
      loss_event    <= 1'b0;
      fb_stop_event <= (count_done & count_stopped) | fb_lost;
      quadrant_last <= quadrant;
      if (count_done) last_count <= count_value;

      if (ctrl_pd) begin
        state    <= ST_RESET;
        pd       <= 1'b1;
        pump_en  <= 1'b0;
        fll_on   <= 1'b0;
        dzac_en  <= 1'b0;
        preset   <= 1'b1;
        psel     <= TAP_0V9;
        div_rst  <= 1'b1;
        lock     <= 1'b0;
      end else begin
        if (measuring && settling) begin
          if (settled && !count_busy) begin
            timer        <= '0;
            settling     <= 1'b0;
            count_cycles <= count_len;
            count_start  <= 1'b1;
          end else if (!settled) timer <= timer + 16'd1;
        end
        if (measured) begin
          settling <= 1'b1;
          repeats  <= '0;
        end

        // an interrupted count is settled and counted again, and never used
        if (interrupted) begin
          settling <= 1'b1;
          if (repeats == 5'(REPEAT_LIMIT)) begin
            cal_fail <= 1'b1;
            state    <= ST_FAIL;
          end else repeats <= repeats + 5'd1;
        end

        case (state)

          ST_RESET: begin
            pd       <= 1'b0;
            returns  <= '0;
            repeats  <= '0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            tpul_cal <= 3'd3;
            timer    <= '0;
            state    <= ST_POWER;
          end

          // bias on, vctrl preset, divider held until the first trial
          ST_POWER: begin
            pump_en   <= 1'b0;
            fll_on    <= 1'b0;
            dzac_en   <= 1'b0;
            preset    <= 1'b1;
            psel      <= TAP_0V9;
            lock      <= 1'b0;
            cal_done  <= 1'b0;
            band_work <= ctrl_manual ? ctrl_band : 4'd0;
            bit_index <= 2'd3;
            second    <= 1'b0;
            settling  <= 1'b1;
            if (timer == 16'(POWER_WAIT - 1)) begin
              timer   <= '0;
              div_rst <= 1'b0;
              if (ctrl_manual) state <= ST_FINE;
              else state <= ST_TRIAL;
            end else timer <= timer + 16'd1;
          end

          // MSB-first pass: a higher code is a lower frequency, so a bit stays while fb is still fast enough.
          // Band 15 has no slower neighbour, so when it is still fast the fine step compares 14 and 15.
          ST_TRIAL: begin
            band <= trial_band;
            if (measured) begin
              if (count_value >= TRIAL_TARGET && trial_band != 4'd15) band_work <= trial_band;
              if (bit_index == 2'd0) state <= ST_FINE;
              else bit_index <= bit_index - 2'd1;
            end
          end

          // count c and c + 1 over 1,024 cycles and keep the nearer
          ST_FINE: begin
            band <= second ? band_work + 4'd1 : band_work;
            if (measured) begin
              if (!second && !ctrl_manual) begin
                first_count <= count_value;
                second      <= 1'b1;
              end else begin
                second <= 1'b0;
                if (take_next) band_work <= band_work + 4'd1;
                if (!ctrl_manual && fine_reject) begin
                  cal_fail <= 1'b1;
                  state    <= ST_FAIL;
                end else state <= ST_GAIN;
              end
            end
          end

          // oscillator gain at the 0.6 V and 1.2 V taps
          ST_GAIN: begin
            band <= band_work;
            psel <= second ? TAP_1V2 : TAP_0V6;
            if (measured) begin
              if (!second) begin
                first_count <= count_value;
                second      <= 1'b1;
              end else begin
                second   <= 1'b0;
                tpul_cal <= gain_code(count_value, first_count);
                state    <= ST_CLOSE;
              end
            end
          end

          // vctrl back to 0.9 V with the divider held, then release it on a clk25 (reference) edge
          ST_CLOSE: begin
            psel <= TAP_0V9;
            if (!second) begin
              div_rst <= 1'b1;
              if (timer == 16'(CLOSE_HOLD - 1)) begin
                timer   <= '0;
                preset  <= 1'b0;
                div_rst <= 1'b0;
                second  <= 1'b1;
              end else timer <= timer + 16'd1;
            end else begin
              second      <= 1'b0;
              pump_en     <= 1'b1;
              fll_on      <= ctrl_fll;
              dzac_en     <= ctrl_dzac;
              cal_done    <= 1'b1;
              track_timer <= '0;
              track_valid <= 1'b0;
              track_near  <= 1'b0;
              track_far   <= 1'b0;
              quiet       <= '0;
              history     <= '0;
              sign_seen   <= 1'b0;
              state       <= ST_TRACK;
            end
          end

          ST_TRACK: begin
            fll_on  <= ctrl_fll;
            dzac_en <= ctrl_dzac;

            // fb count windows back to back
            if (!count_busy && !count_start) begin
              count_cycles <= 13'd128;
              count_start  <= 1'b1;
            end
            if (count_done) begin
              track_valid <= 1'b1;
              track_near  <= distance(count_value, TRACK_TARGET) <= 17'd1;
              track_far   <= distance(count_value, TRACK_TARGET) > 17'd2;
            end

            // com_q watch
            history <= {history[6:0], com_q_sync};
            if (com_q_sync) quiet <= '0;
            else if (quiet != 7'd64) quiet <= quiet + 7'd1;

            // sign of the frequency error from the direction of the slip through pi
            if (quadrant_last == 2'd2 && quadrant == 2'd3) begin
              sign_fast <= 1'b1;
              sign_seen <= 1'b1;
            end else if (quadrant_last == 2'd3 && quadrant == 2'd2) begin
              sign_fast <= 1'b0;
              sign_seen <= 1'b1;
            end

            if (lock) begin
              if (history_ones >= 4'd2 || (track_valid && track_far)) begin
                lock        <= 1'b0;
                loss_event  <= 1'b1;
                track_timer <= '0;
              end
            end else if (quiet == 7'd64 && track_valid && track_near) begin
              lock <= 1'b1;
            end else if (track_timer == 16'(LOCK_TIMEOUT - 1)) begin
              track_timer <= '0;
              pump_en     <= 1'b0;
              fll_on      <= 1'b0;
              dzac_en     <= 1'b0;
              preset      <= 1'b1;
              cal_done    <= 1'b0;
              timer       <= '0;
              if (returns == 2'd2) begin
                cal_fail <= 1'b1;
                state    <= ST_FAIL;
              end else begin
                returns <= returns + 2'd1;
                state   <= ST_POWER;
              end
            end else track_timer <= track_timer + 16'd1;
          end

          // calibration failed: the loop stays open on the 0.9 V preset
          ST_FAIL: begin
            band    <= band_work;
            pump_en <= 1'b0;
            fll_on  <= 1'b0;
            dzac_en <= 1'b0;
            preset  <= 1'b1;
            psel    <= TAP_0V9;
            lock    <= 1'b0;
          end

          default: state <= ST_RESET;
        endcase
      end
    end

  // sticky flags, cleared by writing 1
  logic loss_sticky, fb_stop_sticky, ref_stop_sticky, clear_write;

  assign clear_write = we && addr == ADDR_STATUS;

  always_ff @(posedge clk25 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      loss_sticky     <= 1'b0;
      fb_stop_sticky  <= 1'b0;
      ref_stop_sticky <= 1'b0;
    end else begin
      loss_sticky     <= loss_event    | (loss_sticky     & ~(clear_write & wdata[1]));
      fb_stop_sticky  <= fb_stop_event | (fb_stop_sticky  & ~(clear_write & wdata[6]));
      ref_stop_sticky <= ref_lost      | (ref_stop_sticky & ~(clear_write & wdata[7]));
    end

  // read port
  logic [7:0] status;
  assign status = {ref_stop_sticky, fb_stop_sticky, sign_seen, sign_fast, cal_fail, cal_done, loss_sticky, lock};

  always_ff @(posedge clk25 or negedge rst_sync_n)
    if (!rst_sync_n) rdata <= '0;
    else
      case (addr)
        ADDR_CTRL:     rdata <= ctrl_reg;
        ADDR_TUNE:     rdata <= tune_reg;
        ADDR_STATUS:   rdata <= status;
        ADDR_BAND:     rdata <= {1'b0, tpul, band};
        ADDR_COUNT_LO: rdata <= last_count[7:0];
        ADDR_COUNT_HI: rdata <= last_count[15:8];
        ADDR_STATE:    rdata <= {2'b00, returns, state};
        default:       rdata <= '0;
      endcase

  assign tpul = tune_override ? tune_tpul : tpul_cal;
  assign n0   = tune_n0;

endmodule


// fb edges over a window of clk25 cycles, and a watchdog on clk25 in the fb domain
module hydrel_fb_counter (
  input  logic        clk25,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        start,
  input  logic        abort,
  input  logic        fb_held,
  input  logic [12:0] cycles,
  output logic        busy,
  output logic        done,
  output logic [15:0] value,
  output logic        stopped,
  output logic        interrupted,
  output logic        fb_lost,
  output logic        ref_lost
);

  localparam logic [4:0] HANDSHAKE_LIMIT = 5'd31;
  localparam logic [3:0] FB_QUIET_LIMIT  = 4'd8;    // clk25 cycles, four fb / 16 edges

  // fb-domain reset, asserted at once and released on fb
  logic fb_rst_meta, fb_rst_n;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) {fb_rst_n, fb_rst_meta} <= 2'b00;
    else        {fb_rst_n, fb_rst_meta} <= {fb_rst_meta, 1'b1};

  // Crossing: the window level goes to fb through two flops, and the fb side's copy of it comes
  // back through two more. The count changes only while that copy is high, so once clk25 has
  // seen it fall after the window closed, the count is held and is read directly. This
  // multi-bit path is a timing exception, held stable by the handshake.
  logic        window, window_meta, window_fb, window_fb_last;
  logic [15:0] count_fb;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      window_meta    <= 1'b0;
      window_fb      <= 1'b0;
      window_fb_last <= 1'b0;
      count_fb       <= '0;
    end else begin
      window_meta    <= window;
      window_fb      <= window_meta;
      window_fb_last <= window_fb;
      if (window_fb) count_fb <= !window_fb_last ? 16'd1 : (&count_fb ? count_fb : count_fb + 16'd1);
    end

  logic [1:0] held_meta;
  logic       held;

  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) held_meta <= '0;
    else        held_meta <= {held_meta[0], window_fb};

  assign held = held_meta[1];

  // window control; a stopped fb ends every wait on the handshake limit
  typedef enum logic [1:0] {C_IDLE, C_WAIT, C_OPEN, C_CLOSE} phase_t;
  phase_t      phase;
  logic [12:0] window_timer;
  logic [4:0]  handshake_timer;
  logic        acknowledged, disturbed, clocks_lost, fb_silent, ref_silent;

  assign busy        = (phase != C_IDLE);
  assign clocks_lost = fb_silent | ref_silent;

  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) begin
      phase           <= C_IDLE;
      window          <= 1'b0;
      window_timer    <= '0;
      handshake_timer <= '0;
      acknowledged    <= 1'b0;
      disturbed       <= 1'b0;
      done            <= 1'b0;
      value           <= '0;
      stopped         <= 1'b0;
      interrupted     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (busy && clocks_lost) disturbed <= 1'b1;
      if (abort) begin
        phase  <= C_IDLE;
        window <= 1'b0;
      end else case (phase)
        C_IDLE:
          if (start) begin
            handshake_timer <= '0;
            window_timer    <= '0;
            acknowledged    <= 1'b0;
            disturbed       <= clocks_lost;
            if (!held) begin
              window <= 1'b1;
              phase  <= C_OPEN;
            end else phase <= C_WAIT;
          end

        // the fb side still holds the last window
        C_WAIT:
          if (!held) begin
            window <= 1'b1;
            phase  <= C_OPEN;
          end else if (handshake_timer == HANDSHAKE_LIMIT) begin
            done        <= 1'b1;
            value       <= '0;
            stopped     <= 1'b1;
            interrupted <= 1'b1;
            phase       <= C_IDLE;
          end else handshake_timer <= handshake_timer + 5'd1;

        C_OPEN: begin
          if (held) acknowledged <= 1'b1;
          if (window_timer == cycles - 13'd1) begin
            window          <= 1'b0;
            handshake_timer <= '0;
            phase           <= C_CLOSE;
          end else window_timer <= window_timer + 13'd1;
        end

        C_CLOSE:
          if (!held) begin
            done        <= 1'b1;
            value       <= acknowledged ? count_fb : 16'd0;
            stopped     <= !acknowledged;
            interrupted <= !acknowledged || disturbed || clocks_lost;
            phase       <= C_IDLE;
          end else if (handshake_timer == HANDSHAKE_LIMIT) begin
            done        <= 1'b1;
            value       <= '0;
            stopped     <= 1'b1;
            interrupted <= 1'b1;
            phase       <= C_IDLE;
          end else handshake_timer <= handshake_timer + 5'd1;

        default: phase <= C_IDLE;
      endcase
    end

  // Watchdog: clk25 toggles a heartbeat that fb watches. Only fb can tell that clk25 (and so
  // the reference) stopped, and the flag is seen once clk25 runs again. fb sees the heartbeat
  // change every four of its cycles, so 15 quiet cycles are a stop of about 150 ns.
  logic       beat;
  logic [2:0] beat_fb;
  logic [3:0] beat_quiet;
  logic       lost_fb, clear_req;
  logic [1:0] clear_meta, lost_meta;

  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) beat <= 1'b0;
    else        beat <= ~beat;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      beat_fb    <= '0;
      beat_quiet <= '0;
      lost_fb    <= 1'b0;
      clear_meta <= '0;
    end else begin
      beat_fb    <= {beat_fb[1:0], beat};
      clear_meta <= {clear_meta[0], clear_req};
      if (beat_fb[2] != beat_fb[1]) beat_quiet <= '0;
      else if (!(&beat_quiet))      beat_quiet <= beat_quiet + 4'd1;
      if (clear_meta[1])            lost_fb <= 1'b0;
      else if (&beat_quiet)         lost_fb <= 1'b1;
    end

  // fb watchdog: fb / 16 goes to clk25, whose edges every 80 ns it must see unless the divider is held
  logic [3:0] fb_beat;
  logic [2:0] fb_beat_meta;
  logic [3:0] fb_quiet;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) fb_beat <= '0;
    else           fb_beat <= fb_beat + 4'd1;

  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) begin
      fb_beat_meta <= '0;
      fb_quiet     <= '0;
      fb_lost      <= 1'b0;
    end else begin
      fb_beat_meta <= {fb_beat_meta[1:0], fb_beat[3]};
      fb_lost      <= 1'b0;
      if (fb_held || fb_beat_meta[2] != fb_beat_meta[1]) fb_quiet <= '0;
      else if (fb_quiet != FB_QUIET_LIMIT) begin
        fb_quiet <= fb_quiet + 4'd1;
        fb_lost  <= (fb_quiet == FB_QUIET_LIMIT - 4'd1);
      end
    end

  assign fb_silent = (fb_quiet == FB_QUIET_LIMIT);

  // four-phase return of the flag to clk25
  always_ff @(posedge clk25 or negedge rst_n)
    if (!rst_n) begin
      lost_meta <= '0;
      clear_req <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      lost_meta <= {lost_meta[0], lost_fb};
      ref_lost  <= lost_meta[1] & ~clear_req;
      if (lost_meta[1])   clear_req <= 1'b1;
      else if (clear_req) clear_req <= 1'b0;
    end

  assign ref_silent = lost_meta[1];

endmodule
