// Behavioural DCO and divide-by-32 for the settling run, fitted to the corner's own DCO runs.
`timescale 1fs/1fs

module rioma_oscillator_cosim (
  input  logic [3:0] band,
  input  logic [14:0] fine_t,
  input  logic [3:0] fine_b,
  output logic fb,
  output logic fbb,
  output logic ck_sd,                     // DCO/8
  output logic fitted                     // low when the codes leave the fitted band
);

  localparam int DIVIDE = 32;
  localparam real HALF = DIVIDE / 2;
  localparam real QUARTER_CLOCK = 4.0;    // DCO cycles between ck_sd edges
  localparam real FEMTO = 1e-15;
  localparam real SLACK = 1e-5;           // DCO cycles, above the rounding of a wait to 1 fs

  int fitted_band;
  real center;                            // fine level of the fit's centre
  real frequency_center;                  // Hz at the centre
  real slope;                             // Hz a LSB
  real curve;                             // Hz a LSB squared
  real divider_delay;                     // tank crossing to the fb event, s
  real skew;                              // fbb edge after fb edge, s
  real clock_phase;                       // DCO cycles from an fb rise's crossing to a ck_sd rise's, 0 to 8
  real first_edge;                        // first fb rise that the phase is set for, s
  real hold;                              // codes are ignored before this time, s
  int start_code;

  real phase;                             // oscillator cycles
  real frequency;                         // Hz
  realtime updated;
  real next_divide;                       // phase of the next fb half cycle
  real next_clock;                        // phase of the next ck_sd edge
  bit clock_rises;
  event retune;

  function automatic int fine_code(input logic [14:0] units, input logic [3:0] binary);
    int total = 0;
    for (int unit = 0; unit < 15; unit++) total += units[unit] ? 16 : 0;
    return total + binary;
  endfunction

  function automatic real tuning(input int code);
    real offset = code - center;
    return frequency_center + slope * offset + curve * offset * offset;
  endfunction

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("Error: rioma_oscillator_cosim has no +%s", name);
      fitted = 1'b0;
      return 0.0;
    end
    return value;
  endfunction

  task automatic advance();
    phase = phase + ($realtime - updated) * FEMTO * frequency;
    updated = $realtime;
  endtask

  // FIT FROM THE BENCH
  initial begin
    int clock_index;
    fitted = 1'b1;
    fb = 1'b0;
    fbb = 1'b1;
    fitted_band = int'(required("band"));
    center = required("center");
    frequency_center = required("f_hz");
    slope = required("slope_hz");
    curve = required("curve_hz");
    divider_delay = required("divider_delay_s");
    skew = required("skew_s");
    clock_phase = required("clock_phase");
    first_edge = required("first_edge_s");
    hold = required("hold_s");
    start_code = int'(required("start_code"));
    if (clock_phase < 0.0 || clock_phase >= 2 * QUARTER_CLOCK) begin
      $display("Error: rioma_oscillator_cosim has a ck_sd phase of %g DCO cycles", clock_phase);
      fitted = 1'b0;
    end

    // The phase is set so that the tank crossing of the first rise falls at first_edge less
    // the divider delay, with the start code held until then.
    frequency = tuning(start_code);
    phase = -(first_edge - divider_delay) * frequency;
    phase = phase - DIVIDE * $floor(phase / DIVIDE);
    phase = phase - DIVIDE;
    updated = 0;

    next_divide = HALF * ($floor(phase / HALF) + 1);
    clock_index = int'($floor((phase - clock_phase) / QUARTER_CLOCK)) + 1;
    next_clock = clock_phase + QUARTER_CLOCK * clock_index;
    clock_rises = clock_index % 2 == 0;
    ck_sd = !clock_rises;
  end

  // CODE CHANGES
  // The logic moves the fine code at ck_sd edges, so a change can fall on a boundary of
  // the divider. The boundaries are kept apart from the phase for that reason.
  always @(band or fine_t or fine_b) begin
    if ($realtime * FEMTO >= hold) begin
      advance();
      if ((^{band, fine_t, fine_b}) === 1'bx || int'(band) != fitted_band) begin
        if (fitted) $display("Error: rioma_oscillator_cosim left band %0d at %0t fs", fitted_band, $realtime);
        fitted = 1'b0;
      end else begin
        frequency = tuning(fine_code(fine_t, fine_b));
      end
      -> retune;
    end
  end

  // FB HALF CYCLES AND CK_SD EDGES
  initial begin : divider
    real target;
    real wait_time;
    #0;
    forever begin
      advance();
      target = next_divide < next_clock ? next_divide : next_clock;
      wait_time = (target - phase) / frequency / FEMTO;
      if (wait_time > 0.5) begin
        fork
          #(wait_time);
          @(retune);
        join_any
        disable fork;
        advance();
      end
      if (phase >= next_clock - SLACK) begin
        ck_sd = clock_rises;
        clock_rises = !clock_rises;
        next_clock = next_clock + QUARTER_CLOCK;
      end
      if (phase >= next_divide - SLACK) begin
        if (fitted) begin
          if ((int'($floor(next_divide / HALF)) % 2) == 0) begin
            fb <= #(divider_delay / FEMTO) 1'b1;
            fbb <= #((divider_delay + skew) / FEMTO) 1'b0;
          end else begin
            fb <= #(divider_delay / FEMTO) 1'b0;
            fbb <= #((divider_delay + skew) / FEMTO) 1'b1;
          end
        end
        next_divide = next_divide + HALF;
      end
    end
  end

endmodule

// Logic and fitted oscillator in one Icarus run, because ngspice's Icarus shim runs one VVP a process.
module rioma_settling_cosim (
  input  logic clk,                       // ref
  input  logic early,
  input  logic en,
  output logic fb,
  output logic fbb,
  output logic fitted,
  output logic decision,                  // early as the logic took it last
  output logic [7:0] code,
  output logic [7:0] integral,
  output logic preset_loaded
);

  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;
  logic ck_sd;

  rioma_cosim logic_shell (
    .clk(clk),
    .ck_sd(ck_sd),
    .fb(fb),
    .early(early),
    .en(en),
    .band(band),
    .fine_t(fine_t),
    .fine_b(fine_b),
    .code(code),
    .integral(integral),
    .preset_loaded(preset_loaded)
  );

  assign decision = logic_shell.controller.early_sample;

  rioma_oscillator_cosim oscillator (
    .band(band),
    .fine_t(fine_t),
    .fine_b(fine_b),
    .fb(fb),
    .fbb(fbb),
    .ck_sd(ck_sd),
    .fitted(fitted)
  );

endmodule

// Phase search of the detector through the divider's drivers, which halves a bracket of fb - ref every cycle.
module rioma_detector_search (
  input  logic clk,                       // ref
  input  logic early,
  output logic fb,
  output logic fbb
);

  localparam real FEMTO = 1e-15;
  localparam int MOST_CYCLES = 16;

  int cycles;                             // fb rises to place
  real expected [MOST_CYCLES];            // ref rises that fb is placed on, from the second, s
  real period;                            // s
  real lead;                              // fb event to fb's rise at the detector, s
  real skew;                              // fbb event after fb event, s
  real low;                               // fb - ref with early seen high, s
  real high;                              // fb - ref with early seen low, s
  real target;
  int placed;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "rioma_detector_search has no +%s", name);
    return value;
  endfunction

  initial begin
    fb = 1'b0;
    fbb = 1'b1;
    placed = 0;
    cycles = int'(required("cycles"));
    if (cycles < 1 || cycles > MOST_CYCLES) $fatal(1, "rioma_detector_search: %0d cycles", cycles);
    for (int index = 0; index < cycles; index++) expected[index] = required($sformatf("ref_%0d_s", index + 1));
    period = required("period_s");
    lead = required("lead_s");
    skew = required("skew_s");
    low = required("low_s");
    high = required("high_s");
    if (!(low < high) || period <= 0.0) $fatal(1, "rioma_detector_search: bracket %g to %g s", low, high);
    target = (low + high) / 2;
  end

  // NEXT FB EDGE
  // The decision on the edge just placed is in by ref's falling edge, half a period before
  // the next rise. Each rise is placed on the ref edges that the bench expects rather than on
  // ref's bridge, which would add up to a time step of placement error.
  always @(negedge clk) if (placed < cycles) begin
    real rise;
    if (placed > 0) begin
      if (early) low = target;
      else high = target;
      target = (low + high) / 2;
    end
    rise = expected[placed] + target - lead - $realtime * FEMTO;
    if (rise <= 0.0) $fatal(1, "rioma_detector_search: ref fell %g s after the rise it places fb on",
                            $realtime * FEMTO - expected[placed]);
    fb <= #(rise / FEMTO) 1'b1;
    fbb <= #((rise + skew) / FEMTO) 1'b0;
    fb <= #((rise + period / 2) / FEMTO) 1'b0;
    fbb <= #((rise + period / 2 + skew) / FEMTO) 1'b1;
    placed++;
  end

endmodule
