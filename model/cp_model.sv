// Charge pump
`timescale 1ps/1fs

module cp_model (
  input  logic       ready,               // bias settled
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] trim,                // code 1 to 31
  input  logic       preset,
  input  real        vset,
  output real        pump_current,        // into vctrl, A
  output real        preset_conductance,  // onto vc1, S
  output real        preset_voltage);

  import rnm_pkg::*;

  initial begin
    pump_current = 0.0;
    preset_conductance = 0.0;
    preset_voltage = 0.0;
  end

  function automatic real source_current(input int code);
    return code_given[code] ? code_up[code] : cp_up_lsb * code;
  endfunction

  function automatic real sink_current(input int code);
    return code_given[code] ? code_dn[code] : cp_dn_lsb * code;
  endfunction

  // Under preset the currents run into the dump node and the switch drives vc1 from vset.
  always @(ready, up, dn, trim, preset, vset) begin
    real source, sink;
    bit  pumping;
    load();
    pumping = ready === 1'b1 && preset === 1'b0 && (up === 1'b1 || dn === 1'b1);
    source = 0.0;
    sink = 0.0;
    if (pumping) begin
      // Check what the transistors guarantee: a legal code, UP sourcing and DN sinking.
      if ($isunknown(trim) || trim < 1)
        fail($sformatf("cp: trim code %0d while pumping, legal codes are 1 to 31", trim));
      source = source_current(trim);
      sink = sink_current(trim);
      if (!(finite(source) && finite(sink) && source > 0.0 && sink > 0.0))
        fail($sformatf("cp: UP %g A and DN %g A at code %0d must be finite and positive",
                       source, sink, trim));
    end
    pump_current = (up === 1'b1 ? source : 0.0) - (dn === 1'b1 ? sink : 0.0);
    preset_conductance = ready === 1'b1 && preset === 1'b1 ? 1.0 / vset_r : 0.0;
    preset_voltage = vset;
  end

endmodule
