// Minimal event-driven plant around rioma_ctrl: reference, detector, DCO table and divider.
`timescale 1fs/1fs

module rioma_plant (
  input  logic bias_en,
  input  logic [3:0] band,
  input  logic [14:0] fine_t,
  input  logic [3:0] fine_b,
  output logic ref_clk,
  output logic fb,
  output logic early
);

  // SETTINGS
  real table_blend = 0.0;
  real f_ref_hz = 100.0e6;
  real ref_pm_amplitude_s = 0.0;
  real ref_pm_frequency_hz = 0.0;
  real receiver_delay_s = 0.0;
  real receiver_jitter_s = 0.0;
  real detector_offset_s = 0.0;
  real detector_noise_s = 0.0;
  real detector_aperture_s = 0.0;
  real divider_delay_s = 0.0;
  real divider_jitter_s = 0.0;
  real dco_cycle_jitter_s = 0.0;
  int seed = 1;

  // OBSERVATIONS
  real phase_error_s = 0.0;
  real dco_frequency_hz = 0.0;
  int ref_cycles = 0;

  localparam real FEMTO = 1.0e15;
  localparam real DETECTOR_DELAY_S = 0.5e-9;

  real frequency [2][16][256];
  bit loaded_first = 1'b0;
  bit loaded_second = 1'b0;
  real phase = 0.0;            // DCO cycles since the last fb rising edge
  realtime phase_time = 0.0;
  realtime last_fb_rise = -1.0e9;
  realtime reference_step = 0.0;
  int generation = 0;

  // TABLES
  real end_low [16];
  real end_high [16];
  bit have_low [16];
  bit have_high [16];
  real curve [16][5];
  int points [16];
  int curve_bands [16];

  // Every band has fine 0 and 255. The curve between them is taken from the bands that have
  // fine 0, 64, 128, 192 and 255, interpolated in band.
  task automatic load_table(input string path, input int slot);
    int file;
    int status;
    int band_index;
    int fine;
    real f_hz;
    string line;
    int rows = 0;
    int curve_count = 0;

    if (slot < 0 || slot > 1) $fatal(1, "rioma_plant: slot %0d", slot);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rioma_plant: cannot open %s", path);
    foreach (have_low[index]) begin
      have_low[index] = 0;
      have_high[index] = 0;
      points[index] = 0;
    end
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0 || line == "\n" || line.len() == 0) continue;
      if (line.substr(0, 3) == "band") continue;
      status = $sscanf(line, "%d,%d,%f", band_index, fine, f_hz);
      if (status != 3 || band_index < 0 || band_index > 15 || fine < 0 || fine > 255
          || f_hz < 1.0e9 || f_hz > 10.0e9)
        $fatal(1, "rioma_plant: %s has a garbled line: %s", path, line);
      rows++;
      if (fine == 0) begin
        end_low[band_index] = f_hz;
        have_low[band_index] = 1;
      end
      if (fine == 255) begin
        end_high[band_index] = f_hz;
        have_high[band_index] = 1;
      end
      if (fine % 64 == 0 || fine == 255) begin
        curve[band_index][fine == 255 ? 4 : fine / 64] = f_hz;
        points[band_index]++;
      end
    end
    $fclose(file);

    for (int index = 0; index < 16; index++) begin
      if (!have_low[index] || !have_high[index])
        $fatal(1, "rioma_plant: %s lacks band %0d at fine 0 or 255", path, index);
      if (points[index] == 5) begin
        curve_bands[curve_count] = index;
        curve_count++;
      end
    end
    if (curve_count == 0) $fatal(1, "rioma_plant: %s has no band with five fine codes", path);

    for (int index = 0; index < 16; index++) begin
      int lower = curve_bands[0];
      int upper = curve_bands[curve_count - 1];
      real weight;
      for (int k = 0; k < curve_count; k++) begin
        if (curve_bands[k] <= index) lower = curve_bands[k];
        if (curve_bands[curve_count - 1 - k] >= index) upper = curve_bands[curve_count - 1 - k];
      end
      weight = upper == lower ? 0.0 : real'(index - lower) / real'(upper - lower);
      for (int code = 0; code < 256; code++) begin
        int segment = code >= 192 ? 3 : code / 64;
        real start = segment * 64.0;
        real stop = segment == 3 ? 255.0 : start + 64.0;
        real along = (code - start) / (stop - start);
        real shape_lower = fraction_of(curve[lower][segment], curve[lower][segment + 1],
                                       curve[lower][0], curve[lower][4], along);
        real shape_upper = fraction_of(curve[upper][segment], curve[upper][segment + 1],
                                       curve[upper][0], curve[upper][4], along);
        real shape = (1.0 - weight) * shape_lower + weight * shape_upper;
        frequency[slot][index][code] = end_low[index] + (end_high[index] - end_low[index]) * shape;
      end
    end
    if (slot == 0) loaded_first = 1'b1;
    else loaded_second = 1'b1;
    $display("rioma_plant: %s, %0d rows, slot %0d", path, rows, slot);
  endtask

  // Share of the whole fine swing reached inside one segment of a five-point curve.
  function automatic real fraction_of(input real segment_start, input real segment_stop,
                                      input real first, input real last, input real along);
    return (segment_start + (segment_stop - segment_start) * along - first) / (last - first);
  endfunction

  // REFERENCE
  initial begin
    ref_clk = 1'b0;
    forever begin
      if (!bias_en) begin
        ref_clk = 1'b0;
        wait (bias_en === 1'b1);
      end
      #(0.5 * FEMTO / f_ref_hz);
      ref_clk = 1'b1;
      #(0.5 * FEMTO / f_ref_hz);
      ref_clk = 1'b0;
    end
  end

  // OSCILLATOR
  function automatic real present_frequency();
    int units = 0;
    int code;
    for (int unit = 0; unit < 15; unit++) units += fine_t[unit] === 1'b1;
    code = 16 * units + fine_b;
    if ($isunknown(band) || $isunknown(fine_t) || $isunknown(fine_b)) return dco_frequency_hz;
    if (!loaded_first) $fatal(1, "rioma_plant: no DCO table in slot 0");
    if (table_blend == 0.0 || !loaded_second) return frequency[0][band][code];
    return (1.0 - table_blend) * frequency[0][band][code] + table_blend * frequency[1][band][code];
  endfunction

  task automatic advance();
    phase += dco_frequency_hz * ($realtime - phase_time) / FEMTO;
    phase_time = $realtime;
  endtask

  task automatic schedule();
    real next = phase < 16.0 ? 16.0 : 32.0;
    generation++;
    if (dco_frequency_hz <= 0.0) return;
    fork
      edge_after((next - phase) / dco_frequency_hz * FEMTO, generation);
    join_none
  endtask

  task automatic edge_after(input real delay, input int ticket);
    #(delay);
    if (ticket == generation) begin
      advance();
      if (phase >= 31.999) begin
        phase = 0.0;
        fb = 1'b1;
        last_fb_rise = $realtime;
      end else begin
        phase = 16.0;
        fb = 1'b0;
      end
      schedule();
    end
  endtask

  task automatic retune();
    advance();
    dco_frequency_hz = present_frequency();
    schedule();
  endtask

  initial begin
    fb = 1'b0;
    phase = 16.0;
    wait (loaded_first);
    dco_frequency_hz = present_frequency();
    phase_time = $realtime;
    schedule();
  end

  always @(band or fine_t or fine_b) if (loaded_first) retune();

  // DETECTOR
  always @(posedge ref_clk) begin
    realtime next_rise;
    real error;
    real noise;
    ref_cycles++;
    if (loaded_first) begin
      retune();
      next_rise = $realtime + (32.0 - phase) / dco_frequency_hz * FEMTO;
      if ($realtime - last_fb_rise < next_rise - $realtime) error = (last_fb_rise - $realtime) / FEMTO;
      else error = (next_rise - $realtime) / FEMTO;
      phase_error_s = error + divider_delay_s - receiver_delay_s;
      noise = detector_noise_s * $dist_normal(seed, 0, 1000000) / 1.0e6;
      early <= #(DETECTOR_DELAY_S * FEMTO) (phase_error_s + detector_offset_s + noise) < 0.0;
    end
  end

  initial early = 1'b0;

endmodule
