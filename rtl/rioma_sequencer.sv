// Start-up sequence of the loop, from reset release to the closed loop.
module rioma_sequencer
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic preset,
  input  logic [3:0] preset_band,
  input  logic [LEVEL_BITS-1:0] preset_level,
  input  logic [GAIN_BITS-1:0] preset_beta,
  input  logic [GAIN_BITS-1:0] preset_alpha,

  output state_t state,
  output logic running,                      // output registers carry the loop's codes
  output logic load,                         // integrator takes load_level at this edge
  output logic [LEVEL_BITS-1:0] load_level,
  output logic closed,                       // decisions move the integrator and the code
  output logic [3:0] band,
  output logic [GAIN_BITS-1:0] beta,
  output logic [GAIN_BITS-1:0] alpha
);

  logic [5:0] settle_count;
  logic [GAIN_BITS-1:0] beta_held;
  logic [GAIN_BITS-1:0] alpha_held;

  // STATE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_IDLE;
      settle_count <= 6'd0;
      band <= SETTLE_BAND;
      beta_held <= '0;
      alpha_held <= '0;
    end else
      case (state)
        STATE_IDLE:
          if (preset) begin
            state <= STATE_PRESET;
            band <= preset_band;
            beta_held <= preset_beta;
            alpha_held <= preset_alpha;
          end else begin
            state <= STATE_SETTLE;
            band <= SETTLE_BAND;
          end
        STATE_SETTLE: begin
          settle_count <= settle_count + 6'd1;
          if (settle_count == 6'(SETTLE_CYCLES - 1)) begin
            state <= STATE_ACQUIRE;
            beta_held <= ACQUIRE_BETA;
            alpha_held <= ACQUIRE_ALPHA;
          end
        end
        default: ;
      endcase

  // LOOP CONTROL
  // The preset gains act on the load edge itself, so the loop closes at reset release.
  assign running = state != STATE_IDLE;
  assign load = state == STATE_IDLE;
  assign load_level = preset ? preset_level : {SETTLE_CODE, {FRACTION_BITS{1'b0}}};
  assign closed = load ? preset : (state == STATE_PRESET || state == STATE_ACQUIRE);
  assign beta = load ? preset_beta : beta_held;
  assign alpha = load ? preset_alpha : alpha_held;

endmodule
