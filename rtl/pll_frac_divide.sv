// Converter gain divider

module pll_frac_divide (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] ratio,
  input  logic [3:0]  m,
  input  logic [19:0] frac,

  output logic        done,
  output logic [17:0] gain
);

  // K = Q / (M + a): Q in 12.4, M + a in 4.20, K in 10.8, rounded to nearest
  logic [23:0] divisor;
  logic [39:0] numerator;
  assign divisor   = {m, frac};
  assign numerator = {ratio, 24'd0} + {17'd0, divisor[23:1]};

  logic [23:0] remainder;
  logic [16:0] quotient;
  logic [4:0]  steps;
  logic        busy;

  logic [24:0] shifted;
  logic        fits;
  logic [17:0] low;
  assign low     = numerator[17:0];
  assign shifted = {remainder, low[steps]};
  assign fits    = shifted >= {1'b0, divisor};

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      gain      <= 18'd0;
      remainder <= 24'd0;
      quotient  <= 17'd0;
      steps     <= 5'd0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy     <= 1'b1;
        quotient <= 17'd0;
        steps    <= 5'd17;
        // A quotient that would not fit in 18 bits saturates.
        if ({2'd0, numerator[39:18]} >= divisor || divisor == 24'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          gain <= '1;
        end else begin
          remainder <= 24'(numerator[39:18]);
        end
      end else if (busy) begin
        remainder <= fits ? 24'(shifted - {1'b0, divisor}) : shifted[23:0];
        quotient  <= {quotient[15:0], fits};
        if (steps == 5'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          gain <= {quotient[16:0], fits};
        end else begin
          steps <= steps - 5'd1;
        end
      end
    end
  end

endmodule
