// Control logic around the real-number core
`timescale 1ps/1fs

`ifndef RING_OFFSET
`define RING_OFFSET core.ring.ring_offset
`endif
`ifndef FB_STUCK
`define FB_STUCK core.divn.fb_stuck
`endif
`ifndef RING_FREQUENCY
`define RING_FREQUENCY core.ring_frequency
`endif

module logic_tb;

  localparam real REF_PERIOD = 4000.0;

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_DIV    = 4'd1;
  localparam logic [3:0] ADDR_BAND   = 4'd2;
  localparam logic [3:0] ADDR_TRIM   = 4'd3;
  localparam logic [3:0] ADDR_TRIMK  = 4'd4;
  localparam logic [3:0] ADDR_STATUS = 4'd5;
  localparam logic [3:0] ADDR_COUNT0 = 4'd6;
  localparam logic [3:0] ADDR_COUNT1 = 4'd7;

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
  logic        cnt_en_core;
  logic        pfd_en_core;
  logic        loop_open = 1'b0;
  logic [11:0] count;
  logic        fb, half;
  logic        lock, lock_lost, cal_failed;
  logic        carry, dtc_sel;
  logic [9:0]  dtc_code;
  logic [3:0]  bbpd_trim;

  real gate_delay = 0.0;

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // shift the count gate against the half-rate clock
  always @(cnt_en) cnt_en_core <= #(gate_delay) cnt_en;

  // hold the core's PFD in reset to open the loop
  assign pfd_en_core = pfd_en && !loop_open;

  pll_ctrl dut (
    .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata,
    .en, .pfd_en, .preset, .vsel, .band, .trim, .m,
    .cnt_en, .cnt_clear, .count, .fb,
    .lock, .lock_lost, .cal_failed,
    .carry, .dtc_code, .dtc_sel, .bbpd_trim,
    .early (1'b0)
  );

  pll_core_model core (
    .ref_clk (clk_ref), .en, .pfd_en (pfd_en_core), .preset, .vsel, .band, .trim, .m,
    .cnt_en (cnt_en_core), .cnt_clear, .count, .fb, .half
  );

  // edge counts since release, for slips
  longint ref_edges = 0;
  longint fb_edges = 0;
  always @(posedge clk_ref) if (pfd_en) ref_edges <= ref_edges + 1;
  always @(posedge fb) if (pfd_en) fb_edges <= fb_edges + 1;

  // window checks started
  int window_checks = 0;
  always @(vsel) if (vsel === 2'd1) window_checks++;

  longint cycle = 0;
  always @(posedge clk_ref) cycle <= cycle + 1;

  realtime lock_rise = -1.0;
  always @(posedge lock) if (lock_rise < 0) lock_rise = $realtime;

  // bus access
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    sel = 1'b1; we = 1'b1; addr = address; wdata = value;
    @(negedge clk_ref);
    sel = 1'b0; we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk_ref);
    sel = 1'b1; we = 1'b0; addr = address;
    @(negedge clk_ref);
    sel = 1'b0;
    value = rdata;
  endtask

  task automatic apply_reset;
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // wait for a level on lock within a cycle limit
  task automatic wait_lock(input logic level, input int limit, output int cycles);
    cycles = 0;
    while (lock !== level && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (lock !== level) cycles = -1;
  endtask

  task automatic report_codes(input string prefix);
    logic [7:0] value, low, high;
    read_register(ADDR_BAND, value);
    $display("%sband = %0d", prefix, value);
    read_register(ADDR_TRIM, value);
    $display("%strim = %0d", prefix, value);
    read_register(ADDR_TRIMK, value);
    $display("%strimk = %0d", prefix, value);
    read_register(ADDR_DIV, value);
    $display("%sdiv = %0d", prefix, value);
    $display("%sm = %0d", prefix, m);
    read_register(ADDR_COUNT0, low);
    read_register(ADDR_COUNT1, high);
    $display("%sdcount = %0d", prefix, {high[3:0], low});
    read_register(ADDR_STATUS, value);
    $display("%sstatus_lock = %0d", prefix, value[0]);
    $display("%sstatus_lost = %0d", prefix, value[1]);
    $display("%sstatus_failed = %0d", prefix, value[2]);
    $display("%sstate = %0d", prefix, value[7:4]);
    $display("%scal_failed = %0d", prefix, cal_failed);
    $display("%slock_lost = %0d", prefix, lock_lost);
    $display("%swindow_checks = %0d", prefix, window_checks);
  endtask

  // cold start: reset, DIV, then CTRL = enable and auto_relock
  task automatic cold_start(input int ratio, input int limit, output int lock_cycles,
                            output realtime lock_time);
    realtime start;
    apply_reset();
    write_register(ADDR_DIV, 8'(ratio / 2));
    write_register(ADDR_CTRL, 8'h03);
    start = $realtime - REF_PERIOD / 2.0;
    lock_rise = -1.0;
    wait_lock(1'b1, limit, lock_cycles);
    lock_time = lock_cycles < 0 ? -1.0 : lock_rise - start;
  endtask

  // loss of lock within a cycle limit
  task automatic wait_lost(input int limit, output int cycles);
    cycles = 0;
    while (lock_lost !== 1'b1 && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (lock_lost !== 1'b1) cycles = -1;
  endtask

  string scenario;
  logic [7:0] value;
  int ratio;
  int limit;
  int lock_cycles;
  int cycles;
  realtime lock_time;

  // manual codes, then CTRL.restart into calibration
  int manual_band = 16;
  int manual_trim = 11;
  task automatic run_manual;
    apply_reset();
    write_register(ADDR_DIV, 8'(ratio / 2));
    write_register(ADDR_BAND, 8'(manual_band));
    write_register(ADDR_TRIM, 8'(manual_trim));
    write_register(ADDR_CTRL, 8'h07);
    wait_lock(1'b1, limit, lock_cycles);
    $display("manual_lock_cycles = %0d", lock_cycles);
    report_codes("manual_");
    $display("manual_band_written = %0d", manual_band);
    $display("manual_trim_written = %0d", manual_trim);

    write_register(ADDR_CTRL, 8'h0b);
    wait_lock(1'b0, 16, cycles);
    $display("restart_drop_cycles = %0d", cycles);
    wait_lock(1'b1, limit, lock_cycles);
    $display("restart_lock_cycles = %0d", lock_cycles);
    repeat (64) @(posedge clk_ref);
    report_codes("restart_");
  endtask

  logic [7:0] illegal_ratios [4] = '{8'd4, 8'd11, 8'd0, 8'd15};

  // DIV write during the window check
  task automatic run_div_change;
    logic [7:0] value;
    int refused;
    logic lock_held;
    apply_reset();
    write_register(ADDR_DIV, 8'(ratio / 2));
    write_register(ADDR_CTRL, 8'h03);
    cycles = 0;
    while (vsel !== 2'd2 && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    $display("between_vsel_cycles = %0d", vsel === 2'd2 ? cycles : -1);
    write_register(ADDR_DIV, 8'(ratio / 2 - 1));
    wait_lock(1'b1, limit, lock_cycles);
    $display("between_lock_cycles = %0d", lock_cycles);
    repeat (64) @(posedge clk_ref);
    report_codes("between_");

    // DIV write while locked
    write_register(ADDR_DIV, 8'(ratio / 2 - 2));
    wait_lock(1'b0, 16, cycles);
    $display("locked_drop_cycles = %0d", cycles);
    wait_lock(1'b1, limit, lock_cycles);
    $display("locked_lock_cycles = %0d", lock_cycles);
    repeat (64) @(posedge clk_ref);
    report_codes("locked_");

    // out-of-range DIV values
    refused = 0;
    lock_held = 1'b1;
    foreach (illegal_ratios[i]) begin
      write_register(ADDR_DIV, illegal_ratios[i]);
      read_register(ADDR_DIV, value);
      if (value == 8'(ratio / 2 - 2)) refused++;
      repeat (4) @(posedge clk_ref);
      if (lock !== 1'b1) lock_held = 1'b0;
    end
    $display("refused_writes = %0d", refused);
    $display("refused_tried = %0d", $size(illegal_ratios));
    $display("refused_lock_held = %0d", lock_held);
  endtask

  // ring offset ramp after lock, with the loop closed or held open
  real ramp_to = 0.04;
  int ramp_cycles = 2000;
  string loop_mode = "closed";
  task automatic run_ramp;
    longint locked_skew;
    longint skew;
    longint largest;
    cold_start(ratio, limit, lock_cycles, lock_time);
    $display("lock_cycles = %0d", lock_cycles);
    if (lock_cycles >= 0) begin
      repeat (64) @(posedge clk_ref);

      // sample the edge counts half a cycle from the ref edge, where fb does not move in lock
      @(negedge clk_ref);
      locked_skew = fb_edges - ref_edges;
      loop_open = loop_mode == "open";
      largest = 0;
      cycles = -1;
      skew = 0;
      for (int i = 0; i < 2 * ramp_cycles; i++) begin
        @(negedge clk_ref);

        // count slips only while preset is low, since a relock stops fb ahead of the flag
        if (lock_lost === 1'b1 && cycles < 0) begin
          cycles = i;
          $display("slips_at_flag = %0d", skew < 0 ? -skew : skew);
          if (loop_mode == "open") break;
        end
        `RING_OFFSET = ramp_to * (i < ramp_cycles ? real'(i) / ramp_cycles : 1.0);
        if (cycles < 0 && preset === 1'b0) skew = fb_edges - ref_edges - locked_skew;
        if (skew > largest) largest = skew;
        if (-skew > largest) largest = -skew;
      end
      $display("lost_cycles = %0d", cycles);
      $display("largest_slip = %0d", largest);
      $display("lock_at_end = %0d", lock);
    end
  endtask

  // ring pinned off the target from release, with the loop held open
  real     off_by = 0.0;
  int      watch_cycles = 2048;
  bit      measuring = 1'b0;
  longint  measured_edges = 0;
  realtime measured_first = -1.0;
  realtime measured_last = -1.0;

  always @(posedge fb) if (measuring) begin
    if (measured_first < 0) measured_first = $realtime;
    measured_last = $realtime;
    measured_edges++;
  end

  task automatic run_off_frequency;
    real target;
    int  watched;
    int  lock_after;
    bit  release_held;
    loop_open = 1'b1;
    apply_reset();
    lock_rise = -1.0;

    // enable without auto_relock, so that one release is watched throughout
    write_register(ADDR_DIV, 8'(ratio / 2));
    write_register(ADDR_CTRL, 8'h01);
    cycles = 0;
    while (pfd_en !== 1'b1 && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    $display("release_cycles = %0d", pfd_en === 1'b1 ? cycles : -1);
    if (pfd_en === 1'b1) begin
      target = ratio / (REF_PERIOD * 1.0e-12);
      watched = 0;
      lock_after = -1;
      release_held = 1'b1;

      // Set the offset again every cycle, so that the ring stays at the error whatever vctrl does.
      while (watched < watch_cycles) begin
        @(negedge clk_ref);
        `RING_OFFSET = (1.0 + off_by) * target / (`RING_FREQUENCY / (1.0 + `RING_OFFSET)) - 1.0;
        watched++;
        if (watched == 16) measuring = 1'b1;
        if (lock !== 1'b0 && lock_after < 0) lock_after = watched;
        if (pfd_en !== 1'b1) release_held = 1'b0;
      end
      measuring = 1'b0;
      if (lock_rise >= 0 && lock_after < 0) lock_after = watched;
      $display("watched_cycles = %0d", watched);
      $display("release_held = %0d", release_held);
      $display("lock_after_release = %0d", lock_after);
      $display("lock_at_end = %0d", lock === 1'b1);
      $display("fb_error_ppm = %0.1f", measured_edges < 2 ? 0.0 :
               ((measured_edges - 1) * REF_PERIOD / (measured_last - measured_first) - 1.0) * 1.0e6);
      $display("fb_edges_measured = %0d", measured_edges);
      report_codes("");
    end
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 20;
    if (!$value$plusargs("limit=%d", limit)) limit = 3000;
    if (!$value$plusargs("gate_delay=%f", gate_delay)) gate_delay = 0.0;
    if (!$value$plusargs("ramp_to=%f", ramp_to)) ramp_to = 0.04;
    if (!$value$plusargs("ramp_cycles=%d", ramp_cycles)) ramp_cycles = 2000;
    if (!$value$plusargs("loop=%s", loop_mode)) loop_mode = "closed";
    if (!$value$plusargs("manual_band=%d", manual_band)) manual_band = 16;
    if (!$value$plusargs("manual_trim=%d", manual_trim)) manual_trim = 11;
    if (!$value$plusargs("off_by=%f", off_by)) off_by = 0.0;
    if (!$value$plusargs("watch=%d", watch_cycles)) watch_cycles = 2048;
    $display("scenario = %s", scenario);
    $display("ratio = %0d", ratio);

    if (scenario == "cold") begin
      cold_start(ratio, limit, lock_cycles, lock_time);
      $display("lock_cycles = %0d", lock_cycles);
      $display("lock_time_ns = %0.3f", lock_time / 1000.0);
      repeat (64) @(posedge clk_ref);
      report_codes("");
    end else if (scenario == "fb_flat") begin
      // A pump with no fb drives vctrl past the rail within nanoseconds, and the core
      // stops there. Its PFD is held in reset instead, which leaves the logic the same flat fb.
      #2;
      `FB_STUCK = 1'b1;
      loop_open = 1'b1;
      cold_start(ratio, limit, lock_cycles, lock_time);
      $display("lock_cycles = %0d", lock_cycles);
      report_codes("");
    end else if (scenario == "fb_stops") begin
      cold_start(ratio, limit, lock_cycles, lock_time);
      $display("lock_cycles = %0d", lock_cycles);
      if (lock_cycles >= 0) begin
        repeat (64) @(posedge clk_ref);
        `FB_STUCK = 1'b1;
        wait_lost(64, cycles);
        $display("lost_cycles = %0d", cycles);
        $display("lock_after = %0d", lock);

        // clear the sticky flag by writing 1
        write_register(ADDR_STATUS, 8'h02);
        read_register(ADDR_STATUS, value);
        $display("lost_cleared = %0d", !value[1] && !lock_lost);
      end
    end else if (scenario == "manual") begin
      run_manual();
    end else if (scenario == "div_change") begin
      run_div_change();
    end else if (scenario == "ramp") begin
      run_ramp();
    end else if (scenario == "off_frequency") begin
      run_off_frequency();
    end else begin
      $display("ERROR: unknown scenario %s", scenario);
    end

    $display("cycles_run = %0d", cycle);
    $display("CASE_END");
    $finish;
  end

endmodule
