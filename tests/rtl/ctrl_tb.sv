// Tests of rioma_ctrl through its pins: preset start, decision timing, restart and registers.
`timescale 1ns/1ps

module ctrl_tb;
  import rioma_pkg::*;

  `include "check.svh"

  logic clk = 1'b0;
  logic ck_sd = 1'b0;
  logic fb = 1'b0;
  logic early = 1'b0;
  logic en = 1'b0;
  logic reg_reset_n;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;
  logic lock;
  logic cal_fail;

  rioma_ctrl controller (
    .clk(clk), .ck_sd(ck_sd), .fb(fb), .early(early), .en(en), .reg_reset_n(reg_reset_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine_t(fine_t), .fine_b(fine_b), .lock(lock), .cal_fail(cal_fail)
  );

  // ck_sd at four cycles a reference period, rising 1 ns after each quarter of it, so that a
  // decision reaches the pins just after the next rising edge of ref, as the checks below
  // sample them at that edge. The delay test further down sweeps ck_sd's phase.
  logic ck_sd_locked = 1'b1;
  logic ck_sd_free = 1'b0;
  real ck_sd_period = 2.5;
  always @(posedge clk)
    if (ck_sd_locked)
    begin
      #1.0 ck_sd = 1'b1;
      repeat (3) begin
        #1.25 ck_sd = 1'b0;
        #1.25 ck_sd = 1'b1;
      end
      #1.25 ck_sd = 1'b0;
    end

  // A free-running ck_sd for the delay test, at any phase and period.
  always begin
    wait (ck_sd_free);
    while (ck_sd_free) begin
      #(ck_sd_period / 2.0) ck_sd = 1'b1;
      #(ck_sd_period / 2.0) ck_sd = 1'b0;
    end
  end

  // LEVEL
  // The pins dither between two codes at ck_sd and reach the banks a little after the next ref
  // edge, so the checks read the level that the latest decision selected, in 8.2 LSB. The
  // delay test below times the pins themselves.
  function automatic real pin_level();
    return real'(controller.level) / real'(1 << SHAPED_BITS);
  endfunction

  task automatic check_level(input string name, input real expected);
    check(name, pin_level() > expected - 0.3 && pin_level() < expected + 0.3,
          $sformatf("level %0.2f, expected %0.2f", pin_level(), expected));
  endtask

  // DECISION TO BANKS
  // Time from the ref edge whose decision turns early to the first pin code of the upper level,
  // with a free-running ck_sd at the given phase and period. Before the ck_sd stage a decision
  // moved the banks at the next ref edge, 10 ns later.
  task automatic bank_delay(input real phase, input real period, output real delay);
    realtime decided;
    ck_sd_locked = 1'b0;
    ck_sd_period = period;
    fork
      #(phase) ck_sd_free = 1'b1;
    join_none
    repeat (6) cycle(1'b0);
    clk = 1'b1;
    decided = $realtime;
    #1 early = 1'b1;
    fork
      begin
        #4 clk = 1'b0;
        #5;
        cycle(1'b0);
        cycle(1'b0);
      end
      begin
        delay = -1.0;
        while (delay < 0.0 && $realtime - decided < 30.0) begin
          @(fine_t or fine_b);
          if (pin_code() >= 101) delay = $realtime - decided;
        end
      end
    join
    ck_sd_free = 1'b0;
    #3 ck_sd_locked = 1'b1;
  endtask

  // Fine code read back from the bank pins, -1 when they are not a valid thermometer.
  function automatic int pin_code();
    int units = 0;
    for (int unit = 0; unit < 15; unit++) begin
      if (fine_t[unit] !== 1'b0 && fine_t[unit] !== 1'b1) return -1;
      if (fine_t[unit] && unit != units) return -1;
      units += fine_t[unit];
    end
    if ($isunknown(fine_b)) return -1;
    return 16 * units + fine_b;
  endfunction

  // One reference period. The detector output changes 1 ns after the rising edge and the
  // logic samples it at the falling edge.
  task automatic cycle(input logic decision);
    clk = 1'b1;
    #1 early = decision;
    #4 clk = 1'b0;
    #5;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    cycle(early);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    cycle(early);
    data = reg_rdata;
  endtask

  task automatic check_code(input string name, input int expected);
    check(name, pin_code() == expected, $sformatf("code %0d, expected %0d", pin_code(), expected));
  endtask

  task automatic check_codes(input string name, input logic [3:0] expected_band,
                             input int expected_code);
    check(name, band === expected_band && pin_code() == expected_code,
          $sformatf("band %0d code %0d, expected band %0d code %0d", band, pin_code(),
                    expected_band, expected_code));
  endtask

  logic [15:0] value;
  int previous;
  real level_before;
  real level_at_edge;
  real delay;
  real shortest;
  real longest;
  logic [8:0] held_cycle;
  logic [LEVEL_BITS-1:0] held_integral;

  // TRIM PHASE MODEL
  // Lead of fb over ref in fb periods. Each cycle the code on the pins moves it by gain per
  // LSB from the locked code, and it wraps at half a period either way. With the trim's
  // 64 LSB offset a slip of half a period takes exactly n cycles.
  real lead;
  real gain;
  int locked_code;

  task automatic model_cycle();
    cycle(lead > 0.0);
    lead += (locked_code - pin_code()) * gain;
    if (lead > 0.5) lead -= 1.0;
    if (lead <= -0.5) lead += 1.0;
  endtask

  // Runs a trim at count n near code 180, with fb's starting phase set to nudge slip steps when the
  // trim starts, and checks where the phase ends. The model locks at the held code, so that
  // only the timing of the trim's end is under test.
  task automatic trim_case(input int n, input real nudge);
    string name = $sformatf("trim at n = %0d, crossing", n);
    real step;
    real previous_lead;
    real crossing = -1.0;
    real after_offset = 1.0;
    locked_code = 180;
    gain = 1.0 / (128.0 * n);
    step = 64.0 * gain;
    lead = 0.3 * gain;
    en = 1'b0;
    write_register(REG_OVERRIDE, 16'h00b1);
    write_register(REG_INTEGRAL, 16'(locked_code));
    en = 1'b1;
    while (controller.state !== STATE_TRIM_WAIT) model_cycle();
    model_cycle();
    locked_code = controller.sequencer.held_code;
    lead = nudge * step;
    while (controller.state !== STATE_TRIM_END) begin
      previous_lead = lead;
      model_cycle();
      if (controller.state === STATE_TRIM_COUNT && previous_lead <= 0.0 && lead > 0.0)
        crossing = lead / step;
    end
    while (controller.state !== STATE_REACQUIRE) begin
      model_cycle();
      if (controller.sequencer.cycle == 9'd6) after_offset = lead;
    end
    name = {name, crossing < 0.5 ? " early" : " late", " in a cycle"};
    check({name, ", count"}, controller.trim_count == n || controller.trim_count == n + 1,
          $sformatf("count %0d", controller.trim_count));
    check({name, ", 32 LSB steps end within half a slip step"},
          after_offset < 0.5 * step && after_offset > -0.5 * step,
          $sformatf("lead %0.3f slip steps, crossing %0.2f", after_offset / step, crossing));
    check({name, ", trim ends within 20 ps"}, lead * 10.0e3 < 20.0 && lead * 10.0e3 > -20.0,
          $sformatf("lead %0.1f ps, crossing %0.2f", lead * 10.0e3, crossing));
    $display("INFO trim at n = %0d: held code %0d, crossing %0.2f of a slip step past, %0.3f steps after the 32 LSB cycles, end %0.2f ps",
             n, controller.sequencer.held_code, crossing, after_offset / step, lead * 10.0e3);
    en = 1'b0;
    write_register(REG_OVERRIDE, 16'h0000);
  endtask

  initial begin
    reg_reset_n = 1'b0;
    #3 reg_reset_n = 1'b1;

    // PRESET
    // Band 5, level 100.5, beta 2 LSB and alpha 1/256 LSB.
    write_register(REG_CONTROL, 16'h0001);
    write_register(REG_BAND, 16'd5);
    write_register(REG_INTEGRAL, 16'd100);
    write_register(REG_FRACTION, 16'h8000);
    write_register(REG_BETA_LOW, 16'h0000);
    write_register(REG_BETA_HIGH, 16'h0008);
    write_register(REG_ALPHA_LOW, 16'h0400);
    write_register(REG_ALPHA_HIGH, 16'h0000);
    read_register(REG_BETA_HIGH, value);
    check("register read back", value === 16'h0008, $sformatf("%h", value));
    read_register(REG_FRACTION, value);
    check("register read back, wide field", value === 16'h8000, $sformatf("%h", value));
    read_register(REG_LOCK, value);
    check("lock settings reset to runs of 24 and 32 and 2 edges", value === 16'h2818,
          $sformatf("%h", value));
    check_codes("banks show the preset while en is low", 4'd5, 100);

    // RELEASE
    #2 en = 1'b1;
    cycle(1'b1);
    check_codes("first edge after en leaves the codes", 4'd5, 100);
    cycle(1'b1);
    check_codes("second edge after en leaves the codes", 4'd5, 100);

    // DECISIONS
    // Levels are 100.5 plus or minus beta, and the pins average them over a reference cycle.
    cycle(1'b0);
    check("loop closes at the third edge with an early step", band === 4'd5, $sformatf("band %0d", band));
    check_level("loop closes at the third edge with an early step, level", 102.5);
    cycle(1'b0);
    check_level("late decision steps down", 98.5);
    cycle(1'b1);
    check_level("second late decision", 98.5);
    cycle(1'b1);
    check_level("early decision steps up", 102.5);

    // The detector goes low after the falling edge, so the next level follows early high
    // and not the late value at the rising edge.
    clk = 1'b1;
    #1 early = 1'b1;
    #4 clk = 1'b0;
    #2 early = 1'b0;
    #3;
    cycle(1'b0);
    check_level("decision is taken at the falling edge", 102.5);
    // DECISION TO CODE
    // A decision made after ref's edge k is sampled at the falling edge and reaches the banks
    // at edge k + 1, as a step of two beta (4 LSB) between the levels formed ahead.
    repeat (4) cycle(1'b0);
    level_before = pin_level();
    cycle(1'b1);
    level_at_edge = pin_level();
    cycle(1'b0);
    check("a decision reaches the banks at the next edge and not before",
          level_at_edge < level_before + 0.5 && pin_level() > level_at_edge + 3.0,
          $sformatf("levels %0.2f, %0.2f, %0.2f", level_before, level_at_edge, pin_level()));

    read_register(REG_CODE, value);
    check("code register shows integral and code", value[15:8] === 8'd100,
          $sformatf("%h", value));
    read_register(REG_STATUS, value);
    check("status shows the band and preset state", value[11:8] === 4'd3 && value[7:4] === 4'd5
          && value[1:0] === 2'b00, $sformatf("%h", value));

    // The same delay in time, with ck_sd at every phase against ref and unlocked. The plan lets
    // the ck_sd stage add up to 3.5 ns to the 10 ns of a ref-rate stage.
    shortest = 100.0;
    longest = 0.0;
    for (int phase = 0; phase < 10; phase++) begin
      bank_delay(0.25 * phase, 2.5, delay);
      if (delay < shortest) shortest = delay;
      if (delay > longest) longest = delay;
      bank_delay(0.25 * phase, 2.44, delay);
      if (delay < shortest) shortest = delay;
      if (delay > longest) longest = delay;
      bank_delay(0.25 * phase, 2.56, delay);
      if (delay < shortest) shortest = delay;
      if (delay > longest) longest = delay;
    end
    $display("INFO decision to banks: %0.2f to %0.2f ns over ck_sd phases at 2.44, 2.5 and 2.56 ns",
             shortest, longest);
    check("a decision reaches the banks within 11 to 13.5 ns at every ck_sd phase",
          shortest >= 11.0 && longest <= 13.5, $sformatf("%0.2f to %0.2f ns", shortest, longest));


    // RESTART
    // en falls with the reference stopped, as when the bias is down.
    #3 en = 1'b0;
    #1 check_codes("en low returns the banks to the preset at once", 4'd5, 100);
    check("lock and cal_fail stay low", lock === 1'b0 && cal_fail === 1'b0, "");
    #200;
    check_codes("codes hold while the reference is stopped", 4'd5, 100);
    en = 1'b1;
    cycle(1'b1);
    cycle(1'b1);
    check_codes("restart waits for two edges", 4'd5, 100);
    cycle(1'b0);
    check("restart reloads the preset and closes the loop", band === 4'd5, $sformatf("band %0d", band));
    check_level("restart reloads the preset and closes the loop, level", 102.5);

    // PRESET HELD
    // Lock detection does not run in preset, so the timeout must not run either.
    repeat (2500) begin
      cycle(1'b1);
      cycle(1'b0);
    end
    check("preset held for 5000 cycles keeps cal_fail low", cal_fail === 1'b0 && lock === 1'b0
          && controller.state === STATE_PRESET, $sformatf("cal_fail %b, state %0d", cal_fail,
                                                          controller.state));
    cycle(1'b1);
    previous = pin_code();
    cycle(1'b1);
    check("preset loop still closed after 5000 cycles", pin_code() >= previous + 3,
          $sformatf("%0d then %0d", previous, pin_code()));

    // WITHOUT PRESET
    en = 1'b0;
    write_register(REG_CONTROL, 16'h0000);
    check_codes("start point shows without preset", 4'd8, 72);
    en = 1'b1;
    cycle(1'b1);
    cycle(1'b1);
    cycle(1'b1);
    repeat (64) cycle(1'b1);
    check_codes("loop stays open for 64 settle cycles", 4'd8, 72);
    // With fb stopped every search step counts no edges, so every band bit is cleared.
    repeat (272) cycle(1'b1);
    check_codes("band search with fb stopped ends at band 0", 4'd0, 72);
    check("acquisition follows the search", controller.state === STATE_ACQUIRE,
          $sformatf("state %0d", controller.state));
    cycle(1'b1);
    cycle(1'b1);
    cycle(1'b1);
    // beta reaches the code at the second edge after the gains (128 + 60), because the levels
    // are formed an edge ahead, and the integrator, which steps on the decision of the cycle
    // before, a cycle later (132 + 60).
    check_codes("pull-in beta reaches the code first", 4'd0, 188);
    check("integrator takes the pull-in step", controller.integral === 26'd136 << 18,
          $sformatf("%0d", controller.integral >> 18));
    cycle(1'b1);
    check_codes("pull-in step of the integrator reaches the code a cycle later", 4'd0, 192);
    previous = pin_code();
    repeat (3) cycle(1'b0);
    check("pull-in gear steps down when late", pin_code() < previous,
          $sformatf("%0d then %0d", previous, pin_code()));

    // OVERRIDES AND STATUS
    read_register(REG_TRIM, value);
    check("trim scale resets to 280", value === 16'd280, $sformatf("%0d", value));
    write_register(REG_OVERRIDE, 16'h9c33);
    check_codes("band override reaches the pins at once", 4'd3, pin_code());
    cycle(1'b1);
    check_codes("code override reaches the banks at the next edge", 4'd3, 156);
    read_register(REG_OVERRIDE, value);
    check("override reads back", value === 16'h9c33, $sformatf("%h", value));
    read_register(REG_STATUS, value);
    check("status shows the overridden band and acquisition", value[7:4] === 4'd3
          && value[11:8] === 4'(STATE_ACQUIRE) && value[1:0] === 2'b00, $sformatf("%h", value));

    // Without the hold, the early decisions would move the integrator and the timeout would
    // raise cal_fail within these 5000 cycles.
    held_cycle = controller.sequencer.cycle;
    held_integral = controller.integral;
    repeat (5000) cycle(1'b1);
    check("code override holds the integrator, the sequence and the timeout",
          controller.integral === held_integral && controller.sequencer.cycle === held_cycle
          && controller.state === STATE_ACQUIRE && cal_fail === 1'b0 && pin_code() == 156,
          $sformatf("integral %0d, cycle %0d then %0d, state %0d, cal_fail %b, code %0d",
                    controller.integral >> FRACTION_BITS, held_cycle, controller.sequencer.cycle,
                    controller.state, cal_fail, pin_code()));
    write_register(REG_OVERRIDE, 16'h0000);
    cycle(1'b1);
    cycle(1'b1);
    check("override release loads its code and acquires again",
          controller.integral === 26'd156 << FRACTION_BITS && pin_code() == 156
          && controller.state === STATE_ACQUIRE && controller.sequencer.cycle == 9'd1,
          $sformatf("integral %0d, code %0d, state %0d, cycle %0d",
                    controller.integral >> FRACTION_BITS, pin_code(), controller.state,
                    controller.sequencer.cycle));
    cycle(1'b1);
    check("codes return to the loop", band === 4'd0 && pin_code() != 156,
          $sformatf("band %0d code %0d", band, pin_code()));
    write_register(REG_GEAR, 16'h0001);
    read_register(REG_GEAR, value);
    check("gear override reads back", value === 16'h0001, $sformatf("%h", value));
    read_register(REG_TRIM_COUNT, value);
    check("trim count reads zero before a trim", value === 16'h0000, $sformatf("%h", value));

    // TRIM END
    trim_case(51, 0.2);
    trim_case(51, 0.8);
    trim_case(99, 0.2);
    trim_case(99, 0.8);

    finish_bench();
  end

  initial begin
    #500000;
    check("bench finished in time", 1'b0, "watchdog");
    finish_bench();
  end

endmodule
