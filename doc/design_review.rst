.. ===========================================================================
.. design_review.rst  findings against the plan and their cover
.. ===========================================================================

===================
Pistil design review
===================

1 Findings
==========

The plan was reviewed before any block was designed, and again when a second reading of it raised four
more cases. Each finding is kept below with the case that fails, its severity, the fix taken and the run
or test that covers it. A finding whose cover is a part not built yet stands in ``signoff/pending`` until
that part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The band search counted div64 edges against 16·W, so every trial read slow and the search ran to
       the fastest code. One div64 count was also 32 MHz, coarser than a coarse step.
     - serious
     - The window gates div32 on REF edges in the divider, the extra TSPC ÷2 is the count's LSB and the
       logic holds the upper bits, so one count is 15.6 MHz at W = 512 and the count is static when read.
     - Band search is not built yet (listed in ``signoff/pending``). The logic bench will pick a band
       15 MHz from the target at both reference ends.
   * - R2
     - Loss of lock tripped in steady low gear and at every gear shift, so the loop chattered between
       gears.
     - serious
     - Dither at the reference rate, a 0.15 ps proportional step, a leaky net count with a threshold at
       least twice the steady excursion, blanking after each shift, and Kp and Ki stepped down at the
       shift.
     - Lock detection is not built yet (listed). The logic bench and a 10 µs steady low-gear model run
       at each corner will cover it.
   * - R3
     - The swing budget took amplitude as 0.6 of VREG where it is one to one, so codes, supply and spread
       gave 1.39 to 1.9 against 1.35.
     - serious
     - VREF is a replica tail Vgs plus an rppd drop, holding VREG − Vth. The self-bias loop gain is at
       least 2 and two tail segments follow the coarse MSBs.
     - Bench ``osc`` at every corner, fed by the transistor regulator and bias (rows ``osc_swing_ratio``,
       ``osc_swing_min`` and goal ``swing_ratio_all``). The crossings are run outside CI before the corners
       close.
   * - R4
     - An rfmode=1 varactor adds 0.48 µm of capacitive width, so the smallest proportional pair is 1.2 to
       2.3 MHz and the low-gear limit cycle grows to 3.5 to 6.6 ps.
     - serious
     - ``osc_prop`` is a minimum rfmode=0 pair. The fine units keep rfmode=1.
     - Bench ``osc`` prints ``prop_mhz`` at every corner, held by the row ``prop_unit`` of
       ``signoff/pistil.toml``.
   * - R5
     - An adc_bridge moves an 8 GHz edge by up to one time step, twelve times the low-gear correction.
     - serious
     - The model's detector samples the sign of the excess phase at REF edges.
     - The loop model is not built yet (listed).
   * - R6
     - Presets taken at 50 steps a cycle put a 200-step run five fine units off, because trap reads an LC
       oscillator low by (ωh)²/12.
     - serious
     - Every preset comes from a run at the time step of the run that uses it.
     - Bench ``loop`` measures its presets at its own 2.5 ps step and trims the word twice from the
       frequency measured in the loop run itself before release. It prints ``preset_error_units`` (the preset run alone) and ``start_offset_units``
       (after the trim), the latter held under 0.5 by the row ``loop_preset`` of ``signoff/pistil.toml``.
       Bench ``osc`` prints ``trap_bias_pct``.
   * - R7
     - Benches that each swept 64 codes put CI over 60 minutes.
     - serious
     - Bench ``loop`` fits the coarse bank from eight states (both fine ends at code 0, then the bits
       switched in one by one) in one short ngspice session. The full sweep stays in bench ``osc``.
     - CI's wall time is recorded in the README with each landing.
   * - R8
     - A 20 ps step settled in 0 to 4 cycles depending on where it landed in an 18 to 42 ps limit cycle.
     - serious
     - Kp_hi is one fine unit after the modulator's register, and settling is taken on the phase error
       averaged over one limit-cycle period.
     - Bench ``loop`` uses that definition, places its 20 ps step against the detector's measured
       balance, and also needs both decisions in the hold window, so a loop that is still slewing is
       not taken as locked. The model's agreement row is not built yet (listed).
   * - R9
     - At zero swing the peak detector holds VK near VREG − Vth, so the tail sits at threshold and the
       oscillator may not start. Nothing tested start-up on transistors.
     - serious
     - A weak rhigh pull-up from VREG to VK lets the tail conduct at zero swing.
     - Bench ``osc`` starts both tanks from their operating point with no initial condition or kick,
       with the tank loss's thermal noise (a seeded trrandom current) as the only stimulus, and prints
       ``start_ns``, the time at which the self-biased tank reaches and holds 0.6 Vpp. The supply-ramp
       bench ``startup`` is not built yet (listed).
   * - C1
     - Band found at −40 °C, then warmed to 125 °C while locked. VREG follows Vth and moves the tank, so
       the fine word reaches its rail, the band may not step while locked, and lock is lost.
     - serious
     - The fine half-range must cover the search error plus the drift over temperature at one band.
     - The case holds on transistors. A scratch run of the oscillator subset (schematic) at code 30 moved from
       7.944 GHz at −40 °C to 8.034 GHz at 125 °C, more than the whole 74 MHz fine range. The drift bench
       and the band search are not built yet (listed as ``temperature_drift``). It will keep the band
       found at one temperature extreme and need lock at the other, in both directions.
   * - C2
     - Locked at 245 MHz, the reference moves to 255 MHz. Decisions reverse every 13 cycles, under the
       loss-of-lock threshold, so locked stays high 320 MHz away.
     - serious
     - Repeat the div32 counting window before asserting lock and periodically while locked, and clear
       lock when the count differs from W by more than three.
     - Lock detection is not built yet (listed with this rule).
   * - C3
     - With the tank dead, the CML divider self-oscillates as a ring, clocks the dividers, and the
       start-up row passes.
     - serious
     - The start-up figure is the first div64 edge after the differential tank swing has reached and held
       0.6 Vpp, with the div64 period equal to 64 tank periods, and no kick on the tank.
     - Bench ``startup`` is not built yet (listed with this rule). The first CML ÷2 ran free with a
       dead tank and was fixed (track side twice the hold side), but its tail, widened for the slow
       corner, runs free again at fast in a scratch run (listed as ``divider_free_running``).
   * - C4
     - Drawing only ``osc_core`` leaves the banks and their wiring out of every extracted row, and 2.5 %
       more tank capacitance at slow loses the top of the range.
     - serious
     - The drawn cell is ``osc_core``, ``osc_cbank``, the 31 ``osc_fbank_unit`` instances, ``osc_prop``
       and their tank wiring. Only the coil stays outside.
     - The layout is not built yet (listed with this rule).
