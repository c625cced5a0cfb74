// Lock and loss-of-lock detection over 128-cycle windows in the tracking gear.
module rioma_lock_detect
  import rioma_pkg::*;
(
  input  logic clk,
  input  logic reset_n,
  input  logic active,                        // tracking gear in force
  input  logic early,                         // falling-edge sample of the detector
  input  logic [LEVEL_BITS-1:0] integral,
  input  logic [9:0] edge_count,
  input  logic [5:0] lock_run,                // equal decisions that spoil a window
  input  logic [5:0] loss_run,                // equal decisions that lose lock
  input  logic [3:0] count_tolerance,         // fb edges either side of 256

  output logic edge_clear,                    // window starts with this cycle's edges
  output logic window_end,
  output logic lock,
  output logic loss,                          // one-cycle pulse, only after lock
  output logic drop,                          // the same for a long run
  output logic rail                           // integrator within an LSB of either end
);

  localparam int MOVE_WIDTH = 8 + MOVE_BITS;

  logic started;
  logic [6:0] window_cycle;
  logic decision;                             // rising-edge copy of early
  logic decision_previous;
  logic [7:0] early_count;
  logic [5:0] run;
  logic long_run;
  logic good_window;
  logic [MOVE_WIDTH-1:0] window_start;
  logic [MOVE_WIDTH-1:0] movement;            // integrator less window start, a cycle late
  logic count_ok;
  logic early_ok;
  logic move_ok;
  logic window_ok;
  logic [5:0] next_run;

  // WINDOW TESTS
  // The movement is taken over the window's first 127 cycles, because it is registered.
  assign window_end = started && window_cycle == 7'd0;
  assign move_ok = $signed(movement) >= -MOVE_LIMIT && $signed(movement) <= MOVE_LIMIT;
  assign early_ok = early_count >= 8'(EARLY_LOW) && early_count <= 8'(EARLY_HIGH);
  assign count_ok = edge_count >= 10'(WINDOW_EDGES) - 10'(count_tolerance)
                    && edge_count <= 10'(WINDOW_EDGES) + 10'(count_tolerance);
  assign window_ok = count_ok && early_ok && move_ok && !long_run;
  assign next_run = (started && decision == decision_previous) ? (run == 6'h3f ? run : run + 6'd1)
                                                               : 6'd1;
  assign edge_clear = active && (!started || window_end);
  assign rail = integral[LEVEL_BITS-1:FRACTION_BITS] == 8'd0
                || integral[LEVEL_BITS-1:FRACTION_BITS] == 8'hff;

  always_ff @(posedge clk) begin
    decision <= early;
    movement <= integral[LEVEL_BITS-1:LEVEL_BITS-MOVE_WIDTH] - window_start;
  end

  // WINDOWS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      started <= 1'b0;
      window_cycle <= 7'd0;
      early_count <= 8'd0;
      decision_previous <= 1'b0;
      run <= 6'd0;
      long_run <= 1'b0;
      good_window <= 1'b0;
      window_start <= '0;
      lock <= 1'b0;
      loss <= 1'b0;
      drop <= 1'b0;
    end else if (!active) begin
      started <= 1'b0;
      window_cycle <= 7'd0;
      run <= 6'd0;
      good_window <= 1'b0;
      lock <= 1'b0;
      loss <= 1'b0;
      drop <= 1'b0;
    end else begin
      started <= 1'b1;
      window_cycle <= window_cycle + 7'd1;
      decision_previous <= decision;
      run <= next_run;
      loss <= 1'b0;
      drop <= 1'b0;

      if (!started || window_end) begin
        window_start <= integral[LEVEL_BITS-1:LEVEL_BITS-MOVE_WIDTH];
        early_count <= 8'(decision);
        long_run <= next_run >= lock_run;
      end else begin
        early_count <= early_count + 8'(decision);
        if (next_run >= lock_run) long_run <= 1'b1;
      end

      // Two good windows in a row give lock. After that a long run drops it, and a wrong
      // count of fb edges or a rail loses it, which restarts the search.
      if (window_end) begin
        good_window <= window_ok;
        if (!lock && good_window && window_ok) lock <= 1'b1;
        if (lock && !count_ok) begin
          lock <= 1'b0;
          loss <= 1'b1;
        end
      end
      if (lock && next_run >= loss_run) begin
        lock <= 1'b0;
        drop <= 1'b1;
      end
      if (lock && rail) begin
        lock <= 1'b0;
        loss <= 1'b1;
      end
    end

endmodule
