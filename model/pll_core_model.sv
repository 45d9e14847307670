// Real-number model of the analog core
`timescale 1ps/1fs

module pll_core_model (
  input  logic        ref_clk, en, pfd_en, preset,
  input  logic [1:0]  vsel,
  input  logic [6:0]  band,
  input  logic [4:0]  trim,
  input  logic [3:0]  m,
  input  logic        cnt_en, cnt_clear,
  output logic [11:0] count,
  output logic        fb, half,
  input  logic        carry = 1'b0,
  input  logic [9:0]  dtc_code = 10'd32,
  input  logic        dtc_sel = 1'b0,
  input  logic [3:0]  bbpd_trim = 4'd0,
  output logic        early);

  logic ready, outp, up, dn, fbn;
  real  vset, pump_current, preset_conductance, preset_voltage, vctrl, vc1, ring_frequency;
  int   segment;
  real  wave_start, wave_offset, wave_slope, wave_fast_amp, wave_fast_rate;
  real  wave_slow_amp, wave_slow_rate;

  // bias and pump
  bias_model bias (.en, .vsel, .ready, .vset);
  pfd_model pfd (.ref_clk, .fb, .pfd_en, .up, .dn);
  cp_model pump (.ready, .up, .dn, .trim, .preset, .vset, .pump_current, .preset_conductance,
                 .preset_voltage);
  loop_filter_model filter (.pump_current, .preset_conductance, .preset_voltage, .vctrl, .vc1,
                            .segment, .wave_start, .wave_offset, .wave_slope, .wave_fast_amp,
                            .wave_fast_rate, .wave_slow_amp, .wave_slow_rate);

  // oscillator
  ring_model ring (.ready, .band, .segment, .wave_start, .wave_offset, .wave_slope,
                   .wave_fast_amp, .wave_fast_rate, .wave_slow_amp, .wave_slow_rate, .outp,
                   .frequency(ring_frequency));

  // feedback divider, converter and detector, and the counter
  div2_model div2 (.clk(outp), .clk_frequency(ring_frequency), .half);
  divn_model divn (.clk(half), .m, .carry, .preset, .fb(fbn));
  dtc_model converter (.in(fbn), .clk(half), .sel(dtc_sel), .code(dtc_code), .code_clk(fb),
                       .preset, .out(fb));
  bbpd_model detector (.ref_clk, .fb_dtc(fb), .trim(bbpd_trim), .early);
  cal_counter_model counter (.clk(half), .cnt_en, .cnt_clear, .count);

endmodule
