// Reset release of the loop logic two reference edges after en rises.
module rioma_reset (
  input  logic clk,
  input  logic en,
  output logic reset_n,   // asynchronous reset of the state registers
  output logic preload    // synchronous load of the datapath, high until the release
);

  logic [1:0] stages;
  (* keep *) logic released;

  // The reference stops while the bias is down, so en clears the stages without a clock.
  // The last stage is duplicated to keep the synchronous load off the reset net.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      stages <= 2'b00;
      released <= 1'b0;
    end else begin
      stages <= {stages[0], 1'b1};
      released <= stages[0];
    end

  assign reset_n = stages[1];
  assign preload = !released;

endmodule
