// ============================================================================
// loop_filter.sv  two-gear proportional and integral loop filter
// ============================================================================

module loop_filter #(
  parameter int INT_BITS     = 5,
  parameter int FRAC_BITS    = 10,
  parameter int INT_MAX      = 30,
  // Ki is 2^-KI_HI_SHIFT fine units a decision in high gear, 2^-KI_LO_SHIFT in low gear
  parameter int KI_HI_SHIFT  = 5,
  parameter int KI_LO_SHIFT  = 9,
  parameter int STAGE_CYCLES = 32,
  // 1 loads preset_word on a clk edge while rst_n is low. The kit has no flop with an
  // asynchronous load, so the synthesised top takes 1. The cosim top keeps 0, because
  // clk_log stops while the chip reset is held.
  parameter bit SYNC_PRESET  = 1'b0
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [1:0]                    dec,
  input  logic                          gear,
  // 1 puts the filter in its last low-gear stage while gear is low, out of reset or
  // at the next clk edge, for transistor runs
  input  logic                          skip_stages,
  input  logic [INT_BITS+FRAC_BITS-1:0] preset_word,
  output logic [INT_BITS+FRAC_BITS-1:0] modulator_in,
  output logic signed [1:0]             prop
);

  // Gains were chosen on a discrete-time model of the loop at the reference rate, with
  // Kp_hi one fine unit (2.2 ps a clk_log cycle) and the analog unit 0.15 ps a decision.
  // High gear: Ki_hi = 2^-5 holds the limit cycle near 9 ps pp and stays bounded with two
  // extra clk_log cycles of latency, where 2^-3 diverges. Low gear: Ki_lo = 2^-9 against
  // the analog unit stays bounded with two extra cycles, where 2^-7 diverges.

  localparam int WIDTH      = INT_BITS + FRAC_BITS;
  localparam int LAST_STAGE = KI_LO_SHIFT - KI_HI_SHIFT + 1;
  localparam logic [WIDTH-1:0] WORD_MAX = {INT_BITS'(INT_MAX), {FRAC_BITS{1'b1}}};

  logic [WIDTH-1:0] word;
  logic [2:0]       stage;
  logic [5:0]       stage_count;
  logic             high;

  // Decision net
  logic signed [2:0] net;
  logic signed [1:0] direction;

  assign net       = $signed({2'b00, dec[1]}) + $signed({2'b00, dec[0]}) - 3'sd1;
  assign direction = (dec == 2'b11) ? 2'sd1 : (dec == 2'b00) ? -2'sd1 : 2'sd0;

  // Integral step
  logic [3:0] ki_shift;
  assign ki_shift = (4'(KI_HI_SHIFT) + 4'(stage) > 4'(KI_LO_SHIFT)) ? 4'(KI_LO_SHIFT)
                                                                    : 4'(KI_HI_SHIFT) + 4'(stage);

  // net stands for two decisions, so the shift doubles the per-decision gain
  logic signed [WIDTH+1:0] step;
  logic signed [WIDTH+1:0] next_word;

  assign step      = (WIDTH+2)'(net) <<< (FRAC_BITS + 1 - int'(ki_shift));
  assign next_word = $signed({2'b00, word}) + step;

  // Gear stages
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage       <= skip_stages ? 3'(LAST_STAGE) : '0;
      stage_count <= '0;
    end else if (gear) begin
      stage       <= '0;
      stage_count <= '0;
    end else if (skip_stages) begin
      stage       <= 3'(LAST_STAGE);
      stage_count <= '0;
    end else if (stage != 3'(LAST_STAGE)) begin
      if (stage_count == 6'(STAGE_CYCLES - 1)) begin
        stage       <= stage + 3'd1;
        stage_count <= '0;
      end else begin
        stage_count <= stage_count + 6'd1;
      end
    end
  end

  assign high = (stage == 3'd0);

  // Integral word
  logic [WIDTH-1:0] preset_held;
  logic [WIDTH-1:0] word_next;

  assign preset_held = (preset_word > WORD_MAX) ? WORD_MAX : preset_word;
  assign word_next   = (next_word < 0) ? '0
                     : (next_word > $signed({2'b00, WORD_MAX})) ? WORD_MAX
                     : next_word[WIDTH-1:0];

  if (SYNC_PRESET) begin : sync_preset
    always_ff @(posedge clk)
      word <= rst_n ? word_next : preset_held;
  end else begin : async_preset
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        word <= preset_held;
      else
        word <= word_next;
  end

  // Proportional action
  // Whole-unit Kp_hi goes to the bank after the modulator register. While the gear steps
  // down it shrinks by halves through the modulator input, then stops.
  logic signed [WIDTH+1:0] fraction_step;
  logic signed [WIDTH+1:0] shifted_word;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prop          <= '0;
      fraction_step <= '0;
    end else begin
      prop          <= high ? direction : 2'sd0;
      fraction_step <= (high || stage == 3'(LAST_STAGE)) ? '0
                     : (WIDTH+2)'(direction) <<< (FRAC_BITS - 32'(stage));
    end
  end

  assign shifted_word = $signed({2'b00, word}) + fraction_step;
  assign modulator_in = (shifted_word < 0) ? '0
                      : (shifted_word > $signed({2'b00, WORD_MAX})) ? WORD_MAX
                      : shifted_word[WIDTH-1:0];

endmodule
