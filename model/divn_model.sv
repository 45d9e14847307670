// Programmable divider
`timescale 1ps/1fs

module divn_model (
  input  logic       clk,     // half-rate clock
  input  logic [3:0] m,       // ratio M, 4 to 10
  input  logic       carry,   // taken at the load, one more cycle in the period it starts
  input  logic       preset,
  output logic       fb);

  import rnm_pkg::*;

  // Holds fb low, as a stopped divider would, when a testbench sets it through a hierarchical
  // reference (dut.divn.fb_stuck = 1).
  logic fb_stuck = 1'b0;

  // The fall of preset is retimed by one flip-flop on the divider's own clock.
  logic preset_retimed = 1'b1;
  logic fb_register = 1'b0;
  int   state = 0;
  logic extend = 1'b0;
  real  delay_ps;

  initial begin
    load();
    delay_ps = ps(divn_delay);
  end

  assign fb = fb_register & ~fb_stuck;

  // Count down from M to 1, or to 0 when the carry was taken, then load M and the carry again
  // with fb high for one input period. The power-up count of 0 loads at once.
  always @(posedge clk) begin
    logic terminal;
    terminal = extend ? state == 0 : state == 1;
    if (preset_retimed !== 1'b0 || terminal || state == 0) begin
      // Check what the transistors guarantee: a legal ratio is loaded.
      if ($isunknown(m) || $isunknown(carry) || m < 4 || m + carry > 10)
        fail($sformatf("divn: ratio M = %0d with carry %b loaded at %.3f ns, legal ratios are 4 to 10",
                       m, carry, $realtime * 1.0e-3));
      state = m;
      extend = carry;
    end else begin
      state = state - 1;
    end
    preset_retimed = preset;
    fb_register <= #(delay_ps) terminal;
  end

  // Start the count at a given state with preset released, for the phase-step testbench.
  task automatic preload(input int count);
    state = count;
    extend = 1'b0;
    preset_retimed = 1'b0;
  endtask

endmodule
