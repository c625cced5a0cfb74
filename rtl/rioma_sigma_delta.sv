// First-order sigma-delta that dithers the fine level into the integer fine code.
module rioma_sigma_delta
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic early,
  input  logic [LEVEL_BITS-1:0] level_up,
  input  logic [LEVEL_BITS-1:0] level_down,
  output logic [7:0] code_next
);

  logic [FRACTION_BITS-1:0] residue;
  logic [FRACTION_BITS-1:0] residue_up;
  logic [FRACTION_BITS-1:0] residue_down;
  logic [7:0] code_up;
  logic [7:0] code_down;

  function automatic logic [FRACTION_BITS+8-1:0] quantize(
    input logic [LEVEL_BITS-1:0] level,
    input logic [FRACTION_BITS-1:0] residue_now
  );
    logic [FRACTION_BITS:0] sum;
    logic [8:0] code;
    sum = {1'b0, residue_now} + {1'b0, level[FRACTION_BITS-1:0]};
    code = {1'b0, level[LEVEL_BITS-1:FRACTION_BITS]} + {8'd0, sum[FRACTION_BITS]};
    return {code[8] ? 8'hff : code[7:0], sum[FRACTION_BITS-1:0]};
  endfunction

  // BOTH OUTCOMES
  assign {code_up, residue_up} = quantize(level_up, residue);
  assign {code_down, residue_down} = quantize(level_down, residue);
  assign code_next = early ? code_up : code_down;

  // RESIDUE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) residue <= '0;
    else residue <= early ? residue_up : residue_down;

endmodule
