// Register block of the loop logic, written and read on the reference clock.
module rioma_registers
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic write_enable,
  input  logic [3:0] address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  input  logic [15:0] trim_count_word,
  input  logic [15:0] track_beta_word,
  input  logic [15:0] code_word,
  input  logic [15:0] status_word,

  output logic preset,
  output logic [3:0] preset_band,
  output logic [LEVEL_BITS-1:0] preset_level,
  output logic [GAIN_BITS-1:0] preset_beta,
  output logic [ALPHA_BITS-1:0] preset_alpha,
  output logic [15:0] trim_scale,
  output logic [5:0] lock_run,
  output logic [5:0] loss_run,
  output logic [3:0] count_tolerance,
  output logic band_fixed,
  output logic code_fixed,
  output logic [3:0] fixed_band,
  output logic [7:0] fixed_code,
  output logic gear_fixed,
  output logic [11:0] band_step
);

  logic [7:0] integral;
  logic [15:0] fraction;  // top 16 of the 18 fraction bits
  logic [15:0] beta_low;
  logic [7:0] beta_high;
  logic [15:0] alpha_low;
  logic [ALPHA_BITS-17:0] alpha_high;
  logic [15:0] lock_word;
  logic [15:0] override_word;

  // WRITE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      preset <= 1'b0;
      preset_band <= SETTLE_BAND;
      integral <= MID_CODE;
      fraction <= 16'd0;
      {beta_high, beta_low} <= ACQUIRE_BETA;
      {alpha_high, alpha_low} <= ALPHA_BITS'(ACQUIRE_ALPHA);
      trim_scale <= TRIM_SCALE;
      lock_word <= {COUNT_TOLERANCE, LOSS_RUN, LOCK_RUN};
      override_word <= 16'd0;
      gear_fixed <= 1'b0;
      band_step <= BAND_STEP;
    end else if (write_enable) begin
      case (address)
        REG_CONTROL: preset <= write_data[0];
        REG_BAND: preset_band <= write_data[3:0];
        REG_INTEGRAL: integral <= write_data[7:0];
        REG_FRACTION: fraction <= write_data;
        REG_BETA_LOW: beta_low <= write_data;
        REG_BETA_HIGH: beta_high <= write_data[7:0];
        REG_ALPHA_LOW: alpha_low <= write_data;
        REG_ALPHA_HIGH: alpha_high <= write_data[ALPHA_BITS-17:0];
        REG_TRIM: trim_scale <= write_data;
        REG_LOCK: lock_word <= write_data;
        REG_OVERRIDE: override_word <= {write_data[15:4], 2'b00, write_data[1:0]};
        REG_GEAR: {band_step, gear_fixed} <= {write_data[15:4], write_data[0]};
        default: ;
      endcase
    end

  // READ
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) read_data <= 16'd0;
    else
      case (address)
        REG_CONTROL: read_data <= {15'd0, preset};
        REG_BAND: read_data <= {12'd0, preset_band};
        REG_INTEGRAL: read_data <= {8'd0, integral};
        REG_FRACTION: read_data <= fraction;
        REG_BETA_LOW: read_data <= beta_low;
        REG_BETA_HIGH: read_data <= {8'd0, beta_high};
        REG_ALPHA_LOW: read_data <= alpha_low;
        REG_ALPHA_HIGH: read_data <= 16'(alpha_high);
        REG_TRIM: read_data <= trim_scale;
        REG_LOCK: read_data <= lock_word;
        REG_OVERRIDE: read_data <= override_word;
        REG_GEAR: read_data <= {band_step, 3'd0, gear_fixed};
        REG_TRIM_COUNT: read_data <= trim_count_word;
        REG_TRACK_BETA: read_data <= track_beta_word;
        REG_CODE: read_data <= code_word;
        REG_STATUS: read_data <= status_word;
      endcase

  // FIELDS
  assign preset_level = {integral, fraction, 2'b00};
  assign preset_beta = {beta_high, beta_low};
  assign preset_alpha = {alpha_high, alpha_low};
  assign lock_run = lock_word[5:0];
  assign loss_run = lock_word[11:6];
  assign count_tolerance = lock_word[15:12];
  assign band_fixed = override_word[0];
  assign code_fixed = override_word[1];
  assign fixed_band = override_word[7:4];
  assign fixed_code = override_word[15:8];

endmodule
