// Start-up and calibration sequencer

module pll_seq #(
  parameter int POWER_UP_CYCLES = 64,
  parameter int RELEASE_CYCLES  = 32
) (
  input  logic       clk_ref,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       auto_relock,
  input  logic       manual,
  input  logic       restart,
  input  logic       div_write,
  input  logic [3:0] div,
  input  logic [6:0] band_code,
  input  logic [4:0] trim_code,
  input  logic [7:0] trim_constant,
  input  logic        take,
  input  logic [19:0] frac,
  input  logic [1:0]  mode,
  input  logic        lsb_valid,

  output logic       band_start,
  input  logic       band_window,
  input  logic       band_done,
  input  logic       band_failed,
  input  logic [6:0] band_found,
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_failed,
  input  logic [4:0] trim_found,
  output logic       calibration_abort,
  output logic        frac_cal_start,
  output logic        frac_cal_abort,
  input  logic        frac_cal_done,
  input  logic        frac_cal_failed,
  output logic        divide_start,
  input  logic        divide_done,

  input  logic       monitor_lock,
  input  logic       monitor_slip,
  input  logic       monitor_timeout,
  output logic       monitor_run,

  output logic       en,
  output logic       pfd_en,
  output logic       preset,
  output logic [3:0] m,
  output logic [19:0] frac_used,
  output logic        dither_used,
  output logic        stage,
  output logic [3:0]  m_next,
  output logic [19:0] frac_next,
  output logic [6:0] band,
  output logic [4:0] trim,
  output logic [7:0] trim_constant_used,
  output logic       lock,
  output logic       lock_event,
  output logic       cal_failed,
  output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    POWER_UP  = 4'd1,
    SEARCH    = 4'd2,
    TRIM      = 4'd4,
    RELEASE   = 4'd5,
    ACQUIRE   = 4'd6,
    LOCKED    = 4'd7,
    FAILED    = 4'd8,
    DTC_CAL   = 4'd9,
    RETARGET  = 4'd10
  } state_t;

  // status code 3 marks the window check inside the search state
  localparam logic [3:0] WINDOW_CODE = 4'd3;

  state_t     state;
  logic [6:0] timer;
  logic       manual_used;
  logic [6:0] band_shadow;
  logic [4:0] trim_shadow;

  // ratio in use, and the one waiting for a retarget
  logic        fractional_used;
  logic        fractional_next;
  logic        dither_next;

  assign band = manual_used ? band_shadow : band_found;
  assign trim = manual_used ? trim_shadow : trim_found;
  assign lock = state == LOCKED || state == RETARGET;
  assign monitor_run = state == ACQUIRE || state == LOCKED || state == DTC_CAL
                       || state == RETARGET;
  assign state_code = state == SEARCH && band_window ? WINDOW_CODE : state;

  // DIV, FRAC and MODE as taken, or as last taken; at M = 10 the fraction is ignored
  logic [19:0] frac_taken;
  logic        fractional_taken;
  logic        dither_taken;
  assign fractional_taken = take ? mode[0] : fractional_next;
  assign dither_taken     = take ? mode[1] : dither_next;
  assign frac_taken       = !take ? frac_next : div == 4'd10 || !mode[0] ? 20'd0 : frac;

  // A change of M + a by more than 0.5%. The limit is taken as old (2^-8 + 2^-10 + 2^-12),
  // which is 0.5005%.
  function automatic logic far(input logic [23:0] ratio_new, input logic [23:0] ratio_old);
    logic [24:0] difference;
    logic [23:0] change;
    logic [23:0] limit;
    difference = {1'b0, ratio_new} - {1'b0, ratio_old};
    change = difference[24] ? 24'(-difference) : difference[23:0];
    limit = 24'(ratio_old >> 8) + 24'(ratio_old >> 10) + 24'(ratio_old >> 12);
    return change > limit;
  endfunction

  // the modulator runs only in the fractional stage
  // the target after the converter's search, or the one just taken
  logic [23:0] ratio_running;
  logic [23:0] ratio_target;
  logic        large_change;
  assign ratio_running = {m, stage ? frac_used : 20'd0};
  assign ratio_target  = state == DTC_CAL ? {m_next, frac_next} : {div, frac_taken};
  assign large_change  = far(ratio_target, ratio_running);

  // restart on a DIV write in integer mode, CTRL.restart, a lost lock with auto_relock,
  // or a take that moves M + a by more than 0.5% or arrives while not locked
  logic lost;
  logic relock;
  logic integer_only;
  logic retune;
  logic settled;
  logic begin_calibration;
  logic small_retune;
  assign settled = state == LOCKED || state == RETARGET;
  assign lost = ((settled || state == DTC_CAL) && monitor_slip)
                || (state == ACQUIRE && monitor_timeout);
  // a slip during the converter's search fails calibration rather than retrying
  assign relock = lost && auto_relock && state != DTC_CAL;
  assign integer_only = !fractional_used && !mode[0];
  assign retune = take && !integer_only;
  assign begin_calibration = enable && (state == IDLE || restart || relock
                                        || (div_write && integer_only)
                                        || (retune && (!settled || large_change)));
  assign small_retune = enable && retune && settled && !large_change;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state              <= IDLE;
      timer              <= 7'd0;
      en                 <= 1'b0;
      pfd_en             <= 1'b0;
      preset             <= 1'b1;
      m                  <= 4'd10;
      manual_used        <= 1'b0;
      band_shadow        <= 7'd64;
      trim_shadow        <= 5'd11;
      trim_constant_used <= 8'd0;
      band_start         <= 1'b0;
      trim_start         <= 1'b0;
      calibration_abort  <= 1'b0;
      cal_failed         <= 1'b0;
      lock_event         <= 1'b0;
      frac_used          <= 20'd0;
      fractional_used    <= 1'b0;
      dither_used        <= 1'b0;
      stage              <= 1'b0;
      m_next             <= 4'd10;
      frac_next          <= 20'd0;
      fractional_next    <= 1'b0;
      dither_next        <= 1'b0;
      frac_cal_start     <= 1'b0;
      frac_cal_abort     <= 1'b0;
      divide_start       <= 1'b0;
    end else begin
      band_start        <= 1'b0;
      trim_start        <= 1'b0;
      calibration_abort <= 1'b0;
      frac_cal_start    <= 1'b0;
      frac_cal_abort    <= 1'b0;
      divide_start      <= 1'b0;
      lock_event        <= lost;

      // the pending ratio, for a retarget or the next calibration
      if (take) begin
        m_next          <= div;
        frac_next       <= frac_taken;
        fractional_next <= fractional_taken;
        dither_next     <= dither_taken;
      end

      if (!enable) begin
        state             <= IDLE;
        en                <= 1'b0;
        pfd_en            <= 1'b0;
        preset            <= 1'b1;
        stage             <= 1'b0;
        calibration_abort <= state != IDLE;
        frac_cal_abort    <= state == DTC_CAL;
      end else if (begin_calibration) begin
        // latch the shadows as calibration starts
        state              <= POWER_UP;
        timer              <= 7'(POWER_UP_CYCLES - 1);
        en                 <= 1'b1;
        pfd_en             <= 1'b0;
        preset             <= 1'b1;
        m                  <= div;
        manual_used        <= manual;
        band_shadow        <= band_code;
        trim_shadow        <= trim_code;
        trim_constant_used <= trim_constant;
        cal_failed         <= 1'b0;
        calibration_abort  <= 1'b1;
        frac_cal_abort     <= 1'b1;
        frac_used          <= frac_taken;
        fractional_used    <= fractional_taken;
        dither_used        <= dither_taken;
        m_next             <= div;
        frac_next          <= frac_taken;
        fractional_next    <= fractional_taken;
        dither_next        <= dither_taken;
        // without a known LSB, lock in integer mode at M first and search for it
        stage              <= fractional_taken && lsb_valid;
      end else begin
        case (state)
          POWER_UP: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else if (manual_used) begin
              timer        <= 7'(RELEASE_CYCLES - 1);
              divide_start <= stage;
              state        <= RELEASE;
            end else begin
              band_start <= 1'b1;
              state      <= SEARCH;
            end
          end

          SEARCH: begin
            if (band_done && band_failed) begin
              cal_failed <= 1'b1;
              state      <= FAILED;
            end else if (band_done) begin
              trim_start <= 1'b1;
              state      <= TRIM;
            end
          end

          TRIM: begin
            if (trim_done && trim_failed) begin
              cal_failed <= 1'b1;
              state      <= FAILED;
            end else if (trim_done) begin
              timer        <= 7'(RELEASE_CYCLES - 1);
              divide_start <= stage;
              state        <= RELEASE;
            end
          end

          // release preset and the PFD on one edge
          RELEASE: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else begin
              preset <= 1'b0;
              pfd_en <= 1'b1;
              state  <= ACQUIRE;
            end
          end

          ACQUIRE: begin
            if (monitor_lock && fractional_used && !stage) begin
              frac_cal_start <= 1'b1;
              state          <= DTC_CAL;
            end else if (monitor_lock) begin
              state <= LOCKED;
            end
          end

          LOCKED: begin
            if (monitor_slip) begin
              state <= ACQUIRE;
            end else if (small_retune && mode[0] && !lsb_valid) begin
              frac_cal_start <= 1'b1;
              state          <= DTC_CAL;
            end else if (small_retune) begin
              divide_start <= 1'b1;
              state        <= RETARGET;
            end
          end

          // the converter's search, with the loop locked in integer mode at M
          DTC_CAL: begin
            if (monitor_slip) begin
              frac_cal_abort <= 1'b1;
              cal_failed     <= 1'b1;
              state          <= FAILED;
            end else if (frac_cal_done && frac_cal_failed) begin
              cal_failed <= 1'b1;
              state      <= FAILED;
            end else if (frac_cal_done && large_change) begin
              // band search again at W (M + a)
              state             <= POWER_UP;
              timer             <= 7'(POWER_UP_CYCLES - 1);
              pfd_en            <= 1'b0;
              preset            <= 1'b1;
              calibration_abort <= 1'b1;
              m                 <= m_next;
              frac_used         <= frac_next;
              fractional_used   <= fractional_next;
              dither_used       <= dither_next;
              stage             <= fractional_next;
            end else if (frac_cal_done) begin
              divide_start <= 1'b1;
              state        <= RETARGET;
            end
          end

          // new gain first, then the new ratio
          RETARGET: begin
            if (monitor_slip) begin
              state <= ACQUIRE;
            end else if (small_retune) begin
              divide_start <= 1'b1;
            end else if (divide_done) begin
              m               <= m_next;
              frac_used       <= frac_next;
              fractional_used <= fractional_next;
              dither_used     <= dither_next;
              stage           <= fractional_next;
              state           <= LOCKED;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
