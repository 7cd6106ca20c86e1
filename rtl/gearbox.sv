// 32-to-64-bit gearbox. Pairs of clk_word words, the earlier word in the low
// half, go through an eight-entry FIFO whose Gray-coded pointers cross into
// clk_out, because clk_out comes from the same divider but with no phase
// that we can rely on. Both clocks divide the same ring, so the FIFO neither
// fills nor drains once running, and rx_valid marks each clk_out cycle with a
// new word while data_mode is set. Words are written only while run is set.
module gearbox (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        run,
  input  logic [31:0] data_word,

  input  logic        clk_out,
  input  logic        rst_out_n,
  input  logic        data_mode,
  output logic [63:0] rx_word,
  output logic        rx_valid
);

  localparam int ADDRESS_BITS = 3;
  localparam int DEPTH = 2 ** ADDRESS_BITS;

  logic [63:0] entries [DEPTH];

  function automatic logic [ADDRESS_BITS:0] gray(input logic [ADDRESS_BITS:0] binary);
    gray = binary ^ (binary >> 1);
  endfunction

  // write side, one entry every second word
  logic [31:0] first_half;
  logic        second;
  logic [ADDRESS_BITS:0] write_pointer;
  logic [ADDRESS_BITS:0] write_gray;
  logic [ADDRESS_BITS:0] read_gray_word;
  logic full;

  assign full = (write_gray == {~read_gray_word[ADDRESS_BITS:ADDRESS_BITS-1],
                                read_gray_word[ADDRESS_BITS-2:0]});

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      first_half    <= '0;
      second        <= 1'b0;
      write_pointer <= '0;
      write_gray    <= '0;
    end else if (run) begin
      second <= !second;
      if (!second)
        first_half <= data_word;
      else if (!full) begin
        write_pointer <= write_pointer + 1'b1;
        write_gray    <= gray(write_pointer + 1'b1);
      end
    end
  end

  always_ff @(posedge clk_word)
    if (run && second && !full)
      entries[write_pointer[ADDRESS_BITS-1:0]] <= {data_word, first_half};

  // read side
  logic [ADDRESS_BITS:0] read_pointer;
  logic [ADDRESS_BITS:0] read_gray;
  logic [ADDRESS_BITS:0] write_gray_out;
  logic empty;

  assign empty = (read_gray == write_gray_out);

  always_ff @(posedge clk_out or negedge rst_out_n) begin
    if (!rst_out_n) begin
      read_pointer <= '0;
      read_gray    <= '0;
      rx_word      <= '0;
      rx_valid     <= 1'b0;
    end else begin
      rx_valid <= 1'b0;
      if (!empty) begin
        rx_word      <= entries[read_pointer[ADDRESS_BITS-1:0]];
        rx_valid     <= data_mode;
        read_pointer <= read_pointer + 1'b1;
        read_gray    <= gray(read_pointer + 1'b1);
      end
    end
  end

  // pointer crossings
  sync_level #(.WIDTH(ADDRESS_BITS + 1)) write_pointer_sync (
    .clk       (clk_out),
    .rst_n     (rst_out_n),
    .level_in  (write_gray),
    .level_out (write_gray_out)
  );

  sync_level #(.WIDTH(ADDRESS_BITS + 1)) read_pointer_sync (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .level_in  (read_gray),
    .level_out (read_gray_word)
  );

endmodule
