// Pump trim from the window counts

module pll_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [7:0]  trim_constant,
  input  logic [7:0]  ratio,
  input  logic [11:0] dcount,

  output logic        done,
  output logic        failed,
  output logic [4:0]  code
);

  // round(K R / d) = floor((2 K R + 16 d) / (32 d)), R = M + a with 4 fractional bits,
  // by restoring division
  localparam int WIDTH = 18;

  logic [WIDTH-1:0] dividend;
  logic [WIDTH-1:0] divisor;
  logic [WIDTH-2:0] quotient;
  logic [WIDTH-2:0] remainder;
  logic [4:0]       steps;
  logic             busy;

  logic [WIDTH-1:0] numerator;
  logic [WIDTH-1:0] shifted;
  logic             fits;
  logic [WIDTH-2:0] reduced;
  logic [WIDTH-1:0] result;
  assign numerator = {1'b0, 16'(trim_constant) * 16'(ratio), 1'b0} + {2'd0, dcount, 4'd0};
  assign shifted   = {remainder, dividend[WIDTH-1]};
  assign fits      = shifted >= divisor;
  // the remainder stays below the divisor, so its top bit is dropped
  assign reduced   = (WIDTH-1)'(fits ? shifted - divisor : shifted);
  assign result    = {quotient, fits};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      failed    <= 1'b0;
      code      <= 5'd11;
      dividend  <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remainder <= '0;
      steps     <= 5'd0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy      <= 1'b1;
        failed    <= 1'b0;
        dividend  <= numerator;
        divisor   <= {1'b0, dcount, 5'd0};
        quotient  <= '0;
        remainder <= '0;
        steps     <= 5'(WIDTH - 1);
      end else if (busy) begin
        remainder <= reduced;
        quotient  <= result[WIDTH-2:0];
        dividend  <= {dividend[WIDTH-2:0], 1'b0};
        if (steps == 5'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          // codes outside 1 to 31 fail calibration
          if (dcount == 12'd0 || result == '0 || result > WIDTH'(31))
            failed <= 1'b1;
          else
            code <= result[4:0];
        end else begin
          steps <= steps - 5'd1;
        end
      end
    end
  end

endmodule
