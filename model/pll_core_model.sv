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
  output logic        fb, half);

  logic ready, outp, up, dn;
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

  // feedback divider and counter
  div2_model div2 (.clk(outp), .clk_frequency(ring_frequency), .half);
  divn_model divn (.clk(half), .m, .preset, .fb);
  cal_counter_model counter (.clk(half), .cnt_en, .cnt_clear, .count);

endmodule
