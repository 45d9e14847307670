// Real-number model parameters and shared arithmetic
`timescale 1ps/1fs

package rnm_pkg;

  // control window, shares of vdd
  parameter real WINDOW_LOW = 0.36;
  parameter real WINDOW_HIGH = 0.64;
  parameter int SCALARS = 17;

  // Scalar keys of the parameter file, SI units. The optional keys are
  //   band CODE F_LOW F_HIGH   ring frequency at 0.36 and 0.64 vdd, Hz; overrides the fit for CODE
  //   cp_code CODE UP DN       pump currents at one trim code, A; overrides the LSBs for CODE
  // and the converter and detector's keys below. A file without dtc_delay lines leaves both
  // blocks out of the fb path, as the integer core was modelled before them.
  //   dtc_fixed DELAY          the converter at one fixed code, s from the retiming clock's edge
  //                            to out; puts flip-flop A and this delay in the fb path, with an
  //                            ideal detector (integer mode only, no dtc_delay lines)
  real vdd;            // supply, V
  real ring_tzero;     // ring period at band 0 and mid window, s
  real ring_tunit;     // period added by each band code, s
  real ring_span;      // frequency change over the window, share of the mid-window frequency
  real cp_up_lsb;      // UP current a trim code, A
  real cp_dn_lsb;      // DN current a trim code, A
  real pfd_reset;      // reset pulse, both pump currents on, s
  real pfd_delay;      // ref or fb edge to pump current, s
  real div2_delay;     // ring edge to half-rate edge, s
  real divn_delay;     // half-rate edge to fb edge, s
  real chain_fmax;     // highest ring frequency at which the divider chain counts, Hz
  real r1;             // filter resistor, ohm
  real c1;             // filter capacitor on vc1, F
  real c2;             // filter capacitor on vctrl, F
  real vset_r;         // source resistance of the preset path onto vc1, ohm
  real vctrl_leak;     // leakage into vctrl, A, positive raises vctrl
  real bias_settle;    // bias and ring settled this long after en rises, s

  bit  band_given [0:127];
  real band_low [0:127];
  real band_high [0:127];
  bit  code_given [0:31];
  real code_up [0:31];
  real code_dn [0:31];

  // converter: delay from the retiming clock's edge to out at sel 0, per code
  parameter int DTC_CODES = 1024;
  parameter int BBPD_TRIMS = 16;
  parameter int FRAC_SCALARS = 6;
  bit  frac_given = 1'b0;
  bit  dtc_code_given [0:DTC_CODES - 1];
  real dtc_delay [0:DTC_CODES - 1];
  real dtc_noise [0:DTC_CODES - 1];  // delay noise, s rms
  real dtc_sel_step;   // delay through B less delay through A less one clk period, s
  real dtc_width;      // out high time, s
  real dtc_settle;     // load to a settled delay, s
  // detector: fb less ref time at which early changes, per trim code
  bit  bbpd_trim_given [0:BBPD_TRIMS - 1];
  real bbpd_offset [0:BBPD_TRIMS - 1];
  real bbpd_window;    // fb timing span over which the decision is random, s
  real bbpd_settle;    // ref edge to early valid, s
  real bbpd_jitter;    // fb_dtc's timing noise against ref in lock, s rms
  real frac_scalar [0:FRAC_SCALARS - 1];
  bit  frac_seen [0:FRAC_SCALARS - 1];
  bit  fixed_given = 1'b0;
  real dtc_fixed;

  bit  loaded = 1'b0;
  real scalar [0:SCALARS - 1];
  bit  scalar_seen [0:SCALARS - 1];

  // Print the line that the benches look for, then stop the run.
  task automatic fail(input string message);
    $display("RNM_FAIL %s", message);
    $fatal(1, "%s", message);
  endtask

  function real ps(input real seconds);
    return seconds * 1.0e12;
  endfunction

  function bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // name the scalar keys
  function automatic string scalar_name(input int index);
    if (index == 0) return "vdd";
    if (index == 1) return "ring_tzero";
    if (index == 2) return "ring_tunit";
    if (index == 3) return "ring_span";
    if (index == 4) return "cp_up_lsb";
    if (index == 5) return "cp_dn_lsb";
    if (index == 6) return "pfd_reset";
    if (index == 7) return "pfd_delay";
    if (index == 8) return "div2_delay";
    if (index == 9) return "divn_delay";
    if (index == 10) return "chain_fmax";
    if (index == 11) return "r1";
    if (index == 12) return "c1";
    if (index == 13) return "c2";
    if (index == 14) return "vset_r";
    if (index == 15) return "vctrl_leak";
    if (index == 16) return "bias_settle";
    return "";
  endfunction

  function automatic int scalar_index(input string key);
    for (int index = 0; index < SCALARS; index++)
      if (scalar_name(index) == key) return index;
    return -1;
  endfunction

  function automatic string frac_name(input int index);
    if (index == 0) return "dtc_sel_step";
    if (index == 1) return "dtc_width";
    if (index == 2) return "dtc_settle";
    if (index == 3) return "bbpd_window";
    if (index == 4) return "bbpd_settle";
    if (index == 5) return "bbpd_jitter";
    return "";
  endfunction

  function automatic int frac_index(input string key);
    for (int index = 0; index < FRAC_SCALARS; index++)
      if (frac_name(index) == key) return index;
    return -1;
  endfunction

  function automatic real value_of(input string key);
    return scalar[scalar_index(key)];
  endfunction

  // Parse one number that fills its whole field.
  task automatic number(input string where, input string text, output real value);
    string rest;
    int fields;
    rest = "";
    fields = $sscanf(text, "%g%s", value, rest);
    if (text == "" || fields != 1) fail({where, ": '", text, "' is not a number"});
    if (!finite(value)) fail({where, ": '", text, "' is not finite"});
  endtask

  task automatic code(input string where, input string text, input int highest, output int value);
    real number_value;
    number(where, text, number_value);
    value = int'(number_value);
    if (real'(value) != number_value || value < 0 || value > highest)
      fail({where, ": code '", text, "' is not an integer from 0 to ", $sformatf("%0d", highest)});
  endtask

  task automatic positive(input string key, input bit zero_allowed);
    real value;
    value = value_of(key);
    if (value < 0.0) fail($sformatf("parameter %s must not be negative, not %g", key, value));
    if (!zero_allowed && value == 0.0) fail($sformatf("parameter %s must be positive", key));
  endtask

  // Read the file named by +params once; every model calls this before using a value.
  task automatic load();
    string path, line, key, first, second, third, extra, where;
    int handle, fields, number_line, index, band_code;
    real value, low, high;
    if (loaded) return;
    loaded = 1'b1;
    if (!$value$plusargs("params=%s", path)) fail("no +params=PATH on the command line");
    handle = $fopen(path, "r");
    if (handle == 0) fail({"cannot open parameter file ", path});
    for (index = 0; index < SCALARS; index++) scalar_seen[index] = 1'b0;
    for (index = 0; index < 128; index++) band_given[index] = 1'b0;
    for (index = 0; index < 32; index++) code_given[index] = 1'b0;
    for (index = 0; index < DTC_CODES; index++) dtc_code_given[index] = 1'b0;
    for (index = 0; index < BBPD_TRIMS; index++) bbpd_trim_given[index] = 1'b0;
    for (index = 0; index < FRAC_SCALARS; index++) frac_seen[index] = 1'b0;

    // read one key and its values a line
    number_line = 0;
    while ($fgets(line, handle)) begin
      number_line++;
      where = $sformatf("%s:%0d", path, number_line);
      for (int position = 0; position < line.len(); position++)
        if (line.substr(position, position) == "#") begin
          if (position == 0) line = "";
          else line = line.substr(0, position - 1);
          break;
        end
      key = ""; first = ""; second = ""; third = ""; extra = "";
      fields = $sscanf(line, "%s %s %s %s %s", key, first, second, third, extra);
      if (fields <= 0 || key == "") continue;
      index = scalar_index(key);
      if (index >= 0) begin
        if (fields != 2) fail({where, ": ", key, " takes one value"});
        if (scalar_seen[index]) fail({where, ": ", key, " given twice"});
        number(where, first, value);
        scalar[index] = value;
        scalar_seen[index] = 1'b1;
      end else if (key == "band") begin
        if (fields != 4) fail({where, ": band takes a code and two frequencies"});
        code(where, first, 127, band_code);
        number(where, second, low);
        number(where, third, high);
        if (band_given[band_code]) fail({where, ": band ", first, " given twice"});
        if (!(low > 0.0 && high > low))
          fail({where, ": band ", first, " must rise with vctrl from a positive frequency"});
        band_given[band_code] = 1'b1;
        band_low[band_code] = low;
        band_high[band_code] = high;
      end else if (key == "cp_code") begin
        if (fields != 4) fail({where, ": cp_code takes a code and two currents"});
        code(where, first, 31, band_code);
        number(where, second, low);
        number(where, third, high);
        if (band_code < 1) fail({where, ": cp_code must name a code from 1 to 31"});
        if (code_given[band_code]) fail({where, ": cp_code ", first, " given twice"});
        if (!(low > 0.0 && high > 0.0)) fail({where, ": pump currents must be positive"});
        code_given[band_code] = 1'b1;
        code_up[band_code] = low;
        code_dn[band_code] = high;
      end else if (key == "dtc_delay") begin
        if (fields != 4) fail({where, ": dtc_delay takes a code, a delay and its noise"});
        code(where, first, DTC_CODES - 1, band_code);
        number(where, second, value);
        number(where, third, high);
        if (dtc_code_given[band_code]) fail({where, ": dtc_delay ", first, " given twice"});
        if (!(value > 0.0) || high < 0.0)
          fail({where, ": converter delays must be positive and their noise not negative"});
        dtc_code_given[band_code] = 1'b1;
        dtc_delay[band_code] = value;
        dtc_noise[band_code] = high;
      end else if (key == "bbpd_offset") begin
        if (fields != 3) fail({where, ": bbpd_offset takes a trim code and an offset"});
        code(where, first, BBPD_TRIMS - 1, band_code);
        number(where, second, value);
        if (bbpd_trim_given[band_code]) fail({where, ": bbpd_offset ", first, " given twice"});
        bbpd_trim_given[band_code] = 1'b1;
        bbpd_offset[band_code] = value;
      end else if (key == "dtc_fixed") begin
        if (fields != 2) fail({where, ": dtc_fixed takes one delay"});
        if (fixed_given) fail({where, ": dtc_fixed given twice"});
        number(where, first, value);
        if (!(value > 0.0)) fail({where, ": dtc_fixed must be positive"});
        dtc_fixed = value;
        fixed_given = 1'b1;
      end else if (frac_index(key) >= 0) begin
        index = frac_index(key);
        if (fields != 2) fail({where, ": ", key, " takes one value"});
        if (frac_seen[index]) fail({where, ": ", key, " given twice"});
        number(where, first, value);
        frac_scalar[index] = value;
        frac_seen[index] = 1'b1;
      end else begin
        fail({where, ": unknown key '", key, "'"});
      end
    end
    $fclose(handle);
    check_fractional(path);

    // check the required keys
    for (index = 0; index < SCALARS; index++)
      if (!scalar_seen[index]) fail({path, ": required key ", scalar_name(index), " is missing"});
    positive("vdd", 0);
    positive("ring_tzero", 0);
    positive("ring_tunit", 1);
    positive("ring_span", 0);
    positive("cp_up_lsb", 0);
    positive("cp_dn_lsb", 0);
    positive("pfd_reset", 0);
    positive("pfd_delay", 1);
    positive("div2_delay", 1);
    positive("divn_delay", 1);
    positive("chain_fmax", 0);
    positive("r1", 0);
    positive("c1", 0);
    positive("c2", 0);
    positive("vset_r", 0);
    positive("bias_settle", 1);

    vdd = value_of("vdd");
    ring_tzero = value_of("ring_tzero");
    ring_tunit = value_of("ring_tunit");
    ring_span = value_of("ring_span");
    cp_up_lsb = value_of("cp_up_lsb");
    cp_dn_lsb = value_of("cp_dn_lsb");
    pfd_reset = value_of("pfd_reset");
    pfd_delay = value_of("pfd_delay");
    div2_delay = value_of("div2_delay");
    divn_delay = value_of("divn_delay");
    chain_fmax = value_of("chain_fmax");
    r1 = value_of("r1");
    c1 = value_of("c1");
    c2 = value_of("c2");
    vset_r = value_of("vset_r");
    vctrl_leak = value_of("vctrl_leak");
    bias_settle = value_of("bias_settle");
  endtask

  // Draw a standard normal number from a seeded stream (Box-Muller).
  task automatic normal(inout int seed, output real value);
    real first, second;
    first = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
    second = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
    value = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endtask

  // Draw a uniform number in (0, 1) from a seeded stream.
  task automatic uniform(inout int seed, output real value);
    value = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
  endtask

  // Check the converter and detector's keys: none of them, or every one.
  task automatic check_fractional(input string path);
    int given;
    given = 0;
    for (int index = 0; index < DTC_CODES; index++) given += dtc_code_given[index];
    for (int index = 0; index < BBPD_TRIMS; index++) given += bbpd_trim_given[index];
    for (int index = 0; index < FRAC_SCALARS; index++) given += frac_seen[index];
    if (given == 0) return;
    if (fixed_given) fail({path, ": dtc_fixed and the converter's table exclude each other"});
    for (int index = 0; index < DTC_CODES; index++)
      if (!dtc_code_given[index]) fail($sformatf("%s: dtc_delay %0d is missing", path, index));
    for (int index = 0; index < BBPD_TRIMS; index++)
      if (!bbpd_trim_given[index]) fail($sformatf("%s: bbpd_offset %0d is missing", path, index));
    for (int index = 0; index < FRAC_SCALARS; index++)
      if (!frac_seen[index]) fail({path, ": required key ", frac_name(index), " is missing"});
    dtc_sel_step = frac_scalar[0];
    dtc_width = frac_scalar[1];
    dtc_settle = frac_scalar[2];
    bbpd_window = frac_scalar[3];
    bbpd_settle = frac_scalar[4];
    bbpd_jitter = frac_scalar[5];
    if (bbpd_window < 0.0 || bbpd_jitter < 0.0)
      fail({path, ": bbpd_window and bbpd_jitter must not be negative"});
    if (!(dtc_width > 0.0 && dtc_settle >= 0.0 && bbpd_settle > 0.0))
      fail({path, ": dtc_width and bbpd_settle must be positive, dtc_settle not negative"});
    frac_given = 1'b1;
  endtask

  // Waveform of the filter's vctrl over one segment, s seconds after its start:
  // offset + slope s + fast_amp exp(-fast_rate s) + slow_amp exp(-slow_rate s).
  function automatic real wave_value(input real offset, input real slope, input real fast_amp,
                                     input real fast_rate, input real slow_amp,
                                     input real slow_rate, input real s);
    return offset + slope * s + fast_amp * $exp(-fast_rate * s) + slow_amp * $exp(-slow_rate * s);
  endfunction

  // integral of exp(-rate t) from 0 to s
  function automatic real decay_area(input real rate, input real s);
    if (rate * s < 1.0e-6) return s * (1.0 - 0.5 * rate * s);
    return (1.0 - $exp(-rate * s)) / rate;
  endfunction

  function automatic real wave_area(input real offset, input real slope, input real fast_amp,
                                    input real fast_rate, input real slow_amp,
                                    input real slow_rate, input real s);
    return offset * s + 0.5 * slope * s * s + fast_amp * decay_area(fast_rate, s)
           + slow_amp * decay_area(slow_rate, s);
  endfunction

endpackage
