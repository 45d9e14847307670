// Phase-frequency detector
`timescale 1ps/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic pfd_en,
  output logic up,
  output logic dn);

  import rnm_pkg::*;

  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  logic resetting = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // set the flip-flops, held in reset while pfd_en is low or the reset pulse runs
  always @(posedge ref_clk) if (pfd_en === 1'b1 && !resetting) up_state = 1'b1;
  always @(posedge fb) if (pfd_en === 1'b1 && !resetting) dn_state = 1'b1;
  always @(pfd_en) if (pfd_en !== 1'b1) begin
    up_state = 1'b0;
    dn_state = 1'b0;
  end

  // Clear both when both have fired, so the pump currents overlap by the reset pulse.
  always @(up_state, dn_state) if (up_state && dn_state && !resetting) begin
    resetting = 1'b1;
    #(ps(pfd_reset));
    up_state = 1'b0;
    dn_state = 1'b0;
    resetting = 1'b0;
  end

  // drive the pump switches
  always @(up_state) up <= #(ps(pfd_delay)) up_state;
  always @(dn_state) dn <= #(ps(pfd_delay)) dn_state;

  // Check what the transistors guarantee: both currents on for no longer than the reset pulse.
  realtime both_since = -1.0;
  always @(up, dn) begin
    if (up && dn) both_since = $realtime;
    else if (both_since >= 0.0 && $realtime - both_since > ps(pfd_reset) * 1.001 + 0.002)
      fail($sformatf("pfd: UP and DN both on for %.3f ps against a %.3f ps reset pulse",
                     $realtime - both_since, ps(pfd_reset)));
    if (!(up && dn)) both_since = -1.0;
  end

endmodule
