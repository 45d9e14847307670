// Lock monitor on the fb count

module pll_lock #(
  parameter int WIDTH         = 6,
  parameter int LOCK_CYCLES   = 512,
  parameter int ACQUIRE_LIMIT = 1024
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic fb,
  input  logic clear,
  input  logic run,

  output logic lock,
  output logic slip,
  output logic timeout
);

  localparam int TIMER_WIDTH   = $clog2(LOCK_CYCLES);
  localparam int ACQUIRE_WIDTH = $clog2(ACQUIRE_LIMIT);

  // Gray counter on fb
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_next;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign fb_binary = gray_to_binary(fb_gray) + WIDTH'(1);
  assign fb_next   = fb_binary ^ (fb_binary >> 1);

  // Clear the fb counter under preset, which reset also raises. divn holds fb still then,
  // and its first edge comes about a reference period after preset falls.
  always_ff @(posedge fb or posedge clear) begin
    if (clear)
      fb_gray <= '0;
    else
      fb_gray <= fb_next;
  end

  // two-flop synchroniser on clk_ref
  logic [WIDTH-1:0] sync_first;
  logic [WIDTH-1:0] sync_second;
  logic [WIDTH-1:0] fb_count;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= fb_gray;
      sync_second <= sync_first;
    end
  end

  assign fb_count = gray_to_binary(sync_second);

  // reference count since the window started
  logic [WIDTH-1:0]         ref_count;
  logic [WIDTH-1:0]         difference;
  logic                     near;
  logic [TIMER_WIDTH-1:0]   lock_timer;
  logic                     window_full;
  logic [ACQUIRE_WIDTH-1:0] acquire_timer;

  assign difference  = fb_count - ref_count;
  assign near        = difference == '0 || difference == WIDTH'(1) || difference == '1;
  assign window_full = lock_timer == TIMER_WIDTH'(LOCK_CYCLES - 1);

  // The synchronised count lags clk_ref by two cycles, and fb rises close to the
  // clk_ref edge in lock, so the base is set one count low at release. The difference
  // then reads 0 or -1 in lock. The base is not moved again while the difference stays
  // within one, so a frequency error above 2 / LOCK_CYCLES (0.4%) takes the difference
  // out of range before a window of LOCK_CYCLES is full, and no lock is claimed.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ref_count     <= '0;
      lock          <= 1'b0;
      slip          <= 1'b0;
      timeout       <= 1'b0;
      lock_timer    <= '0;
      acquire_timer <= '0;
    end else begin
      slip    <= 1'b0;
      timeout <= 1'b0;
      if (!run) begin
        ref_count     <= fb_count - WIDTH'(1);
        lock          <= 1'b0;
        lock_timer    <= '0;
        acquire_timer <= '0;
      end else if (!near) begin
        // start a new window from the present count
        ref_count  <= fb_count + WIDTH'(1);
        lock_timer <= '0;
        lock       <= 1'b0;
        slip       <= lock;
      end else begin
        ref_count <= ref_count + WIDTH'(1);
        if (window_full)
          lock <= 1'b1;
        else
          lock_timer <= lock_timer + TIMER_WIDTH'(1);
      end

      // no lock within the acquisition limit
      if (run && !lock) begin
        if (acquire_timer == ACQUIRE_WIDTH'(ACQUIRE_LIMIT - 1)) begin
          timeout       <= 1'b1;
          acquire_timer <= '0;
        end else begin
          acquire_timer <= acquire_timer + ACQUIRE_WIDTH'(1);
        end
      end
    end
  end

endmodule
