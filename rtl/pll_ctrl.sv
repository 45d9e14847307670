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
  output logic        cal_failed,
  output logic        carry,
  output logic [9:0]  dtc_code,
  output logic        dtc_sel,
  output logic [3:0]  bbpd_trim,
  input  logic        early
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

  logic        take;
  logic [19:0] frac;
  logic [1:0]  mode;
  logic [15:0] lsb_ratio;
  logic        lsb_ratio_valid;
  logic [15:0] lsb_learned;
  logic        lsb_learned_valid;

  logic [3:0]  m_calibrated;
  logic [3:0]  m_modulator;
  logic [19:0] frac_used;
  logic        dither_used;
  logic        stage;
  logic [3:0]  m_next;
  logic [19:0] frac_next;
  logic [10:0] ratio;
  logic        frac_cal_start;
  logic        frac_cal_abort;
  logic        frac_cal_done;
  logic        frac_cal_failed;
  logic        divide_start;
  logic        divide_done;

  logic        monitor_run;
  logic        monitor_lock;
  logic        monitor_slip;
  logic        monitor_timeout;

  // M + a with 7 fractional bits for the band search, 4 for the pump trim
  assign ratio = {m_calibrated, stage ? frac_used[19:13] : 7'd0};

  // Give divn M - 1 until the falling edge after the release, because the converter's
  // retiming flip-flop adds one half-rate period to the first fb edge. pfd_en moves with
  // preset and is sampled in its place, since preset clears the lock monitor asynchronously.
  logic first_count;
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      first_count <= 1'b1;
    else
      first_count <= !pfd_en;
  end

  // in the fractional stage M changes with the carry
  assign m = (stage ? m_modulator : m_calibrated) - {3'd0, !pfd_en || first_count};
  assign lsb_learned_valid = frac_cal_done && !frac_cal_failed;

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
    .take, .frac, .mode, .lsb_ratio, .lsb_ratio_valid, .lsb_learned, .lsb_learned_valid,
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
    .take, .frac, .mode,
    .lsb_valid     (lsb_ratio_valid),
    .band_start, .band_window, .band_done, .band_failed, .band_found,
    .trim_start, .trim_done, .trim_failed, .trim_found,
    .calibration_abort,
    .frac_cal_start, .frac_cal_abort, .frac_cal_done, .frac_cal_failed,
    .divide_start, .divide_done,
    .monitor_lock, .monitor_slip, .monitor_timeout, .monitor_run,
    .en, .pfd_en, .preset,
    .m             (m_calibrated),
    .frac_used, .dither_used, .stage, .m_next, .frac_next,
    .band, .trim, .trim_constant_used,
    .lock, .lock_event, .cal_failed, .state_code
  );

  pll_band search (
    .clk_ref, .rst_n,
    .start     (band_start),
    .abort     (calibration_abort),
    .ratio,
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
    .ratio         (ratio[10:3]),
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

  pll_frac modulator (
    .clk_ref, .rst_n,
    .run          (stage && !preset),
    .dither       (dither_used),
    .m_in         (m_calibrated),
    .frac         (frac_used),
    .carry,
    .m_out        (m_modulator),
    .divide_start,
    .lsb_ratio,
    .divide_m     (m_next),
    .divide_frac  (frac_next),
    .divide_done,
    .cal_start    (frac_cal_start),
    .cal_abort    (frac_cal_abort),
    .cal_m        (m_calibrated),
    .early,
    .cal_done     (frac_cal_done),
    .cal_failed   (frac_cal_failed),
    .lsb_learned,
    .bbpd_trim,
    .dtc_code,
    .dtc_sel
  );

endmodule
