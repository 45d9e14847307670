// PLL control registers

module pll_regs #(
  // reset value of K, which gives code 11 at a 12% ring span
  parameter logic [7:0] TRIMK_RESET = 8'd152
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  output logic        enable,
  output logic        auto_relock,
  output logic        manual,
  output logic        restart,
  output logic        div_write,
  output logic [3:0]  div,
  output logic [6:0]  band_code,
  output logic [4:0]  trim_code,
  output logic [7:0]  trim_constant,
  output logic        take,
  output logic [19:0] frac,
  output logic [1:0]  mode,
  output logic [15:0] lsb_ratio,
  output logic        lsb_ratio_valid,
  input  logic [15:0] lsb_learned,
  input  logic        lsb_learned_valid,

  input  logic [6:0]  band_in_use,
  input  logic [4:0]  trim_in_use,
  input  logic        lock,
  input  logic        lock_lost_set,
  output logic        lock_lost,
  input  logic        cal_failed,
  input  logic [3:0]  state,
  input  logic [11:0] dcount
);

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_DIV    = 4'd1;
  localparam logic [3:0] ADDR_BAND   = 4'd2;
  localparam logic [3:0] ADDR_TRIM   = 4'd3;
  localparam logic [3:0] ADDR_TRIMK  = 4'd4;
  localparam logic [3:0] ADDR_STATUS = 4'd5;
  localparam logic [3:0] ADDR_COUNT0 = 4'd6;
  localparam logic [3:0] ADDR_COUNT1 = 4'd7;
  localparam logic [3:0] ADDR_FRAC0  = 4'd8;
  localparam logic [3:0] ADDR_FRAC1  = 4'd9;
  localparam logic [3:0] ADDR_FRAC2  = 4'd10;
  localparam logic [3:0] ADDR_MODE   = 4'd11;
  localparam logic [3:0] ADDR_SPREAD = 4'd12;
  localparam logic [3:0] ADDR_LSB0   = 4'd13;
  localparam logic [3:0] ADDR_LSB1   = 4'd14;

  logic write;
  logic div_legal;
  logic [3:0] mode_written;
  // SPREAD is kept for the spread profile and has no function yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] spread;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0] lsb_low;

  assign write = sel && we;
  assign div_legal = wdata[7:4] == 4'd0 && wdata[3:0] >= 4'd5 && wdata[3:0] <= 4'd10;

  // write port
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      auto_relock   <= 1'b0;
      manual        <= 1'b0;
      restart       <= 1'b0;
      div_write     <= 1'b0;
      div           <= 4'd10;
      band_code     <= 7'd64;
      trim_code     <= 5'd11;
      trim_constant <= TRIMK_RESET;
      take          <= 1'b0;
      frac          <= 20'd0;
      mode_written  <= 4'd0;
      spread        <= 8'd0;
      lsb_low       <= 8'd0;
    end else begin
      restart   <= 1'b0;
      div_write <= 1'b0;
      take      <= 1'b0;
      if (write) begin
        case (addr)
          ADDR_CTRL: begin
            enable      <= wdata[0];
            auto_relock <= wdata[1];
            manual      <= wdata[2];
            restart     <= wdata[3];
          end
          ADDR_DIV: begin
            if (div_legal) begin
              div       <= wdata[3:0];
              div_write <= 1'b1;
              take      <= 1'b1;
            end
          end
          ADDR_BAND:  band_code     <= wdata[6:0];
          ADDR_TRIM:  trim_code     <= wdata[4:0];
          ADDR_TRIMK: trim_constant <= wdata;
          ADDR_FRAC0: frac[7:0]     <= wdata;
          ADDR_FRAC1: frac[15:8]    <= wdata;
          ADDR_FRAC2: begin
            frac[19:16] <= wdata[3:0];
            take        <= 1'b1;
          end
          ADDR_MODE: begin
            mode_written <= wdata[3:0];
            take <= 1'b1;
          end
          ADDR_SPREAD: spread       <= wdata;
          ADDR_LSB0:   lsb_low      <= wdata;
          default: ;
        endcase
      end
    end
  end

  // sticky loss of lock, write 1 to clear
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      lock_lost <= 1'b0;
    else if (lock_lost_set)
      lock_lost <= 1'b1;
    else if (write && addr == ADDR_STATUS && wdata[1])
      lock_lost <= 1'b0;
  end

  // fractional and dither bits; spread and frozen come with the spread profile
  assign mode = mode_written[1:0];

  // converter LSB, learned by the search or written
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lsb_ratio       <= 16'd0;
      lsb_ratio_valid <= 1'b0;
    end else if (write && addr == ADDR_LSB1) begin
      lsb_ratio       <= {wdata, lsb_low};
      lsb_ratio_valid <= 1'b1;
    end else if (lsb_learned_valid) begin
      lsb_ratio       <= lsb_learned;
      lsb_ratio_valid <= 1'b1;
    end else if (write && addr == ADDR_CTRL && wdata[3]) begin
      lsb_ratio_valid <= 1'b0;
    end
  end

  // read port
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      rdata <= 8'd0;
    else if (sel && !we) begin
      case (addr)
        ADDR_CTRL:   rdata <= {5'd0, manual, auto_relock, enable};
        ADDR_DIV:    rdata <= {4'd0, div};
        ADDR_BAND:   rdata <= {1'b0, band_in_use};
        ADDR_TRIM:   rdata <= {3'd0, trim_in_use};
        ADDR_TRIMK:  rdata <= trim_constant;
        ADDR_STATUS: rdata <= {state, 1'b0, cal_failed, lock_lost, lock};
        ADDR_COUNT0: rdata <= dcount[7:0];
        ADDR_COUNT1: rdata <= {4'd0, dcount[11:8]};
        ADDR_FRAC0:  rdata <= frac[7:0];
        ADDR_FRAC1:  rdata <= frac[15:8];
        ADDR_FRAC2:  rdata <= {4'd0, frac[19:16]};
        ADDR_MODE:   rdata <= {4'd0, mode_written};
        ADDR_LSB0:   rdata <= lsb_ratio[7:0];
        ADDR_LSB1:   rdata <= lsb_ratio[15:8];
        default:     rdata <= 8'd0;
      endcase
    end
  end

endmodule
