// Register map, number formats and fixed gears of the Rioma loop logic.
package rioma_pkg;

  // NUMBER FORMATS
  localparam int FRACTION_BITS = 18;
  localparam int LEVEL_BITS = 8 + FRACTION_BITS;  // integrator and fine level, unsigned 8.18 LSB
  localparam int GAIN_BITS = 24;                  // beta and alpha, unsigned 6.18 LSB
  localparam logic [LEVEL_BITS-1:0] LEVEL_MAX = '1;

  // REGISTER MAP
  localparam logic [3:0] REG_CONTROL = 4'd0;
  localparam logic [3:0] REG_BAND = 4'd1;
  localparam logic [3:0] REG_INTEGRAL = 4'd2;
  localparam logic [3:0] REG_FRACTION = 4'd3;
  localparam logic [3:0] REG_BETA_LOW = 4'd4;
  localparam logic [3:0] REG_BETA_HIGH = 4'd5;
  localparam logic [3:0] REG_ALPHA_LOW = 4'd6;
  localparam logic [3:0] REG_ALPHA_HIGH = 4'd7;
  localparam logic [3:0] REG_CODE = 4'd14;
  localparam logic [3:0] REG_STATUS = 4'd15;

  // START POINT WITHOUT PRESET
  localparam logic [3:0] SETTLE_BAND = 4'd8;
  localparam logic [7:0] SETTLE_CODE = 8'd128;
  localparam int SETTLE_CYCLES = 64;

  // ACQUISITION GEAR
  localparam logic [GAIN_BITS-1:0] ACQUIRE_BETA = 24'd32 << FRACTION_BITS;
  localparam logic [GAIN_BITS-1:0] ACQUIRE_ALPHA = 24'd2 << FRACTION_BITS;

  // SEQUENCER STATES
  typedef enum logic [1:0] {
    STATE_IDLE = 2'd0,
    STATE_SETTLE = 2'd1,
    STATE_ACQUIRE = 2'd2,
    STATE_PRESET = 2'd3
  } state_t;

endpackage
