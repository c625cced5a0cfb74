// Count of both fb edges, from a Gray-coded count of its rises and a copy of its level.
module rioma_edge_counter (
  input  logic clk,
  input  logic reset_n,
  input  logic fb,
  input  logic clear,               // count restarts with this cycle's edges
  output logic [9:0] count          // wraps at 512, four times a window's count
);

  logic [7:0] rise_binary;
  logic [7:0] rise_gray;
  logic [7:0] rise_meta;
  logic [7:0] rise_sync;
  logic [7:0] rises;
  logic level_meta;
  logic level_sync;
  logic level_late;
  logic [8:0] edges;
  logic [8:0] edges_start;

  function automatic logic [7:0] from_gray(input logic [7:0] value);
    logic [7:0] result;
    result[7] = value[7];
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      result[bit_index] = result[bit_index + 1] ^ value[bit_index];
    return result;
  endfunction

  // FB DOMAIN
  // The counter leaves reset asynchronously to fb, which can cost one edge in the first
  // counted cycle. No count is used before the settle state has ended.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      rise_binary <= 8'd0;
      rise_gray <= 8'd0;
    end else begin
      rise_binary <= rise_binary + 8'd1;
      rise_gray <= (rise_binary + 8'd1) ^ ((rise_binary + 8'd1) >> 1);
    end

  // SYNCHRONISERS
  // The level goes through one more stage than the count, which is decoded in a stage of its
  // own. An edge near ref can reach the level and the count in different cycles, which moves
  // one edge between neighbouring windows and never adds up.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= 8'd0;
      rise_sync <= 8'd0;
      rises <= 8'd0;
      level_meta <= 1'b0;
      level_sync <= 1'b0;
      level_late <= 1'b0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      rises <= from_gray(rise_sync);
      level_meta <= fb;
      level_sync <= level_meta;
      level_late <= level_sync;
    end

  // REFERENCE DOMAIN
  // Both edges so far are twice the rises less one while fb is high, counted here one higher.
  assign edges = {rises, !level_late};
  assign count = {1'b0, edges - edges_start};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) edges_start <= 9'd0;
    else if (clear) edges_start <= edges;

endmodule
