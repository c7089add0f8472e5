==================================================
Maedro power-gated digital LDO for IHP SG13G2
==================================================

1. Description
==============

Maedro is a hard macro that regulates a 0.9 V lane rail from a 1.08 to 1.32 V
input at loads of 1 to 16 mA, over -40 to 125 C, and collapses the rail when
the lane is idle. A 400 MHz clocked loop compares four taps of the output with
a 0.72 V reference and drives 24 unary PMOS switches from a shift-register
controller. Beyond the droop thresholds the controller adds 3 or 6 switches in
one clock instead of 1, and above the target it removes 6 (fast droop
response). When vout crosses the target after a fast up-move, the controller
takes back part of it. A two-unit proportional segment follows the target
comparator within the clock to damp the limit cycle. The macro has no trim, so every figure below
is untrimmed.

The blocks of the macro are shown below.

::

   vref 0.72 V --> reference replica ladder ----+
                                                v
   vout --> ladder (rppd, 100 units) --> taps --> 4 StrongARM comparators --+--> controller --> on[23:0] --> 24 switch cells --+
                                                  with SR latches          |    shift register 1/3/6, wake ramp              |
                                                                           |                                                  +--> vout
                                                                           +--> lo --> P segment (2 switch cells) ------------+
   clk 400 MHz --> clock gate --> clk_g (comparators evaluate on the rise, controller captures on the next rise)
   en ----------> clock gate, ladder switch, controller reset, driver disable, gate pull-ups

The four comparators, their reference branches and the ladder form the sense
core, which is drawn in Magic and simulated from its extracted netlist in every
bench. The switch cells, the clock gate and the top level are hand-written
SPICE, and the controller is SystemVerilog run through d_cosim in ngspice.

2. Pins
=======

The pins of the macro are listed below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
vin      supply     input supply, 1.08 to 1.32 V
vss      supply     ground
vout     output     regulated 0.9 V rail, with 2 nF of decoupling at the load
vref     input      0.72 V reference, from a source of up to 1 kohm
clk      input      400 MHz clock, gated inside the macro
en       input      asynchronous enable, low powers the macro down
fdr_en   input      static, high enables the 3- and 6-switch moves and the
                    take-back, and the rows of section 4 hold with it high
=======  =========  ==========================================================

3. Operating conditions
=======================

The macro is specified under the conditions below.

==========================  =================================================
Condition                   Value
==========================  =================================================
Input supply vin            1.08 to 1.32 V, through 0.1 ohm with 1 nF local
Junction temperature        -40 to 125 C
Load current                1 to 16 mA, edges of 1 ns or slower
Output decoupling           2 nF of cap_cmim at vout
Clock                       400 MHz, 50 ps edges, through 200 ohm
Reference                   0.72 V through 1 kohm
Corners                     typ (tt, 1.2 V, 27 C), slow_cold and slow_hot
                            (ss, 1.08 V, -40 and 125 C, passives wcs),
                            fast_cold and fast_hot (ff, 1.32 V, -40 and 125 C,
                            passives bcs)
==========================  =================================================

4. Electrical characteristics
=============================

Every required row of the specification holds at the five corners with fdr_en
high. With fdr_en low the wake-up peak fails the 0.95 V row, because the wake
exit then removes one switch instead of six. A mismatch sample at fast_hot
fails the 16 mA ripple rows (section 9). The table below gives every row with
its limit and its worst figure over the five corners, on the extracted drawn
core and in the loop model, with the corner of each in parentheses, beside the
worst extracted figure of the landing before this one (commit 2f97086, before
the comparator's resize). The extracted figures come from ``.ci/run`` (``make
check``) on a clean clone of commit be23a2d (README, section 2). The model
figures come from ``make records`` (doc/records/rows.rst), which runs the
model on each bench's own sequence from the model bench's characterisation of
the corner, with the measured trip errors and tap lags and without offset
draws or noise. Every figure is untrimmed.

