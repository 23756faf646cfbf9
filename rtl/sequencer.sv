// ============================================================================
// sequencer.sv  power-up, band search, gears and centring
// ============================================================================

module sequencer #(
  parameter int INT_BITS     = 5,
  parameter int FRAC_BITS    = 10,
  parameter int INT_MAX      = 30,
  parameter int POWER_CYCLES = 256,
  parameter int MAX_ERRORS   = 3
) (
  input  logic                          clk,
  input  logic                          rst_n,

  // Control
  input  logic                          run,
  input  logic                          restart,
  input  logic                          high_only,
  input  logic                          no_centre,
  input  logic [3:0]                    band_units,
  input  logic [3:0]                    centre_limit,

  // Band search
  output logic                          search_start,
  input  logic                          search_done,
  input  logic                          search_fail,
  input  logic [1:0]                    search_cause,
  input  logic [5:0]                    coarse,
  input  logic                          stepped,
  input  logic                          stepped_faster,
  output logic                          centre_step,
  output logic                          centre_faster,
  output logic                          cancel,

  // Loop
  input  logic [INT_BITS+FRAC_BITS-1:0] word,
  input  logic                          locked,
  input  logic                          lost,
  input  logic                          count_error,
  output logic                          en,
  output logic                          gear,
  output logic                          filter_load,
  output logic [INT_BITS+FRAC_BITS-1:0] preset_word,
  output logic                          detect_enable,
  output logic                          detect_restart,
  output logic                          blank,
  output logic                          acquiring,

  // Status
  output logic                          fail,
  output logic [1:0]                    fail_cause,
  output logic [3:0]                    state_code,
  output logic [3:0]                    searches,
  output logic                          centred,
  output logic                          centred_faster
);

  localparam int WIDTH = INT_BITS + FRAC_BITS;

  localparam logic [WIDTH-1:0] WORD_MAX = {INT_BITS'(INT_MAX), {FRAC_BITS{1'b1}}};
  // Mid-range is half of the 31 units that the thermometer and the dithered unit give
  localparam logic [WIDTH-1:0] WORD_MID = WIDTH'(((INT_MAX + 1) << FRAC_BITS) / 2);

  localparam logic [1:0] CAUSE_ERRORS = 2'd3;

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    POWER   = 4'd1,
    SEARCH  = 4'd2,
    ACQUIRE = 4'd3,
    HIGH    = 4'd4,
    LOW     = 4'd5,
    FAILED  = 4'd6
  } state_t;

  state_t     state;
  logic [8:0] timer;
  logic [1:0] errors;
  logic       search_sent;
  logic       centre_pending;

  assign state_code    = state;
  assign acquiring     = (state == ACQUIRE) && !locked && !centre_pending;
  assign detect_enable = (state == ACQUIRE) || (state == HIGH) || (state == LOW);
  assign gear          = (state != LOW);

  // ==========================================================================
  // Word moves
  // ==========================================================================

  logic signed [WIDTH+1:0] band_word;
  logic signed [WIDTH+1:0] moved_down, moved_up;
  logic [WIDTH-1:0]        word_down, word_up;

  assign band_word  = $signed({3'b000, band_units, {FRAC_BITS{1'b0}}});
  assign moved_down = $signed({2'b00, word}) - band_word;
  assign moved_up   = $signed({2'b00, word}) + band_word;
  assign word_down  = (moved_down < 0) ? '0 : moved_down[WIDTH-1:0];
  assign word_up    = (moved_up > $signed({2'b00, WORD_MAX})) ? WORD_MAX : moved_up[WIDTH-1:0];

  // Centring limit on the word's distance from mid-range
  logic signed [WIDTH+1:0] deviation;
  logic signed [WIDTH+1:0] limit;
  logic                    too_high, too_low;
  logic                    may_step_faster, may_step_slower;

  assign deviation       = $signed({2'b00, word}) - $signed({2'b00, WORD_MID});
  assign limit           = $signed({3'b000, centre_limit, {FRAC_BITS{1'b0}}});
  assign too_high        = deviation > limit;
  assign too_low         = deviation < -limit;
  assign may_step_faster = (!centred || centred_faster) && coarse != '0;
  assign may_step_slower = (!centred || !centred_faster) && !(&coarse);

  // ==========================================================================
  // States
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      errors         <= '0;
      searches       <= '0;
      search_sent    <= 1'b0;
      centre_pending <= 1'b0;
      en             <= 1'b0;
      fail           <= 1'b0;
      fail_cause     <= '0;
      filter_load    <= 1'b1;
      preset_word    <= WORD_MID;
      search_start   <= 1'b0;
      centre_step    <= 1'b0;
      centre_faster  <= 1'b0;
      centred        <= 1'b0;
      centred_faster <= 1'b0;
      cancel         <= 1'b0;
      detect_restart <= 1'b0;
      blank          <= 1'b0;
    end else begin
      search_start   <= 1'b0;
      centre_step    <= 1'b0;
      cancel         <= 1'b0;
      detect_restart <= 1'b0;
      blank          <= 1'b0;
      filter_load    <= 1'b0;

      if (!run) begin
        state       <= OFF;
        en          <= 1'b0;
        fail        <= 1'b0;
        fail_cause  <= '0;
        errors      <= '0;
        filter_load <= 1'b1;
        preset_word <= WORD_MID;
      end else if (restart && state != OFF && state != POWER) begin
        state       <= SEARCH;
        search_sent <= 1'b0;
        fail        <= 1'b0;
        fail_cause  <= '0;
        errors      <= '0;
        filter_load <= 1'b1;
        preset_word <= WORD_MID;
      end else if (count_error && detect_enable) begin
        // A count error starts a new search, up to MAX_ERRORS in a row
        if (errors == 2'(MAX_ERRORS - 1)) begin
          fail       <= 1'b1;
          fail_cause <= CAUSE_ERRORS;
          state      <= FAILED;
        end else begin
          errors      <= errors + 2'd1;
          search_sent <= 1'b0;
          filter_load <= 1'b1;
          state       <= SEARCH;
        end
      end else begin
        case (state)
          OFF: begin
            en          <= 1'b1;
            timer       <= '0;
            filter_load <= 1'b1;
            state       <= POWER;
          end

          // Bias, regulator and oscillator start
          POWER: begin
            filter_load <= 1'b1;
            timer       <= timer + 9'd1;
            if (timer == 9'(POWER_CYCLES - 1)) begin
              search_sent <= 1'b0;
              state       <= SEARCH;
            end
          end

          // Fine word held at mid-range through the search
          SEARCH: begin
            filter_load    <= 1'b1;
            preset_word    <= WORD_MID;
            centred        <= 1'b0;
            centre_pending <= 1'b0;
            if (!search_sent) begin
              search_start <= 1'b1;
              cancel       <= 1'b1;
              search_sent  <= 1'b1;
              if (searches != 4'hf)
                searches <= searches + 4'd1;
            end else if (search_done) begin
              if (search_fail) begin
                fail       <= 1'b1;
                fail_cause <= search_cause;
                state      <= FAILED;
              end else begin
                detect_restart <= 1'b1;
                state          <= ACQUIRE;
              end
            end
          end

          ACQUIRE: begin
            if (search_fail) begin
              fail       <= 1'b1;
              fail_cause <= search_cause;
              state      <= FAILED;
            end else if (stepped) begin
              // The band moved by one, so the word moves by one band the other way
              preset_word    <= stepped_faster ? word_down : word_up;
              filter_load    <= 1'b1;
              cancel         <= 1'b1;
              detect_restart <= 1'b1;
            end else if (!locked) begin
              centre_pending <= 1'b0;
            end else if (!centre_pending) begin
              if (!no_centre && too_high && may_step_faster) begin
                centre_step    <= 1'b1;
                centre_faster  <= 1'b1;
                centre_pending <= 1'b1;
                centred        <= 1'b1;
                centred_faster <= 1'b1;
              end else if (!no_centre && too_low && may_step_slower) begin
                centre_step    <= 1'b1;
                centre_faster  <= 1'b0;
                centre_pending <= 1'b1;
                centred        <= 1'b1;
                centred_faster <= 1'b0;
              end else if (high_only) begin
                errors <= '0;
                state  <= HIGH;
              end else begin
                errors <= '0;
                blank  <= 1'b1;
                state  <= LOW;
              end
            end
          end

          HIGH: begin
            if (lost)
              state <= ACQUIRE;
            else if (!high_only) begin
              errors <= '0;
              blank  <= 1'b1;
              state  <= LOW;
            end
          end

          LOW: begin
            if (lost) begin
              blank <= 1'b1;
              state <= ACQUIRE;
            end else if (high_only) begin
              blank <= 1'b1;
              state <= HIGH;
            end
          end

          FAILED: begin
            filter_load <= 1'b1;
            preset_word <= word;
          end

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
