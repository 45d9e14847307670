// Converter and detector models on their own
`timescale 1ps/1fs

module frac_model_blocks_tb;

  import rnm_pkg::*;

  localparam real CLOCK_PERIOD = 400.0;      // ps
  localparam real REFERENCE_PERIOD = 4000.0;
  localparam real INPUT_LAG = 50.0;
  localparam int  TRIALS = 8;

  logic       clk = 1'b0, in = 1'b0, sel = 1'b0, preset = 1'b0, out;
  logic [9:0] code = 10'd32;
  logic       ref_clk = 1'b0, fb_dtc = 1'b0, early;
  logic [3:0] trim = 4'd0;

  // converter codes and sel of each trial, and detector trims and fb timings
  int  codes [0:TRIALS - 1] = '{32, 1023, 0, 511, 512, 700, 100, 300};
  bit  sels [0:TRIALS - 1] = '{0, 0, 0, 1, 0, 1, 0, 0};
  int  trims [0:TRIALS - 1] = '{0, 0, 15, 15, 8, 8, 3, 3};
  real leads [0:TRIALS - 1] = '{-10.0, 10.0, -30.0, -20.0, -14.0, -8.0, -4.0, 4.0};

  dtc_model converter (.in, .clk, .sel, .code, .code_clk(out), .preset, .out);
  bbpd_model detector (.ref_clk, .fb_dtc, .trim, .early);

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Send one divn pulse a reference period, launched by a clock edge, and give the register
  // the next trial's code after each output edge.
  initial begin
    load();
    @(posedge clk);
    for (int trial = 0; trial <= TRIALS; trial++) begin
      repeat (9) @(posedge clk);
      #(INPUT_LAG) in = 1'b1;
      $display("LAUNCH %.4f", $realtime - INPUT_LAG);
      @(posedge clk);
      #(INPUT_LAG) in = 1'b0;
    end
    #(REFERENCE_PERIOD);
    $display("DONE");
    $finish(0);
  end

  int loaded = 0;
  always @(posedge out) begin
    $display("OUT %.4f %0d %0d", $realtime, converter.code_used, converter.sel_used);
    #500;
    if (loaded < TRIALS) begin
      code = 10'(codes[loaded]);
      sel = sels[loaded];
      loaded++;
    end
  end

  // Raise preset after the sixth conversion's load, and again across the eighth conversion's
  // load, so that the seventh and ninth conversions take code 32 and sel 0.
  int pulses = 0;
  always @(posedge in) begin
    pulses++;
    if (pulses == 6) begin
      #2000 preset = 1'b1;
      #1000 preset = 1'b0;
    end else if (pulses == 8) begin
      #1000 preset = 1'b1;
      #2000 preset = 1'b0;
    end
  end

  // detector: fb_dtc leads ref by each trial's time, trim set between
  initial begin
    #(REFERENCE_PERIOD / 2.0);
    for (int trial = 0; trial < TRIALS; trial++) begin
      trim = 4'(trims[trial]);
      fork
        begin
          #(REFERENCE_PERIOD / 2.0 - leads[trial]) fb_dtc = 1'b1;
          #150 fb_dtc = 1'b0;
        end
        begin
          #(REFERENCE_PERIOD / 2.0) ref_clk = 1'b1;
          #(REFERENCE_PERIOD / 2.0) ref_clk = 1'b0;
          $display("EARLY %0d %.4f %0d", trims[trial], leads[trial], early);
        end
      join
    end
  end

endmodule