.. list-table::
   :header-rows: 1
   :widths: 24 10 20 18 18

   * - Row
     - Limit
     - Extracted core
     - Model
     - Extracted, 2f97086
   * - DC error at 2 mA (regulation bench)
     - ±25 mV
     - +7.0 mV (fast_hot)
     - +7.7 mV (fast_hot)
     - +5.3 mV (fast_hot)
   * - DC error at 16 mA (regulation bench)
     - ±25 mV
     - −0.9 mV (fast_cold)
     - −0.8 mV (typ)
     - +0.2 mV (typ)
   * - DC error at 2 and 16 mA, ten mismatch samples at typ (dc_error bench)
     - ±25 mV
     - +8.2 mV (sample 1) and −10.0 mV (sample 2)
     - not run
     - +9.7 mV (sample 1) and −9.7 mV (sample 4)
   * - Mean error at 8 mA (regulation bench)
     - ±25 mV
     - −3.8 mV (fast_hot)
     - −3.0 mV (fast_cold)
     - −3.0 mV (fast_cold)
   * - Ripple at 1 mA, from 2 mA and after a 16 to 1 mA release
     - 40 mV
     - 26.4 mV (fast_cold)
     - 27.4 mV (fast_cold)
     - 27.1 mV (fast_cold)
   * - Ripple at 8 mA
     - 40 mV
     - 24.7 mV (fast_hot)
     - 35.5 mV (slow_cold)
     - 35.0 mV (slow_cold)
   * - Ripple at 16 mA, from 8 mA, after a settled 1 to 16 mA step and
       after a 100 mV supply step up
     - 40 mV
     - 27.0 mV (fast_cold)
     - 27.2 mV (fast_cold)
     - 26.9 mV (fast_cold)
   * - 3- and 6-switch shifts in the ripple windows
     - 0
     - 0
     - 0
     - 0
   * - Undershoot, 1 to 16 mA (load-step bench)
     - 120 mV
     - 99.0 mV (slow_hot)
     - 101.0 mV (slow_hot)
     - 98.8 mV (slow_hot)
   * - Overshoot, 16 to 1 mA (load-step bench)
     - 120 mV
     - 85.2 mV (slow_cold)
     - 85.6 mV (slow_hot)
     - 85.1 mV (slow_cold)
   * - Undershoot and overshoot with the 3 and 6 shifts off (record, from a
       settled 16 mA stretch)
     - none
     - 220.9 mV (slow_cold) and 157.0 mV (slow_hot)
     - 218.3 mV (slow_cold) and 183.3 mV (fast_cold)
     - 220.7 mV (slow_cold) and 157.0 mV (slow_hot)
   * - Wake-up to ±25 mV at 2 mA
     - 1 µs
     - 209 ns (slow_hot)
     - 209 ns (fast_cold)
     - 209 ns (slow_hot)
   * - Wake-up peak at 2 mA
     - 0.95 V
     - 0.944 V (fast_cold)
     - 0.944 V (fast_cold)
     - 0.944 V (fast_cold)
   * - Power-down input current, fast_hot
     - 30 µA
     - 12.8 µA
     - not modelled
     - 12.9 µA
   * - Quiescent current at 2 mA, typ
     - 600 µA
     - 411 µA
     - not modelled
     - 421 µA
   * - Model undershoot against the transistors', typ (model bench)
     - 15 mV
     - 1.9 mV (model 72.9 mV, transistors 71.1 mV)
     -
     - 8.2 mV
   * - Stretch: undershoot at every corner
     - 90 mV
     - 99.0 mV (slow_hot), missed
     - 101.0 mV (slow_hot)
     - 98.8 mV (slow_hot), missed
   * - Stretch: ripple at typ
     - 20 mV
     - 16.0 mV
     - 15.8 mV
     - 15.8 mV

The history windows and the rules behind them are described in section 2 of
doc/controller_timing.rst. The resized comparator and the P segment's buffer
moved the undershoot and overshoot rows by 0.2 mV at most and the worst ripple
from 35.0 to 27.0 mV, the 8 mA ripple at slow_cold falling from 35.0 to
11.9 mV. In the loop model a guard of three captures on lo2 costs 2.6 mV of
undershoot against a guard of two and saves 36 mV of overshoot
(doc/records/rule_search.rst). The undershoot stretch goal stays missed at the
slow corners (92.3 mV at slow_cold, 99.0 mV at slow_hot).

The rows of the controller, all met, are listed below. They come from the
same run.

========================================  ==============  =========================
Row                                       Limit           Figure
========================================  ==============  =========================
Cycles that differ from the model         0               0 of 25113 (cocotb, Icarus)
Unknown outputs after reset               0               0 (Icarus)
Routing violations in the stock flow      0               0
Worst setup slack, slow and fast, 5%      0 ns or more    +0.029 ns (slow)
derate
Worst hold slack, slow and fast, 5%       0 ns or more    +0.095 ns (fast)
derate
========================================  ==============  =========================

