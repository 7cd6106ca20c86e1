// Multi-bit value carried between clock domains by a toggle handshake.
// The source copies its value into a holding register and toggles a request.
// The destination takes the held copy when it sees the toggle and answers with
// its own toggle, and the source then copies a fresh value, so the destination
// always holds a recent and coherent sample. Each side decides a cycle ahead
// into a single flop (copy, take), so that the wide enable starts at a flop
// and not at a comparison.
module cdc_bus #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk_src,
  input  logic             rst_src_n,
  input  logic [WIDTH-1:0] data_src,
  input  logic             clk_dst,
  input  logic             rst_dst_n,
  output logic [WIDTH-1:0] data_dst
);

  logic [WIDTH-1:0] hold;
  logic copy;
  logic take;
  logic request;
  logic request_dst;
  logic acknowledge;
  logic acknowledge_src;

  // source side
  always_ff @(posedge clk_src or negedge rst_src_n) begin
    if (!rst_src_n) begin
      hold    <= RESET_VALUE;
      copy    <= 1'b0;
      request <= 1'b0;
    end else begin
      copy <= !copy && acknowledge_src == request;
      if (copy) begin
        hold    <= data_src;
        request <= ~request;
      end
    end
  end

  sync_level request_sync (
    .clk       (clk_dst),
    .rst_n     (rst_dst_n),
    .level_in  (request),
    .level_out (request_dst)
  );

  // destination side
  // hold is stable whenever request_dst differs from acknowledge
  always_ff @(posedge clk_dst or negedge rst_dst_n) begin
    if (!rst_dst_n) begin
      data_dst    <= RESET_VALUE;
      take        <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      take <= !take && request_dst != acknowledge;
      if (take) begin
        data_dst    <= hold;
        acknowledge <= ~acknowledge;
      end
    end
  end

  sync_level acknowledge_sync (
    .clk       (clk_src),
    .rst_n     (rst_src_n),
    .level_in  (acknowledge),
    .level_out (acknowledge_src)
  );

endmodule
