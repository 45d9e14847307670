// Ring oscillator
`timescale 1ps/1fs

module ring_model (
  input  logic       ready,
  input  logic [6:0] band,
  input  int         segment,
  input  real        wave_start, wave_offset, wave_slope, wave_fast_amp, wave_fast_rate,
  input  real        wave_slow_amp, wave_slow_rate,
  output logic       outp,
  output real        frequency);

  import rnm_pkg::*;

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  // Relative frequency offset, set by a testbench through a hierarchical reference
  // (dut.ring.ring_offset = 0.02 runs the ring 2% fast).
  real ring_offset = 0.0;

  // Trajectory in use: f = scale (base + gain vctrl), vctrl from the filter's waveform.
  real scale, base, gain, scale_base, scale_gain, lowest, highest;
  real start, offset, slope, fast_amp, fast_rate, slow_amp, slow_rate;
  real fast_first, fast_second, fast_third, slow_first, slow_second, slow_third;
  bit  running = 1'b0;

  // phase in cycles still to go to the next rising edge, at last_time
  real phase_left = 1.0;
  real last_time = 0.0;
  real last_area = 0.0;
  int  ticket = 0;
  int  alarm = 0;

  // vctrl, its integral from the segment start, f and its first three time derivatives at one time
  real at_control, at_area, at_frequency, at_change, at_curve, at_jerk;

  initial begin
    outp = 1'b0;
    frequency = 0.0;
  end

  task evaluate(input real time_s);
    real s, fast, slow, control, change, curve, jerk;
    s = time_s - start;
    fast = $exp(-fast_rate * s);
    control = offset + slope * s + fast_amp * fast;
    at_area = offset * s + 0.5 * slope * s * s
              + (fast_rate == 0.0 ? fast_amp * s : fast_amp * (1.0 - fast) / fast_rate);
    change = slope - fast_first * fast;
    curve = fast_second * fast;
    jerk = -fast_third * fast;
    if (slow_amp != 0.0) begin
      slow = $exp(-slow_rate * s);
      control += slow_amp * slow;
      at_area += slow_rate == 0.0 ? slow_amp * s : slow_amp * (1.0 - slow) / slow_rate;
      change -= slow_first * slow;
      curve += slow_second * slow;
      jerk -= slow_third * slow;
    end
    at_control = control;
    at_frequency = scale_base + scale_gain * control;
    at_change = scale_gain * change;
    at_curve = scale_gain * curve;
    at_jerk = scale_gain * jerk;
  endtask

  function automatic real control_at(input real time_s);
    return wave_value(offset, slope, fast_amp, fast_rate, slow_amp, slow_rate, time_s - start);
  endfunction

  function automatic real frequency_at(input real time_s);
    return scale * (base + gain * control_at(time_s));
  endfunction

  // count cycles gained from time_a to time_b on the trajectory in use
  function automatic real phase_between(input real time_a, input real time_b);
    return scale * (base * (time_b - time_a)
                    + gain * (wave_area(offset, slope, fast_amp, fast_rate, slow_amp, slow_rate,
                                        time_b - start)
                              - wave_area(offset, slope, fast_amp, fast_rate, slow_amp, slow_rate,
                                          time_a - start)));
  endfunction

  // Period is linear in the band code about mid window, unless the band was measured:
  // then frequency is linear in vctrl through its two window-end points.
  task automatic band_line(input int code);
    real middle, window;
    window = (WINDOW_HIGH - WINDOW_LOW) * vdd;
    if (band_given[code]) begin
      gain = (band_high[code] - band_low[code]) / window;
      base = band_low[code] - gain * WINDOW_LOW * vdd;
      lowest = band_low[code] - 0.1 * (band_high[code] - band_low[code]);
      highest = band_high[code] + 0.1 * (band_high[code] - band_low[code]);
    end else begin
      middle = 1.0 / (ring_tzero + ring_tunit * code);
      gain = middle * ring_span / window;
      base = middle - gain * 0.5 * vdd;
      lowest = 0.0;
      highest = 1.0e30;
    end
  endtask

  // Check what the transistors guarantee: a positive frequency with vctrl inside the rails and,
  // in a measured band, inside the measured range widened by a tenth of its span each way.
  task check();
    real measured;
    if (!(at_frequency > 0.0))
      fail($sformatf("ring: frequency %g Hz is not positive at %.3f ns (band %0d, vctrl %.4f V)",
                     at_frequency, $realtime * 1.0e-3, band, at_control));
    if (at_control < 0.0 || at_control > vdd)
      fail($sformatf("ring: vctrl %.4f V outside the rails at %.3f ns", at_control,
                     $realtime * 1.0e-3));
    measured = base + gain * at_control;
    if (measured < lowest || measured > highest)
      fail($sformatf("ring: band %0d at %.4f GHz (vctrl %.4f V) is outside its measured range at %.3f ns",
                     band, measured * 1.0e-9, at_control, $realtime * 1.0e-3));
  endtask

  // Move the phase to now on the trajectory in use; leaves the trajectory evaluated at now.
  task advance();
    real time_s;
    time_s = now();
    evaluate(time_s);
    if (running) phase_left -= scale_base * (time_s - last_time) + scale_gain * (at_area - last_area);
    last_time = time_s;
    last_area = at_area;
  endtask

  // Place the next rising edge where the phase runs out, by inverting the phase's Taylor series
  // about now to fourth order. Where the fourth-order term exceeds 0.02 fs the edge is refined
  // by Newton steps on the exact phase.
  task schedule();
    real reach, step, cycles_time, first, second, third, fourth;
    int  iteration;
    ticket++;
    if (!running) return;
    check();
    cycles_time = phase_left / at_frequency;
    first = at_change / at_frequency;
    second = at_curve / at_frequency;
    third = at_jerk / at_frequency;
    fourth = (-0.625 * first * first * first + 5.0 / 12.0 * first * second - third / 24.0)
             * cycles_time * cycles_time * cycles_time * cycles_time;
    reach = cycles_time * (1.0 - cycles_time * (0.5 * first - cycles_time
                           * (0.5 * first * first - second / 6.0))) + fourth;
    if (!(reach > 0.0) || fourth > 2.0e-17 || fourth < -2.0e-17) begin
      if (!(reach > 0.0)) reach = cycles_time;
      for (iteration = 0; iteration < 40; iteration++) begin
        evaluate(last_time + reach);
        if (!(at_frequency > 0.0))
          fail($sformatf("ring: frequency falls to %g Hz before the next edge at %.3f ns",
                         at_frequency, $realtime * 1.0e-3));
        step = (scale_base * reach + scale_gain * (at_area - last_area) - phase_left)
               / at_frequency;
        reach -= step;
        if (step < 1.0e-18 && step > -1.0e-18) break;
      end
      if (iteration == 40) fail("ring: edge time did not converge");
    end
    if (reach < 0.0) reach = 0.0;
    alarm <= #(reach * 1.0e12) ticket;
  endtask

  // Take up a new band, offset, filter segment or bias state.
  always @(ready, band, ring_offset, segment) begin
    load();
    advance();
    if (ready === 1'b1 && $isunknown(band)) fail("ring: band code unknown while running");
    if (!$isunknown(band)) band_line(band);
    scale = 1.0 + ring_offset;
    start = wave_start;
    offset = wave_offset;
    slope = wave_slope;
    fast_amp = wave_fast_amp;
    fast_rate = wave_fast_rate;
    slow_amp = wave_slow_amp;
    slow_rate = wave_slow_rate;
    scale_base = scale * base;
    scale_gain = scale * gain;
    fast_first = fast_amp * fast_rate;
    fast_second = fast_first * fast_rate;
    fast_third = fast_second * fast_rate;
    slow_first = slow_amp * slow_rate;
    slow_second = slow_first * slow_rate;
    slow_third = slow_second * slow_rate;
    evaluate(last_time);
    last_area = at_area;

    // a starting ring begins half a cycle before its first rising edge
    if (ready === 1'b1 && !running) begin
      running = 1'b1;
      phase_left = 0.5;
    end else if (ready !== 1'b1 && running) begin
      running = 1'b0;
      frequency = 0.0;
    end
    if (running) frequency = at_frequency;
    schedule();
  end

  // Rise on the edge; the fall half a period later is placed on the frequency of the moment,
  // because nothing downstream times it.
  always @(alarm) if (alarm == ticket && running) begin
    advance();
    frequency = at_frequency;
    outp = 1'b1;
    outp <= #(0.5e12 / at_frequency) 1'b0;
    phase_left += 1.0;
    schedule();
  end

endmodule
