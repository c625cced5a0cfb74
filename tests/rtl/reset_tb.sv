// Reset test of rioma_ctrl that fails on any unknown output bit.
`timescale 1ns/1ps

module reset_tb;

  `include "check.svh"

  logic clk;
  logic fb;
  logic early;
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

  int unknown_total = 0;

  rioma_ctrl controller (
    .clk(clk), .fb(fb), .early(early), .en(en), .reg_reset_n(reg_reset_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine_t(fine_t), .fine_b(fine_b), .lock(lock), .cal_fail(cal_fail)
  );

  function automatic int count_unknown(input logic [84:0] bits);
    int count = 0;
    foreach (bits[index]) if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_known(input string name);
    int count = count_unknown({reg_rdata, band, fine_t, fine_b, lock, cal_fail});
    unknown_total += count;
    check(name, count == 0, $sformatf("%0d unknown output bits", count));
  endtask

  task automatic cycle(input logic decision);
    clk = 1'b1;
    #1 early = decision;
    #4 clk = 1'b0;
    #5;
  endtask

  initial begin
    // POWER-UP
    // Every input is unknown until the resets are applied, and the reference has not started.
    #5 check("outputs are unknown before reset", count_unknown({band, fine_t, fine_b}) > 0,
             "the bench cannot see an unknown output");
    en = 1'b0;
    reg_reset_n = 1'b0;
    #1 check_known("both resets with no reference");
    {fb, early, reg_we, reg_addr, reg_wdata} = '0;
    clk = 1'b0;
    #5 check_known("both resets with defined inputs");

    // REGISTERS OUT OF RESET, LOOP HELD
    reg_reset_n = 1'b1;
    repeat (4) cycle(1'b0);
    check_known("register block running, en low");

    // RUN
    en = 1'b1;
    for (int step = 0; step < 200; step++) begin
      cycle(step % 7 < 3);
      if (step == 1 || step == 2 || step == 3 || step == 80 || step == 199)
        check_known($sformatf("running, cycle %0d", step));
    end

    // en LOW WITH THE REFERENCE STOPPED
    en = 1'b0;
    clk = 1'bx;
    #50 check_known("en low with the reference unknown");
    clk = 1'b0;
    en = 1'b1;
    #5 en = 1'b0;
    #5 check_known("en pulse with the reference stopped");
    en = 1'b1;
    repeat (3) cycle(1'b1);
    check_known("restart");

    $display("unknown outputs: %0d", unknown_total);
    finish_bench();
  end

endmodule
