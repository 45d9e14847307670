// Loop filter
`timescale 1ps/1fs

module loop_filter_model (
  input  real pump_current,        // into vctrl, A
  input  real preset_conductance,  // preset switch and ladder onto vc1, S
  input  real preset_voltage,      // vset, V
  output real vctrl,               // at the segment start, V
  output real vc1,
  output int  segment,             // counts segments, changes after every other output
  output real wave_start,          // s; vctrl over the segment as in rnm_pkg::wave_value
  output real wave_offset, wave_slope, wave_fast_amp, wave_fast_rate, wave_slow_amp, wave_slow_rate);

  import rnm_pkg::*;

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  // R1 from vctrl to vc1, C1 from vc1 to ground, C2 from vctrl to ground:
  //   C2 dvctrl/dt = i + leak - (vctrl - vc1)/R1
  //   C1 dvc1/dt   = (vctrl - vc1)/R1 + g (vset - vc1)
  // Every input is constant between events, so each segment is solved exactly in its two modes.
  // A mode with rate lambda has the eigenvector (1, 1 + lambda/a), a = 1/(R1 C2).
  real fast_lambda, slow_lambda, fast_share, slow_share;
  real fast_mode, slow_mode, fast_drive, slow_drive;

  initial begin
    // the nodes float at mid supply until preset or a testbench sets them
    load();
    segment = 0;
    vctrl = 0.5 * vdd;
    vc1 = 0.5 * vdd;
    start_segment(pump_current, preset_conductance, preset_voltage);
  end

  // evaluate a mode s seconds into the segment
  function automatic real mode_value(input real start, input real drive, input real lambda,
                                     input real s);
    if (lambda == 0.0) return start + drive * s;
    return (start + drive / lambda) * $exp(lambda * s) - drive / lambda;
  endfunction

  function automatic real control_at(input real time_s);
    real s;
    s = time_s - wave_start;
    return mode_value(fast_mode, fast_drive, fast_lambda, s)
           + mode_value(slow_mode, slow_drive, slow_lambda, s);
  endfunction

  function automatic real node_at(input real time_s);
    real s;
    s = time_s - wave_start;
    return fast_share * mode_value(fast_mode, fast_drive, fast_lambda, s)
           + slow_share * mode_value(slow_mode, slow_drive, slow_lambda, s);
  endfunction

  // Start a segment at the present state with constant inputs.
  task automatic start_segment(input real current, input real conductance, input real voltage);
    real a, c, d, sum, root, drive_control, drive_node;
    a = 1.0 / (r1 * c2);
    c = 1.0 / (r1 * c1);
    d = conductance / c1;
    sum = a + c + d;
    root = $sqrt((a - c - d) * (a - c - d) + 4.0 * a * c);
    fast_lambda = -0.5 * (sum + root);
    slow_lambda = a * d / fast_lambda;
    fast_share = 1.0 + fast_lambda / a;
    slow_share = 1.0 + slow_lambda / a;

    // split the state and the drive into modes
    fast_mode = (vc1 - slow_share * vctrl) / (fast_share - slow_share);
    slow_mode = vctrl - fast_mode;
    drive_control = (current + vctrl_leak) / c2;
    drive_node = d * voltage;
    fast_drive = (drive_node - slow_share * drive_control) / (fast_share - slow_share);
    slow_drive = drive_control - fast_drive;

    // publish vctrl as a waveform for the ring
    wave_start = now();
    wave_fast_rate = -fast_lambda;
    wave_fast_amp = fast_mode + fast_drive / fast_lambda;
    wave_offset = -fast_drive / fast_lambda;
    if (slow_lambda == 0.0) begin
      wave_slow_rate = 0.0;
      wave_slow_amp = 0.0;
      wave_offset += slow_mode;
      wave_slope = slow_drive;
    end else begin
      wave_slow_rate = -slow_lambda;
      wave_slow_amp = slow_mode + slow_drive / slow_lambda;
      wave_offset += -slow_drive / slow_lambda;
      wave_slope = 0.0;
    end
    segment++;
  endtask

  // Check what the transistors guarantee: the filter nodes stay inside the rails.
  task automatic check_rails();
    if (!(finite(vctrl) && finite(vc1)))
      fail($sformatf("loop_filter: vctrl %g V or vc1 %g V is not finite", vctrl, vc1));
    if (vctrl < 0.0 || vctrl > vdd || vc1 < 0.0 || vc1 > vdd)
      fail($sformatf("loop_filter: vctrl %.4f V or vc1 %.4f V outside the rails at %.3f ns",
                     vctrl, vc1, $realtime * 1.0e-3));
  endtask

  // Set both node voltages now, for a testbench that starts the loop from a given state.
  task automatic load_state(input real control, input real node);
    vctrl = control;
    vc1 = node;
    check_rails();
    start_segment(pump_current, preset_conductance, preset_voltage);
  endtask

  // Advance the state to now and start the segment of the new inputs.
  always @(pump_current, preset_conductance, preset_voltage) begin
    load();
    if (!(finite(pump_current) && finite(preset_conductance) && finite(preset_voltage)))
      fail("loop_filter: an input current or voltage is not finite");
    vctrl = control_at(now());
    vc1 = node_at(now());
    check_rails();
    start_segment(pump_current, preset_conductance, preset_voltage);
  end

endmodule
