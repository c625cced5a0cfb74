// Detector search against an ideal detector whose decision turns at a known fb - ref.
`timescale 1fs/1fs

module loop_search_tb;

  localparam real PERIOD = 10e-9;
  localparam real LEAD = 100e-12;         // event to fb's rise at the detector
  localparam real FEMTO = 1e-15;

  logic clk = 1'b0;
  logic early = 1'b0;
  logic fb;
  logic fbb;
  real point;
  realtime fb_rise = -1;
  realtime fbb_fall = -1;
  real errors [$];

  rioma_detector_search search (.*);

  always @(posedge fb) fb_rise = $realtime;
  always @(negedge fbb) fbb_fall = $realtime;

  // REFERENCE AND DETECTOR
  // The detector decides at ref's rise on the fb rise that the search placed for it, which
  // reaches its pin LEAD after the event.
  initial begin
    if (!$value$plusargs("point_s=%f", point)) $fatal(1, "no +point_s");
    #3.1ns;
    repeat (9) begin
      clk = 1'b1;
      #(2 * LEAD / FEMTO);
      if (fb_rise >= 0 && $realtime - fb_rise < PERIOD / 2 / FEMTO) begin
        errors.push_back((fb_rise * FEMTO + LEAD) - ($realtime * FEMTO - 2 * LEAD));
        early = errors[$] < point;
      end
      #((PERIOD / 2 - 2 * LEAD) / FEMTO) clk = 1'b0;
      #(PERIOD / 2 / FEMTO);
    end
    foreach (errors[index]) $display("error %.4f", errors[index] * 1e12);
    $display("skew %.4f", (fbb_fall - fb_rise) * FEMTO * 1e12);
    $display("bracket %.4f %.4f", search.low * 1e12, search.high * 1e12);
    $display("DONE");
    $finish;
  end

endmodule
