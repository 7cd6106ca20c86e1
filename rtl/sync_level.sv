// Two-flop synchroniser, one per bit, for levels that change independently
module sync_level #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] level_in,
  output logic [WIDTH-1:0] level_out
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta      <= RESET_VALUE;
      level_out <= RESET_VALUE;
    end else begin
      meta      <= level_in;
      level_out <= meta;
    end
  end

endmodule
