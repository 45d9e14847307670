// Pump bias and vset ladder
`timescale 1ps/1fs

module bias_model (
  input  logic       en,
  input  logic [1:0] vsel,   // 0: 0.50 vdd, 1: 0.36 vdd, 2: 0.64 vdd
  output logic       ready,  // bias and ring settled
  output real        vset);

  import rnm_pkg::*;

  // Makes ready follow en at once, for a testbench that starts the loop already powered
  // (dut.bias.skip_settle = 1).
  bit skip_settle = 1'b0;

  int generation = 0;
  int settled = 0;

  initial ready = 1'b0;

  // Raise ready bias_settle after en rises, unless en has fallen since.
  always @(en) begin
    load();
    generation++;
    if (en !== 1'b1) ready = 1'b0;
    else if (skip_settle) ready = 1'b1;
    else settled <= #(ps(bias_settle)) generation;
  end

  always @(settled) if (settled == generation && en === 1'b1) ready = 1'b1;

  // pick the ladder tap
  always @(en, vsel) begin
    load();
    // Check what the transistors guarantee: the tap decoder has three codes.
    if (en === 1'b1 && ($isunknown(vsel) || vsel > 2))
      fail($sformatf("bias: vsel %b has no ladder tap", vsel));
    case (vsel)
      2'd1: vset = WINDOW_LOW * vdd;
      2'd2: vset = WINDOW_HIGH * vdd;
      default: vset = 0.5 * vdd;
    endcase
  end

endmodule
