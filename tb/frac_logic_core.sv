// Behavioural core for the fractional logic cases
`timescale 1ps/1fs

module frac_logic_core #(
  parameter real REF_PERIOD = 4000.0,
  parameter real RING_TZERO = 124.677,
  parameter real RING_TUNIT = 4.45484,
  parameter real RING_SPAN  = 0.122,
  parameter real LOOP_KP    = 0.2,
  parameter real LOOP_KI    = 0.02,
  parameter real PEDESTAL   = 40.0,
  parameter real DIVN_DELAY = 60.0,
  parameter real TRIM_STEP  = 2.0
) (
  input  logic        ref_clk,
  input  logic        en,
  input  logic        pfd_en,
  input  logic        preset,
  input  logic [1:0]  vsel,
  input  logic [6:0]  band,
  input  logic [3:0]  m,
  input  logic        carry,
  input  logic [9:0]  dtc_code,
  input  logic        dtc_sel,
  input  logic [3:0]  bbpd_trim,
  input  logic        cnt_en,
  input  logic        cnt_clear,
  output logic [11:0] count = 12'd0,
  output logic        fb,
  output logic        early
);

  // converter LSB, detector threshold against the PFD's zero, and fb edge noise, ps
  real lsb = 1.0;
  real detector_offset = -13.0;
  real jitter = 1.5;
  int  seed = 1;

  // control voltage as a share of the window, 0 at 0.36 vdd and 1 at 0.64 vdd
  real control = 0.5;
  real integral = 0.0;
  logic half = 1'b0;

  function automatic real ring_frequency(input int code, input real share);
    return (1.0 + RING_SPAN * (share - 0.5)) / (RING_TZERO + RING_TUNIT * code);
  endfunction

  // half-rate clock from the ring's frequency, per ps
  initial begin
    forever begin
      #(1.0 / ring_frequency(band, control));
      half = ~half;
    end
  end

  // preset holds the control at the window's middle or ends
  always @(preset, vsel, pfd_en) if (preset) begin
    control  = vsel == 2'd1 ? 0.0 : vsel == 2'd2 ? 1.0 : 0.5;
    integral = 0.0;
  end

  // calibration counter
  always @(posedge half or posedge cnt_clear) begin
    if (cnt_clear) count <= 12'd0;
    else if (cnt_en) count <= count + 12'd1;
  end

  // divn: count down from M to 1, or to 0 with the carry, and load M and the carry on the
  // edge after; preset and its retimed copy load on every edge, so the count waits at M
  int   state = 0;
  logic extend = 1'b0;
  logic fbn = 1'b0;
  logic preset_retimed = 1'b1;
  longint half_edges = 0;
  longint load_edge = 0;
  int   period = 0;

  always @(posedge half) begin
    logic terminal;
    half_edges++;
    terminal = extend ? state == 0 : state == 1;
    if (preset_retimed !== 1'b0 || terminal || state == 0) begin
      state = m;
      extend = carry;
    end else begin
      state = state - 1;
    end
    if (terminal) begin
      period = m + carry;
      load_edge = half_edges;
    end
    fbn <= #(DIVN_DELAY) terminal;
    preset_retimed = preset;
  end

  // converter: retiming flip-flops A and B, code register loaded on the output edge
  logic    retimed_a = 1'b0;
  logic    retimed_b = 1'b0;
  logic [9:0] code_loaded = 10'd32;
  logic    sel_loaded = 1'b0;
  longint  a_load_edge = 0;
  longint  b_load_edge = 0;

  always @(posedge half) begin
    b_load_edge <= a_load_edge;
    a_load_edge <= load_edge;
    retimed_b   <= retimed_a;
    retimed_a   <= fbn;
  end

  // edges of fb in half-rate periods since release, with the code and sel used
  longint edge_load [$];
  int     edge_code [$];
  bit     edge_sel [$];
  bit     recording = 1'b0;

  task automatic launch(input longint from_load);
    real delay;
    delay = PEDESTAL + lsb * code_loaded + jitter * $dist_normal(seed, 0, 1000) / 1000.0;
    if (recording) begin
      edge_load.push_back(from_load);
      edge_code.push_back(code_loaded);
      edge_sel.push_back(sel_loaded);
    end
    fb <= #(delay) 1'b1;
    fb <= #(delay + 150.0) 1'b0;
  endtask

  // Start on a rise of the selected flip-flop while idle. The ramp stays busy until its
  // pulse is over and A and B are low, which blocks a second edge from B when sel = 1
  // loads while B is still high.
  bit busy = 1'b0;
  bit pulse_over = 1'b0;
  initial fb = 1'b0;
  always @(posedge retimed_a) if (!sel_loaded && !busy) begin
    busy = 1'b1;
    pulse_over = 1'b0;
    launch(a_load_edge);
  end
  always @(posedge retimed_b) if (sel_loaded && !busy) begin
    busy = 1'b1;
    pulse_over = 1'b0;
    launch(b_load_edge);
  end
  always @(negedge fb) pulse_over = 1'b1;
  always @(negedge fb, negedge retimed_a, negedge retimed_b)
    if (busy && pulse_over && !retimed_a && !retimed_b) busy = 1'b0;
  // Preset holds code 32 and sel 0, which stay until the first load after its release.
  always @(posedge fb) if (preset !== 1'b1) begin
    code_loaded <= dtc_code;
    sel_loaded  <= dtc_sel;
  end
  always @(preset) if (preset === 1'b1) begin
    code_loaded <= 10'd32;
    sel_loaded  <= 1'b0;
  end

  // PFD with saturation, and a proportional-integral loop on the ring's frequency
  realtime ref_time = 0.0;
  realtime fb_time = 0.0;
  bit      ref_waiting = 1'b0;
  bit      fb_waiting = 1'b0;
  real     error;

  task automatic correct(input real phase_error);
    real step;
    if (phase_error > REF_PERIOD / 2.0) phase_error = REF_PERIOD / 2.0;
    if (phase_error < -REF_PERIOD / 2.0) phase_error = -REF_PERIOD / 2.0;
    error = phase_error;
    integral = integral + LOOP_KI * phase_error;
    step = LOOP_KP * phase_error + integral;
    control = 0.5 + step / (REF_PERIOD * RING_SPAN);
    if (control < 0.0) control = 0.0;
    if (control > 1.0) control = 1.0;
  endtask

  always @(posedge ref_clk) begin
    if (pfd_en !== 1'b1) begin
      ref_waiting = 1'b0;
      fb_waiting = 1'b0;
    end else if (fb_waiting) begin
      fb_waiting = 1'b0;
      correct(fb_time - $realtime);
    end else begin
      if (ref_waiting) correct(REF_PERIOD / 2.0);
      ref_waiting = 1'b1;
      ref_time = $realtime;
    end
  end

  always @(posedge fb) begin
    fb_time = $realtime;
    if (pfd_en !== 1'b1) begin
      fb_waiting = 1'b0;
    end else if (ref_waiting) begin
      ref_waiting = 1'b0;
      correct(fb_time - ref_time);
    end else begin
      if (fb_waiting) correct(-REF_PERIOD / 2.0);
      fb_waiting = 1'b1;
    end
  end

  // bang-bang detector: fb already high at ref delayed by the trim
  realtime last_rise = -1.0e9;
  always @(posedge fb) last_rise = $realtime;
  initial early = 1'b0;
  always @(posedge ref_clk) begin
    realtime edge_time;
    edge_time = $realtime;
    #100;
    early = last_rise > edge_time - REF_PERIOD / 2.0
            && last_rise < edge_time + detector_offset + TRIM_STEP * bbpd_trim;
  end

endmodule
