// Band search and window check

module pll_band #(
  parameter int SEARCH_SETTLE = 4,
  parameter int SEARCH_CYCLES = 16,
  parameter int WINDOW_SETTLE = 32,
  parameter int WINDOW_CYCLES = 128,
  parameter int RIPPLE_WAIT   = 4,
  parameter int RETRIES       = 2
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [10:0] ratio,
  input  logic [11:0] count,

  output logic        window,
  output logic        done,
  output logic        failed,
  output logic [6:0]  band,
  output logic [1:0]  vsel,
  output logic        cnt_en,
  output logic        cnt_clear,
  output logic [11:0] dcount,
  output logic        dcount_valid
);

  localparam logic [1:0] VSEL_MID  = 2'd0;
  localparam logic [1:0] VSEL_LOW  = 2'd1;
  localparam logic [1:0] VSEL_HIGH = 2'd2;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ARM,
    GATE,
    RIPPLE,
    DECIDE
  } step_t;

  typedef enum logic [1:0] {
    SEARCH,
    COUNT_LOW,
    COUNT_HIGH
  } phase_t;

  step_t       step;
  phase_t      phase;
  logic [7:0]  timer;
  logic [6:0]  code;
  logic [2:0]  bit_index;
  logic [1:0]  attempt;
  logic [11:0] count_low;
  logic        busy;

  // targets 16 (M + a), rounded up, and 128 (M + a), from M + a with 7 fractional bits
  logic [11:0] search_target;
  logic [11:0] window_target;
  assign search_target = 12'(({1'b0, ratio} + 12'd7) >> 3);
  assign window_target = {1'b0, ratio};

  // accept when 4 (T - low) >= d and 4 (high - T) >= d
  logic [11:0] difference;
  logic        rising;
  logic        target_low;
  logic        target_high;
  assign difference  = count - count_low;
  assign rising      = count > count_low;
  assign target_low  = {1'b0, window_target, 2'd0} < {1'b0, count_low, 2'd0} + {3'd0, difference};
  assign target_high = {1'b0, count, 2'd0} < {1'b0, window_target, 2'd0} + {3'd0, difference};

  // a count below target moves to faster bands
  logic       keep;
  logic [6:0] trial;
  logic [6:0] kept;
  assign keep  = count >= search_target;
  assign trial = code | (7'd1 << bit_index);
  assign kept  = keep ? trial : code;

  assign busy   = step != IDLE;
  assign window = busy && phase != SEARCH;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      phase        <= SEARCH;
      timer        <= 8'd0;
      code         <= 7'd0;
      bit_index    <= 3'd6;
      attempt      <= 2'd0;
      count_low    <= 12'd0;
      band         <= 7'd64;
      vsel         <= VSEL_MID;
      cnt_en       <= 1'b0;
      cnt_clear    <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
      dcount       <= 12'd0;
      dcount_valid <= 1'b0;
    end else begin
      done         <= 1'b0;
      dcount_valid <= 1'b0;

      if (abort) begin
        step      <= IDLE;
        vsel      <= VSEL_MID;
        cnt_en    <= 1'b0;
        cnt_clear <= 1'b0;
      end else begin
        case (step)
          IDLE: begin
            if (start) begin
              phase     <= SEARCH;
              code      <= 7'd0;
              bit_index <= 3'd6;
              attempt   <= 2'd0;
              failed    <= 1'b0;
              band      <= 7'd64;
              vsel      <= VSEL_MID;
              cnt_clear <= 1'b1;
              timer     <= 8'(SEARCH_SETTLE - 1);
              step      <= SETTLE;
            end
          end

          // hold the counter clear while the ring settles
          SETTLE: begin
            if (timer == 8'd0) begin
              cnt_clear <= 1'b0;
              step      <= ARM;
            end else begin
              timer <= timer - 8'd1;
            end
          end

          ARM: begin
            cnt_en <= 1'b1;
            timer  <= phase == SEARCH ? 8'(SEARCH_CYCLES - 1) : 8'(WINDOW_CYCLES - 1);
            step   <= GATE;
          end

          GATE: begin
            if (timer == 8'd0) begin
              cnt_en <= 1'b0;
              timer  <= 8'(RIPPLE_WAIT - 1);
              step   <= RIPPLE;
            end else begin
              timer <= timer - 8'd1;
            end
          end

          // let the ripple counter settle before reading it
          RIPPLE: begin
            if (timer == 8'd0)
              step <= DECIDE;
            else
              timer <= timer - 8'd1;
          end

          DECIDE: begin
            if (count == 12'd0) begin
              failed <= 1'b1;
              done   <= 1'b1;
              vsel   <= VSEL_MID;
              step   <= IDLE;
            end else begin
              case (phase)
                SEARCH: begin
                  code      <= kept;
                  cnt_clear <= 1'b1;
                  if (bit_index == 3'd0) begin
                    band  <= kept;
                    vsel  <= VSEL_LOW;
                    phase <= COUNT_LOW;
                    timer <= 8'(WINDOW_SETTLE - 1);
                  end else begin
                    band      <= kept | (7'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    timer     <= 8'(SEARCH_SETTLE - 1);
                  end
                  step <= SETTLE;
                end

                COUNT_LOW: begin
                  count_low <= count;
                  vsel      <= VSEL_HIGH;
                  phase     <= COUNT_HIGH;
                  cnt_clear <= 1'b1;
                  timer     <= 8'(WINDOW_SETTLE - 1);
                  step      <= SETTLE;
                end

                default: begin
                  dcount       <= rising ? difference : 12'd0;
                  dcount_valid <= 1'b1;
                  if (!rising) begin
                    failed <= 1'b1;
                    done   <= 1'b1;
                    vsel   <= VSEL_MID;
                    step   <= IDLE;
                  end else if (!target_low && !target_high) begin
                    done <= 1'b1;
                    vsel <= VSEL_MID;
                    step <= IDLE;
                  end else if (attempt == 2'(RETRIES)
                               || (target_low && band == 7'd127)
                               || (target_high && band == 7'd0)) begin
                    failed <= 1'b1;
                    done   <= 1'b1;
                    vsel   <= VSEL_MID;
                    step   <= IDLE;
                  end else begin
                    // a target below the middle half means the band is too fast
                    band      <= target_low ? band + 7'd1 : band - 7'd1;
                    attempt   <= attempt + 2'd1;
                    vsel      <= VSEL_LOW;
                    phase     <= COUNT_LOW;
                    cnt_clear <= 1'b1;
                    timer     <= 8'(WINDOW_SETTLE - 1);
                    step      <= SETTLE;
                  end
                end
              endcase
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
