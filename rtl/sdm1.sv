// ============================================================================
// sdm1.sv  first-order modulator and thermometer coder
// ============================================================================

module sdm1 #(
  parameter int INT_BITS  = 5,
  parameter int FRAC_BITS = 10,
  parameter int UNITS     = 30
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [INT_BITS-1:0]           preset_level,
  input  logic [INT_BITS+FRAC_BITS-1:0] word,
  input  logic signed [1:0]             prop,
  output logic [UNITS-1:0]              therm,
  output logic [1:0]                    dither,
  output logic [INT_BITS-1:0]           level
);

  logic [FRAC_BITS-1:0] residue;
  logic [FRAC_BITS:0]   first_sum;
  logic [FRAC_BITS:0]   second_sum;

  // Two steps a clk_log cycle
  assign first_sum  = {1'b0, residue} + {1'b0, word[FRAC_BITS-1:0]};
  assign second_sum = {1'b0, first_sum[FRAC_BITS-1:0]} + {1'b0, word[FRAC_BITS-1:0]};

  // dither[0] is shown while clk_log is high, dither[1] while it is low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      level   <= preset_level;
      dither  <= '0;
    end else begin
      residue <= second_sum[FRAC_BITS-1:0];
      level   <= word[INT_BITS+FRAC_BITS-1:FRAC_BITS];
      dither  <= {second_sum[FRAC_BITS], first_sum[FRAC_BITS]};
    end
  end

  // Proportional step after the register
  logic signed [INT_BITS+1:0] count;
  logic [INT_BITS-1:0]        units_on;

  assign count    = $signed({2'b00, level}) + (INT_BITS+2)'(prop);
  assign units_on = (count < 0) ? '0
                  : (count > (INT_BITS+2)'(UNITS)) ? INT_BITS'(UNITS)
                  : count[INT_BITS-1:0];

  // Thermometer code
  always_comb
    for (int unit = 0; unit < UNITS; unit++)
      therm[unit] = (unit < int'(units_on));

endmodule
