// Count of both fb edges, carried into the reference domain through Gray code.
module rioma_edge_counter (
  input  logic clk,
  input  logic reset_n,
  input  logic fb,
  input  logic clear,               // count restarts with this cycle's edges
  output logic [9:0] count          // saturates
);

  logic [7:0] rise_binary;
  logic [7:0] rise_gray;
  logic [7:0] fall_binary;
  logic [7:0] fall_gray;
  logic [7:0] rise_meta;
  logic [7:0] rise_sync;
  logic [7:0] fall_meta;
  logic [7:0] fall_sync;
  logic [7:0] rise_seen;
  logic [7:0] fall_seen;
  logic [7:0] rise_now;
  logic [7:0] fall_now;
  logic [8:0] step;
  logic [10:0] total;

  function automatic logic [7:0] to_gray(input logic [7:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [7:0] from_gray(input logic [7:0] value);
    logic [7:0] result;
    result[7] = value[7];
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      result[bit_index] = result[bit_index + 1] ^ value[bit_index];
    return result;
  endfunction

  // FB DOMAIN
  // The counters leave reset asynchronously to fb, which can cost one edge in the first
  // counted cycle. No count is used before the settle state has ended.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      rise_binary <= 8'd0;
      rise_gray <= 8'd0;
    end else begin
      rise_binary <= rise_binary + 8'd1;
      rise_gray <= to_gray(rise_binary + 8'd1);
    end

  always_ff @(negedge fb or negedge reset_n)
    if (!reset_n) begin
      fall_binary <= 8'd0;
      fall_gray <= 8'd0;
    end else begin
      fall_binary <= fall_binary + 8'd1;
      fall_gray <= to_gray(fall_binary + 8'd1);
    end

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= 8'd0;
      rise_sync <= 8'd0;
      fall_meta <= 8'd0;
      fall_sync <= 8'd0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
    end

  // REFERENCE DOMAIN
  assign rise_now = from_gray(rise_sync);
  assign fall_now = from_gray(fall_sync);
  assign step = {1'b0, rise_now - rise_seen} + {1'b0, fall_now - fall_seen};
  assign total = {1'b0, count} + {2'b00, step};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_seen <= 8'd0;
      fall_seen <= 8'd0;
      count <= 10'd0;
    end else begin
      rise_seen <= rise_now;
      fall_seen <= fall_now;
      if (clear) count <= {1'b0, step};
      else count <= total[10] ? 10'h3ff : total[9:0];
    end

endmodule
