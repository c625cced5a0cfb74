// Closed-loop testbench of rioma_ctrl around the plant, one named check a case.
`timescale 1fs/1fs

module loop_tb;
  import rioma_pkg::*;

  `include "check.svh"

  localparam real FEMTO = 1.0e15;
  localparam real LOCK_LIMIT_S = 20.0e-6;
  localparam real PHASE_LIMIT_S = 20.0e-12;
  localparam real NOISE_S = 0.4e-12;
  localparam real DRIFT_S = 2.0e-3;
  localparam int DRIFT_GEAR = 64;            // tracking gear of the drift case, times TRIM
  localparam real ZONE_PHASE_S = 4.6e-9;     // reference phase as the dead-zone case acquires
  localparam int RECOVERY_CYCLES = 6000;     // watched after a disturbance
  localparam int SETTLED_CYCLES = 512;       // end of the watch where lock and phase are judged
  localparam int OVERRIDE_CYCLES = 1000;     // code override held, 10 us
  localparam int STATE_OVERRIDE_CODE = 127;  // 40 LSB below the code tt locks at
  localparam int TIMEOUT_PROBE = 8;          // cycles after a release where the timeout is read
  localparam int SWEEP_PHASES = 12;          // release phases of a sweep
  localparam int SWEEP_STEP = 19;            // cycles; 40 LSB off, the phase slips a period in about 220

  logic bias_en = 1'b0;
  logic en;                       // unknown until the first power-down gives a falling edge
  logic reg_reset_n;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic ref_clk;
  logic fb;
  logic ck_sd;
  logic fb_pin;                   // fb at the controller, which only counts its edges
  logic fb_late = 1'b0;           // fb a quarter period later
  bit fb_delayed = 1'b0;
  bit fb_invert = 1'b0;
  logic early;
  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;
  logic lock;
  logic cal_fail;

  string cases;
  string only;
  int seed;
  bit trace;

  rioma_plant plant (
    .bias_en(bias_en), .band(band), .fine_t(fine_t), .fine_b(fine_b),
    .ref_clk(ref_clk), .fb(fb), .ck_sd(ck_sd), .early(early)
  );

  assign fb_pin = (fb_delayed ? fb_late : fb) ^ fb_invert;

  always @(fb) fb_late <= #(2.5e-9 * FEMTO) fb;

  rioma_ctrl controller (
    .clk(ref_clk), .ck_sd(ck_sd), .fb(fb_pin), .early(early), .en(en), .reg_reset_n(reg_reset_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine_t(fine_t), .fine_b(fine_b), .lock(lock), .cal_fail(cal_fail)
  );

  // MONITORS
  // Cycles spent in each state since the last enable, and lock seen together with cal_fail.
  int state_cycles [16];
  int lock_with_fail = 0;
  realtime enable_time;
  real trim_end_error_s;
  bit trim_ended;
  state_t state_before;
  state_t state_traced;

  always @(posedge ref_clk) begin
    if (en) state_cycles[controller.state]++;
    if (trace && controller.state != state_traced)
      $display("TRACE %0.3f us: state %0d, band %0d, code %0d, error %0.1f ps, beta %0d",
               $realtime / 1.0e9, controller.state, band, controller.level[LEVEL_CODE_BITS-1:SHAPED_BITS],
               plant.phase_error_s * 1.0e12, controller.beta);
    state_traced = controller.state;
    if (lock === 1'b1 && cal_fail !== 1'b0) lock_with_fail++;
  end

  // Band searches since the last enable, band walks out of tracking and the time from each
  // walk to the next lock.
  int searches = 0;
  int acquisitions = 0;
  int track_walks = 0;
  real walk_s = -1.0;
  real walk_lock_s = 0.0;
  bit walk_unlocked;
  state_t state_seen;

  always @(posedge ref_clk) begin
    if (controller.state == STATE_SEARCH && state_seen != STATE_SEARCH) searches++;
    if (controller.state == STATE_ACQUIRE && state_seen != STATE_ACQUIRE) acquisitions++;
    if (controller.state == STATE_REACQUIRE && state_seen == STATE_TRACK) begin
      track_walks++;
      walk_s = seconds();
      walk_unlocked = 1'b0;
    end
    if (lock !== 1'b1) walk_unlocked = 1'b1;
    if (lock === 1'b1 && walk_unlocked && walk_s >= 0.0) begin
      if (seconds() - walk_s > walk_lock_s) walk_lock_s = seconds() - walk_s;
      walk_s = -1.0;
    end
    state_seen = controller.state;
  end

  // fb edges of both kinds in each 128-cycle window while count_windows is set
  bit count_windows = 1'b0;
  int fb_edges = 0;
  int window_cycle = 0;
  int bad_windows = 0;
  int worst_count = WINDOW_EDGES;

  always @(fb) if (count_windows) fb_edges++;

  always @(posedge ref_clk)
    if (!count_windows) begin
      fb_edges = 0;
      window_cycle = 0;
    end else if (++window_cycle == WINDOW_CYCLES) begin
      if (absolute(fb_edges - WINDOW_EDGES) > absolute(worst_count - WINDOW_EDGES))
        worst_count = fb_edges;
      if (fb_edges < WINDOW_EDGES - 2 || fb_edges > WINDOW_EDGES + 2) bad_windows++;
      fb_edges = 0;
      window_cycle = 0;
    end

  task automatic start_windows();
    bad_windows = 0;
    worst_count = WINDOW_EDGES;
    count_windows = 1'b1;
  endtask

  // The phase error is read half a period after the edge on which the trim hands back to the
  // loop, so that the plant has taken that edge's decision.
  always @(negedge ref_clk) begin
    if (state_before == STATE_TRIM_END && controller.state == STATE_REACQUIRE) begin
      trim_end_error_s = plant.phase_error_s;
      trim_ended = 1'b1;
    end
    state_before = controller.state;
  end

  // Edges at the controller's fb pin while count_pin is set
  bit count_pin = 1'b0;
  int pin_edges = 0;

  always @(fb_pin) if (count_pin) pin_edges++;

  // HELPERS
  string corners [5] = '{"tt", "slow", "fast", "cold", "hot"};
  state_t override_states [8] = '{STATE_SETTLE, STATE_SEARCH, STATE_ACQUIRE, STATE_TRIM_WAIT,
                                  STATE_TRIM_COUNT, STATE_TRIM_END, STATE_REACQUIRE, STATE_LADDER};
  string override_state_names [8] = '{"SETTLE", "SEARCH", "ACQUIRE", "TRIM_WAIT", "TRIM_COUNT",
                                      "TRIM_END", "REACQUIRE", "LADDER"};
  real frequencies [3] = '{97.5e6, 100.0e6, 102.5e6};
  int oscillator_steps [6] = '{5, -5, 30, -30, 100, -100};  // LSB, positive is a faster DCO

  // A run with +only=NAME takes the cases whose key begins with NAME.
  function automatic bit wanted(input string key);
    return only.len() == 0 || key.substr(0, only.len() - 1) == only;
  endfunction

  function automatic real seconds();
    return $realtime / FEMTO;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic string plus(input bit positive);
    return positive ? "+" : "";
  endfunction

  function automatic string microseconds(input real value_s);
    if (value_s < 0.0) return "never";
    return $sformatf("%0.2f us", value_s * 1.0e6);
  endfunction

  function automatic string table_path(input string corner);
    return {cases, "/dco_table_", corner, ".csv"};
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic power_down();
    en = 1'b0;
    bias_en = 1'b0;
    #(100.0e-9 * FEMTO);
  endtask

  // The override word is written with the reference running and en still low, because the
  // register block is clocked by the reference.
  task automatic start(input string corner, input real f_ref_hz,
                       input logic [15:0] override = 16'd0, input logic [7:0] level = MID_CODE);
    power_down();
    plant.load_table(table_path(corner), 0);
    plant.table_blend = 0.0;
    plant.f_ref_hz = f_ref_hz;
    plant.detector_noise_s = NOISE_S;
    plant.seed = seed;
    bias_en = 1'b1;
    write_register(REG_OVERRIDE, override);
    write_register(REG_INTEGRAL, 16'(level));
    foreach (state_cycles[index]) state_cycles[index] = 0;
    searches = 0;
    acquisitions = 0;
    track_walks = 0;
    walk_s = -1.0;
    walk_lock_s = 0.0;
    count_windows = 1'b0;
    trim_ended = 1'b0;
    en = 1'b1;
    enable_time = $realtime;
  endtask

  // DCO frequency at a band and code, read from the plant with both overrides set.
  task automatic frequency_at(input string corner, input logic [3:0] band_code,
                              input logic [7:0] fine_code, output real f_hz);
    start(corner, 100.0e6, {fine_code, band_code, 4'b0011});
    cycles(4);
    f_hz = plant.dco_frequency_hz;
    en = 1'b0;
    write_register(REG_OVERRIDE, 16'd0);
    power_down();
  endtask

  // Waits for lock up to a limit in seconds and returns the time from enable, or -1.
  task automatic wait_lock(input real limit_s, output real lock_s);
    lock_s = -1.0;
    while (seconds() - enable_time / FEMTO < limit_s) begin
      @(posedge ref_clk);
      if (lock === 1'b1) begin
        lock_s = seconds() - enable_time / FEMTO;
        break;
      end
    end
  endtask

  // Largest phase error over a number of cycles, and whether lock held throughout.
  task automatic hold(input int count, output real worst_s, output bit held);
    worst_s = 0.0;
    held = 1'b1;
    repeat (count) begin
      @(negedge ref_clk);
      if (absolute(plant.phase_error_s) > worst_s) worst_s = absolute(plant.phase_error_s);
      if (lock !== 1'b1) held = 1'b0;
    end
  endtask

  function automatic string phases();
    return $sformatf({"settle %0d, search %0d, acquire %0d, trim %0d, reacquire %0d, ",
                      "ladder %0d, track %0d"},
                     state_cycles[STATE_SETTLE], state_cycles[STATE_SEARCH],
                     state_cycles[STATE_ACQUIRE],
                     state_cycles[STATE_TRIM_WAIT] + state_cycles[STATE_TRIM_COUNT]
                     + state_cycles[STATE_TRIM_END],
                     state_cycles[STATE_REACQUIRE], state_cycles[STATE_LADDER],
                     state_cycles[STATE_TRACK]);
  endfunction

  // CASES
  task automatic cold_start(input string corner, input real f_ref_hz);
    string name = $sformatf("cold start %s %0.1f MHz", corner, f_ref_hz / 1.0e6);
    real lock_s;
    real worst_s;
    bit held;
    int tracked;
    start(corner, f_ref_hz);
    wait_lock(LOCK_LIMIT_S + 2.0e-6, lock_s);
    tracked = state_cycles[STATE_TRACK];
    $display("INFO %s: lock %0.2f us, band %0d, trim count %0d, trim end %0.2f ps, %s", name,
             lock_s * 1.0e6, band, controller.trim_count, trim_end_error_s * 1.0e12, phases());
    hold(512, worst_s, held);
    check({name, ", lock within 20 us"}, lock_s > 0.0 && lock_s <= LOCK_LIMIT_S,
          $sformatf("lock at %0.2f us, state %0d, cal_fail %b", lock_s * 1.0e6,
                    controller.state, cal_fail));
    check({name, ", phase error within 20 ps after lock"}, lock_s > 0.0 && held
          && worst_s <= PHASE_LIMIT_S,
          $sformatf("worst %0.2f ps, lock held %b", worst_s * 1.0e12, held));
    check({name, ", trim ends within 20 ps of lock"}, trim_ended
          && absolute(trim_end_error_s) <= PHASE_LIMIT_S,
          $sformatf("ended %b at %0.2f ps", trim_ended, trim_end_error_s * 1.0e12));
    check({name, ", lock after two whole windows in tracking"}, lock_s > 0.0
          && tracked >= 2 * WINDOW_CYCLES,
          $sformatf("lock after %0d cycles in tracking", tracked));
  endtask

  task automatic calibration_failure();
    string name = "target above band 0 at fine 0";
    real f_ref_hz;
    bit locked = 1'b0;
    frequency_at("tt", 4'd0, 8'd0, f_ref_hz);
    f_ref_hz = 1.03 * f_ref_hz / 32.0;
    start("tt", f_ref_hz);
    repeat (TIMEOUT_CYCLES + 500) begin
      @(posedge ref_clk);
      if (lock !== 1'b0) locked = 1'b1;
    end
    $display("INFO %s: reference %0.2f MHz, band %0d, %s", name, f_ref_hz / 1.0e6, band, phases());
    check({name, ", cal_fail raised and held"}, cal_fail === 1'b1,
          $sformatf("cal_fail %b, state %0d", cal_fail, controller.state));
    check({name, ", lock never rises"}, !locked, "lock rose");
  endtask

  // A target that an end band can still reach must not walk off it.
  task automatic end_band(input logic [3:0] end_band_code, input logic [7:0] fine_code);
    string name = $sformatf("target at code %0d of band %0d", fine_code, end_band_code);
    real f_hz;
    real lock_s;
    frequency_at("tt", end_band_code, fine_code, f_hz);
    start("tt", f_hz / 32.0);
    wait_lock(LOCK_LIMIT_S, lock_s);
    $display("INFO %s: reference %0.2f MHz, lock %0.2f us, band %0d, held code %0d, %s", name,
             f_hz / 32.0e6, lock_s * 1.0e6, band, controller.sequencer.held_code, phases());
    check({name, ", locks in the end band"}, lock_s > 0.0 && band == end_band_code
          && cal_fail === 1'b0, $sformatf("lock %0.2f us, band %0d, cal_fail %b",
                                          lock_s * 1.0e6, band, cal_fail));
  endtask

  // The short slow table has a band step of about 160 LSB between bands 1 and 2, so at
  // 102.5 MHz the target lies near code 207 of band 1 and code 45 of band 2. The reference
  // phase is set near half a period as acquisition starts, which gives the longest pull-in.
  // The integrator then spends part of the mean's window at the upper rail of band 1 and
  // limit-cycles low in band 2, so both bands call for a walk to the other.
  task automatic dead_zone();
    string name = "target between bands 1 and 2 at slow, 102.5 MHz";
    real lock_s;
    real worst_s;
    bit held;
    start("slow_short", 102.5e6);
    wait (controller.state == STATE_ACQUIRE);
    @(negedge ref_clk);
    plant.step_reference(plant.phase_error_s - ZONE_PHASE_S);
    wait_lock(LOCK_LIMIT_S + 2.0e-6, lock_s);
    $display({"INFO %s: lock %0.2f us, band %0d, held code %0d, trim count %0d, trim end %0.2f ps, ",
              "cal_fail %b, %s"}, name, lock_s * 1.0e6, band, controller.sequencer.held_code,
             controller.trim_count, trim_end_error_s * 1.0e12, cal_fail, phases());
    hold(512, worst_s, held);
    check({name, ", one walk, then the trim"}, state_cycles[STATE_ACQUIRE] == 2 * ACQUIRE_CYCLES
          && state_cycles[STATE_TRIM_COUNT] > 0,
          $sformatf("%0d cycles in acquisition, %0d counting the trim", state_cycles[STATE_ACQUIRE],
                    state_cycles[STATE_TRIM_COUNT]));
    check({name, ", locks within 20 us without cal_fail"}, lock_s > 0.0
          && lock_s <= LOCK_LIMIT_S && cal_fail === 1'b0,
          $sformatf("lock at %0.2f us, state %0d, band %0d, cal_fail %b", lock_s * 1.0e6,
                    controller.state, band, cal_fail));
    check({name, ", phase error within 20 ps after lock"}, lock_s > 0.0 && held
          && worst_s <= PHASE_LIMIT_S,
          $sformatf("worst %0.2f ps, lock held %b", worst_s * 1.0e12, held));
  endtask

  task automatic reference_step();
    string name = "reference step 97.5 to 102.5 MHz";
    real lock_s;
    real worst_s;
    real step_time;
    bit held;
    bit dropped = 1'b0;
    start("tt", 97.5e6);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
    plant.f_ref_hz = 102.5e6;
    step_time = seconds();
    repeat (200) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) dropped = 1'b1;
    end
    enable_time = step_time * FEMTO;
    wait_lock(LOCK_LIMIT_S, lock_s);
    hold(512, worst_s, held);
    $display("INFO %s: relock %0.2f us after the step, DCO %0.4f GHz", name, lock_s * 1.0e6,
             plant.dco_frequency_hz / 1.0e9);
    check({name, ", lock drops"}, dropped, "lock stayed high");
    check({name, ", lock returns at 32 times the new reference"}, lock_s > 0.0 && held
          && worst_s <= PHASE_LIMIT_S
          && absolute(plant.dco_frequency_hz / (32.0 * 102.5e6) - 1.0) < 1.0e-3,
          $sformatf("relock %0.2f us, worst %0.2f ps, DCO %0.4f GHz", lock_s * 1.0e6,
                    worst_s * 1.0e12, plant.dco_frequency_hz / 1.0e9));
  endtask

  task automatic frequency_error();
    string name = "5 LSB frequency error held in tracking";
    real lsb_hz;
    real lower_hz;
    real upper_hz;
    logic [3:0] found_band;
    logic [7:0] code;
    bit locked = 1'b0;

    // A first start finds the band and code of tracking, where the LSB is then measured.
    start("tt", 100.0e6);
    wait (controller.state == STATE_TRACK);
    found_band = band;
    code = controller.integral[LEVEL_BITS-1:FRACTION_BITS];
    frequency_at("tt", found_band, code, upper_hz);
    frequency_at("tt", found_band, code + 8'd1, lower_hz);
    lsb_hz = upper_hz - lower_hz;

    start("tt", 100.0e6);
    wait (controller.state == STATE_TRACK);
    plant.f_ref_hz = 100.0e6 + 5.0 * lsb_hz / 32.0;
    repeat (2000) begin
      @(posedge ref_clk);
      if (lock !== 1'b0) locked = 1'b1;
    end
    $display("INFO %s: LSB %0.3f MHz at band %0d code %0d", name, lsb_hz / 1.0e6, found_band, code);
    check({name, ", lock never rises"}, !locked, "lock rose");
  endtask

  task automatic trim_at_220();
    string name = "trim from a locked code of 220";
    real lock_s;
    real expected;
    real locked_hz;
    real offset_hz;

    // The trim slips a whole fb period in 2n cycles at 64 LSB from the held code toward
    // mid-scale.
    frequency_at("tt", 4'd7, 8'd220, locked_hz);
    frequency_at("tt", 4'd7, 8'd156, offset_hz);
    expected = locked_hz / (2.0 * (offset_hz - locked_hz));
    start("tt", locked_hz / 32.0, 16'h0071, 8'd212);
    wait_lock(LOCK_LIMIT_S, lock_s);
    $display("INFO %s: held code %0d, trim count %0d, expected %0.1f, end %0.2f ps, lock %0.2f us",
             name, controller.sequencer.held_code, controller.trim_count, expected,
             trim_end_error_s * 1.0e12, lock_s * 1.0e6);
    check({name, ", count matches the full 64 LSB offset"},
          absolute(controller.trim_count / expected - 1.0) < 0.05,
          $sformatf("count %0d, expected %0.1f", controller.trim_count, expected));
    check({name, ", trim ends within 20 ps of lock"}, trim_ended
          && absolute(trim_end_error_s) <= PHASE_LIMIT_S,
          $sformatf("ended %b at %0.2f ps", trim_ended, trim_end_error_s * 1.0e12));
    check({name, ", lock follows"}, lock_s > 0.0, "no lock");
  endtask

  task automatic restart();
    string name = "en low with the reference stopped";
    real lock_s;
    real worst_s;
    bit held;
    bit searched;
    start("tt", 100.0e6);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(100);
    en = 1'b0;
    bias_en = 1'b0;
    #(1.0e-9 * FEMTO);
    check({name, ", lock falls at once"}, lock === 1'b0, "lock still high");
    #(2.0e-6 * FEMTO);
    foreach (state_cycles[index]) state_cycles[index] = 0;
    bias_en = 1'b1;
    en = 1'b1;
    enable_time = $realtime;
    wait_lock(LOCK_LIMIT_S, lock_s);
    searched = state_cycles[STATE_SETTLE] == SETTLE_CYCLES && state_cycles[STATE_SEARCH] > 0;
    hold(256, worst_s, held);
    $display("INFO %s: relock %0.2f us, %s", name, lock_s * 1.0e6, phases());
    check({name, ", whole sequence restarts and locks"}, searched && lock_s > 0.0
          && lock_s <= LOCK_LIMIT_S && held,
          $sformatf("settle %0d, search %0d, lock %0.2f us", state_cycles[STATE_SETTLE],
                    state_cycles[STATE_SEARCH], lock_s * 1.0e6));
  endtask

  // After lock a disturbance is applied at once, and the loop must get lock back without a
  // band search and without a slip in 2000 cycles.
  task automatic recovery(input string name, input int searched, input real hit_s);
    real returned_s = -1.0;
    real worst_s = 0.0;
    bit dropped = 1'b0;
    repeat (2000) begin
      @(negedge ref_clk);
      if (absolute(plant.phase_error_s) > worst_s) worst_s = absolute(plant.phase_error_s);
      if (lock !== 1'b1) dropped = 1'b1;
      else if (dropped && returned_s < 0.0) returned_s = seconds() - hit_s;
    end
    count_windows = 1'b0;
    $display("INFO %s: lock dropped %b, back after %0.2f us, worst %0.1f ps, worst count %0d, %s",
             name, dropped, returned_s * 1.0e6, worst_s * 1.0e12, worst_count, phases());
    check({name, ", no band search and no cal_fail"}, searches == searched && cal_fail === 1'b0,
          $sformatf("%0d searches after lock, cal_fail %b", searches - searched, cal_fail));
    check({name, ", lock returns"}, lock === 1'b1 && (!dropped || returned_s > 0.0)
          && returned_s <= LOCK_LIMIT_S, $sformatf("lock %b, back after %0.2f us", lock,
                                                  returned_s * 1.0e6));
    check({name, ", fb count 256 +- 2 in every window"}, bad_windows == 0,
          $sformatf("%0d windows off, worst %0d", bad_windows, worst_count));
  endtask

  task automatic reference_hit();
    string name = "20 ps reference step after lock";
    real lock_s;
    int searched;
    start("tt", 100.0e6);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
    searched = searches;
    start_windows();
    plant.step_reference(20.0e-12);
    recovery(name, searched, seconds());
  endtask

  task automatic dco_step();
    string name = "0.2 LSB DCO step after lock";
    real lock_s;
    real lsb_hz;
    real blend_hz;
    int searched;
    int code;
    start("cold", 100.0e6);
    plant.load_table(table_path("hot"), 1);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
    code = controller.integral[LEVEL_BITS-1:FRACTION_BITS];
    lsb_hz = plant.frequency_table[0][band][code] - plant.frequency_table[0][band][code + 1];
    blend_hz = plant.frequency_table[0][band][code] - plant.frequency_table[1][band][code];
    searched = searches;
    start_windows();
    plant.table_blend = 0.2 * lsb_hz / blend_hz;
    recovery(name, searched, seconds());
    plant.table_blend = 0.0;
  endtask

  // The drift is compressed into DRIFT_S, so the tracking gear runs DRIFT_GEAR times faster
  // through the TRIM register. The drift rate then stays well below the integrator's slew,
  // as a real temperature ramp does at the default gear. The ramp pauses while lock is low,
  // because at this rate the integrator moves more than the lock rule's 1/8 LSB in a window,
  // while a real drift is negligible over a relock.
  task automatic slow_drift();
    string name = "slow drift from -40 to 125 C";
    real lock_s;
    real along = 0.0;
    int searched;
    start("cold", 100.0e6);
    write_register(REG_TRIM, TRIM_SCALE * DRIFT_GEAR);
    plant.load_table(table_path("hot"), 1);
    wait_lock(LOCK_LIMIT_S, lock_s);
    searched = searches;
    start_windows();
    while (along < 1.0) begin
      @(posedge ref_clk);
      if (lock === 1'b1) along += 1.0 / (DRIFT_S * 100.0e6);
      plant.table_blend = along < 1.0 ? along : 1.0;
      if (cal_fail !== 1'b0 || seconds() - enable_time / FEMTO > 2.0 * DRIFT_S) break;
    end
    plant.table_blend = 1.0;
    cycles(2000);
    count_windows = 1'b0;
    $display("INFO %s: lock %0.2f us, %0d walks to band %0d, lock back within %0.2f us, worst count %0d",
             name, lock_s * 1.0e6, track_walks, band, walk_lock_s * 1.0e6, worst_count);
    check({name, ", no band search and no cal_fail"}, searches == searched && cal_fail === 1'b0,
          $sformatf("%0d searches after lock, cal_fail %b", searches - searched, cal_fail));
    check({name, ", band walks and lock returns within 20 us of each"}, track_walks > 0
          && walk_s < 0.0 && walk_lock_s <= LOCK_LIMIT_S && lock === 1'b1,
          $sformatf("%0d walks, lock back within %0.2f us, lock %b", track_walks,
                    walk_lock_s * 1.0e6, lock));
    check({name, ", fb count 256 +- 2 in every window"}, bad_windows == 0,
          $sformatf("%0d windows off, worst %0d", bad_windows, worst_count));
    plant.table_blend = 0.0;
    write_register(REG_TRIM, TRIM_SCALE);
  endtask

  task automatic temperature_drift();
    string name = "drift from -40 to 125 C and back";
    real lock_s;
    real ramp_s = 20.0e-6;
    real begin_s;
    real along;
    real lost_at = -1.0;
    real drift_hz;
    bit held = 1'b1;
    start("cold", 100.0e6);
    plant.load_table(table_path("hot"), 1);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
    plant.table_blend = 1.0;
    #1;
    drift_hz = plant.dco_frequency_hz;
    plant.table_blend = 0.0;
    #1;
    drift_hz = plant.dco_frequency_hz - drift_hz;
    begin_s = seconds();
    while (seconds() - begin_s < 2.0 * ramp_s) begin
      @(posedge ref_clk);
      along = (seconds() - begin_s) / ramp_s;
      plant.table_blend = along < 1.0 ? along : 2.0 - along;
      if (lock !== 1'b1 && held) begin
        held = 1'b0;
        lost_at = plant.table_blend;
      end
    end
    $display("INFO %s: lock %0.2f us, held %b, lost at blend %0.3f, DCO moves %0.1f MHz a blend",
             name, lock_s * 1.0e6, held, lost_at, drift_hz / 1.0e6);
    plant.table_blend = 0.0;
    check({name, ", lock holds"}, lock_s > 0.0 && held, "lock lost during the drift");
  endtask

  // RECOVERY AFTER LOCK
  // The reference steps of earlier cases add up in the plant. Each case below clears them and
  // reseeds the plant's streams before its cold start, so that it runs alone with +only as it
  // does in the whole bench.
  task automatic fresh_plant();
    plant.reference_step_s = 0.0;
    plant.reseed();
  endtask

  task automatic lock_for_recovery(output real lock_s);
    fresh_plant();
    start("tt", 100.0e6);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
  endtask

  // Watches RECOVERY_CYCLES cycles from the disturbance. The relock time runs to the last
  // rise of lock, and lock and phase are judged over the last SETTLED_CYCLES.
  task automatic watch_recovery(input string name, input real lock_s);
    real disturbed_s = seconds();
    int searched = searches;
    int acquired = acquisitions;
    logic [3:0] band_before = band;
    logic lock_before = lock;
    real relock_s = -1.0;
    real failed_s = -1.0;
    real worst_s = 0.0;
    real settled_s = 0.0;
    real error_s;
    int drops = 0;
    int fail_cycles = 0;
    int unlocked_cycles = 0;

    for (int cycle = 0; cycle < RECOVERY_CYCLES; cycle++) begin
      @(negedge ref_clk);
      error_s = absolute(plant.phase_error_s);
      if (error_s > worst_s) worst_s = error_s;
      if (cal_fail !== 1'b0) begin
        if (fail_cycles == 0) failed_s = seconds() - disturbed_s;
        fail_cycles++;
      end
      if (lock_before === 1'b1 && lock !== 1'b1) drops++;
      if (lock_before !== 1'b1 && lock === 1'b1) relock_s = seconds() - disturbed_s;
      lock_before = lock;
      if (cycle >= RECOVERY_CYCLES - SETTLED_CYCLES) begin
        if (error_s > settled_s) settled_s = error_s;
        if (lock !== 1'b1) unlocked_cycles++;
      end
    end

    $display({"INFO %s: lock %0.2f us, lock drops %0d, relock %s after the step, ",
              "worst %0.1f ps, last %0d cycles %0.1f ps, searches %0d, acquisitions %0d, ",
              "cal_fail %s after the step, band %0d to %0d, state %0d, DCO %0.4f GHz"},
             name, lock_s * 1.0e6, drops, microseconds(relock_s),
             worst_s * 1.0e12, SETTLED_CYCLES, settled_s * 1.0e12, searches - searched,
             acquisitions - acquired,
             microseconds(failed_s),
             band_before, band, controller.state, plant.dco_frequency_hz / 1.0e9);
    check({name, ", cal_fail low throughout"}, fail_cycles == 0,
          $sformatf("cal_fail high in %0d of %0d cycles", fail_cycles, RECOVERY_CYCLES));
    check({name, ", lock returns and holds"}, lock_s > 0.0 && (drops == 0 || relock_s > 0.0)
          && unlocked_cycles == 0,
          $sformatf("lock %0.2f us, %0d drops, relock %s, unlocked in %0d of the last %0d cycles",
                    lock_s * 1.0e6, drops, microseconds(relock_s), unlocked_cycles, SETTLED_CYCLES));
    check({name, ", DCO at 32 times the reference"},
          absolute(plant.dco_frequency_hz / (32.0 * plant.f_ref_hz) - 1.0) < 1.0e-3,
          $sformatf("DCO %0.4f GHz, reference %0.4f MHz", plant.dco_frequency_hz / 1.0e9,
                    plant.f_ref_hz / 1.0e6));
    check({name, ", phase error within 20 ps at the end"}, settled_s <= PHASE_LIMIT_S,
          $sformatf("worst %0.1f ps over the last %0d cycles", settled_s * 1.0e12, SETTLED_CYCLES));
  endtask

  // The step is applied on a falling edge, when no code change is pending, and checked
  // against the table's LSB at the code in force.
  task automatic oscillator_jump(input int lsb);
    string name = $sformatf("DCO step of %s%0d LSB after lock", plus(lsb > 0), lsb);
    real lock_s;
    real before_hz;
    real lsb_hz;
    int code;
    lock_for_recovery(lock_s);
    @(negedge ref_clk);
    code = plant.fine_code < 255 ? plant.fine_code : 254;
    lsb_hz = plant.frequency_table[0][band][code] - plant.frequency_table[0][band][code + 1];
    before_hz = plant.dco_frequency_hz;
    plant.step_oscillator(lsb);
    check({name, ", DCO moves by the step"},
          absolute((plant.dco_frequency_hz - before_hz) / (lsb * lsb_hz) - 1.0) < 0.01,
          $sformatf("moved %0.3f MHz, expected %0.3f MHz", (plant.dco_frequency_hz - before_hz) / 1.0e6,
                    lsb * lsb_hz / 1.0e6));
    watch_recovery(name, lock_s);
    plant.dco_step_ratio = 0.0;
  endtask

  task automatic reference_jump(input real percent);
    string name = $sformatf("reference step of %s%0g %% after lock", plus(percent > 0.0), percent);
    real lock_s;
    lock_for_recovery(lock_s);
    plant.f_ref_hz = 100.0e6 * (1.0 + percent / 100.0);
    watch_recovery(name, lock_s);
  endtask

  task automatic phase_jump();
    string name = "100 ps reference step after lock";
    real lock_s;
    lock_for_recovery(lock_s);
    plant.step_reference(100.0e-12);
    watch_recovery(name, lock_s);
  endtask

  // Three inversions of the controller's fb pin in the middle of the second window in tracking
  // add three edges to the window that would otherwise give lock. An odd number of inversions
  // leaves the pin inverted, which the edge counters cannot tell from fb. The pin takes fb a
  // quarter period late from the start of tracking, because a rise of fb next to a ref edge
  // can move one edge between windows and leave a count of 258. The switch falls where fb and
  // its late copy agree, and the inversions where the late copy is steady.
  task automatic window_count();
    string name = "fb count off by 3 in a window before lock";
    int spoiled = WINDOW_CYCLES + WINDOW_CYCLES / 2;
    int window_edges = 0;
    int lock_cycle = -1;
    int fail_cycles = 0;

    fresh_plant();
    start("tt", 100.0e6);
    for (int cycle = 0; cycle < TIMEOUT_CYCLES && controller.state != STATE_TRACK; cycle++)
      @(posedge ref_clk);
    #(3.75e-9 * FEMTO) fb_delayed = 1'b1;
    pin_edges = 0;
    count_pin = 1'b1;
    for (int tracked = 1; tracked <= LOCK_LIMIT_S * 100.0e6 && lock_cycle < 0; tracked++) begin
      @(posedge ref_clk);
      if (tracked == WINDOW_CYCLES) window_edges = -pin_edges;
      if (tracked == 2 * WINDOW_CYCLES) window_edges += pin_edges;
      if (lock === 1'b1) lock_cycle = tracked;
      if (cal_fail !== 1'b0) fail_cycles++;
      if (tracked >= spoiled && tracked < spoiled + 12 && tracked % 4 == 0)
        #(5.0e-9 * FEMTO) fb_invert = !fb_invert;
    end
    count_pin = 1'b0;

    $display("INFO %s: %0d edges at the pin in the second window, lock %0d cycles after tracking began, %s",
             name, window_edges, lock_cycle, phases());
    check({name, ", 259 edges at the pin in that window"}, window_edges == WINDOW_EDGES + 3,
          $sformatf("%0d edges", window_edges));
    check({name, ", no lock at the end of that window or the next"},
          lock_cycle < 0 || lock_cycle > 3 * WINDOW_CYCLES + WINDOW_CYCLES / 2,
          $sformatf("lock %0d cycles after tracking began", lock_cycle));
    check({name, ", lock rises once the counts are right"}, lock_cycle > 0 && fail_cycles == 0,
          $sformatf("lock %0d cycles after tracking began, cal_fail in %0d cycles", lock_cycle,
                    fail_cycles));
    power_down();
    fb_delayed = 1'b0;
    fb_invert = 1'b0;
  endtask


  // CODE OVERRIDE
  // The override holds the banks at a code while the phase runs free, and the loop must lock
  // again within 20 us of the release.

  // Code override held for a number of cycles and released, then watched for RECOVERY_CYCLES.
  task automatic hold_and_release(input logic [7:0] code, input int hold_cycles,
                                  output state_t released_in, output real relock_s,
                                  output int fail_cycles, output int unlocked_cycles,
                                  output bit timing_restarted);
    real released_s;
    relock_s = -1.0;
    fail_cycles = 0;
    unlocked_cycles = 0;
    write_register(REG_OVERRIDE, {code, 4'd0, 4'b0010});
    cycles(hold_cycles);
    released_in = controller.state;
    write_register(REG_OVERRIDE, 16'd0);
    released_s = seconds();
    for (int cycle = 0; cycle < RECOVERY_CYCLES; cycle++) begin
      @(negedge ref_clk);
      if (cal_fail !== 1'b0) fail_cycles++;
      if (lock === 1'b1 && relock_s < 0.0) relock_s = seconds() - released_s;
      if (cycle >= RECOVERY_CYCLES - SETTLED_CYCLES && lock !== 1'b1) unlocked_cycles++;
      if (cycle == TIMEOUT_PROBE)
        timing_restarted = controller.sequencer.timing === 1'b1
                           && controller.sequencer.timeout <= 12'(TIMEOUT_PROBE);
    end
  endtask

  // Lock at 100 MHz, then a code override at the locked code or offset LSB from it toward
  // mid-range, released in tracking. Returns whether lock came back within 20 us and held,
  // with cal_fail low throughout.
  task automatic override_after_lock(input string corner, input int offset, input int hold_cycles,
                                     input bit report, output real relock_s, output bit good);
    string name;
    real lock_s;
    state_t released_in;
    int locked_code;
    int override_code;
    int fail_cycles;
    int unlocked_cycles;
    bit timing_restarted;
    if (offset == 0) name = {"code override at the locked code released in tracking, ", corner};
    else name = $sformatf("code override %0d LSB from the locked code released in tracking, %s",
                          offset, corner);
    fresh_plant();
    start(corner, 100.0e6);
    wait_lock(LOCK_LIMIT_S, lock_s);
    cycles(300);
    locked_code = controller.integral[LEVEL_BITS-1:FRACTION_BITS];
    override_code = locked_code >= 128 ? locked_code - offset : locked_code + offset;
    hold_and_release(8'(override_code), hold_cycles, released_in, relock_s, fail_cycles,
                     unlocked_cycles, timing_restarted);
    good = lock_s > 0.0 && released_in == STATE_TRACK && relock_s > 0.0
           && relock_s <= LOCK_LIMIT_S && unlocked_cycles == 0 && fail_cycles == 0;
    $display("INFO %s: lock %0.2f us, locked code %0d, override code %0d, held %0d cycles, released in state %0d, relock %s after the release, state %0d, band %0d, DCO %0.4f GHz",
             name, lock_s * 1.0e6, locked_code, override_code, hold_cycles, released_in,
             microseconds(relock_s), controller.state, band, plant.dco_frequency_hz / 1.0e9);
    if (report) begin
      check({name, ", lock returns within 20 us and holds"}, lock_s > 0.0
            && released_in == STATE_TRACK && relock_s > 0.0 && relock_s <= LOCK_LIMIT_S
            && unlocked_cycles == 0,
            $sformatf("released in state %0d, relock %s, unlocked in %0d of the last %0d cycles",
                      released_in, microseconds(relock_s), unlocked_cycles, SETTLED_CYCLES));
      check({name, ", cal_fail low throughout"}, fail_cycles == 0,
            $sformatf("cal_fail high in %0d of %0d cycles", fail_cycles, RECOVERY_CYCLES));
      check({name, ", the timeout runs again from the release"}, timing_restarted,
            "the timeout is stopped or did not restart");
    end
  endtask

  task automatic override_release(input string corner, input int offset);
    real relock_s;
    bit good;
    override_after_lock(corner, offset, OVERRIDE_CYCLES, 1'b1, relock_s, good);
  endtask

  // Code override held from the cycle a start-up state is entered, then released.
  task automatic override_in_state(input state_t target, input string target_name,
                                   input int hold_cycles, input bit report,
                                   output real relock_s, output bit good);
    string name;
    state_t released_in;
    int fail_cycles;
    int unlocked_cycles;
    bit timing_restarted;
    name = {"code override released in ", target_name, ", tt"};
    fresh_plant();
    start("tt", 100.0e6);
    while (controller.state != target && seconds() - enable_time / FEMTO < LOCK_LIMIT_S)
      @(negedge ref_clk);
    hold_and_release(8'(STATE_OVERRIDE_CODE), hold_cycles, released_in, relock_s, fail_cycles,
                     unlocked_cycles, timing_restarted);
    good = released_in == target && relock_s > 0.0 && relock_s <= LOCK_LIMIT_S
           && unlocked_cycles == 0 && fail_cycles == 0;
    $display("INFO %s: held %0d cycles, released in state %0d, lock %s after the release, state %0d, band %0d, DCO %0.4f GHz",
             name, hold_cycles, released_in, microseconds(relock_s), controller.state, band,
             plant.dco_frequency_hz / 1.0e9);
    if (report)
      check({name, ", lock returns within 20 us with cal_fail low"}, good,
            $sformatf("released in state %0d, relock %s, unlocked in %0d of the last %0d cycles, cal_fail high in %0d cycles",
                      released_in, microseconds(relock_s), unlocked_cycles, SETTLED_CYCLES,
                      fail_cycles));
  endtask

  // RELEASE PHASE SWEEPS
  // The phase at a release depends on how long the override ran free, so these hold the
  // override SWEEP_PHASES lengths SWEEP_STEP cycles apart and print the worst relock with the
  // spread. They run only when +only names them (make override-sweep), not in CI.
  function automatic string spread(input real sum, input real sum_square, input real worst,
                                   input int count);
    real mean;
    if (count < 2) return $sformatf("relock in only %0d of %0d phases", count, SWEEP_PHASES);
    mean = sum / count;
    return $sformatf("worst %0.2f us, mean %0.2f us, standard deviation %0.2f us, relock in %0d of %0d phases",
                     worst * 1.0e6, mean * 1.0e6,
                     $sqrt((sum_square - count * mean * mean) / (count - 1)) * 1.0e6, count,
                     SWEEP_PHASES);
  endfunction

  // A relock of -1 (never) is left out of the statistics.
  task automatic tally(input real relock_s, inout real sum, inout real sum_square, inout real worst,
                       inout int count);
    if (relock_s >= 0.0) begin
      sum += relock_s;
      sum_square += relock_s * relock_s;
      if (relock_s > worst) worst = relock_s;
      count++;
    end
  endtask

  // Known answers of the sweep statistics, in CI.
  task automatic sweep_statistics();
    real sum;
    real sum_square;
    real worst;
    int count;
    string forward;
    string backward;
    string short;
    real order_a [3] = '{1.0e-6, 3.0e-6, 2.0e-6};
    real order_b [3] = '{3.0e-6, 2.0e-6, 1.0e-6};
    sum = 0.0; sum_square = 0.0; worst = 0.0; count = 0;
    foreach (order_a[index]) tally(order_a[index], sum, sum_square, worst, count);
    tally(-1.0, sum, sum_square, worst, count);
    forward = spread(sum, sum_square, worst, count);
    sum = 0.0; sum_square = 0.0; worst = 0.0; count = 0;
    foreach (order_b[index]) tally(order_b[index], sum, sum_square, worst, count);
    backward = spread(sum, sum_square, worst, count);
    sum = 0.0; sum_square = 0.0; worst = 0.0; count = 0;
    tally(5.0e-6, sum, sum_square, worst, count);
    tally(-1.0, sum, sum_square, worst, count);
    short = spread(sum, sum_square, worst, count);
    check("release sweep statistics of 1, 3 and 2 us and a never, in both orders",
          forward == "worst 3.00 us, mean 2.00 us, standard deviation 1.00 us, relock in 3 of 12 phases"
          && backward == "worst 3.00 us, mean 2.00 us, standard deviation 1.00 us, relock in 3 of 12 phases",
          {forward, "; ", backward});
    check("release sweep statistics of a single relock give no spread",
          short == "relock in only 1 of 12 phases", short);
  endtask

  task automatic sweep_after_lock(input string corner, input int offset);
    real relock_s;
    real sum = 0.0;
    real sum_square = 0.0;
    real worst = 0.0;
    int count = 0;
    bit good;
    int bad = 0;
    for (int phase = 0; phase < SWEEP_PHASES; phase++) begin
      override_after_lock(corner, offset, OVERRIDE_CYCLES + phase * SWEEP_STEP, 1'b0,
                          relock_s, good);
      if (!good) bad++;
      tally(relock_s, sum, sum_square, worst, count);
    end
    $display("INFO release phase sweep, %0d LSB from the locked code, %s: %s", offset, corner,
             spread(sum, sum_square, worst, count));
    check($sformatf("release phase sweep, %0d LSB from the locked code, %s, lock returns within 20 us with cal_fail low at every phase",
                    offset, corner), bad == 0, $sformatf("%0d of %0d phases failed", bad, SWEEP_PHASES));
  endtask

  task automatic sweep_in_state(input state_t target, input string target_name);
    real relock_s;
    real sum = 0.0;
    real sum_square = 0.0;
    real worst = 0.0;
    int count = 0;
    bit good;
    int bad = 0;
    for (int phase = 0; phase < SWEEP_PHASES; phase++) begin
      override_in_state(target, target_name, OVERRIDE_CYCLES + phase * SWEEP_STEP, 1'b0,
                        relock_s, good);
      if (!good) bad++;
      tally(relock_s, sum, sum_square, worst, count);
    end
    $display("INFO release phase sweep in %s, tt: %s", target_name, spread(sum, sum_square, worst, count));
    check({"release phase sweep in ", target_name, ", tt, lock returns within 20 us with cal_fail low at every phase"},
          bad == 0, $sformatf("%0d of %0d phases failed", bad, SWEEP_PHASES));
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases";
    if (!$value$plusargs("only=%s", only)) only = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 11;
    trace = $test$plusargs("trace");
    reg_reset_n = 1'b0;
    #(10.0e-9 * FEMTO) reg_reset_n = 1'b1;

    foreach (corners[corner])
      foreach (frequencies[frequency])
        if (wanted({"cold ", corners[corner]}))
          cold_start(corners[corner], frequencies[frequency]);
    if (wanted("fail")) calibration_failure();
    if (wanted("end")) begin
      end_band(4'd15, 8'd230);
      end_band(4'd0, 8'd25);
      end_band(4'd0, 8'd15);
    end
    if (wanted("zone")) dead_zone();
    if (wanted("step")) reference_step();
    if (wanted("error")) frequency_error();
    if (wanted("trim")) trim_at_220();
    if (wanted("restart")) restart();
    if (wanted("hit")) reference_hit();
    if (wanted("dco")) dco_step();
    if (wanted("slow")) slow_drift();
    if (wanted("drift")) temperature_drift();
    if (wanted("recover dco")) foreach (oscillator_steps[index]) oscillator_jump(oscillator_steps[index]);
    if (wanted("recover reference")) begin
      reference_jump(0.07);
      reference_jump(-1.0);
    end
    if (wanted("recover phase")) phase_jump();
    if (wanted("window")) window_count();
    if (wanted("override"))
      for (int corner = 0; corner < 3; corner++) begin
        override_release(corners[corner], 0);
        override_release(corners[corner], 40);
      end
    if (wanted("override statistics")) sweep_statistics();
    if (wanted("override state"))
      foreach (override_states[index]) begin
        real relock_s;
        bit good;
        override_in_state(override_states[index], override_state_names[index], OVERRIDE_CYCLES,
                          1'b1, relock_s, good);
      end
    if (only.len() > 0)
      for (int corner = 0; corner < 3; corner++)
        if (wanted({"sweep override ", corners[corner]})) begin
          sweep_after_lock(corners[corner], 0);
          sweep_after_lock(corners[corner], 40);
        end
    if (only.len() > 0)
      foreach (override_states[index])
        if (wanted({"sweep state ", override_state_names[index]}))
          sweep_in_state(override_states[index], override_state_names[index]);
    check("lock never high with cal_fail", lock_with_fail == 0,
          $sformatf("%0d cycles", lock_with_fail));
    finish_bench();
  end

endmodule
