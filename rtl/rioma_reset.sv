// Reset release of the loop logic two reference edges after en rises.
module rioma_reset (
  input  logic clk,
  input  logic en,
  output logic reset_n
);

  logic [1:0] stages;

  // The reference stops while the bias is down, so en clears the stages without a clock.
  always_ff @(posedge clk or negedge en)
    if (!en) stages <= 2'b00;
    else stages <= {stages[0], 1'b1};

  assign reset_n = stages[1];

endmodule
