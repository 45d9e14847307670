// Trim arithmetic against rounding
`timescale 1ps/1fs

module logic_trim_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [7:0]  trim_constant;
  logic [7:0]  ratio;
  logic [11:0] dcount;
  logic        done, failed;
  logic [4:0]  code;

  always #2000 clk_ref = ~clk_ref;

  pll_trim dut (
    .clk_ref, .rst_n, .start, .abort (1'b0), .trim_constant, .ratio, .dcount,
    .done, .failed, .code
  );

  int constants [3] = '{169, 96, 255};
  int fractions [4] = '{80, 117, 143, 175};
  int tried = 0;
  int mismatches = 0;

  // one division, judged against round(K R / d) with halves rounded up, R in 1/16
  task automatic divide(input int k, input int r, input int d);
    longint quotient;
    int waited;
    @(negedge clk_ref);
    trim_constant = 8'(k);
    ratio = 8'(r);
    dcount = 12'(d);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    waited = 0;
    while (done !== 1'b1 && waited < 64) begin
      @(negedge clk_ref);
      waited++;
    end
    quotient = d == 0 ? 0 : (2 * longint'(k) * r + 16 * d) / (32 * longint'(d));
    tried++;
    if (done !== 1'b1
        || failed !== (quotient < 1 || quotient > 31)
        || (quotient >= 1 && quotient <= 31 && code !== 5'(quotient))) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch: K %0d R %0d/16 dcount %0d gives code %0d failed %b, expected %0d",
                 k, r, d, code, failed, quotient);
    end
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    #5000;
    rst_n = 1'b1;

    // every M, the counts in use and both ends of the counter
    foreach (constants[i])
      for (int m = 5; m <= 10; m++) begin
        for (int d = 0; d <= 600; d++) divide(constants[i], 16 * m, d);
        divide(constants[i], 16 * m, 4095);
      end

    // fractional ratios
    foreach (fractions[j])
      for (int d = 40; d <= 400; d += 3) divide(constants[0], fractions[j], d);

    $display("trim_tried = %0d", tried);
    $display("trim_mismatches = %0d", mismatches);
    $display("CASE_END");
    $finish;
  end

endmodule
