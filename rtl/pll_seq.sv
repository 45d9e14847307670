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

  input  logic       monitor_lock,
  input  logic       monitor_slip,
  input  logic       monitor_timeout,
  output logic       monitor_run,

  output logic       en,
  output logic       pfd_en,
  output logic       preset,
  output logic [3:0] m,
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
    FAILED    = 4'd8
  } state_t;

  // status code 3 marks the window check inside the search state
  localparam logic [3:0] WINDOW_CODE = 4'd3;

  state_t     state;
  logic [6:0] timer;
  logic       manual_used;
  logic [6:0] band_shadow;
  logic [4:0] trim_shadow;

  assign band = manual_used ? band_shadow : band_found;
  assign trim = manual_used ? trim_shadow : trim_found;
  assign lock = state == LOCKED;
  assign monitor_run = state == ACQUIRE || state == LOCKED;
  assign state_code = state == SEARCH && band_window ? WINDOW_CODE : state;

  // restart on a DIV write, CTRL.restart or a lost lock with auto_relock
  logic lost;
  logic relock;
  logic begin_calibration;
  assign lost = (state == LOCKED && monitor_slip) || (state == ACQUIRE && monitor_timeout);
  assign relock = lost && auto_relock;
  assign begin_calibration = enable && (state == IDLE || restart || div_write || relock);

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
    end else begin
      band_start        <= 1'b0;
      trim_start        <= 1'b0;
      calibration_abort <= 1'b0;
      lock_event        <= lost;

      if (!enable) begin
        state             <= IDLE;
        en                <= 1'b0;
        pfd_en            <= 1'b0;
        preset            <= 1'b1;
        calibration_abort <= state != IDLE;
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
      end else begin
        case (state)
          POWER_UP: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else if (manual_used) begin
              timer <= 7'(RELEASE_CYCLES - 1);
              state <= RELEASE;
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
              timer <= 7'(RELEASE_CYCLES - 1);
              state <= RELEASE;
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
            if (monitor_lock)
              state <= LOCKED;
          end

          LOCKED: begin
            if (monitor_slip)
              state <= ACQUIRE;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
