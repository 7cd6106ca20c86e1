// Captured lane words through prbs_check, one word a clk_word cycle
`timescale 1ps / 1ps

module prbs_words_tb;

  // The checker's count trails its input by three words (its mismatch
  // register and ones_count's two stages). Enable therefore rises two words
  // after the first counted word, and three clocks after the last word
  // bring its errors in. Word 0 of the file only seeds the history.
  localparam int LAG = 3;
  localparam int MAX_WORDS = 4096;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [31:0] data_word = '0;
  logic [15:0] error_count;
  logic [15:0] word_count;

  logic [31:0] words [MAX_WORDS];
  string       path;
  int          count;

  prbs_check prbs (
    .clk_word    (clk_word),
    .rst_n       (rst_n),
    .run         (1'b1),
    .data_word   (data_word),
    .enable      (enable),
    .error_count (error_count),
    .word_count  (word_count)
  );

  always #1600 clk_word = ~clk_word;

  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count))
      $fatal(1, "usage: +words=FILE +count=N");
    if (count < 2 || count > MAX_WORDS)
      $fatal(1, "count %0d is out of range", count);
    for (int n = 0; n < MAX_WORDS; n++)
      words[n] = 'x;
    $readmemh(path, words, 0, count - 1);
    for (int n = 0; n < count; n++)
      if ($isunknown(words[n]))
        $fatal(1, "word %0d is missing from %s", n, path);

    repeat (2) @(negedge clk_word);
    rst_n = 1'b1;

    for (int n = 0; n < count + LAG; n++) begin
      @(negedge clk_word);
      data_word = (n < count) ? words[n] : '0;
      enable    = (n >= LAG);
    end
    @(negedge clk_word);

    $display("error_count = %0d", error_count);
    $display("word_count = %0d", word_count);
    $finish;
  end

endmodule
