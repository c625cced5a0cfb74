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

  logic [WORD_BITS-1:0] words [2];
  logic [WORD_BITS-1:0] picked;               // bank words of the newest entry
  logic [14:0] thermometer_low;
  logic [14:0] thermometer_high;
  logic [3:0] binary_low;
  logic [3:0] binary_high;
  logic wrap;
  logic [SHAPED_BITS-1:0] shaped;
  logic picked_valid;
  logic [SHAPED_BITS:0] sum;
  logic carry;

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
  // Each entry's bank words are decoded in the ref domain, where the entry is still, and the
  // newest is taken into a register before the accumulator uses it, so that neither the entry
  // multiplexers nor the decoders sit in a ck_sd cycle. An entry is still for at least one and
  // a half ck_sd periods before selected turns to it (a timing exception in the flow's
  // constraints). The decoders are kept apart, because a synthesis that shares one decoder
  // behind the entry multiplexer puts the decode on the ck_sd path.
  rioma_entry_decode decode_a (
    .entry(entry_a),
    .word(words[0])
  );

  rioma_entry_decode decode_b (
    .entry(entry_b),
    .word(words[1])
  );

  always_ff @(posedge clk or negedge local_reset_n)
    if (!local_reset_n) picked <= '0;
    else picked <= words[selected];

  assign {picked_valid, shaped, wrap, binary_high, binary_low, thermometer_low} = picked;

  // BOTH NEIGHBOURS
  // The upper neighbour adds a unit when the binary part wraps. A code of 255 carries no
  // fraction, so that neighbour is never used there.
  assign thermometer_high = wrap ? {thermometer_low[13:0], 1'b1} : thermometer_low;

  // ACCUMULATOR AND BANK REGISTERS
  // The carry is registered and chooses the neighbour a cycle later, because an adder's carry
  // and the bank multiplexers do not fit one ck_sd cycle at the slow view. Every carry still
  // reaches the banks once, so the mean level holds. An entry written before the release
  // carries no level, so its fraction is not taken.
  assign sum = {1'b0, accumulator} + {1'b0, picked_valid ? shaped : '0};

  always_ff @(posedge clk or negedge local_reset_n)
    if (!local_reset_n) begin
      accumulator <= '0;
      carry <= 1'b0;
      valid <= 1'b0;
      thermometer <= '0;
      binary <= 4'd0;
    end else begin
      accumulator <= sum[SHAPED_BITS-1:0];
      carry <= sum[SHAPED_BITS];
      valid <= picked_valid;
      thermometer <= carry ? thermometer_high : thermometer_low;
      binary <= carry ? binary_high : binary_low;
    end

endmodule
