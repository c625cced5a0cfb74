// Real-number closed loop of rioma_ctrl and its plant, one scenario a run.
`timescale 1fs/1fs

module rioma_model;
  import rioma_pkg::*;

  localparam real PICO = 1.0e-12;
  localparam real FEMTO = 1.0e-15;
  localparam real PI = 3.14159265358979323846;
  localparam real LOCK_ERROR = 20.0e-12;     // largest phase error while lock is asserted
  localparam int MAX_SAMPLES = 1 << 20;
  localparam int MAX_TONES = 32;

  // LOOP
  logic en;
  logic setup_clock = 1'b0;
  logic setup_done = 1'b0;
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
  logic ref_clk;
  logic fb;
  logic ck_sd;
  logic early;

  rioma_ctrl controller (
    .clk(setup_done ? ref_clk : setup_clock),
    .ck_sd(ck_sd),
    .fb(fb),
    .early(early),
    .en(en),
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

  rioma_plant plant (
    .bias_en(en),
    .band(band),
    .fine_t(fine_t),
    .fine_b(fine_b),
    .ref_clk(ref_clk),
    .fb(fb),
    .ck_sd(ck_sd),
    .early(early)
  );

  // SCENARIO SETTINGS
  string mode;
  string table_path;
  string dump_path;
  string tone_list;
  int preset_band = -1;
  real preset_level = 128.0;
  real beta_lsb = 0.04;
  real alpha_lsb = 0.04 / 256.0;
  real start_error_ps = 0.0;
  real step_ps = 0.0;
  int cycles = 10;
  int settle_cycles = 2000;
  int tone_settle_cycles = 300;
  int tone_cycles = 4000;
  int lock_limit_cycles = 8192;
  real tone_amplitude_ps = 0.25;
  real trim_offset_lsb = 0.0;
  bit ideal_dac = 1'b0;

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic int plusarg_int(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  task automatic read_settings();
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "rioma_model: no +mode");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "rioma_model: no +table");
    if (!$value$plusargs("dump=%s", dump_path)) dump_path = "";
    if (!$value$plusargs("tones_hz=%s", tone_list)) tone_list = "";
    preset_band = plusarg_int("band", -1);
    preset_level = plusarg_real("level", preset_level);
    beta_lsb = plusarg_real("beta", beta_lsb);
    alpha_lsb = plusarg_real("alpha", beta_lsb / 256.0);
    start_error_ps = plusarg_real("phase_ps", 0.0);
    step_ps = plusarg_real("step_ps", 0.0);
    cycles = plusarg_int("cycles", cycles);
    settle_cycles = plusarg_int("settle_cycles", settle_cycles);
    tone_settle_cycles = plusarg_int("tone_settle_cycles", tone_settle_cycles);
    tone_cycles = plusarg_int("tone_cycles", tone_cycles);
    lock_limit_cycles = plusarg_int("lock_limit_cycles", lock_limit_cycles);
    tone_amplitude_ps = plusarg_real("tone_ps", tone_amplitude_ps);
    trim_offset_lsb = plusarg_real("trim_offset_lsb", 0.0);
    if (trim_offset_lsb < 0.0 || trim_offset_lsb > 16.0) $fatal(1, "rioma_model: trim offset out of range");

    plant.f_ref_hz = plusarg_real("f_ref_hz", 100.0e6);
    plant.receiver_delay_s = plusarg_real("receiver_delay_ps", 0.0) * PICO;
    plant.receiver_jitter_s = plusarg_real("receiver_jitter_ps", 0.0) * PICO;
    plant.detector_offset_s = plusarg_real("detector_offset_ps", 0.0) * PICO;
    plant.detector_noise_s = plusarg_real("detector_noise_ps", 0.0) * PICO;
    plant.detector_aperture_s = plusarg_real("detector_aperture_ps", 0.0) * PICO;
    plant.detector_hysteresis_s = plusarg_real("detector_hysteresis_ps", 0.0) * PICO;
    plant.divider_delay_s = plusarg_real("divider_delay_ps", 0.0) * PICO;
    plant.clock_delay_s = plusarg_real("clock_delay_ps", 150.0) * PICO;
    plant.divider_jitter_s = plusarg_real("divider_jitter_ps", 0.0) * PICO;
    plant.dco_cycle_jitter_s = plusarg_real("dco_jitter_ps", 0.0) * PICO;
    plant.dco_flicker_corner_hz = plusarg_real("dco_flicker_corner_hz", 0.0);
    plant.dco_step_ratio = plusarg_real("dco_ratio", 0.0);
    plant.tank_settle_s = plusarg_real("tank_settle_ps", 0.0) * PICO;
    plant.seed = plusarg_int("seed", 1);
    ideal_dac = $test$plusargs("ideal_dac");

    if (cycles < 1 || cycles > MAX_SAMPLES || tone_cycles < 16 || tone_cycles > MAX_SAMPLES)
      $fatal(1, "rioma_model: cycle counts out of range");
    if (preset_band > 15 || preset_level < 0.0 || preset_level >= 256.0)
      $fatal(1, "rioma_model: preset band %0d level %g out of range", preset_band, preset_level);
  endtask

  // REGISTER PORT
  // The registers are written on a clock of the model's own before en, because ref runs only
  // while the bias is up.
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    #1000 setup_clock = 1'b1;
    #1000 setup_clock = 1'b0;
    reg_we = 1'b0;
  endtask

  function automatic logic [GAIN_BITS-1:0] gain_word(input real lsb);
    real scaled;
    scaled = lsb * (2.0 ** FRACTION_BITS);
    if (scaled < 0.0 || scaled >= 2.0 ** GAIN_BITS)
      $fatal(1, "rioma_model: gain %g LSB does not fit the register", lsb);
    return GAIN_BITS'(longint'($floor(scaled + 0.5)));
  endfunction

  task automatic write_preset();
    logic [GAIN_BITS-1:0] beta_word;
    logic [GAIN_BITS-1:0] alpha_word;
    longint level_word;
    beta_word = gain_word(beta_lsb);
    alpha_word = gain_word(alpha_lsb);
    level_word = longint'($floor(preset_level * 65536.0 + 0.5));
    write_register(REG_CONTROL, 16'h0001);
    write_register(REG_BAND, 16'(preset_band));
    write_register(REG_INTEGRAL, 16'(level_word >> 16));
    write_register(REG_FRACTION, 16'(level_word & 16'hffff));
    write_register(REG_BETA_LOW, beta_word[15:0]);
    write_register(REG_BETA_HIGH, {8'd0, beta_word[23:16]});
    write_register(REG_ALPHA_LOW, alpha_word[15:0]);
    write_register(REG_ALPHA_HIGH, {8'd0, alpha_word[23:16]});
  endtask

  // IDEAL FINE DAC
  // The plant takes the exact level that the loop asks for, the integrator plus or minus beta
  // before either sigma-delta stage rounds it, at the ck_sd edge where the banks would take the
  // rounded one. The levels are read from inside rioma_ctrl and follow its pipeline: both are
  // formed from the integrator before ref's rising edge, the decision picks one into the entry
  // that latest points away from on the falling edge, and the ck_sd stage's selected entry
  // drives the banks two rising edges later.
  real exact_up;
  real exact_down;
  real exact_entries [2];
  bit exact_ready = 1'b0;

  always @(posedge ref_clk) begin
    exact_up = (real'(controller.integral) + real'(controller.beta)) / (2.0 ** FRACTION_BITS);
    exact_down = (real'(controller.integral) - real'(controller.beta)) / (2.0 ** FRACTION_BITS);
  end

  always @(negedge ref_clk)
    exact_entries[controller.sigma_delta.latest ? 0 : 1] = early ? exact_up : exact_down;

  // The ck_sd stage takes the selected entry into a register of its own and drives the banks
  // from it an edge later, so the exact level follows one ck_sd edge behind the selection too.
  real exact_picked;

  initial forever begin
    wait (exact_ready);
    @(posedge ck_sd);
    if (exact_ready) begin
      plant.ideal_level = exact_picked;
      exact_picked = exact_entries[controller.dither.selected];
    end
  end

  // The ideal DAC starts once two entries have been written from the running loop.
  task automatic start_ideal_dac();
    repeat (2) @(negedge ref_clk);
    #1;
    exact_ready = 1'b1;
    repeat (2) @(posedge ck_sd);
    #1;
    plant.ideal_dac = 1'b1;
  endtask

  // CYCLE RECORD
  // Each ref edge is read once the detector has decided. The code is the one that the logic
  // put on the banks at that edge.
  real errors [MAX_SAMPLES];
  real outputs [MAX_SAMPLES];
  real ideal_times [MAX_SAMPLES];
  bit decisions [MAX_SAMPLES];
  int codes [MAX_SAMPLES];

  task automatic next_decision();
    @(posedge ref_clk);
    #((plant.detector_delay_s + 10.0 * PICO) / FEMTO);
  endtask

  // A record is only taken in lock: a preset start has no lock flag, so it must stay in
  // its own state instead.
  int unlocked_cycles = 0;

  task automatic record(input int index);
    if (preset_band >= 0 ? controller.state != STATE_PRESET : lock !== 1'b1) unlocked_cycles++;
    errors[index] = plant.phase_error_s;
    outputs[index] = plant.paired_dco_edge_s - plant.ref_ideal_s;
    ideal_times[index] = plant.ref_ideal_s;
    decisions[index] = early;
    codes[index] = plant.fine_code;
  endtask

  // ASSERTIONS
  int lock_violations = 0;
  int code_violations = 0;
  int gear_violations = 0;
  bit gear_armed = 1'b0;
  logic [GAIN_BITS-1:0] last_beta = '0;
  state_t last_state = STATE_IDLE;
  real worst_locked_error = 0.0;

  // A thermometer word plus one is a power of two.
  function bit valid_thermometer(input logic [14:0] units);
    logic [15:0] next;
    next = {1'b0, units} + 16'd1;
    return (next & (next - 16'd1)) == 16'd0;
  endfunction

  always @(posedge ref_clk) begin
    #((plant.detector_delay_s + 5.0 * PICO) / FEMTO);
    if (controller.running) begin
      if ((^{band, fine_t, fine_b}) === 1'bx || !valid_thermometer(fine_t)) begin
        if (code_violations < 5) $display("ASSERT codes out of range at %0t: band %b fine_t %b fine_b %b",
                                          $realtime, band, fine_t, fine_b);
        code_violations++;
      end
      if (lock === 1'b1 && (plant.phase_error_s > LOCK_ERROR || plant.phase_error_s < -LOCK_ERROR)) begin
        if (lock_violations < 5) $display("ASSERT lock with a phase error of %.3f ps at %0t",
                                          plant.phase_error_s / PICO, $realtime);
        lock_violations++;
      end
      if (lock === 1'b1 && (plant.phase_error_s > worst_locked_error
                            || -plant.phase_error_s > worst_locked_error))
        worst_locked_error = (plant.phase_error_s > 0.0) ? plant.phase_error_s : -plant.phase_error_s;
      // The logic raises beta on purpose only when it leaves tracking: into the return gear
      // after a long run, into acquisition when lock has not come back, or for a band walk.
      if (gear_armed && controller.beta > last_beta && last_state != STATE_TRACK) begin
        if (gear_violations < 5) $display("ASSERT beta rose from %0d to %0d at %0t", last_beta,
                                          controller.beta, $realtime);
        gear_violations++;
      end
      if (controller.state == STATE_SETTLE || controller.state == STATE_SEARCH
          || controller.state == STATE_ACQUIRE || controller.state == STATE_FAIL)
        gear_armed = 1'b0;
      else if (controller.beta != '0 && controller.beta < ACQUIRE_BETA)
        gear_armed = 1'b1;
      last_beta = controller.beta;
      last_state = controller.state;
    end
  end

  // A restart clears the gear order: en low, or a return to the search or acquisition.
  always @(negedge en) gear_armed = 1'b0;

  // A step run prints nothing but its cycles, because the loop bench reads its output whole.
  task automatic report_assertions();
    if (mode != "step") begin
      $display("unlocked_cycles = %0d", unlocked_cycles);
      $display("lock_violations = %0d", lock_violations);
      $display("code_violations = %0d", code_violations);
      $display("gear_violations = %0d", gear_violations);
    end
    // A phase error past the limit in lock is counted and printed for the bench's row rather
    // than ending the run, because a detector's static offset alone can place it there while
    // every other figure of the run still holds.
    if (code_violations + gear_violations > 0)
      $fatal(1, "rioma_model: %0d assertions failed", code_violations + gear_violations);
    if (unlocked_cycles > 0) $fatal(1, "rioma_model: %0d recorded cycles out of lock", unlocked_cycles);
  endtask

  // START
  // A preset start places fb so that the error at the first decision, the second ref edge
  // after en, is the one asked for. The codes do not move before the third edge.
  task automatic preset_start();
    if (preset_band < 0) $fatal(1, "rioma_model: a preset start needs +band");
    write_preset();
    setup_done = 1'b1;
    #1000 en = 1'b1;
    @(posedge ref_clk);
    @(negedge ref_clk);
    plant.place_feedback(plant.next_ref_s + start_error_ps * PICO);
    next_decision();
  endtask

  // The integrator is moved once, a cycle after the loop filter takes the held code at the
  // start of the re-acquisition, to check lock from a trim that restores the code off target.
  logic [LEVEL_BITS-1:0] moved_integral;

  task automatic offset_after_trim(inout bit done);
    if (done || trim_offset_lsb == 0.0 || controller.state != STATE_REACQUIRE || controller.load) return;
    moved_integral = controller.integral + LEVEL_BITS'(longint'(trim_offset_lsb * (2.0 ** FRACTION_BITS)));
    force controller.loop_filter.integral = moved_integral;
    #1 release controller.loop_filter.integral;
    done = 1'b1;
  endtask

  task automatic cold_start(output real lock_time_s);
    real enable_time;
    bit trace;
    bit offset_done;
    offset_done = 1'b0;
    trace = $test$plusargs("trace");
    setup_done = 1'b1;
    #1000 en = 1'b1;
    enable_time = $realtime * FEMTO;
    lock_time_s = -1.0;
    for (int cycle = 0; cycle < lock_limit_cycles && lock_time_s < 0.0; cycle++) begin
      next_decision();
      if (trace)
        $display("trace %0d state %0d band %0d code %0d error_ps %.2f early %0d beta %.4f", cycle,
                 controller.state, band, plant.fine_code, plant.phase_error_s / PICO, early,
                 real'(controller.beta) / (2.0 ** FRACTION_BITS));
      offset_after_trim(offset_done);
      if (lock === 1'b1) lock_time_s = $realtime * FEMTO - enable_time;
    end
    if (trim_offset_lsb != 0.0 && !offset_done) $fatal(1, "rioma_model: the trim offset was never applied");
  endtask

  task automatic start(output real lock_time_s);
    lock_time_s = -1.0;
    if (preset_band >= 0) preset_start();
    else begin
      cold_start(lock_time_s);
      if (lock_time_s < 0.0) $fatal(1, "rioma_model: no lock within %0d cycles", lock_limit_cycles);
    end
  endtask

  // STEP RESPONSE
  task automatic run_step();
    preset_start();
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle > 0) next_decision();
      $display("cycle %0d error_ps %.4f early %0d code %0d", cycle, plant.phase_error_s / PICO,
               early, plant.fine_code);
      if (cycle == 0) plant.step_reference(step_ps * PICO);
    end
  endtask

  task automatic report_gears();
    $display("beta_lsb = %.6f", real'(controller.beta) / (2.0 ** FRACTION_BITS));
    $display("alpha_lsb = %.8f", real'(controller.alpha) / (2.0 ** FRACTION_BITS));
    $display("band = %0d", band);
    $display("level = %.4f", real'(controller.integral) / (2.0 ** FRACTION_BITS));
  endtask

  // Every random source is switched off once the loop is locked, because a cold start may
  // need noise to lock with a detector whose latch holds its decision.
  task automatic silence();
    plant.receiver_jitter_s = 0.0;
    plant.detector_noise_s = 0.0;
    plant.detector_aperture_s = 0.0;
    plant.divider_jitter_s = 0.0;
    plant.dco_cycle_jitter_s = 0.0;
    plant.dco_flicker_corner_hz = 0.0;
  endtask

  // TRACKING STATISTICS
  task automatic run_track();
    real lock_time_s;
    real mean;
    real spread;
    real lowest;
    real highest;
    real level_mean;
    int file;

    start(lock_time_s);
    if ($test$plusargs("quiet")) silence();
    if (ideal_dac) start_ideal_dac();
    repeat (settle_cycles) next_decision();
    level_mean = 0.0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      next_decision();
      record(cycle);
      level_mean += real'(controller.integral) / (2.0 ** FRACTION_BITS) / cycles;
    end

    mean = 0.0;
    lowest = errors[0];
    highest = errors[0];
    for (int cycle = 0; cycle < cycles; cycle++) begin
      mean += errors[cycle] / cycles;
      if (errors[cycle] < lowest) lowest = errors[cycle];
      if (errors[cycle] > highest) highest = errors[cycle];
    end
    spread = 0.0;
    for (int cycle = 0; cycle < cycles; cycle++) spread += (errors[cycle] - mean) ** 2 / cycles;

    if (dump_path != "") begin
      file = $fopen(dump_path, "w");
      if (file == 0) $fatal(1, "rioma_model: cannot write %s", dump_path);
      $fwrite(file, "ref_ideal_s,output_s,error_s,early,code\n");
      for (int cycle = 0; cycle < cycles; cycle++)
        $fwrite(file, "%.12e,%.6e,%.6e,%0d,%0d\n", ideal_times[cycle], outputs[cycle], errors[cycle],
                decisions[cycle], codes[cycle]);
      $fclose(file);
    end

    $display("track_cycles = %0d", cycles);
    $display("error_mean_ps = %.4f", mean / PICO);
    $display("error_rms_ps = %.4f", $sqrt(spread) / PICO);
    $display("error_pp_ps = %.4f", (highest - lowest) / PICO);
    $display("dco_frequency_hz = %.1f", plant.dco_frequency_hz);
    $display("level_mean = %.6f", level_mean);
    report_gears();
  endtask

  // JITTER TRANSFER
  // Each tone is read by a lock-in over a whole number of its periods, from the output phase
  // with its mean removed, against the reference modulation at the same board edges.
  real tones [MAX_TONES];
  int tone_count;

  task automatic parse_tones();
    string rest;
    int comma;
    tone_count = 0;
    rest = tone_list;
    while (rest.len() > 0) begin
      comma = 0;
      while (comma < rest.len() && rest[comma] != ",") comma++;
      if (tone_count == MAX_TONES) $fatal(1, "rioma_model: more than %0d tones", MAX_TONES);
      if ($sscanf(rest.substr(0, comma - 1), "%f", tones[tone_count]) != 1
          || !(tones[tone_count] > 0.0))
        $fatal(1, "rioma_model: bad tone list %s", tone_list);
      tone_count++;
      if (comma + 1 < rest.len()) rest = rest.substr(comma + 1, rest.len() - 1);
      else rest = "";
    end
    if (tone_count == 0) $fatal(1, "rioma_model: no +tones_hz");
  endtask

  task automatic run_transfer();
    real lock_time_s;
    real frequency;
    real mean;
    real angle;
    real output_cosine;
    real output_sine;
    real input_cosine;
    real input_sine;
    real modulation;
    real gain;
    real phase_degrees;
    int periods;
    int samples;
    int file;
    real level_sum;
    int level_count;

    level_sum = 0.0;
    level_count = 0;
    parse_tones();
    if (dump_path != "") begin
      file = $fopen(dump_path, "w");
      if (file == 0) $fatal(1, "rioma_model: cannot write %s", dump_path);
      $fwrite(file, "tone_hz,ref_ideal_s,output_s,error_s\n");
    end
    start(lock_time_s);
    if (ideal_dac) start_ideal_dac();
    repeat (settle_cycles) next_decision();
    for (int tone = 0; tone < tone_count; tone++) begin
      frequency = tones[tone];
      periods = int'($ceil(tone_cycles * frequency / plant.f_ref_hz));
      samples = int'($floor(periods * plant.f_ref_hz / frequency + 0.5));
      if (samples > MAX_SAMPLES) $fatal(1, "rioma_model: tone %g Hz needs too many cycles", frequency);
      plant.ref_pm_frequency_hz = frequency;
      plant.ref_pm_amplitude_s = tone_amplitude_ps * PICO;
      repeat (tone_settle_cycles) next_decision();
      for (int cycle = 0; cycle < samples; cycle++) begin
        next_decision();
        record(cycle);
        level_sum += real'(controller.integral) / (2.0 ** FRACTION_BITS);
        level_count++;
      end
      if (dump_path != "")
        for (int cycle = 0; cycle < samples; cycle++)
          $fwrite(file, "%.1f,%.12e,%.6e,%.6e\n", frequency, ideal_times[cycle], outputs[cycle],
                  errors[cycle]);

      mean = 0.0;
      for (int cycle = 0; cycle < samples; cycle++) mean += outputs[cycle] / samples;
      output_cosine = 0.0;
      output_sine = 0.0;
      input_cosine = 0.0;
      input_sine = 0.0;
      for (int cycle = 0; cycle < samples; cycle++) begin
        angle = 2.0 * PI * frequency * ideal_times[cycle];
        modulation = plant.ref_pm_amplitude_s * $sin(angle);
        output_cosine += (outputs[cycle] - mean) * $cos(angle);
        output_sine += (outputs[cycle] - mean) * $sin(angle);
        input_cosine += modulation * $cos(angle);
        input_sine += modulation * $sin(angle);
      end
      if (tone_amplitude_ps == 0.0) continue;
      gain = $sqrt((output_cosine ** 2 + output_sine ** 2) / (input_cosine ** 2 + input_sine ** 2));
      phase_degrees = ($atan2(output_cosine, output_sine) - $atan2(input_cosine, input_sine)) * 180.0 / PI;
      $display("tone %.1f gain %.5f phase_deg %.2f cycles %0d", frequency, gain, phase_degrees, samples);
    end
    plant.ref_pm_amplitude_s = 0.0;
    if (dump_path != "") $fclose(file);
    $display("level_mean = %.6f", level_sum / level_count);
    report_gears();
  endtask

  // LOCK FROM EN
  task automatic run_lock();
    real lock_time_s;
    if (preset_band >= 0) $fatal(1, "rioma_model: lock mode is a cold start, without +band");
    cold_start(lock_time_s);
    if (lock_time_s < 0.0) begin
      $display("lock_us = none within %0d cycles", lock_limit_cycles);
      report_assertions();
      $fatal(1, "rioma_model: no lock");
    end
    $display("lock_us = %.4f", lock_time_s * 1.0e6);
    $display("lock_band = %0d", band);
    repeat (cycles) next_decision();
    $display("locked_error_max_ps = %.3f", worst_locked_error / PICO);
  endtask

  // MAIN
  // The register reset is driven high and then low at time 0, because an initial value in a
  // declaration makes no edge and the registers would never see their reset. Verilator starts
  // every signal at 0, so the edge from X to low that Icarus sees would not happen there.
  initial begin
    en = 1'b0;
    reg_reset_n = 1'b1;
    #0 reg_reset_n = 1'b0;
    read_settings();
    plant.load_table(table_path, 0);
    #1000 reg_reset_n = 1'b1;
    if (mode == "step") run_step();
    else if (mode == "track") run_track();
    else if (mode == "transfer") run_transfer();
    else if (mode == "lock") run_lock();
    else $fatal(1, "rioma_model: unknown mode %s", mode);
    report_assertions();
    $display("DONE");
    $finish(0);
  end

endmodule
