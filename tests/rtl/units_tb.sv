// Unit tests of the loop filter, the two sigma-delta stages and the fine decode.
`timescale 1ns/1ps

module units_tb;
  import rioma_pkg::*;

  `include "check.svh"

  localparam logic [LEVEL_BITS-1:0] ONE_LSB = 1 << FRACTION_BITS;

  logic clk = 1'b0;

  logic preload = 1'b0;
  logic filter_early = 1'b0;
  logic [LEVEL_BITS-1:0] start_level = '0;
  logic [ALPHA_BITS-1:0] alpha = '0;
  logic [LEVEL_BITS-1:0] integral;

  logic ck_sd = 1'b0;
  logic delta_reset_n;
  logic delta_preload = 1'b1;             // high while the reset is held, as in rioma_ctrl
  logic delta_early = 1'b0;
  logic [LEVEL_BITS-1:0] delta_level = '0;
  logic [GAIN_BITS-1:0] beta = '0;
  logic early_sample;
  logic [LEVEL_CODE_BITS-1:0] latest_level;
  logic latest;
  logic [ENTRY_BITS-1:0] entry_a;
  logic [ENTRY_BITS-1:0] entry_b;
  logic dither_valid;
  logic [14:0] dither_thermometer;
  logic [3:0] dither_binary;

  logic [7:0] decode_code = 8'd0;
  logic [14:0] thermometer;
  logic [3:0] binary;

  rioma_loop_filter loop_filter (
    .clk(clk), .preload(preload), .hold(1'b0), .early(filter_early), .start_level(start_level),
    .alpha(alpha), .integral(integral)
  );

  rioma_sigma_delta sigma_delta (
    .clk(clk), .reset_n(delta_reset_n), .preload(delta_preload), .forcing(1'b0), .forced_code(8'd0),
    .early(delta_early), .integral(delta_level), .beta(beta), .early_sample(early_sample),
    .level(latest_level), .latest(latest), .entry_a(entry_a), .entry_b(entry_b)
  );

  rioma_dither dither (
    .clk(ck_sd), .reset_n(delta_reset_n), .latest(latest), .entry_a(entry_a), .entry_b(entry_b),
    .valid(dither_valid), .thermometer(dither_thermometer), .binary(dither_binary)
  );

  // ck_sd runs at four cycles a reference period, unlocked from it.
  always #1.22 ck_sd = !ck_sd;

  rioma_decode decode (.code(decode_code), .thermometer(thermometer), .binary(binary));

  task automatic tick();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  function automatic logic [LEVEL_BITS-1:0] lsb(input real value);
    return LEVEL_BITS'(longint'(value * ONE_LSB));
  endfunction

  task automatic preload_filter(input logic [LEVEL_BITS-1:0] value);
    preload = 1'b1;
    start_level = value;
    tick();
    preload = 1'b0;
  endtask

  function automatic string show(input logic [LEVEL_BITS-1:0] value);
    return $sformatf("%0.6f LSB", real'(value) / real'(ONE_LSB));
  endfunction

  // SIGMA-DELTA MEAN
  // The bank code, sampled once a ck_sd cycle, must average to the level, and stay within an
  // LSB of its two nearest codes, because the first stage's error is shaped by 1 - z^-2. Each
  // stage returns every residue, so the summed error stays within a few LSB over the run.
  function automatic int bank_code();
    int units = 0;
    for (int unit = 0; unit < 15; unit++) units += dither_thermometer[unit];
    return 16 * units + dither_binary;
  endfunction

  // The level is held with beta at step, and early is high one cycle in every early_period (never
  // at 0), for 2,000 reference cycles, while the bank code is summed once a ck_sd cycle.
  task automatic run_level(input logic [LEVEL_BITS-1:0] level, input logic [GAIN_BITS-1:0] step,
                           input int early_period, output longint total, output int count,
                           output bit in_range);
    total = 0;
    count = 0;
    in_range = 1'b1;
    delta_level = level;
    beta = step;
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    repeat (4) tick();
    fork
      for (int cycle = 0; cycle < 2000; cycle++) begin
        #2 delta_early = early_period > 0 && cycle % early_period == 0;
        #3 clk = 1'b1;
        #5 clk = 1'b0;
      end
      repeat (8000) begin
        @(negedge ck_sd);
        total += bank_code();
        count++;
        if (bank_code() + 1 < level[LEVEL_BITS-1:FRACTION_BITS] || bank_code() > level[LEVEL_BITS-1:FRACTION_BITS] + 2)
          in_range = 1'b0;
      end
    join
  endtask

  task automatic check_mean(input string name, input logic [LEVEL_BITS-1:0] level,
                            input real expected);
    longint total;
    int count;
    bit in_range;
    run_level(level, '0, 0, total, count, in_range);
    check({name, " mean"}, (real'(total) - expected * count) < 4.0
                           && (real'(total) - expected * count) > -4.0,
          $sformatf("mean %0.6f, expected %0.6f", real'(total) / count, expected));
    check({name, " codes"}, in_range, "a code more than one LSB from the nearest integers");
  endtask

  // DECODE
  task automatic check_decode(input logic [7:0] code, input logic [14:0] expected_units,
                              input logic [3:0] expected_binary);
    decode_code = code;
    #1;
    check($sformatf("decode %0d", code), thermometer === expected_units && binary === expected_binary,
          $sformatf("units %b binary %b", thermometer, binary));
  endtask

  initial begin
    // The sigma-delta's reset falls from unknown, as at power-up, so that the ck_sd stage sees
    // its reset edge.
    #1 delta_reset_n = 1'b0;

    // LOOP FILTER
    // The integrator steps on the decision of the cycle before.
    alpha = ALPHA_BITS'(lsb(3.0 / 16.0));
    preload_filter(lsb(100.0));
    check("preload takes the start level", integral === lsb(100.0), show(integral));

    filter_early = 1'b1;
    tick();
    check("an early decision waits a cycle", integral === lsb(100.0) - alpha, show(integral));
    tick();
    check("early decision raises the integrator", integral === lsb(100.0), show(integral));
    filter_early = 1'b0;
    tick();
    check("late decision reaches the integrator a cycle later", integral === lsb(100.0) + alpha,
          show(integral));
    tick();
    check("late decisions lower the integrator", integral === lsb(100.0), show(integral));

    preload_filter(lsb(100.0));
    filter_early = 1'b1;
    tick();
    repeat (100) tick();
    check("integrator adds alpha each early decision",
          integral === lsb(100.0) + 26'd99 * alpha, show(integral));
    filter_early = 1'b0;
    tick();
    repeat (40) tick();
    check("integrator subtracts alpha each late decision",
          integral === lsb(100.0) + 26'd60 * alpha, show(integral));

    alpha = ALPHA_BITS'(lsb(2.0));
    preload_filter(LEVEL_MAX - ONE_LSB / 4);
    filter_early = 1'b1;
    repeat (4) tick();
    check("integrator saturates at the top", integral === LEVEL_MAX, show(integral));
    filter_early = 1'b0;
    repeat (2) tick();
    check("top saturation steps down", integral === LEVEL_MAX - alpha, show(integral));

    preload_filter(ONE_LSB / 2);
    filter_early = 1'b0;
    repeat (3) tick();
    check("integrator saturates at zero", integral === '0, show(integral));
    filter_early = 1'b1;
    repeat (2) tick();
    check("bottom saturation steps up", integral === alpha, show(integral));

    // BOTH LEVELS
    // The entries hold the integrator plus and minus beta in 8.2 LSB, clamped at 254 3/4 and
    // 0, never wrapped.
    delta_reset_n = 1'b1;
    delta_level = lsb(100.0);
    beta = GAIN_BITS'(lsb(2.5));
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    repeat (2) tick();
    check("levels are the integrator plus and minus beta",
          entry_a[2*LEVEL_CODE_BITS-1:0] === {10'd410, 10'd390}
          && entry_b[2*LEVEL_CODE_BITS-1:0] === {10'd410, 10'd390},
          $sformatf("%0.3f and %0.3f", real'(entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS]) / 4.0,
                    real'(entry_a[LEVEL_CODE_BITS-1:0]) / 4.0));
    delta_level = lsb(230.0);
    beta = GAIN_BITS'(lsb(60.0));
    repeat (3) tick();
    check("pull-in level clamps at 254 3/4", entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS] === 10'd1019
          && entry_a[LEVEL_CODE_BITS-1:0] === 10'd680,
          $sformatf("%0.3f and %0.3f", real'(entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS]) / 4.0,
                    real'(entry_a[LEVEL_CODE_BITS-1:0]) / 4.0));
    delta_level = lsb(20.0);
    repeat (3) tick();
    check("pull-in level clamps at 0", entry_a[LEVEL_CODE_BITS-1:0] === '0
          && entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS] === 10'd320,
          $sformatf("%0.3f and %0.3f", real'(entry_a[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS]) / 4.0,
                    real'(entry_a[LEVEL_CODE_BITS-1:0]) / 4.0));

    // SIGMA-DELTA
    check_mean("fraction 0.25", lsb(100.25), 100.25);
    check_mean("fraction 0.3", lsb(37.3), 37.0 + real'(lsb(0.3) >> DROPPED_BITS) / 2.0 ** DITHER_BITS);
    check_mean("fraction 0.75 near the top", lsb(254.75), 254.75);
    check_mean("smallest fraction", lsb(9.0) + (26'd1 << DROPPED_BITS), 9.0 + 2.0 ** -DITHER_BITS);
    check_mean("largest fraction", lsb(10.0) - (26'd1 << DROPPED_BITS), 10.0 - 2.0 ** -DITHER_BITS);

    // The residue follows the level that early selects: with beta at a quarter LSB and early
    // high one cycle in four, the mean is the level minus half of beta.
    begin
      longint total;
      int count;
      bit in_range;
      run_level(lsb(60.0), GAIN_BITS'(lsb(0.25)), 4, total, count, in_range);
      check("the residue follows the selected level", (real'(total) - 59.875 * count) < 4.0
            && (real'(total) - 59.875 * count) > -4.0,
            $sformatf("mean %0.4f, expected 59.875", real'(total) / count));
    end

    // DECODE
    check_decode(8'd0, 15'd0, 4'd0);
    check_decode(8'd1, 15'd0, 4'd1);
    check_decode(8'd6, 15'd0, 4'd6);
    check_decode(8'd15, 15'd0, 4'd15);
    check_decode(8'd16, 15'd1, 4'd0);
    check_decode(8'd128, {7'd0, {8{1'b1}}}, 4'd0);
    check_decode(8'd255, {15{1'b1}}, 4'd15);

    finish_bench();
  end

endmodule
