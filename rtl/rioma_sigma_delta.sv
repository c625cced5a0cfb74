// Proportional path and first sigma-delta stage, which form both next levels on ref.
module rioma_sigma_delta
  import rioma_pkg::*;
(
  input  logic clk,                           // ref
  input  logic reset_n,
  input  logic preload,
  input  logic forcing,                       // both levels take forced_code
  input  logic [7:0] forced_code,
  input  logic early,                         // detector output
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [GAIN_BITS-1:0] beta,
  output logic early_sample,                  // falling-edge sample of early
  output logic [LEVEL_CODE_BITS-1:0] level,  // level of the latest decision, 8.2 LSB
  output logic latest,                        // entry_b holds the latest decision
  output logic [ENTRY_BITS-1:0] entry_a,
  output logic [ENTRY_BITS-1:0] entry_b
);

  logic [LEVEL_CODE_BITS-1:0] level_up;       // code and shaped fraction after an early decision
  logic [LEVEL_CODE_BITS-1:0] level_down;     // after a late one
  logic [RESIDUE_BITS-1:0] residue_up;
  logic [RESIDUE_BITS-1:0] residue_down;
  logic [ENTRY_BITS-1:0] entry;
  logic [ENTRY_BITS-1:0] latest_entry;
  logic [LEVEL_CODE_BITS-1:0] latest_level;

  logic [DITHER_LEVEL_BITS-1:0] top;
  logic [DITHER_LEVEL_BITS-1:0] step;
  logic [DITHER_LEVEL_BITS+1:0] bases [2];   // [next decision]
  logic [DITHER_LEVEL_BITS-1:0] clamped [2];
  logic [DITHER_LEVEL_BITS-1:0] sums [2];   // [next decision]
  logic [RESIDUE_BITS-1:0] residue;         // of the decision before last

  // BOTH LEVELS
  // The residue of a decision is carried two cycles later, because the decision is sampled
  // only half a cycle before the next levels are formed, and a sum that waits for it would sit
  // in that half cycle. The rounding error is then shaped by 1 - z^-2, which still returns
  // every residue, so the mean level stays exact.
  // Levels saturate at 0 and at 254 3/4, so that a carried residue never takes the level to
  // 255 with a fraction and the upper neighbour of a code always exists.
  assign top = integral[LEVEL_BITS-1:DROPPED_BITS];
  assign step = DITHER_LEVEL_BITS'(beta >> DROPPED_BITS);
  assign bases[1] = {2'b00, top} + {2'b00, step};
  assign bases[0] = {2'b00, top} - {2'b00, step};

  for (genvar next = 0; next < 2; next++) begin : levels
    logic high;
    assign high = bases[next][DITHER_LEVEL_BITS] || &bases[next][DITHER_LEVEL_BITS-1:DITHER_BITS+1]
                  && (bases[next][DITHER_BITS] || &bases[next][DITHER_BITS-1:RESIDUE_BITS]);
    assign clamped[next] = bases[next][DITHER_LEVEL_BITS+1] ? '0
                           : high ? {8'd254, {SHAPED_BITS{1'b1}}, {RESIDUE_BITS{1'b0}}}
                           : bases[next][DITHER_LEVEL_BITS-1:0];
    assign sums[next] = clamped[next] + DITHER_LEVEL_BITS'(residue);
  end

  // CANDIDATES
  // The levels have no reset, because the integrator and the gains are loaded while the reset
  // is held, so that the first entry after the release already carries the start level.
  always_ff @(posedge clk) begin
    {level_up, residue_up} <= sums[1];
    {level_down, residue_down} <= sums[0];
    residue <= preload ? '0 : early_sample ? residue_up : residue_down;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) level <= '0;
    else level <= latest_level;

  // ENTRIES FOR THE CK_SD STAGE
  // Each entry is written on ref's falling edge with the decision that selects between its two
  // levels, and stays for two cycles, while the ck_sd stage reads it after the toggle of latest
  // has crossed its synchroniser. Only the decision is sampled from outside the domain.
  // A forced code takes the same path, so that it reaches the banks as a decision does.
  assign entry = forcing ? {!preload, early, forced_code, {SHAPED_BITS{1'b0}}, forced_code, {SHAPED_BITS{1'b0}}}
                 : {!preload, early, level_up, level_down};

  // The entries have no reset. Both are written while the reset is held, so that no entry of an
  // earlier run stays valid, and the ck_sd stage shows the start point until a valid one comes.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) latest <= 1'b0;
    else latest <= !latest;

  always_ff @(negedge clk) begin
    if (latest || !reset_n) entry_a <= entry;
    if (!latest || !reset_n) entry_b <= entry;
  end

  // early is also sampled into a flip-flop of its own, which the integrator and the sequencer
  // read, so that the entry multiplexer stays out of their half cycle. Both sample early at the
  // same edge; an early still moving there can split them, which misplaces one cycle's residue.
  always_ff @(negedge clk) early_sample <= early;

  assign latest_entry = latest ? entry_b : entry_a;
  assign latest_level = latest_entry[ENTRY_BITS-2] ? latest_entry[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS]
                        : latest_entry[LEVEL_CODE_BITS-1:0];

endmodule
