// ============================================================================
// pistil_cosim.sv  loop logic top for ngspice d_cosim
// ============================================================================

// The d_cosim shim shifts a plain int to reach each bit, so no port may be wider than
// 32 bits. The bank drive and the status therefore leave on two output vectors.
// ngspice lists each vector's nodes from its top bit down.
//
// control[25:0], input
//   bit     signal              note
//   25      clk                 clk_log
//   24      rst_n               presets load while low
//   23      dec[1]              newer decision of the pair
//   22      dec[0]              older decision of the pair
//   21      gear                1 = high gear
//   20:15   preset_coarse[5:0]
//   14:0    preset_word[14:0]   integer part 14:10, fraction 9:0
//
// bank[31:0], output
//   31:30   dither[1:0]         dither[0] while clk_log is high
//   29:0    therm[29:0]         1 = unit in the low capacitance state
//
// status[12:0], output
//   12:7    coarse[5:0]
//   6:2     level[4:0]          integer part at the modulator register
//   1:0     prop[1:0]           Kp_hi step, two's complement

module pistil_cosim (
  input  logic [25:0] control,
  output logic [31:0] bank,
  output logic [12:0] status
);

  logic        clk;
  logic        rst_n;
  logic [1:0]  dec;
  logic        gear;
  logic [5:0]  preset_coarse;
  logic [14:0] preset_word;

  assign clk           = control[25];
  assign rst_n         = control[24];
  assign dec           = control[23:22];
  assign gear          = control[21];
  assign preset_coarse = control[20:15];
  assign preset_word   = control[14:0];

  logic [14:0]       modulator_in;
  logic signed [1:0] prop;
  logic [29:0]       therm;
  logic [1:0]        dither;
  logic [4:0]        level;
  logic [5:0]        coarse;

  // Coarse code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      coarse <= preset_coarse;

  loop_filter filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .dec          (dec),
    .gear         (gear),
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

  assign bank   = {dither, therm};
  assign status = {coarse, level, prop};

endmodule
