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
one clock instead of 1, and above the target it halves the code (fast droop
response). A two-unit proportional segment follows the target comparator within
the clock to damp the limit cycle. The macro has no trim, so every figure below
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
en       input      enable, asynchronous; low powers the macro down
fdr_en   input      static; high enables the 3- and 6-switch moves and the
                    halving on hi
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

ELECTRICAL_TABLE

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
through a two-flop synchroniser, acts from the third rising edge of clk_g, and
starts with every switch off. It then ramps, adding one switch every eight
clocks with the fast moves off, and ends the ramp at the first sample with lo1
low or hi high, which removes six switches. The normal rules take over from
there. An en pulse low for 20 ns while regulating resets the loop and repeats
the wake from the voltage that vout has kept.

5.2 Wake time and peak
----------------------

WAKE_TABLE

6. Load step, ripple and wake
=============================

PLOTS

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

RECORDS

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
section 6 (``make plots``), and the crossed corners of doc/crossed_corners.rst
(``make -j2 crossed``, on the schematic sense core of an earlier landing).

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
- Supply steps are run on the model alone, where only the switch current
  follows vin.
