// ============================================================================
// pistil_cosim.sv  loop logic top for the transistor lock runs
// ============================================================================

// The ngspice Verilator shim reaches each bit of a port through a shifted int, and
// vlnggen orders ports by storage size, so the top has one input and one output
// vector of at most 32 bits each. The coarse code is held by the bench's own
// sources, because the loop runs never change it.
//
// control[25:0], input, listed top bit first
//   bit     signal              note
//   25      clk                 clk_log
//   24      rst_n               presets load while low
//   23      dec[1]              newer decision of the pair
//   22      dec[0]              older decision of the pair
//   21      gear                1 = high gear
//   20      skip_stages         1 = last low-gear stage while gear is 0, from reset or at once
//   19:15   spare               tied low
//   14:0    preset_word[14:0]   integer part 14:10, fraction 9:0
//
// bank[31:0], output
//   31:30   dither[1:0]         dither[0] while clk_log is high
//   29:0    therm[29:0]         1 = unit in the low capacitance state

module pistil_cosim (
  input  logic [25:0] control,
  output logic [31:0] bank
);

  logic        clk;
  logic        rst_n;
  logic [1:0]  dec;
  logic        gear;
  logic        skip_stages;
  logic [14:0] preset_word;

  assign clk         = control[25];
  assign rst_n       = control[24];
  assign dec         = control[23:22];
  assign gear        = control[21];
  assign skip_stages = control[20];
  assign preset_word = control[14:0];

  // First pair after reset
  // The deserialiser flops reset to DN, DN, so the first pair that the filter sees
  // after release is not a decision. It is taken as neutral.
  logic       first;
  logic [1:0] decision;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      first <= 1'b1;
    else
      first <= 1'b0;

  assign decision = first ? 2'b01 : dec;

  logic [14:0]       modulator_in;
  logic signed [1:0] prop;
  logic [29:0]       therm;
  logic [1:0]        dither;
  logic [4:0]        level;

  loop_filter filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .dec          (decision),
    .gear         (gear),
    .skip_stages  (skip_stages),
    .preset_word  (preset_word),
    .modulator_in (modulator_in),
    .prop         (prop)
  );

  sdm1 modulator (
    .clk          (clk),
    .rst_n        (rst_n),
    .preset_level (preset_word[14:10]),
    .word         (modulator_in),
    .prop         (prop),
    .therm        (therm),
    .dither       (dither),
    .level        (level)
  );

  assign bank = {dither, therm};

endmodule
