// Deliberate test input: one net with two drivers.
module multi_top (input logic a, input logic b, output logic y);
  assign y = a;
  assign y = b;
endmodule
