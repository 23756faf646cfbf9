// ============================================================================
// pistil_model.sv  pistil_logic on one vector each way for d_cosim
// ============================================================================

// The d_cosim shim reads each bit through a shifted int and vlnggen reorders ports,
// so the logic is wrapped in one input and one output vector of at most 32 bits.
// The thermometer leaves as its count of units, and reg_rdata stays inside.
//
// inputs[26:0]
//   bit     signal
//   26      clk_log
//   25      rst_n
//   24:23   dec[1:0]
//   22      div64
//   21:18   reg_addr[3:0]
//   17:2    reg_wdata[15:0]
//   1       reg_write
//   0       reg_read
//
// outputs[16:0]
//   bit     signal
//   16      en
//   15      count_gate
//   14:9    coarse[5:0]
//   8:4     units[4:0]      ones in therm[29:0]
//   3:2     dither[1:0]
//   1       locked
//   0       fail

module pistil_model (
  input  logic [26:0] inputs,
  output logic [16:0] outputs
);

  logic        en;
  logic        count_gate;
  logic [5:0]  coarse;
  logic [29:0] therm;
  logic [1:0]  dither;
  logic [15:0] reg_rdata;
  logic        locked;
  logic        fail;
  logic [4:0]  units;

  pistil_logic core (
    .clk_log    (inputs[26]),
    .rst_n      (inputs[25]),
    .dec        (inputs[24:23]),
    .div64      (inputs[22]),
    .reg_addr   (inputs[21:18]),
    .reg_wdata  (inputs[17:2]),
    .reg_write  (inputs[1]),
    .reg_read   (inputs[0]),
    .en         (en),
    .count_gate (count_gate),
    .coarse     (coarse),
    .therm      (therm),
    .dither     (dither),
    .reg_rdata  (reg_rdata),
    .locked     (locked),
    .fail       (fail)
  );

  assign units   = 5'($countones(therm));
  assign outputs = {en, count_gate, coarse, units, dither, locked, fail};

endmodule