The model bench measured the parameters below at each corner on the
transistors with the extracted sense core (``make characterise`` on the
resized comparator of this landing). The decision is
timed for 1 mV held at the tap. The tap lag is the first-order lag of each tap
behind vout. The noise is an estimate, because ngspice has no periodic noise
analysis: the white floor of the .noise input density of the lo comparator's
input pair, held in integration, over the noise bandwidth of an integration
window of half the decision time.

=========  =============  ==============  ==============  ======================  ======================  =========  =========
Corner     Unit switch    Switch on, off  Decision, 1 mV  Tap lag, hi, lo, lo1,   Trip errors, hi, lo,    Noise at   clk_g to
           at 0.9 V (mA)  (ns)            at lo (ns)      lo2 (ns)                lo1, lo2 (mV)           vout (mV)  on[] (ns)
=========  =============  ==============  ==============  ======================  ======================  =========  =========
typ        2.09           0.082, 0.049    0.511           1.75, 1.65, 1.49, 1.35  −0.8, 0.0, +0.2, −0.3   0.44       0.52
slow_cold  1.05           0.127, 0.061    0.868           1.97, 1.87, 1.69, 1.52  −0.5, −0.3, −0.3, −1.3  0.31       0.77
slow_hot   0.93           0.125, 0.071    0.852           1.91, 1.80, 1.63, 1.47  −1.5, −0.5, −0.3, −0.8  0.41       0.77
fast_cold  4.15           0.061, 0.036    0.326           1.59, 1.51, 1.36, 1.23  −0.5, +0.2, +0.5, +0.2  0.46       0.36
fast_hot   3.60           0.066, 0.040    0.384           1.53, 1.45, 1.31, 1.18  −1.3, +0.2, +0.7, +0.7  0.56       0.36
=========  =============  ==============  ==============  ======================  ======================  =========  =========

5. Power-down and wake-up
=========================

5.1 Sequence
------------

When en falls the controller is reset at once, every switch driver's pull-down
path is cut, the gate pull-ups hold every switch gate and the P segment at vin,
the ladder switch opens and the clock gate holds clk_g low, so the comparators
sit in precharge and draw leakage only. vout then collapses through the load.
en is asynchronous and may fall at any time.

