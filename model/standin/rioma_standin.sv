// Behavioural closed loop around rioma_ctrl that checks the loop's signs and timing.
`timescale 1ps/1fs

module rioma_standin;
  import rioma_pkg::*;

  // OSCILLATOR AND REFERENCE
  localparam real REFERENCE_PERIOD = 10000.0;     // ps
  localparam real DIVIDE = 32.0;
  localparam real OUTPUT_FREQUENCY = DIVIDE * 1.0e12 / REFERENCE_PERIOD;
  localparam real BAND_STEP = 40.0e6;             // Hz a band
  localparam real LSB_STEP = 0.4e6;               // Hz a fine LSB
  localparam int TARGET_BAND = 7;
  localparam real TARGET_LEVEL = 128.3;           // fine level that gives 32 times the reference
  localparam real TOP_FREQUENCY = OUTPUT_FREQUENCY + TARGET_BAND * BAND_STEP
                                  + TARGET_LEVEL * LSB_STEP;
  localparam real LSB_TIME = LSB_STEP * REFERENCE_PERIOD / OUTPUT_FREQUENCY;  // ps a cycle
  localparam real CODE_DELAY = 150.0;             // ps from a ref edge to the banks
  localparam real DETECTOR_DELAY = 200.0;         // ps from a ref edge to early
  localparam int WINDOW = 16;
  localparam int MAX_CYCLES = 8192;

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

  // REFERENCE AND DETECTOR
  always #(REFERENCE_PERIOD / 2.0) clk = ~clk;

  // ck_sd runs free at about DCO/8, not locked to the reference
  always #(REFERENCE_PERIOD / 8.2) ck_sd = ~ck_sd;

  always @(posedge clk) early <= #(DETECTOR_DELAY) fb;

  // OSCILLATOR
  // The phase counts oscillator cycles since the last rising edge of fb, which falls at 16
  // and rises again at 32. The banks are read CODE_DELAY after every ref edge, and a new
  // phase asked for by a run is taken at that moment.
  real phase = 0.0;
  real frequency = OUTPUT_FREQUENCY;
  realtime phase_time = 0.0;
  realtime next_update = REFERENCE_PERIOD / 2.0 + CODE_DELAY;
  bit phase_requested = 1'b0;
  real requested_phase;
  int bank_errors = 0;

  function automatic int bank_code();
    int units = 0;
    for (int unit = 0; unit < 15; unit++) units += fine_t[unit];
    for (int unit = 0; unit < 15; unit++)
      if (fine_t[unit] !== (unit < units)) return -1;
    return 16 * units + fine_b;
  endfunction

  function automatic real oscillator_frequency();
    int code = bank_code();
    if (code < 0 || $isunknown(band)) begin
      bank_errors++;
      return frequency;
    end
    return TOP_FREQUENCY - band * BAND_STEP - code * LSB_STEP;
  endfunction

  function automatic real phase_now();
    return phase + frequency * ($realtime - phase_time) * 1.0e-12;
  endfunction

  initial begin
    realtime toggle_time;
    real boundary;
    forever begin
      boundary = (phase < 16.0) ? 16.0 : 32.0;
      toggle_time = phase_time + (boundary - phase) / frequency * 1.0e12;
      if (toggle_time < next_update) begin
        #(toggle_time - $realtime);
        phase_time = toggle_time;
        phase = (boundary == 32.0) ? 0.0 : 16.0;
        fb = (boundary == 32.0);
      end else begin
        #(next_update - $realtime);
        phase = phase_now();
        phase_time = next_update;
        if (phase_requested) begin
          phase = requested_phase;
          phase_requested = 1'b0;
        end
        fb = (phase < 16.0);
        frequency = oscillator_frequency();
        next_update += REFERENCE_PERIOD;
      end
    end
  end

  // Phase error at a ref edge in ps, positive when fb rose before ref.
  function automatic real phase_error();
    real cycles = phase_now();
    if (cycles >= 16.0) cycles -= 32.0;
    return cycles / frequency * 1.0e12;
  endfunction

  function automatic real wrap(input real cycles);
    real wrapped = cycles - 32.0 * $floor(cycles / 32.0);
    return (wrapped >= 32.0) ? 0.0 : wrapped;
  endfunction

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  function automatic logic [GAIN_BITS-1:0] gain(input real lsb);
    return GAIN_BITS'(longint'($floor(lsb * (2.0 ** FRACTION_BITS) + 0.5)));
  endfunction

  // RUN
  real errors [MAX_CYCLES];
  bit decisions [MAX_CYCLES];
  int codes [MAX_CYCLES];
  int detector_errors;
  int failed_runs = 0;

  task automatic run_loop(input string name, input real beta_lsb, input real alpha_lsb,
                          input real preset_level, input real start_error, input int cycles,
                          input bit print_cycles, output int settle_cycle,
                          output real window_peak, output int window_highs);
    logic [GAIN_BITS-1:0] beta_word = gain(beta_lsb);
    logic [GAIN_BITS-1:0] alpha_word = gain(alpha_lsb);
    int preset_integer = int'($floor(preset_level));
    int preset_fraction = int'($floor((preset_level - preset_integer) * 65536.0 + 0.5));
    real preset_frequency;
    realtime closing_edge;

    en = 1'b0;
    write_register(REG_CONTROL, 16'h0001);
    write_register(REG_BAND, 16'(TARGET_BAND));
    write_register(REG_INTEGRAL, 16'(preset_integer));
    write_register(REG_FRACTION, 16'(preset_fraction));
    write_register(REG_BETA_LOW, beta_word[15:0]);
    write_register(REG_BETA_HIGH, {8'd0, beta_word[23:16]});
    write_register(REG_ALPHA_LOW, alpha_word[15:0]);
    write_register(REG_ALPHA_HIGH, {8'd0, alpha_word[23:16]});

    // Set the phase at the next bank update so that the error is start_error at the third
    // edge after en, where the loop closes. Cycle 0 of the record is that edge.
    @(posedge clk);
    preset_frequency = TOP_FREQUENCY - TARGET_BAND * BAND_STEP - preset_integer * LSB_STEP;
    closing_edge = $realtime + 3.0 * REFERENCE_PERIOD;
    requested_phase = wrap(start_error * 1.0e-12 * preset_frequency
                           - preset_frequency * (closing_edge - ($realtime + CODE_DELAY)) * 1.0e-12);
    phase_requested = 1'b1;
    @(negedge clk);
    en = 1'b1;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    if ($realtime != closing_edge) $fatal(1, "%s: closing edge at %0t, planned %0t", name,
                                          $realtime, closing_edge);

    detector_errors = 0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle > 0) @(posedge clk);
      errors[cycle] = phase_error();
      #(DETECTOR_DELAY + 1.0);
      decisions[cycle] = early;
      codes[cycle] = bank_code();
      // fb edges are placed to the 1 fs time precision, so a tie within it has no sign.
      if (early !== (errors[cycle] > 0.0) && $abs(errors[cycle]) > 0.001) detector_errors++;
      if (print_cycles)
        $display("%s %4d  error %8.2f ps  early %0d  code %3d  integral %9.4f", name, cycle,
                 errors[cycle], early, codes[cycle],
                 real'(controller.integral) / (2.0 ** FRACTION_BITS));
    end

    settle_cycle = 0;
    window_peak = 0.0;
    window_highs = 0;
    for (int cycle = 0; cycle < cycles; cycle++)
      if (errors[cycle] > 4.0 * beta_lsb * LSB_TIME + 10.0
          || errors[cycle] < -(4.0 * beta_lsb * LSB_TIME + 10.0))
        settle_cycle = cycle + 1;
    for (int cycle = cycles - WINDOW; cycle < cycles; cycle++) begin
      if ($abs(errors[cycle]) > window_peak) window_peak = $abs(errors[cycle]);
      window_highs += decisions[cycle];
    end
    if (detector_errors > 0) $fatal(1, "%s: detector disagreed with the phase %0d times", name,
                                    detector_errors);
  endtask

  // CASES
  int settle_cycle;
  real window_peak;
  int window_highs;
  real limit;
  real lowest;
  real highest;
  real mean_code;
  int code_lowest;
  int code_highest;

  initial begin
    reg_reset_n = 1'b0;
    #1000 reg_reset_n = 1'b1;
    $display("oscillator  %0.4f GHz at band %0d level %0.2f, LSB time %0.3f ps",
             OUTPUT_FREQUENCY / 1e9, TARGET_BAND, TARGET_LEVEL, LSB_TIME);

    // ACQUISITION FROM A PHASE ERROR
    $display("cycle: phase error and early at the ref edge, code and integral after it");
    for (int run = 0; run < 2; run++) begin
      string name;
      real start;
      name = (run == 0) ? "lead" : "lag";
      start = (run == 0) ? 60.0 : -60.0;
      limit = 4.0 * 4.0 * LSB_TIME + 10.0;
      run_loop(name, 4.0, 0.25, 128.0, start, 40, 1'b1, settle_cycle, window_peak, window_highs);
      $display("%s: beta 4 LSB, alpha 0.25 LSB, preset 128.0, start %+0.1f ps, window +-%0.1f ps",
               name, start, limit);
      $display("%s: inside the window for good from cycle %0d, last %0d cycles peak %0.2f ps, early high in %0d",
               name, settle_cycle, WINDOW, window_peak, window_highs);
      if (window_peak <= limit && window_highs > 0 && window_highs < WINDOW)
        $display("%s: locked", name);
      else begin
        $display("%s: not locked", name);
        failed_runs++;
      end
    end

    // TRACKING GEAR
    begin
      real beta_lsb;
      int cycles;
      beta_lsb = 0.05 / LSB_TIME;
      cycles = 4000;
      run_loop("track", beta_lsb, beta_lsb / 256.0, TARGET_LEVEL, 3.0, cycles, 1'b0,
               settle_cycle, window_peak, window_highs);
      lowest = 1.0e9;
      highest = -1.0e9;
      mean_code = 0.0;
      code_lowest = 255;
      code_highest = 0;
      window_highs = 0;
      for (int cycle = cycles / 2; cycle < cycles; cycle++) begin
        if (errors[cycle] < lowest) lowest = errors[cycle];
        if (errors[cycle] > highest) highest = errors[cycle];
        mean_code += codes[cycle];
        if (codes[cycle] < code_lowest) code_lowest = codes[cycle];
        if (codes[cycle] > code_highest) code_highest = codes[cycle];
        window_highs += decisions[cycle];
      end
      mean_code /= cycles / 2;
      $display("track: beta %0.4f LSB (%0.3f ps), alpha beta/256, preset %0.4f, %0d cycles",
               beta_lsb, beta_lsb * LSB_TIME, TARGET_LEVEL, cycles);
      $display("track: last %0d cycles, phase error %0.3f to %0.3f ps, %0.3f ps peak to peak",
               cycles / 2, lowest, highest, highest - lowest);
      $display("track: codes %0d to %0d, mean %0.4f, early high in %0d of %0d",
               code_lowest, code_highest, mean_code, window_highs, cycles / 2);
    end

    if (bank_errors > 0) $fatal(1, "banks were not a valid thermometer %0d times", bank_errors);
    if (failed_runs > 0) $fatal(1, "%0d runs did not lock", failed_runs);
    $finish;
  end

endmodule
