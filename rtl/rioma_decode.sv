// Fine code to the thermometer units and binary bits of the varactor bank.
module rioma_decode (
  input  logic [7:0] code,
  output logic [62:0] thermometer,  // four LSB a unit
  output logic [1:0] binary         // bit 0 weighs one LSB, bit 1 two
);

  for (genvar unit = 0; unit < 63; unit++) begin : units
    assign thermometer[unit] = code[7:2] > 6'(unit);
  end

  assign binary = code[1:0];

endmodule
