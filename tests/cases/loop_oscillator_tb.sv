// Code step on the behavioural oscillator at a ck_sd edge, with known periods before and after.
`timescale 1fs/1fs

module loop_oscillator_tb;

  logic [3:0] band = 4'd7;
  logic [14:0] fine_t = 15'h00ff;
  logic [3:0] fine_b = 4'd0;
  logic fb;
  logic fbb;
  logic ck_sd;
  logic fitted;
  realtime rises [$];
  realtime falls [$];
  realtime clocks [$];

  rioma_oscillator_cosim oscillator (.*);

  always @(posedge fb) rises.push_back($realtime);
  always @(negedge fbb) falls.push_back($realtime);
  always @(posedge ck_sd) clocks.push_back($realtime);

  // CODE STEP AND BAND CHANGE
  // The code steps at the first ck_sd rise after 39 ns, as the logic's bank registers do.
  initial begin
    #39ns;
    @(posedge ck_sd) fine_t <= 15'h01ff;
    #30ns band = 4'd8;
    #40ns;
    foreach (rises[index]) $display("rise %0.1f", rises[index]);
    foreach (falls[index]) $display("fbb_fall %0.1f", falls[index]);
    foreach (clocks[index]) $display("clock %0.1f", clocks[index]);
    $display("fitted %0d", fitted);
    $display("DONE");
    $finish;
  end

endmodule
