// ============================================================================
// pistil_osc.va  fitted oscillator with integrated phase
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module pistil_osc(b0, b1, b2, b3, b4, b5, count, p, ph, tap);
  inout b0, b1, b2, b3, b4, b5, count, p, ph, tap;
  electrical b0, b1, b2, b3, b4, b5, count, p, ph, tap;

  // ---- Fit ------------------------------------------------------------------
  // 1/f^2 in 1/GHz^2 at code 0 with no fine unit and the proportional unit off,
  // and the change that each bit, fine unit and the proportional unit makes.
  // count carries the fine units in the low-capacitance state, one volt each.
  parameter real base    = 0.015625;
  parameter real coarse0 = 1.0e-5;
  parameter real coarse1 = 2.0e-5;
  parameter real coarse2 = 4.0e-5;
  parameter real coarse3 = 8.0e-5;
  parameter real coarse4 = 1.6e-4;
  parameter real coarse5 = 3.2e-4;
  parameter real fine    = -1.7e-6;
  parameter real prop    = -2.3e-7;

  // ---- Phase ----------------------------------------------------------------
  // ph holds the phase in cycles gained over centre (Hz), and offset (Hz) is
  // added to the fitted frequency
  parameter real centre  = 8.0e9;
  parameter real offset  = 0.0;
  parameter real vdd     = 1.2;
  parameter real tapdiv  = 16;

  real level, inverse, freq;

  analog begin
    level   = base
            + coarse0 * V(b0) / vdd + coarse1 * V(b1) / vdd + coarse2 * V(b2) / vdd
            + coarse3 * V(b3) / vdd + coarse4 * V(b4) / vdd + coarse5 * V(b5) / vdd
            + fine * V(count) + prop * V(p) / vdd;
    inverse = max(level, 1.0e-4);
    freq    = 1.0e9 / sqrt(inverse) + offset;

    // Phase integrated on ph across 1 pF
    I(ph) <+ ddt(1.0e-12 * V(ph));
    I(ph) <+ -1.0e-12 * (freq - centre);

    // Divided tap for the counting dividers, a square wave at freq / tapdiv
    V(tap) <+ 0.5 * vdd * (1.0 + tanh(8.0 * sin(`M_TWO_PI * (centre * $abstime + V(ph)) / tapdiv)));
  end
endmodule
