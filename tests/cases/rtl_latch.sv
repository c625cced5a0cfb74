// Deliberate test input: a level-sensitive latch.
module latch_top (input logic enable, input logic data, output logic q);
  always_latch if (enable) q = data;
endmodule
