// Loop logic of the Rioma PLL, clocked by the reference.
module rioma_ctrl
  import rioma_pkg::*;
(
  input  logic clk,               // ref
  input  logic fb,                // divided oscillator, for the band search counters
  input  logic early,             // detector decision, high when fb rose before ref
  input  logic en,                // asynchronous reset of the loop, low while the bias is down
  input  logic reg_reset_n,       // asynchronous reset of the register block
  input  logic reg_we,
  input  logic [3:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0] band,
  output logic [62:0] fine_t,
  output logic [1:0] fine_l,
  output logic lock,
  output logic cal_fail
);

  logic reset_n;
  logic early_sample;

  logic preset;
  logic [3:0] preset_band;
  logic [LEVEL_BITS-1:0] preset_level;
  logic [GAIN_BITS-1:0] preset_beta;
  logic [GAIN_BITS-1:0] preset_alpha;

  state_t state;
  logic running;
  logic load;
  logic [LEVEL_BITS-1:0] load_level;
  logic closed;
  logic [3:0] loop_band;
  logic [GAIN_BITS-1:0] beta;
  logic [GAIN_BITS-1:0] alpha;

  logic [LEVEL_BITS-1:0] integral;
  logic [LEVEL_BITS-1:0] level_up;
  logic [LEVEL_BITS-1:0] level_down;
  logic [7:0] code_next;
  logic [7:0] code;
  logic [62:0] thermometer_next;
  logic [1:0] binary_next;
  logic [62:0] fine_t_held;
  logic [1:0] fine_l_held;

  logic [3:0] idle_band;
  logic [7:0] idle_code;
  logic [62:0] idle_thermometer;
  logic [1:0] idle_binary;

  // RESET RELEASE
  rioma_reset reset_release (
    .clk(clk),
    .en(en),
    .reset_n(reset_n)
  );

  // REGISTERS
  rioma_registers registers (
    .clk(clk),
    .reset_n(reg_reset_n),
    .write_enable(reg_we),
    .address(reg_addr),
    .write_data(reg_wdata),
    .read_data(reg_rdata),
    .code_word({integral[LEVEL_BITS-1:FRACTION_BITS], code}),
    .status_word({8'd0, loop_band, state, cal_fail, lock}),
    .preset(preset),
    .preset_band(preset_band),
    .preset_level(preset_level),
    .preset_beta(preset_beta),
    .preset_alpha(preset_alpha)
  );

  // DETECTOR SAMPLE
  // early is taken on the falling edge, half a period after the detector decides, so that
  // the decision reaches the code at the next rising edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) early_sample <= 1'b0;
    else early_sample <= early;

  // SEQUENCER
  rioma_sequencer sequencer (
    .clk(clk),
    .reset_n(reset_n),
    .preset(preset),
    .preset_band(preset_band),
    .preset_level(preset_level),
    .preset_beta(preset_beta),
    .preset_alpha(preset_alpha),
    .state(state),
    .running(running),
    .load(load),
    .load_level(load_level),
    .closed(closed),
    .band(loop_band),
    .beta(beta),
    .alpha(alpha)
  );

  // LOOP FILTER
  rioma_loop_filter loop_filter (
    .clk(clk),
    .reset_n(reset_n),
    .early(early_sample),
    .load(load),
    .load_level(load_level),
    .closed(closed),
    .beta(beta),
    .alpha(alpha),
    .integral(integral),
    .level_up(level_up),
    .level_down(level_down)
  );

  // SIGMA-DELTA
  rioma_sigma_delta sigma_delta (
    .clk(clk),
    .reset_n(reset_n),
    .early(early_sample),
    .level_up(level_up),
    .level_down(level_down),
    .code_next(code_next)
  );

  // OUTPUT REGISTERS
  rioma_decode decode_next (
    .code(code_next),
    .thermometer(thermometer_next),
    .binary(binary_next)
  );

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= 8'd0;
      fine_t_held <= '0;
      fine_l_held <= 2'd0;
    end else begin
      code <= code_next;
      fine_t_held <= thermometer_next;
      fine_l_held <= binary_next;
    end

  // OUTPUTS
  // Until the first edge after reset release the banks show the start point, so that in
  // preset mode the oscillator already runs at the preset when the loop closes.
  assign idle_band = preset ? preset_band : SETTLE_BAND;
  assign idle_code = preset ? preset_level[LEVEL_BITS-1:FRACTION_BITS] : SETTLE_CODE;

  rioma_decode decode_idle (
    .code(idle_code),
    .thermometer(idle_thermometer),
    .binary(idle_binary)
  );

  assign band = running ? loop_band : idle_band;
  assign fine_t = running ? fine_t_held : idle_thermometer;
  assign fine_l = running ? fine_l_held : idle_binary;

  // LOCK DETECT
  assign lock = 1'b0;
  assign cal_fail = 1'b0;

endmodule
