// Unit tests of the loop filter, the sigma-delta and the fine decode.
`timescale 1ns/1ps

module units_tb;
  import rioma_pkg::*;

  `include "check.svh"

  localparam logic [LEVEL_BITS-1:0] ONE_LSB = 1 << FRACTION_BITS;

  logic clk = 1'b0;
  logic reset_n;

  logic filter_early = 1'b0;
  logic load = 1'b0;
  logic [LEVEL_BITS-1:0] load_level = '0;
  logic closed = 1'b0;
  logic [GAIN_BITS-1:0] beta = '0;
  logic [GAIN_BITS-1:0] alpha = '0;
  logic [LEVEL_BITS-1:0] integral;
  logic [LEVEL_BITS-1:0] level_up;
  logic [LEVEL_BITS-1:0] level_down;

  logic delta_early = 1'b0;
  logic [LEVEL_BITS-1:0] delta_up = '0;
  logic [LEVEL_BITS-1:0] delta_down = '0;
  logic [7:0] code_next;

  logic [7:0] decode_code = 8'd0;
  logic [62:0] thermometer;
  logic [1:0] binary;

  rioma_loop_filter loop_filter (
    .clk(clk), .reset_n(reset_n), .early(filter_early), .load(load),
    .load_level(load_level), .closed(closed), .beta(beta), .alpha(alpha),
    .integral(integral), .level_up(level_up), .level_down(level_down)
  );

  rioma_sigma_delta sigma_delta (
    .clk(clk), .reset_n(reset_n), .early(delta_early),
    .level_up(delta_up), .level_down(delta_down), .code_next(code_next)
  );

  rioma_decode decode (.code(decode_code), .thermometer(thermometer), .binary(binary));

  task automatic tick();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  task automatic load_filter(input logic [LEVEL_BITS-1:0] value);
    load = 1'b1;
    load_level = value;
    closed = 1'b0;
    tick();
    load = 1'b0;
  endtask

  function automatic string show(input logic [LEVEL_BITS-1:0] value);
    return $sformatf("%0.6f LSB", real'(value) / real'(ONE_LSB));
  endfunction

  // SIGMA-DELTA MEAN
  task automatic check_mean(input string name, input logic [LEVEL_BITS-1:0] level,
                            input real expected);
    longint total = 0;
    int count = 10000;
    bit in_range = 1'b1;
    delta_up = level;
    delta_down = level;
    for (int cycle = 0; cycle < count; cycle++) begin
      #1;
      total += code_next;
      if (code_next !== level[LEVEL_BITS-1:FRACTION_BITS]
          && code_next !== level[LEVEL_BITS-1:FRACTION_BITS] + 8'd1)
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
  task automatic check_decode(input logic [7:0] code, input logic [62:0] expected_units,
                              input logic [1:0] expected_binary);
    decode_code = code;
    #1;
    check($sformatf("decode %0d", code), thermometer === expected_units && binary === expected_binary,
          $sformatf("units %b binary %b", thermometer, binary));
  endtask

  initial begin
    reset_n = 1'b0;
    #2 reset_n = 1'b1;

    // LOOP FILTER
    load_filter(26'd100 * ONE_LSB);
    check("load takes the preset level", integral === 26'd100 * ONE_LSB, show(integral));
    check("open loop holds the level", level_up === integral && level_down === integral,
          {show(level_up), " ", show(level_down)});

    closed = 1'b1;
    alpha = 24'd3 << (FRACTION_BITS - 4);
    beta = 24'd5 << (FRACTION_BITS - 1);
    #1;
    check("early high raises the level", level_up === integral + alpha + beta, show(level_up));
    check("early low lowers the level", level_down === integral - alpha - beta, show(level_down));

    filter_early = 1'b1;
    repeat (100) tick();
    check("integrator adds alpha each early decision",
          integral === 26'd100 * ONE_LSB + 26'd100 * alpha, show(integral));
    filter_early = 1'b0;
    repeat (40) tick();
    check("integrator subtracts alpha each late decision",
          integral === 26'd100 * ONE_LSB + 26'd60 * alpha, show(integral));

    load_filter(LEVEL_MAX - ONE_LSB / 4);
    closed = 1'b1;
    alpha = 24'd2 << FRACTION_BITS;
    beta = 24'd8 << FRACTION_BITS;
    filter_early = 1'b1;
    repeat (3) tick();
    check("integrator saturates at the top", integral === LEVEL_MAX, show(integral));
    check("level saturates at the top", level_up === LEVEL_MAX, show(level_up));
    check("top saturation steps down when late", level_down === LEVEL_MAX - alpha - beta,
          show(level_down));

    load_filter(ONE_LSB / 2);
    closed = 1'b1;
    filter_early = 1'b0;
    repeat (3) tick();
    check("integrator saturates at zero", integral === '0, show(integral));
    check("level saturates at zero", level_down === '0, show(level_down));
    check("bottom saturation steps up when early", level_up === alpha + beta, show(level_up));

    // SIGMA-DELTA
    check_mean("fraction 0.25", 26'd100 * ONE_LSB + ONE_LSB / 4, 100.25);
    check_mean("fraction 0.3", 26'd37 * ONE_LSB + 26'd78643, 37.0 + 78643.0 / 262144.0);
    check_mean("fraction 0.75 near the top", 26'd254 * ONE_LSB + 3 * ONE_LSB / 4, 254.75);
    check_mean("smallest fraction", 26'd9 * ONE_LSB + 26'd1, 9.0 + 1.0 / 262144.0);
    check_mean("largest fraction", 26'd9 * ONE_LSB + ONE_LSB - 26'd1, 10.0 - 1.0 / 262144.0);

    delta_up = 26'd200 * ONE_LSB;
    delta_down = 26'd50 * ONE_LSB;
    delta_early = 1'b1;
    #1 check("early high takes the upper level", code_next === 8'd200, $sformatf("%0d", code_next));
    delta_early = 1'b0;
    #1 check("early low takes the lower level", code_next === 8'd50, $sformatf("%0d", code_next));
    delta_up = 26'd60 * ONE_LSB;
    delta_down = 26'd210 * ONE_LSB;
    #1 check("early low takes the lower level, swapped", code_next === 8'd210,
             $sformatf("%0d", code_next));
    delta_early = 1'b1;
    #1 check("early high takes the upper level, swapped", code_next === 8'd60,
             $sformatf("%0d", code_next));

    // DECODE
    check_decode(8'd0, 63'd0, 2'd0);
    check_decode(8'd1, 63'd0, 2'd1);
    check_decode(8'd2, 63'd0, 2'd2);
    check_decode(8'd3, 63'd0, 2'd3);
    check_decode(8'd4, 63'd1, 2'd0);
    check_decode(8'd128, {31'd0, {32{1'b1}}}, 2'd0);
    check_decode(8'd255, {63{1'b1}}, 2'd3);

    finish_bench();
  end

endmodule
