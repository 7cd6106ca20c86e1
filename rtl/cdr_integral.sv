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

  // A threshold of at least one word's largest vote keeps the accumulator
  // inside plus or minus the threshold, so it needs no saturation.
  localparam logic [9:0] THRESHOLD_MIN = 10'd32;

  logic [31:0] data_last;
  logic [31:0] edge_last;
  logic [31:0] data_next;
  logic [31:0] transition;
  logic [31:0] up;
  logic [31:0] down;
  logic [5:0]  up_count;
  logic [5:0]  down_count;
  logic [9:0]  limit;
  logic signed [12:0] net;
  logic signed [12:0] net_same;
  logic signed [12:0] net_less;
  logic signed [12:0] net_more;
  logic signed [12:0] net_more_less_one;
  logic signed [12:0] accumulator;
  logic signed [12:0] sum;
  logic signed [12:0] sum_less;
  logic signed [12:0] sum_more;
  logic signed [12:0] sum_more_less_one;
  logic step_up;
  logic step_down;

  // votes of the previous word, whose last edge sample pairs with this word's first bit
  assign data_next  = {data_word[0], data_last[31:1]};
  assign transition = data_last ^ data_next;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= '0;
      edge_last <= '0;
      up        <= '0;
      down      <= '0;
    end else begin
      data_last <= data_word;
      edge_last <= edge_word;
      up        <= transition & ~(edge_last ^ data_next);
      down      <= transition & ~(edge_last ^ data_last);
    end
  end

  ones_count up_ones (.clk(clk_word), .rst_n(rst_n), .bits(up), .count(up_count));
  ones_count down_ones (.clk(clk_word), .rst_n(rst_n), .bits(down), .count(down_count));

  // net vote, and the net vote with the threshold taken off or added
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      limit             <= THRESHOLD_MIN;
      net               <= '0;
      net_same          <= '0;
      net_less          <= '0;
      net_more          <= '0;
      net_more_less_one <= '0;
    end else begin
      limit             <= (threshold < THRESHOLD_MIN) ? THRESHOLD_MIN : threshold;
      net               <= $signed({7'd0, up_count}) - $signed({7'd0, down_count});
      net_same          <= net;
      net_less          <= net - $signed({3'd0, limit});
      net_more          <= net + $signed({3'd0, limit});
      net_more_less_one <= net + $signed({3'd0, limit}) - 13'sd1;
    end
  end

  // accumulator: the three outcomes are added in parallel and one is chosen
  assign sum               = accumulator + net_same;
  assign sum_less          = accumulator + net_less;
  assign sum_more          = accumulator + net_more;
  assign sum_more_less_one = accumulator + net_more_less_one;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
    end else if (load || !enable) begin
      accumulator <= '0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
    end else begin
      step_up   <= !sum_less[12];
      step_down <= sum_more_less_one[12];
      if (!sum_less[12])
        accumulator <= sum_less;
      else if (sum_more_less_one[12])
        accumulator <= sum_more;
      else
        accumulator <= sum;
    end
  end

  // code
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      int_code  <= '0;
      load_done <= 1'b0;
    end else begin
      load_done <= load;
      if (load)
        int_code <= load_code;
      else if (step_up && int_code != 10'd1023)
        int_code <= int_code + 1'b1;
      else if (step_down && int_code != 10'd0)
        int_code <= int_code - 1'b1;
    end
  end

endmodule
