// Fine code to the thermometer units and binary bits of the varactor bank.
module rioma_decode (
  input  logic [7:0] code,
  output logic [14:0] thermometer,  // sixteen LSB a unit
  output logic [3:0] binary         // bit k weighs 2^k LSB
);

  for (genvar unit = 0; unit < 15; unit++) begin : units
    assign thermometer[unit] = code[7:4] > 4'(unit);
  end

  assign binary = code[3:0];

endmodule
