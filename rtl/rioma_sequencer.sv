// Start-up sequence of the loop, from reset release to tracking.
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
  input  logic [GAIN_BITS-1:0] preset_alpha,
  input  logic band_fixed,                   // band override, no search and no walk
  input  logic gear_fixed,                   // ladder ends at the preset gains, not the trimmed
  input  logic [15:0] trim_scale,            // beta per cycle of the trim count
  input  logic [11:0] band_step,             // band step per trim count, 1/256 LSB
  input  logic hold,                         // code override, everything but the reset waits
  input  logic release_override,             // first cycle after the override
  input  logic [7:0] override_code,
  input  logic early,                        // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [7:0] bank_code,              // fine code on the banks
  input  logic [9:0] edge_count,
  input  logic lock,
  input  logic loss,
  input  logic drop,                         // lock lost on a long run
  input  logic rail,

  output state_t state,
  output logic running,                      // output registers carry the loop's codes
  output logic load,                         // integrator takes start_level
  output logic [LEVEL_BITS-1:0] start_level,
  output logic [3:0] band,
  output logic [GAIN_BITS-1:0] alpha,        // gains in force, zero while the loop is open
  output logic [GAIN_BITS-1:0] beta,
  output logic [LEVEL_BITS-1:0] gamma,       // alpha + beta
  output logic [LEVEL_BITS-1:0] delta,       // 2 alpha + beta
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
  localparam int GAIN_WORD = 2 * GAIN_BITS + 2 * LEVEL_BITS;
  localparam logic [LEVEL_BITS-1:0] MID_LEVEL = {MID_CODE, {FRACTION_BITS{1'b0}}};
  localparam logic [LEVEL_BITS-1:0] SEARCH_LEVEL = {SEARCH_CODE, {FRACTION_BITS{1'b0}}};

  logic [8:0] cycle;
  logic [11:0] timeout;
  logic [3:0] search_bit;
  logic [1:0] last_walk;
  logic end_retried;                         // acquisition repeated once at an end band
  logic [7:0] held_code;
  logic [LEVEL_BITS-1:0] load_level;         // integrator start, taken the cycle after load
  logic offset_down;                         // trim offset lowers the code, the DCO runs fast
  logic early_previous;
  logic [GAIN_BITS-1:0] trim_sum;
  logic [14:0] code_sum;
  logic [7:0] code_mean;
  logic [7:0] walk_shift;                    // band step in LSB, from the trim count

  logic [7:0] code_now;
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
  logic ladder_halves;                       // registered, beta holds for a whole step
  logic ladder_late;                         // last two steps of the ladder
  logic [GAIN_BITS-1:0] ladder_beta;
  logic [GAIN_BITS-1:0] ladder_alpha;
  logic [GAIN_BITS-1:0] final_beta;
  logic [GAIN_BITS-1:0] final_alpha;
  logic [GAIN_BITS:0] trim_next;
  logic [4:0] trim_step;
  logic [21:0] shift_product;
  logic rail_near;
  logic rail_walk_up;
  logic rail_blocked;

  function automatic logic [GAIN_WORD-1:0] gains(input logic [GAIN_BITS-1:0] new_alpha,
                                                 input logic [GAIN_BITS-1:0] new_beta);
    return {new_alpha, new_beta, LEVEL_BITS'(new_alpha) + LEVEL_BITS'(new_beta),
            (LEVEL_BITS'(new_alpha) << 1) + LEVEL_BITS'(new_beta)};
  endfunction

  function automatic logic [7:0] offset_code(input logic [7:0] code,
                                             input logic signed [8:0] offset);
    logic signed [9:0] sum;
    sum = $signed({2'b00, code}) + offset;
    if (sum < 0) return 8'd0;
    if (sum > 255) return 8'd255;
    return sum[7:0];
  endfunction

  // CODE AND DECISIONS
  assign code_now = (integral[LEVEL_BITS-1:FRACTION_BITS] != 8'hff && integral[FRACTION_BITS-1])
                    ? integral[LEVEL_BITS-1:FRACTION_BITS] + 8'd1
                    : integral[LEVEL_BITS-1:FRACTION_BITS];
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
  // it takes n * band_step / 256, and the integrator moves by that against the walk.
  assign shift_product = trim_count * band_step;

  // GEAR LADDER
  assign final_beta = gear_fixed ? preset_beta : track_beta;
  assign final_alpha = gear_fixed ? preset_alpha : track_beta >> 8;
  assign ladder_beta = beta >> 1;
  assign ladder_alpha = ladder_late ? beta >> 7 : beta >> 5;

  // TRIM
  // The held code is the mean bank code over the last 128 acquisition cycles. Over that
  // span the phase moves by no more than the limit cycle, so the mean lies within about
  // an LSB of the code that matches the reference, closer than the integrator alone.
  assign code_mean = 8'(({1'b0, code_sum} + 16'd64) >> 7);
  assign trim_next = {1'b0, trim_sum} + {{(GAIN_BITS - 15){1'b0}}, trim_scale};

  // Phase steps after the trim's end: 32 LSB back for five cycles, then single-cycle steps
  // from 16 LSB down to 1 LSB, each on the decision that the step before it produced. The
  // first three are smaller than the sum of those after them, so that a decision lost in the
  // detector's noise near zero is made good by the later ones.
  always_comb
    case (cycle)
      9'd6: trim_step = 5'd16;
      9'd9: trim_step = 5'd10;
      9'd12: trim_step = 5'd6;
      9'd15: trim_step = 5'd4;
      9'd18: trim_step = 5'd2;
      9'd21: trim_step = 5'd1;
      default: trim_step = 5'd0;
    endcase

  // STATE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_IDLE;
      cycle <= 9'd0;
      timeout <= 12'd0;
      band <= SETTLE_BAND;
      search_bit <= 4'b1000;
      last_walk <= WALK_NONE;
      end_retried <= 1'b0;
      held_code <= MID_CODE;
      load_level <= MID_LEVEL;
      code_sum <= '0;
      ladder_halves <= 1'b0;
      ladder_late <= 1'b0;
      offset_down <= 1'b0;
      early_previous <= 1'b0;
      trim_sum <= '0;
      trim_count <= '0;
      track_beta <= '0;
      forcing <= 1'b0;
      forced_code <= MID_CODE;
      load <= 1'b0;
      cal_fail <= 1'b0;
      walk_shift <= '0;
    end else if (hold) begin
      load <= 1'b0;
    end else begin
      early_previous <= early;
      load <= 1'b0;
      ladder_halves <= (beta >> 1) > final_beta;
      ladder_late <= (beta >> 1) <= (final_beta << 2);
      cycle <= cycle == 9'h1ff ? cycle : cycle + 9'd1;
      walk_shift <= |shift_product[21:16] ? 8'hff : shift_product[15:8];
      if (lock) timeout <= 12'd0;
      else if (state != STATE_IDLE && state != STATE_PRESET && state != STATE_FAIL)
        timeout <= timeout + 12'd1;
      if (lock) last_walk <= WALK_NONE;

      case (state)
        STATE_IDLE:
          if (preset) begin
            state <= STATE_PRESET;
            band <= preset_band;
          end else begin
            state <= STATE_SETTLE;
            band <= SETTLE_BAND;
            cycle <= 9'd0;
          end

        // With the band given, acquisition starts from the preset level, so that a known
        // code needs no pull-in from mid-scale.
        STATE_SETTLE:
          if (cycle == 9'(SETTLE_CYCLES - 1)) begin
            if (band_fixed) begin
              state <= STATE_ACQUIRE;
              load <= 1'b1;
              load_level <= preset_level;
            end else begin
              state <= STATE_SEARCH;
            end
            cycle <= 9'd0;
            search_bit <= 4'b1000;
          end

        STATE_SEARCH:
          if (cycle == 9'(SEARCH_WAIT + SEARCH_CYCLES)) begin
            band <= search_band;
            search_bit <= search_bit >> 1;
            cycle <= 9'd0;
            if (search_bit == 4'b0001) begin
              state <= STATE_ACQUIRE;
              load <= 1'b1;
              load_level <= MID_LEVEL;
            end
          end

        // A pull-in of more than about 100 LSB can leave the integrator at a rail for most of
        // an acquisition, so an end band is left only when a second acquisition, which starts
        // where the first ended, also points off it.
        STATE_ACQUIRE: begin
          if (cycle < 9'(ACQUIRE_CYCLES - 128)) code_sum <= '0;
          else code_sum <= code_sum + 15'(bank_code);
          if (cycle == 9'(ACQUIRE_CYCLES - 1)) begin
            cycle <= 9'd0;
            if (band_kept) begin
              state <= STATE_TRIM_WAIT;
            end else if (walk_blocked && !end_retried
                         && (walk_up ? band == 4'd15 : band == 4'd0)) begin
              end_retried <= 1'b1;
            end else if (walk_blocked) begin
              state <= STATE_FAIL;
            end else begin
              band <= walk_up ? band + 4'd1 : band - 4'd1;
              last_walk <= walk_up ? WALK_UP : WALK_DOWN;
              end_retried <= 1'b0;
              load <= 1'b1;
              load_level <= MID_LEVEL;
            end
          end
        end

        // The loop is held from the first trim cycle. The offset code goes out a cycle later,
        // when the integrator no longer moves.
        STATE_TRIM_WAIT:
          if (cycle == 9'd0) begin
            held_code <= code_mean;
            offset_down <= code_mean[7];
            forced_code <= offset_code(code_mean, code_mean[7] ? -9'sd64 : 9'sd64);
            forcing <= 1'b1;
          end else if (cycle >= 9'(TRIM_IGNORE) && flip && !lock_flip) begin
            state <= STATE_TRIM_COUNT;
            trim_count <= TRIM_COUNT_BITS'(1);
            trim_sum <= GAIN_BITS'(trim_scale);
          end

        STATE_TRIM_COUNT:
          if (lock_flip) begin
            state <= STATE_TRIM_END;
            cycle <= 9'd0;
            track_beta <= trim_sum;
            forced_code <= offset_code(held_code, offset_down ? 9'sd32 : -9'sd32);
          end else if (flip) begin
            trim_count <= TRIM_COUNT_BITS'(1);
            trim_sum <= GAIN_BITS'(trim_scale);
          end else begin
            if (trim_count != '1) trim_count <= trim_count + 1'b1;
            trim_sum <= trim_next[GAIN_BITS] ? '1 : trim_next[GAIN_BITS-1:0];
          end

        STATE_TRIM_END:
          if (cycle == 9'(TRIM_END_CYCLES - 1)) begin
            state <= STATE_REACQUIRE;
            cycle <= 9'd0;
            forcing <= 1'b0;
            load <= 1'b1;
            load_level <= {held_code, {FRACTION_BITS{1'b0}}};
          end else if (cycle >= 9'd4) begin
            forced_code <= offset_code(held_code, early ? 9'(trim_step) : -9'(trim_step));
          end

        STATE_REACQUIRE:
          if (cycle == 9'(REACQUIRE_CYCLES - 1)) begin
            state <= STATE_LADDER;
            cycle <= 9'd0;
          end

        STATE_LADDER:
          if (cycle == 9'(LADDER_CYCLES - 1)) begin
            cycle <= 9'd0;
            if (!ladder_halves) state <= STATE_TRACK;
          end

        // A count outside the window or a rail that no walk relieves restarts the search. A
        // long run only drops the gears back to the ladder, because a phase hit of a few
        // picoseconds outlasts the tracking gear's reach without any frequency error.
        STATE_TRACK:
          if (loss) begin
            state <= STATE_SEARCH;
            cycle <= 9'd0;
            timeout <= 12'd0;
            band <= SETTLE_BAND;
            search_bit <= 4'b1000;
            last_walk <= WALK_NONE;
            end_retried <= 1'b0;
            load <= 1'b1;
            load_level <= SEARCH_LEVEL;
          end else if (drop) begin
            state <= STATE_LADDER;
            cycle <= 9'd0;
          end else if (rail_near && !band_fixed && !rail_blocked) begin
            state <= STATE_REACQUIRE;
            cycle <= 9'd0;
            band <= rail_walk_up ? band + 4'd1 : band - 4'd1;
            last_walk <= rail_walk_up ? WALK_UP : WALK_DOWN;
            load <= 1'b1;
            load_level <= {offset_code(code_now, rail_walk_up ? -$signed({1'b0, walk_shift})
                                                              : $signed({1'b0, walk_shift})),
                           {FRACTION_BITS{1'b0}}};
          end else if (rail && !lock && !band_fixed) begin
            state <= STATE_FAIL;
          end

        default: ;
      endcase

      // A closed loop takes the override's code into the integrator and re-acquires from it.
      // An unfinished trim starts again with acquisition, because its count is lost.
      if (release_override)
        case (state)
          STATE_ACQUIRE, STATE_TRIM_WAIT, STATE_TRIM_COUNT, STATE_TRIM_END: begin
            state <= STATE_ACQUIRE;
            cycle <= 9'd0;
            forcing <= 1'b0;
            load <= 1'b1;
            load_level <= {override_code, {FRACTION_BITS{1'b0}}};
          end
          STATE_REACQUIRE, STATE_LADDER, STATE_TRACK: begin
            state <= STATE_REACQUIRE;
            cycle <= 9'd0;
            load <= 1'b1;
            load_level <= {override_code, {FRACTION_BITS{1'b0}}};
          end
          STATE_PRESET: begin
            load <= 1'b1;
            load_level <= {override_code, {FRACTION_BITS{1'b0}}};
          end
          default: ;
        endcase

      if (timeout == 12'(TIMEOUT_CYCLES - 1) && !lock) state <= STATE_FAIL;
      if (state == STATE_FAIL) begin
        cal_fail <= 1'b1;
        forcing <= 1'b0;
      end
    end

  // GAINS
  // The gains load while the reset is held, so that the loop filter can form its first
  // levels before the release. A new gain reaches the proportional path one cycle after
  // the integrator.
  always_ff @(posedge clk)
    if (preload)
      {alpha, beta, gamma, delta} <= preset ? gains(preset_alpha, preset_beta) : '0;
    else if (release_override && (state == STATE_REACQUIRE || state == STATE_LADDER
                                  || state == STATE_TRACK))
      {alpha, beta, gamma, delta} <= gains(ACQUIRE_ALPHA, ACQUIRE_BETA);
    else if (!hold)
      case (state)
        STATE_ACQUIRE:
          if (cycle == 9'd0)
            {alpha, beta, gamma, delta} <= gains(PULL_IN_ALPHA, PULL_IN_BETA);
          else if (cycle == 9'(PULL_IN_CYCLES))
            {alpha, beta, gamma, delta} <= gains(ACQUIRE_ALPHA, ACQUIRE_BETA);
          else if (cycle == 9'(ACQUIRE_CYCLES - 1) && band_kept)
            {alpha, beta, gamma, delta} <= '0;
        STATE_TRIM_END:
          if (cycle == 9'(TRIM_END_CYCLES - 1))
            {alpha, beta, gamma, delta} <= gains(ACQUIRE_ALPHA, ACQUIRE_BETA);
        STATE_REACQUIRE:
          if (cycle == 9'(REACQUIRE_CYCLES - 1))
            {alpha, beta, gamma, delta} <= ladder_halves ? gains(ladder_alpha, ladder_beta)
                                                         : gains(final_alpha, final_beta);
        STATE_LADDER:
          if (cycle == 9'(LADDER_CYCLES - 1))
            {alpha, beta, gamma, delta} <= ladder_halves ? gains(ladder_alpha, ladder_beta)
                                                         : gains(final_alpha, final_beta);
        STATE_TRACK:
          if (loss) {alpha, beta, gamma, delta} <= '0;
          else if (drop) {alpha, beta, gamma, delta} <= gains(RETURN_BETA >> 4, RETURN_BETA);
          else if (rail_near && !band_fixed && !rail_blocked)
            {alpha, beta, gamma, delta} <= gains(ACQUIRE_ALPHA, ACQUIRE_BETA);
        STATE_FAIL:
          {alpha, beta, gamma, delta} <= '0;
        default: ;
      endcase

  assign running = state != STATE_IDLE;
  assign start_level = !preload ? load_level : preset ? preset_level : SEARCH_LEVEL;
  assign edge_clear = state == STATE_SEARCH && cycle == 9'(SEARCH_WAIT)
                      || state == STATE_ACQUIRE && cycle == 9'(ACQUIRE_CYCLES - SEARCH_CYCLES - 1);

endmodule
