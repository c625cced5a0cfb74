// Proportional and integral paths of the bang-bang loop filter.
module rioma_loop_filter
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic preload,                       // reset held or a load, registers take the start point
  input  logic hold,                          // integrator and levels keep their values
  input  logic early,                         // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] start_level,
  input  logic [GAIN_BITS-1:0] alpha,
  input  logic [GAIN_BITS-1:0] beta,
  output logic [LEVEL_BITS-1:0] integral,
  output logic [DITHER_LEVEL_BITS-1:0] level_up,    // fine level if the next decision is early
  output logic [DITHER_LEVEL_BITS-1:0] level_down   // fine level if it is late
);

  localparam logic [DITHER_LEVEL_BITS-1:0] DITHER_MAX = '1;

  logic [LEVEL_BITS-1:0] base;
  logic [LEVEL_BITS-1:0] alpha_step;
  logic [DITHER_LEVEL_BITS-1:0] base_level;
  logic [DITHER_LEVEL_BITS-1:0] beta_step;
  logic [LEVEL_BITS:0] integral_up_sum;
  logic [LEVEL_BITS:0] integral_down_sum;
  logic [DITHER_LEVEL_BITS:0] level_up_sum;
  logic [DITHER_LEVEL_BITS:0] level_down_sum;

  // OPERANDS
  // The levels are formed from the integrator before this cycle's step, so no sum waits for
  // the late sample of early. The integral path thus acts two cycles later than the
  // proportional path, which moves the tracking gear's response by less than 1 % at
  // alpha = beta / 256.
  assign base = preload ? start_level : integral;
  assign alpha_step = preload ? '0 : LEVEL_BITS'(alpha);
  assign base_level = base[LEVEL_BITS-1:DROPPED_BITS];
  assign beta_step = DITHER_LEVEL_BITS'(beta >> DROPPED_BITS);

  // SUMS
  assign integral_up_sum = {1'b0, base} + {1'b0, alpha_step};
  assign integral_down_sum = {1'b0, base} - {1'b0, alpha_step};
  assign level_up_sum = {1'b0, base_level} + {1'b0, beta_step};
  assign level_down_sum = {1'b0, base_level} - {1'b0, beta_step};

  // REGISTERS
  // The sample of early arrives half a reference period before the edge, so it only selects.
  always_ff @(posedge clk)
    if (preload || !hold) begin
      if (early) integral <= integral_up_sum[LEVEL_BITS] ? LEVEL_MAX : integral_up_sum[LEVEL_BITS-1:0];
      else integral <= integral_down_sum[LEVEL_BITS] ? '0 : integral_down_sum[LEVEL_BITS-1:0];
      level_up <= level_up_sum[DITHER_LEVEL_BITS] ? DITHER_MAX : level_up_sum[DITHER_LEVEL_BITS-1:0];
      level_down <= level_down_sum[DITHER_LEVEL_BITS] ? '0 : level_down_sum[DITHER_LEVEL_BITS-1:0];
    end

endmodule
