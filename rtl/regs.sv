// Register block on clk_ref, with read data one cycle after the address
module regs (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // read-only sources
  input  logic [15:0] status,
  input  logic [3:0]  band,
  input  logic [9:0]  int_code,
  input  logic [8:0]  dac_code,
  input  logic [8:0]  dark_code,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] prbs_words,

  // settings
  output logic [15:0] fa_target,
  output logic [15:0] fa_tolerance,
  output logic [9:0]  int_threshold,
  output logic [15:0] band_timeout,
  output logic [15:0] trim_timeout,
  output logic [15:0] lock_timeout,
  output logic [15:0] light_wait,
  output logic [5:0]  los_assert_code,
  output logic [5:0]  los_deassert_code,
  output logic [7:0]  trim_settle,
  output logic        restart
);

  // addresses
  localparam logic [5:0] STATUS            = 6'h00;
  localparam logic [5:0] BAND              = 6'h01;
  localparam logic [5:0] INT_CODE          = 6'h02;
  localparam logic [5:0] DAC_CODE          = 6'h03;
  localparam logic [5:0] DARK_CODE         = 6'h04;
  localparam logic [5:0] FA_TARGET         = 6'h05;
  localparam logic [5:0] FA_TOLERANCE      = 6'h06;
  localparam logic [5:0] INT_THRESHOLD     = 6'h07;
  localparam logic [5:0] BAND_TIMEOUT      = 6'h08;
  localparam logic [5:0] TRIM_TIMEOUT      = 6'h09;
  localparam logic [5:0] LOCK_TIMEOUT      = 6'h0a;
  localparam logic [5:0] LIGHT_WAIT        = 6'h0b;
  localparam logic [5:0] LOS_ASSERT_CODE   = 6'h0c;
  localparam logic [5:0] LOS_DEASSERT_CODE = 6'h0d;
  localparam logic [5:0] TRIM_SETTLE       = 6'h0e;
  localparam logic [5:0] PRBS_ERRORS       = 6'h10;
  localparam logic [5:0] PRBS_WORDS        = 6'h11;
  localparam logic [5:0] CONTROL           = 6'h12;

  // writes
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      fa_target         <= 16'd1024;
      fa_tolerance      <= 16'd2;
      int_threshold     <= 10'd32;
      band_timeout      <= 16'd64;
      trim_timeout      <= 16'd8;
      lock_timeout      <= 16'd32;
      light_wait        <= 16'd2;
      los_assert_code   <= 6'd26;
      los_deassert_code <= 6'd36;
      // the DAC's unit gates take about 0.5 us to settle after a large code step
      trim_settle       <= 8'd160;
      restart           <= 1'b0;
    end else begin
      restart <= reg_we && reg_addr == CONTROL && reg_wdata[0];
      if (reg_we) begin
        case (reg_addr)
          FA_TARGET:         fa_target         <= reg_wdata;
          FA_TOLERANCE:      fa_tolerance      <= reg_wdata;
          INT_THRESHOLD:     int_threshold     <= reg_wdata[9:0];
          BAND_TIMEOUT:      band_timeout      <= reg_wdata;
          TRIM_TIMEOUT:      trim_timeout      <= reg_wdata;
          LOCK_TIMEOUT:      lock_timeout      <= reg_wdata;
          LIGHT_WAIT:        light_wait        <= reg_wdata;
          LOS_ASSERT_CODE:   los_assert_code   <= reg_wdata[5:0];
          LOS_DEASSERT_CODE: los_deassert_code <= reg_wdata[5:0];
          TRIM_SETTLE:       trim_settle       <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // reads
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else begin
      case (reg_addr)
        STATUS:            reg_rdata <= status;
        BAND:              reg_rdata <= {12'd0, band};
        INT_CODE:          reg_rdata <= {6'd0, int_code};
        DAC_CODE:          reg_rdata <= {7'd0, dac_code};
        DARK_CODE:         reg_rdata <= {7'd0, dark_code};
        FA_TARGET:         reg_rdata <= fa_target;
        FA_TOLERANCE:      reg_rdata <= fa_tolerance;
        INT_THRESHOLD:     reg_rdata <= {6'd0, int_threshold};
        BAND_TIMEOUT:      reg_rdata <= band_timeout;
        TRIM_TIMEOUT:      reg_rdata <= trim_timeout;
        LOCK_TIMEOUT:      reg_rdata <= lock_timeout;
        LIGHT_WAIT:        reg_rdata <= light_wait;
        LOS_ASSERT_CODE:   reg_rdata <= {10'd0, los_assert_code};
        LOS_DEASSERT_CODE: reg_rdata <= {10'd0, los_deassert_code};
        TRIM_SETTLE:       reg_rdata <= {8'd0, trim_settle};
        PRBS_ERRORS:       reg_rdata <= prbs_errors;
        PRBS_WORDS:        reg_rdata <= prbs_words;
        default:           reg_rdata <= '0;
      endcase
    end
  end

endmodule
