// Behavioural DCO and divide-by-32 for the settling run, fitted to the corner's own DCO runs.
`timescale 1fs/1fs

module rioma_oscillator_cosim (
  input  logic [3:0] band,
  input  logic [14:0] fine_t,
  input  logic [3:0] fine_b,
  output logic fb,
  output logic fbb,
  output logic fitted                     // low when the codes leave the fitted band
);

  localparam int DIVIDE = 32;
  localparam real FEMTO = 1e-15;

  int fitted_band;
  real center;                            // fine level of the fit's centre
  real frequency_center;                  // Hz at the centre
  real slope;                             // Hz a LSB
  real curve;                             // Hz a LSB squared
  real divider_delay;                     // tank crossing to the fb event, s
  real skew;                              // fbb edge after fb edge, s
  real first_edge;                        // first fb rise that the phase is set for, s
  real hold;                              // codes are ignored before this time, s
  int start_code;

  real phase;                             // oscillator cycles
  real frequency;                         // Hz
  realtime updated;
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

  // FIT FROM THE BENCH
  initial begin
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
    first_edge = required("first_edge_s");
    hold = required("hold_s");
    start_code = int'(required("start_code"));

    // The phase is set so that the tank crossing of the first rise falls at first_edge less
    // the divider delay, with the start code held until then.
    frequency = tuning(start_code);
    phase = -(first_edge - divider_delay) * frequency;
    phase = phase - DIVIDE * $floor(phase / DIVIDE);
    phase = phase - DIVIDE;
    updated = 0;
  end

  // CODE CHANGES
  always @(band or fine_t or fine_b) begin
    if ($realtime * FEMTO >= hold) begin
      phase = phase + ($realtime - updated) * FEMTO * frequency;
      updated = $realtime;
      if ((^{band, fine_t, fine_b}) === 1'bx || int'(band) != fitted_band) begin
        if (fitted) $display("Error: rioma_oscillator_cosim left band %0d at %0t fs", fitted_band, $realtime);
        fitted = 1'b0;
      end else begin
        frequency = tuning(fine_code(fine_t, fine_b));
      end
      -> retune;
    end
  end

  // HALF CYCLES OF FB
  initial begin : divider
    real target;
    real wait_time;
    #0;
    forever begin
      target = DIVIDE / 2 * ($floor((phase + 1e-9) / (DIVIDE / 2)) + 1);
      wait_time = (target - phase) / frequency / FEMTO;
      fork
        #(wait_time) begin
          phase = target;
          updated = $realtime;
          if (fitted) begin
            if ((int'($floor(target / (DIVIDE / 2))) % 2) == 0) begin
              fb <= #(divider_delay / FEMTO) 1'b1;
              fbb <= #((divider_delay + skew) / FEMTO) 1'b0;
            end else begin
              fb <= #(divider_delay / FEMTO) 1'b0;
              fbb <= #((divider_delay + skew) / FEMTO) 1'b1;
            end
          end
        end
        @(retune);
      join_any
      disable fork;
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
  output logic [7:0] code,
  output logic [7:0] integral,
  output logic preset_loaded
);

  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;

  rioma_cosim logic_shell (
    .clk(clk),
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

  rioma_oscillator_cosim oscillator (
    .band(band),
    .fine_t(fine_t),
    .fine_b(fine_b),
    .fb(fb),
    .fbb(fbb),
    .fitted(fitted)
  );

endmodule
