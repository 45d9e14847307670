// Calibration counter
`timescale 1ps/1fs

module cal_counter_model (
  input  logic        clk,        // half-rate clock
  input  logic        cnt_en,
  input  logic        cnt_clear,
  output logic [11:0] count);

  import rnm_pkg::*;

  int total = 0;

  assign count = total[11:0];

  // Count half-rate rising edges while the gate is open.
  always @(posedge clk) begin
    if (cnt_en === 1'b1 && cnt_clear !== 1'b1) begin
      // Check what the transistors guarantee: twelve bits never wrap.
      if (total >= 4095)
        fail($sformatf("cal_counter: count passes 4095 at %.3f ns", $realtime * 1.0e-3));
      total = total + 1;
    end
  end

  // clear on cnt_clear
  always @(cnt_clear) if (cnt_clear === 1'b1) total = 0;

endmodule
