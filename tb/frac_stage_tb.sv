// Modulator outputs from clk_ref and the registers alone
`timescale 1ps/1fs

module frac_stage_tb;

  localparam real REF_PERIOD = 4000.0;

  localparam logic [3:0] ADDR_CTRL  = 4'd0;
  localparam logic [3:0] ADDR_DIV   = 4'd1;
  localparam logic [3:0] ADDR_FRAC0 = 4'd8;
  localparam logic [3:0] ADDR_FRAC1 = 4'd9;
  localparam logic [3:0] ADDR_FRAC2 = 4'd10;
  localparam logic [3:0] ADDR_MODE  = 4'd11;
  localparam logic [3:0] ADDR_LSB0  = 4'd13;
  localparam logic [3:0] ADDR_LSB1  = 4'd14;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        sel = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic [7:0]  rdata;
  logic        en, pfd_en, preset;
  logic [1:0]  vsel;
  logic [6:0]  band;
  logic [4:0]  trim;
  logic [3:0]  m;
  logic        cnt_en, cnt_clear;
  logic        lock, lock_lost, cal_failed;
  logic        carry, dtc_sel;
  logic [9:0]  dtc_code;
  logic [3:0]  bbpd_trim;
  logic        fb = 1'b0;

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // fb as in lock, so that the monitor holds lock; the outputs do not depend on it
  always @(posedge clk_ref) begin
    #100;
    fb = 1'b1;
    #200;
    fb = 1'b0;
  end

  pll_ctrl dut (
    .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata,
    .en, .pfd_en, .preset, .vsel, .band, .trim, .m,
    .cnt_en, .cnt_clear, .count (12'd0), .fb,
    .lock, .lock_lost, .cal_failed,
    .carry, .dtc_code, .dtc_sel, .bbpd_trim, .early (1'b0)
  );

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    sel = 1'b1; we = 1'b1; addr = address; wdata = value;
    @(negedge clk_ref);
    sel = 1'b0; we = 1'b0;
  endtask

  int ratio_m;
  int fraction;
  int lsb_ratio;
  int mode;
  int cycles;
  int index;

  initial begin
    if (!$value$plusargs("m=%d", ratio_m)) ratio_m = 7;
    if (!$value$plusargs("frac=%d", fraction)) fraction = 314573;
    if (!$value$plusargs("lsb_ratio=%d", lsb_ratio)) lsb_ratio = 64000;
    if (!$value$plusargs("mode=%d", mode)) mode = 3;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;

    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;

    // manual codes and a written DTCLSB skip every search
    write_register(ADDR_DIV, 8'(ratio_m));
    write_register(ADDR_LSB0, 8'(lsb_ratio));
    write_register(ADDR_LSB1, 8'(lsb_ratio >> 8));
    write_register(ADDR_FRAC0, 8'(fraction));
    write_register(ADDR_FRAC1, 8'(fraction >> 8));
    write_register(ADDR_MODE, 8'(mode));
    write_register(ADDR_FRAC2, 8'(fraction >> 16));
    write_register(ADDR_CTRL, 8'h05);

    // one line a clk_ref edge from the release on: edge, cycle, time in ps, values after it
  // (m steps from M - 1 to M on the first falling edge, so it is printed at both edges)
    @(negedge preset);
    #1;
    $display("release_ps = %0.1f", $realtime - 1.0);
    index = 0;
    $display("STAGE rise %0d %0.1f %0d %0d", index, $realtime - 1.0, carry, m);
    repeat (cycles) begin
      @(negedge clk_ref);
      #1;
      $display("STAGE fall %0d %0.1f %0d %0d %0d", index, $realtime - 1.0, dtc_code, dtc_sel, m);
      @(posedge clk_ref);
      #1;
      index++;
      $display("STAGE rise %0d %0.1f %0d %0d", index, $realtime - 1.0, carry, m);
    end
    $display("CASE_END");
    $finish;
  end

endmodule
