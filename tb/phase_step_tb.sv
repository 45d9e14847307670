// Phase step of the real-number loop
`timescale 1ps/1fs

module phase_step_tb;

  import rnm_pkg::*;

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  localparam real REFERENCE_PERIOD = 4000.0;  // ps
  localparam real FIRST_REFERENCE = 4000.0;   // ps

  logic       ref_clk = 1'b0, en = 1'b0, pfd_en = 1'b0, preset = 1'b0;
  logic       cnt_en = 1'b0, cnt_clear = 1'b0;
  logic [1:0] vsel = 2'd0;
  logic [6:0] band;
  logic [4:0] trim;
  logic [3:0] m;
  logic [11:0] count;
  logic       fb, half;

  int  ratio, band_code, trim_code, cycles, references = 0;
  real vctrl_start, vc1_start, error;

  pll_core_model dut (.ref_clk, .en, .pfd_en, .preset, .vsel, .band, .trim, .m, .cnt_en,
                      .cnt_clear, .count, .fb, .half);

  task automatic required_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) fail({"phase_step_tb: no +", name, "="});
  endtask

  task automatic required_real(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value)) fail({"phase_step_tb: no +", name, "="});
    if (!finite(value)) fail({"phase_step_tb: +", name, " is not finite"});
  endtask

  // Start time of the ring whose open-loop phase puts edge K at time_k, K - 0.5 cycles after start.
  function automatic real start_time(input int edges, input real time_k);
    real time_s, step;
    time_s = time_k - (edges - 0.5) / dut.ring.frequency_at(time_k);
    for (int iteration = 0; iteration < 40; iteration++) begin
      step = (dut.ring.phase_between(time_s, time_k) - (edges - 0.5))
             / dut.ring.frequency_at(time_s);
      time_s += step;
      if (step < 1.0e-19 && step > -1.0e-19) break;
    end
    return time_s;
  endfunction

  // set up the loop
  initial begin
    real first_fb, ring_edge, ring_start;
    int  state;
    load();
    required_int("ratio", ratio);
    required_int("band", band_code);
    required_int("trim", trim_code);
    required_int("cycles", cycles);
    required_real("vctrl", vctrl_start);
    required_real("vc1", vc1_start);
    required_real("error", error);
    if (ratio % 2 != 0 || ratio < 10 || ratio > 20) fail("phase_step_tb: ratio must be 10 to 20, even");
    if (cycles < 1) fail("phase_step_tb: cycles must be positive");
    band = band_code;
    trim = trim_code;
    m = ratio / 2;
    dut.bias.skip_settle = 1'b1;

    // load the filter state and let the ring take up its trajectory
    #1 dut.filter.load_state(vctrl_start, vc1_start);
    #1;
    first_fb = (FIRST_REFERENCE * 1.0e-12) + error;
    ring_edge = first_fb - div2_delay - divn_delay;

    // The first fb edge comes at the half-rate edge where divn passes state 1, on ring rising
    // edge 2 state - 1. Take the longest count that still starts the ring after now.
    ring_start = -1.0;
    for (state = m; state >= 1; state--) begin
      ring_start = start_time(2 * state - 1, ring_edge);
      if (ring_start > now() + 1.0e-12) break;
    end
    if (state < 1) fail($sformatf("phase_step_tb: error %g s leaves no time to start the ring", error));
    dut.divn.preload(state);

    // start the ring, bias and PFD together, preset already released
    #(ps(ring_start) - $realtime);
    en = 1'b1;
    pfd_en = 1'b1;
  end

  // run the reference
  initial begin
    #(FIRST_REFERENCE);
    forever begin
      ref_clk = 1'b1;
      #(REFERENCE_PERIOD / 2.0);
      ref_clk = 1'b0;
      #(REFERENCE_PERIOD / 2.0);
    end
  end

  // print edges and filter state
  always @(posedge ref_clk) begin
    $display("REF %.6f %.9f %.9f", $realtime, dut.filter.control_at(now()),
             dut.filter.node_at(now()));
    references++;
    if (references == cycles) begin
      #(REFERENCE_PERIOD / 2.0);
      $display("DONE");
      $finish(0);
    end
  end

  always @(posedge fb) $display("FB %.6f", $realtime);

endmodule
