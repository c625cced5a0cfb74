// Unit tests of the loop filter, the sigma-delta and the fine decode.
`timescale 1ns/1ps

module units_tb;
  import rioma_pkg::*;

  `include "check.svh"

  localparam logic [LEVEL_BITS-1:0] ONE_LSB = 1 << FRACTION_BITS;
  localparam logic [DITHER_LEVEL_BITS-1:0] ONE_LEVEL = 1 << DITHER_BITS;
  localparam logic [DITHER_LEVEL_BITS-1:0] LEVEL_TOP = '1;

  logic clk = 1'b0;

  logic preload = 1'b0;
  logic filter_early = 1'b0;
  logic [LEVEL_BITS-1:0] start_level = '0;
  logic [GAIN_BITS-1:0] alpha = '0;
  logic [GAIN_BITS-1:0] beta = '0;
  logic [LEVEL_BITS-1:0] integral;
  logic [DITHER_LEVEL_BITS-1:0] level_up;
  logic [DITHER_LEVEL_BITS-1:0] level_down;

  logic delta_early = 1'b0;
  logic [DITHER_LEVEL_BITS-1:0] delta_up = '0;
  logic [DITHER_LEVEL_BITS-1:0] delta_down = '0;
  logic [7:0] code_up;
  logic [7:0] code_down;

  logic [7:0] decode_code = 8'd0;
  logic [14:0] thermometer;
  logic [3:0] binary;

  rioma_loop_filter loop_filter (
    .clk(clk), .preload(preload), .hold(1'b0), .early(filter_early), .start_level(start_level),
    .alpha(alpha), .beta(beta), .integral(integral), .level_up(level_up), .level_down(level_down)
  );

  rioma_sigma_delta sigma_delta (
    .clk(clk), .preload(preload), .early(delta_early),
    .level_up(delta_up), .level_down(delta_down), .code_up(code_up),
    .code_down(code_down)
  );

  rioma_decode decode (.code(decode_code), .thermometer(thermometer), .binary(binary));

  task automatic tick();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  task automatic set_gains(input real alpha_lsb, input real beta_lsb);
    alpha = GAIN_BITS'(longint'(alpha_lsb * ONE_LSB));
    beta = GAIN_BITS'(longint'(beta_lsb * ONE_LSB));
  endtask

  task automatic preload_filter(input logic [LEVEL_BITS-1:0] value);
    preload = 1'b1;
    start_level = value;
    tick();
    preload = 1'b0;
  endtask

  // The levels are the integrator before the last step, plus and minus beta.
  function automatic logic [DITHER_LEVEL_BITS-1:0] level_of(input logic [LEVEL_BITS-1:0] value);
    return value >> DROPPED_BITS;
  endfunction

  task automatic check_levels(input string name, input logic [LEVEL_BITS-1:0] base);
    logic [DITHER_LEVEL_BITS-1:0] step = beta >> DROPPED_BITS;
    check({name, ", levels"}, level_up === add(level_of(base), step)
                              && level_down === subtract(level_of(base), step),
          {show(integral), " ", show_level(level_up), " ", show_level(level_down)});
  endtask

  function automatic logic [DITHER_LEVEL_BITS-1:0] add(input logic [DITHER_LEVEL_BITS-1:0] value,
                                                        input logic [DITHER_LEVEL_BITS-1:0] step);
    return (longint'(value) + step > LEVEL_TOP) ? LEVEL_TOP : value + step;
  endfunction

  function automatic logic [DITHER_LEVEL_BITS-1:0] subtract(
    input logic [DITHER_LEVEL_BITS-1:0] value,
    input logic [DITHER_LEVEL_BITS-1:0] step
  );
    return (step > value) ? '0 : value - step;
  endfunction

  function automatic string show(input logic [LEVEL_BITS-1:0] value);
    return $sformatf("%0.6f LSB", real'(value) / real'(ONE_LSB));
  endfunction

  function automatic string show_level(input logic [DITHER_LEVEL_BITS-1:0] value);
    return $sformatf("%0.4f LSB", real'(value) / real'(ONE_LEVEL));
  endfunction

  // SIGMA-DELTA MEAN
  task automatic check_mean(input string name, input logic [DITHER_LEVEL_BITS-1:0] level,
                            input real expected);
    longint total = 0;
    int count = 10000;
    bit in_range = 1'b1;
    delta_up = level;
    delta_down = level;
    preload = 1'b1;
    tick();
    preload = 1'b0;
    for (int cycle = 0; cycle < count; cycle++) begin
      #1;
      total += code_up;
      if (code_up !== level[DITHER_LEVEL_BITS-1:DITHER_BITS]
          && code_up !== level[DITHER_LEVEL_BITS-1:DITHER_BITS] + 8'd1 || code_down !== code_up)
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
    set_gains(3.0 / 16.0, 2.5);
    preload_filter(26'd100 * ONE_LSB);
    check("preload takes the start level", integral === 26'd100 * ONE_LSB, show(integral));
    check_levels("preload", 26'd100 * ONE_LSB);

    filter_early = 1'b1;
    tick();
    check("early decision raises the integrator", integral === 26'd100 * ONE_LSB + alpha,
          show(integral));
    check_levels("levels from the integrator before the step", 26'd100 * ONE_LSB);
    filter_early = 1'b0;
    tick();
    check_levels("levels follow the early step a cycle later", 26'd100 * ONE_LSB + alpha);
    tick();
    check("late decisions lower the integrator", integral === 26'd100 * ONE_LSB - alpha,
          show(integral));
    check_levels("late decisions", 26'd100 * ONE_LSB);

    preload_filter(26'd100 * ONE_LSB);
    filter_early = 1'b1;
    repeat (100) tick();
    check("integrator adds alpha each early decision",
          integral === 26'd100 * ONE_LSB + 26'd100 * alpha, show(integral));
    filter_early = 1'b0;
    repeat (40) tick();
    check("integrator subtracts alpha each late decision",
          integral === 26'd100 * ONE_LSB + 26'd60 * alpha, show(integral));
    check_levels("after a run", 26'd100 * ONE_LSB + 26'd61 * alpha);

    set_gains(2.0, 8.0);
    preload_filter(LEVEL_MAX - ONE_LSB / 4);
    check_levels("preload near the top", LEVEL_MAX - ONE_LSB / 4);
    filter_early = 1'b1;
    repeat (3) tick();
    check("integrator saturates at the top", integral === LEVEL_MAX, show(integral));
    check("top saturation clamps the upper level", level_up === LEVEL_TOP
          && level_down === level_of(LEVEL_MAX) - 20'd8 * ONE_LEVEL, show_level(level_down));
    filter_early = 1'b0;
    tick();
    check("top saturation steps down", integral === LEVEL_MAX - alpha, show(integral));
    check_levels("after top saturation", LEVEL_MAX);

    preload_filter(ONE_LSB / 2);
    filter_early = 1'b0;
    repeat (3) tick();
    check("integrator saturates at zero", integral === '0, show(integral));
    check("bottom saturation clamps the lower level", level_down === '0
          && level_up === 20'd8 * ONE_LEVEL, show_level(level_up));
    filter_early = 1'b1;
    tick();
    check("bottom saturation steps up", integral === alpha, show(integral));
    check_levels("after bottom saturation", '0);

    // LEVEL CLAMP
    // The pull-in step from an integrator well inside the range must clamp the level at
    // either rail, never wrap to the other end.
    set_gains(4.0, 60.0);
    preload_filter(26'd230 * ONE_LSB);
    filter_early = 1'b1;
    tick();
    check("pull-in level clamps at 255", integral === 26'd234 * ONE_LSB
          && level_up === LEVEL_TOP && level_down === 20'd170 * ONE_LEVEL,
          {show(integral), " ", show_level(level_up), " ", show_level(level_down)});
    preload_filter(26'd20 * ONE_LSB);
    filter_early = 1'b0;
    tick();
    check("pull-in level clamps at 0", integral === 26'd16 * ONE_LSB
          && level_down === '0 && level_up === 20'd80 * ONE_LEVEL,
          {show(integral), " ", show_level(level_up), " ", show_level(level_down)});

    // SIGMA-DELTA
    check_mean("fraction 0.25", 20'd100 * ONE_LEVEL + ONE_LEVEL / 4, 100.25);
    check_mean("fraction 0.3", 20'd37 * ONE_LEVEL + ONE_LEVEL * 3 / 10,
               37.0 + real'(ONE_LEVEL * 3 / 10) / real'(ONE_LEVEL));
    check_mean("fraction 0.75 near the top", 20'd254 * ONE_LEVEL + 3 * ONE_LEVEL / 4, 254.75);
    check_mean("smallest fraction", 20'd9 * ONE_LEVEL + 20'd1, 9.0 + 1.0 / real'(ONE_LEVEL));
    check_mean("largest fraction", 20'd9 * ONE_LEVEL + ONE_LEVEL - 20'd1,
               10.0 - 1.0 / real'(ONE_LEVEL));

    delta_up = 20'd200 * ONE_LEVEL;
    delta_down = 20'd50 * ONE_LEVEL;
    #1 check("codes follow their levels", code_up === 8'd200 && code_down === 8'd50,
             $sformatf("%0d and %0d", code_up, code_down));
    delta_up = 20'd60 * ONE_LEVEL;
    delta_down = 20'd210 * ONE_LEVEL;
    #1 check("codes follow their levels, swapped", code_up === 8'd60 && code_down === 8'd210,
             $sformatf("%0d and %0d", code_up, code_down));

    // The residue follows the level that early selects: 0.5 after an early decision and
    // 0.25 after a late one, so that a level of 100.5 then gives 101 or 100.
    preload = 1'b1;
    tick();
    preload = 1'b0;
    delta_up = 20'd100 * ONE_LEVEL + ONE_LEVEL / 2;
    delta_down = 20'd100 * ONE_LEVEL + ONE_LEVEL / 4;
    delta_early = 1'b1;
    tick();
    delta_down = delta_up;
    #1 check("early decision keeps the upper residue", code_up === 8'd101, $sformatf("%0d", code_up));
    preload = 1'b1;
    tick();
    preload = 1'b0;
    delta_down = 20'd100 * ONE_LEVEL + ONE_LEVEL / 4;
    delta_early = 1'b0;
    tick();
    delta_down = delta_up;
    #1 check("late decision keeps the lower residue", code_up === 8'd100, $sformatf("%0d", code_up));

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
