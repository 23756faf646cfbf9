.. ===========================================================================
.. design_review.rst  findings against the plan and their cover
.. ===========================================================================

====================
Pistil design review
====================

1 Findings
==========

The plan was reviewed before any block was designed, again when a second reading of it raised four
more cases (C1 to C4), a third time after the first loop had landed (R10 to R30), and a fourth time
after the logic, the model and the corners had landed (R31 to R39). D1 was found by a bench while the
divider was being redesigned, and D2 to D5 by the loop and dj benches at slow and fast. Each finding is
kept below with the case that fails, its severity, the fix taken and the run or test that covers it. A
finding whose cover is a part not built yet stands in ``signoff/pending`` until that part lands.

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
     - Logic bench cases ``band_low_ref`` and ``band_high_ref`` (a band 15 MHz from the target at 245 and
       255 MHz) and row ``cold_start`` on the model at both reference ends and every corner.
   * - R2
     - Loss of lock tripped in steady low gear and at every gear shift, so the loop chattered between
       gears.
     - serious
     - Dither at the reference rate, a 0.15 ps proportional step, a leaky net count with a threshold at
       least twice the steady excursion, blanking after each shift, and Kp and Ki stepped down at the
       shift.
     - Logic bench ``fraction_hold`` (4,096 decisions held) and row ``steady_low_gear`` (no loss of lock
       over 10 µs of low gear on the model at every corner).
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
     - pytest ``test_model_recovers_a_2ps_modulation`` and rows ``bw_high_gear`` and ``bw_low_gear``.
   * - R6
     - Presets taken at 50 steps a cycle put a 200-step run five fine units off, because trap reads an LC
       oscillator low by (ωh)²/12.
     - serious
     - Every preset comes from a run at the time step of the run that uses it.
     - The loop bench takes its presets from the model's oscillator fit, run at the loop run's own 2.5 ps
       step with the same XSPICE parts, trims once in the loop run, and prints ``preset_error_units`` and
       ``start_offset_units`` (the trimmed word's aim against the frequency reached, row ``loop_preset``).
       Bench ``osc`` prints and corrects ``trap_bias_pct``. The dj bench is not built yet (listed).
   * - R7
     - Benches that each swept 64 codes put CI over 60 minutes.
     - serious
     - Bench ``loop`` fits the coarse bank from eight states (both fine ends at code 0, then the bits
       switched in one by one) in one short ngspice session. The full sweep stays in bench ``osc``.
     - The loop and model benches share one fit run of seven coarse states. CI's wall and CPU time are
       recorded in the README.
   * - R8
     - A 20 ps step settled in 0 to 4 cycles depending on where it landed in an 18 to 42 ps limit cycle.
     - serious
     - Kp_hi is one fine unit after the modulator's register, and settling is taken on the phase error
       averaged over one limit-cycle period.
     - Bench ``loop`` scores the transistor run and the model run from the same start by one definition
       (row ``model_agreement``). One step a corner is run, not four staggered ones.
   * - R9
     - At zero swing the peak detector holds VK near VREG − Vth, so the tail sits at threshold and the
       oscillator may not start. Nothing tested start-up on transistors.
     - serious
     - A weak rhigh pull-up from VREG to VK lets the tail conduct at zero swing.
     - Bench ``startup`` at every corner (row ``startup_tr``) from a supply ramp with no kick, and the
       logic bench's ``no_div64`` case (fail within the time-out).
   * - C1
     - Band found at −40 °C, then warmed to 125 °C while locked. VREG follows Vth and moves the tank, so
       the fine word reaches its rail, the band may not step while locked, and lock is lost.
     - serious
     - The fine half-range must cover the search error plus the drift over temperature at one band.
     - Bench ``drift`` at every corner (row ``drift_margin``). With VREG flat the drift at one band is
       0.9 to 2.2 MHz, under one fine unit.
   * - C2
     - Locked at 245 MHz, the reference moves to 255 MHz. Decisions reverse every 13 cycles, under the
       loss-of-lock threshold, so locked stays high 320 MHz away.
     - serious
     - Repeat the div32 counting window before asserting lock and periodically while locked, and clear
       lock when the count differs from W by more than three.
     - The count check runs before lock, every 4,096 clk_log cycles while locked and during relock. Logic
       bench ``ref_jump`` (a 10 MHz jump while locked clears lock).
   * - C3
     - With the tank dead, the CML divider self-oscillates as a ring, clocks the dividers, and the
       start-up row passes.
     - serious
     - The start-up figure is the first div64 edge after the differential tank swing has reached and held
       0.6 Vpp, with the div64 period equal to 64 tank periods, and no kick on the tank.
     - Bench ``startup`` takes the first div64 edge after the swing has held 0.6 Vpp with div64 at 64
       tank periods, and prints ``dead_edges``. Bench ``div`` holds the chain free of edges with both
       inputs at the common mode (row ``divider_free_running``).
   * - C4
     - Drawing only ``osc_core`` leaves the banks and their wiring out of every extracted row, and 2.5 %
       more tank capacitance at slow loses the top of the range.
     - serious
     - The drawn cell is ``osc_core``, ``osc_cbank``, the 31 ``osc_fbank_unit`` instances, ``osc_prop``
       and their tank wiring. Only the coil stays outside.
     - The layout is not built yet (listed with this rule).
   * - R10
     - At ss and 125 °C the switched tail ran class AB, with 30 % of its peak current at the zero
       crossings.
     - serious
     - The share is printed at every corner, with a project row of 0.08 from a kit calculation at ss and
       125 °C that spends half of the 44 fF a side of slow range margin on a tail about 2.2 times wider
       with its gates near 0.41 V (``notes/osc_core-tail-zero-share.md``).
     - Bench ``osc``, row ``osc_tail_zero_share``. It reads 0.21 at tt, 0.41 at slow and 0.18 at fast, and
       the wider tail is not built yet (listed).
   * - R11
     - The self-bias loop gain was 0.5 to 0.8, not 2, so the swing across corners was 1.50 against 1.35.
     - serious
     - A slow trim in ``osc_core``: a replica peak detector holds the trough, an amplifier compares it
       with a tap at 0.60 of VREG and trims the tail gates' DC level, while the detector still drives VK.
     - Bench ``osc``, rows ``osc_trim_gain`` (share returned 0.92 to 0.99, a DC gain above 11) and goal
       ``swing_ratio_all`` (1.20 across corners in the CI run of commit 4e201ba).
   * - R12
     - A claimed VREF slope hidden by the corner pairing was not confirmed by a run.
     - moderate
     - VREF is a Vgs plus rsil and rppd drops, mixed to be flat, then divided to 3/4 and filtered.
     - Bench ``reg``, row ``vref_flat`` (±0.28 to ±0.41 % from −40 to 125 °C), and the corrected note
       ``notes/osc_core-temperature-drift.md``.
   * - R13
     - The fine range could not cover placement error plus drift.
     - serious
     - VREG is flat over temperature and the swing is held by the trim, so the drift at one band is now
       under one fine unit. The tracking fallback is not needed and was not built.
     - Bench ``drift``, row ``drift_margin`` (9.6 to 14.0 units against 2).
   * - R14
     - The CML ÷2's tail, widened for slow, ran free at fast with a dead tank.
     - serious
     - The tail is back at 120 µm and the gain is in a resistively loaded CML stage ahead of
       ``cml2cmos``'s couplers.
     - Bench ``div``, rows ``divider_free_running`` and ``divider_count`` at every corner, and the fault
       ``div_cml2_equal_clock_pairs``.
   * - R15
     - An off coarse switch saw about 1.65 V at fast, and a fine unit 1.43 V across its oxide.
     - serious
     - Off plates are biased at VDD/2 through a pair of equal rhigh resistors.
     - Bench ``osc``, row ``osc_stress`` at the kit's 1.5 V. Slow reads 1.506 V at its first state while
       the trim is still pulling the swing down (listed).
   * - R16
     - The varactors' bodies were tied to their control lines, which needs an isolated well.
     - serious
     - The bodies of ``osc_fbank_unit`` and ``osc_prop`` are at VSS.
     - Bench ``osc`` measures the steps again (fine unit 2.16 to 3.01 MHz, row ``osc_fine_unit``;
       proportional 0.284 to 0.419 MHz, row ``prop_unit``).
   * - R17
     - Two ideal word trims released the loop 0.2 units from lock, so a dead integral path still met
       ``lock_tt``, and the preset run lacked the XSPICE parts that set the loop run's step control.
     - serious
     - The preset and detector runs carry the loop run's XSPICE parts. The loop run trims its word
       once, from the frequency it measures with the logic held, then loads a word 0.8 units off it
       with the corner's sign (tt below, slow and fast above), so the whole loop is released at least
       0.5 units off. The bench fails on a smaller offset or the wrong sign, and lock needs the integral
       word, read at the clk_log cycles whose decision pair was mixed, to take back at least 0.15 of it
       (0.74 at tt in the CI run of commit 4e201ba).
     - Bench ``loop`` at every corner (``release_offset_units``, ``integral_move``), pytest
       ``tests/test_loop_lock.py`` (a dead integral path is not locked), and the logic fault
       ``logic_dead_integral`` in the logic bench.
   * - R18
     - The 20 ps step landed about 6 ps from balance, the deserialiser's reset DN, DN pair acted as a
       decision, and a failed alter passed silently.
     - serious
     - REF is placed, read back one cycle later with the logic in reset, and placed again, because the
       detector's kickback moves the div32 edge it lands on. The bench fails unless the first edge
       after release is 20 ± 2 ps from the measured balance, with the sign alternating by corner. The
       loop's cosim top takes the first pair after reset as neutral. Any error line in an ngspice log
       fails the run.
     - Bench ``loop`` (``start_error_ps``), pytest cases for the first edge, error lines and logs with
       zero or two releases and a failed measure.
   * - R19
     - Fast settled at 100 ns of a 180 ns run, the limit-cycle search stopped at lag 11, a slow drift
       with mixed decisions passed and a cycle slip before the hold was forgiven.
     - serious
     - Lock needs a record after release of at least twice the settling plus the hold, a drift over the
       hold under the tolerance by its fitted slope, a hold mean within 10 ps of the balance and no slip.
       The limit cycle is the shortest lag within a tenth of the strongest autocorrelation peak.
     - Bench ``loop``, pytest cases for a locked limit cycle, an all-DN ramp, a slow ramp across the
       balance and a cycle slip.
   * - R20
     - An environment variable switched sign-off to the behavioural top without a word.
     - serious
     - The loop bench has one top, the transistor top, and the behavioural top is gone.
     - pytest ``test_signoff_runs_only_the_transistor_top``.
   * - R21
     - Nothing tested the limit-cycle pick, phase tracking, lock figures, offset sign or release parsing.
     - serious
     - Synthetic records written by ``tests/cases/make_loop_cases.py``.
     - ``tests/test_loop_lock.py``.
   * - R22
     - The gear-stage counter was not cleared at a stage change, low gear had never run, and the cosim
       top had two output vectors.
     - serious
     - The counter clears at each stage. The loop's cosim top has one 26-bit input and one 32-bit
       output vector, with the coarse code held by the bench's sources, and the model's has one 27-bit
       input and one 17-bit output.
     - Logic bench ``gear_step_down`` (160 cycles) and every lock case, which runs low gear.
   * - R23
     - Open items were not all true.
     - serious
     - ``signoff/pending`` was rewritten from this landing's runs.
     - Read at each review.
   * - R24
     - The osc bench held two oscillators in one session, and ``patience = 3`` tripled every time-out.
     - serious
     - Each oscillator runs in its own concurrent session, ``patience`` is gone and each bench sets its
       own minutes.
     - CI's wall and CPU time in the README.
   * - R25
     - An amplitude amplifier driving VK squegs near class C.
     - serious
     - The detector keeps driving VK, and the trim acts on the tail gates' DC level with a time
       constant of 9 to 28 ns.
     - Bench ``osc``, rows ``osc_settle_bank``, ``osc_settle_supply`` and ``osc_trim_tau``. No squegging
       was seen. The bank step settles in 40.8 ns at tt against 40 ns and the trim reaches 8.8 ns at
       fast against 10 ns (both listed).
   * - R26
     - A hard class-C rule costs the range at slow.
     - serious
     - The zero-crossing row comes from a kit calculation within the range margin.
     - As R10.
   * - R27
     - Centring bounced between two bands when one step exceeded twice the threshold.
     - serious
     - The threshold is half the largest step over codes and corners, at most one step a lock, never
       reversed.
     - Logic bench ``wide_step`` (an 18.5-unit step against a mean of 8.2 centres once and never
       bounces).
   * - R28
     - A fresh count window after the slew added 2 µs to relock.
     - serious
     - The count window opens at loss of lock and runs during the slew.
     - Row ``relock`` on the model (2.23 to 2.42 µs at every corner and reference end in runs of this
       landing's logic), and the logic bench's ``relock`` case (2.44 µs).
   * - R29
     - Slow read unlocked because its last REF edge was paired backwards with the previous div32 edge.
     - serious
     - Each REF edge is paired only with a div32 edge within half a reference period, and an edge whose
       partner lies past the record is dropped. An unpaired edge inside the record counts as a slip.
     - pytest ``test_record_ending_before_the_last_div32_edge``, row ``lock_corners``.
   * - R30
     - CI used about 210 CPU-minutes, over the 180 that a 2-core machine can give in 120 minutes.
     - serious
     - Loop runs save only the nets they read, which took the whole transistor deck from about 0.12 to
       about 0.2 simulated ns a CPU-second, and every bench prints its CPU-seconds. The decks that serve
       the loop run take reltol 2e-3, the model bench's nine runs share one fit a corner, and the drift
       bench runs at 36 steps a cycle.
     - CI's CPU time, per bench, in the README. The CI run of commit 4e201ba still used 236.8
       CPU-minutes on 8 cores, and that of a6ba115 pinned to 2 cores 222.0 in 114 minutes of wall time
       (listed as ``ci_cpu_time``).
   * - R31
     - Every bench that started from the operating point read the oscillator while its amplitude trim
       still slewed TX up from near 0 V. The model fit read code 0 at 45 ns and code 1 at 52 ns, so bit 0
       came out 45 % (tt) to 69 % (fast) short of a 32nd of bit 5, and the noise bench's kicks and
       ``.noise`` points were taken at 1.92 Vpp against a settled 1.78 Vpp.
     - serious
     - Each bench settles its own oscillator before it reads. The fit runs as one ngspice session and
       reads a state only once its frequency moves less than 20 kHz a ns and TX less than 0.5 mV a ns,
       with a cap per state, and its coarse bits must be within 5 % of binary. The coarse bank's plates
       were retrimmed for that, since bit 0's bias resistors add about 6.6 fF to an 11.5 fF plate. The
       noise bench restarts from its settle run's held slow nets, the drift bench holds every state until
       it is still, and the osc bench checks TX, VREG and the swing for stillness before its first reading.
     - pytest ``test_fit_readings`` (a decaying drift refused, bits 10 % off binary fail the fit) and
       ``test_drift``; bench ``model`` at every corner, whose fit prints its binary shares; bench
       ``noise``, which fails if the swing at its first kick differs by over 1 % from 40 ns later;
       ``notes/model-fit-settling.md``, ``notes/osc_cbank-binary-steps.md``.
   * - R32
     - The lock evidence does not force the integral path, and lock_tt has no margin on the release
       offset, since Kp_hi and osc_prop alone hold 0.53 units.
     - serious
     - The loop is released 1.1 units from the trimmed word against a floor of 0.6 units, so a trim
       error of the loop_preset allowance still leaves it beyond Kp's reach, and the tt record before
       the agreement step is 360 ns. At slow and fast the model's settling run, released the same
       1.1 units, passes every lock check of the whole loop. The planted fault acts in
       ``pistil_logic.sv``, which the loop's cosim top does not hold, so the model bench also runs the
       logic's own acquisition after band search 1.1 units off, judged by the same checks
       (``notes/model-acquire-full-logic.md``).
     - Rows ``lock_tt``, ``lock_corners`` and ``model_acquire_lock``; fault entry
       ``logic_dead_integral_acquire``; pytest ``test_model_record_held_by_kp_alone_is_not_locked``.
   * - R33
     - The noise budget weighted the devices at GA, GB and VK with their fast kick sensitivities, though
       below its bandwidth the trim returns the tail gates' level, and it dropped TSA, TSB, VT and VTR.
     - serious
     - Devices at GA, GB and VK take settled sensitivities against a still copy, as TX does, and each
       source is weighted between its fast and settled sensitivity through the trim's pole. TSA, VT and
       VTR are kicked, so RSA, RSB, RTP, RR1 and RR2 enter the budget, and every source is placed on its
       node by a rule read from the netlist. Three trim-amplifier sizings were then tried for pn_1mhz and
       none was kept.
     - pytest ``test_noise`` and ``test_budget``; bench ``noise`` at every corner; row ``pn_1mhz``,
       pending with its figures (``notes/noise-trim-weighting.md``, ``notes/osc_core-own-noise.md``).
   * - R34
     - At slow the trim's reference step started 70 ns after the 31 to 32 bank step, inside its
       settling, and the time constant was a first-order reading.
     - moderate
     - The osc bench holds its start 230 ns and steps the reference 170 ns after the bank step, fails if
       that is under five time constants, and fits the time constant as one exponential.
     - Bench ``osc`` at every corner; pytest ``test_osc_figures``; row ``osc_trim_tau``, pending
       (``notes/measure-osc-settled-start.md``).
   * - R35
     - A fit cache in ``build/fitcache`` let the loop, model and noise benches read one oscillator fit a
       deck.
     - serious
     - The cache is removed. Each bench run fits its own oscillator from its own settled start.
     - No file under ``build/`` is read by another bench; each run folder holds its own
       ``fit_record.txt`` (``notes/model-fit-cache-inline.md``).
   * - R36
     - The agreement row was taken from the whole loop's release, where Ki's frequency acquisition sets
       the time, and printed nan at slow and fast.
     - serious
     - Transistors in lock in high gear take a 20 ps REF step at every corner: at tt after the whole
       loop's hold, at slow and fast as the run started in lock, now 300 ns long. The model starts from
       the same band, word and frequency with the fine and proportional units scaled to the unit that
       the preset run reads at the band, takes the step that the transistors showed against their own
       settled mean, and both records are averaged over the transistors' limit cycle.
     - Row ``model_agreement`` at every corner; pytest ``test_step_settling_known_answer`` and
       ``test_agreement_fit_scales_units_both_ways``; ``notes/model-agreement-settled-start.md``.
   * - R37
     - The divider stopped dividing 8.2 GHz below 0.8 Vpp at slow and needed 1.4 to 1.8 Vpp at ss with
       bcs passives, and at ff with wcs passives the dead chain ran free at 6.24 GHz.
     - serious
     - ``div_cml2`` takes an input stage ahead of a self-biased clock pair, with the bias set against a
       replica of the rppd latch load, so the chain counts 8.2 GHz from 0.6 Vpp. The div bench drives a
       third chain at 0.6 Vpp. A minimum-size keeper on SECOND in ``div_tspc2`` holds a dead stage with its
       clock high at slow, and ``cml2cmos`` takes 15 kΩ bias resistors so that the end of the supply ramp
       no longer pulses CK4G (``notes/dividers-cml2-slow-dead-edge.md``,
       ``notes/dividers-cml2-startup-edge.md``).
     - Row ``divider_count_floor`` at every corner beside ``divider_count`` and
       ``divider_free_running``; ``make crossings`` (``doc/crossings.md``, commit b95df12), where the chain
       no longer runs free at ff_wcs but still misses the 0.6 Vpp count at ss_bcs and ff_hot_low (listed
       under ``crossings`` in ``signoff/pending``).
   * - R38
     - The jitter row is not in CI, because bench dj takes 113 CPU-minutes at slow.
     - serious
     - Bench dj runs in CI at slow: a settle run of the loop deck at 2.5 ps with the logic held, TX held
       through the tank's start, one trim at 0.625 ps and low gear from release through
       ``skip_stages``. It places REF at the swept balance, about 6 ps below the loop's own, so it
       gives no figure yet; the long form stays as ``make dj``.
     - Row ``dj_low_gear`` and part ``bench_dj``, pending (``notes/dj-low-gear-start.md``,
       ``notes/dj-run-time.md``).
   * - R39
     - CI's two-core margin was six minutes before the drawn oscillator and the flow.
     - serious
     - Every bench prints its CPU seconds, and the transistor decks were profiled for saved vectors,
       step control, solver options and device count; no option cut their time without moving a
       figure (``notes/measure-deck-profile.md``). CI was measured pinned to 2 cores.
     - Rows ``ci_cpu_time`` and ``ci_run_time``, pending, with CI's CPU-minutes per bench and its
       times on 8 and 2 cores in the README.
   * - D1
     - With a dead tank at slow, a TSPC stage's floating QB leaked to mid-rail and the next stage ran as
       a ring, giving div64 edges.
     - serious
     - A weak keeper from Q back to QB in ``div_tspc2``.
     - Bench ``startup``, row ``startup_dead_edges``.
   * - D2
     - The oscillator fit held each bank state 5 to 7 ns while its amplitude trim still rose from 0 V
       (40 ns at fast, over 60 ns at slow). The fit missed the lock word by 2 to 11 units, its fine unit
       at fast read 6 % low, and the loop run, started from the nearest fit state, drifted 0.03 units a
       nanosecond through its trim and release.
     - serious
     - A preset run of the fit's circuit at the loop's band reads the tank at 50 ns, moves the word once
       and reads again at 100 ns; the word and the fine unit come from the two readings, and its end
       state starts the loop run.
     - Row ``loop_preset`` at every corner; pytest ``test_preset_word_*``;
       ``notes/measure-loop-preset-run.md``.
   * - D3
     - At slow and fast the loop deck's operating point failed gmin and source stepping, and ngspice's
       transient fallback dropped every start value, so the trim started discharged. A 100 fC kick
       from the preset tail bias let the tank die for 20 ns.
     - serious
     - Start values only on the bias, the regulator, VREF, VREG, VK and the trim's integrator, a 10 Gohm
       shunt on every node, a 600 fC kick, and any "Transient op started" line fails the bench.
     - pytest ``test_log_error_lines_are_found``; ``notes/measure-loop-ic-dropped.md``.
   * - D4
     - From a settled start and a release of 0.5 to 1.5 units the whole loop settles in 70 to 190 ns, so
       its record of twice that plus the hold takes over 30 CPU-minutes a corner.
     - moderate
     - The whole loop runs at tt in CI. At slow and fast CI runs the specification's two runs: the
       model's settling run fitted at the corner and ten REF cycles on transistors started in lock,
       checked for the count and for a correction of the right sign. ``make lock-corners`` runs the whole
       loop there with a 480 ns record.
     - Rows ``lock_tt`` and ``lock_corners``; pytest ``test_in_lock_*``; ``make lock-corners``.
   * - D5
     - The integral check read the word only at clk_log cycles with a mixed decision pair, and a limit
       cycle of two UP and two DN decisions has none, so a locked tt run read no integral move.
     - moderate
     - The bank is read at every clk_log cycle and Kp_hi's unit is taken off by the pair read at the
       same edge.
     - Row ``lock_tt``; pytest ``test_integral_levels_take_off_kp`` and ``test_dead_integral_path_is_not_locked``.
