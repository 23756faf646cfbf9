// ============================================================================
// band_search.sv  coarse band search on gated div32 counts
// ============================================================================

module band_search #(
  parameter int CODE_BITS   = 6,
  parameter int COUNT_BITS  = 12,
  parameter int INT_MAX     = 30,
  parameter int SETTLE      = 8,
  parameter int STATIC_WAIT = 3,
  parameter int TRIES       = 4,
  parameter int DWELL       = 256
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  div64,

  // Search and band steps
  input  logic                  start,
  input  logic                  acquiring,
  input  logic [4:0]            level,
  input  logic                  step,
  input  logic                  step_faster,
  output logic [CODE_BITS-1:0]  coarse,
  output logic                  done,
  output logic                  fail,
  output logic [1:0]            fail_cause,
  output logic                  stepped,
  output logic                  stepped_faster,

  // Count windows
  input  logic [10:0]           window_half,
  input  logic                  check,
  input  logic                  cancel,
  output logic                  count_gate,
  output logic                  count_done,
  output logic [COUNT_BITS:0]   count,
  output logic                  no_count
);

  localparam logic [1:0] CAUSE_NO_COUNT = 2'd1;
  localparam logic [1:0] CAUSE_RANGE    = 2'd2;

  // ==========================================================================
  // div64 edge counter
  // ==========================================================================

  // div64 only moves while the gate is open, and the gate stays shut through
  // reset, so the asynchronous clear here never races a div64 edge.
  logic [COUNT_BITS-1:0] edges;

  always_ff @(posedge div64 or negedge rst_n)
    if (!rst_n)
      edges <= '0;
    else
      edges <= edges + 1'b1;

  // The count crosses into clk_log only while the divider is stopped. A bit caught
  // changing means the count was not static, and the second read catches that.
  logic [COUNT_BITS-1:0] edges_meta, edges_sync;
  logic                  level_meta, level_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edges_meta <= '0;
      edges_sync <= '0;
      level_meta <= 1'b0;
      level_sync <= 1'b0;
    end else begin
      edges_meta <= edges;
      edges_sync <= edges_meta;
      level_meta <= div64;
      level_sync <= level_meta;
    end

  // ==========================================================================
  // Count window
  // ==========================================================================

  typedef enum logic [1:0] {W_IDLE, W_OPEN, W_WAIT, W_READ} window_state_t;

  window_state_t         wstate;
  logic [10:0]           timer;
  logic [3:0]            quiet;
  logic [COUNT_BITS-1:0] edges_first, edges_last;
  logic                  level_first, level_last;
  logic                  window_request;
  logic                  window_done;
  logic                  search_window;
  logic [11:0]           target;

  localparam int READ_AT = STATIC_WAIT + 2;

  assign target = {window_half, 1'b0};

  // div32 edges are two for each div64 rise, corrected by the levels at both ends
  logic signed [COUNT_BITS+1:0] measured;
  assign measured = $signed({1'b0, edges_sync - edges_first, 1'b0})
                  + $signed({{(COUNT_BITS+1){1'b0}}, level_first})
                  - $signed({{(COUNT_BITS+1){1'b0}}, level_sync});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wstate      <= W_IDLE;
      timer       <= '0;
      quiet       <= '0;
      count_gate  <= 1'b0;
      edges_first <= '0;
      edges_last  <= '0;
      level_first <= 1'b0;
      level_last  <= 1'b0;
      window_done <= 1'b0;
      count       <= '0;
      no_count    <= 1'b0;
    end else begin
      window_done <= 1'b0;

      case (wstate)
        W_IDLE: begin
          if (quiet != 4'(READ_AT))
            quiet <= quiet + 4'd1;
          else if (window_request) begin
            edges_first <= edges_sync;
            level_first <= level_sync;
            count_gate  <= 1'b1;
            timer       <= window_half - 11'd1;
            wstate      <= W_OPEN;
          end
        end

        W_OPEN: begin
          if (cancel && !search_window) begin
            count_gate <= 1'b0;
            quiet      <= '0;
            wstate     <= W_IDLE;
          end else if (timer == '0) begin
            count_gate <= 1'b0;
            quiet      <= '0;
            wstate     <= W_WAIT;
          end else begin
            timer <= timer - 11'd1;
          end
        end

        W_WAIT: begin
          quiet <= quiet + 4'd1;
          if (cancel && !search_window)
            wstate <= W_IDLE;
          else if (quiet == 4'(READ_AT - 1)) begin
            edges_last <= edges_sync;
            level_last <= level_sync;
            wstate     <= W_READ;
          end
        end

        W_READ: begin
          wstate <= W_IDLE;
          quiet  <= '0;
          if (!(cancel && !search_window)) begin
            window_done <= 1'b1;
            // A count that still moves, or under W/4, is no count
            if (edges_sync != edges_last || level_sync != level_last
                || measured < $signed({4'b0000, target[11:2]})) begin
              no_count <= 1'b1;
              count    <= '0;
            end else begin
              no_count <= 1'b0;
              count    <= measured[COUNT_BITS:0];
            end
          end
        end
      endcase
    end
  end

  // ==========================================================================
  // Binary search
  // ==========================================================================

  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_TRIAL, S_STEP} search_state_t;

  search_state_t         sstate;
  logic                  busy;
  logic [CODE_BITS-1:0]  trial_bit;
  logic [3:0]            settle;
  logic [2:0]            tries;
  logic                  end_check;
  logic [8:0]            dwell;
  logic                  rail_high, rail_low;

  assign busy           = (sstate != S_IDLE);
  assign search_window  = busy;
  assign window_request = (sstate == S_TRIAL) || (!busy && check);
  assign count_done     = window_done && !busy;

  // Allowance for the fine range at the ends of the bank, W/256 counts (31 MHz at W = 512)
  logic [COUNT_BITS:0] margin;
  assign margin = (COUNT_BITS+1)'(target[11:8]);

  logic signed [COUNT_BITS+1:0] error;
  assign error = $signed({1'b0, count}) - $signed({2'b00, target});

  // A trial still at or above the target keeps its bit
  logic [CODE_BITS-1:0] kept;
  assign kept = (error < 0) ? (coarse & ~trial_bit) : coarse;

  assign rail_high = (level == 5'(INT_MAX));
  assign rail_low  = (level == 5'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sstate         <= S_IDLE;
      coarse         <= CODE_BITS'(1 << (CODE_BITS - 1));
      trial_bit      <= '0;
      settle         <= '0;
      tries          <= '0;
      end_check      <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      fail_cause     <= '0;
      stepped        <= 1'b0;
      stepped_faster <= 1'b0;
      dwell          <= '0;
    end else begin
      done    <= 1'b0;
      stepped <= 1'b0;

      case (sstate)
        S_IDLE: begin
          if (start) begin
            coarse     <= CODE_BITS'(1 << (CODE_BITS - 1));
            trial_bit  <= CODE_BITS'(1 << (CODE_BITS - 1));
            settle     <= '0;
            tries      <= '0;
            end_check  <= 1'b0;
            fail       <= 1'b0;
            fail_cause <= '0;
            dwell      <= '0;
            sstate     <= S_SETTLE;
          end else if (step) begin
            stepped_faster <= step_faster;
            sstate         <= S_STEP;
          end else if (!acquiring || fail) begin
            dwell <= '0;
          end else if (rail_high || rail_low) begin
            if (dwell != 9'(DWELL))
              dwell <= dwell + 9'd1;
            else begin
              dwell          <= '0;
              stepped_faster <= rail_high;
              sstate         <= S_STEP;
            end
          end else if (dwell != '0) begin
            dwell <= dwell - 9'd1;
          end
        end

        // One band step, or fail at the end of the range
        S_STEP: begin
          sstate <= S_IDLE;
          if (stepped_faster ? (coarse == '0) : (&coarse)) begin
            fail       <= 1'b1;
            fail_cause <= CAUSE_RANGE;
          end else begin
            coarse  <= stepped_faster ? coarse - 1'b1 : coarse + 1'b1;
            stepped <= 1'b1;
          end
        end

        S_SETTLE: begin
          settle <= settle + 4'd1;
          if (settle == 4'(SETTLE - 1))
            sstate <= S_TRIAL;
        end

        S_TRIAL: begin
          if (window_done) begin
            settle <= '0;
            if (no_count) begin
              tries <= tries + 3'd1;
              if (tries == 3'(TRIES - 1)) begin
                fail       <= 1'b1;
                fail_cause <= CAUSE_NO_COUNT;
                done       <= 1'b1;
                sstate     <= S_IDLE;
              end else begin
                sstate <= S_SETTLE;
              end
            end else if (end_check) begin
              // The fastest band measured alone
              if (error < -$signed({1'b0, margin})) begin
                fail       <= 1'b1;
                fail_cause <= CAUSE_RANGE;
              end
              done   <= 1'b1;
              sstate <= S_IDLE;
            end else begin
              if (trial_bit == CODE_BITS'(1)) begin
                coarse <= kept;
                if (kept == '0) begin
                  end_check <= 1'b1;
                  sstate    <= S_SETTLE;
                end else begin
                  if (&kept && error > $signed({1'b0, margin})) begin
                    fail       <= 1'b1;
                    fail_cause <= CAUSE_RANGE;
                  end
                  done   <= 1'b1;
                  sstate <= S_IDLE;
                end
              end else begin
                coarse    <= kept | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                sstate    <= S_SETTLE;
              end
            end
          end
        end

        default: sstate <= S_IDLE;
      endcase
    end
  end

endmodule
