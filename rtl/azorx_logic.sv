// Lane logic of Azorx. It sets the ring's band and integral code and the
// DC-restore DAC code, trains the lane, checks PRBS7 and delivers the 64-bit
// word. clk_ref runs the registers, the sequencer and the counting window,
// clk_word the word path and its loops, and clk_out the output word. Levels
// cross through two-flop synchronisers and values through handshakes.
module azorx_logic (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        clk_word,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  input  logic        los,

  output logic [3:0]  band,
  output logic [9:0]  int_code,
  output logic [8:0]  dac_code,
  output logic [5:0]  los_assert_code,
  output logic [5:0]  los_deassert_code,

  input  logic        clk_out,
  output logic [63:0] rx_word,
  output logic        rx_valid,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  // Domain resets. clk_word's blocks get one each, so that no reset net
  // reaches more flops than a short buffer tree can drive in a word clock.
  logic rst_ref_n;
  logic rst_word_n;
  logic rst_integral_n;
  logic rst_restore_n;
  logic rst_prbs_n;
  logic rst_out_n;

  reset_sync ref_reset      (.clk(clk_ref),  .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync word_reset     (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  reset_sync integral_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_integral_n));
  reset_sync restore_reset  (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_restore_n));
  reset_sync prbs_reset     (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_prbs_n));
  reset_sync out_reset      (.clk(clk_out),  .rst_n(rst_n), .rst_sync_n(rst_out_n));

  // clk_ref signals
  logic [15:0] fa_target;
  logic [15:0] fa_tolerance;
  logic [9:0]  int_threshold;
  logic [15:0] band_timeout;
  logic [15:0] trim_timeout;
  logic [15:0] lock_timeout;
  logic [15:0] light_wait;
  logic [7:0]  trim_settle;
  logic        restart;
  logic [15:0] status;
  logic [8:0]  dark_code;
  logic        fa_start;
  logic        fa_busy;
  logic        fa_done;
  logic [11:0] fa_count;
  logic        int_load;
  logic [9:0]  int_value;
  logic        int_enable;
  logic        dcr_clear;
  logic        dcr_trim;
  logic        dcr_restore;
  logic        dcr_track;
  logic        prbs_enable;
  logic        loops_run;
  logic        los_ref;
  logic        word_ready_ref;
  logic        quiet_ref;
  logic        int_load_done_ref;
  logic        trim_done_ref;
  logic        settled_ref;
  logic [9:0]  int_code_ref;
  logic [8:0]  dac_code_ref;
  logic [15:0] prbs_errors_ref;
  logic [15:0] prbs_words_ref;

  // clk_word signals
  logic [31:0] data_word_fall;
  logic [31:0] edge_word_fall;
  logic [31:0] data_word_q;
  logic [31:0] edge_word_q;
  logic        word_ready;
  logic        int_load_word;
  logic        int_enable_word;
  logic        dcr_clear_word;
  logic        dcr_trim_word;
  logic        dcr_restore_word;
  logic        dcr_track_word;
  logic        prbs_enable_word;
  logic        loops_run_word;
  logic [9:0]  int_threshold_word;
  logic [7:0]  trim_settle_word;
  logic        int_load_done;
  logic [8:0]  dark_code_word;
  logic        trim_done;
  logic        settled;
  logic        quiet;
  logic [15:0] prbs_errors;
  logic [15:0] prbs_words;

  // clk_out signals
  logic        data_mode_out;

  // registers and sequencer
  regs registers (
    .clk_ref           (clk_ref),
    .rst_n             (rst_ref_n),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_we            (reg_we),
    .reg_rdata         (reg_rdata),
    .status            (status),
    .band              (band),
    .int_code          (int_code_ref),
    .dac_code          (dac_code_ref),
    .dark_code         (dark_code),
    .prbs_errors       (prbs_errors_ref),
    .prbs_words        (prbs_words_ref),
    .fa_target         (fa_target),
    .fa_tolerance      (fa_tolerance),
    .int_threshold     (int_threshold),
    .band_timeout      (band_timeout),
    .trim_timeout      (trim_timeout),
    .lock_timeout      (lock_timeout),
    .light_wait        (light_wait),
    .los_assert_code   (los_assert_code),
    .los_deassert_code (los_deassert_code),
    .trim_settle       (trim_settle),
    .restart           (restart)
  );

  train_seq sequencer (
    .clk_ref       (clk_ref),
    .rst_n         (rst_ref_n),
    .restart       (restart),
    .fa_target     (fa_target),
    .fa_tolerance  (fa_tolerance),
    .band_timeout  (band_timeout),
    .trim_timeout  (trim_timeout),
    .lock_timeout  (lock_timeout),
    .light_wait    (light_wait),
    .los           (los_ref),
    .word_ready    (word_ready_ref),
    .quiet         (quiet_ref),
    .int_load_done (int_load_done_ref),
    .trim_done     (trim_done_ref),
    .settled       (settled_ref),
    .trim_code     (dark_code_word),
    .int_code      (int_code_ref),
    .fa_start      (fa_start),
    .fa_busy       (fa_busy),
    .fa_done       (fa_done),
    .fa_count      (fa_count),
    .band          (band),
    .int_load      (int_load),
    .int_value     (int_value),
    .int_enable    (int_enable),
    .dcr_clear     (dcr_clear),
    .dcr_trim      (dcr_trim),
    .dcr_restore   (dcr_restore),
    .dcr_track     (dcr_track),
    .prbs_enable   (prbs_enable),
    .loops_run     (loops_run),
    .dark_code     (dark_code),
    .status        (status)
  );

  fa_counter frequency_counter (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .start     (fa_start),
    .busy      (fa_busy),
    .done      (fa_done),
    .count     (fa_count),
    .clk_out   (clk_out),
    .rst_out_n (rst_out_n)
  );

  // into clk_ref
  sync_level #(.WIDTH(6)) levels_to_ref (
    .clk       (clk_ref),
    .rst_n     (rst_ref_n),
    .level_in  ({los, word_ready, quiet, int_load_done, trim_done, settled}),
    .level_out ({los_ref, word_ready_ref, quiet_ref, int_load_done_ref, trim_done_ref, settled_ref})
  );

  cdc_bus #(.WIDTH(51), .RESET_VALUE({10'd0, 9'd32, 16'd0, 16'd0})) readback (
    .clk_src   (clk_word),
    .rst_src_n (rst_word_n),
    .data_src  ({int_code, dac_code, prbs_errors, prbs_words}),
    .clk_dst   (clk_ref),
    .rst_dst_n (rst_ref_n),
    .data_dst  ({int_code_ref, dac_code_ref, prbs_errors_ref, prbs_words_ref})
  );

  // into clk_word
  sync_level #(.WIDTH(2)) controls_to_word (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .level_in  ({int_load, dcr_clear}),
    .level_out ({int_load_word, dcr_clear_word})
  );

  // The sequencer holds every mode low while the ring may run above its
  // target (RESET, BAND and FAIL), and the loops do no work without
  // loops_run, so only the capture, the code loads, the quiet flag and the
  // synchronisers must work at the ring's top frequency.
  sync_level #(.WIDTH(6)) modes_to_word (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .level_in  ({loops_run, int_enable, dcr_trim, dcr_restore, dcr_track, prbs_enable}),
    .level_out ({loops_run_word, int_enable_word, dcr_trim_word, dcr_restore_word, dcr_track_word,
                 prbs_enable_word})
  );

  cdc_bus #(.WIDTH(18), .RESET_VALUE({10'd32, 8'd16})) settings (
    .clk_src   (clk_ref),
    .rst_src_n (rst_ref_n),
    .data_src  ({int_threshold, trim_settle}),
    .clk_dst   (clk_word),
    .rst_dst_n (rst_word_n),
    .data_dst  ({int_threshold_word, trim_settle_word})
  );

  // word capture
  // The demultiplexer banks launch on the rising edge of clk_word (lines 4 to 7
  // half a ring period later), so the words are taken on the falling edge and
  // then retimed onto the rising edge. The retiming path has half a word clock.
  always_ff @(negedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      data_word_fall <= '0;
      edge_word_fall <= '0;
    end else begin
      data_word_fall <= data_word;
      edge_word_fall <= edge_word;
    end
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      data_word_q <= '0;
      edge_word_q <= '0;
      word_ready  <= 1'b0;
    end else begin
      data_word_q <= data_word_fall;
      edge_word_q <= edge_word_fall;
      word_ready  <= 1'b1;
    end
  end

  // int_value is held by the sequencer while int_load is set
  cdr_integral integral (
    .clk_word  (clk_word),
    .rst_n     (rst_integral_n),
    .run       (loops_run_word),
    .data_word (data_word_q),
    .edge_word (edge_word_q),
    .enable    (int_enable_word),
    .load      (int_load_word),
    .load_code (int_value),
    .threshold (int_threshold_word),
    .load_done (int_load_done),
    .int_code  (int_code)
  );

  dcr_loop dc_restore (
    .clk_word    (clk_word),
    .rst_n       (rst_restore_n),
    .run         (loops_run_word),
    .data_word   (data_word_q),
    .edge_word   (edge_word_q),
    .clear       (dcr_clear_word),
    .trim        (dcr_trim_word),
    .restore     (dcr_restore_word),
    .track       (dcr_track_word),
    .trim_settle (trim_settle_word),
    .dac_code    (dac_code),
    .dark_code   (dark_code_word),
    .trim_done   (trim_done),
    .centring    (),
    .settled     (settled),
    .quiet       (quiet)
  );

  prbs_check prbs (
    .clk_word    (clk_word),
    .rst_n       (rst_prbs_n),
    .run         (loops_run_word),
    .data_word   (data_word_q),
    .enable      (prbs_enable_word),
    .error_count (prbs_errors),
    .word_count  (prbs_words)
  );

  // output word
  sync_level data_mode_sync (
    .clk       (clk_out),
    .rst_n     (rst_out_n),
    .level_in  (prbs_enable),
    .level_out (data_mode_out)
  );

  gearbox output_gearbox (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .run        (loops_run_word),
    .data_word  (data_word_q),
    .clk_out    (clk_out),
    .rst_out_n  (rst_out_n),
    .data_mode  (data_mode_out),
    .rx_word    (rx_word),
    .rx_valid   (rx_valid)
  );

endmodule
