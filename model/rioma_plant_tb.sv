// Known-answer checks of the real-number plant.
`timescale 1fs/1fs

module rioma_plant_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real INDUCTANCE = 1.0e-9;
  localparam real FIXED_CAPACITANCE = 2.2e-12;
  localparam real BAND_CAPACITANCE = 62.0e-15;
  localparam real LSB_CAPACITANCE = 0.62e-15;
  localparam real BOW_CAPACITANCE = 1.2e-15;   // varactor bow at mid-code, about 2 LSB
  localparam real PICO = 1.0e-12;

  logic bias_en = 1'b0;
  logic [3:0] band = 4'd7;
  logic [14:0] fine_t = '0;
  logic [3:0] fine_b = 4'd0;
  logic ref_clk;
  logic fb;
  logic ck_sd;
  logic early;

  rioma_plant plant (.*);

  // CHECKS
  int passes = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passes++;
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // CODES AND THE KNOWN TANK
  function automatic real tank_frequency(input int b, input int c, input real scale);
    real capacitance;
    capacitance = FIXED_CAPACITANCE + b * BAND_CAPACITANCE + c * LSB_CAPACITANCE
                  + BOW_CAPACITANCE * c * (255 - c) / (127.5 * 127.5);
    return scale / (2.0 * PI * $sqrt(INDUCTANCE * capacitance));
  endfunction

  task automatic set_code(input int b, input int c);
    band = 4'(b);
    for (int unit = 0; unit < 15; unit++) fine_t[unit] = unit < c / 16;
    fine_b = 4'(c % 16);
    #1;
  endtask

  // Profile bands carry five codes, some bands two and the rest the mid-code alone.
  task automatic write_table(input string path, input real scale);
    int file;
    file = $fopen(path, "w");
    $fwrite(file, "# known tank, scale %.2f\n", scale);
    $fwrite(file, "band,fine,f_hz\n");
    for (int b = 0; b < 16; b++)
      if (b == 0 || b == 7 || b == 15)
        for (int c = 0; c < 320; c += 64)
          $fwrite(file, "%0d,%0d,%.3f\n", b, (c > 255) ? 255 : c,
                  tank_frequency(b, (c > 255) ? 255 : c, scale));
      else if (b == 3 || b == 10) begin
        $fwrite(file, "%0d,%0d,%.3f\n", b, 0, tank_frequency(b, 0, scale));
        $fwrite(file, "%0d,%0d,%.3f\n", b, 255, tank_frequency(b, 255, scale));
      end else
        $fwrite(file, "%0d,%0d,%.3f\n", b, 128, tank_frequency(b, 128, scale));
    $fclose(file);
  endtask

  // Places fb's next rise at an offset from the next ref edge and returns the decision.
  task automatic decide_at(input real offset_s, output logic decision, output real error_s);
    @(negedge ref_clk);
    #1000;
    plant.place_feedback(plant.next_ref_s + offset_s);
    @(posedge ref_clk);
    #((plant.detector_delay_s + 10.0 * PICO) / 1.0e-15);
    decision = early;
    error_s = plant.phase_error_s;
  endtask

  // Variance of the DCO's period over count fb cycles, and the mean period.
  task automatic measure_increments(input int count, output real variance, output real period);
    real last;
    real sum;
    real square;
    real step;
    @(posedge fb);
    last = plant.last_edge;
    sum = 0.0;
    square = 0.0;
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge fb);
      step = plant.last_edge - last - 32.0 / plant.dco_frequency_hz;
      last = plant.last_edge;
      sum += step;
      square += step * step;
    end
    variance = square / count - (sum / count) ** 2;
    period = 32.0 / plant.dco_frequency_hz + sum / count;
  endtask

  string work;
  string table_path;
  string blend_path;
  string failing_table;
  real expected;
  real worst;
  real error_s;
  real first_error;
  real drift;
  real rise_times [4];
  int rises;
  int cycles_before;
  int highs;
  logic decision;

  always @(posedge fb) begin
    if (rises < 4) rise_times[rises] = $realtime * 1.0e-15;
    rises++;
  end

  // A record of the DCO's periods for the spectrum of its noise, read by tests/test_model.py.
  task automatic write_periods(input string path, input int count);
    int file;
    real last;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    @(posedge fb);
    last = plant.last_edge;
    repeat (count) begin
      @(posedge fb);
      $fwrite(file, "%.6e\n", plant.last_edge - last - 32.0 / plant.dco_frequency_hz);
      last = plant.last_edge;
    end
    $fclose(file);
  endtask

  // Span from the DCO edge behind an fb rise, where the code changes, to the edge behind the
  // 20th rise after it, with the code settled for 100 ns before.
  task automatic span_after_step(input int from_code, input int to_code, input real settle_s,
                                 output real span_s);
    real step_edge;
    plant.tank_settle_s = settle_s;
    set_code(7, from_code);
    #100000000;
    @(posedge fb);
    step_edge = plant.last_edge;
    set_code(7, to_code);
    repeat (20) @(posedge fb);
    span_s = plant.last_edge - step_edge;
    plant.tank_settle_s = 0.0;
  endtask

  real instant_s;
  real settled_s;
  real lag_s;
  real expected_lag_s;
  real frequency_before;
  real frequency_after;

  string periods_path;

  initial begin
    if ($value$plusargs("periods=%s", periods_path)) begin
      if (!$value$plusargs("work=%s", work)) work = "build/model";
      write_table({work, "/plant_table.csv"}, 1.0);
      plant.load_table({work, "/plant_table.csv"}, 0);
      set_code(7, 128);
      plant.dco_cycle_jitter_s = 0.08 * PICO;
      if (!$value$plusargs("flicker_corner_hz=%f", plant.dco_flicker_corner_hz)) plant.dco_flicker_corner_hz = 0.0;
      bias_en = 1'b1;
      write_periods(periods_path, 32768);
      $finish;
    end
    if ($value$plusargs("table=%s", failing_table)) begin
      plant.load_table(failing_table, 0);
      $display("table %s loaded", failing_table);
      $finish;
    end
    if (!$value$plusargs("work=%s", work)) work = "build/model";
    table_path = {work, "/plant_table.csv"};
    blend_path = {work, "/plant_table_warm.csv"};
    write_table(table_path, 1.0);
    write_table(blend_path, 0.99);

    // TABLE FIT
    plant.load_table(table_path, 0);
    worst = 0.0;
    for (int b = 0; b < 16; b++)
      for (int c = 0; c < 256; c += 5) begin
        expected = tank_frequency(b, c, 1.0);
        if (magnitude(plant.frequency_table[0][b][c] / expected - 1.0) > worst)
          worst = magnitude(plant.frequency_table[0][b][c] / expected - 1.0);
      end
    check("table fit follows 1/sqrt(LC) in bands of one, two and five codes", worst < 4.0e-5,
          $sformatf("worst relative error %g", worst));

    set_code(5, 200);
    expected = tank_frequency(5, 200, 1.0);
    check("fine_code and dco_frequency_hz follow the banks",
          plant.fine_code == 200 && magnitude(plant.dco_frequency_hz / expected - 1.0) < 4.0e-5,
          $sformatf("code %0d, %g Hz against %g", plant.fine_code, plant.dco_frequency_hz, expected));

    set_code(5, 201);
    check("a rising code lowers the frequency", plant.dco_frequency_hz < expected,
          $sformatf("%g Hz after %g", plant.dco_frequency_hz, expected));

    // TABLE BLEND
    plant.load_table(blend_path, 1);
    plant.table_blend = 0.25;
    #1;
    expected = 0.75 * plant.frequency_table[0][5][201] + 0.25 * plant.frequency_table[1][5][201];
    check("table_blend mixes the two slots",
          magnitude(plant.dco_frequency_hz / expected - 1.0) < 1.0e-9
          && magnitude(plant.frequency_table[1][5][201] / plant.frequency_table[0][5][201] - 0.99) < 1.0e-6,
          $sformatf("%g Hz against %g", plant.dco_frequency_hz, expected));
    plant.table_blend = 0.0;

    // DIVIDER
    set_code(7, 128);
    plant.divider_delay_s = 40.0 * PICO;
    bias_en = 1'b1;
    rises = 0;
    wait (rises == 4);
    expected = 32.0 / tank_frequency(7, 128, 1.0);
    check("fb rises every 32 DCO cycles",
          magnitude(rise_times[3] - rise_times[2] - expected) < 3.0e-15
          && magnitude(rise_times[2] - rise_times[1] - expected) < 3.0e-15,
          $sformatf("%g s and %g s against %g s", rise_times[3] - rise_times[2],
                    rise_times[2] - rise_times[1], expected));

    rises = 0;
    cycles_before = plant.ref_cycles;
    repeat (200) @(posedge ref_clk);
    expected = 200.0 * 10.0e-9 * tank_frequency(7, 128, 1.0) / 32.0;
    check("fb edge count follows the DCO over 200 ref cycles",
          magnitude(rises - expected) <= 1.0 && plant.ref_cycles - cycles_before == 200,
          $sformatf("%0d fb rises against %.2f, %0d ref cycles", rises, expected,
                    plant.ref_cycles - cycles_before));

    // DETECTOR SIGN
    decide_at(-5.0 * PICO, decision, error_s);
    check("early is high when fb leads by 5 ps",
          decision === 1'b1 && magnitude(error_s + 5.0 * PICO) < 2.0e-15,
          $sformatf("early %b, error %g s", decision, error_s));
    decide_at(5.0 * PICO, decision, error_s);
    check("early is low when fb lags by 5 ps",
          decision === 1'b0 && magnitude(error_s - 5.0 * PICO) < 2.0e-15,
          $sformatf("early %b, error %g s", decision, error_s));

    plant.detector_offset_s = 10.0 * PICO;
    decide_at(-5.0 * PICO, decision, error_s);
    check("an offset of 10 ps turns a 5 ps lead late", decision === 1'b0,
          $sformatf("early %b", decision));
    plant.detector_offset_s = -10.0 * PICO;
    decide_at(5.0 * PICO, decision, error_s);
    check("an offset of -10 ps turns a 5 ps lag early", decision === 1'b1,
          $sformatf("early %b", decision));
    plant.detector_offset_s = 0.0;

    // APERTURE
    plant.detector_aperture_s = 20.0 * PICO;
    highs = 0;
    for (int trial = 0; trial < 100; trial++) begin
      decide_at(-5.0 * PICO, decision, error_s);
      highs += decision;
    end
    check("decisions inside the aperture are random", highs > 30 && highs < 70,
          $sformatf("early high %0d times in 100", highs));
    decide_at(-15.0 * PICO, decision, error_s);
    check("a lead outside the aperture is early", decision === 1'b1, $sformatf("early %b", decision));
    plant.detector_aperture_s = 0.0;

    // HYSTERESIS
    plant.detector_hysteresis_s = 4.0 * PICO;
    decide_at(-5.0 * PICO, decision, error_s);
    decide_at(1.0 * PICO, decision, error_s);
    check("inside the hysteresis an early decision holds", decision === 1'b1, $sformatf("early %b", decision));
    decide_at(3.0 * PICO, decision, error_s);
    check("past half the hysteresis a lag turns late", decision === 1'b0, $sformatf("early %b", decision));
    decide_at(-1.0 * PICO, decision, error_s);
    check("inside the hysteresis a late decision holds", decision === 1'b0, $sformatf("early %b", decision));
    plant.detector_hysteresis_s = 0.0;

    // REFERENCE STEP
    decide_at(0.0, decision, error_s);
    first_error = plant.phase_error_s;
    plant.step_reference(20.0 * PICO);
    @(posedge ref_clk);
    #((plant.detector_delay_s + 10.0 * PICO) / 1.0e-15);
    drift = 32.0 / tank_frequency(7, 128, 1.0) - 10.0e-9;
    check("a positive reference step delays ref",
          magnitude(plant.phase_error_s - first_error - drift + 20.0 * PICO) < 3.0e-15,
          $sformatf("error moved %g s, expected %g s", plant.phase_error_s - first_error,
                    drift - 20.0 * PICO));

    // NEAREST PAIR
    decide_at(-4.9e-9, decision, error_s);
    check("fb 4.9 ns ahead pairs with this ref edge", decision === 1'b1 && error_s < -4.8e-9,
          $sformatf("early %b, error %g s", decision, error_s));

    // UNKNOWN CODES
    fine_b = 4'bx01x;
    #1;
    check("unknown bank pins are counted", plant.code_unknowns > 0,
          $sformatf("%0d unknown updates", plant.code_unknowns));
    set_code(7, 128);

    // TANK SETTLING
    // A lag of tau loses (f_after - f_before) tau cycles against an instant change, so a step
    // up in frequency delays the later edges and a step down advances them.
    for (int to_code = 64; to_code <= 192; to_code += 128) begin
      frequency_before = plant.frequency_table[0][7][128];
      frequency_after = plant.frequency_table[0][7][to_code];
      span_after_step(128, to_code, 0.0, instant_s);
      span_after_step(128, to_code, 1.0e-9, settled_s);
      lag_s = settled_s - instant_s;
      expected_lag_s = (frequency_after - frequency_before) * 1.0e-9 / frequency_after;
      check($sformatf("a tank lag of 1 ns moves the edges by (f1 - f0) tau / f1 after a step to code %0d",
                      to_code), magnitude(lag_s / expected_lag_s - 1.0) < 0.01,
            $sformatf("%g s against %g s", lag_s, expected_lag_s));
    end
    set_code(7, 128);

    // IDEAL DAC
    plant.ideal_level = 100.25;
    plant.ideal_dac = 1'b1;
    #1;
    expected = 0.75 * plant.frequency_table[0][7][100] + 0.25 * plant.frequency_table[0][7][101];
    check("the ideal DAC interpolates the frequency between the codes around its level",
          magnitude(plant.dco_frequency_hz / expected - 1.0) < 1.0e-12 && plant.fine_code == 128,
          $sformatf("%g Hz against %g, code %0d", plant.dco_frequency_hz, expected, plant.fine_code));
    plant.ideal_dac = 1'b0;
    #1;
    check("the banks drive the DCO again without the ideal DAC",
          magnitude(plant.dco_frequency_hz / plant.frequency_table[0][7][128] - 1.0) < 1.0e-12,
          $sformatf("%g Hz", plant.dco_frequency_hz));

    // DCO NOISE
    plant.dco_cycle_jitter_s = 0.1 * PICO;
    measure_increments(4096, first_error, drift);
    expected = (0.1 * PICO) ** 2 * drift * 100.0e6;
    check("white FM gives its rms over a reference period", magnitude(first_error / expected - 1.0) < 0.08,
          $sformatf("variance %g s^2 against %g", first_error, expected));
    plant.dco_cycle_jitter_s = 0.0;

    // BIAS DOWN
    bias_en = 1'b0;
    cycles_before = plant.ref_cycles;
    rises = 0;
    #100000000;
    check("ref and fb stop with the bias down", plant.ref_cycles == cycles_before && rises == 0
          && ref_clk === 1'b0 && fb === 1'b0,
          $sformatf("%0d ref edges, %0d fb rises", plant.ref_cycles - cycles_before, rises));
    bias_en = 1'b1;
    repeat (3) @(posedge ref_clk);
    check("ref restarts with the bias", plant.ref_cycles == cycles_before + 3, "no ref edge");

    $display("DONE %0d passed, %0d failed", passes, failures);
    $finish;
  end

  initial begin
    #1000000000000;
    $display("FAIL plant testbench timed out");
    $finish;
  end

endmodule
