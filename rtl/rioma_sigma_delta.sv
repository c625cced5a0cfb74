// First-order sigma-delta that dithers the fine level into the integer fine code.
module rioma_sigma_delta
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic preload,
  input  logic early,
  input  logic [DITHER_LEVEL_BITS-1:0] level_up,
  input  logic [DITHER_LEVEL_BITS-1:0] level_down,
  output logic [7:0] code_up,                 // fine code if this cycle's decision is early
  output logic [7:0] code_down                // fine code if it is late
);

  logic [DITHER_BITS-1:0] residue;
  logic [DITHER_LEVEL_BITS:0] sum_up;
  logic [DITHER_LEVEL_BITS:0] sum_down;

  // BOTH OUTCOMES
  assign sum_up = {1'b0, level_up} + {9'd0, residue};
  assign sum_down = {1'b0, level_down} + {9'd0, residue};
  assign code_up = sum_up[DITHER_LEVEL_BITS] ? 8'hff : sum_up[DITHER_LEVEL_BITS-1:DITHER_BITS];
  assign code_down = sum_down[DITHER_LEVEL_BITS] ? 8'hff : sum_down[DITHER_LEVEL_BITS-1:DITHER_BITS];

  // RESIDUE
  always_ff @(posedge clk)
    if (preload) residue <= '0;
    else residue <= early ? sum_up[DITHER_BITS-1:0] : sum_down[DITHER_BITS-1:0];

endmodule
