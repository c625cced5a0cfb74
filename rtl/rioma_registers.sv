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

  input  logic [15:0] code_word,
  input  logic [15:0] status_word,

  output logic preset,
  output logic [3:0] preset_band,
  output logic [LEVEL_BITS-1:0] preset_level,
  output logic [GAIN_BITS-1:0] preset_beta,
  output logic [GAIN_BITS-1:0] preset_alpha
);

  logic [7:0] integral;
  logic [15:0] fraction;  // top 16 of the 18 fraction bits
  logic [15:0] beta_low;
  logic [7:0] beta_high;
  logic [15:0] alpha_low;
  logic [7:0] alpha_high;

  // WRITE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      preset <= 1'b0;
      preset_band <= SETTLE_BAND;
      integral <= SETTLE_CODE;
      fraction <= 16'd0;
      {beta_high, beta_low} <= ACQUIRE_BETA;
      {alpha_high, alpha_low} <= ACQUIRE_ALPHA;
    end else if (write_enable) begin
      case (address)
        REG_CONTROL: preset <= write_data[0];
        REG_BAND: preset_band <= write_data[3:0];
        REG_INTEGRAL: integral <= write_data[7:0];
        REG_FRACTION: fraction <= write_data;
        REG_BETA_LOW: beta_low <= write_data;
        REG_BETA_HIGH: beta_high <= write_data[7:0];
        REG_ALPHA_LOW: alpha_low <= write_data;
        REG_ALPHA_HIGH: alpha_high <= write_data[7:0];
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
        REG_ALPHA_HIGH: read_data <= {8'd0, alpha_high};
        REG_CODE: read_data <= code_word;
        REG_STATUS: read_data <= status_word;
        default: read_data <= 16'd0;
      endcase

  // FIELDS
  assign preset_level = {integral, fraction, 2'b00};
  assign preset_beta = {beta_high, beta_low};
  assign preset_alpha = {alpha_high, alpha_low};

endmodule
