// Cold start of the routed rioma_ctrl around the plant at tt and 100 MHz, dumped for its switching activity.
`timescale 1fs/1fs

module activity_tb;
  import rioma_pkg::*;

  localparam real FEMTO = 1.0e15;
  localparam real NOISE_S = 0.4e-12;       // detector noise, as in the logic bench
  localparam int SEED = 11;
  localparam int LOCK_LIMIT_CYCLES = 2500; // 25 us from enable
  localparam int TRACK_CYCLES = 2000;      // dumped after lock

  logic bias_en = 1'b0;
  logic en;
  logic reg_reset_n;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic ref_clk;
  logic fb;
  logic ck_sd;
  logic early;
  logic [3:0] band;
  logic [14:0] fine_t;
  logic [3:0] fine_b;
  logic lock;
  logic cal_fail;

  string cases;
  string dump;
  real f_ref_hz;

  rioma_plant plant (
    .bias_en(bias_en), .band(band), .fine_t(fine_t), .fine_b(fine_b),
    .ref_clk(ref_clk), .fb(fb), .ck_sd(ck_sd), .early(early)
  );

  rioma_ctrl controller (
    .clk(ref_clk), .ck_sd(ck_sd), .fb(fb), .early(early), .en(en), .reg_reset_n(reg_reset_n),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .fine_t(fine_t), .fine_b(fine_b), .lock(lock), .cal_fail(cal_fail)
  );

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // RUN
  // Times are printed in femtoseconds, the unit of the dump, for the power session's windows.
  initial begin
    int cycles;
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "activity_tb: no +cases folder");
    if (!$value$plusargs("dump=%s", dump)) $fatal(1, "activity_tb: no +dump file");
    if (!$value$plusargs("f_ref_hz=%f", f_ref_hz)) $fatal(1, "activity_tb: no +f_ref_hz");
    reg_reset_n = 1'b0;
    #(10.0e-9 * FEMTO) reg_reset_n = 1'b1;
    en = 1'b0;
    #(100.0e-9 * FEMTO);

    plant.load_table({cases, "/dco_table_tt.csv"}, 0);
    plant.table_blend = 0.0;
    plant.f_ref_hz = f_ref_hz;
    plant.detector_noise_s = NOISE_S;
    plant.seed = SEED;
    bias_en = 1'b1;
    write_register(REG_OVERRIDE, 16'd0);
    write_register(REG_INTEGRAL, 16'(MID_CODE));

    @(negedge ref_clk);
    $dumpfile(dump);
    $dumpvars(2, controller);
    en = 1'b1;
    $display("enable_fs %0d", $time);

    cycles = 0;
    while (lock !== 1'b1) begin
      @(posedge ref_clk);
      if (cal_fail === 1'b1) $fatal(1, "activity_tb: cal_fail after %0d cycles", cycles);
      if (++cycles > LOCK_LIMIT_CYCLES) $fatal(1, "activity_tb: no lock in %0d cycles", cycles);
    end
    $display("lock_fs %0d", $time);
    $display("lock_cycles %0d", cycles);

    repeat (TRACK_CYCLES) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) $fatal(1, "activity_tb: lock fell in tracking");
    end
    $dumpflush;
    $display("end_fs %0d", $time);
    $display("band %0d", band);
    $finish;
  end

endmodule
