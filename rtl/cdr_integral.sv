// Integral path of the clock recovery. Where two neighbouring data bits
// differ, the edge sample between them votes up (it already shows the new
// bit, so the clock is late) or down. Each word's net vote goes into a signed
// accumulator, and each time the accumulator reaches the threshold it gives
// the threshold back and int_code steps one code the same way.
module cdr_integral (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  input  logic        enable,
  input  logic        load,
  input  logic [9:0]  load_code,
  input  logic [9:0]  threshold,
  output logic        load_done,
  output logic [9:0]  int_code
);

  localparam int ACC_BITS = 12;
  localparam logic signed [ACC_BITS:0] ACC_MAX = 2 ** (ACC_BITS - 1) - 1;

  logic [31:0] data_last;
  logic [31:0] edge_last;
  logic [31:0] data_next;
  logic [31:0] transition;
  logic [31:0] up;
  logic [31:0] down;
  logic signed [6:0] net;
  logic signed [ACC_BITS-1:0] accumulator;
  logic signed [ACC_BITS:0] sum;
  logic signed [ACC_BITS:0] limit;
  logic signed [ACC_BITS:0] remainder;

  // votes of the previous word, whose last edge sample pairs with this word's first bit
  assign data_next  = {data_word[0], data_last[31:1]};
  assign transition = data_last ^ data_next;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= '0;
      edge_last <= '0;
      up        <= '0;
      down      <= '0;
      net       <= '0;
    end else begin
      data_last <= data_word;
      edge_last <= edge_word;
      up        <= transition & ~(edge_last ^ data_next);
      down      <= transition & ~(edge_last ^ data_last);
      net       <= $countones(up) - $countones(down);
    end
  end

  // accumulator and code
  assign limit = (threshold == '0) ? 13'sd1 : $signed({3'b000, threshold});
  assign sum   = accumulator + net;

  always_comb begin
    remainder = sum;
    if (sum >= limit)
      remainder = sum - limit;
    else if (sum <= -limit)
      remainder = sum + limit;

    if (remainder > ACC_MAX)
      remainder = ACC_MAX;
    else if (remainder < -ACC_MAX)
      remainder = -ACC_MAX;
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      int_code    <= '0;
      load_done   <= 1'b0;
    end else begin
      load_done <= load;
      if (load) begin
        int_code    <= load_code;
        accumulator <= '0;
      end else if (enable) begin
        accumulator <= remainder[ACC_BITS-1:0];
        if (sum >= limit && int_code != 10'd1023)
          int_code <= int_code + 1'b1;
        else if (sum <= -limit && int_code != 10'd0)
          int_code <= int_code - 1'b1;
      end else begin
        accumulator <= '0;
      end
    end
  end

endmodule
