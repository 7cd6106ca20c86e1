// The frequency acquisition counter counts clk_out cycles over a window of
// WINDOW clk_ref cycles. The window is a level that crosses into clk_out
// through a synchroniser, so both of its edges see the same delay and the
// count is good to one clk_out cycle. The level's echo comes back to clk_ref,
// and once the echo is low again the clk_out counter has stopped and is read.
module fa_counter #(
  parameter int WINDOW     = 1024,
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk_ref,
  input  logic                  rst_ref_n,
  input  logic                  start,
  output logic                  busy,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count,

  input  logic                  clk_out,
  input  logic                  rst_out_n
);

  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

  phase_t phase;
  logic [$clog2(WINDOW)-1:0] ref_cycles;
  logic gate;
  logic echo;
  logic echo_seen;

  logic gate_out;
  logic gate_out_last;
  logic [COUNT_BITS-1:0] out_cycles;

  // window in clk_ref
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase      <= IDLE;
      ref_cycles <= '0;
      gate       <= 1'b0;
      echo_seen  <= 1'b0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            gate       <= 1'b1;
            ref_cycles <= '0;
            echo_seen  <= 1'b0;
            phase      <= OPEN;
          end
        OPEN: begin
          ref_cycles <= ref_cycles + 1'b1;
          if (echo)
            echo_seen <= 1'b1;
          if (ref_cycles == WINDOW - 1) begin
            gate  <= 1'b0;
            phase <= CLOSE;
          end
        end
        default:
          if (!echo) begin
            // a clk_out that never answered has counted nothing
            count <= echo_seen ? out_cycles : '0;
            done  <= 1'b1;
            phase <= IDLE;
          end
      endcase
    end
  end

  assign busy = (phase != IDLE);

  sync_level gate_sync (
    .clk       (clk_out),
    .rst_n     (rst_out_n),
    .level_in  (gate),
    .level_out (gate_out)
  );

  // count in clk_out while the synchronised gate is high
  always_ff @(posedge clk_out or negedge rst_out_n) begin
    if (!rst_out_n) begin
      gate_out_last <= 1'b0;
      out_cycles    <= '0;
    end else begin
      gate_out_last <= gate_out;
      if (gate_out && !gate_out_last)
        out_cycles <= 1;
      else if (gate_out && out_cycles != COUNT_MAX)
        out_cycles <= out_cycles + 1'b1;
    end
  end

  sync_level echo_sync (
    .clk       (clk_ref),
    .rst_n     (rst_ref_n),
    .level_in  (gate_out),
    .level_out (echo)
  );

endmodule
