=============================
Maedro design review findings
=============================

1. Findings
===========

Findings 1 to 10 come from the design review of the plan, which worked by
cycle-level arithmetic and ran no circuit simulation, and finding 11 from the
loop model. Findings 12 to 15 come from a second review of the plan, which
also worked by reading, and each was then checked by the run named beside it.
The capture change of finding 12 went through the same review once more, with
only the specification and the changed design as input and cases worked in a
cycle model of its own (findings 17, 20 and 21). Findings 16, 18, 19 and 22 to
30 come from the loop model, the benches, the crossed corners, the
controller's own bench and flow, and the model bench. The rules of findings
23, 26 and 27 went through the same review once more, with only the
specification and the changed design as input and cases worked in a cycle
model of its own and in Icarus (findings 31 to 40). It ran no circuit
simulation. Findings 41 to 43 come from the comparator's offset and crossing
runs on the drawn comparator, and finding 44 from the loop model. Each is
carried with its severity, the fix taken in the design and the run that covers
it. A run marked pending is listed in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 14 28 26

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - Integral-only one-switch loop with one clock of latency grows its orbit
       until the code clips (55 to 200 mV peak to peak).
     - Blocks ripple, fast-shift, DC error and overshoot rows
     - Two-unit P segment driven from the lo latch within the clock, and
       one-switch register moves every N_I clocks (capture as finding 12).
     - Loop model orbit at five corners and 1, 8, 16 mA (doc/loop_model.rst);
       regulation bench ripple rows at every corner.
   * - 2
     - A lo1 that stays high through the loop latency repeats +3 moves and
       overshoots at fast_cold.
     - Blocks ripple at 16 mA and overshoot
     - lo1 adds 3 once per excursion and re-arms when lo falls. lo2 and hi
       act at most every second clock.
     - Controller d_cosim smoke test (tests/test_controller_cosim.py); model
       load-step sweep; load-step bench at every corner; the cocotb
       bench's lo1 re-arm and alternating sequences (row controller_bench).
   * - 3
     - A fixed wake code either stalls at slow_hot or peaks above 0.95 V at
       fast_cold.
     - Blocks wake-up rows and regulation at slow corners
     - Rate-limited wake ramp of one switch every M clocks with no cap, ended
       by the first sample with lo low or hi high.
     - Model wake from 0 and 0.3 V at 1, 2, 16 mA over every clock phase;
       wake-up rows at every corner.
   * - 4
     - en low for 10 to 20 ns near an orbit peak at fast_cold strands the
       ramp with hi disabled, and vout climbs to about 1.3 V.
     - Functional overvoltage in a mode change
     - The wake ramp also ends on hi, and hi acts in every mode.
     - Glitch benches at 1 mA (typ, fast_cold) and 16 mA (typ, slow_hot),
       rows glitch_peak_1ma, glitch_peak_16ma, glitch_recovery_1ma and
       glitch_recovery_16ma; model glitch case.
   * - 5
     - StrongARM kickback through unequal tap and reference impedances
       leaves about 26 mV of differential error at the decision.
     - Blocks DC error rows and moves every threshold
     - The reference inputs hang on a replica of the ladder with both ends
       at a decoupled reference node (8 pF, finding 18), so each sees its
       tap's network,
       with a 150 fF cap_cmim on every input. Separate branches equal to
       each tap's Thevenin resistance, as first planned, still left 13 to
       18 mV (doc/notes/kickback_trip_error.rst).
     - Trip bench at every corner (rows trip_lo, trip_hi, trip_lo1,
       trip_lo2, within 2.7 mV in signoff run, schematic), and trip_lo on
       the drawn core.
   * - 6
     - At fast_cold and light load the one-sided orbit reaches hi's trip
       point.
     - Blocks ripple and fast-shift rows at light load
     - hi and lo1 placed from the model's orbit peak and trough plus
       3 sqrt(2) sigma of offset and the kickback residue, on a ladder of
       100 units.
     - Model orbit table and offset margins (doc/loop_model.rst, section
       3.2); regulation bench fast_shifts at every corner. The comparator's
       offset misses the budget these margins set (signoff/pending).
   * - 7
     - Capture on the edge that starts the next comparison tears the
       thermometer code when a decision is slow.
     - Erodes margin, silicon hazard
     - First cut: capture on the falling edge of clk_g, bridge delays from
       the standard-cell Liberty. Replaced by finding 12: the capture is on
       the next rising edge, where the SR latches still hold the previous
       decision, since the earliest new one lands 0.28 ns after the edge.
     - Comparator bench at typ and slow_cold (row comparator_decision);
       the flow run's hold slack with a 0 ns minimum input delay (row
       controller_hold, +0.065 ns at fast).
   * - 8
     - Per-load runs at five corners and faults rerunning rows exceed the CI
       time aim.
     - Misses the CI aim
     - One regulation run a corner carries the wake and the load staircase,
       one load-step run carries both steps, other benches start precharged,
       and the schematic ladder holds one rppd a tap interval.
     - CPU time of each bench run and CI wall time in README.md.
   * - 9
     - The clock gate's input stage toggles at 400 MHz in power-down and
       draws about 5.5 uA.
     - Erodes margin of the 30 uA row
     - Small input stage and NAND clock input. The row is measured as an
       average over whole clock periods of a transient.
     - Powerdown bench (row powerdown_current).
   * - 10
     - One switch for one clock budgeted inconsistently against the output
       capacitance at bcs.
     - Minor
     - Step budget derived from the model's code-to-current table at bcs.
     - Loop model table (doc/loop_model.rst).
   * - 11
     - Found with the loop model after the review. A rate-limited wake ramp
       ended by lo low or hi high arrives at 0.9 V with about five units and
       the P segment on, and peaks at 0.951 V at typical and 0.958 V at
       fast_cold for every M up to 8.
     - Blocks the wakeup_peak row
     - The ramp ends on the first sample with lo1 low or hi high, which
       removes six switches and sets the guard whatever fdr_en is. M = 8.
     - Model wake table (doc/loop_model.rst, section 5);
       tests/test_controller_cosim.py against the model's controller;
       wake-up rows at every corner.
   * - 12
     - Second review of the plan. The falling-edge capture leaves the
       controller 0.35 ns for its next-state logic after a 0.9 ns decision.
       Yosys onto the kit's cells, timed at the slow Liberty (1.08 V,
       125 C) with a 5% derate, gave a worst setup slack of -6.2 ns on the
       unbuffered netlist of the landed RTL.
     - Blocks the controller's setup row
     - The decisions are captured on the next rising edge of clk_g, with the
       rules folded into flags of the registered state, so that each
       decision only enters the last gates of the move selects. This adds
       1.25 ns to the loop latency (doc/controller_timing.rst), which the
       rules of findings 16 to 18 take up.
     - The controller's run through the kit's OpenROAD flow, routed, at
       slow and fast with a 5% derate: +0.030 ns setup, +0.065 ns hold (rows
       controller_setup and controller_hold).
   * - 13
     - Second review of the plan. Power-down current measured with vout near
       0.3 V would hide switch leakage that grows with vin - vout.
     - Would erode the 30 uA row
     - Already handled. The powerdown bench starts at 0 V and the load holds
       vout there, with a mean of 0.28 mV over the window at fast_hot, so
       the switches see the whole of vin.
     - Powerdown bench (row powerdown_current, figure vout_mean_mv).
   * - 14
     - Second review of the plan. Counting fast shifts as code changes of
       three or more misses a remove-6 at code 0 or 1, where the code
       saturates.
     - Would hide a ripple-row failure at light load
     - fast_shifts counts the captures with hi, lo1 or lo2 high in the 1, 8
       and 16 mA windows, whatever the code does (benches/fast_shifts.inc).
     - Known-answer case tests/cases/fast_shift_count.sp with three hi
       captures at rest (tests/test_fast_shifts.py); regulation bench.
   * - 15
     - Second review of the plan. A signed model error passes the agreement
       row however far the model is too optimistic.
     - Would void the model_agreement row
     - The model bench prints undershoot_error_mv as the absolute
       difference of the model's and the transistors' undershoots for the
       same settled 1 to 16 mA step, so an optimistic model fails the row
       as surely as a pessimistic one.
     - tests/test_model_bench.py, with the model 40 mV above and below the
       transistors, a factor of 2 either way, and missing or garbled
       figures, which fail the bench; model bench at typ (row
       model_agreement).
   * - 16
     - Found with the loop model after the capture moved. Removing six
       switches on hi at the new latency locks the loop into a hi and lo2
       orbit after some load steps, 75 to 111 mV peak to peak with fast moves
       in steady state at typ, fast_cold and fast_hot.
     - Blocks the ripple and fast-shift rows
     - hi takes the code to min(code / 2, code − 3), and quiet holds the
       one-switch rule for two captures after any fast move. This departs
       from the plan's shift of six on hi, for the reason given.
     - Loop model rule comparison (doc/loop_model.rst, section 3.3);
       regulation bench fast_shifts at every corner.
   * - 17
     - Held-out load sequence and this review. A release 20 to 30 ns after
       a rise to 16 mA, while the code still stands above its equilibrium,
       overshot 94 mV on the landed design at slow_hot. After the capture
       moved, it overshot 127 mV at typ on the schematic and 134 mV on the
       extracted core (doc/notes/release_after_dwell.rst).
     - Blocks the overshoot row
     - hi acts on every capture, and the guard holds lo2 for two captures
       after a six-switch move or a halving. A hold of the one-switch rule
       after fast up-moves was tried and dropped, since it let vout settle
       below the target in a mismatch sample.
     - Load-step bench with the loop model's worst dwells (rows undershoot
       and overshoot at every corner); model dwell sweep
       (doc/loop_model.rst, section 8).
   * - 18
     - Trip bench at the extreme corners. The kick of four reference inputs
       moves the 2 pF reference node, and at fast_hot every trip point
       stood 4.5 to 7.2 mV high (doc/notes/trip_vref_kick.rst).
     - Missed the ±6 mV trip_hi row at fast_hot
     - 8 pF of cap_cmim on the reference node.
     - Trip rows at every corner, and trip_lo on the drawn core in
       signoff/sense_core.toml.
   * - 19
     - Crossed corners beyond the locked five (ss at -40 C and 1.32 V, ff at
       125 C and 1.08 V, passives against the transistors), one run of each
       block's shortest bench (doc/crossed_corners.rst).
     - Minor. At ff, 1.08 V, 125 C the comparator keeps a memory of its last
       decision of about 0.6 mV, so a +1 mV input after −1 mV is missed.
       Trip points hold within 2.2 mV there.
     - None yet, listed in signoff/pending. Every other figure meets its
       limit at every crossing.
     - ``make -j2 crossed``, run once outside CI.
   * - 20
     - Review of the changed capture. The move function returned enum
       constants through conditional expressions, which Icarus refuses
       without a cast, so the reset test in Icarus could not compile.
     - Blocks the controller_reset row once built
     - Plain if and else in the move function, and ``make rtl-lint``
       compiles the controller with Icarus.
     - ``make rtl-lint`` in ``make check``.
   * - 21
     - Review of the changed capture. A decision later than the 0.9 ns
       budget could split the move select across the on[] flops and leave a
       torn thermometer code. Not shown as a fault, since it rests on the
       comparator's regeneration at low overdrive.
     - Margin. The setup slack at slow is +0.111 ns on the budget.
     - The budget stays 0.9 ns at slow_cold, and the flow's constraints use
       it.
     - Comparator bench at slow_cold (row comparator_decision);
       the controller's flow run (row controller_setup).
   * - 22
     - Drawn sense core. Its first extraction put 22 to 36 fF of wiring on
       the comparators' internal nets, and the lo comparator then took
       1.48 ns at slow_cold to decide 1 mV at its tap, with a memory of its
       last decision. With that core the loop at slow_hot orbited at 58.7 mV
       with fast moves (doc/notes/extracted_comparator.rst).
     - Blocked the rows set on the extracted core, and the 0.9 ns decision
       budget that the controller's timing uses
     - The comparator was drawn again with the output stage short, the pairs
       symmetric and shielded, and the core's input networks matched
       (doc/comparator.rst, section 7). Extracted, it decides in 0.885 ns at
       slow_cold (row decision_drawn, make check of this landing), and every
       row of the macro runs on the extracted core.
     - Row decision_drawn and the trip row in signoff/sense_core.toml; every
       bench of signoff/maedro.toml on the extracted core.
   * - 23
     - hi against the load-step overshoot. At the fast corners the 8 to
       16 mA step overshoots by 30 to 34 mV, close to the hi trip point,
       which on the drawn core lies 1.5 to 2.0 mV below its target. hi can
       fire on the step and the loop then needs about 90 ns to settle, and at
       fast_hot the drawn core's loop keeps a 65 mV orbit of 1 to 6 switches
       at 16 mA (doc/notes/step_sets_off_hi.rst).
     - Major at fast_hot, where ripple_16ma and ripple_without_fast_shift
       were missed on the extracted core.
     - The cause is the taps' lag of 1.2 to 2.0 ns (finding 28), which turns
       the P segment and the one-switch rule into a slow orbit where a switch
       carries 3.6 to 4.2 mA. Rule d acts every fourth capture (N_I = 4), hi
       holds for two captures after its cut, and rule t takes back part of a
       fast up-move (doc/controller_timing.rst, section 2).
     - Regulation bench, rows ripple_16ma and ripple_without_fast_shift at
       every corner over three 16 mA windows (extracted core); ``make
       histories``, doc/records/histories.rst.
   * - 24
     - Controller's cocotb bench in Icarus. The move function read
       registered state beside its arguments, and its continuous assignment
       was evaluated again only when a decision changed. Icarus follows that
       rule, so a stale wake-exit move reloaded the guard and a later lo2
       added three switches where the model added six. Verilator and Yosys
       treat the assignment as plain logic, so d_cosim and synthesis never
       showed it.
     - Would make Icarus, the reset test's simulator, disagree with the
       netlist
     - The move is computed in always_comb.
     - Controller bench (row controller_bench, directed sequence
       held_after_exit). Run by hand on the RTL before the fix it gave 3082
       mismatches over 24775 cycles, and none after it in make check.
   * - 25
     - Controller's flow run. Routed without an output budget, the slowest
       on[] bit took 1.45 ns from the clk port at slow and 0.61 ns at fast,
       where the top level and the model took 0.43 ns at every corner.
     - Understated the loop latency at slow by up to 1 ns
     - An on[] budget of 0.80 ns in the flow's constraints (pins in bit
       order on one edge, a smaller core, no output buffers), and the top
       level's d_cosim delay and the model's t_logic take the routed figure
       of the slowest bit at each timing corner: 0.771, 0.521 and 0.356 ns.
       With 1.45 ns at slow_hot the load-step and regulation benches still
       met their rows (doc/controller_timing.rst, section 4).
     - Flow bench (rows controller_setup and controller_on_delay_slow, _typ
       and _fast); every transistor bench with the routed delay.
   * - 26
     - Model bench's transistor run at typ. After a settled 1 to 16 mA step
       the extracted core's loop overshoots past hi, halves the code and
       keeps an orbit of hi and lo2 moves of about 110 mV (0.836 to
       0.946 V, period about 50 ns) for at least 600 ns. The model reads the
       first trough within 6.3 mV but its recovery stays below hi
       (doc/notes/lock_in_after_full_step.rst).
     - Breaks steady ripple at 16 mA when reached from a light load. The
       ripple rows reached 16 mA from 8 mA and passed.
     - The lag of the taps (finding 28) let rule d add while vout recovered,
       and hi then cut on three captures in a row. hi now removes six and
       holds for two captures, rule t takes back three or six switches when
       vout crosses the target after a fast up-move, and the guard on lo2
       lasts three captures. The loop model with the lag shows the orbit
       with the first rules and none with these (doc/records/rule_search.rst).
     - Regulation bench, 16 mA window after a settled 1 to 16 mA step
       (pp_16ma_b, rows ripple_16ma and ripple_without_fast_shift) at every
       corner; ``make histories``; a hand run of the step at typ with the new
       rules, which settled within 100 ns (build/hand/full_typ).
   * - 27
     - Model's input-step record. A supply step up of 100 mV in 1 ns at
       16 mA leaves the loop at slow_cold in a hi and lo2 orbit of 0.834 to
       0.947 V at four of eight clock phases (doc/records/input_step.rst).
       One transistor run at one of those phases kept an orbit of 0.821 to
       0.949 V for the 500 ns to its end.
     - Breaks steady ripple at 16 mA after a supply step
     - As finding 26.
     - Regulation bench, 16 mA window after a 100 mV supply step up (pp_16ma_c)
       at every corner, after a step down first at the 1.32 V corners;
       ``make histories`` (supply steps up and down at every phase).
   * - 28
     - Model bench against the transistors, capture by capture. Each ladder
       tap follows vout 1.2 to 2.0 ns late, because the ladder's own
       capacitance and the four input networks charge through the top of the
       ladder (1.35 to 1.75 ns at typ, longer on a falling vout). The model
       read vout itself, so it showed none of the orbits of findings 23, 26
       and 27, and the rules chosen on it locked in on the transistors.
     - Made the model optimistic on every large-signal figure
     - The model takes the lag of each tap, the sense load, the taps'
       start-up after en, the decision time against overdrive and the clock
       gate's delay from the model bench at the corner
       (doc/notes/model_tap_lag.rst, doc/loop_model.rst section 12).
     - Model bench (row model_agreement); ``python3 model/compare.py``
       against hand runs at typ, fast_hot and slow_cold.
   * - 29
     - en low for a few ns at 8 mA. The ladder taps float up to vout while en
       is low and read vout 60 mV high 1.5 ns after en rises and 17 mV high
       at 4 ns. With a two-stage synchroniser the first capture that acted
       could read an evaluation started 2.5 ns after en, and a held-out
       sequence peaked at 0.963 V at typ
       (doc/notes/en_glitch_tap_recovery.rst).
     - Breaks the wake-up peak after a short power-down
     - The reset synchroniser has three stages, so the first capture that
       acts reads an evaluation started at least 5 ns after en.
     - Bench glitch_8ma (en low 3.3 ns across an edge and 1.1 ns within a
       low phase), rows glitch_peak_8ma and glitch_recovery_8ma at typ,
       fast_cold and fast_hot; d_cosim smoke test and cocotb bench.
   * - 30
     - The load-step bench's records without the fast shifts started from a
       16 mA stretch of 71.5 ns in which the loop model still made fast
       moves at 54 ns.
     - Made the records depend on the loop's state
     - fdr_en falls after 131.5 ns at 16 mA.
     - Load-step bench, records undershoot_without_fast_shift and
       overshoot_without_fast_shift.
   * - 31
     - en low for 1 to 3 ns at 16 mA. The reset clears the code, and the
       wake ramp adds one switch every 8 clocks, so vout falls to 0.615 V at
       typ and 0.386 V at slow_hot before the ramp catches up (review's
       cycle model).
     - No row covers a power-down under full load. The 20 ns glitch rows
       hold the peak and the recovery.
     - None. en is a power-down, and the wake after it is the specified
       wake from whatever vout has kept. The datasheet says so (section 5.1).
     - Benches glitch_16ma (typ, slow_hot) and glitch_8ma (typ, fast_cold,
       fast_hot), peak and recovery rows.
   * - 32
     - fast_cold, lo1 with a +3 sigma offset (trip at −13 mV). The steady
       orbit at 8 and 16 mA dips below it, lo1 fires, and rule t takes the
       three back, which locks into an orbit of 63 to 85 mV with fast moves.
       It starts at 2.2 to 2.8 sigma (review's cycle model).
     - Ripple rows in a mismatch draw at the fast corners
     - Not fixed. The comparator was resized and redrawn (finding 41), and
       lo1 further down the ladder puts the model's overshoot past the row.
       With each corner's sampled sigma the limit-cycle record makes fast
       moves in none of 20 draws at fast_cold and in 3 at fast_hot.
     - Listed in signoff/pending (comparator_offset_budget); the model's
       limit-cycle record with offset draws.
   * - 33
     - The RTL's parameter defaults were still N_I = 2, GUARD = 2,
       HI_HOLD = 0 and BACK_TWICE = 0, the rejected rules, and its comments
       described them. A build without the make flags would take them.
     - Minor, no build of the project elaborates without them
     - Defaults and comments follow the chosen rules. rtl/build.mk and
       flow/config.mk still pass every parameter.
     - tests/test_controller_cosim.py checks the make defaults and the
       flow's parameters against the model's design.
   * - 34
     - Icarus with rst_n low from time 0 and the clock stopped leaves on[] X,
       because the reset is seen only on an edge. The RTL comment said the
       opposite.
     - Minor, simulation only. Silicon flops clear while rst_n is low.
     - The comment says what a bench must do. The reset test drives rst_n
       after time 0.
     - Reset test (row controller_reset).
   * - 35
     - Wake from 0 V at 2 mA at the fast corners with the slowest tap and
       clk to on[] timing peaks at 0.951 to 0.952 V (review's cycle model).
     - Erodes the wake-up peak row
     - None. The transistors gave 0.944 V at fast_cold (regulation bench,
       ``make check`` of this landing). M = 16 would bring the peak down to
       about 0.93 V at the cost of a slower wake at slow_hot, and is the
       change to take if the row is missed.
     - Wake-up rows at every corner.
   * - 36
     - The 2 mA orbit at fast_cold spans −5 to +25 mV, so a wake time taken
       as the last crossing of ±25 mV can land late in the window.
     - Erodes the wake-up time figure
     - None. The bench's measure is kept, and its figure (179 ns at
       fast_cold) is far inside the row.
     - Wake-up time row.
   * - 37
     - A take-back does not start the hi hold. At slow_cold and 16 mA, a
       supply step from 1.08 to 1.18 V at 2 of 8 phases gave a take-back of
       six and then two hi cuts, and a 126 mV orbit in the review's
       noiseless cycle model.
     - Ripple after a supply step, if it happens on the transistors
     - None. The characterised model settles every supply step at
       slow_cold at all eight phases within 142 ns (doc/records/histories.rst),
       and the regulation bench's window after the step gave 18.3 mV there.
       A hold of 3 captures meets every row in the model as well
       (doc/records/rule_search.rst) and is the change to take if the orbit
       shows.
     - Regulation bench, window after the supply step, every corner;
       ``make histories``.
   * - 38
     - fdr_en low with a debt of two, then high again at 16 mA: the stale
       take-back of six pulls vout to 0.842 V at typ.
     - Minor, only if fdr_en changes in operation
     - The debt clears while fdr_en is low.
     - Unit test of the model (test_take_back_is_dropped_while_fdr_en_is_low)
       and the cocotb bench against it.
   * - 39
     - With fdr_en low the wake exit still removed six switches, where the
       specification says that the pin disables the 3 and 6 shifts.
     - Conformance
     - The wake exit removes one switch with fdr_en low.
     - Unit test of the model (test_early_exit_removes_one_without_fdr), the
       d_cosim smoke test (exit_hi_jump) and the cocotb bench.
   * - 40
     - hi with a +3 sigma offset (+15.6 mV) is reached by the 1 to 4 mA orbit
       at the fast corners, about 45 times in 2 µs. Most captures find the
       code at 0 and the rest move it from 1 to 0.
     - None on the rows, since the code moves by one switch at most
     - None. The bench's probe counts such captures as fast shifts, which
       errs on the safe side.
     - Regulation bench, row ripple_without_fast_shift.
   * - 41
     - hi at unit 77 clears the steady orbit at fast_cold and 1 mA by
       17.1 mV, which holds 3√2 σ plus 2 mV of kick residue only for
       σ ≤ 2.85 mV at the tap. The drawn comparator gave 3.62 mV (32-sample
       offset bench, extracted), the schematic 3.7 mV.
     - Ripple and fast-shift rows in a mismatch draw at the fast corners
     - Partly. The NOR was resized with equal loads on lpb and lnb, and a
       6 µm² input pair was drawn and taken back, since its shares gave 8 %
       less offset for 10 µA more a comparator. Taps 76 and 84 put the
       model's overshoot at 144.5 mV. The shares give 3.5 mV at typ and
       4.4 mV at fast_hot, the fixed 32-sample run 2.93 mV at typ.
     - Rows offset_drawn (met) and offset_sigma_drawn (pending) of
       signoff/sense_core.toml; ``make offset-sigma`` at every corner; the
       model's limit-cycle record with each corner's sigma.
   * - 42
     - ff, 1.08 V, 125 C: the comparator bench got −1 mV decisions wrong
       after runs of +1 mV, which read as a memory of 0.6 mV. It was a
       −1.15 mV offset from lpb's metal4 run crossing the ln half only
       (0.1 fF more on ln), shown by the bench's decoupled reference as a
       memory.
     - Trip points at the crossing; the comparator's decision row there
     - lpb and lnb run over both halves. The testbenches feed the reference
       through the tap's own network from a stiff source. The crossing is
       a corner of signoff/sense_core.toml.
     - Row decision_drawn at fast_hot_low (0.530 ns, no follow errors);
       offset bench without mismatch (−0.52 mV); trip_lo there.
   * - 43
     - The offset sigma grows at the hot fast corner, 4.4 mV against 3.5 mV
       at typ by the shares, because the latch's sensitivities double there
       and the minimum-length XM5 and XM6 carry a 2 nm length term that
       does not shrink with area. A 32-sample sigma also moves by 20 %
       between netlists a few devices apart.
     - The hi and lo1 clearances at fast_hot; the reading of any one
       sampled sigma
     - None in the sizes. XM5 and XM6 at 0.2 µm cut the sampled sigma at
       fast_hot from 4.6 to 3.9 mV on the schematic but slowed the decision
       at slow_cold by 32 ps. The model takes each corner's sampled sigma,
       and doc/comparator.rst gives the shares beside the samples.
     - ``make offset-sigma``; doc/comparator.rst section 2.1.
   * - 44
     - With fdr_en low the one-switch wake exit (finding 39) peaks at
       0.984 V at typ and 2 mA.
     - Wake peak with fdr_en low
     - None, the rows bind with fdr_en high (datasheet, section 4).
     - ``report.py wake --load-ma 2 --no-fdr`` (model)

