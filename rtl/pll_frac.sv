// Fractional modulator and converter control

module pll_frac #(
  parameter logic [9:0]  PEDESTAL  = 10'd32,
  parameter logic [9:0]  CAL_CODE  = 10'd512,
  parameter logic [15:0] LFSR_SEED = 16'hace1
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  // modulator, from the rising-edge domain
  input  logic        run,
  input  logic        dither,
  input  logic [3:0]  m_in,
  input  logic [19:0] frac,
  output logic        carry,
  output logic [3:0]  m_out,

  // converter gain
  input  logic        divide_start,
  input  logic [15:0] lsb_ratio,
  input  logic [3:0]  divide_m,
  input  logic [19:0] divide_frac,
  output logic        divide_done,

  // foreground search
  input  logic        cal_start,
  input  logic        cal_abort,
  input  logic [3:0]  cal_m,
  input  logic        early,
  output logic        cal_done,
  output logic        cal_failed,
  output logic [15:0] lsb_learned,
  output logic [3:0]  bbpd_trim,

  output logic [9:0]  dtc_code,
  output logic        dtc_sel
);

  logic [17:0] gain;
  logic        cal_active;
  logic        alternate;
  logic [16:0] half_span;

  // early belongs to the fb edge whose sel was computed two falling edges before it
  logic early_sampled;
  logic sel_delayed;
  logic sel_early;

  pll_frac_divide divider (
    .clk_ref, .rst_n,
    .start (divide_start),
    .ratio (lsb_ratio),
    .m     (divide_m),
    .frac  (divide_frac),
    .done  (divide_done),
    .gain
  );

  pll_frac_cal search (
    .clk_ref, .rst_n,
    .start     (cal_start),
    .abort     (cal_abort),
    .m         (cal_m),
    .early     (early_sampled),
    .early_sel (sel_early),
    .active    (cal_active),
    .alternate,
    .half_span,
    .trim      (bbpd_trim),
    .done      (cal_done),
    .failed    (cal_failed),
    .ratio     (lsb_learned)
  );

  // accumulator with one dither LSB below the fraction
  logic [20:0] residue;
  logic [15:0] lfsr;
  logic        carry_next;
  logic [21:0] sum;
  assign sum = {1'b0, residue} + {1'b0, frac, 1'b0} + {21'd0, dither & lfsr[0]};

  // code = 512 - K/2 + r K with 8 fractional bits
  // The codes stay within the span about 512 that the search measured, because the
  // converter's slope elsewhere differs by about 1%.
  logic [17:0] offset;
  logic [17:0] target;
  assign offset = 18'((34'(residue[20:5]) * 34'(gain)) >> 16);
  assign target = {CAL_CODE, 8'd0} - {1'b0, gain[17:1]} + offset;

  // first-order shaping of the fractional bits
  logic [7:0]  shaped;
  logic [18:0] code_sum;
  logic [9:0]  code_next;
  assign code_sum  = {1'b0, target} + {11'd0, shaped};
  assign code_next = code_sum[18] ? 10'd1023 : code_sum[17:8];

  // search codes 512 + S/2 and 512 - S/2 on alternate cycles, shaped once a pair
  logic [17:0] half_sum;
  logic [9:0]  half_code;
  logic [9:0]  half_held;
  logic        pair_second;
  logic [10:0] wide_high;
  assign half_sum  = {1'b0, half_span} + {10'd0, shaped};
  assign half_code = half_sum[17:8];
  assign wide_high = {1'b0, CAL_CODE} + {1'b0, half_code};

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      residue       <= 21'd0;
      lfsr          <= LFSR_SEED;
      carry_next    <= 1'b0;
      shaped        <= 8'd0;
      half_held     <= 10'd0;
      pair_second   <= 1'b0;
      dtc_code      <= PEDESTAL;
      dtc_sel       <= 1'b0;
      sel_delayed   <= 1'b0;
      sel_early     <= 1'b0;
      early_sampled <= 1'b0;
    end else begin
      sel_delayed   <= dtc_sel;
      sel_early     <= sel_delayed;
      early_sampled <= early;

      // The code takes the residue before this update. The carry set here reaches divn on
      // the next rising edge and lengthens the period after the fb edge that this code delays.
      if (run) begin
        residue    <= sum[20:0];
        carry_next <= sum[21];
        lfsr       <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        shaped     <= code_sum[7:0];
        dtc_code   <= code_next;
        dtc_sel    <= 1'b0;
      end else begin
        residue     <= 21'd0;
        carry_next  <= 1'b0;
        dtc_sel     <= 1'b0;
        pair_second <= alternate && !pair_second;
        // Each pair starts with the sel = 0 edge. When its delay is under one half-rate
        // period, sel = 1 loads while B is still high, and the converter's done latch keeps
        // B from starting a second edge.
        if (alternate && !pair_second) begin
          shaped    <= half_sum[7:0];
          half_held <= half_code;
          dtc_code  <= wide_high[10] ? 10'd1023 : wide_high[9:0];
        end else if (alternate) begin
          dtc_code <= CAL_CODE - half_held;
          dtc_sel  <= 1'b1;
        end else begin
          shaped   <= 8'd0;
          dtc_code <= cal_active ? CAL_CODE : PEDESTAL;
        end
      end
    end
  end

  // carry and M to divn from the rising edge, after divn's load
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      carry <= 1'b0;
      m_out <= 4'd10;
    end else begin
      carry <= run && carry_next;
      m_out <= m_in;
    end
  end

endmodule
