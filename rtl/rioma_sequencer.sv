// Start-up sequence of the loop, from reset release to tracking, and its recovery.
module rioma_sequencer
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic preload,
  input  logic preset,
  input  logic [3:0] preset_band,
  input  logic [LEVEL_BITS-1:0] preset_level,
  input  logic [GAIN_BITS-1:0] preset_beta,
  input  logic [ALPHA_BITS-1:0] preset_alpha,
  input  logic band_fixed,                   // band override, no search and no walk
  input  logic gear_fixed,                   // ladder ends at the preset gains, not the trimmed
  input  logic [15:0] trim_scale,            // beta per cycle of the trim count
  input  logic [11:0] band_step,             // band step per trim count, 1/256 LSB
  input  logic hold,                         // code override and its release cycle
  input  logic release_override,             // first cycle after the override
  input  logic [7:0] override_code,
  input  logic early,                        // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [LEVEL_CODE_BITS-1:0] bank_level,  // fine level on the banks, 8.2 LSB
  input  logic [9:0] edge_count,
  input  logic window_end,
  input  logic lock,
  input  logic loss,
  input  logic drop,                         // lock lost on a long run
  input  logic rail,

  output state_t state,
  output logic running,                      // output registers carry the loop's codes
  output logic load,                         // integrator takes start_level
  output logic [LEVEL_BITS-1:0] start_level,
  output logic [3:0] band,
  output logic [ALPHA_BITS-1:0] alpha,       // gains in force, zero while the loop is open
  output logic [GAIN_BITS-1:0] beta,
  output logic forcing,                      // banks take forced_code, not the loop's code
  output logic [7:0] forced_code,
  output logic edge_clear,
  output logic cal_fail,
  output logic [TRIM_COUNT_BITS-1:0] trim_count,
  output logic [GAIN_BITS-1:0] track_beta
);

  localparam logic [1:0] WALK_NONE = 2'd0;
  localparam logic [1:0] WALK_UP = 2'd1;
  localparam logic [1:0] WALK_DOWN = 2'd2;

  typedef enum logic [2:0] {
    GEAR_KEEP,
    GEAR_OPEN,
    GEAR_PULL_IN,
    GEAR_ACQUIRE,
    GEAR_STEP,                               // next ladder step, or the final gear
    GEAR_RETURN
  } gear_t;

  logic [8:0] cycle;
  logic [11:0] timeout;
  logic timing;                              // start-up or restarted search, until lock
  logic [3:0] search_bit;
  logic [1:0] last_walk;
  logic end_retried;                         // acquisition repeated once at an end band
  logic [7:0] held_code;
  logic [7:0] load_code;                     // integrator start, taken the cycle after load
  logic load_preset;                         // the start is the preset level instead
  logic offset_down;                         // trim offset lowers the code, the DCO runs fast
  logic early_previous;
  logic [GAIN_BITS-1:0] trim_sum;
  logic [15:0] shift_sum;                    // band step in 1/256 LSB, summed over the count
  logic [LEVEL_CODE_BITS+6:0] code_sum;
  logic [7:0] code_up;                       // held or present code plus and minus a step
  logic [7:0] code_down;
  logic ladder_halves;                       // registered, beta holds for a whole step
  logic recovering;                          // lock lost in tracking, not yet back
  logic returning;                           // ladder at the return gear
  logic [4:0] return_steps;
  logic [2:0] step_flips;                    // flips of early in this ladder step
  logic [7:0] run;                           // equal decisions, saturating
  logic [1:0] recover_windows;

  logic [7:0] code_now;
  logic [7:0] code_mean;
  logic [7:0] walk_shift;
  logic flip;
  logic lock_flip;
  logic walk_up;
  logic walk_down;
  logic count_fast;
  logic count_slow;
  logic walk_blocked;
  logic walk_reversed;
  logic band_kept;                           // acquisition ends in this band, on to the trim
  logic [3:0] search_band;
  logic use_preset;
  logic [GAIN_BITS-1:0] final_beta;
  logic [ALPHA_BITS-1:0] final_alpha;
  logic [GAIN_BITS-1:0] beta_and_above;      // bits of beta's highest one and above
  logic [GAIN_BITS:0] trim_next;
  logic [16:0] shift_next;
  logic [7:0] trim_step;                     // step of the coming cycle
  logic [7:0] offset_base;
  logic [7:0] offset_step;
  logic [9:0] offset_up;
  logic [9:0] offset_down_sum;
  logic rail_near;
  logic rail_walk_up;
  logic rail_blocked;
  gear_t gear;
  state_t next_state;

  // events, each already gated by hold
  logic step;
  logic settle_end;
  logic search_step_end;
  logic acquire_end;
  logic acquire_retry;
  logic acquire_walk;
  logic trim_start;
  logic trim_offset;
  logic count_start;
  logic count_restart;
  logic count_step;
  logic count_end;
  logic trim_end_step;
  logic trim_end;
  logic reacquire_end;
  logic ladder_end;
  logic return_held;
  logic track_loss;
  logic track_drop;
  logic track_walk;
  logic track_restart;
  logic track_escalate;
  logic override_acquire;                    // release into acquisition
  logic override_search;                     // release in the search
  logic restart_search;
  logic restart_cycle;
  logic timed_out;

  // CODE AND DECISIONS
  assign code_now = integral[LEVEL_BITS-1:FRACTION_BITS];
  assign flip = early != early_previous;
  assign lock_flip = flip && early == offset_down;

  // BAND SEARCH AND WALK
  // A count above the target means the DCO runs fast at this band, so the tested bit stays.
  assign search_band = (edge_count > 10'(SEARCH_TARGET) ? band : band & ~search_bit)
                       | (search_bit >> 1);
  // Acquisition walks on the mean bank code of its last 128 cycles and on the fb edges of
  // its last 64. A target outside the fine range leaves the loop slipping cycles with the
  // integrator anywhere, and only these two show which way to walk.
  assign count_fast = state == STATE_ACQUIRE
                      && edge_count > 10'(SEARCH_TARGET) + 10'(COUNT_MARGIN);
  assign count_slow = state == STATE_ACQUIRE
                      && edge_count < 10'(SEARCH_TARGET) - 10'(COUNT_MARGIN);
  // An end band keeps a target that it can still reach, so it is left only on a bad count
  // or on a mean code within END_MARGIN of the rail.
  assign walk_up = count_fast || !count_slow
                   && code_mean > (band == 4'd15 ? 8'(255 - END_MARGIN) : 8'(128 + WALK_MARGIN));
  assign walk_down = count_slow || !count_fast
                     && code_mean < (band == 4'd0 ? 8'(END_MARGIN) : 8'(128 - WALK_MARGIN));
  assign walk_blocked = walk_up && (band == 4'd15 || last_walk == WALK_DOWN)
                        || walk_down && (band == 4'd0 || last_walk == WALK_UP);
  // A band step above about 160 LSB leaves targets where both neighbours call for a walk,
  // so a walk back is refused and the present band kept while the count is good and the
  // mean code stays END_MARGIN off both rails. Only a reversal at a rail is a failure.
  assign walk_reversed = walk_up && last_walk == WALK_DOWN || walk_down && last_walk == WALK_UP;
  assign band_kept = band_fixed || !walk_up && !walk_down
                     || walk_reversed && !count_fast && !count_slow
                        && code_mean >= 8'(END_MARGIN) && code_mean <= 8'(255 - END_MARGIN);

  // Tracking walks when the integrator comes within TRACK_MARGIN of a rail, which a locked
  // die reaches when it drifts over temperature. The end bands block it, and so does a walk
  // back against one made since the last lock.
  assign rail_near = code_now < 8'(TRACK_MARGIN) || code_now > 8'(255 - TRACK_MARGIN);
  assign rail_walk_up = code_now[7];
  assign rail_blocked = rail_walk_up && (band == 4'd15 || last_walk == WALK_DOWN)
                        || !rail_walk_up && (band == 4'd0 || last_walk == WALK_UP);

  // A band step of f_band Hz is f_band * 2nk / f0 LSB. The logic cannot measure f_band, so
  // it takes n * band_step / 256, summed over the trim count, and the integrator moves by
  // that against the walk.
  assign walk_shift = shift_sum[15:8];

  // TRIM
  // The held code is the mean bank code over the last 128 acquisition cycles. Over that
  // span the phase moves by no more than the limit cycle, so the mean lies within about
  // an LSB of the code that matches the reference, closer than the integrator alone. The sum
  // starts at 64, so the mean rounds to the nearest code.
  assign code_mean = code_sum[LEVEL_CODE_BITS+6:SHAPED_BITS+7];
  assign trim_next = {1'b0, trim_sum} + {{(GAIN_BITS - 15){1'b0}}, trim_scale};
  assign shift_next = {1'b0, shift_sum} + {5'd0, band_step};

  // Phase steps after the trim's end: 32 LSB back for five cycles, then single-cycle steps
  // from 16 LSB down to 1 LSB, each on the decision that the step before it produced. The
  // first three are smaller than the sum of those after them, so that a decision lost in the
  // detector's noise near zero is made good by the later ones. Each is formed a cycle ahead.
  always_comb
    case (cycle)
      9'd5: trim_step = 8'd16;
      9'd8: trim_step = 8'd10;
      9'd11: trim_step = 8'd6;
      9'd14: trim_step = 8'd4;
      9'd17: trim_step = 8'd2;
      9'd20: trim_step = 8'd1;
      default: trim_step = 8'd0;
    endcase

  // OFFSET CODES
  // Both signs of the coming offset are registered a cycle ahead, so that a decision only
  // selects between them.
  assign offset_base = state == STATE_LADDER || state == STATE_TRACK ? code_now : held_code;
  always_comb
    case (state)
      STATE_TRIM_WAIT: offset_step = cycle <= 9'd1 ? 8'(TRIM_OFFSET) : 8'(TRIM_OFFSET / 2);
      STATE_TRIM_COUNT: offset_step = 8'(TRIM_OFFSET / 2);
      STATE_TRIM_END: offset_step = trim_step;
      STATE_LADDER, STATE_TRACK: offset_step = walk_shift;
      default: offset_step = 8'd0;
    endcase
  assign offset_up = {2'b00, offset_base} + {2'b00, offset_step};
  assign offset_down_sum = {2'b00, offset_base} - {2'b00, offset_step};

  always_ff @(posedge clk) begin
    code_up <= offset_up[8] ? 8'hff : offset_up[7:0];
    code_down <= offset_down_sum[9] ? 8'd0 : offset_down_sum[7:0];
  end

  // GEAR LADDER
  // beta is a power of two on every step of the ladder, so beta / 2 > final_beta holds when
  // final_beta has no bit at or above beta's next lower bit, which a prefix OR of beta marks.
  // The preset gains are the final gear under the gear override and the start in preset mode.
  assign use_preset = preload ? preset : gear_fixed;
  assign track_beta = trim_sum;
  assign final_beta = use_preset ? preset_beta : track_beta;
  assign final_alpha = use_preset ? preset_alpha : ALPHA_BITS'(track_beta >> 8);

  for (genvar bit_index = 0; bit_index < GAIN_BITS; bit_index++) begin : prefix
    assign beta_and_above[bit_index] = |beta[bit_index:0];
  end

  // EVENTS
  assign step = !hold;
  assign settle_end = step && state == STATE_SETTLE && cycle == 9'(SETTLE_CYCLES - 1);
  assign search_step_end = step && state == STATE_SEARCH && cycle == 9'(SEARCH_WAIT + SEARCH_CYCLES);
  // A pull-in of more than about 100 LSB can leave the integrator at a rail for most of an
  // acquisition, so an end band is left only when a second acquisition, which starts where
  // the first ended, also points off it.
  assign acquire_end = step && state == STATE_ACQUIRE && cycle == 9'(ACQUIRE_CYCLES - 1);
  assign acquire_retry = acquire_end && !band_kept && walk_blocked && !end_retried
                         && (walk_up ? band == 4'd15 : band == 4'd0);
  assign acquire_walk = acquire_end && !band_kept && !walk_blocked;
  // The loop is held from the first trim cycle, and the offset code goes out two cycles
  // later, once it has been formed from the held code.
  assign trim_start = step && state == STATE_TRIM_WAIT && cycle == 9'd0;
  assign trim_offset = step && state == STATE_TRIM_WAIT && cycle == 9'd2;
  assign count_start = step && state == STATE_TRIM_WAIT && cycle >= 9'(TRIM_IGNORE) && flip
                       && !lock_flip;
  assign count_end = step && state == STATE_TRIM_COUNT && lock_flip;
  assign count_restart = step && state == STATE_TRIM_COUNT && flip && !lock_flip;
  assign count_step = step && state == STATE_TRIM_COUNT && !flip;
  assign trim_end = step && state == STATE_TRIM_END && cycle == 9'(TRIM_END_CYCLES - 1);
  assign trim_end_step = step && state == STATE_TRIM_END && cycle >= 9'd4 && !trim_end;
  assign reacquire_end = step && state == STATE_REACQUIRE && cycle == 9'(REACQUIRE_CYCLES - 1);
  assign ladder_end = step && state == STATE_LADDER && cycle == 9'(LADDER_CYCLES - 1);
  // The return gear stays while its loop still slews or rings, seen as few flips of early in
  // a step, so that it can take up a step of tens of LSB before the ladder.
  assign return_held = returning && step_flips < 3'(RETURN_FLIPS)
                       && return_steps != 5'(RETURN_STEPS - 1);
  // A count outside the window or a rail restarts the search. A long run only returns to the
  // ladder, because a phase hit of a few picoseconds outlasts the tracking gear's reach
  // without any frequency error. If lock has not come back two windows into tracking, the
  // loop acquires again in its band.
  assign track_loss = step && state == STATE_TRACK && loss;
  assign track_drop = step && state == STATE_TRACK && !loss && drop;
  assign track_walk = step && state == STATE_TRACK && !loss && !drop && rail_near && !band_fixed
                      && !rail_blocked;
  assign track_restart = step && state == STATE_TRACK && !loss && !drop && !track_walk && rail
                         && !lock && !band_fixed;
  assign track_escalate = step && state == STATE_TRACK && !loss && !drop && !track_walk
                          && !track_restart && recovering && !lock && !window_end
                          && recover_windows == 2'(RECOVER_WINDOWS)
                          || step && state == STATE_LADDER && returning
                             && run == 8'(RETURN_RUN_LIMIT);
  // A release takes the override's code into the integrator and acquires again from it in the
  // present band, with the timeout running again. The phase has run free under the override,
  // up to half a reference period, which only the pull-in gear takes up.
  assign override_acquire = release_override
                            && (state == STATE_ACQUIRE || state == STATE_TRIM_WAIT
                                || state == STATE_TRIM_COUNT || state == STATE_TRIM_END
                                || state == STATE_REACQUIRE || state == STATE_LADDER
                                || state == STATE_TRACK);
  // A search step's count has run on under the override, so the step waits and counts again.
  assign override_search = release_override && state == STATE_SEARCH;
  assign restart_search = track_loss || track_restart;
  assign timed_out = step && timeout == 12'(TIMEOUT_CYCLES - 1) && !lock;
  assign restart_cycle = state == STATE_IDLE || settle_end || search_step_end || acquire_end
                         || count_end || trim_end || reacquire_end || ladder_end || track_loss
                         || track_restart || track_drop || track_walk || track_escalate
                         || override_acquire || override_search;

  // NEXT STATE
  always_comb begin
    next_state = state;
    case (state)
      STATE_IDLE:
        if (preset) next_state = STATE_PRESET;
        else next_state = STATE_SETTLE;
      STATE_SETTLE:
        if (settle_end && band_fixed) next_state = STATE_ACQUIRE;
        else if (settle_end) next_state = STATE_SEARCH;
      STATE_SEARCH: if (search_step_end && search_bit == 4'b0001) next_state = STATE_ACQUIRE;
      STATE_ACQUIRE:
        if (acquire_end && band_kept) next_state = STATE_TRIM_WAIT;
        else if (acquire_end && walk_blocked && !acquire_retry) next_state = STATE_FAIL;
      STATE_TRIM_WAIT: if (count_start) next_state = STATE_TRIM_COUNT;
      STATE_TRIM_COUNT: if (count_end) next_state = STATE_TRIM_END;
      STATE_TRIM_END: if (trim_end) next_state = STATE_REACQUIRE;
      STATE_REACQUIRE: if (reacquire_end) next_state = STATE_LADDER;
      STATE_LADDER:
        if (track_escalate) next_state = STATE_ACQUIRE;
        else if (ladder_end && !return_held && !ladder_halves) next_state = STATE_TRACK;
      STATE_TRACK:
        if (restart_search) next_state = STATE_SEARCH;
        else if (track_drop) next_state = STATE_LADDER;
        else if (track_walk) next_state = STATE_REACQUIRE;
        else if (track_escalate) next_state = STATE_ACQUIRE;
      default: ;
    endcase
    if (override_acquire) next_state = STATE_ACQUIRE;
    if (timed_out) next_state = STATE_FAIL;
  end

  // GEAR CHANGES
  always_comb begin
    gear = GEAR_KEEP;
    case (state)
      STATE_ACQUIRE:
        if (cycle == 9'd0) gear = GEAR_PULL_IN;
        else if (cycle == 9'(PULL_IN_CYCLES)) gear = GEAR_ACQUIRE;
        else if (acquire_end && band_kept) gear = GEAR_OPEN;
      STATE_TRIM_END: if (trim_end) gear = GEAR_ACQUIRE;
      STATE_REACQUIRE: if (reacquire_end) gear = GEAR_STEP;
      STATE_LADDER: if (ladder_end && !return_held) gear = GEAR_STEP;
      STATE_TRACK:
        if (restart_search) gear = GEAR_OPEN;
        else if (track_drop) gear = GEAR_RETURN;
        else if (track_walk) gear = GEAR_ACQUIRE;
      STATE_FAIL: gear = GEAR_OPEN;
      default: ;
    endcase
    if (hold) gear = GEAR_KEEP;
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_IDLE;
      cycle <= 9'd0;
      timeout <= 12'd0;
      timing <= 1'b1;
      early_previous <= 1'b0;
      step_flips <= '0;
      run <= '0;
      ladder_halves <= 1'b0;
      cal_fail <= 1'b0;
    end else if (step || release_override) begin
      state <= next_state;
      if (restart_cycle) cycle <= 9'd0;
      else if (cycle != 9'h1ff) cycle <= cycle + 9'd1;
      early_previous <= early;
      if (flip) run <= 8'd1;
      else if (run != 8'(RETURN_RUN_LIMIT)) run <= run + 8'd1;
      if (restart_cycle) step_flips <= '0;
      else if (flip && step_flips != '1) step_flips <= step_flips + 3'd1;
      ladder_halves <= !(|(final_beta & {1'b1, beta_and_above[GAIN_BITS-1:1]}));
      if (restart_search || override_acquire) timing <= 1'b1;
      else if (lock) timing <= 1'b0;
      if (!timing || lock || restart_search || override_acquire) timeout <= 12'd0;
      else if (state != STATE_IDLE && state != STATE_PRESET && state != STATE_FAIL)
        timeout <= timeout + 12'd1;
      if (state == STATE_FAIL) cal_fail <= 1'b1;
    end

  // BAND
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band <= SETTLE_BAND;
      search_bit <= 4'b1000;
      last_walk <= WALK_NONE;
      end_retried <= 1'b0;
    end else if (step) begin
      if (state == STATE_IDLE) band <= preset ? preset_band : SETTLE_BAND;
      else if (restart_search) band <= SETTLE_BAND;
      else if (search_step_end) band <= search_band;
      else if (acquire_walk) band <= walk_up ? band + 4'd1 : band - 4'd1;
      else if (track_walk) band <= rail_walk_up ? band + 4'd1 : band - 4'd1;

      if (settle_end || restart_search) search_bit <= 4'b1000;
      else if (search_step_end) search_bit <= search_bit >> 1;

      if (acquire_walk) last_walk <= walk_up ? WALK_UP : WALK_DOWN;
      else if (track_walk) last_walk <= rail_walk_up ? WALK_UP : WALK_DOWN;
      else if (lock || restart_search || track_escalate) last_walk <= WALK_NONE;

      if (acquire_retry) end_retried <= 1'b1;
      else if (acquire_walk || restart_search || track_escalate) end_retried <= 1'b0;
    end

  // RECOVERY
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      recovering <= 1'b0;
      returning <= 1'b0;
      return_steps <= '0;
      recover_windows <= '0;
    end else if (step || release_override) begin
      if (track_drop) recovering <= 1'b1;
      else if (lock || restart_search) recovering <= 1'b0;

      if (track_drop) returning <= 1'b1;
      else if (ladder_end && !return_held || override_acquire) returning <= 1'b0;

      if (track_drop) return_steps <= '0;
      else if (ladder_end && return_held) return_steps <= return_steps + 5'd1;

      if (state != STATE_TRACK) recover_windows <= '0;
      else if (window_end && recover_windows != 2'(RECOVER_WINDOWS))
        recover_windows <= recover_windows + 2'd1;
    end

  // LOADS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      load <= 1'b0;
      load_preset <= 1'b0;
      load_code <= MID_CODE;
    end else begin
      load <= settle_end && band_fixed || search_step_end && search_bit == 4'b0001
              || acquire_walk || trim_end || restart_search || track_walk || track_escalate
              || override_acquire || release_override && state == STATE_PRESET;
      load_preset <= settle_end && band_fixed;
      if (release_override) load_code <= override_code;
      else if (step)
        if (search_step_end || acquire_walk) load_code <= MID_CODE;
        else if (trim_end) load_code <= held_code;
        else if (restart_search) load_code <= SEARCH_CODE;
        else if (track_walk) load_code <= rail_walk_up ? code_down : code_up;
        else if (track_escalate) load_code <= code_now;
    end

  // TRIM
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      held_code <= MID_CODE;
      offset_down <= 1'b0;
      code_sum <= (LEVEL_CODE_BITS+7)'(64 << SHAPED_BITS);
      trim_count <= '0;
      trim_sum <= '0;
      shift_sum <= '0;
    end else if (step) begin
      if (state == STATE_ACQUIRE)
        code_sum <= cycle < 9'(ACQUIRE_CYCLES - 128) ? (LEVEL_CODE_BITS+7)'(64 << SHAPED_BITS)
                    : code_sum + (LEVEL_CODE_BITS+7)'(bank_level);

      if (trim_start) begin
        held_code <= code_mean;
        offset_down <= code_mean[7];
      end

      if (count_start || count_restart) begin
        trim_count <= TRIM_COUNT_BITS'(1);
        trim_sum <= GAIN_BITS'(trim_scale);
        shift_sum <= 16'(band_step);
      end else if (count_step) begin
        if (trim_count != '1) trim_count <= trim_count + 1'b1;
        trim_sum <= trim_next[GAIN_BITS] ? '1 : trim_next[GAIN_BITS-1:0];
        shift_sum <= shift_next[16] ? 16'hffff : shift_next[15:0];
      end
    end

  // FORCED CODE
  // In the trim's end the decision only selects between the two codes formed ahead.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      forcing <= 1'b0;
      forced_code <= MID_CODE;
    end else if (step || release_override) begin
      if (trim_start) forcing <= 1'b1;
      else if (trim_end || override_acquire || state == STATE_FAIL) forcing <= 1'b0;

      if (trim_start) forced_code <= code_mean;
      else if (trim_offset || count_end || trim_end_step)
        forced_code <= (state == STATE_TRIM_END ? early : offset_down == count_end) ? code_up
                                                                                   : code_down;
    end

  // GAINS
  // The gains load while the reset is held, so that the loop filter can form its first
  // levels before the release.
  always_ff @(posedge clk)
    if (preload && !preset) begin
      alpha <= '0;
      beta <= '0;
    end else if (preload || gear == GEAR_STEP && !ladder_halves) begin
      alpha <= final_alpha;
      beta <= final_beta;
    end else
      case (gear)
        GEAR_OPEN: {alpha, beta} <= '0;
        GEAR_PULL_IN: {alpha, beta} <= {ALPHA_BITS'(PULL_IN_ALPHA), PULL_IN_BETA};
        GEAR_ACQUIRE: {alpha, beta} <= {ALPHA_BITS'(ACQUIRE_ALPHA), ACQUIRE_BETA};
        GEAR_RETURN: {alpha, beta} <= {ALPHA_BITS'(RETURN_ALPHA), RETURN_BETA};
        GEAR_STEP: begin
          alpha <= ALPHA_BITS'(beta >> 6);
          beta <= beta >> 1;
        end
        default: ;
      endcase

  assign running = state != STATE_IDLE;
  assign start_level = load_preset || preload && preset ? preset_level
                       : {preload ? SEARCH_CODE : load_code, {FRACTION_BITS{1'b0}}};
  assign edge_clear = state == STATE_SEARCH && cycle == 9'(SEARCH_WAIT)
                      || state == STATE_ACQUIRE && cycle == 9'(ACQUIRE_CYCLES - SEARCH_CYCLES - 1);

endmodule
