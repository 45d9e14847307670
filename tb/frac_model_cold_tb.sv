// Fractional cold start of the logic around the real-number core
`timescale 1ps/1fs

module frac_model_cold_tb;

  import rnm_pkg::*;

  localparam real REFERENCE_PERIOD = 4000.0;  // ps
  localparam int  MOST_CASES = 16;

  logic        clk_ref = 1'b0, rst_n = 1'b0;
  logic        sel = 1'b0, we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic [7:0]  rdata;
  logic        en, pfd_en, preset, cnt_en, cnt_clear, fb, half, lock, lock_lost, cal_failed;
  logic        carry, dtc_sel, early;
  logic [1:0]  vsel;
  logic [6:0]  band;
  logic [4:0]  trim;
  logic [3:0]  m, bbpd_trim;
  logic [9:0]  dtc_code;
  logic [11:0] count;

  int  ratio_m, mode, cases, settle_cycles, measure_cycles, cycles_limit;
  int  fraction [0:MOST_CASES - 1];
  int  cycles = 0, case_index = 0;
  bit  counting = 1'b0;
  bit  polling = 1'b0;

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

  task automatic write_fraction(input int value);
    write_register(4'd8, value[7:0]);
    write_register(4'd9, value[15:8]);
    write_register(4'd10, {4'd0, value[19:16]});
  endtask

  // read the plusargs
  initial begin
    load();
    if (!frac_given) fail("frac_model_cold_tb: the parameter file has no converter or detector");
    if (!$value$plusargs("m=%d", ratio_m)) fail("frac_model_cold_tb: no +m=");
    if (!$value$plusargs("mode=%d", mode)) fail("frac_model_cold_tb: no +mode=");
    if (!$value$plusargs("cases=%d", cases)) fail("frac_model_cold_tb: no +cases=");
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) fail("frac_model_cold_tb: no +settle_cycles=");
    if (!$value$plusargs("measure_cycles=%d", measure_cycles)) fail("frac_model_cold_tb: no +measure_cycles=");
    if (!$value$plusargs("cycles_limit=%d", cycles_limit)) fail("frac_model_cold_tb: no +cycles_limit=");
    if (ratio_m < 5 || ratio_m > 9) fail("frac_model_cold_tb: m must be 5 to 9");
    if (cases < 1 || cases > MOST_CASES) fail("frac_model_cold_tb: cases must be 1 to 16");
    if (settle_cycles < 1 || measure_cycles < 1) fail("frac_model_cold_tb: cycle counts must be positive");
    for (int index = 0; index < cases; index++) begin
      int value;
      if (!$value$plusargs($sformatf("frac%0d=%%d", index), value))
        fail($sformatf("frac_model_cold_tb: no +frac%0d=", index));
      if (value < 0 || value >= 1 << 20)
        fail($sformatf("frac_model_cold_tb: frac%0d is not 20 bits", index));
      fraction[index] = value;
    end
  end

  // Reset, write DIV, FRAC and MODE, then CTRL with enable and auto_relock; after each case's
  // measurement write the next fraction.
  initial begin
    #1;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    write_register(4'd1, 8'(ratio_m));
    write_fraction(fraction[0]);
    write_register(4'd11, 8'(mode));
    @(negedge clk_ref);
    sel = 1'b1;
    we = 1'b1;
    addr = 4'd0;
    wdata = 8'h03;
    @(posedge clk_ref);
    counting = 1'b1;
    polling = 1'b1;
    #1;
    sel = 1'b0;
    we = 1'b0;
    for (case_index = 0; case_index < cases; case_index++) begin
      if (case_index > 0) begin
        wait (!polling);
        write_fraction(fraction[case_index]);
        $display("TAKE %0d %0d", case_index, cycles);
      end
      settle();
      measure(case_index);
      report_locked(case_index);
    end
    $display("UNSETTLED %0d", dut.converter.unsettled);
    $display("DONE");
    $finish(0);
  end

  // Wait 16 cycles, then until lock has held for settle_cycles running.
  task automatic settle();
    int held;
    repeat (16) @(posedge clk_ref);
    held = 0;
    while (held < settle_cycles) begin
      @(posedge clk_ref);
      held = lock === 1'b1 ? held + 1 : 0;
    end
  endtask

  // Read DTCLSB, low and high byte in turn, until the learned value has been read twice.
  logic [15:0] lsb_read = 16'd0, lsb_last = 16'd0;
  int          lsb_cycle = -1;
  bit          low_turn = 1'b1;
  always @(negedge clk_ref) if (polling) begin
    if (addr == 4'd13 && sel && !we) lsb_read[7:0] = rdata;
    if (addr == 4'd14 && sel && !we) begin
      lsb_read[15:8] = rdata;
      if (lsb_read != 16'd0 && lsb_read == lsb_last) begin
        $display("LSB %0d %0d", lsb_cycle, lsb_read);
        polling = 1'b0;
      end else if (lsb_read != lsb_last) begin
        lsb_cycle = cycles;
      end
      lsb_last = lsb_read;
    end
    if (polling) begin
      sel = 1'b1;
      we = 1'b0;
      addr = low_turn ? 4'd13 : 4'd14;
      low_turn = !low_turn;
    end else begin
      sel = 1'b0;
    end
  end

  // half-rate cycles of each divn period
  int      half_edges = 0, half_at_fbn = 0, fbn_period = 0;
  always @(posedge dut.half) half_edges++;
  always @(posedge dut.fbn) begin
    fbn_period = half_edges - half_at_fbn;
    half_at_fbn = half_edges;
  end

  // Phase error of every fb edge against the nearest reference edge. Each edge of a
  // measurement is printed with divn's period and the converter's code and sel.
  realtime last_reference = 0.0, last_fb = 0.0;
  int      edges_left = 0;
  int      locked_edges = 0, locked_missed = 0, locked_cycle = -1;
  real     locked_low = 0.0, locked_high = 0.0;
  always @(posedge fb) begin
    real error;
    error = $realtime - last_reference;
    if (error > REFERENCE_PERIOD / 2.0) error -= REFERENCE_PERIOD;
    last_fb = $realtime;
    if (counting && lock === 1'b1) begin
      locked_edges++;
      if ((error < 0.0 ? -error : error) > (locked_high > -locked_low ? locked_high : -locked_low))
        locked_cycle = cycles;
      if (error > locked_high) locked_high = error;
      if (error < locked_low) locked_low = error;
    end
    if (edges_left > 0) begin
      edges_left--;
      $display("EDGE %0d %0d %0d %.4f", fbn_period, dut.converter.code_used,
               dut.converter.sel_used, error);
    end
  end

  // A reference cycle with lock asserted and no fb edge is counted apart, because the error
  // above wraps at half a reference period and cannot show it.
  always @(posedge clk_ref) begin
    last_reference = $realtime;
    if (counting && lock === 1'b1 && $realtime - last_fb > 1.5 * REFERENCE_PERIOD)
      locked_missed++;
  end

  // Print the extreme phase errors while lock was asserted since the case began (its cold
  // start or its write), with the locked edges and the cycle of the larger, and start
  // again.
  task automatic report_locked(input int index);
    $display("LOCKED %0d %0d %0d %.4f %.4f %0d", index, locked_edges, locked_missed, locked_low,
             locked_high, locked_cycle);
    locked_edges = 0;
    locked_missed = 0;
    locked_low = 0.0;
    locked_high = 0.0;
    locked_cycle = -1;
  endtask

  // Ring phase at two instants, interpolated between its rising edges.
  int      ring_edges = 0;
  realtime ring_last = 0.0, phase_from = -1.0, phase_to = -1.0;
  real     phase_start, phase_end;
  bit      start_open = 1'b0, end_open = 1'b0;
  always @(posedge dut.outp) begin
    ring_edges++;
    if (start_open && $realtime >= phase_from) begin
      phase_start = (ring_edges - 1) + (phase_from - ring_last) / ($realtime - ring_last);
      start_open = 1'b0;
    end
    if (end_open && $realtime >= phase_to) begin
      phase_end = (ring_edges - 1) + (phase_to - ring_last) / ($realtime - ring_last);
      end_open = 1'b0;
    end
    ring_last = $realtime;
  end

  // Measure one case from a reference edge: measure_cycles fb edges, and the ring's phase over
  // as many reference cycles.
  task automatic measure(input int index);
    int unsettled;
    @(posedge clk_ref);
    unsettled = dut.converter.unsettled;
    $display("CASE %0d %0d %0d %0d %0d", index, fraction[index], cycles, band, trim);
    phase_from = $realtime;
    phase_to = $realtime + measure_cycles * REFERENCE_PERIOD;
    start_open = 1'b1;
    end_open = 1'b1;
    edges_left = measure_cycles;
    wait (edges_left == 0 && !end_open);
    $display("FREQ %0d %.9f %.6f %0d", index, phase_end - phase_start, phase_to - phase_from,
             dut.converter.unsettled - unsettled);
  endtask

  // report events and stop at the cycle limit
  always @(posedge cal_failed) $display("CAL_FAILED %0d", cycles);
  always @(posedge lock) if (counting) $display("LOCK %0d", cycles);
  always @(negedge lock) if (counting) $display("UNLOCK %0d", cycles);
  always @(posedge clk_ref) if (counting) begin
    cycles++;
    if (cycles > cycles_limit) begin
      report_locked(case_index);
      $display("TIMEOUT %0d", cycles_limit);
      $display("DONE");
      $finish(0);
    end
  end

endmodule
