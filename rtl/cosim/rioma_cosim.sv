// Shell of rioma_ctrl for ngspice's d_cosim, which loads the preset registers from a file.
`timescale 1ps/1ps

module rioma_cosim
  import rioma_pkg::*;
(
  input  logic clk,                       // ref
  input  logic ck_sd,                     // DCO/8
  input  logic fb,
  input  logic early,
  input  logic en,
  output logic [3:0] band,
  output logic [14:0] fine_t,
  output logic [3:0] fine_b,
  output logic [7:0] code,                // fine code on the banks
  output logic [7:0] integral,            // integer part of the integrator
  output logic preset_loaded
);

  localparam int WORDS = 16;

  logic [15:0] preset_words [WORDS];
  string preset_file;
  logic setup_clock = 1'b0;
  logic setup_done = 1'b0;
  logic reg_reset_n;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic lock;
  logic cal_fail;

  // PRESET LOAD
  // The registers are written with a clock of the shell's own in the first 40 ps, before
  // any reference edge, and en stays low inside until then. A missing or short file ends
  // the logic with preset_loaded low, because d_cosim cannot stop ngspice.
  initial begin
    reg_reset_n = 1'b0;
    preset_loaded = 1'b0;
    if (!$value$plusargs("preset:%s", preset_file)) preset_file = "preset.hex";
    for (int word = 0; word < WORDS; word++) preset_words[word] = 'x;
    $readmemh(preset_file, preset_words);

    #1 reg_reset_n = 1'b1;
    for (int word = 0; word < WORDS; word++) begin
      if ($isunknown(preset_words[word]))
        $fatal(1, "rioma_cosim: %s has no valid word %0d, so the logic stops", preset_file, word);
      reg_addr = 4'(word);
      reg_wdata = preset_words[word];
      reg_we = 1'b1;
      #1 setup_clock = 1'b1;
      #1 setup_clock = 1'b0;
    end
    reg_we = 1'b0;
    #6 setup_done = 1'b1;
    preset_loaded = 1'b1;
  end

  // CONTROLLER
  rioma_ctrl controller (
    .clk(setup_done ? clk : setup_clock),
    .ck_sd(ck_sd),
    .fb(fb),
    .early(early),
    .en(en & setup_done),
    .reg_reset_n(reg_reset_n),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .band(band),
    .fine_t(fine_t),
    .fine_b(fine_b),
    .lock(lock),
    .cal_fail(cal_fail)
  );

  // PINS
  assign code = controller.running ? controller.level[LEVEL_CODE_BITS-1:SHAPED_BITS] : controller.idle_code;
  assign integral = controller.integral[LEVEL_BITS-1:FRACTION_BITS];

endmodule
