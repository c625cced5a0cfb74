// Loop logic of the Rioma PLL, clocked by the reference.
module rioma_ctrl
  import rioma_pkg::*;
(
  input  logic clk,               // ref
  input  logic ck_sd,             // DCO/8, still while the bias is down
  input  logic fb,                // divided oscillator
  input  logic early,             // detector decision, high when fb rose before ref
  input  logic en,                // asynchronous reset of the loop, low while the bias is down
  input  logic reg_reset_n,       // asynchronous reset of the register block
  input  logic reg_we,
  input  logic [3:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0] band,
  output logic [14:0] fine_t,
  output logic [3:0] fine_b,
  output logic lock,
  output logic cal_fail
);

  logic reset_n;
  logic preload;
  logic early_sample;

  logic preset;
  logic [3:0] preset_band;
  logic [LEVEL_BITS-1:0] preset_level;
  logic [GAIN_BITS-1:0] preset_beta;
  logic [ALPHA_BITS-1:0] preset_alpha;
  logic [15:0] trim_scale;
  logic [5:0] lock_run;
  logic [5:0] loss_run;
  logic [3:0] count_tolerance;
  logic band_fixed;
  logic code_fixed;
  logic [3:0] fixed_band;
  logic [7:0] fixed_code;
  logic gear_fixed;
  logic [11:0] band_step;

  state_t state;
  logic running;
  logic load;
  logic [LEVEL_BITS-1:0] start_level;
  logic [3:0] loop_band;
  logic [ALPHA_BITS-1:0] alpha;
  logic [GAIN_BITS-1:0] beta;
  logic sequence_forcing;
  logic [7:0] sequence_code;
  logic search_clear;
  logic sequence_fail;
  logic [TRIM_COUNT_BITS-1:0] trim_count;
  logic [GAIN_BITS-1:0] track_beta;

  logic tracking;
  logic [9:0] edge_count;
  logic window_clear;
  logic window_end;
  logic window_lock;
  logic loss;
  logic drop;
  logic rail;

  logic [LEVEL_BITS-1:0] integral;
  logic [LEVEL_CODE_BITS-1:0] level;
  logic latest;
  logic [ENTRY_BITS-1:0] entry_a;
  logic [ENTRY_BITS-1:0] entry_b;
  logic dither_valid;
  logic [14:0] dither_thermometer;
  logic [3:0] dither_binary;
  logic forcing;
  logic [7:0] forced_code;
  logic [1:0] override_after;             // code override in force one and two cycles ago
  logic [7:0] override_code;
  logic release_override;

  logic [3:0] idle_band;
  logic [7:0] idle_code;
  logic [14:0] idle_thermometer;
  logic [3:0] idle_binary;

  // RESET RELEASE
  rioma_reset reset_release (
    .clk(clk),
    .en(en),
    .reset_n(reset_n),
    .preload(preload)
  );

  // REGISTERS
  rioma_registers registers (
    .clk(clk),
    .reset_n(reg_reset_n),
    .write_enable(reg_we),
    .address(reg_addr),
    .write_data(reg_wdata),
    .read_data(reg_rdata),
    .trim_count_word(16'(trim_count)),
    .track_beta_word(track_beta[GAIN_BITS-1:GAIN_BITS-16]),
    .code_word({integral[LEVEL_BITS-1:FRACTION_BITS], level[LEVEL_CODE_BITS-1:SHAPED_BITS]}),
    .status_word({4'd0, state, band, 2'd0, cal_fail, lock}),
    .preset(preset),
    .preset_band(preset_band),
    .preset_level(preset_level),
    .preset_beta(preset_beta),
    .preset_alpha(preset_alpha),
    .trim_scale(trim_scale),
    .lock_run(lock_run),
    .loss_run(loss_run),
    .count_tolerance(count_tolerance),
    .band_fixed(band_fixed),
    .code_fixed(code_fixed),
    .fixed_band(fixed_band),
    .fixed_code(fixed_code),
    .gear_fixed(gear_fixed),
    .band_step(band_step)
  );

  // FB EDGES
  rioma_edge_counter edge_counter (
    .clk(clk),
    .reset_n(reset_n),
    .fb(fb),
    .clear(search_clear | window_clear),
    .count(edge_count)
  );

  // CODE OVERRIDE
  // The banks keep the override's code for two cycles after its release, until the
  // integrator has taken that code and formed its levels from it. The sequencer's hold lasts
  // through the release cycle, so that no event of the held state comes with the release.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      override_after <= 2'b00;
      override_code <= MID_CODE;
    end else begin
      override_after <= {override_after[0], code_fixed};
      if (code_fixed) override_code <= fixed_code;
    end

  assign release_override = override_after[0] && !code_fixed;

  // SEQUENCER
  rioma_sequencer sequencer (
    .clk(clk),
    .reset_n(reset_n),
    .preload(preload),
    .preset(preset),
    .preset_band(preset_band),
    .preset_level(preset_level),
    .preset_beta(preset_beta),
    .preset_alpha(preset_alpha),
    .band_fixed(band_fixed),
    .gear_fixed(gear_fixed),
    .trim_scale(trim_scale),
    .band_step(band_step),
    .hold((code_fixed || override_after[0]) && running),
    .release_override(release_override),
    .override_code(override_code),
    .early(early_sample),
    .integral(integral),
    .bank_level(level),
    .edge_count(edge_count),
    .window_end(window_end),
    .lock(window_lock),
    .loss(loss),
    .drop(drop),
    .rail(rail),
    .state(state),
    .running(running),
    .load(load),
    .start_level(start_level),
    .band(loop_band),
    .alpha(alpha),
    .beta(beta),
    .forcing(sequence_forcing),
    .forced_code(sequence_code),
    .edge_clear(search_clear),
    .cal_fail(sequence_fail),
    .trim_count(trim_count),
    .track_beta(track_beta)
  );

  // LOCK DETECT
  assign tracking = state == STATE_TRACK && !code_fixed;

  rioma_lock_detect lock_detect (
    .clk(clk),
    .reset_n(reset_n),
    .active(tracking),
    .early(early_sample),
    .integral(integral),
    .edge_count(edge_count),
    .lock_run(lock_run),
    .loss_run(loss_run),
    .count_tolerance(count_tolerance),
    .edge_clear(window_clear),
    .window_end(window_end),
    .lock(window_lock),
    .loss(loss),
    .drop(drop),
    .rail(rail)
  );

  assign lock = window_lock && !sequence_fail;
  assign cal_fail = sequence_fail;

  // INTEGRATOR
  rioma_loop_filter loop_filter (
    .clk(clk),
    .preload(preload | load),
    .hold(code_fixed),
    .early(early_sample),
    .start_level(start_level),
    .alpha(alpha),
    .integral(integral)
  );

  // PROPORTIONAL PATH AND FIRST SIGMA-DELTA STAGE
  // early is taken on the falling edge, half a period after the detector decides, and only
  // selects between the two levels formed on the rising edge before.
  assign forcing = code_fixed || |override_after || sequence_forcing;
  assign forced_code = code_fixed ? fixed_code : |override_after ? override_code : sequence_code;

  rioma_sigma_delta sigma_delta (
    .clk(clk),
    .reset_n(reset_n),
    .preload(preload),
    .forcing(forcing),
    .forced_code(forced_code),
    .early(early),
    .integral(integral),
    .beta(beta),
    .early_sample(early_sample),
    .level(level),
    .latest(latest),
    .entry_a(entry_a),
    .entry_b(entry_b)
  );

  // SECOND SIGMA-DELTA STAGE AND BANK REGISTERS
  rioma_dither dither (
    .clk(ck_sd),
    .reset_n(reset_n),
    .latest(latest),
    .entry_a(entry_a),
    .entry_b(entry_b),
    .valid(dither_valid),
    .thermometer(dither_thermometer),
    .binary(dither_binary)
  );

  // OUTPUTS
  // Until the ck_sd stage carries a level of the running loop the banks show the start point,
  // so that in preset mode the oscillator already runs at the preset when the loop closes.
  assign idle_band = preset ? preset_band : SETTLE_BAND;
  assign idle_code = preset ? preset_level[LEVEL_BITS-1:FRACTION_BITS] : SEARCH_CODE;

  rioma_decode decode_idle (
    .code(idle_code),
    .thermometer(idle_thermometer),
    .binary(idle_binary)
  );

  assign band = band_fixed ? fixed_band : running ? loop_band : idle_band;
  assign fine_t = dither_valid ? dither_thermometer : idle_thermometer;
  assign fine_b = dither_valid ? dither_binary : idle_binary;

endmodule
