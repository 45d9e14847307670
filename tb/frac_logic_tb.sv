// Fractional cases of the control logic around a behavioural core
`timescale 1ps/1fs

module frac_logic_tb;

  localparam real REF_PERIOD = 4000.0;

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_DIV    = 4'd1;
  localparam logic [3:0] ADDR_BAND   = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd5;
  localparam logic [3:0] ADDR_FRAC0  = 4'd8;
  localparam logic [3:0] ADDR_FRAC1  = 4'd9;
  localparam logic [3:0] ADDR_FRAC2  = 4'd10;
  localparam logic [3:0] ADDR_MODE   = 4'd11;
  localparam logic [3:0] ADDR_LSB0   = 4'd13;
  localparam logic [3:0] ADDR_LSB1   = 4'd14;

  // MODE: fractional with dither
  localparam logic [7:0] MODE_FRACTIONAL = 8'h03;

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
  logic [11:0] count;
  logic        fb;
  logic        lock, lock_lost, cal_failed;
  logic        carry, dtc_sel, early;
  logic [9:0]  dtc_code;
  logic [3:0]  bbpd_trim;

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  pll_ctrl dut (
    .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata,
    .en, .pfd_en, .preset, .vsel, .band, .trim, .m,
    .cnt_en, .cnt_clear, .count, .fb,
    .lock, .lock_lost, .cal_failed,
    .carry, .dtc_code, .dtc_sel, .bbpd_trim, .early
  );

  frac_logic_core core (
    .ref_clk (clk_ref), .en, .pfd_en, .preset, .vsel, .band, .m,
    .carry, .dtc_code, .dtc_sel, .bbpd_trim, .cnt_en, .cnt_clear, .count, .fb, .early
  );

  longint cycle = 0;
  bit lock_seen = 1'b0;
  always @(posedge clk_ref) if (lock === 1'b1) lock_seen = 1'b1;
  always @(posedge clk_ref) cycle <= cycle + 1;

  // window checks and foreground searches started
  int window_checks = 0;
  int searches = 0;
  always @(vsel) if (vsel === 2'd1) window_checks++;
  always @(posedge dut.frac_cal_start) searches++;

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

  // FRAC low bytes first; the top byte takes DIV, FRAC and MODE
  task automatic write_fraction(input int value);
    write_register(ADDR_FRAC0, 8'(value));
    write_register(ADDR_FRAC1, 8'(value >> 8));
    write_register(ADDR_FRAC2, 8'(value >> 16));
  endtask

  task automatic apply_reset;
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  task automatic wait_lock(input logic level, input int limit, output int cycles);
    cycles = 0;
    while (lock !== level && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (lock !== level) cycles = -1;
  endtask

  int ratio_m;
  int fraction;
  int limit;

  // M + a of the fraction in use
  function automatic real ratio_of(input int fraction_word);
    return ratio_m + fraction_word / 1048576.0;
  endfunction

  // Edges of fb against the ratio divn used: each fb edge, in half-rate periods since
  // release, is its load edge plus sel plus the converter's delay, and must lie on a line
  // of slope M + a. The spread is given in codes; a carry and a residue that belong to
  // different cycles move an edge by a whole modulus step.
  task automatic check_residue(input string prefix, input int fraction_word, input int cycles);
    real    ratio, step_codes, position, first, deviation, lowest, highest;
    real    error_low, error_high;
    longint periods;
    int     carries, odd_periods;
    ratio = ratio_of(fraction_word);
    step_codes = REF_PERIOD / ratio / core.lsb;
    repeat (64) @(posedge clk_ref);
    core.edge_load.delete();
    core.edge_code.delete();
    core.edge_sel.delete();
    core.recording = 1'b1;
    error_low = 1.0e9;
    error_high = -1.0e9;
    repeat (cycles) begin
      @(negedge clk_ref);
      if (core.error < error_low) error_low = core.error;
      if (core.error > error_high) error_high = core.error;
    end
    core.recording = 1'b0;
    lowest = 1.0e9;
    highest = -1.0e9;
    carries = 0;
    odd_periods = 0;
    for (int j = 0; j < core.edge_load.size(); j++) begin
      position = core.edge_load[j] + core.edge_sel[j] + core.edge_code[j] / step_codes;
      if (j == 0) first = position;
      deviation = (position - first - j * ratio) * step_codes;
      if (deviation < lowest) lowest = deviation;
      if (deviation > highest) highest = deviation;
      if (j > 0) begin
        periods = core.edge_load[j] - core.edge_load[j - 1];
        if (periods == ratio_m + 1) carries++;
        else if (periods != ratio_m) odd_periods++;
      end
    end
    $display("%sedges_checked = %0d", prefix, core.edge_load.size());
    $display("%sresidue_spread_codes = %0.3f", prefix, highest - lowest);
    $display("%scarries = %0d", prefix, carries);
    $display("%scarries_expected = %0d", prefix,
             int'((core.edge_load.size() - 1) * (fraction_word / 1048576.0)));
    $display("%sodd_periods = %0d", prefix, odd_periods);
    $display("%sphase_spread_ps = %0.3f", prefix, error_high - error_low);
  endtask

  // converter codes per reference period, as read back and as modelled
  task automatic report_lsb(input string prefix);
    logic [7:0] low, high;
    real learned, exact;
    read_register(ADDR_LSB0, low);
    read_register(ADDR_LSB1, high);
    learned = {high, low} / 16.0;
    exact = REF_PERIOD / core.lsb;
    $display("%slsb_ratio = %0.4f", prefix, learned);
    $display("%slsb_ratio_exact = %0.4f", prefix, exact);
    $display("%slsb_error_pct = %0.4f", prefix, (learned / exact - 1.0) * 100.0);
    $display("%sbbpd_trim = %0d", prefix, bbpd_trim);
    $display("%sspan_codes = %0.4f", prefix, dut.modulator.search.span_kept / 256.0);
  endtask

  task automatic report_status(input string prefix);
    logic [7:0] value;
    read_register(ADDR_BAND, value);
    $display("%sband = %0d", prefix, value);
    read_register(ADDR_STATUS, value);
    $display("%sstatus_lock = %0d", prefix, value[0]);
    $display("%sstatus_failed = %0d", prefix, value[2]);
    $display("%sstate = %0d", prefix, value[7:4]);
    $display("%scal_failed = %0d", prefix, cal_failed);
    $display("%swindow_checks = %0d", prefix, window_checks);
    $display("%ssearches = %0d", prefix, searches);
  endtask

  // lock held over a stretch of cycles
  bit watching = 1'b0;
  bit dropped = 1'b0;
  always @(posedge clk_ref) if (watching && lock !== 1'b1) dropped = 1'b1;

  // integer codes over a stretch of cycles
  task automatic check_integer(input string prefix, input int cycles);
    int wrong;
    wrong = 0;
    repeat (cycles) begin
      @(negedge clk_ref);
      if (carry !== 1'b0 || dtc_code !== 10'd32 || dtc_sel !== 1'b0) wrong++;
    end
    $display("%sinteger_code_errors = %0d", prefix, wrong);
  endtask

  // cold fractional start from reset; the LSB is searched for unless preset is given
  task automatic cold_start(input int preset_ratio, output int lock_cycles);
    longint start;
    int lsb_cycles;
    apply_reset();
    write_register(ADDR_DIV, 8'(ratio_m));
    write_register(ADDR_MODE, MODE_FRACTIONAL);
    write_fraction(fraction);
    if (preset_ratio > 0) begin
      write_register(ADDR_LSB0, 8'(preset_ratio));
      write_register(ADDR_LSB1, 8'(preset_ratio >> 8));
    end
    start = cycle;
    write_register(ADDR_CTRL, 8'h03);
    lsb_cycles = -1;
    lock_cycles = 0;
    while (lock !== 1'b1 && lock_cycles < limit && !(cal_failed === 1'b1 && lock_cycles > 64))
    begin
      @(posedge clk_ref);
      lock_cycles++;
      if (lsb_cycles < 0 && dut.lsb_ratio_valid === 1'b1) lsb_cycles = cycle - start;
    end
    if (lock !== 1'b1) lock_cycles = -1;

    // a failed calibration must stay without lock
    if (cal_failed === 1'b1) repeat (1024) @(posedge clk_ref);
    $display("lock_claimed = %0d", lock_seen);
    $display("lock_cycles = %0d", lock_cycles);
    $display("lsb_cycles = %0d", lsb_cycles);
  endtask

  string scenario;
  int    lock_cycles;
  int    cycles;
  int    residue_cycles;
  int    preset_ratio;
  real   small_step;
  real   large_step;
  int    band_before;
  int    new_fraction;
  logic [7:0] value;

  // a fraction moved by a share of M + a
  function automatic int moved(input int fraction_word, input real share);
    return fraction_word + int'(share * ratio_of(fraction_word) * 1048576.0);
  endfunction

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "search";
    if (!$value$plusargs("m=%d", ratio_m)) ratio_m = 7;
    if (!$value$plusargs("frac=%d", fraction)) fraction = 349589;
    if (!$value$plusargs("limit=%d", limit)) limit = 12000;
    if (!$value$plusargs("lsb=%f", core.lsb)) core.lsb = 1.0;
    if (!$value$plusargs("offset=%f", core.detector_offset)) core.detector_offset = -13.0;
    if (!$value$plusargs("jitter=%f", core.jitter)) core.jitter = 1.5;
    if (!$value$plusargs("seed=%d", core.seed)) core.seed = 1;
    if (!$value$plusargs("cycles=%d", residue_cycles)) residue_cycles = 300;
    if (!$value$plusargs("small=%f", small_step)) small_step = 0.004;
    if (!$value$plusargs("large=%f", large_step)) large_step = 0.1;
    $display("scenario = %s", scenario);
    $display("m = %0d", ratio_m);
    $display("frac = %0d", fraction);

    // preset: DTCLSB written with the exact codes per reference period
    preset_ratio = scenario == "preset" ? int'(16.0 * REF_PERIOD / core.lsb) : 0;
    cold_start(preset_ratio, lock_cycles);
    report_lsb("");
    report_status("");

    if (lock_cycles >= 0) begin
      check_residue("", fraction, residue_cycles);

      if (scenario == "writes") begin
        // FRAC moved by a small share while locked: band and lock stay
        band_before = band;
        new_fraction = moved(fraction, small_step);
        watching = 1'b1;
        dropped = 1'b0;
        write_fraction(new_fraction);
        repeat (64) @(posedge clk_ref);
        check_residue("small_", new_fraction, residue_cycles);
        watching = 1'b0;
        $display("small_lock_dropped = %0d", dropped);
        $display("small_band_moved = %0d", band != band_before);
        $display("small_windows = %0d", window_checks);

        // FRAC moved by a large share: lock drops, the band search runs again
        fraction = new_fraction;
        new_fraction = moved(fraction, large_step);
        write_fraction(new_fraction);
        wait_lock(1'b0, 16, cycles);
        $display("large_drop_cycles = %0d", cycles);
        wait_lock(1'b1, limit, lock_cycles);
        $display("large_lock_cycles = %0d", lock_cycles);
        report_status("large_");
        if (lock_cycles >= 0) check_residue("large_", new_fraction, residue_cycles);

        // MODE to integer with FRAC nonzero, then back
        fraction = new_fraction;
        write_register(ADDR_MODE, 8'h00);
        wait_lock(1'b0, 16, cycles);
        $display("integer_drop_cycles = %0d", cycles);
        wait_lock(1'b1, limit, lock_cycles);
        $display("integer_lock_cycles = %0d", lock_cycles);
        if (lock_cycles >= 0) check_integer("integer_", 200);
        report_status("integer_");
        write_register(ADDR_MODE, MODE_FRACTIONAL);
        wait_lock(1'b0, 16, cycles);
        $display("back_drop_cycles = %0d", cycles);
        wait_lock(1'b1, limit, lock_cycles);
        $display("back_lock_cycles = %0d", lock_cycles);
        report_status("back_");
        if (lock_cycles >= 0) check_residue("back_", fraction, residue_cycles);
      end
    end

    $display("cycles_run = %0d", cycle);
    $display("CASE_END");
    $finish;
  end

endmodule
