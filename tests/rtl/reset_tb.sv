// Reset test of rioma_ctrl that fails on any unknown output bit.
`timescale 1ns/1ps

module reset_tb;
  import rioma_pkg::*;

  `include "check.svh"

  localparam int TRACK_LIMIT = TIMEOUT_CYCLES;  // cycles from enable to tracking
  localparam int TRACK_CYCLES = 300;            // run on in tracking

  // The bench drives ref, fb and early until the loop is closed around the plant.
  logic bench_clk;
  logic bench_fb;
  logic bench_early;
  logic closed = 1'b0;
  logic bias_en = 1'b0;
  logic plant_ref;
  logic plant_fb;
  logic plant_early;
  logic plant_ck_sd;
  logic bench_ck_sd = 1'b0;
  logic bench_ck_sd_running = 1'b0;     // a free-running ck_sd, not locked to the bench's ref

  logic clk;
  logic fb;
  logic early;
  logic ck_sd;
  logic en;
  logic reg_reset_n;
  logic reg_we;
  logic [3:0] reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;
  logic lock;
  logic cal_fail;

  string cases;
  int unknown_total = 0;
  int track_cycles = 0;

  assign clk = closed ? plant_ref : bench_clk;
  assign fb = closed ? plant_fb : bench_fb;
  assign early = closed ? plant_early : bench_early;
  assign ck_sd = closed ? plant_ck_sd : bench_ck_sd;

  always #1.27 if (bench_ck_sd_running) bench_ck_sd = !bench_ck_sd;

  rioma_plant plant (
    .bias_en(bias_en), .band(band), .fine_t(fine_t), .fine_b(fine_b),
    .ref_clk(plant_ref), .fb(plant_fb), .ck_sd(plant_ck_sd), .early(plant_early)
  );

  rioma_ctrl controller (
    .clk(clk), .ck_sd(ck_sd), .fb(fb), .early(early), .en(en), .reg_reset_n(reg_reset_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine_t(fine_t), .fine_b(fine_b), .lock(lock), .cal_fail(cal_fail)
  );

  function automatic int count_unknown(input logic [84:0] bits);
    int count = 0;
    foreach (bits[index]) if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int output_unknowns();
    return count_unknown({reg_rdata, band, fine_t, fine_b, lock, cal_fail});
  endfunction

  task automatic check_known(input string name);
    int count = output_unknowns();
    unknown_total += count;
    check(name, count == 0, $sformatf("%0d unknown output bits", count));
  endtask

  // EVERY CYCLE
  // From the first reset on, every output bit is also read on every falling edge of the
  // logic's clock, half a cycle after the outputs change.
  bit watching = 1'b0;
  int stretch_cycles = 0;
  int stretch_unknowns = 0;
  realtime first_unknown;

  always @(negedge clk)
    if (watching) begin
      stretch_cycles++;
      if (output_unknowns() > 0 && stretch_unknowns == 0) first_unknown = $realtime;
      stretch_unknowns += output_unknowns();
    end

  task automatic check_stretch(input string name);
    unknown_total += stretch_unknowns;
    check({name, ", every cycle known"}, stretch_cycles > 0 && stretch_unknowns == 0,
          $sformatf("%0d unknown bits in %0d cycles, first at %0.1f ns", stretch_unknowns,
                    stretch_cycles, first_unknown));
    stretch_cycles = 0;
    stretch_unknowns = 0;
  endtask

  // CLOCKS
  task automatic cycle(input logic decision);
    bench_clk = 1'b1;
    #1 bench_early = decision;
    #4 bench_clk = 1'b0;
    #5;
  endtask

  task automatic tick();
    if (closed) @(negedge clk);
    else cycle(1'b0);
  endtask

  // Each address is set before a rising edge and its word is read after it.
  task automatic read_registers(input string name);
    int unknown_bits = 0;
    string addresses = "";
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      tick();
      if (count_unknown(85'(reg_rdata)) > 0) begin
        unknown_bits += count_unknown(85'(reg_rdata));
        addresses = {addresses, $sformatf(" %0d", address)};
      end
    end
    unknown_total += unknown_bits;
    check({name, ", every register reads known"}, unknown_bits == 0,
          $sformatf("%0d unknown bits, words at%s", unknown_bits, addresses));
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases";

    // POWER-UP
    // Every input is unknown until the resets are applied, and the reference has not started.
    #5 check("outputs are unknown before reset", count_unknown({band, fine_t, fine_b}) > 0,
             "the bench cannot see an unknown output");
    en = 1'b0;
    reg_reset_n = 1'b0;
    #1 check_known("both resets with no reference");
    watching = 1'b1;
    {bench_fb, bench_early, reg_we, reg_addr, reg_wdata} = '0;
    bench_clk = 1'b0;
    #5 check_known("both resets with defined inputs");

    // REGISTERS OUT OF RESET, LOOP HELD
    reg_reset_n = 1'b1;
    repeat (4) cycle(1'b0);
    check_known("register block running, en low");
    read_registers("register block running, en low");
    reg_addr = 4'd0;
    check_stretch("register block running, en low");

    // OPEN LOOP
    // ck_sd has been still so far, as it is while the bias is down, and now runs unlocked.
    bench_ck_sd_running = 1'b1;
    en = 1'b1;
    for (int step = 0; step < 200; step++) begin
      reg_addr = 4'(step);
      cycle(step % 7 < 3);
      if (step == 1 || step == 2 || step == 3 || step == 80 || step == 199)
        check_known($sformatf("running, cycle %0d", step));
    end
    reg_addr = 4'd0;
    check_stretch("open loop");

    // en LOW WITH THE REFERENCE STOPPED
    en = 1'b0;
    bench_clk = 1'bx;
    bench_ck_sd_running = 1'b0;
    bench_ck_sd = 1'bx;
    #50 check_known("en low with the reference unknown");
    bench_clk = 1'b0;
    bench_ck_sd = 1'b0;
    bench_ck_sd_running = 1'b1;
    en = 1'b1;
    #5 en = 1'b0;
    #5 check_known("en pulse with the reference stopped");
    en = 1'b1;
    repeat (3) cycle(1'b1);
    check_known("restart");
    check_stretch("en toggled with the reference stopped");

    // CLOSED LOOP INTO TRACKING
    // The reference switches over while en is low, so that the logic sees no short pulse.
    en = 1'b0;
    plant.load_table({cases, "/dco_table_tt.csv"}, 0);
    plant.f_ref_hz = 100.0e6;
    plant.detector_noise_s = 0.4e-12;
    plant.seed = 11;
    closed = 1'b1;
    bias_en = 1'b1;
    repeat (2) @(negedge clk);
    en = 1'b1;
    while (track_cycles < TRACK_LIMIT && controller.state != STATE_TRACK) begin
      @(negedge clk);
      track_cycles++;
    end
    check("closed loop reaches tracking", controller.state == STATE_TRACK,
          $sformatf("state %0d after %0d cycles", controller.state, track_cycles));
    repeat (TRACK_CYCLES) @(negedge clk);
    $display("INFO closed loop: tracking after %0d cycles, then %0d more, lock %b, cal_fail %b",
             track_cycles, TRACK_CYCLES, lock, cal_fail);
    check_known("tracking");
    read_registers("tracking");
    check_stretch("closed loop into tracking");

    // en LOW FROM TRACKING
    en = 1'b0;
    bias_en = 1'b0;
    #50 check_known("en low from tracking with the reference stopped");
    en = 1'b1;
    #5 en = 1'b0;
    #5 check_known("en pulse from tracking with the reference stopped");
    bias_en = 1'b1;
    en = 1'b1;
    repeat (200) @(negedge clk);
    check_known("restart from tracking");
    check_stretch("en toggled from tracking");

    $display("unknown outputs: %0d", unknown_total);
    finish_bench();
  end

endmodule
