// Real-number reference, receiver, detector, DCO and divider around rioma_ctrl.
`timescale 1fs/1fs

module rioma_plant (
  input  logic bias_en,          // ref runs only while the bias is up
  input  logic [3:0] band,
  input  logic [14:0] fine_t,
  input  logic [3:0] fine_b,
  output logic ref_clk,          // squared reference at the detector and the logic
  output logic fb,               // divided oscillator, rising edge compared with ref
  output logic early             // detector decision, 1 when fb rose before ref
);

  localparam int BANDS = 16;
  localparam int CODES = 256;
  localparam real DIVIDE = 32.0;
  localparam real HALF = 16.0;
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
  real detector_delay_s = 300.0e-12; // ref edge to early
  real divider_delay_s = 0.0;
  real divider_jitter_s = 0.0;
  real dco_cycle_jitter_s = 0.0;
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
  // off leaves the others' sequences unchanged.
  localparam int RECEIVER_STREAM = 0;
  localparam int DETECTOR_STREAM = 1;
  localparam int APERTURE_STREAM = 2;
  localparam int DIVIDER_STREAM = 3;
  localparam int OSCILLATOR_STREAM = 4;
  longint unsigned streams [5];

  function automatic longint unsigned mix(input longint unsigned value);
    longint unsigned z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  task automatic reseed();
    for (int stream = 0; stream < 5; stream++)
      streams[stream] = mix({32'(seed), 32'(stream)});
  endtask

  function automatic real uniform(input int stream);
    longint unsigned bits;
    streams[stream] = streams[stream] + 64'h9e3779b97f4a7c15;
    bits = mix(streams[stream]) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input int stream);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(2.0 * 3.14159265358979323846 * uniform(stream));
  endfunction

  initial reseed();
  always @(seed) reseed();

  function automatic real now_s();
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

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real band_curve(input int b, input real code);
    int segment;
    if (point_counts[b] == 1) return point_values[b][0];
    segment = 0;
    while (segment < point_counts[b] - 2 && code > point_codes[b][segment + 1]) segment++;
    return point_values[b][segment] + (point_values[b][segment + 1] - point_values[b][segment])
           * (code - point_codes[b][segment]) / (point_codes[b][segment + 1] - point_codes[b][segment]);
  endfunction

  function automatic real offset_curve(input int b, input real code);
    int segment;
    if (point_counts[b] == 1) return point_offsets[0];
    segment = 0;
    while (segment < point_counts[b] - 2 && code > point_codes[b][segment + 1]) segment++;
    return point_offsets[segment] + (point_offsets[segment + 1] - point_offsets[segment])
           * (code - point_codes[b][segment]) / (point_codes[b][segment + 1] - point_codes[b][segment]);
  endfunction

  task automatic load_table(input string path, input int slot);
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
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                                || line[line.len() - 1] == " "))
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
        rest = "";
        fields = $sscanf(line, "%d,%d,%f%s", band_value, fine_value, frequency, rest);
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
  // The phase counts DCO cycles since the last rising edge of the divider's input. fb falls
  // at 16 and rises at 32. Every crossing is placed at its exact real time; the scheduler's
  // wake-up is only rounded to the femtosecond.
  real phase = HALF;
  real phase_time = 0.0;
  real frequency = 0.0;
  bit running = 1'b0;
  int generation = 0;                // invalidates a scheduled crossing when the DCO changes
  int epoch = 0;                     // invalidates pending fb edges when the bias drops
  real next_divider_jitter = 0.0;
  real last_rise = -1.0;             // fb rises, kept ahead of fb itself
  real last_edge = -1.0;             // the DCO edges behind them
  real previous_rise = -1.0;
  real previous_edge = -1.0;

  function automatic real bank_frequency();
    int units;
    if ($isunknown(band) || $isunknown(fine_t) || $isunknown(fine_b)) return -1.0;
    units = 0;
    for (int unit = 0; unit < 15; unit++) units += fine_t[unit];
    fine_code = 16 * units + fine_b;
    if (!table_loaded[0]) return 0.0;
    if (table_blend == 0.0) return frequency_table[0][band][fine_code];
    if (!table_loaded[1]) $fatal(1, "rioma_plant: table_blend set without a table in slot 1");
    return (1.0 - table_blend) * frequency_table[0][band][fine_code]
           + table_blend * frequency_table[1][band][fine_code];
  endfunction

  function automatic real next_boundary();
    return (phase < HALF) ? HALF : DIVIDE;
  endfunction

  function automatic real crossing_time();
    return phase_time + (next_boundary() - phase) / frequency;
  endfunction

  task automatic fb_edge(input int token, input real time_s, input logic level);
    if (time_s > now_s()) #((time_s - now_s()) / FEMTO);
    if (token == epoch) fb = level;
  endtask

  task automatic pass_boundary(input real time_s);
    real span;
    real boundary;
    boundary = next_boundary();
    phase_time = time_s;
    if (boundary == HALF) begin
      phase = HALF;
      fork
        fb_edge(epoch, time_s + divider_delay_s, 1'b0);
      join_none
    end else begin
      previous_rise = last_rise;
      previous_edge = last_edge;
      last_edge = time_s;
      last_rise = time_s + divider_delay_s + next_divider_jitter;
      fork
        fb_edge(epoch, last_rise, 1'b1);
      join_none
      next_divider_jitter = divider_jitter_s * gaussian(DIVIDER_STREAM);

      // White FM: the jitter that the next fb cycle accumulates is placed at its start.
      phase = 0.0;
      if (dco_cycle_jitter_s > 0.0) begin
        span = DIVIDE / frequency;
        phase = -frequency * dco_cycle_jitter_s * $sqrt(span * f_ref_hz) * gaussian(OSCILLATOR_STREAM);
      end
    end
  endtask

  task automatic advance_to(input real time_s);
    if (!running || frequency <= 0.0) return;
    while (crossing_time() <= time_s) pass_boundary(crossing_time());
    phase = phase + frequency * (time_s - phase_time);
    phase_time = time_s;
  endtask

  task automatic wait_crossing(input int token, input real time_s);
    if (time_s > now_s()) #((time_s - now_s()) / FEMTO);
    if (token != generation) return;
    advance_to(time_s);
    schedule();
  endtask

  task automatic schedule();
    generation++;
    if (!running || frequency <= 0.0) return;
    fork
      wait_crossing(generation, crossing_time());
    join_none
  endtask

  task automatic retune();
    real value;
    advance_to(now_s());
    value = bank_frequency();
    if (value < 0.0) code_unknowns++;
    else frequency = value;
    dco_frequency_hz = frequency;
    schedule();
  endtask

  always @(band, fine_t, fine_b, table_blend) retune();

  // The DCO starts with fb low, half a divided cycle before its first rise.
  always @(bias_en)
    if (bias_en === 1'b1) begin
      running = 1'b1;
      phase = HALF;
      phase_time = now_s();
      last_rise = -1.0;
      previous_rise = -1.0;
      next_divider_jitter = divider_jitter_s * gaussian(DIVIDER_STREAM);
      retune();
    end else begin
      running = 1'b0;
      epoch++;
      fb = 1'b0;
      schedule();
    end

  // Moves the DCO so that the next fb rise falls at the given time, one divided period
  // after a virtual previous rise.
  task automatic place_feedback(input real rise_s);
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
    epoch++;
    fb = phase < HALF;
    schedule();
  endtask

  // REFERENCE AND RECEIVER
  real reference_step_s = 0.0;

  task automatic step_reference(input real seconds);
    reference_step_s += seconds;
  endtask

  function automatic real modulation(input real time_s);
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
    early = 1'b0;
    forever begin
      wait (bias_en === 1'b1);
      board_time = now_s();
      while (bias_en === 1'b1) begin
        board_time = board_time + 1.0 / f_ref_hz;
        edge_time = board_time + modulation(board_time) + reference_step_s + receiver_delay_s
                    + receiver_jitter_s * gaussian(RECEIVER_STREAM);
        next_ref_s = edge_time;
        if (edge_time > now_s()) #((edge_time - now_s()) / FEMTO);
        if (bias_en !== 1'b1) break;
        if (!table_loaded[0]) $fatal(1, "rioma_plant: ref runs before a table is loaded");
        ref_clk = 1'b1;
        ref_rise_s = edge_time;
        ref_ideal_s = board_time;
        ref_cycles++;
        fork
          decide(edge_time);
        join_none
        #(0.5 / f_ref_hz / FEMTO);
        ref_clk = 1'b0;
      end
      ref_clk = 1'b0;
    end
  end

  // DETECTOR
  // The fb rise nearest the ref edge is paired with it. One that has not happened yet is
  // predicted from the DCO's state, which is exact because the codes change only at ref
  // edges and the DCO jitter of a cycle is drawn at its start.
  task automatic decide(input real ref_edge_s);
    real candidates [3];
    real edges [3];
    real best;
    real best_edge;
    real decision;

    if (ref_edge_s + detector_delay_s > now_s())
      #((ref_edge_s + detector_delay_s - now_s()) / FEMTO);
    if (!running || frequency <= 0.0) return;

    advance_to(now_s());
    candidates[0] = previous_rise;
    edges[0] = previous_edge;
    candidates[1] = last_rise;
    edges[1] = last_edge;
    edges[2] = phase_time + (DIVIDE - phase) / frequency;
    candidates[2] = edges[2] + divider_delay_s + next_divider_jitter;
    best = candidates[2];
    best_edge = edges[2];
    for (int index = 0; index < 2; index++)
      if (candidates[index] >= 0.0 && magnitude(candidates[index] - ref_edge_s) < magnitude(best - ref_edge_s)) begin
        best = candidates[index];
        best_edge = edges[index];
      end

    phase_error_s = best - ref_edge_s;
    paired_fb_rise_s = best;
    paired_dco_edge_s = best_edge;
    decision = phase_error_s + detector_offset_s + detector_noise_s * gaussian(DETECTOR_STREAM);
    if (magnitude(decision) < 0.5 * detector_aperture_s) early = uniform(APERTURE_STREAM) < 0.5;
    else early = decision < 0.0;
  endtask

endmodule
