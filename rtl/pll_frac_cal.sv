// Converter foreground search

module pll_frac_cal #(
  parameter int SETTLE_CYCLES = 128,
  parameter int GUARD_CYCLES  = 4,
  parameter int TRIM_CYCLES   = 64,
  parameter int COARSE_CYCLES = 64,
  parameter int FINE_CYCLES   = 128
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [3:0]  m,
  input  logic        early,
  input  logic        early_sel,

  output logic        active,
  output logic        alternate,
  output logic [16:0] half_span,
  output logic [3:0]  trim,
  output logic        done,
  output logic        failed,
  output logic [15:0] ratio
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    TRIM,
    SPAN
  } step_t;

  // span limits in whole codes: 512 + S/2 must stay within 1023
  localparam logic [9:0] SPAN_HIGH = 10'd1021;
  localparam logic [9:0] SPAN_LOW  = 10'd64;

  step_t       step;
  logic [7:0]  timer;
  logic [4:0]  bit_index;
  logic [3:0]  trim_kept;
  logic [17:0] span_kept;
  logic [17:0] span_trial;
  logic [7:0]  early_first;
  logic [7:0]  early_second;
  logic        counting;

  assign active     = step != IDLE;
  assign alternate  = step == SPAN;
  assign span_trial = span_kept | (18'd1 << bit_index);
  assign half_span  = span_trial[17:1];
  assign trim       = step == TRIM ? trim_kept | (4'd1 << bit_index[1:0]) : trim_kept;

  // Q = S M in 12.4, from S in 10.8
  logic [17:0] product;
  assign product = 18'((22'(span_kept) * 22'(m)) >> 4);
  assign ratio   = product[15:0];

  // counted cycles of the present trial; the integer bits of S decide on fewer
  logic [7:0] trial_cycles;
  always_comb begin
    if (step == TRIM)
      trial_cycles = 8'(TRIM_CYCLES);
    else if (bit_index >= 5'd8)
      trial_cycles = 8'(COARSE_CYCLES);
    else
      trial_cycles = 8'(FINE_CYCLES);
  end

  // Early counts of one trial, after its guard cycles. In the span search the sel = 0 edges
  // carry 512 + S/2 and the sel = 1 edges, one half-rate period later, 512 - S/2.
  logic trim_high;
  logic span_short;
  logic span_tied;
  logic retried;
  logic judging;
  assign counting   = timer != 8'd0 && timer <= trial_cycles;
  assign trim_high  = early_first > 8'(TRIM_CYCLES / 2);
  assign span_short = early_first > early_second;
  assign span_tied  = early_first == early_second;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      timer        <= 8'd0;
      bit_index    <= 5'd0;
      trim_kept    <= 4'd8;
      span_kept    <= 18'd0;
      early_first  <= 8'd0;
      early_second <= 8'd0;
      judging      <= 1'b0;
      retried      <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
    end else begin
      judging <= 1'b0;
      done    <= judging;
      if (abort) begin
        step <= IDLE;
      end else begin
        case (step)
          IDLE: begin
            if (start) begin
              step   <= SETTLE;
              timer  <= 8'(SETTLE_CYCLES);
              failed <= 1'b0;
            end
          end

          // code 512 in place, let the loop settle
          SETTLE: begin
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
            end else begin
              step         <= TRIM;
              bit_index    <= 5'd3;
              trim_kept    <= 4'd0;
              timer        <= 8'(TRIM_CYCLES + GUARD_CYCLES);
              early_first  <= 8'd0;
              early_second <= 8'd0;
            end
          end

          // detector trim: more delay on ref gives more early decisions
          TRIM: begin
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
              if (counting && early) early_first <= early_first + 8'd1;
            end else begin
              if (!trim_high) trim_kept <= trim;
              early_first  <= 8'd0;
              early_second <= 8'd0;
              if (bit_index == 5'd0) begin
                step      <= SPAN;
                timer     <= 8'(COARSE_CYCLES + GUARD_CYCLES);
                bit_index <= 5'd17;
                span_kept <= 18'd0;
                retried   <= 1'b0;
              end else begin
                bit_index <= bit_index - 5'd1;
                timer     <= 8'(TRIM_CYCLES + GUARD_CYCLES);
              end
            end
          end

          // A span short of one half-rate period leaves the sel = 0 edge early more often.
          SPAN: begin
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
              if (counting && early && !early_sel) early_first <= early_first + 8'd1;
              if (counting && early && early_sel) early_second <= early_second + 8'd1;
            end else if (span_tied && !retried) begin
              retried      <= 1'b1;
              timer        <= trial_cycles + 8'(GUARD_CYCLES);
              early_first  <= 8'd0;
              early_second <= 8'd0;
            end else begin
              retried      <= 1'b0;
              early_first  <= 8'd0;
              early_second <= 8'd0;
              // A trial that ties twice sets its bit when the bit index is odd and clears it
              // when even, so ties alternate instead of always pulling S down.
              if (span_tied ? bit_index[0] : span_short) span_kept <= span_trial;
              if (bit_index == 5'd0) begin
                step    <= IDLE;
                judging <= 1'b1;
              end else begin
                bit_index <= bit_index - 5'd1;
                timer     <= bit_index > 5'd8 ? 8'(COARSE_CYCLES + GUARD_CYCLES)
                                              : 8'(FINE_CYCLES + GUARD_CYCLES);
              end
            end
          end

          default: step <= IDLE;
        endcase
      end

      // judge the span once the last bit is in
      if (judging) begin
        failed <= span_kept[17:8] > SPAN_HIGH || span_kept[17:8] < SPAN_LOW
                  || product[17:16] != 2'd0;
      end
    end
  end

endmodule
