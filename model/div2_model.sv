// Divide-by-2 and level converter
`timescale 1ps/1fs

module div2_model (
  input  logic clk,            // ring outp
  input  real  clk_frequency,  // ring frequency, Hz
  output logic half);

  import rnm_pkg::*;

  logic state = 1'b0;
  real  delay_ps;

  initial begin
    half = 1'b0;
    load();
    delay_ps = ps(div2_delay);
  end

  // Toggle on every ring rising edge while the chain can follow the ring.
  always @(posedge clk) begin
    if (clk_frequency <= chain_fmax) begin
      // Check that the half-rate edges keep their order. The delay includes the level
      // converter, so it may pass half a ring period at the slow end of the range.
      if (div2_delay * clk_frequency >= 1.0)
        fail($sformatf("div2: delay %.1f ps exceeds the ring period at %.3f GHz",
                       ps(div2_delay), clk_frequency * 1.0e-9));
      state = ~state;
      half <= #(delay_ps) state;
    end
  end

endmodule
