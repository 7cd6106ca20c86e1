// Integral path of the clock recovery. Where two neighbouring data bits
// differ, the edge sample between them votes up (it already shows the new
// bit, so the clock is late) or down. Each word's net vote goes into a signed
// accumulator, and each time the accumulator reaches the threshold it gives
// the threshold back and int_code steps one code the same way. The vote
// pipeline works only while run is set.
module cdr_integral (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        run,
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
  logic [9:0]  limit_less_one;
  logic signed [12:0] net;
  logic signed [12:0] net_same;
  logic signed [12:0] net_less;
  logic signed [12:0] net_more;
  logic signed [12:0] net_more_less_one;

  // votes of the previous word, whose last edge sample pairs with this word's first bit
  assign data_next  = {data_word[0], data_last[31:1]};
  assign transition = data_last ^ data_next;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= '0;
      edge_last <= '0;
      up        <= '0;
      down      <= '0;
    end else if (run) begin
      data_last <= data_word;
      edge_last <= edge_word;
      up        <= transition & ~(edge_last ^ data_next);
      down      <= transition & ~(edge_last ^ data_last);
    end
  end

  ones_count up_ones (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(up), .count(up_count));
  ones_count down_ones (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(down), .count(down_count));

  // net vote, and the net vote with the threshold taken off or added
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      limit             <= THRESHOLD_MIN;
      limit_less_one    <= THRESHOLD_MIN - 1'b1;
      net               <= '0;
      net_same          <= '0;
      net_less          <= '0;
      net_more          <= '0;
      net_more_less_one <= '0;
    end else if (run) begin
      limit             <= (threshold < THRESHOLD_MIN) ? THRESHOLD_MIN : threshold;
      limit_less_one    <= (threshold < THRESHOLD_MIN) ? THRESHOLD_MIN - 1'b1 : threshold - 1'b1;
      net               <= $signed({7'd0, up_count}) - $signed({7'd0, down_count});
      net_same          <= net;
      net_less          <= net - $signed({3'd0, limit});
      net_more          <= net + $signed({3'd0, limit});
      net_more_less_one <= net + $signed({3'd0, limit_less_one});
    end
  end

  // Accumulator. sum is the running total before any give-back, and
  // sum_less, sum_more and sum_more_less_one are that total with the
  // threshold taken off, added, and added less one. Their signs decide the
  // step from registers, and the give-back is folded into the next word's
  // add, so the loop holds one adder and a three-way choice. The code takes
  // the same signs from flops of its own, away from the adders' fanout.
  // step_down_n is kept low-active so that synthesis does not merge it with
  // the sign flop of sum_more_less_one.
  logic signed [12:0] sum;
  logic signed [12:0] sum_less;
  logic signed [12:0] sum_more;
  logic signed [12:0] sum_more_less_one;
  logic signed [12:0] sum_less_next;
  logic signed [12:0] sum_more_less_one_next;
  logic signed [12:0] base;
  logic give_up;
  logic give_down;
  logic step_up;
  logic step_down_n;

  assign give_up   = !sum_less[12];
  assign give_down = sum_more_less_one[12];
  assign base      = give_up ? sum_less : (give_down ? sum_more : sum);

  assign sum_less_next          = base + net_less;
  assign sum_more_less_one_next = base + net_more_less_one;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      sum               <= '0;
      sum_less          <= -13'sd1;
      sum_more          <= '0;
      sum_more_less_one <= '0;
      step_up           <= 1'b0;
      step_down_n       <= 1'b1;
    end else if (load || !enable) begin
      sum               <= '0;
      sum_less          <= -13'sd1;
      sum_more          <= '0;
      sum_more_less_one <= '0;
      step_up           <= 1'b0;
      step_down_n       <= 1'b1;
    end else begin
      sum               <= base + net_same;
      sum_less          <= sum_less_next;
      sum_more          <= base + net_more;
      sum_more_less_one <= sum_more_less_one_next;
      step_up           <= !sum_less_next[12];
      step_down_n       <= !sum_more_less_one_next[12];
    end
  end

  // Code. The codes one above and one below, and whether the code sits at
  // either end, are kept ready beside it, so a step is only a choice. They
  // follow a load a cycle later, from the loaded code, so that the load
  // strobe meets the ring's top frequency. A load clears the accumulator,
  // so no step comes before they have.
  logic [9:0] code_up;
  logic [9:0] code_down;
  logic       code_top;
  logic       code_bottom;
  logic       move_up;
  logic       move_down;

  assign move_up   = step_up && !code_top;
  assign move_down = !step_down_n && !code_bottom;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      int_code    <= '0;
      code_up     <= 10'd1;
      code_down   <= 10'd1023;
      code_top    <= 1'b0;
      code_bottom <= 1'b1;
      load_done   <= 1'b0;
    end else begin
      load_done <= load;
      if (load)
        int_code <= load_code;
      else if (move_up)
        int_code <= code_up;
      else if (move_down)
        int_code <= code_down;

      if (load_done) begin
        code_up     <= int_code + 1'b1;
        code_down   <= int_code - 1'b1;
        code_top    <= int_code == 10'd1023;
        code_bottom <= int_code == 10'd0;
      end else if (move_up) begin
        code_up     <= code_up + 1'b1;
        code_down   <= int_code;
        code_top    <= code_up == 10'd1023;
        code_bottom <= 1'b0;
      end else if (move_down) begin
        code_up     <= int_code;
        code_down   <= code_down - 1'b1;
        code_top    <= 1'b0;
        code_bottom <= code_down == 10'd0;
      end
    end
  end

endmodule
