// Logic bench top: the clocks around azorx_logic, fed by the plant in batches of words
`timescale 1ps / 1fs

module tb_logic #(
  parameter int WORDS = 8
) (
  input  logic                  rst_n,
  input  logic                  los,
  input  logic [WORDS*32-1:0]   next_data,
  input  logic [WORDS*32-1:0]   next_edges,
  input  logic [WORDS*32-1:0]   next_half_fs,
  input  logic [5:0]            reg_addr,
  input  logic [15:0]           reg_wdata,
  input  logic                  reg_we,
  output logic                  batch,
  output logic [63:0]           observed
);

  logic        clk_ref = 1'b0;
  logic        clk_word = 1'b0;
  logic        clk_out = 1'b0;
  logic [31:0] data_word = '0;
  logic [31:0] edge_word = '0;

  logic [WORDS*32-1:0] data_batch = '0;
  logic [WORDS*32-1:0] edge_batch = '0;
  logic [WORDS*32-1:0] half_batch = {WORDS{32'd1600000}};
  logic [31:0]         half_fs = 32'd1600000;
  integer              slot = 0;

  wire [3:0]  band;
  wire [9:0]  int_code;
  wire [8:0]  dac_code;
  wire [5:0]  los_assert_code;
  wire [5:0]  los_deassert_code;
  wire [63:0] rx_word;
  wire        rx_valid;
  wire [15:0] reg_rdata;

  // bench reference, 156.25 MHz
  always #3200 clk_ref = ~clk_ref;

  // word clock from the plant's ring; a zero or unknown period would stall time
  always begin
    #((half_fs > 32'd100000 ? half_fs : 32'd1600000) / 1000.0) clk_word = ~clk_word;
  end

  // clk_out is the divider's ring/16
  always @(posedge clk_word)
    clk_out <= ~clk_out;

  // the demultiplexer's words, one batch at a time
  always @(posedge clk_word) begin
    if (slot == 0) begin
      data_batch = next_data;
      edge_batch = next_edges;
      half_batch = next_half_fs;
    end
    data_word <= data_batch[slot*32 +: 32];
    edge_word <= edge_batch[slot*32 +: 32];
    half_fs   <= half_batch[slot*32 +: 32];
    batch     <= (slot == 0);
    slot      <= (slot == WORDS - 1) ? 0 : slot + 1;
  end

  initial batch = 1'b0;

  assign observed = {reg_rdata, 13'd0, los_deassert_code, los_assert_code, dac_code, int_code, band};

  azorx_logic dut (
    .clk_ref, .rst_n, .clk_word, .data_word, .edge_word, .los,
    .band, .int_code, .dac_code, .los_assert_code, .los_deassert_code,
    .clk_out, .rx_word, .rx_valid,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

endmodule
