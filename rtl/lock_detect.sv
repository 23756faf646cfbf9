// ============================================================================
// lock_detect.sv  lock qualification, loss of lock and count check
// ============================================================================

module lock_detect #(
  parameter int WIDTH        = 15,
  parameter int COUNT_BITS   = 12,
  parameter int COUNT_TOL    = 3,
  parameter int CHECK_PERIOD = 4096
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  restart,
  input  logic                  blank,
  input  logic [1:0]            dec,
  input  logic [WIDTH-1:0]      word,

  // Count windows
  output logic                  check,
  input  logic                  count_done,
  input  logic [COUNT_BITS:0]   count,
  input  logic                  no_count,
  input  logic [10:0]           window_half,

  // Settings
  input  logic [5:0]            threshold,
  input  logic [1:0]            leak,
  input  logic [4:0]            run_limit,
  input  logic [7:0]            qualify,
  input  logic [7:0]            still,
  input  logic [3:0]            blank_time,

  output logic                  locked,
  output logic                  lost,
  output logic                  count_error
);

  // ==========================================================================
  // Qualification
  // ==========================================================================

  logic             last_dec;
  logic [4:0]       run;
  logic [4:0]       run_older, run_newer;
  logic             long_run;
  logic [WIDTH-1:0] word_min, word_max;
  logic [9:0]       streak;
  logic             qualified;
  logic             moved;
  logic             fresh;

  // dec[0] is the older decision of the pair
  assign run_older = (dec[0] == last_dec) ? ((run == 5'd31) ? run : run + 5'd1) : 5'd1;
  assign run_newer = (dec[1] == dec[0]) ? ((run_older == 5'd31) ? run_older : run_older + 5'd1) : 5'd1;
  assign long_run  = (run_older > run_limit) || (run_newer > run_limit);

  assign moved = (word_max - word_min) > {{(WIDTH-12){1'b0}}, still, 4'b0000};
  assign fresh = !enable || restart || lost || count_error;

  // Qualified once the decisions and the word have been quiet for the whole
  // window. Any long run or word move starts the window again at once, which
  // saves up to one window of relock time against fixed windows.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_dec  <= 1'b0;
      run       <= '0;
      word_min  <= '0;
      word_max  <= '0;
      streak    <= '0;
      qualified <= 1'b0;
    end else begin
      last_dec <= dec[1];
      run      <= fresh ? 5'd0 : run_newer;

      if (fresh || long_run || moved) begin
        word_min  <= word;
        word_max  <= word;
        streak    <= '0;
        qualified <= 1'b0;
      end else begin
        if (word < word_min) word_min <= word;
        if (word > word_max) word_max <= word;
        if (streak == {qualify, 2'b00} - 10'd1)
          qualified <= 1'b1;
        else
          streak <= streak + 10'd1;
      end
    end
  end

  // ==========================================================================
  // Count check
  // ==========================================================================

  logic                         count_ok;
  logic                         count_bad;
  logic [12:0]                  period;
  logic signed [COUNT_BITS+1:0] offset;

  assign offset    = $signed({1'b0, count}) - $signed({2'b00, window_half, 1'b0});
  assign count_bad = no_count || offset > (COUNT_BITS+2)'(COUNT_TOL) || offset < -(COUNT_BITS+2)'(COUNT_TOL);

  // A window already open at loss of lock is kept, because it spans the slew.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check       <= 1'b0;
      count_ok    <= 1'b0;
      count_error <= 1'b0;
      period      <= '0;
    end else begin
      count_error <= 1'b0;

      if (!enable) begin
        check    <= 1'b0;
        count_ok <= 1'b0;
        period   <= '0;
      end else if (restart || (!check && !locked && !count_ok && !count_error)) begin
        check    <= 1'b1;
        count_ok <= 1'b0;
        period   <= '0;
      end else if (check && count_done) begin
        check       <= 1'b0;
        count_ok    <= !count_bad;
        count_error <= count_bad;
        period      <= '0;
      end else if (lost) begin
        check    <= 1'b1;
        count_ok <= 1'b0;
      end else if (locked && !check) begin
        period <= period + 13'd1;
        if (period == 13'(CHECK_PERIOD - 1))
          check <= 1'b1;
      end
    end
  end

  // ==========================================================================
  // Loss of lock
  // ==========================================================================

  // Leaky net count in quarter decisions, a pair of equal decisions adding two
  logic signed [9:0] net_count;
  logic signed [9:0] summed;
  logic signed [9:0] leaked;
  logic signed [9:0] drain;
  logic [8:0]        blank_timer;
  logic              tripped;

  assign summed = net_count + ($signed({8'b0, dec[1]}) + $signed({8'b0, dec[0]}) - 10'sd1) * 10'sd8;
  assign drain  = $signed({8'b0, leak});
  assign leaked = (summed > drain) ? summed - drain
                : (summed < -drain) ? summed + drain
                : 10'sd0;
  assign tripped = (leaked >= $signed({2'b00, threshold, 2'b00}))
                || (leaked <= -$signed({2'b00, threshold, 2'b00}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      net_count   <= '0;
      blank_timer <= '0;
      lost        <= 1'b0;
      locked      <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (blank)
        blank_timer <= {blank_time, 5'b00000};
      else if (blank_timer != '0)
        blank_timer <= blank_timer - 9'd1;

      if (!enable || restart || count_error) begin
        locked    <= 1'b0;
        net_count <= '0;
      end else if (!locked) begin
        net_count <= '0;
        locked    <= qualified && count_ok && !lost;
      end else if (blank || blank_timer != '0) begin
        net_count <= '0;
      end else if (tripped) begin
        net_count <= '0;
        locked    <= 1'b0;
        lost      <= 1'b1;
      end else begin
        net_count <= leaked;
      end
    end
  end

endmodule
