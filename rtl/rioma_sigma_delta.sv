// Proportional path and first sigma-delta stage, which form both next levels on ref.
module rioma_sigma_delta
  import rioma_pkg::*;
(
  input  logic clk,                           // ref
  input  logic reset_n,
  input  logic preload,
  input  logic running,
  input  logic forcing,                       // both levels take forced_code
  input  logic [7:0] forced_code,
  input  logic early,                         // detector output
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [GAIN_BITS-1:0] beta,
  output logic early_sample,                  // falling-edge sample of early
  output logic [LEVEL_CODE_BITS-1:0] level,  // level of the latest decision, 8.3 LSB
  output logic latest,                        // entry_b holds the latest decision
  output logic [ENTRY_BITS-1:0] entry_a,
  output logic [ENTRY_BITS-1:0] entry_b
);

  logic candidate_valid;
  logic was_forcing;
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
  logic [DITHER_LEVEL_BITS-1:0] sums [2][2]; // [last decision][next decision]

  // BOTH LEVELS
  // Levels saturate at 0 and at 254 7/8, so that a carried residue never takes the level to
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

    // The residue carried depends on the decision still in flight, which is sampled half a
    // cycle before the edge, so both sums are formed and that decision only selects.
    for (genvar last = 0; last < 2; last++) begin : residues
      assign sums[last][next] = clamped[next] + DITHER_LEVEL_BITS'(last ? residue_up : residue_down);
    end
  end

  // CANDIDATES
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      candidate_valid <= 1'b0;
      was_forcing <= 1'b0;
      level_up <= '0;
      level_down <= '0;
      residue_up <= '0;
      residue_down <= '0;
      level <= '0;
    end else begin
      candidate_valid <= running && !preload;
      was_forcing <= forcing;
      level <= latest_level;
      if (preload) begin
        level_up <= '0;
        level_down <= '0;
        residue_up <= '0;
        residue_down <= '0;
      end else begin
        {level_up, residue_up} <= sums[early_sample][1];
        {level_down, residue_down} <= sums[early_sample][0];
      end
    end

  // ENTRIES FOR THE CK_SD STAGE
  // Each entry is written on ref's falling edge with the decision that selects between its two
  // levels, and stays for two cycles, while the ck_sd stage reads it after the toggle of latest
  // has crossed its synchroniser. Only the decision is sampled from outside the domain.
  // A forced code takes the same path, so that it reaches the banks as a decision does. It stays
  // one cycle after the release, because the levels are formed from the integrator of the cycle
  // before and the release loads the integrator.
  assign entry = forcing || was_forcing ? {running, early, forced_code, {SHAPED_BITS{1'b0}}, forced_code, {SHAPED_BITS{1'b0}}}
                 : {candidate_valid, early, level_up, level_down};

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      latest <= 1'b0;
      entry_a <= '0;
      entry_b <= '0;
    end else begin
      latest <= !latest;
      if (latest) entry_a <= entry;
      else entry_b <= entry;
    end

  assign latest_entry = latest ? entry_b : entry_a;
  assign early_sample = latest_entry[ENTRY_BITS-2];
  assign latest_level = early_sample ? latest_entry[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS]
                        : latest_entry[LEVEL_CODE_BITS-1:0];


endmodule
