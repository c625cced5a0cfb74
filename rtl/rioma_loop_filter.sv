// Integral path of the bang-bang loop filter.
module rioma_loop_filter
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic preload,                       // reset held or a load, the integrator takes the start
  input  logic hold,                          // integrator keeps its value
  input  logic early,                         // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] start_level,
  input  logic [ALPHA_BITS-1:0] alpha,
  output logic [LEVEL_BITS-1:0] integral
);

  logic decision;                             // rising-edge copy of early
  logic [LEVEL_BITS-1:0] base;
  logic [LEVEL_BITS-1:0] alpha_step;
  logic [LEVEL_BITS:0] sum;

  // The integrator steps on the decision of the cycle before, so that its one sum has a whole
  // cycle. The integral path thus acts two cycles after the proportional path, which moves
  // the tracking gear's response by under 1 % at alpha = beta / 256.
  assign base = preload ? start_level : integral;
  assign alpha_step = preload ? '0 : LEVEL_BITS'(alpha);
  assign sum = decision ? {1'b0, base} + {1'b0, alpha_step} : {1'b0, base} - {1'b0, alpha_step};

  always_ff @(posedge clk) begin
    decision <= early;
    if (preload || !hold)
      if (sum[LEVEL_BITS]) integral <= decision ? LEVEL_MAX : '0;
      else integral <= sum[LEVEL_BITS-1:0];
  end

endmodule
