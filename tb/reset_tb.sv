// ============================================================================
// reset_tb.sv  unknown outputs of the logic after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  logic        clk_log, rst_n, div64;
  logic [1:0]  dec;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_write, reg_read;
  logic        en, count_gate, locked, fail;
  logic [5:0]  coarse;
  logic [29:0] therm;
  logic [1:0]  dither;

  pistil_logic dut (
    .clk_log    (clk_log),
    .rst_n      (rst_n),
    .dec        (dec),
    .div64      (div64),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_write  (reg_write),
    .reg_read   (reg_read),
    .en         (en),
    .count_gate (count_gate),
    .coarse     (coarse),
    .therm      (therm),
    .dither     (dither),
    .reg_rdata  (reg_rdata),
    .locked     (locked),
    .fail       (fail)
  );

  // Every output bit side by side, in port order
  wire [62:0] outputs = {en, count_gate, coarse, therm, dither, reg_rdata, locked, fail};

  logic [62:0] unknown = '0;
  integer      seed    = 7;
  integer      samples = 0;

  // clk_log is REF/2 from a flop on the chip reset, so it stops while reset is held
  logic clock_on = 1'b0;

  always #4 clk_log = clock_on ? ~clk_log : 1'b0;

  // A bit counts once however often it is seen unknown
  task automatic sample;
    for (int i = 0; i < 63; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    samples = samples + 1;
  endtask

  // Decisions, div64 and bus reads keep moving after release
  task automatic run_cycles(input int count);
    repeat (count) begin
      @(negedge clk_log);
      dec      = 2'($random(seed));
      div64    = $random(seed);
      reg_addr = 4'($random(seed));
      reg_read = 1'b1;
      @(posedge clk_log);
      #1 sample();
    end
  endtask

  initial begin
    clk_log   = 1'b0;
    rst_n     = 1'b1;
    div64     = 1'b0;
    dec       = 2'b01;
    reg_addr  = 4'h0;
    reg_wdata = 16'h0000;
    reg_write = 1'b0;
    reg_read  = 1'b0;

    // Flops start unknown, so reset is asserted from a known high
    #21 rst_n = 1'b0;
    repeat (4) #8 sample();
    rst_n = 1'b1;
    #3 clock_on = 1'b1;
    run_cycles(1500);

    // Reset again with the clock left running
    @(negedge clk_log);
    rst_n = 1'b0;
    repeat (4) begin
      @(posedge clk_log);
      #1 sample();
    end
    @(negedge clk_log);
    rst_n = 1'b1;
    run_cycles(1500);

    $display("samples = %0d", samples);
    for (int i = 0; i < 63; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
