// Count of ones in a 32-bit word, in two register stages to keep clk_word's logic shallow
module ones_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] bits,
  output logic [5:0]  count
);

  logic [3:0] byte0;
  logic [3:0] byte1;
  logic [3:0] byte2;
  logic [3:0] byte3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      byte0 <= '0;
      byte1 <= '0;
      byte2 <= '0;
      byte3 <= '0;
      count <= '0;
    end else if (enable) begin
      byte0 <= $countones(bits[7:0]);
      byte1 <= $countones(bits[15:8]);
      byte2 <= $countones(bits[23:16]);
      byte3 <= $countones(bits[31:24]);
      count <= ({2'b00, byte0} + {2'b00, byte1}) + ({2'b00, byte2} + {2'b00, byte3});
    end
  end

endmodule
