// Training sequencer on clk_ref. BAND finds the first band whose ring reaches
// the target at the top integral code and binary-searches the integral code
// with the frequency counter. A code above three quarters of the range sends
// the search one band up, and the band whose code lies nearer mid-range is kept.
// TRIM runs the dark trim when LOS is asserted or the data shows no transitions,
// WAIT_LIGHT waits for steady light on the dark code, LOCK runs the loops until
// the DC restore settles, and DATA checks PRBS. An integral code that comes
// within INT_GUARD of either end in LOCK or DATA sends the lane back to BAND.
// loops_run is set only in TRIM, WAIT_LIGHT, LOCK and DATA, where the ring
// runs near its target.
module train_seq #(
  parameter int FA_SETTLE   = 64,
  parameter int LOS_HOLDOFF = 1024,
  parameter int INT_GUARD   = 32
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  // settings
  input  logic        restart,
  input  logic [15:0] fa_target,
  input  logic [15:0] fa_tolerance,
  input  logic [15:0] band_timeout,
  input  logic [15:0] trim_timeout,
  input  logic [15:0] lock_timeout,
  input  logic [15:0] light_wait,

  // synchronised levels
  input  logic        los,
  input  logic        word_ready,
  input  logic        quiet,
  input  logic        int_load_done,
  input  logic        trim_done,
  input  logic        settled,

  // held steady by dcr_loop while trim_done is set
  input  logic [8:0]  trim_code,

  // integral code read back from clk_word
  input  logic [9:0]  int_code,

  // frequency counter
  output logic        fa_start,
  input  logic        fa_busy,
  input  logic        fa_done,
  input  logic [11:0] fa_count,

  // controls
  output logic [3:0]  band,
  output logic        int_load,
  output logic [9:0]  int_value,
  output logic        int_enable,
  output logic        dcr_clear,
  output logic        dcr_trim,
  output logic        dcr_restore,
  output logic        dcr_track,
  output logic        prbs_enable,
  output logic        loops_run,
  output logic [8:0]  dark_code,
  output logic [15:0] status
);

  typedef enum logic [2:0] {
    BAND       = 3'd0,
    TRIM       = 3'd1,
    WAIT_LIGHT = 3'd2,
    LOCK       = 3'd3,
    DATA       = 3'd4,
    FAIL       = 3'd5,
    RESET      = 3'd7
  } state_t;

  typedef enum logic [2:0] {LOAD, RELEASE, SETTLE, MEASURE, COUNTING, JUDGE, DECIDE, HOLDOFF} step_t;

  // SCAN tries each band at the top code, SEARCH is the binary search,
  // ZERO measures code 0 itself and FINAL only loads the chosen code
  typedef enum logic [1:0] {SCAN, SEARCH, ZERO, FINAL} search_t;

  localparam logic [3:0] FAIL_NO_BAND      = 4'd1;
  localparam logic [3:0] FAIL_BAND_TIMEOUT = 4'd2;
  localparam logic [3:0] FAIL_TRIM_LIMIT   = 4'd3;
  localparam logic [3:0] FAIL_TRIM_TIMEOUT = 4'd4;
  localparam logic [3:0] FAIL_LOCK_TIMEOUT = 4'd5;
  localparam logic [3:0] FAIL_INT_LIMIT    = 4'd6;

  localparam logic [9:0] INT_MIDDLE     = 10'd512;
  localparam logic [9:0] INT_UPPER      = 10'd768;
  localparam logic [9:0] INT_GUARD_LOW  = INT_GUARD;
  localparam logic [9:0] INT_GUARD_HIGH = 10'd1023 - INT_GUARD;
  localparam logic [9:0] INT_ARM_LOW    = 2 * INT_GUARD;
  localparam logic [9:0] INT_ARM_HIGH   = 10'd1023 - 2 * INT_GUARD;

  state_t  state;
  state_t  state_last;
  step_t   step;
  search_t search;
  logic [3:0]  fail_code;
  logic        trim_skipped;
  logic        band_done;
  logic [9:0]  search_code;
  logic [3:0]  search_bit;
  logic        moved_up;
  logic        moved_down;
  logic [10:0] delay;

  // a second search in the band above, and the first search's result
  logic        second;
  logic [3:0]  first_band;
  logic [9:0]  first_code;

  // BAND entered again from LOCK or DATA
  logic        rebanding;
  logic        rebanded;
  logic        guard_armed;

  // time in the current state, in ticks of 1024 clk_ref cycles
  logic [9:0]  prescaler;
  logic [15:0] ticks;
  logic        timed;

  // ticks are cleared the cycle after a state change, so a new state ignores them once
  assign timed = (state == state_last);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state_last <= RESET;
      prescaler  <= '0;
      ticks      <= '0;
    end else begin
      state_last <= state;
      if (state != state_last || (state == WAIT_LIGHT && los)) begin
        prescaler <= '0;
        ticks     <= '0;
      end else begin
        prescaler <= prescaler + 1'b1;
        if (prescaler == 10'h3ff && ticks != 16'hffff)
          ticks <= ticks + 1'b1;
      end
    end
  end

  // count against the target, judged the cycle after the count arrives
  logic [16:0] count_wide;
  logic        above;
  logic        in_tolerance;
  logic [9:0]  kept;

  assign count_wide = {5'd0, fa_count};
  assign kept       = above ? search_code : int_value;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      above        <= 1'b0;
      in_tolerance <= 1'b0;
    end else if (fa_done) begin
      above        <= count_wide >= {1'b0, fa_target};
      in_tolerance <= count_wide + fa_tolerance >= {1'b0, fa_target}
                   && count_wide <= {1'b0, fa_target} + fa_tolerance;
    end
  end

  // A search lands on a code, or in the band above finds no code and falls back.
  logic        landed;
  logic        fall_back;
  logic [9:0]  landed_code;

  always_comb begin
    landed      = 1'b0;
    fall_back   = 1'b0;
    landed_code = int_value;
    case (search)
      SEARCH:
        if (in_tolerance)
          landed = 1'b1;
        else if (search_bit == 4'd0) begin
          if (kept == 10'd1023)
            fall_back = second;
          else if (kept != 10'd0) begin
            // one code step jumped across the tolerance: keep the code below the target
            landed      = 1'b1;
            landed_code = kept;
          end
        end
      ZERO:
        if (above && !in_tolerance)
          fall_back = second;
        else
          landed = 1'b1;
      default: ;
    endcase
  end

  function automatic logic [9:0] from_middle(input logic [9:0] code);
    return code[9] ? code - INT_MIDDLE : INT_MIDDLE - code;
  endfunction

  logic try_above;
  logic keep_first;
  logic guard;
  logic landed_q;
  logic fall_back_q;
  logic [9:0] landed_code_q;
  logic try_above_q;
  logic keep_first_q;

  assign try_above  = !second && !moved_down && band != 4'd15 && landed_code > INT_UPPER;
  assign keep_first = second && from_middle(landed_code) >= from_middle(first_code);
  assign guard      = int_code < INT_GUARD_LOW || int_code > INT_GUARD_HIGH;

  // LOCK gives the readback a tick to carry the loaded code before it is judged.
  // The guard arms only once the code has been 2 x INT_GUARD from both ends,
  // so a search that lands inside the guard does not send the lane straight back.
  logic code_read;
  logic reband;
  assign code_read = state == DATA || (state == LOCK && timed && ticks != '0);
  assign reband    = !los && guard && guard_armed && code_read;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      guard_armed <= 1'b0;
    else if (state != LOCK && state != DATA)
      guard_armed <= 1'b0;
    else if (code_read && int_code >= INT_ARM_LOW && int_code <= INT_ARM_HIGH)
      guard_armed <= 1'b1;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      step         <= LOAD;
      search       <= SCAN;
      fail_code    <= '0;
      trim_skipped <= 1'b0;
      band_done    <= 1'b0;
      band         <= '0;
      int_value    <= '0;
      search_code  <= '0;
      search_bit   <= '0;
      moved_up     <= 1'b0;
      moved_down   <= 1'b0;
      delay        <= '0;
      dark_code    <= 9'd32;
      second       <= 1'b0;
      first_band   <= '0;
      first_code   <= '0;
      rebanding    <= 1'b0;
      rebanded     <= 1'b0;
      landed_q      <= 1'b0;
      fall_back_q   <= 1'b0;
      landed_code_q <= '0;
      try_above_q   <= 1'b0;
      keep_first_q  <= 1'b0;
    end else if (restart) begin
      state        <= RESET;
      step         <= LOAD;
      fail_code    <= '0;
      trim_skipped <= 1'b0;
      band_done    <= 1'b0;
      band         <= '0;
      dark_code    <= 9'd32;
      rebanding    <= 1'b0;
      rebanded     <= 1'b0;
    end else begin
      case (state)
        RESET:
          if (word_ready && !int_load_done && !trim_done && !fa_busy) begin
            state      <= BAND;
            step       <= LOAD;
            search     <= SCAN;
            band       <= '0;
            int_value  <= 10'd1023;
            moved_up   <= 1'b0;
            moved_down <= 1'b0;
            second     <= 1'b0;
            dark_code  <= 9'd32;
          end

        BAND:
          if (timed && ticks >= band_timeout) begin
            state     <= FAIL;
            fail_code <= FAIL_BAND_TIMEOUT;
          end else begin
            case (step)
              LOAD:
                if (int_load_done)
                  step <= RELEASE;
              RELEASE:
                if (!int_load_done) begin
                  delay <= '0;
                  step  <= SETTLE;
                end
              // the final code settles too, before the loops start on it
              SETTLE: begin
                if (delay != FA_SETTLE)
                  delay <= delay + 1'b1;
                else if (search == FINAL) begin
                  band_done <= 1'b1;
                  if (rebanding) begin
                    // the dark code and the tracked DAC code still hold
                    rebanding <= 1'b0;
                    state     <= LOCK;
                  end else if (los || quiet)
                    state <= TRIM;
                  else begin
                    trim_skipped <= 1'b1;
                    state        <= WAIT_LIGHT;
                  end
                end else if (!fa_busy)
                  step <= MEASURE;
              end
              MEASURE:
                step <= COUNTING;
              COUNTING:
                if (fa_done)
                  step <= JUDGE;
              // the search's outcome is registered before it is acted on
              JUDGE: begin
                landed_q      <= landed;
                fall_back_q   <= fall_back;
                landed_code_q <= landed_code;
                try_above_q   <= try_above;
                keep_first_q  <= keep_first;
                step          <= DECIDE;
              end
              DECIDE: begin
                step <= LOAD;
                case (search)
                  SCAN:
                    if (above) begin
                      search      <= SEARCH;
                      search_code <= '0;
                      search_bit  <= 4'd9;
                      int_value   <= 10'd512;
                    end else if (band == 4'd15) begin
                      state     <= FAIL;
                      fail_code <= FAIL_NO_BAND;
                    end else begin
                      band      <= band + 1'b1;
                      int_value <= 10'd1023;
                    end

                  SEARCH, ZERO:
                    if (landed_q && try_above_q) begin
                      // high in its band: search the band above as well
                      second      <= 1'b1;
                      first_band  <= band;
                      first_code  <= landed_code_q;
                      band        <= band + 1'b1;
                      search      <= SEARCH;
                      search_code <= '0;
                      search_bit  <= 4'd9;
                      int_value   <= 10'd512;
                    end else if ((landed_q && keep_first_q) || fall_back_q) begin
                      band      <= first_band;
                      int_value <= first_code;
                      search    <= FINAL;
                    end else if (landed_q) begin
                      int_value <= landed_code_q;
                      search    <= FINAL;
                    end else if (search == SEARCH && search_bit != 4'd0) begin
                      search_code <= kept;
                      search_bit  <= search_bit - 1'b1;
                      int_value   <= kept | (10'd1 << (search_bit - 1'b1));
                    end else if (search == SEARCH && kept == 10'd1023) begin
                      // the target lies above this band
                      search_code <= '0;
                      search_bit  <= 4'd9;
                      int_value   <= 10'd512;
                      if (band == 4'd15 || moved_down) begin
                        state     <= FAIL;
                        fail_code <= FAIL_INT_LIMIT;
                      end else begin
                        band     <= band + 1'b1;
                        moved_up <= 1'b1;
                      end
                    end else if (search == SEARCH) begin
                      search    <= ZERO;
                      int_value <= '0;
                    end else begin
                      // the target lies below this band
                      search      <= SEARCH;
                      search_code <= '0;
                      search_bit  <= 4'd9;
                      int_value   <= 10'd512;
                      if (band == 4'd0 || moved_up) begin
                        state     <= FAIL;
                        fail_code <= FAIL_INT_LIMIT;
                      end else begin
                        band       <= band - 1'b1;
                        moved_down <= 1'b1;
                      end
                    end

                  default: ;
                endcase
                end
              default:
                step <= LOAD;
            endcase
          end

        TRIM:
          if (timed && ticks >= trim_timeout) begin
            state     <= FAIL;
            fail_code <= FAIL_TRIM_TIMEOUT;
          end else if (step == HOLDOFF) begin
            // LOS is ignored until the rectifier has settled after the last trial
            delay <= delay + 1'b1;
            if (delay == LOS_HOLDOFF - 1)
              state <= WAIT_LIGHT;
          end else if (trim_done) begin
            dark_code <= trim_code;
            if (trim_code == 9'd0 || trim_code == 9'd63) begin
              state     <= FAIL;
              fail_code <= FAIL_TRIM_LIMIT;
            end else begin
              delay <= '0;
              step  <= HOLDOFF;
            end
          end

        WAIT_LIGHT:
          if (timed && ticks != '0 && ticks >= light_wait)
            state <= LOCK;

        LOCK:
          if (los)
            state <= WAIT_LIGHT;
          else if (reband)
            state <= BAND;
          else if (settled)
            state <= DATA;
          else if (timed && ticks >= lock_timeout) begin
            state     <= FAIL;
            fail_code <= FAIL_LOCK_TIMEOUT;
          end

        DATA:
          if (los)
            state <= WAIT_LIGHT;
          else if (reband)
            state <= BAND;

        default: ;
      endcase

      // re-band from LOCK or DATA: a new search from band 0, DAC codes kept
      if (reband) begin
        step       <= LOAD;
        search     <= SCAN;
        band       <= '0;
        int_value  <= 10'd1023;
        moved_up   <= 1'b0;
        moved_down <= 1'b0;
        second     <= 1'b0;
        rebanding  <= 1'b1;
        rebanded   <= 1'b1;
      end
    end
  end

  // Controls, registered so that no decode glitch reaches a synchroniser.
  // A code is loaded only once loops_run has fallen, so that at a re-band
  // the loops are held before the ring can leave its target.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      fa_start    <= 1'b0;
      int_load    <= 1'b0;
      int_enable  <= 1'b0;
      dcr_clear   <= 1'b0;
      dcr_trim    <= 1'b0;
      dcr_restore <= 1'b0;
      dcr_track   <= 1'b0;
      prbs_enable <= 1'b0;
      loops_run   <= 1'b0;
    end else begin
      fa_start    <= state == BAND && step == MEASURE;
      int_load    <= state == BAND && step == LOAD && !loops_run;
      int_enable  <= state == LOCK || state == DATA;
      dcr_clear   <= state == BAND && !rebanding;
      dcr_trim    <= state == TRIM && step != HOLDOFF;
      dcr_restore <= state == WAIT_LIGHT;
      dcr_track   <= state == LOCK || state == DATA;
      prbs_enable <= state == DATA;
      loops_run   <= state == TRIM || state == WAIT_LIGHT || state == LOCK || state == DATA;
    end
  end

  assign status = {5'd0, rebanded, band_done, los, trim_skipped, fail_code, state};

endmodule
