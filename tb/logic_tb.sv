// ============================================================================
// logic_tb.sv  self-checking logic testbench around the loop model
// ============================================================================

`timescale 1ps / 1fs

module logic_tb;

  logic        clk_log, rst_n, div64;
  logic [1:0]  dec;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_write, reg_read;
  logic        en, count_gate, locked, fail;
  logic [5:0]  coarse;
  logic [29:0] therm;
  logic [1:0]  dither;

  pistil_logic dut (.*);

  loop_model model (
    .en         (en),
    .count_gate (count_gate),
    .coarse     (coarse),
    .therm      (therm),
    .dither     (dither),
    .clk_log    (clk_log),
    .dec        (dec),
    .div64      (div64)
  );

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real MID_UNITS = 15.5;
  localparam int  SEQ_LOW   = 5;

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS  = 4'h1;
  localparam logic [3:0] BAND    = 4'h2;
  localparam logic [3:0] WORD    = 4'h3;
  localparam logic [3:0] GEAR    = 4'h4;
  localparam logic [3:0] LOCK    = 4'h5;
  localparam logic [3:0] QUALIFY = 4'h6;
  localparam logic [3:0] WINDOW  = 4'h7;
  localparam logic [3:0] CENTRE  = 4'h8;
  localparam logic [3:0] COUNT   = 4'h9;

  int  failures = 0;
  real case_start_us;

  // ==========================================================================
  // Helpers
  // ==========================================================================

  function automatic real now_us();
    return $realtime / 1.0e6;
  endfunction

  task automatic report(input string name, input bit passed, input string detail);
    if (passed)
      $display("case %s: pass (%s)", name, detail);
    else begin
      $display("case %s: miss (%s)", name, detail);
      failures += 1;
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_log);
  endtask

  // Bus signals move on the falling edge, half a cycle from the sampling edge
  task automatic write_reg(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_log);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_log);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk_log);
    reg_addr = address;
    reg_read = 1'b1;
    @(negedge clk_log);
    reg_read = 1'b0;
    value    = reg_rdata;
  endtask

  task automatic start_case();
    rst_n = 1'b0;
    model.clear();
    cycles(4);
    #100;
    rst_n = 1'b1;
    case_start_us = now_us();
    cycles(4);
  endtask

  // Waits up to limit_us for a condition, returning the time it took
  task automatic wait_locked(input real limit_us, output bit reached, output real took_us);
    real begin_us = now_us();
    reached = 1'b0;
    while (now_us() - begin_us < limit_us && !reached) begin
      @(posedge clk_log);
      reached = locked;
    end
    took_us = now_us() - begin_us;
  endtask

  task automatic wait_low_gear(input real limit_us, output bit reached, output real took_us);
    real begin_us = now_us();
    reached = 1'b0;
    while (now_us() - begin_us < limit_us && !reached) begin
      @(posedge clk_log);
      reached = (dut.control.state == SEQ_LOW);
    end
    took_us = now_us() - begin_us;
  endtask

  task automatic wait_fail(input real limit_us, output bit reached, output real took_us);
    real begin_us = now_us();
    reached = 1'b0;
    while (now_us() - begin_us < limit_us && !reached) begin
      @(posedge clk_log);
      reached = fail;
    end
    took_us = now_us() - begin_us;
  endtask

  // Band chosen by the search
  task automatic wait_search(input real limit_us, output int band);
    real begin_us = now_us();
    band = -1;
    while (now_us() - begin_us < limit_us && band < 0) begin
      @(posedge clk_log);
      if (dut.search.done && !dut.search.fail)
        band = int'(coarse);
    end
  endtask

  function automatic real word_units();
    return real'(dut.word) / 1024.0;
  endfunction

  function automatic real band_ghz(input int code);
    return model.table_ghz(code, MID_UNITS, 1'b0);
  endfunction

  // Code whose mid-fine frequency is nearest the target
  function automatic int nearest_band(input real target_ghz);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if ((band_ghz(code) - target_ghz) ** 2 < (band_ghz(best) - target_ghz) ** 2)
        best = code;
    return best;
  endfunction

  // ==========================================================================
  // Cases
  // ==========================================================================

  // A band 15 MHz from the target. The search must end on that band or on its
  // neighbour across the target, and the loop must lock there.
  task automatic case_band(input string name, input real fref_mhz, input real offset_mhz);
    real target, took;
    int  band, chosen, other;
    bit  reached, low;
    real units;

    start_case();
    model.f_ref_mhz = fref_mhz;
    target = 32.0 * fref_mhz / 1000.0;
    band   = nearest_band(target);
    model.scale = (target + offset_mhz / 1000.0) / band_ghz(band);
    other  = (offset_mhz > 0.0) ? band + 1 : band - 1;

    wait_search(20.0, chosen);
    wait_locked(15.0, reached, took);
    wait_low_gear(10.0, low, took);
    units = word_units();
    report(name, (chosen == band || chosen == other) && reached && low && units > 2.0 && units < 29.0,
           $sformatf("band %0d at %.0f MHz, searched %0d, final band %0d, word %.2f units, low gear at %.1f us",
                     band, offset_mhz, chosen, coarse, units, now_us() - case_start_us));
  endtask

  // An integral word within 1/64 of an integer must hold lock in low gear. The word
  // settles half a prop unit below the table's target, because the unit is on for
  // half the decisions.
  task automatic case_fraction();
    real target, took, fraction, sum, spread;
    int  band, samples;
    bit  reached, held;

    start_case();
    target = 8.0;
    band   = nearest_band(target);
    model.scale = target / model.table_ghz(band, 15.0 + 1.0 / 128.0 + 0.5 * model.OSC_PROP / model.OSC_FINE, 1'b0);

    wait_low_gear(40.0, reached, took);
    cycles(512);
    held = reached && coarse == 6'(band);
    sum  = 0.0;
    spread = 0.0;
    samples = 0;
    // 4096 decisions
    for (int i = 0; i < 2048; i++) begin
      @(posedge clk_log);
      held = held && locked && dut.control.state == SEQ_LOW;
      fraction = word_units() - $floor(word_units() + 0.5);
      sum += fraction;
      samples += 1;
      if (fraction * fraction > spread * spread)
        spread = fraction;
    end
    fraction = sum / real'(samples);
    report("fraction_hold", held && fraction * fraction <= (1.0 / 64.0) ** 2,
           $sformatf("band %0d, mean fraction %.4f units (largest %.4f), lock held for 4096 decisions: %0d",
                     coarse, fraction, spread, held));
  endtask

  // A 10 MHz reference jump while locked must clear lock
  task automatic case_jump();
    real took, cleared_at;
    bit  reached, cleared, was_locked;

    start_case();
    wait_low_gear(40.0, reached, took);
    cycles(256);
    was_locked = reached && locked;
    model.f_ref_mhz = 260.0;
    cleared    = 1'b0;
    cleared_at = now_us();
    for (real start = now_us(); now_us() - start < 45.0 && !cleared; ) begin
      @(posedge clk_log);
      cleared    = !locked;
      cleared_at = now_us() - start;
    end
    wait_low_gear(60.0, reached, took);
    report("ref_jump", was_locked && cleared,
           $sformatf("locked in low gear before the jump: %0d, lock cleared %.2f us after 250 to 260 MHz, locked again in low gear: %0d, band %0d",
                     was_locked, cleared_at, reached, coarse));
  endtask

  // A step between two bands over twice the mean must be centred once, never back
  task automatic case_wide_step();
    real took, target, mean_units, step_units;
    int  band_changes, first_band, final_band;
    bit  reached;
    logic [5:0] last;

    start_case();
    // Bit 5 grows so that 31 to 32 is 18.5 fine units against a mean near 8
    model.bit_extra[5] = 0.0;
    step_units = (model.OSC_BIT[5] - model.OSC_BIT[4] - model.OSC_BIT[3] - model.OSC_BIT[2]
                  - model.OSC_BIT[1] - model.OSC_BIT[0]) / -model.OSC_FINE;
    model.bit_extra[5] = (18.5 - step_units) * -model.OSC_FINE;
    mean_units = (model.OSC_BIT[0] + model.OSC_BIT[1] + model.OSC_BIT[2] + model.OSC_BIT[3]
                  + model.OSC_BIT[4] + model.OSC_BIT[5] + model.bit_extra[5]) / 63.0 / -model.OSC_FINE;
    target = 8.0;
    model.scale = target / model.table_ghz(31, MID_UNITS - 9.25 + 0.5 * model.OSC_PROP / model.OSC_FINE, 1'b0);

    wait_locked(30.0, reached, took);
    first_band   = int'(coarse);
    band_changes = 0;
    last         = coarse;
    for (real start = now_us(); now_us() - start < 30.0; ) begin
      @(posedge clk_log);
      if (coarse != last)
        band_changes += 1;
      last = coarse;
    end
    final_band = int'(coarse);
    report("wide_step", reached && band_changes == 1 && dut.control.state == SEQ_LOW
                        && word_units() > 2.0 && word_units() < 29.0,
           $sformatf("step 31 to 32 of %.1f units against a mean of %.1f, first lock on %0d, %0d band moves in 30 us, final band %0d, word %.2f units",
                     18.5, mean_units, first_band, band_changes, final_band, word_units()));
  endtask

  // A 500 ps reference phase step in low gear must relock, count window included, within 3 us
  task automatic case_relock();
    real took, step_at, lost_at, relock_us;
    bit  reached, dropped, counted, back;

    start_case();
    wait_low_gear(40.0, reached, took);
    cycles(1024);
    @(posedge clk_log);
    reached = reached && locked;
    model.delay_ps = 500.0;
    step_at = now_us();
    dropped = 1'b0;
    counted = 1'b0;
    back    = 1'b0;
    lost_at = 0.0;
    while (now_us() - step_at < 6.0 && !back) begin
      @(posedge clk_log);
      if (!dropped && !locked) begin
        dropped = 1'b1;
        lost_at = now_us() - step_at;
      end
      if (dropped && count_gate)
        counted = 1'b1;
      back = dropped && locked;
    end
    relock_us = now_us() - step_at;
    report("relock", reached && dropped && counted && back && relock_us <= 3.0,
           $sformatf("locked in low gear before the step: %0d, lock lost %.2f us after the step, count window opened: %0d, locked again %.2f us after the step",
                     reached, lost_at, counted, relock_us));
  endtask

  // No div64 edges must set fail within the time-out
  task automatic case_no_div64();
    real took;
    bit  reached;
    logic [15:0] status;

    start_case();
    model.dead = 1'b1;
    wait_fail(14.0, reached, took);
    read_reg(STATUS, status);
    report("no_div64", reached && status[9:8] == 2'd1 && en,
           $sformatf("fail after %.2f us from reset, cause %0d, en %0d, band %0d kept",
                     took, status[9:8], en, coarse));
  endtask

  // Every band too slow, or every band too fast, must set fail and keep the codes
  task automatic case_impossible(input string name, input real fref_mhz, input bit too_slow);
    real took, target;
    bit  reached;
    logic [15:0] status;
    logic [5:0]  held;

    start_case();
    model.f_ref_mhz = fref_mhz;
    target = 32.0 * fref_mhz / 1000.0;
    // The fastest band at its top unit 60 MHz short, or the slowest at its bottom 60 MHz over
    if (too_slow)
      model.scale = (target - 0.060) / model.table_ghz(0, 31.0, 1'b1);
    else
      model.scale = (target + 0.060) / model.table_ghz(63, 0.0, 1'b0);
    wait_fail(40.0, reached, took);
    held = coarse;
    cycles(512);
    read_reg(STATUS, status);
    report(name, reached && status[9:8] == 2'd2 && coarse == held && held == (too_slow ? 6'd0 : 6'd63),
           $sformatf("fail after %.2f us from reset, cause %0d, band %0d kept",
                     took, status[9:8], coarse));
  endtask

  // The gear step-down from high to low takes five stages of 32 cycles
  task automatic case_step_down();
    real took;
    bit  reached;
    int  count;

    start_case();
    wait_low_gear(40.0, reached, took);
    count = 0;
    while (reached && dut.filter.stage != 3'd5 && count < 1000) begin
      @(posedge clk_log);
      count += 1;
    end
    report("gear_step_down", reached && count >= 159 && count <= 161,
           $sformatf("low gear reached: %0d, last stage after %0d clk_log cycles", reached, count));
  endtask

  // The low-gear integral gain setting passes one decision pair in four at ki_slow = 2
  task automatic case_ki_slow();
    real took;
    bit  reached, held;
    int  passed_pairs;

    start_case();
    write_reg(GEAR, 16'h0082);
    wait_low_gear(40.0, reached, took);
    cycles(512);
    held = reached;
    passed_pairs = 0;
    for (int i = 0; i < 2048; i++) begin
      @(posedge clk_log);
      held = held && locked && dut.control.state == SEQ_LOW;
      passed_pairs += int'(dut.pass);
    end
    report("ki_slow", held && passed_pairs == 512,
           $sformatf("lock held in low gear for 4096 decisions: %0d, %0d of 2048 pairs reached the filter",
                     held, passed_pairs));
  endtask

  // Register block
  task automatic case_registers();
    logic [15:0] first_read  [16];
    logic [15:0] second_read [16];
    logic [15:0] value;
    int          wrong;
    string       detail;

    start_case();
    write_reg(CONTROL, 16'h0000);
    cycles(8);

    // Writes to unused and read-only addresses
    for (int a = 0; a < 16; a++)
      read_reg(4'(a), first_read[a]);
    foreach (first_read[a])
      if (a inside {1, 2, 3, 9} || a >= 10)
        write_reg(4'(a), 16'hffff);
    for (int a = 0; a < 16; a++)
      read_reg(4'(a), second_read[a]);
    wrong = 0;
    detail = "";
    for (int a = 0; a < 16; a++)
      if (second_read[a] !== first_read[a] || (a >= 10 && second_read[a] !== 16'h0000)) begin
        wrong += 1;
        detail = {detail, $sformatf(" 0x%0h:%04h>%04h", a, first_read[a], second_read[a])};
      end
    report("reg_ignored_writes", wrong == 0,
           wrong == 0 ? "writes to 0x1, 0x2, 0x3, 0x9 and 0xa to 0xf changed nothing"
                      : $sformatf("%0d registers changed:%s", wrong, detail));

    // Saturating settings, each as address, written and read back
    wrong = 0;
    detail = "";
    check_write(GEAR,    16'h000f, 16'h0013, wrong, detail);
    check_write(GEAR,    16'h00f9, 16'h00f3, wrong, detail);
    check_write(LOCK,    16'h0002, 16'h0448, wrong, detail);
    check_write(LOCK,    16'h1fff, 16'h1fff, wrong, detail);
    check_write(QUALIFY, 16'h0000, 16'h0408, wrong, detail);
    check_write(WINDOW,  16'h0fff, 16'h0800, wrong, detail);
    check_write(WINDOW,  16'h0010, 16'h0080, wrong, detail);
    check_write(WINDOW,  16'h0201, 16'h0200, wrong, detail);
    check_write(CENTRE,  16'h0000, 16'h0201, wrong, detail);
    check_write(CENTRE,  16'h0f0f, 16'h0f0f, wrong, detail);
    report("reg_saturation", wrong == 0,
           wrong == 0 ? "10 writes read back as saturated" : $sformatf("%0d wrong:%s", wrong, detail));

    read_reg(CONTROL, value);
    report("reg_control", value == 16'h0000, $sformatf("control reads %04h after writing 0", value));
  endtask

  task automatic check_write(input logic [3:0] address, input logic [15:0] written,
                             input logic [15:0] expected, inout int wrong, inout string detail);
    logic [15:0] value;
    write_reg(address, written);
    read_reg(address, value);
    if (value !== expected) begin
      wrong += 1;
      detail = {detail, $sformatf(" 0x%0h wrote %04h read %04h (not %04h)", address, written, value, expected)};
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    rst_n     = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_write = 1'b0;
    reg_read  = 1'b0;

    case_registers();
    case_ki_slow();
    case_step_down();
    case_band("band_low_ref", 245.0, 15.0);
    case_band("band_high_ref", 255.0, -15.0);
    case_fraction();
    case_jump();
    case_wide_step();
    case_relock();
    case_no_div64();
    case_impossible("search_too_slow", 255.0, 1'b1);
    case_impossible("search_too_fast", 245.0, 1'b0);

    $display("simulated_us = %.1f", now_us());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
