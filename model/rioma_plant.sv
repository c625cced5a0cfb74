// Real-number reference, receiver, detector, DCO and divider around rioma_ctrl.
`timescale 1fs/1fs

module rioma_plant (
  input  logic bias_en,          // ref runs only while the bias is up
  input  logic [3:0] band,
  input  logic [14:0] fine_t,
  input  logic [3:0] fine_b,
  output logic ref_clk,          // squared reference at the detector and the logic
  output logic fb,               // divided oscillator, rising edge compared with ref
  output logic ck_sd,            // DCO/8, the sigma-delta's clock
  output logic early             // detector decision, 1 when fb rose before ref
);

  localparam int BANDS = 16;
  localparam int CODES = 256;
  localparam real DIVIDE = 32.0;
  localparam real HALF = 16.0;
  localparam real EIGHTH = 4.0;      // DCO cycles between ck_sd edges
  localparam real FEMTO = 1.0e-15;   // seconds a time unit

  // SETTINGS
  real table_blend = 0.0;
  real f_ref_hz = 100.0e6;
  real ref_pm_amplitude_s = 0.0;
  real ref_pm_frequency_hz = 0.0;
  real receiver_delay_s = 0.0;
  real receiver_jitter_s = 0.0;
  real detector_offset_s = 0.0;
  real detector_noise_s = 0.0;
  real detector_aperture_s = 0.0;    // full width of the random window
  real detector_hysteresis_s = 0.0;  // full width of the window that keeps the last decision
  real detector_delay_s = 300.0e-12; // ref edge to early
  real divider_delay_s = 0.0;
  real clock_delay_s = 150.0e-12;    // DCO edge to ck_sd edge, shorter than the divider's delay to fb
  real divider_jitter_s = 0.0;
  real dco_cycle_jitter_s = 0.0;
  real dco_flicker_corner_hz = 0.0;
  real dco_step_ratio = 0.0;         // relative DCO offset at every band and code, positive is faster
  real tank_settle_s = 0.0;          // time constant of the frequency after a code change, 0 is at once
  bit ideal_dac = 1'b0;              // frequency from ideal_level instead of the bank pins
  real ideal_level = 0.0;            // fine level in LSB, read while ideal_dac is set
  int seed = 1;

  // OBSERVATIONS
  real phase_error_s = 0.0;
  real dco_frequency_hz = 0.0;
  int ref_cycles = 0;
  int fine_code = 0;
  int code_unknowns = 0;             // code changes with X or Z on a bank pin
  real ref_rise_s = 0.0;             // latest ref edge at the detector
  real ref_ideal_s = 0.0;            // the same board edge without modulation, step or receiver
  real next_ref_s = 0.0;             // ref edge that is scheduled next
  real paired_fb_rise_s = 0.0;       // fb rise that the latest decision compared
  real paired_dco_edge_s = 0.0;      // DCO edge behind it, before the divider

  // TABLES
  real frequency_table [2][BANDS][CODES];
  bit table_loaded [2];

  // RANDOM STREAMS
  // Every source has its own stream drawn from the one seed, so that switching one source
  // off leaves the others' sequences unchanged. The simulator's own generators are used,
  // because a generator written here in 64-bit arithmetic cost four times as much.
  localparam int RECEIVER_STREAM = 0;
  localparam int DETECTOR_STREAM = 1;
  localparam int APERTURE_STREAM = 2;
  localparam int DIVIDER_STREAM = 3;
  localparam int OSCILLATOR_STREAM = 4;
  localparam int FLICKER_STREAM = 5;
  integer receiver_state;
  integer detector_state;
  integer aperture_state;
  integer divider_state;
  integer oscillator_state;
  integer flicker_state;
  localparam int FLICKER_POLES = 6;
  real flicker_states [FLICKER_POLES];
  bit flicker_started;

  // The generators step by a linear congruence, so each stream's start is scrambled from the
  // seed and the stream's number to keep nearby starts from running in parallel.
  function integer stream_start(input int stream);
    bit [31:0] mixed;
    mixed = 32'(seed) * 32'h9e3779b9 + 32'(stream) * 32'h85ebca6b;
    mixed = (mixed ^ (mixed >> 16)) * 32'h7feb352d;
    mixed = (mixed ^ (mixed >> 15)) * 32'h846ca68b;
    return integer'(mixed ^ (mixed >> 16));
  endfunction

  task reseed();
    receiver_state = stream_start(RECEIVER_STREAM);
    detector_state = stream_start(DETECTOR_STREAM);
    aperture_state = stream_start(APERTURE_STREAM);
    divider_state = stream_start(DIVIDER_STREAM);
    oscillator_state = stream_start(OSCILLATOR_STREAM);
    flicker_state = stream_start(FLICKER_STREAM);
    flicker_started = 1'b0;
  endtask

  // A source at zero draws nothing, which saves most of a noiseless run's time. Runs that
  // are compared draw for draw must therefore have the same sources on.
  function real gaussian(input int stream, input real sigma);
    integer value;
    if (sigma == 0.0) return 0.0;
    case (stream)
      RECEIVER_STREAM: value = $dist_normal(receiver_state, 0, 1000000);
      DETECTOR_STREAM: value = $dist_normal(detector_state, 0, 1000000);
      DIVIDER_STREAM: value = $dist_normal(divider_state, 0, 1000000);
      FLICKER_STREAM: value = $dist_normal(flicker_state, 0, 1000000);
      default: value = $dist_normal(oscillator_state, 0, 1000000);
    endcase
    return sigma * value * 1.0e-6;
  endfunction

  // The coin comes from $dist_uniform and not from $random, because the standard fixes the
  // algorithm of the first and Icarus and Verilator then toss the same coins.
  function bit coin_toss();
    integer value;
    value = $dist_uniform(aperture_state, 0, 1);
    return value[0];
  endfunction

  // The reseed is a process that waits on seed, because Verilator runs always @(seed) as
  // combinational logic and would reseed at every evaluation, so that every draw repeated.
  initial begin
    reseed();
    forever @(seed) reseed();
  end

  function real now_s();
    return $realtime * FEMTO;
  endfunction

  // TABLE LOADING
  // A band with one code takes its fine curve from the nearest band with three or more codes
  // (or two, if none has three), shifted onto its own point in 1/f^2. Capacitance adds, so
  // 1/f^2 moves by the same amount a code in every band. Two or more codes of its own bend
  // that curve through them, piecewise linear and extended by the end segments.
  real row_sums [BANDS][CODES];
  int row_hits [BANDS][CODES];
  int point_counts [BANDS];
  real point_codes [BANDS][CODES];
  real point_values [BANDS][CODES];  // 1/f^2
  real point_offsets [CODES];

  function real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function real band_curve(input int b, input real code);
    int segment;
    if (point_counts[b] == 1) return point_values[b][0];
    segment = 0;
    while (segment < point_counts[b] - 2 && code > point_codes[b][segment + 1]) segment++;
    return point_values[b][segment] + (point_values[b][segment + 1] - point_values[b][segment])
           * (code - point_codes[b][segment]) / (point_codes[b][segment + 1] - point_codes[b][segment]);
  endfunction

  function real offset_curve(input int b, input real code);
    int segment;
    if (point_counts[b] == 1) return point_offsets[0];
    segment = 0;
    while (segment < point_counts[b] - 2 && code > point_codes[b][segment + 1]) segment++;
    return point_offsets[segment] + (point_offsets[segment + 1] - point_offsets[segment])
           * (code - point_codes[b][segment]) / (point_codes[b][segment + 1] - point_codes[b][segment]);
  endfunction

  task load_table(input string path, input int slot);
    int file;
    int line_number;
    int fields;
    int band_value;
    int fine_value;
    int profile;
    int best_count;
    int wanted;
    real value;
    real frequency;
    string line;
    string rest;

    if (slot < 0 || slot > 1) $fatal(1, "rioma_plant: table slot %0d, must be 0 or 1", slot);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rioma_plant: cannot open table %s", path);

    for (int b = 0; b < BANDS; b++)
      for (int c = 0; c < CODES; c++) begin
        row_sums[b][c] = 0.0;
        row_hits[b][c] = 0;
      end

    // ROWS
    line_number = 0;
    line = "";
    while ($fgets(line, file) > 0) begin
      // Carriage return is compared by its code, because Icarus does not read the \r escape.
      while (line.len() > 0 && (line[line.len() - 1] == 8'd10 || line[line.len() - 1] == 8'd13
                                || line[line.len() - 1] == 8'd32))
        line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line[0] == "#") begin
        line = "";
        continue;
      end
      line_number++;
      if (line_number == 1) begin
        if (line != "band,fine,f_hz")
          $fatal(1, "rioma_plant: %s does not begin with band,fine,f_hz", path);
      end else if (line.len() > 0) begin
        // A row is three numbers and nothing after them. It takes two scans, because $sscanf
        // in Verilator gives -1, not 3, when the line ends before a trailing %s.
        rest = "";
        fields = $sscanf(line, "%d,%d,%f", band_value, fine_value, frequency);
        if (fields == 3 && $sscanf(line, "%d,%d,%f%s", band_value, fine_value, frequency, rest) == 4)
          fields = 4;
        if (fields != 3)
          $fatal(1, "rioma_plant: %s row %0d is not band,fine,f_hz: %s", path, line_number, line);
        if (band_value < 0 || band_value >= BANDS || fine_value < 0 || fine_value >= CODES)
          $fatal(1, "rioma_plant: %s row %0d has a code out of range", path, line_number);
        if (!(frequency > 1.0e9 && frequency < 1.0e10))
          $fatal(1, "rioma_plant: %s row %0d has frequency %g", path, line_number, frequency);
        row_sums[band_value][fine_value] += frequency;
        row_hits[band_value][fine_value]++;
      end
      line = "";
    end
    $fclose(file);
    if (line_number == 0) $fatal(1, "rioma_plant: %s is empty", path);

    // POINTS
    best_count = 0;
    for (int b = 0; b < BANDS; b++) begin
      point_counts[b] = 0;
      for (int c = 0; c < CODES; c++)
        if (row_hits[b][c] > 0) begin
          point_codes[b][point_counts[b]] = c;
          point_values[b][point_counts[b]] = 1.0 / (row_sums[b][c] / row_hits[b][c]) ** 2;
          point_counts[b]++;
        end
      if (point_counts[b] == 0) $fatal(1, "rioma_plant: %s has no code in band %0d", path, b);
      if (point_counts[b] > best_count) best_count = point_counts[b];
    end
    if (best_count < 2) $fatal(1, "rioma_plant: %s has no band with two fine codes", path);
    wanted = (best_count >= 3) ? 3 : 2;

    // FIT
    for (int b = 0; b < BANDS; b++) begin
      profile = -1;
      for (int distance = 0; distance < BANDS && profile < 0; distance++) begin
        if (b - distance >= 0 && point_counts[b - distance] >= wanted) profile = b - distance;
        else if (b + distance < BANDS && point_counts[b + distance] >= wanted) profile = b + distance;
      end

      for (int point = 0; point < point_counts[b]; point++)
        point_offsets[point] = point_values[b][point] - band_curve(profile, point_codes[b][point]);
      for (int c = 0; c < CODES; c++) begin
        value = band_curve(profile, c) + offset_curve(b, c);
        if (!(value > 0.0))
          $fatal(1, "rioma_plant: %s fits no frequency at band %0d code %0d", path, b, c);
        frequency_table[slot][b][c] = 1.0 / $sqrt(value);
      end
    end
    table_loaded[slot] = 1'b1;
    retune();
  endtask

  // OSCILLATOR
  // The phase counts DCO cycles since the last rising edge at the divider's input. fb falls
  // at 16 and rises at 32, each a divider delay later. Every crossing and edge is kept at its
  // exact real time, and only the scheduler's wake-up is rounded to the femtosecond.
  real phase = HALF;
  real phase_time = 0.0;
  real frequency = 0.0;              // at phase_time
  real target_frequency = 0.0;       // of the present code, which frequency settles toward
  bit running = 1'b0;
  real next_divider_jitter = 0.0;
  real pending_fall = -1.0;          // fb edges waiting out the divider delay
  real pending_rise = -1.0;
  real pending_clock = -1.0;         // ck_sd edge waiting out its delay
  bit pending_clock_level;
  real last_rise = -1.0;             // fb rises, known ahead of fb itself
  real last_edge = -1.0;             // the DCO edges behind them
  real previous_rise = -1.0;
  real previous_edge = -1.0;
  event wake_up;

  function real code_frequency(input int code);
    if (table_blend == 0.0) return frequency_table[0][band][code];
    if (!table_loaded[1]) $fatal(1, "rioma_plant: table_blend set without a table in slot 1");
    return (1.0 - table_blend) * frequency_table[0][band][code] + table_blend * frequency_table[1][band][code];
  endfunction

  // An ideal DAC interpolates the frequency between the two codes around the level, which is
  // the mean frequency that a dither between them gives.
  function real bank_frequency();
    int units;
    int below;
    real weight;
    if ($isunknown(band) || $isunknown(fine_t) || $isunknown(fine_b)) return -1.0;
    units = 0;
    for (int unit = 0; unit < 15; unit++) units += fine_t[unit];
    fine_code = 16 * units + int'(fine_b);
    if (!table_loaded[0]) return 0.0;
    if (!ideal_dac) return code_frequency(fine_code) * (1.0 + dco_step_ratio);
    if (!(ideal_level >= 0.0 && ideal_level <= CODES - 1))
      $fatal(1, "rioma_plant: ideal level %g is outside the fine range", ideal_level);
    below = int'($floor(ideal_level));
    if (below > CODES - 2) below = CODES - 2;
    weight = ideal_level - below;
    return ((1.0 - weight) * code_frequency(below) + weight * code_frequency(below + 1)) * (1.0 + dco_step_ratio);
  endfunction

  // DCO STEP
  // step_oscillator moves the DCO by a number of fine LSB at the present band and code. A
  // positive step makes the DCO faster, so the loop answers with a higher code. The step is
  // kept as a ratio, so that a later band or code change carries the same relative offset.
  task step_oscillator(input real lsb);
    int code;
    real present_hz;
    real lsb_hz;
    advance_to(now_s());
    if (bank_frequency() <= 0.0) $fatal(1, "rioma_plant: step_oscillator without a known code");
    code = fine_code < CODES - 1 ? fine_code : CODES - 2;
    present_hz = code_frequency(code);
    lsb_hz = present_hz - code_frequency(code + 1);
    dco_step_ratio += lsb * lsb_hz / present_hz;
    retune();
  endtask

  // Boundaries fall every four DCO cycles, where ck_sd turns; fb falls at 16 and rises at 32.
  function real next_boundary();
    real boundary;
    boundary = EIGHTH * ($floor(phase / EIGHTH) + 1.0);
    return (boundary > DIVIDE) ? DIVIDE : boundary;
  endfunction

  // TANK SETTLING
  // After a code change the frequency moves toward the new code's frequency with the tank's
  // time constant, so the phase that it gains in a span has a closed form.
  function bit settling();
    return tank_settle_s > 0.0 && frequency != target_frequency;
  endfunction

  function real cycles_in(input real span);
    if (!settling()) return frequency * span;
    return target_frequency * span
           + (frequency - target_frequency) * tank_settle_s * (1.0 - $exp(-span / tank_settle_s));
  endfunction

  function real frequency_after(input real span);
    if (!settling()) return frequency;
    return target_frequency + (frequency - target_frequency) * $exp(-span / tank_settle_s);
  endfunction

  // The time to a phase ahead comes from Newton's method, which needs two or three steps
  // because the frequency moves by well under 1 % within a span.
  function real span_to(input real goal);
    real span;
    real miss;
    span = (goal - phase) / frequency;
    if (!settling()) return span;
    for (int step = 0; step < 10; step++) begin
      miss = cycles_in(span) - (goal - phase);
      span = span - miss / frequency_after(span);
      if (magnitude(miss) < 1.0e-10) break;
    end
    return span;
  endfunction

  function real crossing_time();
    return phase_time + span_to(next_boundary());
  endfunction

  // FLICKER FM
  // One first-order process a decade from 1 kHz, all of the same variance, add up to a 1/f
  // frequency noise within 0.5 dB. Its level meets the white FM at dco_flicker_corner_hz.
  // The processes start from a stationary draw, because the slowest settles over 16 000 cycles.

  function real flicker_step(input real span);
    real white;
    real variance;
    real pole;
    real memory;
    real sum;
    if (dco_flicker_corner_hz == 0.0 || dco_cycle_jitter_s == 0.0) return 0.0;
    white = dco_cycle_jitter_s * dco_cycle_jitter_s * span * f_ref_hz;
    variance = $ln(10.0) * 2.0 * white * span * dco_flicker_corner_hz;
    sum = 0.0;
    pole = 1.0e3;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      memory = $exp(-2.0 * 3.14159265358979323846 * pole * span);
      if (!flicker_started) flicker_states[k] = gaussian(FLICKER_STREAM, $sqrt(variance));
      else flicker_states[k] = memory * flicker_states[k]
                               + gaussian(FLICKER_STREAM, $sqrt(variance * (1.0 - memory * memory)));
      sum += flicker_states[k];
      pole = pole * 10.0;
    end
    flicker_started = 1'b1;
    return sum;
  endfunction

  task pass_boundary(input real time_s);
    real span;
    real boundary;
    boundary = next_boundary();
    frequency = frequency_after(time_s - phase_time);
    phase_time = time_s;
    pending_clock = time_s + clock_delay_s;
    pending_clock_level = (int'(boundary / EIGHTH) % 2) == 0;
    if (boundary < DIVIDE) begin
      phase = boundary;
      if (boundary == HALF) pending_fall = time_s + divider_delay_s;
    end else begin
      previous_rise = last_rise;
      previous_edge = last_edge;
      last_edge = time_s;
      last_rise = time_s + divider_delay_s + next_divider_jitter;
      pending_rise = last_rise;
      next_divider_jitter = gaussian(DIVIDER_STREAM, divider_jitter_s);

      // The jitter that the next fb cycle accumulates is placed at its start.
      span = DIVIDE / frequency;
      phase = -frequency * (gaussian(OSCILLATOR_STREAM, dco_cycle_jitter_s * $sqrt(span * f_ref_hz))
                            + flicker_step(span));
    end
  endtask

  task advance_to(input real time_s);
    if (!running || frequency <= 0.0) return;
    while (crossing_time() <= time_s) pass_boundary(crossing_time());
    phase = phase + cycles_in(time_s - phase_time);
    frequency = frequency_after(time_s - phase_time);
    phase_time = time_s;
  endtask

  function real next_event();
    real soonest;
    soonest = -1.0;
    if (running && frequency > 0.0) soonest = crossing_time();
    if (pending_fall >= 0.0 && (soonest < 0.0 || pending_fall < soonest)) soonest = pending_fall;
    if (pending_rise >= 0.0 && (soonest < 0.0 || pending_rise < soonest)) soonest = pending_rise;
    if (pending_clock >= 0.0 && (soonest < 0.0 || pending_clock < soonest)) soonest = pending_clock;
    return soonest;
  endfunction

  // One process runs the DCO and the divider's output. A change of code, bias or phase makes it
  // plan again from the new state. Each plan starts a timer of its own that wakes the process
  // only if no later plan has replaced it, so a stale timer ends by itself. A sleep that a replan
  // had to cut short would leave a waiting process behind in Verilator at every wake, and those
  // piled up over long runs with a still code.
  int plan = 0;
  bit due = 1'b0;

  task automatic timer(input int for_plan, input real delay_fs);
    #(delay_fs);
    if (for_plan == plan) begin
      due = 1'b1;
      -> wake_up;
    end
  endtask

  initial begin : oscillator
    real wake;
    forever begin
      wake = next_event();
      due = 1'b0;
      if (wake >= 0.0) begin
        if (wake <= now_s()) due = 1'b1;
        else
          fork
            timer(plan, (wake - now_s()) / FEMTO);
          join_none
      end
      if (!due) @(wake_up);
      if (due) begin
        advance_to(wake);
        if (pending_fall >= 0.0 && pending_fall <= wake) begin
          fb = 1'b0;
          pending_fall = -1.0;
        end
        if (pending_rise >= 0.0 && pending_rise <= wake) begin
          fb = 1'b1;
          pending_rise = -1.0;
        end
        if (pending_clock >= 0.0 && pending_clock <= wake) begin
          ck_sd = pending_clock_level;
          pending_clock = -1.0;
        end
      end
    end
  end

  task replan();
    plan++;
    -> wake_up;
  endtask

  task retune();
    real value;
    advance_to(now_s());
    value = bank_frequency();
    if (value < 0.0) code_unknowns++;
    else begin
      target_frequency = value;
      if (tank_settle_s <= 0.0 || frequency <= 0.0) frequency = value;
      // A settled frequency within rounding of its target is snapped to it, so that the
      // closed form is skipped.
      if (magnitude(frequency - target_frequency) < 1.0e-12 * target_frequency) frequency = target_frequency;
    end
    dco_frequency_hz = target_frequency;
    replan();
  endtask

  always @(band, fine_t, fine_b, table_blend, dco_step_ratio, ideal_dac, ideal_level) retune();

  // The DCO starts with fb low, half a divided cycle before its first rise.
  always @(bias_en)
    if (bias_en === 1'b1) begin
      running = 1'b1;
      phase = HALF;
      phase_time = now_s();
      last_rise = -1.0;
      previous_rise = -1.0;
      next_divider_jitter = gaussian(DIVIDER_STREAM, divider_jitter_s);
      frequency = 0.0;
      retune();
    end else begin
      running = 1'b0;
      pending_fall = -1.0;
      pending_rise = -1.0;
      pending_clock = -1.0;
      fb = 1'b0;
      ck_sd = 1'b0;
      replan();
    end

  // Moves the DCO so that the next fb rise falls at the given time, one divided period
  // after a virtual previous rise.
  task place_feedback(input real rise_s);
    real period;
    advance_to(now_s());
    if (!running || frequency <= 0.0) $fatal(1, "rioma_plant: place_feedback with the DCO stopped");
    period = DIVIDE / frequency;
    phase = DIVIDE - (rise_s - divider_delay_s - next_divider_jitter - now_s()) * frequency;
    phase = phase - DIVIDE * $floor(phase / DIVIDE);
    phase_time = now_s();
    last_rise = rise_s - period;
    last_edge = last_rise - divider_delay_s;
    previous_rise = last_rise - period;
    previous_edge = last_edge - period;
    pending_fall = -1.0;
    pending_rise = -1.0;
    pending_clock = -1.0;
    fb = phase < HALF;
    ck_sd = (int'($floor(phase / EIGHTH)) % 2) == 0;
    replan();
  endtask

  // REFERENCE AND RECEIVER
  real reference_step_s = 0.0;

  task step_reference(input real seconds);
    reference_step_s += seconds;
  endtask

  function real modulation(input real time_s);
    if (ref_pm_amplitude_s == 0.0) return 0.0;
    return ref_pm_amplitude_s * $sin(2.0 * 3.14159265358979323846 * ref_pm_frequency_hz * time_s);
  endfunction

  // The next rising edge is planned at the falling edge, so a step or a new f_ref_hz set
  // within the high half of a cycle applies to the next edge.
  initial begin
    real board_time;
    real edge_time;
    ref_clk = 1'b0;
    fb = 1'b0;
    ck_sd = 1'b0;
    early = 1'b0;
    forever begin
      wait (bias_en === 1'b1);
      board_time = now_s();
      while (bias_en === 1'b1) begin
        board_time = board_time + 1.0 / f_ref_hz;
        edge_time = board_time + modulation(board_time) + reference_step_s + receiver_delay_s
                    + gaussian(RECEIVER_STREAM, receiver_jitter_s);
        next_ref_s = edge_time;
        if (edge_time > now_s()) #((edge_time - now_s()) / FEMTO);
        if (bias_en !== 1'b1) break;
        if (!table_loaded[0]) $fatal(1, "rioma_plant: ref runs before a table is loaded");
        ref_clk = 1'b1;
        ref_rise_s = edge_time;
        ref_ideal_s = board_time;
        ref_cycles++;
        #(detector_delay_s / FEMTO);
        decide(edge_time);
        #((0.5 / f_ref_hz - detector_delay_s) / FEMTO);
        ref_clk = 1'b0;
      end
      ref_clk = 1'b0;
    end
  end

  // DETECTOR
  // The fb rise nearest the ref edge is paired with it. One that has not happened yet is
  // predicted from the DCO's state and its present frequency. The DCO jitter of a cycle is
  // drawn at its start, and a code that the ck_sd stage changes before that rise moves it by
  // under a femtosecond, because the detector decides within the detector delay of the edge.
  task decide(input real ref_edge_s);
    real best;
    real best_edge;
    real decision;
    bit coin;

    if (!running || frequency <= 0.0) return;
    advance_to(now_s());
    best_edge = phase_time + span_to(DIVIDE);
    best = best_edge + divider_delay_s + next_divider_jitter;
    if (last_rise >= 0.0 && magnitude(last_rise - ref_edge_s) < magnitude(best - ref_edge_s)) begin
      best = last_rise;
      best_edge = last_edge;
    end
    if (previous_rise >= 0.0 && magnitude(previous_rise - ref_edge_s) < magnitude(best - ref_edge_s)) begin
      best = previous_rise;
      best_edge = previous_edge;
    end

    phase_error_s = best - ref_edge_s;
    paired_fb_rise_s = best;
    paired_dco_edge_s = best_edge;
    // The coin is tossed on every decision, so that runs with and without a stimulus stay
    // aligned draw for draw.
    // The latch keeps its last decision through weak inputs, so a decision only turns once the
    // input is half the hysteresis past the offset on the other side.
    decision = phase_error_s + detector_offset_s + gaussian(DETECTOR_STREAM, detector_noise_s);
    coin = (detector_aperture_s > 0.0) ? coin_toss() : 1'b0;
    if (magnitude(decision) < 0.5 * detector_aperture_s) early = coin;
    else if (early) early = decision < 0.5 * detector_hysteresis_s;
    else early = decision < -0.5 * detector_hysteresis_s;
  endtask

endmodule
