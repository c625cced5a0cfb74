// Second sigma-delta stage on ck_sd, which dithers the fine code between two neighbours.
module rioma_dither
  import rioma_pkg::*;
(
  input  logic clk,                           // ck_sd, DCO/8
  input  logic reset_n,                       // reset of the ref domain
  input  logic latest,                        // ref domain, toggles on each falling edge of ref
  input  logic [ENTRY_BITS-1:0] entry_a,
  input  logic [ENTRY_BITS-1:0] entry_b,
  output logic valid,                         // banks carry the loop's code
  output logic [14:0] thermometer,
  output logic [3:0] binary
);

  logic [1:0] reset_stages;
  logic local_reset_n;
  logic latest_first;
  logic latest_second;
  logic selected;
  logic [SHAPED_BITS-1:0] accumulator;

  logic picked_valid;
  logic [LEVEL_CODE_BITS-1:0] picked;         // level of the newest entry
  logic [7:0] code;
  logic [SHAPED_BITS-1:0] shaped;
  logic [14:0] thermometer_low;
  logic [14:0] thermometer_high;
  logic [3:0] binary_low;
  logic [3:0] binary_high;
  logic [SHAPED_BITS:0] sum;

  // RESET AND TOGGLE SYNCHRONISERS
  // ck_sd is still while the bias is down, so the stage stays in reset until it runs.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_stages <= 2'b00;
    else reset_stages <= {reset_stages[0], 1'b1};

  assign local_reset_n = reset_stages[1];

  // In lock ck_sd rises within a few hundred picoseconds of ref's falling edge, where latest
  // toggles, so the first stage takes the falling edge of ck_sd, half a ck_sd period away.
  // A rising-edge first stage would sit on the toggle in every cycle, and its
  // latency would alternate between two and three ck_sd cycles with the DCO's phase, which
  // weights the levels unevenly.
  always_ff @(negedge clk or negedge local_reset_n)
    if (!local_reset_n) latest_first <= 1'b0;
    else latest_first <= latest;

  always_ff @(posedge clk or negedge local_reset_n)
    if (!local_reset_n) latest_second <= 1'b0;
    else latest_second <= latest_first;

  assign selected = latest_second;

  // NEWEST ENTRY
  // The level is taken into a register of its own before it is decoded, so that neither the
  // entry multiplexers nor the decoders sit in a ck_sd cycle with the accumulator. An entry is
  // still for at least one and a half ck_sd periods before selected turns to it (a timing
  // exception in the flow's constraints).
  always_ff @(posedge clk or negedge local_reset_n)
    if (!local_reset_n) begin
      picked_valid <= 1'b0;
      picked <= '0;
    end else if (selected) begin
      picked_valid <= entry_b[ENTRY_BITS-1];
      picked <= entry_b[ENTRY_BITS-2] ? entry_b[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS] : entry_b[LEVEL_CODE_BITS-1:0];
    end else begin
      picked_valid <= entry_a[ENTRY_BITS-1];
      picked <= entry_a[ENTRY_BITS-2] ? entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS] : entry_a[LEVEL_CODE_BITS-1:0];
    end

  // BOTH NEIGHBOURS
  // The upper neighbour adds a unit when the binary part wraps. A code of 255 carries no
  // fraction, so that neighbour is never used there.
  assign code = picked[LEVEL_CODE_BITS-1:SHAPED_BITS];
  assign shaped = picked[SHAPED_BITS-1:0];

  rioma_decode decode_low (
    .code(code),
    .thermometer(thermometer_low),
    .binary(binary_low)
  );

  assign binary_high = code[3:0] + 4'd1;
  assign thermometer_high = &code[3:0] ? {thermometer_low[13:0], 1'b1} : thermometer_low;

  // ACCUMULATOR AND BANK REGISTERS
  assign sum = {1'b0, accumulator} + {1'b0, shaped};

  always_ff @(posedge clk or negedge local_reset_n)
    if (!local_reset_n) begin
      accumulator <= '0;
      valid <= 1'b0;
      thermometer <= '0;
      binary <= 4'd0;
    end else begin
      accumulator <= sum[SHAPED_BITS-1:0];
      valid <= picked_valid;
      thermometer <= sum[SHAPED_BITS] ? thermometer_high : thermometer_low;
      binary <= sum[SHAPED_BITS] ? binary_high : binary_low;
    end

endmodule
