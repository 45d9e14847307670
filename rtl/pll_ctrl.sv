// PLL control logic

module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  output logic        en,
  output logic        pfd_en,
  output logic        preset,
  output logic [1:0]  vsel,
  output logic [6:0]  band,
  output logic [4:0]  trim,
  output logic [3:0]  m,
  output logic        cnt_en,
  output logic        cnt_clear,
  input  logic [11:0] count,
  input  logic        fb,
  output logic        lock,
  output logic        lock_lost,
  output logic        cal_failed
);

  logic        enable;
  logic        auto_relock;
  logic        manual;
  logic        restart;
  logic        div_write;
  logic [3:0]  div;
  logic [6:0]  band_code;
  logic [4:0]  trim_code;
  logic [7:0]  trim_constant;
  logic [7:0]  trim_constant_used;
  logic [3:0]  state_code;
  logic        lock_event;

  logic        band_start;
  logic        band_window;
  logic        band_done;
  logic        band_failed;
  logic [6:0]  band_found;
  logic [11:0] dcount;
  logic        dcount_valid;

  logic        trim_start;
  logic        trim_done;
  logic        trim_failed;
  logic [4:0]  trim_found;
  logic        calibration_abort;

  logic        monitor_run;
  logic        monitor_lock;
  logic        monitor_slip;
  logic        monitor_timeout;

  // last dcount for the COUNT registers
  logic [11:0] dcount_last;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      dcount_last <= 12'd0;
    else if (dcount_valid)
      dcount_last <= dcount;
  end

  pll_regs regs (
    .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata,
    .enable, .auto_relock, .manual, .restart, .div_write, .div,
    .band_code, .trim_code, .trim_constant,
    .band_in_use   (band),
    .trim_in_use   (trim),
    .lock,
    .lock_lost_set (lock_event),
    .lock_lost,
    .cal_failed,
    .state         (state_code),
    .dcount        (dcount_last)
  );

  pll_seq seq (
    .clk_ref, .rst_n,
    .enable, .auto_relock, .manual, .restart, .div_write, .div,
    .band_code, .trim_code, .trim_constant,
    .band_start, .band_window, .band_done, .band_failed, .band_found,
    .trim_start, .trim_done, .trim_failed, .trim_found,
    .calibration_abort,
    .monitor_lock, .monitor_slip, .monitor_timeout, .monitor_run,
    .en, .pfd_en, .preset, .m, .band, .trim, .trim_constant_used,
    .lock, .lock_event, .cal_failed, .state_code
  );

  pll_band search (
    .clk_ref, .rst_n,
    .start     (band_start),
    .abort     (calibration_abort),
    .m,
    .count,
    .window    (band_window),
    .done      (band_done),
    .failed    (band_failed),
    .band      (band_found),
    .vsel,
    .cnt_en,
    .cnt_clear,
    .dcount,
    .dcount_valid
  );

  pll_trim trimmer (
    .clk_ref, .rst_n,
    .start         (trim_start),
    .abort         (calibration_abort),
    .trim_constant (trim_constant_used),
    .m,
    .dcount,
    .done          (trim_done),
    .failed        (trim_failed),
    .code          (trim_found)
  );

  pll_lock monitor (
    .clk_ref, .rst_n, .fb,
    .clear   (preset),
    .run     (monitor_run),
    .lock    (monitor_lock),
    .slip    (monitor_slip),
    .timeout (monitor_timeout)
  );

endmodule
