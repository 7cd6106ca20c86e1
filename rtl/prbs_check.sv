// PRBS7 checker (x^7 + x^6 + 1) that synchronises itself on the received
// data: every bit is predicted from the received bits six and seven places
// before it, so no seed or lock search is needed, and one wrong bit shows as
// up to three errors. Both counts clear when checking is enabled and saturate.
module prbs_check (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [31:0] data_word,
  input  logic        enable,
  output logic [15:0] error_count,
  output logic [15:0] word_count
);

  localparam logic [15:0] COUNT_MAX = 16'hffff;

  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] mismatch;
  logic [31:0] mismatch_last;
  logic [5:0]  word_errors;
  logic        enable_last;

  // the last seven bits of the previous word, oldest first, then this word
  assign stream = {data_word, history};

  assign mismatch = stream[38:7] ^ stream[32:1] ^ stream[31:0];

  ones_count error_ones (.clk(clk_word), .rst_n(rst_n), .bits(mismatch_last), .count(word_errors));

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      mismatch_last <= '0;
      enable_last   <= 1'b0;
      error_count   <= '0;
      word_count    <= '0;
    end else begin
      history       <= data_word[31:25];
      mismatch_last <= mismatch;
      enable_last   <= enable;

      if (enable && !enable_last) begin
        error_count <= '0;
        word_count  <= '0;
      end else if (enable) begin
        // within one word's errors of the top, the count goes straight to it
        error_count <= (&error_count[15:6]) ? COUNT_MAX : error_count + word_errors;
        if (word_count != COUNT_MAX)
          word_count <= word_count + 1'b1;
      end
    end
  end

endmodule
