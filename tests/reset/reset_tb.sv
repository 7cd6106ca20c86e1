// Reset test: every clock runs and every input is defined; no output bit may be x or z after reset
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_word = 1'b0;
  logic        clk_out = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] data_word = 32'h0f0f_3355;
  logic [31:0] edge_word = 32'h0;
  logic        los = 1'b1;
  logic [5:0]  reg_addr = 6'h00;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;

  wire [3:0]  band;
  wire [9:0]  int_code;
  wire [8:0]  dac_code;
  wire [5:0]  los_assert_code;
  wire [5:0]  los_deassert_code;
  wire [63:0] rx_word;
  wire        rx_valid;
  wire [15:0] reg_rdata;

  azorx_logic dut (.*);

  // 156.25 MHz reference, ring at 2.5 GHz: clk_word = ring/8, clk_out = ring/16
  always #3.2 clk_ref = ~clk_ref;
  always #1.6 clk_word = ~clk_word;
  always @(posedge clk_word) clk_out <= ~clk_out;

  localparam int OUTPUT_BITS = 4 + 10 + 9 + 6 + 6 + 64 + 1 + 16;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  int unknown_count;

  assign outputs = {band, int_code, dac_code, los_assert_code, los_deassert_code, rx_word, rx_valid, reg_rdata};

  task automatic note_unknowns(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i])
          $display("unknown output bit %0d (%b) %s", i, outputs[i], when);
        unknown[i] = 1'b1;
      end
  endtask

  initial begin
    unknown = '0;

    // reset asserted between clock edges, held for many cycles of each clock
    #20 rst_n = 1'b0;
    #200 note_unknowns("during reset");

    #7.3 rst_n = 1'b1;
    #600 note_unknowns("after release");

    // every register address, read data one clk_ref cycle after the address
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_ref) reg_addr = address[5:0];
      @(negedge clk_ref);
      @(negedge clk_ref) note_unknowns($sformatf("reading address 0x%02h", address));
    end

    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_count += unknown[i];
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end

endmodule
