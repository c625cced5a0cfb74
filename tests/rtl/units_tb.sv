// Unit tests of the loop filter, the sigma-delta and the fine decode.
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

  logic delta_preload = 1'b0;
  logic delta_early = 1'b0;
  logic [LEVEL_BITS-1:0] delta_level = '0;
  logic [GAIN_BITS-1:0] beta = '0;
  logic [7:0] code_up;
  logic [7:0] code_down;

  logic [7:0] decode_code = 8'd0;
  logic [14:0] thermometer;
  logic [3:0] binary;

  rioma_loop_filter loop_filter (
    .clk(clk), .preload(preload), .hold(1'b0), .early(filter_early), .start_level(start_level),
    .alpha(alpha), .integral(integral)
  );

  rioma_sigma_delta sigma_delta (
    .clk(clk), .preload(delta_preload), .early(delta_early), .integral(delta_level), .beta(beta),
    .code_up(code_up), .code_down(code_down)
  );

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
  // With beta at zero both codes dither the level, and their mean over many cycles must be
  // the level itself.
  task automatic check_mean(input string name, input logic [LEVEL_BITS-1:0] level,
                            input real expected);
    longint total = 0;
    int count = 10000;
    bit in_range = 1'b1;
    delta_level = level;
    beta = '0;
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    for (int cycle = 0; cycle < count; cycle++) begin
      #1;
      total += code_up;
      if (code_up !== level[LEVEL_BITS-1:FRACTION_BITS]
          && code_up !== level[LEVEL_BITS-1:FRACTION_BITS] + 8'd1 || code_down !== code_up)
        in_range = 1'b0;
      tick();
    end
    // A first-order modulator keeps the summed error under one LSB.
    check({name, " mean"}, (real'(total) - expected * count) < 1.0
                           && (real'(total) - expected * count) > -1.0,
          $sformatf("mean %0.6f, expected %0.6f", real'(total) / count, expected));
    check({name, " codes"}, in_range, "a code outside the two nearest integers");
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

    // PROPORTIONAL PATH
    // The codes are the integrator plus and minus beta, clamped at 255 and 0, never wrapped.
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    delta_level = lsb(100.0);
    beta = GAIN_BITS'(lsb(2.5));
    #1 check("codes are the level plus and minus beta", code_up === 8'd102 && code_down === 8'd97,
             $sformatf("%0d and %0d", code_up, code_down));
    delta_level = lsb(230.0);
    beta = GAIN_BITS'(lsb(60.0));
    #1 check("pull-in code clamps at 255", code_up === 8'd255 && code_down === 8'd170,
             $sformatf("%0d and %0d", code_up, code_down));
    delta_level = lsb(20.0);
    #1 check("pull-in code clamps at 0", code_down === 8'd0 && code_up === 8'd80,
             $sformatf("%0d and %0d", code_up, code_down));

    // SIGMA-DELTA
    check_mean("fraction 0.25", lsb(100.25), 100.25);
    check_mean("fraction 0.3", lsb(37.3), 37.0 + real'(lsb(0.3) >> DROPPED_BITS) / 2.0 ** DITHER_BITS);
    check_mean("fraction 0.75 near the top", lsb(254.75), 254.75);
    check_mean("smallest fraction", lsb(9.0) + (26'd1 << DROPPED_BITS), 9.0 + 2.0 ** -DITHER_BITS);
    check_mean("largest fraction", lsb(10.0) - (26'd1 << DROPPED_BITS), 10.0 - 2.0 ** -DITHER_BITS);

    // The residue follows the code that early selects. At level 100 and beta 0.25 the
    // residue is 0.25 after an early decision and 0.75 after a late one, so that the next
    // early code is 100 or 101.
    delta_level = lsb(100.0);
    beta = GAIN_BITS'(lsb(0.25));
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    delta_early = 1'b1;
    tick();
    #1 check("early decision keeps the upper residue", code_up === 8'd100, $sformatf("%0d", code_up));
    delta_preload = 1'b1;
    tick();
    delta_preload = 1'b0;
    delta_early = 1'b0;
    tick();
    #1 check("late decision keeps the lower residue", code_up === 8'd101, $sformatf("%0d", code_up));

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
