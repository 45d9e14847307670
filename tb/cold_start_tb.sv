// Cold start of the logic around the real-number core
`timescale 1ps/1fs

module cold_start_tb;

  import rnm_pkg::*;

  localparam real REFERENCE_PERIOD = 4000.0;  // ps

  logic        clk_ref = 1'b0, rst_n = 1'b0;
  logic        sel = 1'b0, we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic [7:0]  rdata;
  logic        en, pfd_en, preset, cnt_en, cnt_clear, fb, half, lock, lock_lost, cal_failed;
  logic        carry, dtc_sel, early;
  logic [9:0]  dtc_code;
  logic [3:0]  bbpd_trim;
  logic [1:0]  vsel;
  logic [6:0]  band;
  logic [4:0]  trim;
  logic [3:0]  m;
  logic [11:0] count;

  int      ratio, cycles_limit, hold_cycles, cycles = 0;
  real     phase_limit;
  realtime started;
  bit      counting = 1'b0;

  pll_ctrl logic_block (.clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata, .en, .pfd_en,
                        .preset, .vsel, .band, .trim, .m, .cnt_en, .cnt_clear, .count, .fb,
                        .lock, .lock_lost, .cal_failed, .carry, .dtc_code, .dtc_sel, .bbpd_trim,
                        .early);

  pll_core_model dut (.ref_clk(clk_ref), .en, .pfd_en, .preset, .vsel, .band, .trim, .m,
                      .cnt_en, .cnt_clear, .count, .fb, .half, .carry, .dtc_code, .dtc_sel,
                      .bbpd_trim, .early);

  // run the reference
  always #(REFERENCE_PERIOD / 2.0) clk_ref = ~clk_ref;

  // Drive one register write between edges; it is taken on the next rising edge.
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    sel = 1'b1;
    we = 1'b1;
    addr = address;
    wdata = value;
    @(posedge clk_ref);
    #1;
    sel = 1'b0;
    we = 1'b0;
  endtask

  // reset, write DIV, then CTRL with enable and auto_relock
  initial begin
    load();
    if (!$value$plusargs("ratio=%d", ratio)) fail("cold_start_tb: no +ratio=");
    if (!$value$plusargs("cycles_limit=%d", cycles_limit)) fail("cold_start_tb: no +cycles_limit=");
    if (!$value$plusargs("phase_limit=%g", phase_limit)) fail("cold_start_tb: no +phase_limit=");
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) fail("cold_start_tb: no +hold_cycles=");
    if (!(phase_limit > 0.0) || hold_cycles < 1) fail("cold_start_tb: phase_limit and hold_cycles must be positive");
    if (ratio % 2 != 0 || ratio < 10 || ratio > 20) fail("cold_start_tb: ratio must be 10 to 20, even");
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    write_register(4'd1, 8'(ratio / 2));
    @(negedge clk_ref);
    sel = 1'b1;
    we = 1'b1;
    addr = 4'd0;
    wdata = 8'h03;
    @(posedge clk_ref);
    started = $realtime;
    counting = 1'b1;
    #1;
    sel = 1'b0;
    we = 1'b0;
  end

  // report events on the way to lock
  always @(posedge cal_failed) $display("CAL_FAILED %.3f", $realtime);
  always @(posedge lock_lost) $display("LOCK_LOST %.3f", $realtime);

  // Phase error of each fb edge against the nearest reference edge. The run goes on past the
  // lock flag until the error has stayed within phase_limit for hold_cycles fb edges, and the
  // settled time is the reference edge that starts that stretch. It also goes on until lock has
  // been asserted for hold_cycles fb edges, so that the largest error while locked covers a
  // stretch of lock even where the phase settled first.
  realtime last_reference = 0.0, last_fb = 0.0, settled_from = -1.0, flag_rise = -1.0;
  int      settled_edges = 0;
  real     worst_within = 0.0;
  int      locked_edges = 0, locked_missed = 0, locked_cycle = -1;
  real     locked_low = 0.0, locked_high = 0.0;

  always @(posedge fb) if (counting && preset === 1'b0) begin
    real error;
    error = $realtime - last_reference;
    if (error > REFERENCE_PERIOD / 2.0) error -= REFERENCE_PERIOD;
    last_fb = $realtime;
    if (lock === 1'b1) begin
      locked_edges++;
      if ((error < 0.0 ? -error : error) > (locked_high > -locked_low ? locked_high : -locked_low))
        locked_cycle = cycles;
      if (error > locked_high) locked_high = error;
      if (error < locked_low) locked_low = error;
    end
    if (error > phase_limit * 1.0e12 || error < -phase_limit * 1.0e12) begin
      settled_edges = 0;
      settled_from = -1.0;
      worst_within = 0.0;
    end else begin
      if (settled_edges == 0)
        settled_from = error > 0.0 ? last_reference : last_reference + REFERENCE_PERIOD;
      settled_edges++;
      if (error > worst_within) worst_within = error;
      if (-error > worst_within) worst_within = -error;
    end
  end

  always @(posedge lock) if (counting && flag_rise < 0) begin
    flag_rise = $realtime;
    $display("LOCK %.3f %0d %0d %0d %0d", $realtime - started, band, trim, cal_failed, lock_lost);
  end

  always @(negedge lock) if (counting && flag_rise >= 0)
    $display("UNLOCK %.3f", $realtime - started);

  // A stretch ends under preset and whenever fb misses a reference cycle. A missed cycle
  // with lock asserted is counted apart, because the error wraps at half a period.
  always @(posedge clk_ref) begin
    last_reference = $realtime;
    if (preset !== 1'b0 || $realtime - last_fb > 1.5 * REFERENCE_PERIOD) begin
      settled_edges = 0;
      settled_from = -1.0;
      worst_within = 0.0;
      if (counting && lock === 1'b1) locked_missed++;
    end
    if (counting) cycles++;
    if (counting && flag_rise >= 0 && lock === 1'b1 && settled_edges >= hold_cycles
        && locked_edges >= hold_cycles) begin
      $display("SETTLED %.3f %0d %.3f", settled_from - started, settled_edges, worst_within);
      $display("LOCKED %0d %0d %.4f %.4f %0d", locked_edges, locked_missed, locked_low,
               locked_high, locked_cycle);
      $display("DONE");
      $finish(0);
    end else if (cycles > cycles_limit) begin
      $display("TIMEOUT %0d %0d %0d %0d", cycles_limit, band, trim, cal_failed);
      $display("LOCKED %0d %0d %.4f %.4f %0d", locked_edges, locked_missed, locked_low,
               locked_high, locked_cycle);
      $display("DONE");
      $finish(0);
    end
  end

endmodule
