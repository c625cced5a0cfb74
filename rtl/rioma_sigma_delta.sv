// Proportional path and first-order sigma-delta, which form both next fine codes.
module rioma_sigma_delta
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic preload,
  input  logic early,                         // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [GAIN_BITS-1:0] beta,
  output logic [7:0] code_up,                 // fine code if this cycle's decision is early
  output logic [7:0] code_down                // fine code if it is late
);

  logic [DITHER_BITS-1:0] residue;
  logic [DITHER_LEVEL_BITS:0] carried;
  logic [DITHER_LEVEL_BITS-1:0] step;
  logic [DITHER_LEVEL_BITS+1:0] sum_up;
  logic [DITHER_LEVEL_BITS+1:0] sum_down;

  // BOTH OUTCOMES
  // The levels are the integrator plus and minus beta in 8.10 LSB. The codes saturate at 0
  // and 255 rather than wrap.
  assign carried = {1'b0, integral[LEVEL_BITS-1:DROPPED_BITS]} + {9'd0, residue};
  assign step = DITHER_LEVEL_BITS'(beta >> DROPPED_BITS);
  assign sum_up = {1'b0, carried} + {2'b00, step};
  assign sum_down = {1'b0, carried} - {2'b00, step};
  assign code_up = |sum_up[DITHER_LEVEL_BITS+1:DITHER_LEVEL_BITS] ? 8'hff
                   : sum_up[DITHER_LEVEL_BITS-1:DITHER_BITS];
  assign code_down = sum_down[DITHER_LEVEL_BITS+1] ? 8'h00
                     : sum_down[DITHER_LEVEL_BITS] ? 8'hff : sum_down[DITHER_LEVEL_BITS-1:DITHER_BITS];

  // RESIDUE
  always_ff @(posedge clk)
    if (preload) residue <= '0;
    else residue <= early ? sum_up[DITHER_BITS-1:0] : sum_down[DITHER_BITS-1:0];

endmodule
