// Training smoke test on a plain behavioural lane: ideal sampling phase, linear ring bands, Gaussian noise
`timescale 1ns / 1ps

module train_tb;

  // lane
  real ipp = 0.0;            // uA peak to peak, 0 is dark
  real offset = 8.0;         // uA of dark offset at the latches
  real noise_na = 1500.0;    // rms
  real step_ua = 1.5;        // a DAC code
  real dark_threshold = -0.75;  // pedestal of 32.5 codes

  logic        clk_ref = 1'b0;
  logic        clk_word = 1'b0;
  logic        clk_out = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] data_word = '0;
  logic [31:0] edge_word = '0;
  logic        los = 1'b1;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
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

  // bands 40 MHz apart and 50 MHz wide, so 2.5 GHz sits in band 7 near code 409
  real band_base = 2.20;
  real band_step = 0.040;

  function automatic real ring_ghz(input logic [3:0] b, input logic [9:0] c);
    return band_base + band_step * b + 0.050 * c / 1023.0;
  endfunction

  always #3.2 clk_ref = ~clk_ref;
  always begin
    #(4.0 / ring_ghz(band, int_code));
    clk_word = ~clk_word;
  end
  always @(posedge clk_word) clk_out <= ~clk_out;

  // PRBS7 data, sampled at the bit centres and at the crossings
  logic [6:0] prbs = 7'h7f;
  logic       last_bit = 1'b0;
  int seed = 11;

  function automatic real noise_ua();
    return $dist_normal(seed, 0, int'(noise_na)) / 1000.0;
  endfunction

  always @(posedge clk_word) begin
    logic [31:0] bits;
    logic [31:0] samples;
    logic [31:0] edges;
    logic [6:0]  state;
    real threshold;
    threshold = dark_threshold + (int'(dac_code) - 32) * step_ua;
    state = prbs;
    for (int i = 0; i < 32; i++) begin
      bits[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    prbs <= state;
    for (int i = 0; i < 32; i++)
      samples[i] = (bits[i] ? ipp : 0.0) + offset + noise_ua() > threshold;
    for (int i = 0; i < 32; i++) begin
      logic next_bit;
      next_bit = (i == 31) ? state[6] : bits[i + 1];
      edges[i] = (bits[i] != next_bit) ? (ipp / 2 + offset + noise_ua() > threshold) : samples[i];
    end
    data_word <= samples;
    edge_word <= edges;
  end

  // register access
  task automatic read_reg(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_ref) reg_addr = address;
    @(negedge clk_ref) value = reg_rdata;
  endtask

  task automatic write_reg(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_ref) begin
      reg_addr = address;
      reg_wdata = value;
      reg_we = 1'b1;
    end
    @(negedge clk_ref) reg_we = 1'b0;
  endtask

  int failures = 0;
  int checks = 0;

  task automatic expect_state(input logic [2:0] state, input real within_us);
    logic [15:0] status;
    real start;
    start = $realtime;
    do begin
      #1000;
      read_reg(6'h00, status);
    end while (status[2:0] != state && $realtime - start < within_us * 1000.0);
    checks++;
    if (status[2:0] != state) begin
      failures++;
      $display("FAIL: state %0d, expected %0d (status %h) at %0t", status[2:0], state, status, $realtime);
    end else
      $display("state %0d at %0.1f us, band %0d, int %0d, dac %0d, status %h",
               state, $realtime / 1000.0, band, int_code, dac_code, status);
  endtask

  task automatic expect_near(input string name, input int value, input int target, input int slack);
    checks++;
    if (value < target - slack || value > target + slack) begin
      failures++;
      $display("FAIL: %s = %0d, expected %0d +- %0d", name, value, target, slack);
    end else
      $display("%s = %0d", name, value);
  endtask

  logic [15:0] value;
  int valid_words;
  always @(posedge clk_out) if (rx_valid) valid_words++;

  initial begin
    // dark at reset, 8 uA offset
    #30 rst_n = 1'b1;
    expect_state(3'd1, 400.0);
    expect_near("band", band, 7, 0);
    // 0.2% of 2.5 GHz is about 100 codes here, plus one count of quantisation
    expect_near("ring MHz", int'(ring_ghz(band, int_code) * 1000.0), 2500, 7);
    expect_state(3'd2, 50.0);
    read_reg(6'h04, value);
    expect_near("dark_code", value, 37, 0);

    // light arrives
    #5000 ipp = 50.0;
    los = 1'b0;
    expect_state(3'd3, 30.0);
    expect_state(3'd4, 200.0);
    expect_near("dac_code", dac_code, 55, 2);
    valid_words = 0;
    #20000;
    read_reg(6'h10, value);
    expect_near("prbs_errors", value, 0, 0);
    read_reg(6'h11, value);
    expect_near("prbs_words", value, 6250, 300);
    expect_near("rx_valid words in 20 us", valid_words, 3125, 200);

    // light lost in DATA: back to WAIT_LIGHT on the dark code
    ipp = 0.0;
    los = 1'b1;
    expect_state(3'd2, 5.0);
    #2000 expect_near("dac_code in WAIT_LIGHT", dac_code, 37, 0);
    ipp = 50.0;
    los = 1'b0;
    expect_state(3'd4, 200.0);

    // restart under light with the threshold inside the eye: trim skipped, dark code 32
    offset = 0.0;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd3, 400.0);
    read_reg(6'h00, value);
    expect_near("trim skipped", value[7], 1, 0);
    read_reg(6'h04, value);
    expect_near("dark_code after skip", value, 32, 0);
    expect_state(3'd4, 200.0);

    // dark offset beyond the trim's reach: trim ends at code 63
    ipp = 0.0;
    offset = 900.0;
    los = 1'b1;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 400.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 3, 0);
    expect_near("dac_code", dac_code, 63, 0);

    // unreachable target: no band
    write_reg(6'h05, 16'd1400);
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 400.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 1, 0);
    write_reg(6'h05, 16'd1024);

    // BAND time-out
    write_reg(6'h08, 16'd1);
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 50.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 2, 0);
    write_reg(6'h08, 16'd64);

    // TRIM time-out, in the dark
    offset = 8.0;
    write_reg(6'h09, 16'd0);
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 400.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 4, 0);
    write_reg(6'h09, 16'd8);

    // LOCK time-out, under light
    offset = 0.0;
    ipp = 50.0;
    los = 1'b0;
    write_reg(6'h0a, 16'd0);
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 400.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 5, 0);
    write_reg(6'h0a, 16'd32);

    // band 4 starts above the target and band 3 ends 0.08% below it: the search moves down a band
    band_base = 2.208;
    band_step = 0.080;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd3, 400.0);
    expect_near("band", band, 3, 0);
    expect_near("ring MHz", int'(ring_ghz(band, int_code) * 1000.0), 2500, 7);

    // a gap between bands 3 and 4 around the target
    band_base = 2.19;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd5, 400.0);
    read_reg(6'h00, value);
    expect_near("fail code", value[6:3], 6, 0);

    // band 7 holds the target near code 1000 and band 8 near code 182: band 8 is kept
    band_base = 2.17112;
    band_step = 0.040;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd3, 400.0);
    expect_near("band", band, 8, 0);
    expect_near("ring MHz", int'(ring_ghz(band, int_code) * 1000.0), 2500, 7);

    // band 7 holds the target near code 1000 and band 8 starts above it: back to band 7
    band_base = 1.8911;
    band_step = 0.080;
    write_reg(6'h12, 16'h0001);
    expect_state(3'd3, 400.0);
    expect_near("band", band, 7, 0);
    expect_near("ring MHz", int'(ring_ghz(band, int_code) * 1000.0), 2500, 7);

    $display("train_tb: %0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
