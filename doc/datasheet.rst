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
                    take-back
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

The table below gives every row of the specification with its limit and its
worst figure over the five corners, on the schematic of the sense core, on the
extracted drawn core and in the loop model, with the corner of each in
parentheses. The extracted figures come from ``make check`` on a clean clone
of this landing, and the schematic figures from the same command on commit
0284982, whose benches ran the schematic of the sense core with the controller
delay of that time. The model figures come from ``make records``
(doc/records/rows.rst), which runs the model on each bench's own sequence
from the model bench's characterisation of the corner, with the measured trip
errors and without offset draws or noise. Every figure is untrimmed.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 18 18

   * - Row
     - Limit
     - Schematic core
     - Extracted core
     - Model
   * - DC error at 2 mA (regulation bench)
     - ±25 mV
     - +3.1 mV (fast_hot)
     - +6.5 mV (fast_hot)
     - +4.4 mV (slow_hot)
   * - DC error at 16 mA (regulation bench)
     - ±25 mV
     - +2.6 mV (slow_cold)
     - +1.7 mV (fast_cold)
     - +2.8 mV (fast_hot)
   * - DC error at 2 and 16 mA, ten mismatch samples at typ (dc_error bench)
     - ±25 mV
     - −8.1 and −9.9 mV (sample 5)
     - +10.0 mV (sample 1) and −13.9 mV (sample 7)
     - not run
   * - Mean error at 8 mA (regulation bench)
     - ±25 mV
     - −2.9 mV (fast_hot)
     - −2.0 mV (fast_hot)
     - +2.2 mV (slow_cold)
   * - Ripple at 1 mA
     - 40 mV
     - 18.3 mV (fast_cold)
     - 18.5 mV (fast_cold)
     - 19.0 mV (fast_cold)
   * - Ripple at 8 mA
     - 40 mV
     - 25.0 mV (fast_hot)
     - 33.4 mV (slow_cold)
     - 22.0 mV (slow_cold)
   * - Ripple at 16 mA
     - 40 mV
     - 26.3 mV (fast_cold)
     - 68.7 mV (fast_hot), missed
     - 15.9 mV (fast_cold)
   * - 3- and 6-switch shifts in the ripple windows
     - 0
     - 0
     - 2 (fast_hot), missed
     - 0
   * - Undershoot, 1 to 16 mA (load-step bench)
     - 120 mV
     - 92.8 mV (slow_hot)
     - 96.9 mV (slow_hot)
     - 81.4 mV (slow_hot)
   * - Overshoot, 16 to 1 mA (load-step bench)
     - 120 mV
     - 105.3 mV (typ)
     - 113.8 mV (fast_cold)
     - 91.8 mV (typ)
   * - Undershoot and overshoot with the 3 and 6 shifts off (record, from a
       16 mA stretch that has not always settled, signoff/pending)
     - none
     - 174.5 and 155.5 mV (slow_hot)
     - 176.1 and 155.6 mV (slow_hot)
     - 171.3 mV (slow_hot) and 187.9 mV (typ)
   * - Wake-up to ±25 mV at 2 mA
     - 1 µs
     - 207 ns (slow_hot)
     - 207 ns (slow_hot)
     - 207 ns (slow_hot)
   * - Wake-up peak at 2 mA
     - 0.95 V
     - 0.935 V (fast_cold)
     - 0.935 V (fast_cold)
     - 0.927 V (fast_hot)
   * - Power-down input current, fast_hot
     - 30 µA
     - 12.9 µA
     - 12.9 µA
     - not modelled
   * - Quiescent current at 2 mA, typ
     - 600 µA
     - 346 µA
     - 416 µA
     - not modelled
   * - Model undershoot against the transistors', typ (model bench)
     - 15 mV
     - not run
     - 6.3 mV (model 57.1 mV, transistors 63.4 mV)
     -
   * - Stretch: undershoot at every corner
     - 90 mV
     - 92.8 mV (slow_hot), missed
     - 96.9 mV (slow_hot), missed
     - 81.4 mV (slow_hot)
   * - Stretch: ripple at typ
     - 20 mV
     - 19.5 mV
     - 24.3 mV, missed
     - 12.9 mV

The 16 mA ripple at fast_hot and its fast shifts are open after four recorded
runs (doc/notes/step_sets_off_hi.rst). The ripple rows reach 16 mA from 8 mA.
From 1 mA the transistors at typ keep an orbit of about 110 mV after the step,
which no row catches (section 6, doc/notes/lock_in_after_full_step.rst).

The rows of the controller, all met, are listed below. They come from the same
``make check``.

