// DC restore sets the DAC code and with it the latches' threshold.
// In the dark, trim runs a successive approximation over the low six bits and keeps
// each trial bit while the majority of 256 data samples still reads one.
// With light, tracking moves the code one step whenever a 256-sample window
// holds more than BALANCE_LIMIT extra ones (up) or zeros (down), and once the
// data is balanced it also centres the threshold on the crossing level, using
// the edge samples taken where neighbouring data bits differ. The word
// statistics and windows work only while run is set, the quiet flag always.
module dcr_loop #(
  parameter int BALANCE_LIMIT   = 16,
  parameter int BALANCE_RUN     = 4,
  parameter int CENTRE_WINDOW   = 4096,
  parameter int CENTRE_DEADBAND = 128,
  parameter int CENTRE_EARLY    = 256,
  parameter int SETTLE_WINDOWS  = 8
) (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        run,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,

  // modes from the sequencer, highest priority first
  input  logic        clear,
  input  logic        trim,
  input  logic        restore,
  input  logic        track,
  input  logic [7:0]  trim_settle,

  output logic [8:0]  dac_code,
  output logic [8:0]  dark_code,
  output logic        trim_done,
  output logic        centring,
  output logic        settled,
  output logic        quiet
);

  localparam logic [8:0] ZERO_CODE = 9'd32;
  localparam logic [8:0] CODE_MAX  = 9'd511;

  // The dark trim searches codes 0 to 63, 48 uA either way of code 32. A
  // higher trial would sink hundreds of microamps from the dark TIA input and
  // push its input HBT past its Vce limit.
  localparam logic [3:0] TRIM_TOP_BIT = 4'd5;
  localparam int SAMPLE_BITS = $clog2(CENTRE_WINDOW) + 1;

  // word clocks from a word at the pins to its counts below
  localparam logic [8:0] STATS_DELAY = 9'd4;

  typedef enum logic [2:0] {TRIM_IDLE, TRIM_SETTLE, TRIM_SKIP, TRIM_SAMPLE, TRIM_DONE} trim_step_t;

  // word statistics
  logic [31:0] data_last;
  logic [31:0] edge_last;
  logic [31:0] data_stage;
  logic [31:0] transition_stage;
  logic [31:0] edge_one_stage;
  logic [5:0]  data_ones;
  logic [5:0]  edge_samples;
  logic [5:0]  edge_ones;
  logic [5:0]  edge_samples_last;
  logic signed [6:0] edge_excess;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      data_last         <= '0;
      edge_last         <= '0;
      data_stage        <= '0;
      transition_stage  <= '0;
      edge_one_stage    <= '0;
      edge_samples_last <= '0;
      edge_excess       <= '0;
    end else if (run) begin
      data_last         <= data_word;
      edge_last         <= edge_word;
      data_stage        <= data_last;
      transition_stage  <= data_last ^ {data_word[0], data_last[31:1]};
      edge_one_stage    <= (data_last ^ {data_word[0], data_last[31:1]}) & edge_last;
      edge_samples_last <= edge_samples;
      edge_excess       <= $signed({edge_ones, 1'b0}) - $signed({1'b0, edge_samples});
    end
  end

  ones_count data_count (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(data_stage), .count(data_ones));
  ones_count sample_count (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(transition_stage), .count(edge_samples));
  ones_count edge_one_count (.clk(clk_word), .rst_n(rst_n), .enable(run), .bits(edge_one_stage), .count(edge_ones));

  // 256-sample data windows for balance and trim
  logic [2:0] window_words;
  logic [8:0] window_ones;
  logic [8:0] window_total;
  logic       window_ready;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      window_words <= '0;
      window_ones  <= '0;
      window_total <= '0;
      window_ready <= 1'b0;
    end else if (run) begin
      window_words <= window_words + 1'b1;
      window_ready <= (window_words == 3'd7);
      if (window_words == 3'd7) begin
        window_total <= window_ones + data_ones;
        window_ones  <= '0;
      end else
        window_ones  <= window_ones + data_ones;
    end
  end

  // Quiet flag: no data transition in a window of 8 words. It decides
  // whether BAND is followed by TRIM, so it works while run is clear and the
  // ring may be fast, in two shallow stages.
  logic [31:0] quiet_last;
  logic [31:0] quiet_next;
  logic [3:0]  quiet_moved;
  logic [2:0]  quiet_words;
  logic        quiet_seen;

  assign quiet_next = {data_word[0], quiet_last[31:1]};

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      quiet_last  <= '0;
      quiet_moved <= '0;
      quiet_words <= '0;
      quiet_seen  <= 1'b0;
      quiet       <= 1'b0;
    end else begin
      quiet_last  <= data_word;
      for (int part = 0; part < 4; part++)
        quiet_moved[part] <= |(quiet_last[8*part +: 8] ^ quiet_next[8*part +: 8]);
      quiet_words <= quiet_words + 1'b1;
      if (quiet_words == 3'd7) begin
        quiet      <= !(quiet_seen || quiet_moved != '0);
        quiet_seen <= 1'b0;
      end else
        quiet_seen <= quiet_seen || quiet_moved != '0;
    end
  end

  // Centring windows of CENTRE_WINDOW edge samples at data transitions. A
  // window closes early once the excess of ones or zeros reaches CENTRE_EARLY,
  // so a threshold far from the crossing moves one step every few words.
  logic [SAMPLE_BITS-1:0] centre_samples;
  logic signed [SAMPLE_BITS:0] centre_excess;
  logic centre_close;
  logic centre_ready;
  logic centre_up;
  logic centre_down;

  assign centre_close = centre_samples >= CENTRE_WINDOW
                     || centre_excess >= CENTRE_EARLY || centre_excess <= -CENTRE_EARLY;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      centre_samples <= '0;
      centre_excess  <= '0;
      centre_ready   <= 1'b0;
      centre_up      <= 1'b0;
      centre_down    <= 1'b0;
    end else if (run) begin
      centre_ready <= 1'b0;
      centre_up    <= 1'b0;
      centre_down  <= 1'b0;
      if (!centring) begin
        centre_samples <= '0;
        centre_excess  <= '0;
      end else if (centre_close) begin
        centre_ready   <= 1'b1;
        centre_up      <= centre_excess > CENTRE_DEADBAND;
        centre_down    <= centre_excess < -CENTRE_DEADBAND;
        centre_samples <= edge_samples_last;
        centre_excess  <= edge_excess;
      end else begin
        centre_samples <= centre_samples + edge_samples_last;
        centre_excess  <= centre_excess + edge_excess;
      end
    end
  end

  // balance decisions, one cycle after each window
  logic balance_up;
  logic balance_down;
  logic balance_ready;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      balance_up    <= 1'b0;
      balance_down  <= 1'b0;
      balance_ready <= 1'b0;
    end else if (run) begin
      balance_up    <= window_ready && window_total > 9'd128 + BALANCE_LIMIT / 2;
      balance_down  <= window_ready && window_total < 9'd128 - BALANCE_LIMIT / 2;
      balance_ready <= window_ready;
    end
  end

  // code, trim and tracking
  trim_step_t trim_step;
  logic [3:0] trim_bit;
  logic [8:0] trim_kept;
  logic [8:0] settle_words;
  logic [$clog2(BALANCE_RUN+1)-1:0] balanced_windows;
  logic [8:0] settle_reference;
  logic [$clog2(SETTLE_WINDOWS+1)-1:0] settle_count;
  logic [8:0] trim_result;
  logic [9:0] code_distance;
  logic       code_near;
  logic [8:0] settle_limit;

  assign trim_result   = (window_total > 9'd128) ? dac_code : trim_kept;
  assign code_distance = {1'b0, dac_code} - {1'b0, settle_reference};

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      code_near    <= 1'b1;
      settle_limit <= STATS_DELAY;
    end else if (run) begin
      code_near    <= code_distance == 10'd0 || code_distance == 10'd1 || code_distance == 10'h3ff;
      settle_limit <= {1'b0, trim_settle} + STATS_DELAY;
    end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      dac_code         <= ZERO_CODE;
      dark_code        <= ZERO_CODE;
      trim_step        <= TRIM_IDLE;
      trim_bit         <= '0;
      trim_kept        <= '0;
      trim_done        <= 1'b0;
      settle_words     <= '0;
      centring         <= 1'b0;
      balanced_windows <= '0;
      settle_reference <= ZERO_CODE;
      settle_count     <= '0;
      settled          <= 1'b0;
    end else begin
      if (!trim) begin
        trim_step <= TRIM_IDLE;
        trim_done <= 1'b0;
      end
      if (!track) begin
        centring         <= 1'b0;
        balanced_windows <= '0;
        settle_count     <= '0;
        settled          <= 1'b0;
      end

      if (clear) begin
        dac_code  <= ZERO_CODE;
        dark_code <= ZERO_CODE;

      end else if (trim) begin
        case (trim_step)
          TRIM_IDLE: begin
            trim_bit     <= TRIM_TOP_BIT;
            trim_kept    <= '0;
            dac_code     <= 9'd1 << TRIM_TOP_BIT;
            settle_words <= '0;
            trim_step    <= TRIM_SETTLE;
          end
          TRIM_SETTLE: begin
            settle_words <= settle_words + 1'b1;
            if (settle_words >= settle_limit)
              trim_step <= TRIM_SKIP;
          end
          // the window that is running now began before the settling ended
          TRIM_SKIP:
            if (window_ready)
              trim_step <= TRIM_SAMPLE;
          TRIM_SAMPLE:
            if (window_ready) begin
              if (trim_bit == 4'd0) begin
                dac_code  <= trim_result;
                dark_code <= trim_result;
                trim_done <= 1'b1;
                trim_step <= TRIM_DONE;
              end else begin
                trim_kept    <= trim_result;
                dac_code     <= trim_result | (9'd1 << (trim_bit - 1'b1));
                trim_bit     <= trim_bit - 1'b1;
                settle_words <= '0;
                trim_step    <= TRIM_SETTLE;
              end
            end
          default: ;
        endcase

      end else if (restore) begin
        dac_code <= dark_code;

      end else if (track) begin
        if (balance_up && dac_code != CODE_MAX)
          dac_code <= dac_code + 1'b1;
        else if (balance_down && dac_code != 9'd0)
          dac_code <= dac_code - 1'b1;
        else if (centre_up && dac_code != CODE_MAX)
          dac_code <= dac_code + 1'b1;
        else if (centre_down && dac_code != 9'd0)
          dac_code <= dac_code - 1'b1;

        // centring starts after BALANCE_RUN balanced windows in a row
        if (!centring && balance_ready) begin
          if (balance_up || balance_down)
            balanced_windows <= '0;
          else if (balanced_windows == BALANCE_RUN - 1) begin
            centring         <= 1'b1;
            settle_reference <= dac_code;
            settle_count     <= '0;
          end else
            balanced_windows <= balanced_windows + 1'b1;
        end

        // settled once the code stays within one step for SETTLE_WINDOWS centring windows
        if (centring && centre_ready) begin
          if (!code_near) begin
            settle_reference <= dac_code;
            settle_count     <= '0;
          end else if (settle_count != SETTLE_WINDOWS)
            settle_count <= settle_count + 1'b1;
        end
        settled <= centring && settle_count == SETTLE_WINDOWS;
      end
    end
  end

endmodule
