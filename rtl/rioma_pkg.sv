// Register map, number formats, sequence lengths and gears of the Rioma loop logic.
package rioma_pkg;

  // NUMBER FORMATS
  // The tracking alpha is n * TRIM / 256 in 2^-18 LSB, 55 steps at the fewest trim count of
  // about 51, so 18 fraction bits keep its truncation under 2 %.
  localparam int FRACTION_BITS = 18;
  localparam int LEVEL_BITS = 8 + FRACTION_BITS;  // integrator, unsigned 8.18 LSB
  localparam int GAIN_BITS = 24;                  // beta, unsigned 6.18 LSB
  localparam int ALPHA_BITS = 21;                 // alpha, unsigned 3.18 LSB, under 8 LSB
  localparam logic [LEVEL_BITS-1:0] LEVEL_MAX = '1;
  localparam int DITHER_BITS = 10;                // fraction of the proportional path and the first stage
  localparam int DITHER_LEVEL_BITS = 8 + DITHER_BITS;
  localparam int DROPPED_BITS = FRACTION_BITS - DITHER_BITS;
  localparam int SHAPED_BITS = 2;                 // fraction that the ck_sd stage dithers, four cycles a reference period
  localparam int RESIDUE_BITS = DITHER_BITS - SHAPED_BITS;
  localparam int LEVEL_CODE_BITS = 8 + SHAPED_BITS;
  localparam int ENTRY_BITS = 2 + 2 * LEVEL_CODE_BITS;  // valid, decision, both levels
  localparam int WORD_BITS = 1 + SHAPED_BITS + 1 + 4 + 4 + 15;  // an entry's bank words for the ck_sd stage

  // REGISTER MAP
  localparam logic [3:0] REG_CONTROL = 4'd0;
  localparam logic [3:0] REG_BAND = 4'd1;
  localparam logic [3:0] REG_INTEGRAL = 4'd2;
  localparam logic [3:0] REG_FRACTION = 4'd3;
  localparam logic [3:0] REG_BETA_LOW = 4'd4;
  localparam logic [3:0] REG_BETA_HIGH = 4'd5;
  localparam logic [3:0] REG_ALPHA_LOW = 4'd6;
  localparam logic [3:0] REG_ALPHA_HIGH = 4'd7;
  localparam logic [3:0] REG_TRIM = 4'd8;
  localparam logic [3:0] REG_LOCK = 4'd9;
  localparam logic [3:0] REG_OVERRIDE = 4'd10;
  localparam logic [3:0] REG_GEAR = 4'd11;
  localparam logic [3:0] REG_TRIM_COUNT = 4'd12;
  localparam logic [3:0] REG_TRACK_BETA = 4'd13;
  localparam logic [3:0] REG_CODE = 4'd14;
  localparam logic [3:0] REG_STATUS = 4'd15;

  // START POINT WITHOUT PRESET
  localparam logic [3:0] SETTLE_BAND = 4'd8;
  localparam logic [7:0] MID_CODE = 8'd128;
  localparam int SETTLE_CYCLES = 64;
  localparam logic [7:0] SEARCH_CODE = 8'd72;    // settle and search, targets land near mid-scale

  // BAND SEARCH AND WALK
  localparam int SEARCH_WAIT = 3;          // cycles after a band change before counting
  localparam int SEARCH_CYCLES = 64;
  localparam int SEARCH_TARGET = 128;      // fb edges, both kinds, in SEARCH_CYCLES at lock
  localparam int ACQUIRE_CYCLES = 250;
  localparam int WALK_MARGIN = 80;         // LSB from mid-scale that starts a walk
  localparam int COUNT_MARGIN = 2;         // fb edges off the target that start a walk
  localparam int END_MARGIN = 8;           // LSB from a rail that walks off an end band
  localparam int TRACK_MARGIN = 32;        // LSB from a rail that walks the band in tracking
  localparam logic [11:0] BAND_STEP = 12'd379;  // band step per trim count, 1/256 LSB, 37 MHz

  // GAIN TRIM
  localparam int TRIM_OFFSET = 64;         // k, LSB
  localparam int TRIM_IGNORE = 8;          // cycles before flips count, decisions still in flight
  localparam int TRIM_COUNT_BITS = 10;
  localparam int TRIM_END_CYCLES = 24;     // phase steps back onto the lock point
  localparam logic [15:0] TRIM_SCALE = 16'd280;  // beta per cycle of n, 0.083 ps at 100 MHz

  // GEARS
  localparam logic [GAIN_BITS-1:0] PULL_IN_BETA = 24'd60 << FRACTION_BITS;
  localparam logic [GAIN_BITS-1:0] PULL_IN_ALPHA = 24'd4 << FRACTION_BITS;
  localparam int PULL_IN_CYCLES = 64;
  localparam logic [GAIN_BITS-1:0] ACQUIRE_BETA = 24'd32 << FRACTION_BITS;
  localparam logic [GAIN_BITS-1:0] ACQUIRE_ALPHA = 24'd2 << FRACTION_BITS;
  localparam int REACQUIRE_CYCLES = 32;
  localparam int LADDER_CYCLES = 24;

  // RECOVERY
  localparam logic [GAIN_BITS-1:0] RETURN_BETA = 24'd1 << FRACTION_BITS;     // after a long run
  localparam logic [GAIN_BITS-1:0] RETURN_ALPHA = 24'd1 << (FRACTION_BITS - 3);
  localparam int RETURN_STEPS = 32;         // ladder steps at the return gear, at most
  localparam int RETURN_FLIPS = 6;          // flips of early in a step that let the return gear go
  localparam int RETURN_RUN_LIMIT = 200;    // equal decisions at the return gear that acquire again
  localparam int RECOVER_WINDOWS = 2;       // windows in tracking before acquisition again

  // LOCK DETECT
  localparam int WINDOW_CYCLES = 128;
  localparam int WINDOW_EDGES = 256;
  localparam int EARLY_LOW = 32;           // 25 % of a window
  localparam int EARLY_HIGH = 96;          // 75 % of a window
  localparam int MOVE_BITS = 4;             // integrator movement resolved to 1/16 LSB
  localparam int MOVE_LIMIT = 1 << (MOVE_BITS - 3);  // 1/8 LSB
  localparam logic [5:0] LOCK_RUN = 6'd24;
  localparam logic [5:0] LOSS_RUN = 6'd32;
  localparam logic [3:0] COUNT_TOLERANCE = 4'd2;
  localparam int TIMEOUT_CYCLES = 4096;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    STATE_IDLE = 4'd0,
    STATE_SETTLE = 4'd1,
    STATE_ACQUIRE = 4'd2,
    STATE_PRESET = 4'd3,
    STATE_SEARCH = 4'd4,
    STATE_TRIM_WAIT = 4'd5,
    STATE_TRIM_COUNT = 4'd6,
    STATE_TRIM_END = 4'd7,
    STATE_REACQUIRE = 4'd8,
    STATE_LADDER = 4'd9,
    STATE_TRACK = 4'd10,
    STATE_FAIL = 4'd11
  } state_t;

endpackage
