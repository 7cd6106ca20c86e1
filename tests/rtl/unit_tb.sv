// Unit tests of the vote sign and integral rule, the PRBS7 checker and the gearbox's word order
`timescale 1ns / 1ps

module unit_tb;

  logic clk_word = 1'b0;
  logic clk_out = 1'b0;
  logic rst_n = 1'b0;

  always #1.6 clk_word = ~clk_word;
  always @(posedge clk_word) clk_out <= ~clk_out;

  int checks = 0;
  int failures = 0;

  task automatic expect_equal(input string name, input int value, input int expected);
    checks++;
    if (value != expected) begin
      failures++;
      $display("FAIL: %s = %0d, expected %0d", name, value, expected);
    end else
      $display("%s = %0d", name, value);
  endtask

  // integral path
  logic [31:0] int_data = '0;
  logic [31:0] int_edge = '0;
  logic        int_enable = 1'b0;
  logic        int_load = 1'b0;
  logic [9:0]  int_load_code = '0;
  logic [9:0]  int_threshold = 10'd32;
  logic        int_load_done;
  logic [9:0]  int_code;

  cdr_integral integral (
    .clk_word  (clk_word),
    .rst_n     (rst_n),
    .run       (1'b1),
    .data_word (int_data),
    .edge_word (int_edge),
    .enable    (int_enable),
    .load      (int_load),
    .load_code (int_load_code),
    .threshold (int_threshold),
    .load_done (int_load_done),
    .int_code  (int_code)
  );

  task automatic load_integral(input logic [9:0] code);
    @(negedge clk_word) begin
      int_load = 1'b1;
      int_load_code = code;
    end
    @(negedge clk_word) int_load = 1'b0;
  endtask

  // net vote of n words after the pipeline has filled
  task automatic integral_steps(input int words, output int steps);
    int first;
    repeat (8) @(negedge clk_word);
    first = int_code;
    repeat (words) @(negedge clk_word);
    steps = int'(int_code) - first;
  endtask

  // PRBS7 checker
  logic [31:0] prbs_data = '0;
  logic        prbs_enable = 1'b0;
  logic [15:0] prbs_errors;
  logic [15:0] prbs_words;
  logic [6:0]  prbs_state = 7'h7f;
  int          flip_bit = -1;

  prbs_check checker_under_test (
    .clk_word    (clk_word),
    .rst_n       (rst_n),
    .run         (1'b1),
    .data_word   (prbs_data),
    .enable      (prbs_enable),
    .error_count (prbs_errors),
    .word_count  (prbs_words)
  );

  always @(posedge clk_word) begin
    logic [31:0] bits;
    logic [6:0]  state;
    state = prbs_state;
    for (int i = 0; i < 32; i++) begin
      bits[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    prbs_state <= state;
    if (flip_bit >= 0)
      bits[flip_bit] = !bits[flip_bit];
    prbs_data <= bits;
  end

  // gearbox fed with a word count
  logic [31:0] gear_data = '0;
  logic [63:0] rx_word;
  logic        rx_valid;
  logic        gear_mode = 1'b0;
  int          gear_words = 0;
  int          gear_bad = 0;
  logic [63:0] gear_last = '0;

  gearbox gear (
    .clk_word   (clk_word),
    .rst_word_n (rst_n),
    .run        (1'b1),
    .data_word  (gear_data),
    .clk_out    (clk_out),
    .rst_out_n  (rst_n),
    .data_mode  (gear_mode),
    .rx_word    (rx_word),
    .rx_valid   (rx_valid)
  );

  always @(posedge clk_word) gear_data <= gear_data + 1;

  always @(posedge clk_out)
    if (rx_valid) begin
      gear_words++;
      if (rx_word[63:32] != rx_word[31:0] + 1 || (gear_words > 1 && rx_word[31:0] != gear_last[31:0] + 2))
        gear_bad++;
      gear_last = rx_word;
    end

  int steps;

  initial begin
    #10 rst_n = 1'b1;

    // D alternates, so every neighbouring pair differs, also across words
    int_data = 32'h5555_5555;
    load_integral(10'd100);
    expect_equal("loaded int_code", int_code, 100);
    int_enable = 1'b1;

    // E[i] == D[i+1]: 32 up votes a word, one step a word at a threshold of 32
    int_edge = 32'haaaa_aaaa;
    integral_steps(20, steps);
    expect_equal("steps in 20 words of up votes", steps, 20);

    // E[i] == D[i]: down votes
    int_edge = 32'h5555_5555;
    integral_steps(20, steps);
    expect_equal("steps in 20 words of down votes", steps, -20);

    // half up, half down: no net vote
    int_edge = 32'h5555_aaaa;
    integral_steps(20, steps);
    expect_equal("steps in 20 words of cancelling votes", steps, 0);

    // threshold 64: one step every second word
    int_threshold = 10'd64;
    int_edge = 32'haaaa_aaaa;
    integral_steps(20, steps);
    expect_equal("steps in 20 words at threshold 64", steps, 10);

    // saturation at the top code
    int_threshold = 10'd32;
    load_integral(10'd1020);
    repeat (20) @(negedge clk_word);
    expect_equal("int_code held at the top", int_code, 1023);

    // disabled: the code holds
    int_enable = 1'b0;
    int_edge = 32'h5555_5555;
    repeat (20) @(negedge clk_word);
    expect_equal("int_code with the loop disabled", int_code, 1023);

    // PRBS7 without and with one wrong bit
    @(negedge clk_word) prbs_enable = 1'b1;
    repeat (100) @(negedge clk_word);
    expect_equal("PRBS7 errors in 100 words", prbs_errors, 0);
    expect_equal("PRBS7 words counted after the clearing cycle", prbs_words, 99);
    @(posedge clk_word) flip_bit <= 31;
    @(posedge clk_word) flip_bit <= -1;
    repeat (10) @(negedge clk_word);
    expect_equal("PRBS7 errors after one wrong bit", prbs_errors, 3);
    @(negedge clk_word) prbs_enable = 1'b0;
    @(negedge clk_word) prbs_enable = 1'b1;
    repeat (10) @(negedge clk_word);
    expect_equal("PRBS7 errors after re-enabling", prbs_errors, 0);

    // gearbox: rx_valid only in data mode, then every clk_out cycle, earlier word low
    expect_equal("rx_valid words before data mode", gear_words, 0);
    gear_mode = 1'b1;
    repeat (10) @(posedge clk_out);
    gear_words = 0;
    repeat (100) @(posedge clk_out);
    #0.1;
    expect_equal("rx_valid words in 100 clk_out cycles", gear_words, 100);
    expect_equal("rx_word pairs out of order", gear_bad, 0);

    $display("unit_tb: %0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
