// PRBS7 checker (x^7 + x^6 + 1) that synchronises itself on the received
// data: every bit is predicted from the received bits six and seven places
// before it, so no seed or lock search is needed, and one wrong bit shows as
// up to three errors. The checker works only while run is set, and both
// counts clear when checking is enabled and saturate.
module prbs_check (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        run,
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

  ones_count error_ones (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(mismatch_last), .count(word_errors));

  // Each count is two bytes. The high byte takes a copy plus one, kept ready
  // beside it, when the low byte carries, so no carry crosses all 16 bits in
  // one word clock.
  logic [8:0] error_low_sum;
  logic [7:0] error_high_next;
  logic [7:0] word_high_next;
  logic       word_full;

  assign error_low_sum = {1'b0, error_count[7:0]} + {3'd0, word_errors};

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history         <= '0;
      mismatch_last   <= '0;
      enable_last     <= 1'b0;
      error_count     <= '0;
      error_high_next <= 8'd1;
      word_count      <= '0;
      word_high_next  <= 8'd1;
      word_full       <= 1'b0;
    end else if (run) begin
      history       <= data_word[31:25];
      mismatch_last <= mismatch;
      enable_last   <= enable;

      if (enable && !enable_last) begin
        error_count     <= '0;
        error_high_next <= 8'd1;
        word_count      <= '0;
        word_high_next  <= 8'd1;
        word_full       <= 1'b0;
      end else if (enable) begin
        // within one word's errors of the top, the count goes straight to it
        if (&error_count[15:6])
          error_count <= COUNT_MAX;
        else begin
          error_count[7:0] <= error_low_sum[7:0];
          if (error_low_sum[8]) begin
            error_count[15:8] <= error_high_next;
            error_high_next   <= error_high_next + 1'b1;
          end
        end

        if (!word_full) begin
          word_count[7:0] <= word_count[7:0] + 1'b1;
          word_full       <= word_count == COUNT_MAX - 1'b1;
          if (&word_count[7:0]) begin
            word_count[15:8] <= word_high_next;
            word_high_next   <= word_high_next + 1'b1;
          end
        end
      end
    end
  end

endmodule
