// Bang-bang phase detector
`timescale 1ps/1fs

module bbpd_model (
  input  logic       ref_clk,
  input  logic       fb_dtc,
  input  logic [3:0] trim,
  output logic       early);

  import rnm_pkg::*;

  // last two rising and falling edges of fb_dtc
  realtime rise_last = -1.0e12, rise_before = -1.0e12;
  realtime fall_last = -1.0e12, fall_before = -1.0e12;
  int      seed;

  initial begin
    early = 1'b0;
    load();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = 2 * seed + 2;
  end

  always @(posedge fb_dtc) begin
    rise_before = rise_last;
    rise_last = $realtime;
  end

  always @(negedge fb_dtc) begin
    fall_before = fall_last;
    fall_last = $realtime;
  end

  function automatic bit near(input realtime moment, input realtime instant, input real half);
    return moment >= instant - half && moment <= instant + half;
  endfunction

  // Level of fb_dtc at an instant already passed, from the edge history.
  function automatic bit level_at(input realtime instant);
    realtime rise, fall;
    rise = rise_last <= instant ? rise_last : rise_before;
    fall = fall_last <= instant ? fall_last : fall_before;
    return rise > fall;
  endfunction

  // Sample at ref plus the trim's offset and the loop's timing noise; an fb edge inside the
  // window gives a random decision, and an unknown trim an unknown one. The model's ring and
  // reference are quiet, so the noise is drawn here, from the bench's noise estimate.
  always @(posedge ref_clk) if ($isunknown(trim)) early <= 1'bx; else begin
    realtime reference, instant;
    real half, wait_ps, chance, settle_ps, spread;
    bit decision;
    reference = $realtime;
    half = frac_given ? 0.5 * ps(bbpd_window) : 0.0;
    instant = $realtime;
    if (frac_given) begin
      normal(seed, spread);
      instant += ps(bbpd_offset[trim]) + ps(bbpd_jitter) * spread;
    end
    wait_ps = instant + half - $realtime;
    if (wait_ps > 0.0) #(wait_ps);
    if (near(rise_last, instant, half) || near(rise_before, instant, half)
        || near(fall_last, instant, half) || near(fall_before, instant, half)) begin
      uniform(seed, chance);
      decision = chance < 0.5;
    end else begin
      decision = level_at(instant);
    end
    settle_ps = reference + (frac_given ? ps(bbpd_settle) : 1.0) - $realtime;
    early <= #(settle_ps > 0.0 ? settle_ps : 0.0) decision;
  end

endmodule
