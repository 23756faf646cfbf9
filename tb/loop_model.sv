// ============================================================================
// loop_model.sv  oscillator, dividers and detector around the logic
// ============================================================================

`timescale 1ps / 1fs

module loop_model (
  input  logic        en,
  input  logic        count_gate,
  input  logic [5:0]  coarse,
  input  logic [29:0] therm,
  input  logic [1:0]  dither,
  output logic        clk_log,
  output logic [1:0]  dec,
  output logic        div64
);

  `include "osc_table.svh"

  // ==========================================================================
  // Case settings
  // ==========================================================================

  real f_ref_mhz;         // reference frequency
  real scale;             // every oscillator frequency is multiplied by this
  real bit_extra [6];     // added to a coarse bit's 1/f^2 step
  real delay_ps;          // one reference period is lengthened by this, then cleared
  bit  dead;              // oscillator never starts

  // ==========================================================================
  // State
  // ==========================================================================

  real     phase;         // oscillator cycles since the start
  longint  cycle;         // reference edges since the start
  bit      up;            // detector decision, also the osc_prop drive
  bit      gate;          // count gate as retimed by REF

  function automatic real table_ghz(input int code, input real units, input bit prop);
    real inverse;
    inverse = OSC_BASE + OSC_FINE * units + (prop ? OSC_PROP : 0.0);
    for (int b = 0; b < 6; b++)
      if (code[b]) inverse += OSC_BIT[b] + bit_extra[b];
    return scale / $sqrt(inverse);
  endfunction

  function automatic int ones(input logic [29:0] value);
    int total = 0;
    for (int i = 0; i < 30; i++)
      total += int'(value[i]);
    return total;
  endfunction

  task automatic clear();
    f_ref_mhz = 250.0;
    scale     = 1.0;
    for (int b = 0; b < 6; b++)
      bit_extra[b] = 0.0;
    delay_ps  = 0.0;
    dead      = 1'b0;
    phase     = 0.0;
    cycle     = 0;
    up        = 1'b0;
    gate      = 1'b0;
  endtask

  initial begin
    clear();
    clk_log = 1'b0;
    dec     = 2'b01;
    div64   = 1'b0;
  end

  // ==========================================================================
  // One reference period a pass
  // ==========================================================================

  real period, freq, start, now;
  bit  running;

  // Oscillator from now to stop (ps into the period), toggling div64 on each
  // div32 edge while the gate is open
  task automatic advance(input real stop);
    real next_edge, crossing;
    if (running) begin
      next_edge = ($floor(phase / 32.0) + 1.0) * 32.0;
      crossing  = (next_edge - start) / freq * 1000.0;
      while (crossing <= stop) begin
        if (crossing > now) begin
          #(crossing - now);
          now = crossing;
        end
        phase = next_edge;
        if (gate)
          div64 = ~div64;
        next_edge += 32.0;
        crossing   = (next_edge - start) / freq * 1000.0;
      end
      phase = start + freq * stop / 1000.0;
    end
    #(stop - now);
    now = stop;
  endtask

  initial begin
    real error;
    int  units;

    #1000;
    forever begin
      period   = 1.0e6 / f_ref_mhz + delay_ps;
      delay_ps = 0.0;

      // Decision from the sign of the div32 phase against REF, wrapped to one period
      error      = phase / 32.0 - real'(cycle);
      error      = error - $floor(error + 0.5);
      up         = (error < 0.0);

      gate    = count_gate;
      clk_log = ~clk_log;
      #1;

      // Bank state for this period, with dither[0] while clk_log is high
      units   = ones(therm) + int'(clk_log ? dither[0] : dither[1]);
      running = en && !dead;
      freq    = running ? table_ghz(int'(coarse), real'(units), up) : 0.0;
      start   = phase;
      now     = 1.0;

      advance(period / 2.0);
      dec = {up, dec[1]};
      advance(period);
      cycle += 1;
    end
  end

endmodule
