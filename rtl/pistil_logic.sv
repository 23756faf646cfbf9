// ============================================================================
// pistil_logic.sv  loop logic top with reset and clock domains
// ============================================================================

module pistil_logic (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic [1:0]  dec,
  input  logic        div64,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic        en,
  output logic        count_gate,
  output logic [5:0]  coarse,
  output logic [29:0] therm,
  output logic [1:0]  dither,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        fail
);

  // ==========================================================================
  // Resets
  // ==========================================================================

  logic [1:0] reset_sync;
  logic       sys_rst_n;

  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign sys_rst_n = reset_sync[1];

  // The filter's reset doubles as its preset load. It comes from one flop, so it
  // cannot glitch, and it is released on a clk_log edge.
  logic filter_load;
  logic filter_rst_n;

  always_ff @(posedge clk_log or negedge sys_rst_n)
    if (!sys_rst_n)
      filter_rst_n <= 1'b0;
    else
      filter_rst_n <= !filter_load;

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic        run, restart, high_only, no_centre;
  logic [1:0]  ki_slow;
  logic [3:0]  blank_time;
  logic [5:0]  threshold;
  logic [1:0]  leak;
  logic [4:0]  run_limit;
  logic [7:0]  qualify, still;
  logic [10:0] window_half;
  logic [3:0]  band_units, centre_limit;

  logic        gear;
  logic [3:0]  state_code, searches;
  logic [1:0]  fail_cause;
  logic        centred, centred_faster;
  logic [14:0] word;
  logic [12:0] count;
  logic        no_count;

  regs registers (
    .clk            (clk_log),
    .rst_n          (sys_rst_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_write      (reg_write),
    .reg_read       (reg_read),
    .reg_rdata      (reg_rdata),
    .run            (run),
    .restart        (restart),
    .high_only      (high_only),
    .no_centre      (no_centre),
    .ki_slow        (ki_slow),
    .blank_time     (blank_time),
    .threshold      (threshold),
    .leak           (leak),
    .run_limit      (run_limit),
    .qualify        (qualify),
    .still          (still),
    .window_half    (window_half),
    .band_units     (band_units),
    .centre_limit   (centre_limit),
    .locked         (locked),
    .fail           (fail),
    .gear           (gear),
    .en             (en),
    .state_code     (state_code),
    .fail_cause     (fail_cause),
    .searches       (searches),
    .coarse         (coarse),
    .centred        (centred),
    .centred_faster (centred_faster),
    .word           (word),
    .count          (count),
    .no_count       (no_count)
  );

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic        search_start, search_done, search_fail;
  logic [1:0]  search_cause;
  logic        stepped, stepped_faster;
  logic        centre_step, centre_faster;
  logic        cancel;
  logic        lost, count_error;
  logic [14:0] preset_word;
  logic        detect_enable, detect_restart, blank, acquiring;

  sequencer control (
    .clk            (clk_log),
    .rst_n          (sys_rst_n),
    .run            (run),
    .restart        (restart),
    .high_only      (high_only),
    .no_centre      (no_centre),
    .band_units     (band_units),
    .centre_limit   (centre_limit),
    .search_start   (search_start),
    .search_done    (search_done),
    .search_fail    (search_fail),
    .search_cause   (search_cause),
    .coarse         (coarse),
    .stepped        (stepped),
    .stepped_faster (stepped_faster),
    .centre_step    (centre_step),
    .centre_faster  (centre_faster),
    .cancel         (cancel),
    .word           (word),
    .locked         (locked),
    .lost           (lost),
    .count_error    (count_error),
    .en             (en),
    .gear           (gear),
    .filter_load    (filter_load),
    .preset_word    (preset_word),
    .detect_enable  (detect_enable),
    .detect_restart (detect_restart),
    .blank          (blank),
    .acquiring      (acquiring),
    .fail           (fail),
    .fail_cause     (fail_cause),
    .state_code     (state_code),
    .searches       (searches),
    .centred        (centred),
    .centred_faster (centred_faster)
  );

  // ==========================================================================
  // Band search and count windows
  // ==========================================================================

  logic check, count_done;

  band_search search (
    .clk            (clk_log),
    .rst_n          (sys_rst_n),
    .div64          (div64),
    .start          (search_start),
    .acquiring      (acquiring),
    .level          (word[14:10]),
    .step           (centre_step),
    .step_faster    (centre_faster),
    .coarse         (coarse),
    .done           (search_done),
    .fail           (search_fail),
    .fail_cause     (search_cause),
    .stepped        (stepped),
    .stepped_faster (stepped_faster),
    .window_half    (window_half),
    .check          (check),
    .cancel         (cancel),
    .count_gate     (count_gate),
    .count_done     (count_done),
    .count          (count),
    .no_count       (no_count)
  );

  // ==========================================================================
  // Lock detection
  // ==========================================================================

  lock_detect detect (
    .clk            (clk_log),
    .rst_n          (sys_rst_n),
    .enable         (detect_enable),
    .restart        (detect_restart),
    .blank          (blank),
    .dec            (dec),
    .word           (word),
    .check          (check),
    .count_done     (count_done),
    .count          (count),
    .no_count       (no_count),
    .window_half    (window_half),
    .threshold      (threshold),
    .leak           (leak),
    .run_limit      (run_limit),
    .qualify        (qualify),
    .still          (still),
    .blank_time     (blank_time),
    .locked         (locked),
    .lost           (lost),
    .count_error    (count_error)
  );

  // ==========================================================================
  // Loop filter and modulator
  // ==========================================================================

  // Low-gear integral gain. With ki_slow = k only one decision pair in 2^k reaches
  // the filter, the others enter as a neutral pair.
  logic [1:0] decimate;
  logic       pass;
  logic [1:0] filter_dec;

  always_ff @(posedge clk_log or negedge sys_rst_n)
    if (!sys_rst_n)
      decimate <= '0;
    else
      decimate <= decimate + 2'd1;

  assign pass       = gear || ((decimate & ((2'd1 << ki_slow) - 2'd1)) == 2'd0);
  assign filter_dec = pass ? dec : 2'b01;

  logic signed [1:0] prop;

  loop_filter #(.SYNC_PRESET(1'b1)) filter (
    .clk          (clk_log),
    .rst_n        (filter_rst_n),
    .dec          (filter_dec),
    .gear         (gear),
    .skip_stages  (1'b0),
    .preset_word  (preset_word),
    .modulator_in (word),
    .prop         (prop)
  );

  sdm1 modulator (
    .clk          (clk_log),
    .rst_n        (sys_rst_n),
    .preset_level (5'd15),
    .word         (word),
    .prop         (prop),
    .therm        (therm),
    .dither       (dither),
    .level        ()
  );

endmodule
