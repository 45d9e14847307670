// Digital-to-time converter
`timescale 1ps/1fs

module dtc_model (
  input  logic       in,      // divn's fb
  input  logic       clk,     // half-rate clock
  input  logic       sel,
  input  logic [9:0] code,
  input  logic       code_clk,  // the register's clock, out in the core
  input  logic       preset,
  output logic       out);

  import rnm_pkg::*;

  logic       retimed_a = 1'b0, retimed_b = 1'b0, selected = 1'b0;
  // the code and sel that preset puts in the register
  localparam logic [9:0] PRESET_CODE = 10'd32;

  logic       sel_held = 1'b0;
  logic [9:0] code_held = PRESET_CODE;
  logic       pulse = 1'b0;
  bit         busy = 1'b0, crossed = 1'b0;
  realtime    loaded_at = -1.0e12;
  int         seed;
  // The code and sel of the last edge, and the count of edges that entered sooner after a
  // load than the converter settles, for the testbenches. Such an edge takes the settled delay.
  logic [9:0] code_used = PRESET_CODE;
  logic       sel_used = 1'b0;
  int         unsettled = 0;

  initial begin
    load();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = 2 * seed + 1;
  end

  // Without a measured transfer the converter is left out of the path, or with a fixed
  // delay given it is flip-flop A and that delay.
  logic fixed_out = 1'b0;
  assign out = frac_given ? pulse : fixed_given ? fixed_out : in;
  always @(retimed_a) if (fixed_given) fixed_out <= #(ps(dtc_fixed)) retimed_a;

  // retime on clk, A from in and B from A
  always @(posedge clk) if (frac_given || fixed_given) begin
    retimed_b <= retimed_a;
    retimed_a <= in;
  end

  // The start latch takes the selection only while the ramp is idle, and the ramp stays busy
  // until its pulse has ended and A and B are both low, so a switch of the selection at the
  // register's load onto a flip-flop that is still high starts nothing.
  always @(retimed_a, retimed_b, sel_held) begin
    logic next;
    next = sel_held ? retimed_b : retimed_a;
    if (next === 1'b1 && selected !== 1'b1 && !busy) start(sel_held ? ps(dtc_sel_step) : 0.0);
    selected = next;
  end

  // Run the ramp; out is a pulse dtc_width long.
  task automatic start(input real skew_ps);
    real spread, delay_ps;
    if ($realtime - loaded_at < ps(dtc_settle)) unsettled++;
    normal(seed, spread);
    delay_ps = ps(dtc_delay[code_held]) + skew_ps + ps(dtc_noise[code_held]) * spread;
    code_used = code_held;
    sel_used = sel_held;
    busy = 1'b1;
    crossed = 1'b0;
    pulse <= #(delay_ps) 1'b1;
    pulse <= #(delay_ps + ps(dtc_width)) 1'b0;
  endtask

  // free the ramp once its pulse is over and A and B are low
  always @(posedge pulse) crossed = 1'b1;
  always @(negedge pulse, negedge retimed_a, negedge retimed_b)
    if (busy && crossed && pulse !== 1'b1 && retimed_a !== 1'b1 && retimed_b !== 1'b1)
      busy = 1'b0;

  // Load code and sel on the output's rising edge, for the next edge. Preset holds code 32 and
  // sel 0, which the register keeps after preset falls until the next load.
  always @(posedge code_clk) if (frac_given) begin
    if ($isunknown(preset))
      fail($sformatf("dtc: preset unknown at a load at %.3f ns", $realtime * 1.0e-3));
    if (!preset) begin
      if ($isunknown(code) || $isunknown(sel))
        fail($sformatf("dtc: code %b or sel %b unknown at its load at %.3f ns", code, sel,
                       $realtime * 1.0e-3));
      code_held = code;
      sel_held = sel;
      loaded_at = $realtime;
    end
  end

  always @(preset) if (preset === 1'b1) begin
    code_held = PRESET_CODE;
    sel_held = 1'b0;
  end

endmodule
