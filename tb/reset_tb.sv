// Reset test of pll_ctrl
`timescale 1ps/1fs

module reset_tb;

  localparam real REF_PERIOD = 4000.0;
  localparam int  OUTPUTS = 17;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        sel = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic [11:0] count = 12'd0;
  logic        fb = 1'b0;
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

  string fb_mode;
  real   fb_period = 3700.0;

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // fb toggles out of step with clk_ref, or holds still
  initial begin
    if (!$value$plusargs("fb=%s", fb_mode)) fb_mode = "still";
    if (fb_mode == "toggle") begin
      #(fb_period / 3.0);
      forever #(fb_period / 2.0) fb = ~fb;
    end
  end

  pll_ctrl dut (
    .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata,
    .en, .pfd_en, .preset, .vsel, .band, .trim, .m,
    .cnt_en, .cnt_clear, .count, .fb,
    .lock, .lock_lost, .cal_failed,
    .carry, .dtc_code, .dtc_sel, .bbpd_trim,
    .early (1'b0)
  );

  // outputs with any x or z bit
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"rdata", "en", "pfd_en", "preset", "vsel", "band", "trim", "m",
                             "cnt_en", "cnt_clear", "lock", "lock_lost", "cal_failed",
                             "carry", "dtc_code", "dtc_sel", "bbpd_trim"};
  logic checking = 1'b0;

  always @(negedge clk_ref) begin
    if (checking) begin
      if ($isunknown(rdata))      unknown[0]  = 1'b1;
      if ($isunknown(en))         unknown[1]  = 1'b1;
      if ($isunknown(pfd_en))     unknown[2]  = 1'b1;
      if ($isunknown(preset))     unknown[3]  = 1'b1;
      if ($isunknown(vsel))       unknown[4]  = 1'b1;
      if ($isunknown(band))       unknown[5]  = 1'b1;
      if ($isunknown(trim))       unknown[6]  = 1'b1;
      if ($isunknown(m))          unknown[7]  = 1'b1;
      if ($isunknown(cnt_en))     unknown[8]  = 1'b1;
      if ($isunknown(cnt_clear))  unknown[9]  = 1'b1;
      if ($isunknown(lock))       unknown[10] = 1'b1;
      if ($isunknown(lock_lost))  unknown[11] = 1'b1;
      if ($isunknown(cal_failed)) unknown[12] = 1'b1;
      if ($isunknown(carry))      unknown[13] = 1'b1;
      if ($isunknown(dtc_code))   unknown[14] = 1'b1;
      if ($isunknown(dtc_sel))    unknown[15] = 1'b1;
      if ($isunknown(bbpd_trim))  unknown[16] = 1'b1;
    end
  end

  int total;

  initial begin
    // hold reset for 4 cycles from the start
    #1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    checking = 1'b1;
    @(negedge clk_ref);
    rst_n = 1'b1;

    // idle, then read every register
    repeat (64) @(posedge clk_ref);
    for (int address = 0; address < 16; address++) begin
      @(negedge clk_ref);
      sel = 1'b1; addr = 4'(address);
      @(negedge clk_ref);
      sel = 1'b0;
    end
    repeat (8) @(posedge clk_ref);

    total = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (unknown[i]) begin
        $display("unknown output %s", names[i]);
        total++;
      end
    end
    $display("fb = %s", fb_mode);
    $display("outputs_checked = %0d", OUTPUTS);
    $display("reset_unknowns = %0d", total);
    $display("CASE_END");
    $finish;
  end

endmodule
