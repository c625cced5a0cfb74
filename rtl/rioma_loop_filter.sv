// Proportional and integral paths of the bang-bang loop filter.
module rioma_loop_filter
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic early,                         // falling-edge sample of the detector
  input  logic load,
  input  logic [LEVEL_BITS-1:0] load_level,
  input  logic closed,
  input  logic [GAIN_BITS-1:0] beta,
  input  logic [GAIN_BITS-1:0] alpha,
  output logic [LEVEL_BITS-1:0] integral,
  output logic [LEVEL_BITS-1:0] level_up,     // next fine level when early is high
  output logic [LEVEL_BITS-1:0] level_down    // next fine level when early is low
);

  logic [LEVEL_BITS-1:0] base;
  logic [LEVEL_BITS-1:0] integral_up;
  logic [LEVEL_BITS-1:0] integral_down;

  function automatic logic [LEVEL_BITS-1:0] add_clamped(
    input logic [LEVEL_BITS-1:0] value,
    input logic [GAIN_BITS-1:0] step
  );
    logic [LEVEL_BITS:0] sum;
    sum = {1'b0, value} + {{(LEVEL_BITS - GAIN_BITS + 1){1'b0}}, step};
    return sum[LEVEL_BITS] ? LEVEL_MAX : sum[LEVEL_BITS-1:0];
  endfunction

  function automatic logic [LEVEL_BITS-1:0] subtract_clamped(
    input logic [LEVEL_BITS-1:0] value,
    input logic [GAIN_BITS-1:0] step
  );
    logic [LEVEL_BITS:0] difference;
    difference = {1'b0, value} - {{(LEVEL_BITS - GAIN_BITS + 1){1'b0}}, step};
    return difference[LEVEL_BITS] ? '0 : difference[LEVEL_BITS-1:0];
  endfunction

  // BOTH OUTCOMES
  // The sample of early arrives half a reference period before the next edge, so both
  // outcomes are ready from the rising edge and the sample only selects between them.
  assign base = load ? load_level : integral;
  assign integral_up = closed ? add_clamped(base, alpha) : base;
  assign integral_down = closed ? subtract_clamped(base, alpha) : base;
  assign level_up = closed ? add_clamped(integral_up, beta) : base;
  assign level_down = closed ? subtract_clamped(integral_down, beta) : base;

  // INTEGRATOR
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) integral <= '0;
    else integral <= early ? integral_up : integral_down;

endmodule