========================================  ==============  =========================
Row                                       Limit           Figure
========================================  ==============  =========================
Cycles that differ from the model         0               0 of 24775 (cocotb, Icarus)
Unknown outputs after reset               0               0 (Icarus)
Routing violations in the stock flow      0               0
Worst setup slack, slow and fast, 5%      0 ns or more    +0.030 ns (slow)
derate
Worst hold slack, slow and fast, 5%       0 ns or more    +0.065 ns (fast)
derate
========================================  ==============  =========================

The model bench measured the parameters below at each corner on the transistors
with the extracted sense core (``make characterise``, this landing, with the
controller's d_cosim delay 1 ps shorter than the landed one). The run at typ in
make check gave the same 57.1 mV against 63.4 mV. The noise is an estimate,
because ngspice has no periodic noise analysis: the white floor of the .noise
input density of the lo comparator's input pair, held in integration, over the
noise bandwidth of an integration window of half the decision time.

=========  =============  ==============  ==============  ======================  =========  =========  ==================
Corner     Unit switch    Switch on, off  Decision, 1 mV  Trip errors, hi, lo,    Noise at   clk_g to   Undershoot, model
           at 0.9 V (mA)  (ns)            at lo (ns)      lo1, lo2 (mV)           vout (mV)  on[] (ns)  / transistors (mV)
=========  =============  ==============  ==============  ======================  =========  =========  ==================
typ        2.09           0.082, 0.049    0.549           −1.5, +0.5, +0.5, +0.2  0.42       0.52       57.1 / 63.4
slow_cold  1.05           0.127, 0.061    0.938           −1.0, 0.0, 0.0, −0.8    0.30       0.77       73.6 / 77.5
slow_hot   0.93           0.125, 0.071    0.890           −2.3, 0.0, +0.3, 0.0    0.41       0.77       70.3 / 83.3
fast_cold  4.15           0.061, 0.036    0.344           −1.0, +0.7, +1.0, +0.7  0.45       0.36       28.6 / 34.6
fast_hot   3.60           0.066, 0.040    0.417           −2.0, +1.0, +1.5, +1.2  0.54       0.36       35.5 / 41.2
=========  =============  ==============  ==============  ======================  =========  =========  ==================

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
acts on a decision taken at least 5 ns after en, when the ladder taps have come
back from power-down. It then ramps, adding one switch every eight
clocks with the fast moves off, and ends the ramp at the first sample with lo1
low or hi high, which removes six switches. The normal rules take over from
there. An en pulse low for 20 ns while regulating resets the loop and repeats
the wake from the voltage that vout has kept. The ramp adds one switch every
eight clocks, so an en pulse of a few ns at a heavy load lets vout fall far
below the target before the ramp catches up (0.615 V at typ and 16 mA in the
design review's cycle model). en is meant for idle lanes.

5.2 Wake time and peak
----------------------

The table below gives the wake from 0 V at 2 mA at every corner, from the
regulation bench (en rising at 10 ns, extracted core, ``make check`` of this
landing) and from the loop model on the same sequence (doc/records/rows.rst).
The wake time is the last time vout crosses 0.9 V ± 25 mV after en rises.

=========  =================  =================  ===========  ===========
Corner     Time, transistors  Peak, transistors  Time, model  Peak, model
           (ns)               (V)                (ns)         (V)
=========  =================  =================  ===========  ===========
typ        135                0.916              135          0.906
slow_cold  197                0.914              197          0.906
slow_hot   207                0.909              207          0.924
fast_cold  101                0.935              94           0.926
fast_hot   107                0.934              102          0.927
=========  =================  =================  ===========  ===========

With en low the analog blocks draw 12.9 µA at fast_hot (powerdown bench, vout
held at 0 V by the load). An en pulse low for 20 ns while regulating peaks at
0.917 V at 1 mA and fast_cold and recovers to +6.3 mV of mean error, and at
16 mA and typ peaks at 0.912 V (glitch benches, extracted core). Both figures
come from ``make check`` of this landing.

6. Load step, ripple and wake
=============================

The curves below come from transistor runs with the extracted sense core at
typical, with the loop model beside them on the characterisation of the same
run folder (``make characterise``, then ``make plots``, doc/plots/datasheet_plots.py).
The load step is the model bench's own 1 to 16 mA step, settled at 1 mA from a
start precharged at 0.9 V.

.. figure:: plots/datasheet_step.png

   Settled 1 to 16 mA step at typical, transistors and model.

The first trough agrees within the model bench's 6.3 mV. After it the two
part. The model settles within about 60 ns, while the transistors overshoot
past hi, halve the code, fall back to lo2 and keep an orbit of hi and lo2
moves, 0.837 to 0.947 V with a period of about 50 ns, to the end of the run
(signoff/pending, doc/notes/lock_in_after_full_step.rst).

.. figure:: plots/datasheet_wake.png

   Wake from 0 V at 2 mA and the orbit at 8 mA, typical, transistors and
   model.

The wake ramp and its exit agree closely. At 8 mA the transistors orbit at
about 24 mV peak to peak and the model at about 8 mV, because the model's
comparators have no decision memory and see vout without the taps' lag
(doc/loop_model.rst, section 9).

7. Layout
=========

Only the sense core is drawn. It is built by one Magic script
(``layout/sense_core.tcl``, ``make layout``) and measures 578.6 µm by 58.9 µm.
Each comparator is 35.0 µm by 18.5 µm, with its input pair in common-centroid
ABBA order and its StrongARM half mirror symmetric about the tail. The ladder
units are interleaved with dummies at both ends, and the taps and their
reference tracks leave the array symmetrically
(doc/comparator.rst, section 7). signoff/sense_core.toml holds the drawn core
to zero DRC errors and an LVS match, and every bench of the macro runs its
extracted netlist (Magic, capacitance only). The switch cells, the clock gate,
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
estimate of section 4 and, in the limit-cycle record, offsets drawn from the
mismatch sigma of the schematic comparator (4.6 mV at vout). The figures come
from the model, not from transistors.

===============================  ==========================================  =====================================
Record                           Case                                        Worst figure
===============================  ==========================================  =====================================
Limit cycles                     1 to 16 mA, 20 offset draws a corner        50.1 mV of ripple and 3 fast moves
(doc/records/limit_cycles.rst)                                               at fast_cold and 12 mA in 1 of 20
                                                                             draws; at most 39.6 mV and no fast
                                                                             move in every other draw and corner
Load steps                       1 mA to 2 to 16 mA, edges of 1, 5 and       83.3 mV undershoot (slow_hot),
(doc/records/load_steps.rst)     20 ns, eight clock phases, fdr_en 1 and 0   69.1 mV overshoot (typ), with fdr_en
                                                                             high; 176.3 and 139.0 mV with it low
Input step                       100 mV in 1 ns, up and down, at 2 and       −73.6 mV (slow_hot, 16 mA, up); at
(doc/records/input_step.rst)     16 mA, eight clock phases                   slow_cold and 16 mA the loop does not
                                                                             return within ±25 mV in 1 µs
Rows (doc/records/rows.rst)      the regulation and load-step benches'       the model column of section 4
                                 sequences, offsets off
===============================  ==========================================  =====================================

A supply step up of 100 mV in 1 ns at 16 mA raises vout past hi at the slow
corners. hi then halves the code, and the undershoot that follows sets off lo2.
At slow_cold four of the eight clock phases leave the loop in a lasting orbit
of hi and lo2 moves, 0.834 to 0.947 V, until the supply steps back (loop
model). One transistor run at one of those phases (extracted core, settled at
16 mA, run by hand) kept an orbit of 0.821 to 0.949 V for the 500 ns to its
end. This case is listed as open in signoff/pending. The undershoot of the
record is the deepest excursion after the step up, which is why it is
negative.

10. What was run and what was not
=================================

The checks below ran in ``make check`` (``.ci/run``) on a clean clone of this
landing, ``signoff run`` whole on signoff/maedro.toml and
signoff/sense_core.toml.

- Every bench of section 4 at its corners, on transistors, with the drawn
  sense core extracted (Magic, capacitance only) and the other analog blocks as
  schematics with junction areas and estimated wire loads. The controller runs
  in ngspice through d_cosim (Verilator), with the routed clk to on[] delay of
  each timing corner.
- The ten mismatch samples of the DC-error bench at typical.
- DRC and LVS of the drawn sense core and of the comparator cell alone.
- The controller's cocotb bench against the model's controller (24775 cycles),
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
characterise``), the records of section 9 (``make records``), the plots of
section 6 (``make plots``), the crossed corners of doc/crossed_corners.rst
(``make -j2 crossed``, on the schematic sense core of an earlier landing), and
three copies of transistor decks run by hand: the model bench's step at typ to
700 ns, the same step with the earlier controller delay, and the supply step
at slow_cold.

Not run or not covered:

- No Monte Carlo of the drawn comparator. The offset sigma (3.7 mV at the tap)
  comes from 32 samples of the schematic comparator, and the model's records
  draw offsets from it.
- No noise in any transient run. ngspice devices are silent in transient, and
  the model's 0.3 to 0.54 mV of comparator noise is an estimate from .noise of
  the linearised input pair.
- Only the sense core is drawn and extracted. The switch cells, the clock
  gate, the wiring between the blocks and the top level have no layout, so
  their figures carry estimated wire loads only. The controller's routing is
  timed in the flow but not carried into ngspice beyond its clk to on[]
  delay.
- The flow's LVS fails as installed and was not run. Its DRC reported density
  and fill errors only, which chip-level fill covers.
- Supply steps are run on the model, where only the switch current follows
  vin, and once on the transistors at slow_cold, by hand.