When en rises the clock gate opens on the next low phase of clk, so no runt
pulse reaches the comparators or the controller. The controller leaves reset
through a three-flop synchroniser, acts from the fourth rising edge of clk_g,
and starts with every switch off. The extra flop keeps the first capture that
acts on a decision taken at least 5 ns after en, when the ladder taps have
come back from power-down. It then ramps, adding one switch every eight clocks
with the fast moves off, and ends the ramp at the first sample with lo1 low or
hi high, which removes six switches, or one with fdr_en low. The normal rules
take over from there. An en pulse low for 20 ns while regulating resets the
loop and repeats the wake from the voltage that vout has kept. The ramp adds
one switch every eight clocks, so an en pulse of a few ns at a heavy load lets
vout fall far below the target before the ramp catches up (0.615 V at typ and
16 mA in the design review's cycle model). en is meant for idle lanes.

5.2 Wake time and peak
----------------------

The table below gives the wake from 0 V at 2 mA at every corner with fdr_en
high, from the regulation bench (en rising at 10 ns, extracted core, the run of
section 4) and from the loop model on the same sequence (doc/records/rows.rst).
The wake time is the last time vout crosses 0.9 V ± 25 mV after en rises.

=========  =================  =================  ===========  ===========
Corner     Time, transistors  Peak, transistors  Time, model  Peak, model
           (ns)               (V)                (ns)         (V)
=========  =================  =================  ===========  ===========
typ        137                0.920              137          0.909
slow_cold  199                0.909              199          0.909
slow_hot   209                0.914              209          0.915
fast_cold  179                0.944              180          0.944
fast_hot   97                 0.922              97           0.923
=========  =================  =================  ===========  ===========

The fast_cold wake now ends later and peaks 9 mV higher than with the first
rules. The 2 mA orbit there reaches close to +25 mV, so the last crossing of
the band can come late in the window (design review, findings 35 and 36). With en
low the analog blocks draw 12.9 µA at fast_hot (powerdown bench, vout held at
0 V by the load). An en pulse low for 20 ns while regulating peaks at 0.925 V
at 1 mA and fast_cold and recovers to +8.7 mV of mean error, and at 16 mA
peaks at 0.910 V at typ. En pulses of 3.3 and 1.1 ns at 8 mA peak at 0.917 V
at fast_hot and recover to +6.8 mV at fast_cold (glitch benches, extracted
core, the same run).

6. Load step, ripple and wake
=============================

The curves below come from transistor runs with the extracted sense core at
typical, with the loop model beside them on the characterisation of the same
run folder (the model bench of a ``make check`` in the working tree of this
landing, whose figures the run of section 4 repeated, then
``doc/plots/datasheet_plots.py --run`` on its folder). The load step is the
model bench's own 1 to 16 mA step, settled at 1 mA from a start precharged at
0.9 V.

.. figure:: plots/datasheet_step.png

   Settled 1 to 16 mA step at typical, transistors and model.

The model's trough is 8.2 mV deeper than the transistors' (the model bench's
row). Both recover past the target by about 15 to 20 mV, stay below hi,
and settle within about 100 ns with no further fast move. With the rules of
the landing before, the transistors kept an orbit of hi and lo2 moves of
110 mV after this step (doc/notes/lock_in_after_full_step.rst).

.. figure:: plots/datasheet_wake.png

   Wake from 0 V at 2 mA and the orbit at 8 mA, typical, transistors and
   model.

The wake ramp and its exit agree closely, and with the taps' lag in the model
the orbit at 8 mA follows the transistors' capture by capture for most of the
window, at about 14 mV peak to peak.

7. Layout
=========

Only the sense core is drawn. It is built by one Magic script
(``layout/sense_core.tcl``, ``make layout``) and measures 578.6 µm by 58.9 µm.
Each comparator is 35.0 µm by 18.5 µm, with its input pair in common-centroid
ABBA order and its StrongARM half, latch pair included, mirror symmetric about
the tail (a common-centroid latch was drawn and made the decision too slow,
doc/notes/comparator_common_centroid_latch.rst). The ladder
units are interleaved with dummies at both ends, and the taps and their
reference tracks leave the array symmetrically
(doc/comparator.rst, section 7). signoff/sense_core.toml holds the drawn core
to zero DRC errors and an LVS match, and every bench of the macro runs its
extracted netlist (Magic, capacitance only). The comparator rows, the offset
rows and the comparator's supply row run the drawn comparator cell alone,
extracted the same way. The switch cells, the clock gate,
the controller and the top level are not drawn. The controller is placed and
routed on its own by the flow run (doc/controller_timing.rst, section 3),
118 µm by 123 µm.

.. figure:: plots/sense_core_layout.png

   Sense core, drawn by layout/sense_core.tcl (plot by layout/fixup.py).

8. Stability and start-up
=========================

The loop has no linear feedback amplifier. It is a clocked loop whose steady
state is a bounded limit cycle, so its stability is shown by the ripple rows at
every corner and load and by the limit-cycle record of section 9. The macro has
no self-biased block, because the comparators are dynamic and the reference is
supplied, so its start-up is the wake from power-down of section 5, run at
every corner from 0 V.

9. Records from the loop model
==============================

The records below are too long for CI. They run the loop model on the
characterisation that the model bench wrote at each corner (``make
characterise``, then ``make records``, once, on the design of this landing),
and each record names its command and its characterisation files. The model's
comparators carry the trip errors measured on the extracted core, the noise
estimate of section 4 and, in the limit-cycle record, offsets drawn from each
corner's mismatch sigma of the drawn comparator (2.76 to 3.55 mV at the tap,
``make offset-sigma``). The figures come from the model, not from transistors.

===============================  ==========================================  =====================================
Record                           Case                                        Worst figure
===============================  ==========================================  =====================================
Limit cycles                     1 to 16 mA, 20 offset draws a corner        71.3 mV of ripple and 4 fast moves
(doc/records/limit_cycles.rst)                                               at fast_hot and 11 mA, with fast
                                                                             moves in 3 of 20 draws there; at
                                                                             most 48.5 mV and no fast move at the
                                                                             other corners
Load steps                       1 mA to 2 to 16 mA, edges of 1, 5 and       100.8 mV undershoot (slow_hot),
(doc/records/load_steps.rst)     20 ns, eight clock phases, fdr_en 1 and 0   88.8 mV overshoot (slow_hot), with
                                                                             fdr_en high; 295.9 and 173.7 mV with
                                                                             it low
Input step                       100 mV in 1 ns, up and down, at 2 and       −77.5 mV (slow_cold, 16 mA, up),
(doc/records/input_step.rst)     16 mA, eight clock phases                   back within ±25 mV in 129 ns at most
                                                                             except at fast_cold
