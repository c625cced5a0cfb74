// Start-up sequence of the loop, from reset release to the closed loop.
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

  output state_t state,
  output logic running,                      // output registers carry the loop's codes
  output logic [LEVEL_BITS-1:0] start_level,
  output logic [3:0] band,
  output logic [GAIN_BITS-1:0] alpha,        // gains in force, zero while the loop is open
  output logic [GAIN_BITS-1:0] beta,
  output logic [LEVEL_BITS-1:0] gamma,       // alpha + beta
  output logic [LEVEL_BITS-1:0] delta        // 2 alpha + beta
);

  logic [5:0] settle_count;
  logic settle_done;

  // STATE
  assign settle_done = state == STATE_SETTLE && settle_count == 6'(SETTLE_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_IDLE;
      settle_count <= 6'd0;
      band <= SETTLE_BAND;
    end else
      case (state)
        STATE_IDLE:
          if (preset) begin
            state <= STATE_PRESET;
            band <= preset_band;
          end else begin
            state <= STATE_SETTLE;
            band <= SETTLE_BAND;
          end
        STATE_SETTLE: begin
          settle_count <= settle_count + 6'd1;
          if (settle_done) state <= STATE_ACQUIRE;
        end
        default: ;
      endcase

  // GAINS
  // The gains load while the reset is held, so that the loop filter can form its first
  // levels before the release. A new gain reaches the proportional path one cycle after
  // the integrator.
  always_ff @(posedge clk)
    if (preload) begin
      alpha <= preset ? preset_alpha : '0;
      beta <= preset ? preset_beta : '0;
      gamma <= preset ? LEVEL_BITS'(preset_alpha) + LEVEL_BITS'(preset_beta) : '0;
      delta <= preset ? (LEVEL_BITS'(preset_alpha) << 1) + LEVEL_BITS'(preset_beta) : '0;
    end else if (settle_done) begin
      alpha <= ACQUIRE_ALPHA;
      beta <= ACQUIRE_BETA;
      gamma <= LEVEL_BITS'(ACQUIRE_ALPHA) + LEVEL_BITS'(ACQUIRE_BETA);
      delta <= (LEVEL_BITS'(ACQUIRE_ALPHA) << 1) + LEVEL_BITS'(ACQUIRE_BETA);
    end

  assign running = state != STATE_IDLE;
  assign start_level = preset ? preset_level : {SETTLE_CODE, {FRACTION_BITS{1'b0}}};

endmodule
