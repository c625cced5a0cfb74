// Proportional and integral paths of the bang-bang loop filter.
module rioma_loop_filter
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic preload,                       // reset held, registers take the start point
  input  logic hold,                          // integrator and levels keep their values
  input  logic early,                         // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] start_level,
  input  logic [GAIN_BITS-1:0] alpha,
  input  logic [GAIN_BITS-1:0] beta,
  input  logic [LEVEL_BITS-1:0] gamma,        // alpha + beta
  input  logic [LEVEL_BITS-1:0] delta,        // 2 alpha + beta
  output logic [LEVEL_BITS-1:0] integral,
  output logic [LEVEL_BITS-1:0] level_up,     // fine level if this cycle's decision is early
  output logic [LEVEL_BITS-1:0] level_down    // fine level if it is late
);

  logic [LEVEL_BITS-1:0] base;
  logic [LEVEL_BITS-1:0] alpha_step;
  logic [LEVEL_BITS-1:0] beta_step;
  logic [LEVEL_BITS-1:0] delta_step;
  logic [LEVEL_BITS:0] integral_up_sum;
  logic [LEVEL_BITS:0] integral_down_sum;
  logic [LEVEL_BITS-1:0] integral_up;
  logic [LEVEL_BITS-1:0] integral_down;
  logic [LEVEL_BITS-1:0] up_after_early;
  logic [LEVEL_BITS-1:0] down_after_early;
  logic [LEVEL_BITS-1:0] up_after_late;
  logic [LEVEL_BITS-1:0] down_after_late;

  function automatic logic [LEVEL_BITS-1:0] add_clamped(
    input logic [LEVEL_BITS-1:0] value,
    input logic [LEVEL_BITS-1:0] step
  );
    logic [LEVEL_BITS:0] sum;
    sum = {1'b0, value} + {1'b0, step};
    return sum[LEVEL_BITS] ? LEVEL_MAX : sum[LEVEL_BITS-1:0];
  endfunction

  function automatic logic [LEVEL_BITS-1:0] subtract_clamped(
    input logic [LEVEL_BITS-1:0] value,
    input logic [LEVEL_BITS-1:0] step
  );
    logic [LEVEL_BITS:0] difference;
    difference = {1'b0, value} - {1'b0, step};
    return difference[LEVEL_BITS] ? '0 : difference[LEVEL_BITS-1:0];
  endfunction

  // OPERANDS
  // While the reset is held the integrator takes the start level and both levels take it
  // plus and minus gamma, because an integrator step of zero turns every sum below into that.
  assign base = preload ? start_level : integral;
  assign alpha_step = preload ? '0 : LEVEL_BITS'(alpha);
  assign beta_step = preload ? gamma : LEVEL_BITS'(beta);
  assign delta_step = preload ? gamma : delta;

  // INTEGRATOR STEP
  assign integral_up_sum = {1'b0, base} + {1'b0, alpha_step};
  assign integral_down_sum = {1'b0, base} - {1'b0, alpha_step};
  assign integral_up = integral_up_sum[LEVEL_BITS] ? LEVEL_MAX : integral_up_sum[LEVEL_BITS-1:0];
  assign integral_down = integral_down_sum[LEVEL_BITS] ? '0 : integral_down_sum[LEVEL_BITS-1:0];

  // NEXT LEVELS
  // The next cycle's levels are the stepped integrator plus and minus gamma. Each is one sum
  // from the present integrator, so that no cycle chains two adders, and a clamped
  // integrator step is resolved from its carry.
  assign up_after_early = add_clamped(base, delta_step);
  assign down_after_early = integral_up_sum[LEVEL_BITS] ? ~gamma : subtract_clamped(base, beta_step);
  assign up_after_late = integral_down_sum[LEVEL_BITS] ? gamma : add_clamped(base, beta_step);
  assign down_after_late = subtract_clamped(base, delta_step);

  // REGISTERS
  // The sample of early arrives half a reference period before the edge, so it only selects.
  always_ff @(posedge clk)
    if (preload || !hold) begin
      integral <= early ? integral_up : integral_down;
      level_up <= early ? up_after_early : up_after_late;
      level_down <= early ? down_after_early : down_after_late;
    end

endmodule