Starts and histories             every start state at 1, 8 and 16 mA, load   35.6 mV (fast_hot, 8 mA) and no
(doc/records/histories.rst)      and supply steps at eight phases            fast move late in any run
Rule search                      48 sets of controller rules                 4 sets meet every row, the chosen
(doc/records/rule_search.rst)                                                among them
Rows (doc/records/rows.rst)      the regulation and load-step benches'       the model column of section 4
                                 sequences, offsets off
===============================  ==========================================  =====================================

The offset draws of the limit-cycle record use each corner's sampled sigma of
the drawn comparator. At fast_hot a draw that puts lo1 2 to 3 sigma closer to
the target lets the steady orbit reach it, and lo1 and the take-back of rule t
then run an orbit of three-switch moves (design review, findings 32 and 41).
The comparator's shares give about 20 % more sigma than the sampled runs, so
the record may be short of the worst case. The offset budget is open
(signoff/pending, comparator_offset_budget). On the transistors a mismatch
sample at fast_hot fails the 16 mA ripple and fast-shift rows after a settled
1 to 16 mA step, with an orbit of 3- and 6-switch moves that lasts as long as
the load. At fast_cold the orbit itself peaks 20 to 22 mV above the target
before the supply step, so the input step's recovery to ±25 mV is never
reached there.

10. What was run and what was not
=================================

The checks below ran in ``.ci/run`` on a clean clone of commit 2f97086
(section 4), ``signoff run`` whole on signoff/maedro.toml and
signoff/sense_core.toml, which both closed SIGNOFF PASS.

- Every bench of section 4 at its corners, on transistors, with the drawn
  sense core extracted (Magic, capacitance only) and the other analog blocks as
  schematics with junction areas and estimated wire loads. The controller runs
  in ngspice through d_cosim (Verilator), with the routed clk to on[] delay of
  each timing corner. The regulation bench carries the 1 mA window after a
  release, the 16 mA window after a settled full step and the 16 mA window
  after a 100 mV supply step up.
- The ten mismatch samples of the DC-error bench at typical.
- The short en glitches at 8 mA at typ, fast_cold and fast_hot.
- DRC and LVS of the drawn sense core and of the comparator cell alone.
- The controller's cocotb bench against the model's controller (25113 cycles),
  its reset test in Icarus, and its flow run at slow, typical and fast.
- The model bench at typ, and the model's own load step at every corner from
  the switch bench of that corner.
- Four planted faults, each caught by its check: the clock gate's enable tied
  high (row powerdown_current), a tap drawn one ladder unit off (the sense
  core's LVS), a switch with its finger width as its total width (row
  model_undershoot) and lo1 re-armed on the wrong condition (row
  controller_bench).
- The unit tests of the model, the measurements and the controller link.

Run outside CI, once each: the model bench at every corner (``make
characterise``), the records of section 9 (``make records``, ``make
histories``, ``make rule-search``), the plots of section 6
(``doc/plots/datasheet_plots.py`` on the model bench's run folder of a
``make check`` in the working tree), the crossed corners of doc/crossed_corners.rst (``make
-j2 crossed``, on the schematic sense core of an earlier landing), and hand
runs of transistor decks with the decisions and the code saved: the model
bench's step at typ, the regulation bench at fast_hot and the supply step at
slow_cold with the rules of the landing before (doc/loop_model.rst, section
12), a short en glitch at 8 mA with the taps saved
(doc/notes/en_glitch_tap_recovery.rst) and the tap lag of the sense core alone
on a 10 mV/ns ramp.

Not run or not covered:

- The drawn comparator's offset comes from 32-sample runs at each corner, and
  a 32-sample sigma moves by about 20 % between netlists a few devices apart
  (doc/comparator.rst, section 2.1). On the transistors a mismatch sample at
  fast_hot fails the 16 mA ripple and fast-shift rows after a settled 1 to
  16 mA step, with an orbit of 3- and 6-switch moves that lasts as long as the
  load.
- No noise in any transient run. ngspice devices are silent in transient, and
  the model's 0.3 to 0.56 mV of comparator noise is an estimate from .noise of
  the linearised input pair.
- Only the sense core is drawn and extracted. The switch cells, the clock
  gate, the wiring between the blocks and the top level have no layout, so
  their figures carry estimated wire loads only. The controller's routing is
  timed in the flow but not carried into ngspice beyond its clk to on[]
  delay.
- The flow's LVS fails as installed and was not run. Its DRC reported density
  and fill errors only, which chip-level fill covers.
- Supply steps of 100 mV are run on the transistors in the regulation bench,
  one up step a corner, and in the model at eight phases up and down.
