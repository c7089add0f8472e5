==========
Loop model
==========

1. Design
=========

The loop model (``model/loop.py``) steps the regulator one 400 MHz clock at a
time. vout sits on the decoupling capacitor C, is fed by the n switches that
conduct, and feeds the load:

.. math::

   C \frac{dv}{dt} = n \, I_u(v_{in}, v) - I_L(t) \, \mathrm{clamp}\!\left(\frac{v}{0.3\ \mathrm{V}}, 0, 1\right) - G_s \, v,
   \qquad v_{in} = V_{DD}(t) - R_{in} \, n \, I_u(v_{in}, v)

n is the register code plus P while the P segment is on, and I_u is the unit
switch current of section 2. G_s is the conductance of the ladder and the
sense core on vout (``Plant.g_sense``, 0 in the design-time model), which
draws only while en holds the ladder switch closed. V_DD is the corner's supply, or a piecewise-linear
profile (``Supply``, the ``supply`` argument of ``simulate``) for the input-step
record of section 11. The load is a current that follows its
piecewise-linear profile (1 ns edges) and falls linearly to zero below 0.3 V, so
that a collapsed vout is never driven negative. The benches use the same form.

n changes only at events, so vout is integrated between events by fourth-order
Runge-Kutta with sub-steps of at most 1 ns. Every extremum of vout falls on an
event, where a point is recorded. A sub-step of 0.1 ns moves the fast_cold
8 mA ripple by less than 0.2 mV (``tests/test_loop.py``).

C is 2 nF scaled by the corner's cap_carea (1.0 at cap_typ, 1.1 at cap_wcs and
0.9 at cap_bcs), plus the on-state capacitance at vout of 26 switch cells and
0.2 pF for the ladder and the comparator inputs. R_in is the bench's 0.1 Ω. Its
1 nF gives a time constant of 0.1 ns, so vin is taken as quasi-static.

Each comparator i decides on its own tap, not on vout. The four taps share
the top of the ladder and each carries its 150 fF input capacitor and a
comparator input, so a tap follows vout about 1.3 to 2 ns late, far more than
the 0.3 ns of one tap alone. The model takes each tap, at vout's scale, as a
first-order lag of vout, with a start-up error e_i that decays after en
rises:

.. math::

   \tau_i \frac{dv_i}{dt} = v - v_i, \qquad
   s_i(t) = v_i(t) + e_i \, e^{-(t - t_{en}) / \tau_s}

s_i is what comparator i compares with its trip point. Between events vout is
close to linear, so v_i is advanced exactly for a linear vout over each
sub-step. While en is low the ladder switch is open and every tap sits at vout
(v_i = v × 100 / n_i at vout's scale). When en rises the taps fall to their
share with their lags, and the comparators' kickback charges the reference
branches for some 20 ns, which is the decaying e_i. τ_i, e_i and τ_s are
``Design.lag_hi`` to ``lag_lo2``, ``start_hi`` to ``start_lo2`` and
``t_start``, all 0 in the design-time model.

1.1 Timing of one clock
-----------------------

Every event of cycle k is placed relative to the rising clk_g edge t_k, which
follows the clk source's edge k × 2.5 ns by ``Design.t_clock`` (0 in the
design-time model), as listed below.

==================================  ============================================
Event                               Time after t_k
==================================  ============================================
comparators sample their taps       0
hi, lo, lo1 and lo2 latched         t_decide = 0.7 ns, or by lo's overdrive
P segment follows lo                latch + switch delay (0.74 to 0.83 ns)
controller captures the decisions   t_capture = 2.5 ns (next rising edge of clk_g)
register switches move              2.5 + 0.35 ns + switch delay (2.89 to 2.98 ns)
==================================  ============================================

The controller captures on the rising edge of clk_g that follows the sample,
because the comparators may take up to 0.9 ns to decide and a capture on the
falling edge (1.25 ns) leaves no time for the next-state logic. At that edge the
decisions latched from the previous sample are captured first, and the new
sample is taken after. A capture happens only on an edge that the clock gate
passes. The 0.35 ns stands for the flop's clock-to-output and the on[] wiring.
The switch delays are the measured ones of section 2, taken as the turn-on delay
when switches are added and the turn-off delay when they are removed.

A StrongARM decides faster the larger its input. With ``Design.t_large`` set,
the latch time follows the lo tap's overdrive at the sample, log-linear from
t_decide at 1.25 mV (1 mV at the tap) to t_large at 12.5 mV and held outside
that range. Only the P segment's timing depends on it, because the controller
captures a clock later in any case.

``Design.t_capture`` holds the capture delay. A value below 2.5 ns places the
capture that long after every passed sample, so ``--t-capture 1.25`` gives the
falling-edge capture of the first controller for comparison.

The comparators are ideal thresholds on their taps, each with its own offset
at vout (0 by default). The tap n units from the bottom of the 100-unit ladder trips at
vout = 0.72 V × 100 / n, so t_0 (n = 80) trips at 0.9 V.

Each comparator adds its own Gaussian noise to vout before every decision, with
the rms value ``Design.noise_v`` at vout (0 by default). The four draws of a
sample are independent, and they come from a generator seeded per run
(``seed``, 1 by default). With noise_v = 0 nothing is drawn and the run is
exactly that of the noiseless model. The noise figure of a characterisation
file (section 10) is an estimate from a .noise analysis, because ngspice has no
periodic noise analysis for the clocked comparator. The transient runs on the
transistors are noiseless, so the model is the only place where this noise
acts.

1.2 Power-down and enable
-------------------------

When en falls, the controller is reset asynchronously, and every switch and the
P segment turn off 0.35 ns plus the turn-off delay later. The SR latches keep
their last decisions. When en rises, the drivers are enabled after the turn-on
delay, and the P segment follows the held lo until the first new decision. The
clock gate passes the first clk rising edge for which en was high 0.1 ns
earlier. The controller's synchroniser holds the registers in reset for two
capture edges, so the third passed edge is the first that moves the code, with
the decisions of the second sample.

The transistor benches start with every SR latch high, so the P segment
conducts as soon as the drivers are enabled. ``simulate`` takes the held lo as
``latch_lo``, and the replicas of the benches' sequences (the model bench's
step, the rows record and ``model/compare.py``) set it to 1
(``scenarios.BENCH_LATCH_LO``). The ladder switch opens and closes with en
itself, as described in section 1.

1.3 Controller
--------------

``next_state(state, inputs, params)`` applies one capture edge with the latched
decisions and returns the new state. It is a pure function so that the cocotb
bench can compare the RTL with it edge by edge. On each edge out of reset the
first rule of the table below that applies sets the move.

=========  ============================================  ====================================
Rule       Condition                                     Move
=========  ============================================  ====================================
reset      rst_n low (asynchronous)                      code 0, wake 1, lo1_armed 1, div 0,
                                                         ramp 0, guard 0, quiet 0
sync       first two capture edges after rst_n rises     none, registers held in reset
ramp       wake, lo1 high, hi low                        ramp counts modulo M, +1 when
                                                         ramp was M − 1
wake end   wake, lo1 low or hi high                      wake 0, −6, guard 2, quiet 2,
                                                         no other move, or −1 alone with
                                                         fdr_en low
a          hi, fdr_en                                    code to min(⌊code/2⌋, code − 3),
                                                         guard 2, quiet 2
b          lo2, fdr_en, guard 0                          +6, guard 2, quiet 2
c          lo1, fdr_en, lo1_armed                        +3, lo1_armed 0, quiet 2
d          div = N_I − 1, quiet 0                        +1 if lo, else −1
=========  ============================================  ====================================

On every edge div counts modulo N_I (in the ramp too, and when rule d is held
off). guard is set to 2 after rule a, rule b or the wake end and otherwise
counts down to 0. It holds off rule b only, so rule a can act on consecutive
captures. quiet is set to 2 after rules a, b and c and the wake end, and
otherwise counts down to 0. lo1_armed returns to 1 whenever lo is low. The code saturates at 0 and 24.

Rule a keeps half the code, rounded down, but removes at least three switches,
so 24 becomes 12, 13 becomes 6, 6 becomes 3 and any code up to 3 becomes 0. In
the thermometer register this is on_next[i] = on[2i + 1] & on[i + 3] for
i = 0 to 11, with on_next[23:12] cleared.

The two counters answer the extra clock of latency. A fast move reaches vout
about 2.9 ns after its sample, so the next two samples still show the error it
corrects. quiet keeps rule d from acting on them, and the two-capture guard
keeps rule b from adding six switches twice for one droop.
Rule a is not held by the guard so that a release soon after a rise, when the
code still stands far above its equilibrium, is cut again before the first cut
has reached vout (section 3.3).

The model holds the rules in ``Params`` (``hi_move``, ``guard``, ``quiet``,
``hi_guard``, ``windup``, ``early_exit``), and ``Design`` carries the chosen
values. ``Params`` itself defaults to the first controller's rules (−6 on hi,
held by a one-capture guard, no quiet). ``windup`` false, which stops rule d's
+1 after a fast up-move until lo1 falls (held), is a variant of section 3.3
and is not chosen. The wake end above is the early
exit of section 5.2. With ``early_exit`` false the wake instead ends on lo low
or hi high and hands that sample to rules a to d, as first planned.

1.4 Measures
------------

The figures are defined as follows.

====================  ==========================================================
Figure                Definition
====================  ==========================================================
ripple p-p            max − min of vout between the first and last sample at
                      which lo rises, after 1 µs of settling, over 1 µs. Worst
                      of the two starting codes around the load's equilibrium.
mean error            time mean of vout over the same whole orbits, minus 0.9 V
peak above            orbit maximum − 0.9 V (the lo trip point)
trough below          0.9 V − orbit minimum
orbit period          mean time between the samples at which lo rises, over the
                      same whole orbits
fast moves            count of 3- and 6-switch moves (rules a, b and c)
ripple after steps    max − min of vout from 1 µs to 1.5 µs after a load step
                      (1 mA to 2, 4 ... 16 mA and 16 mA to 1, 4, 8 and 12 mA),
                      worst over the steps and six step times 0.9 ns apart
wake time             from en rising to the last time vout is outside 0.9 V ± 25 mV.
                      vout must then stay inside for at least 100 ns.
wake peak             maximum of vout during the wake run
undershoot            0.9 V − minimum of vout from the 1 → 16 mA edge to the release
overshoot             maximum of vout after the 16 → 1 mA edge − 0.9 V
====================  ==========================================================

Each figure is the worst over its sweep. A wake is run with en rising at eight
phases of the clock (every 0.3125 ns). A load step is run at eight start times
3.3 ns apart, which places it at different points of the orbit. An en glitch is
run at five start times from 2.5 ns before to 2.5 ns after the highest orbit peak
of the preceding 100 ns. The load sequences of section 8 have their own sweeps.

2. Switch table
===============

``model/switch_table.csv`` is written by ``python3 model/switch_table.py``. That
script runs ``spice/switch_cell.spice`` alone in ngspice at the five corners,
one thread per run and at most two runs at once:

- a DC sweep of vout from 0 to 1.0 V in 10 mV steps at vin = 0.95, 1.0 and
  1.05 times the corner's supply, with on and en tied to vin,
- an AC run at 1 MHz for the cell's capacitance at vout, switch on and off,
- a transient in which on is driven with 50 ps edges and vout is held at 0.9 V.
  The delay runs from on crossing half the supply to the switch current crossing
  half its settled value.

Code k gives k times the unit current to first order, because the cells are
separate instances on shared vin and vout. The table has a code column, so that
rows measured on the power stage at other codes can be added later. The model
then scales from the nearest measured code at or below the requested code.

Two synthetic corners stretch the spread of the unit current at 0.9 V to 5:1.
wide_fast is the fast_cold table scaled to 5 times slow_hot's unit, and
wide_slow is the slow_hot table scaled to a fifth of fast_cold's unit. Each keeps
the supply and capacitance of the corner it is scaled from. The kit corners
themselves span 4.47:1.

The table below gives the unit figures (``python3 model/report.py report``, from
the schematic of the switch cell).

.. table: switch

=========  ==================  ====================  ============  =============  ==========
Corner     Unit at 0.9 V (mA)  Unit at 0.875 V (mA)  Turn-on (ns)  Turn-off (ns)  C_out (nF)
=========  ==================  ====================  ============  =============  ==========
typ        2.092               2.207                 0.082         0.049          2.00
slow_cold  1.048               1.150                 0.127         0.061          2.20
slow_hot   0.930               1.026                 0.125         0.071          2.20
fast_cold  4.153               4.299                 0.061         0.036          1.80
fast_hot   3.600               3.735                 0.066         0.040          1.80
wide_fast  4.649               4.813                 0.061         0.036          1.80
wide_slow  0.831               0.916                 0.125         0.071          2.20
=========  ==================  ====================  ============  =============  ==========

At slow_hot a unit gives 1.03 mA at vout = 0.875 V, so 24 units give
24.6 mA. One unit for one clock at fast_cold moves vout by
4.15 mA × 2.5 ns / 1.8 nF = 5.8 mV. The delays come from an ideal 50 ps edge on
on, so they are a lower bound for the drive from the controller.

3. Chosen parameters
====================

The loop parameters and rules below were chosen with the model at the capture
timing of section 1.1.

=================  ================  ===============================================
Parameter          Value             Trip point or note
=================  ================  ===============================================
P                  2 units           P segment of the power stage
N_I                4                 one register move every fourth clock
M                  8                 one wake-ramp switch every 8 clocks
t_hi               n = 77            0.9351 V, 35.1 mV above 0.9 V
t_0                n = 80            0.9000 V
t_1                n = 83            0.8675 V, dV1 = 32.5 mV
t_2                n = 85            0.8471 V, dV2 = 52.9 mV
wake exit          early             section 5.2, lo1 low or hi high, then −6
rule a             −6                then hi ignored for 2 captures (hi hold)
rule t             −3 or −6          on the first capture with lo low after
                                     one, or two or more, fast up-moves
quiet              2                 captures without rule d after a fast move
guard              3                 captures without rule b after a −6
held               off               rule d adds while a droop lasts
=================  ================  ===============================================

N_I, the rule a move, the hold, rule t and the guard were chosen again on the
characterised model with the taps' lag (section 3.5). Sections 3.1 to 3.4 and
4 to 8 describe the first choice, made on the design-time model without the
lag and with the rules of that time, and their tables are kept as the record
of that choice.

3.1 P and N_I
-------------

P and N_I were swept over P = 1, 2 and N_I = 1 to 4 at every load from 1 to
16 mA in 1 mA steps, with fdr_en low so that the orbit itself is seen. The
worst steady ripple of each pair is listed below (``python3 model/report.py
choose``, from the model, 7 min 41 s on one core).

==  ===  ==============================  ===================================
P   N_I  Worst ripple, kit corners (mV)  Worst ripple, with 5:1 spread (mV)
==  ===  ==============================  ===================================
1   1    131.9                           131.9
1   2    88.6                            129.2
1   3    41.7                            51.4
1   4    34.2                            60.8
2   1    83.3                            83.3
2   2    32.7                            35.0
2   3    30.3                            36.1
2   4    35.4                            48.7
==  ===  ==============================  ===================================

The later capture enlarges every orbit. P = 2 with N_I = 2 gives 32.7 mV at
fast_cold and 10 mA, above the 25 mV budget of the architecture plan but inside
the 40 mV limit of the specification. ``choose`` picks N_I = 3 for a worst
ripple 2.4 mV lower, but that orbit peaks 22.1 mV above and 18.1 mV below 0.9 V
at fast_cold, which would move hi to n = 76 and lo1 to n = 84 and so change the
ladder. N_I = 2 is kept with the taps of the first design, and P keeps its two
units. N_I = 1 gives orbits with fast moves at typ and at the fast corners
(table of section 3.3).

3.2 Thresholds and comparator offset
------------------------------------

hi must clear the orbit's peak above the lo trip point by 3√2 σ of comparator
offset plus 2 mV of kickback residue, and lo1 must clear the orbit's trough by
the same amount (the design review, finding 6). With σ = 3 mV at vout, as
budgeted, this is 14.7 mV. The first comparator's measured offset was σ = 3.7 mV
at the tap, which is 4.6 mV at vout and needs 21.5 mV. The drawn comparator of
doc/comparator.rst gives 2.93 mV at typ and 2.83 mV at fast_cold in its
32-sample runs (3.66 and 3.54 mV at vout, 17.5 and 17.0 mV of clearance
needed), and its device shares give 3.5 mV at typ and 4.4 mV at fast_hot.

With fdr_en low and loads from 1 to 16 mA the kit corners' orbits peak 18.0 mV
above 0.9 V (fast_cold, 1 mA, where the orbit is one-sided) and reach 15.0 mV
below it (fast_cold, 10 mA, ``orbit --corner fast_cold --load-ma 10 --no-fdr``).
hi at n = 77 (35.1 mV) then clears by 17.1 mV and lo1 at n = 83 (32.5 mV) by
17.5 mV, so both meet the budgeted margin and both fall short of the measured
one. The table below gives the clearance at 1, 8 and 16 mA and the largest σ at
vout that it allows, (clearance − 2 mV) / 3√2 (``python3 model/report.py report``,
from the model).

.. table: margins

=========  =========  ===============  =================  ========================  =================  ==================  =========================
Corner     Load (mA)  Peak above (mV)  hi clearance (mV)  Sigma allowed by hi (mV)  Trough below (mV)  lo1 clearance (mV)  Sigma allowed by lo1 (mV)
=========  =========  ===============  =================  ========================  =================  ==================  =========================
typ        1          6.3              28.8               6.31                      1.6                30.9                6.81
typ        8          3.6              31.4               6.94                      5.8                26.7                5.83
typ        16         5.2              29.9               6.57                      4.9                27.6                6.04
slow_cold  1          2.9              32.2               7.11                      1.5                31.0                6.84
slow_cold  8          2.6              32.5               7.18                      2.2                30.3                6.67
slow_cold  16         2.0              33.1               7.33                      2.9                29.7                6.52
slow_hot   1          2.4              32.7               7.23                      1.3                31.2                6.89
slow_hot   8          2.1              32.9               7.29                      1.9                30.6                6.74
slow_hot   16         1.8              33.3               7.37                      2.3                30.2                6.66
fast_cold  1          18.0             17.1               3.56                      1.8                30.7                6.77
fast_cold  8          13.8             21.3               4.54                      12.5               20.0                4.25
fast_cold  16         6.4              28.6               6.27                      12.9               19.6                4.15
fast_hot   1          15.2             19.9               4.22                      1.8                30.7                6.78
fast_hot   8          10.2             24.9               5.40                      10.4               22.1                4.74
fast_hot   16         13.3             21.8               4.66                      13.7               18.8                3.97
=========  =========  ===============  =================  ========================  =================  ==================  =========================

The smallest clearance is that of hi at fast_cold and 1 mA, 17.1 mV, which
allows σ = 3.56 mV at vout, or 2.85 mV at the tap. This is the comparator's
offset budget for the taps of section 3. With the sampled σ at fast_cold
(3.54 mV at vout) hi clears the orbit by 17.1 mV against 17.0 mV needed, a
margin of 0.1 mV, and with the shares' σ it falls short. Section 4 shows what
such an offset does to the orbit. The other way is the taps n = 76 and n = 84,
which clear 29.4 mV and 27.9 mV and allow σ = 6.1 mV. With the characterised
corners they put the load-step overshoot at 144.5 mV at fast_cold
(doc/records/rows_taps_76_84.rst), past the 120 mV row, so the taps stay.

At the 5:1 spread the orbit peaks 20.7 mV above and 17.5 mV below 0.9 V
(wide_fast, section 4), so hi is 0.3 mV short of the budgeted margin there.

lo2 is placed at least two units below lo1, so that the offsets of the two
comparators cannot swap their order. Of the taps that do, n = 85 (dV2 = 52.9 mV)
gives the lowest worst undershoot at the kit corners, 78.9 mV at slow_hot. n =
86 (62.8 mV) gives 87.8 mV, and n = 87 (72.4 mV) already exceeds the 90 mV
stretch target with 96.5 mV (``step --corner C --tap-2 N`` at each kit corner,
from the model).

3.3 Controller rules
--------------------

The later capture lets a decision act one clock after the sample instead of
half a clock, and the first rules then lock into large orbits after some load
steps. At typ after a 1 to 16 mA step, hi fires at code 13 and removes six
switches, the next allowed sample still sees vout above hi because the first
move has acted for only 2 ns, and hi removes six more, leaving code 1 against
an equilibrium of 7.6. vout then falls through lo1 and lo2, whose moves overfill
the code again, and the loop repeats every 45 ns with 110 mV peak to peak.
Between fast moves, rule d also keeps adding switches for a clock or two after
vout has turned, because it acts on samples taken before the last move showed.

Variants of the rules and N_I were compared at the kit corners, each behind a
``Params`` field. The table below gives the 1 → 16 → 1 mA step, the worst of the
steady orbits at 1, 8 and 16 mA and the orbits after steps (section 1.4, four
step times), the runs among the latter that still make fast moves, the worst
wake, and the largest overshoot of a release after 5 to 100 ns at 16 mA
(section 8, 2.5 ns steps, four rise times) (``python3 model/report.py rules
--workers 2``, from the model, about 7 min with two processes). The rows from
−4 to "half, at least 3" change rule a alone. Each row after them adds one
change to the row above it, up to the chosen set.

.. table: rules

==================  =========  ===============  ==============  =================  ====================  ==============  =============  ========================  ==========
Rules               Corner     Undershoot (mV)  Overshoot (mV)  Worst ripple (mV)  Runs with fast moves  Wake time (ns)  Wake peak (V)  Release after dwell (mV)  Dwell (ns)
==================  =========  ===============  ==============  =================  ====================  ==============  =============  ========================  ==========
first rules, -6     typ        62.6             60.9            74.6               1                     211             0.9131         116.5                     61
first rules, -6     slow_cold  71.9             68.4            5.8                0                     358             0.9176         111.1                     24
first rules, -6     slow_hot   77.0             72.7            6.6                0                     382             0.9186         103.2                     30
first rules, -6     fast_cold  44.6             83.5            32.7               0                     never           0.9436         96.7                      195
first rules, -6     fast_hot   49.1             70.4            27.0               0                     159             0.9285         102.7                     17
-4                  typ        62.6             73.5            12.6               0                     211             0.9131         137.2                     61
-4                  slow_cold  71.9             71.7            5.8                0                     358             0.9176         128.0                     24
-4                  slow_hot   77.0             83.2            4.5                0                     382             0.9186         118.1                     30
-4                  fast_cold  44.6             60.2            32.7               0                     193             0.9417         114.8                     14.5
-4                  fast_hot   48.6             70.4            27.0               0                     159             0.9285         118.7                     17
-3                  typ        62.6             78.9            12.6               0                     211             0.9131         157.1                     15.5
-3                  slow_cold  71.9             87.4            5.8                0                     358             0.9176         140.3                     24
-3                  slow_hot   77.0             92.6            4.5                0                     382             0.9186         130.7                     32.5
-3                  fast_cold  44.6             65.9            32.7               0                     283             0.9441         122.5                     85
-3                  fast_hot   48.6             73.4            27.0               0                     159             0.9285         131.4                     17
half                typ        62.6             73.3            12.6               0                     211             0.9131         118.8                     25
half                slow_cold  71.9             68.4            5.8                0                     358             0.9176         94.5                      24
half                slow_hot   77.0             70.5            6.6                0                     382             0.9186         87.4                      30
half                fast_cold  44.6             83.3            32.7               0                     283             0.9441         128.8                     85
half                fast_hot   48.6             81.4            27.0               0                     159             0.9285         123.8                     17
half, at least 3    typ        62.6             71.5            12.6               0                     211             0.9131         128.6                     62
half, at least 3    slow_cold  71.9             68.4            5.8                0                     358             0.9176         94.5                      24
half, at least 3    slow_hot   77.0             70.0            4.5                0                     382             0.9186         87.4                      30
half, at least 3    fast_cold  44.6             65.9            32.7               0                     283             0.9441         122.5                     85
half, at least 3    fast_hot   48.6             73.4            27.0               0                     159             0.9285         118.7                     17
+ quiet 2           typ        62.6             70.9            12.6               0                     228             0.9108         114.9                     21.5
+ quiet 2           slow_cold  73.6             69.5            5.8                0                     358             0.9104         93.9                      31.5
+ quiet 2           slow_hot   77.0             70.0            4.5                0                     385             0.9157         87.1                      25
+ quiet 2           fast_cold  44.6             78.4            32.7               0                     148             0.9262         102.6                     22
+ quiet 2           fast_hot   48.6             76.4            27.0               0                     182             0.9285         108.0                     19.5
+ hi unguarded      typ        62.6             66.3            12.6               0                     228             0.9108         97.5                      25
+ hi unguarded      slow_cold  73.6             64.2            5.8                0                     358             0.9104         83.3                      31.5
+ hi unguarded      slow_hot   77.0             63.7            6.6                0                     385             0.9157         79.5                      25
+ hi unguarded      fast_cold  44.6             74.8            32.7               0                     148             0.9262         94.4                      22
+ hi unguarded      fast_hot   48.6             73.4            27.0               0                     182             0.9285         97.2                      19.5
+ guard 2, held     typ        62.6             66.4            12.6               0                     228             0.9108         92.0                      27.5
+ guard 2, held     slow_cold  73.9             63.2            5.8                0                     358             0.9104         83.1                      35
+ guard 2, held     slow_hot   78.9             63.7            6.6                0                     387             0.9157         78.7                      50
+ guard 2, held     fast_cold  44.6             74.8            32.7               0                     148             0.9262         94.4                      22
+ guard 2, held     fast_hot   48.6             74.1            27.0               0                     167             0.9285         94.9                      19.5
+ guard 2 (chosen)  typ        62.6             66.3            12.6               0                     228             0.9108         97.5                      25
+ guard 2 (chosen)  slow_cold  73.9             63.9            5.8                0                     358             0.9104         83.1                      35
+ guard 2 (chosen)  slow_hot   78.9             64.0            6.6                0                     385             0.9157         79.4                      35
+ guard 2 (chosen)  fast_cold  44.6             74.8            32.7               0                     148             0.9262         94.4                      22
+ guard 2 (chosen)  fast_hot   48.6             73.4            27.0               0                     182             0.9285         97.2                      19.5
same, N_I = 1       typ        56.8             85.1            59.8               12                    never           0.9260         94.9                      27.5
same, N_I = 1       slow_cold  70.8             72.2            34.4               0                     356             0.9211         82.5                      37
same, N_I = 1       slow_hot   74.8             67.8            32.0               0                     384             0.9173         79.2                      35
same, N_I = 1       fast_cold  41.7             100.8           77.9               8                     never           0.9362         100.4                     77.5
same, N_I = 1       fast_hot   41.1             86.2            78.5               12                    never           0.9332         104.9                     17
==================  =========  ===============  ==============  =================  ====================  ==============  =============  ========================  ==========

The first rule, which removes six switches, locks into an orbit with fast
moves after a step at typ (74.6 mV peak to peak) and, at fast_cold, after a wake,
which then never settles. Removing four or three switches, or half the code,
ends the lock-in but lets the release overshoot grow (92.6 mV at slow_hot with
−3, 83.3 mV at fast_cold with half), because a code near 24 at the slow corners
or a small code at the fast corners then takes more moves to clear. Keeping half
the code but removing at least three switches takes the better of the two at
both ends and keeps every step overshoot within 73.4 mV. It still rings with
fast moves for more than 80 ns after a rise at fast_cold, though, and its
fast_cold wake peaks at 0.944 V. Holding rule d off for two captures after a
fast move (quiet 2) removes that ringing, and the wake peak falls to 0.929 V.

The release after a short dwell stays above 100 mV at typ, fast_cold and
fast_hot with these rules, because rule a then waits a capture behind the guard
while the code still stands far above its equilibrium. Letting rule a act on
every capture brings the worst release to 97.5 mV and every step overshoot to
74.8 mV or below without any lock-in. A guard of two captures on rule b, with
or without held on rule d, then stops the rise from overfilling the code. On
the transistors, where the lo2 tap lags a rising vout, the two-capture guard
is what brought the release at typ from 127 mV to about 100 mV
(doc/notes/release_after_dwell.rst). The transistors also ruled out the held option.
Ended when lo fell, it stalled vout between lo2 and lo at slow_hot and 16 mA,
and the loop cycled through lo2 and hi with 54 mV of ripple (regulation bench,
schematic). Ended when lo1 fell, it left one mismatch sample settled 45.8 mV
low at 16 mA, between lo2 and lo1, where no rule acts (dc_error bench,
sample 3). The chosen set is therefore the guard of two captures on rule b
without held, and the tables of this note were made again with it. N_I = 1 gives orbits
with fast moves at typ and at the fast corners even with these rules, so N_I
stays 2.

3.4 Latency
-----------

With the first rules the later capture adds 5 to 7 mV of undershoot and up to 28
mV of overshoot (fast_cold, from 55.8 mV to 83.5 mV, ``step --corner fast_cold
--hi-move down6 --quiet 0 --hi-guard 1 --guard 1 --windup 1`` with and without
``--t-capture 1.25``). The chosen rules win most of it back. Their worst step
overshoot is 74.8 mV (fast_cold) against 83.5 mV with the first rules at the same
capture and 68.0 mV with the falling-edge capture (section 6). The undershoot
is set by rules b and c
and keeps its loss (78.9 mV at slow_hot against 69.7 mV with the falling-edge
capture).

3.5 Rules with the taps' lag
----------------------------

Each tap follows vout 1.2 to 2.0 ns late on the extracted core (section 12).
With that lag in the model, the rules of section 3.3 lock into orbits of 110 to
145 mV after a settled 1 to 16 mA step at typ and fast_hot and after a 100 mV
supply step at slow_cold, as the transistors do. The orbits have two parts. hi
is still seen above its trip point on the two samples after its cut, so it cuts
two or three times and sets off lo2, and lo2 in turn is seen below its trip
point after its move has landed. Between fast moves, rule d at every second
clock and the P segment run a slow orbit of 50 to 65 mV at the fast corners,
where one switch carries 3.6 to 4.2 mA, because the lag delays every decision
of the one-switch loop too.

The rules were compared on the five characterised corners over N_I of 2 to 4,
a guard of 2 or 3 captures, a hi hold of 0 to 3 captures and a take-back of 3,
or of 6 after two fast up-moves (``make rule-search``, doc/records/rule_search.rst,
from the model). Each set ran the regulation and load-step sequences and every
step between 1, 8 and 16 mA and every supply step at eight clock phases. The
chosen set (N_I = 4, guard 3, hold 2, take-back doubled) is one of four of
the 48 that meet every row there (35.1 mV of ripple, 101.0 mV of undershoot
and 85.6 mV of overshoot at worst), and it keeps doing so with a hold of 3,
so one capture more or less of the hi timing does not decide it. N_I = 3 with
a hold of 3 gives 32.0 mV but leaves 47.7 mV with a hold of 2. Without the
doubled take-back, N_I = 4 with a hold of 3 leaves a 128.6 mV orbit, and a
guard of 2 lets the overshoot pass 120 mV. Every set with N_I = 2 leaves an
orbit of 66 mV or more at the fast corners.

4. Steady orbit
===============

The table below gives the steady orbit at 1, 8 and 16 mA with fdr_en high
(``python3 model/report.py report``, from the model with the switch table of
section 2). It can be repeated for one case by, for example,
``python3 model/report.py orbit --corner fast_cold --load-ma 1``.

.. table: orbit

=========  =========  ===============  ===============  ===============  =================  ==========
Corner     Load (mA)  Ripple p-p (mV)  Mean error (mV)  Peak above (mV)  Trough below (mV)  Fast moves
=========  =========  ===============  ===============  ===============  =================  ==========
typ        1          8.0              1.9              6.3              1.6                0
typ        8          9.4              -0.7             3.6              5.8                0
typ        16         10.1             0.7              5.2              4.9                0
slow_cold  1          4.4              0.5              2.9              1.5                0
slow_cold  8          4.8              0.4              2.6              2.2                0
slow_cold  16         4.8              -0.0             2.0              2.9                0
slow_hot   1          3.7              0.5              2.4              1.3                0
slow_hot   8          4.0              0.2              2.1              1.9                0
slow_hot   16         4.1              -0.2             1.8              2.3                0
fast_cold  1          19.8             6.3              18.0             1.8                0
fast_cold  8          26.3             -0.0             13.8             12.5               0
fast_cold  16         19.4             -1.4             6.4              12.9               0
fast_hot   1          16.9             6.9              15.2             1.8                0
fast_hot   8          20.6             -1.3             10.2             10.4               0
fast_hot   16         27.0             0.5              13.3             13.7               0
wide_fast  1          22.4             9.5              20.7             1.7                0
wide_fast  8          27.0             2.6              14.0             13.0               0
wide_fast  16         35.0             0.3              17.5             17.5               0
wide_slow  1          3.4              0.2              2.0              1.4                0
wide_slow  8          3.8              0.2              2.0              1.9                0
wide_slow  16         2.0              0.4              1.4              0.6                0
=========  =========  ===============  ===============  ===============  =================  ==========

No 3- or 6-switch move occurs in any of these orbits. The largest ripple at a kit
corner is 27.0 mV (fast_hot, 16 mA), within the 40 mV limit of the
specification. At typ the ripple is at most 10.1 mV, inside the 20 mV stretch
target.

At 1 mA the fast corners' orbit is one-sided. vout drifts down to the lo trip
point, and one clock of the P segment, sometimes joined by one register switch,
lifts it by up to 18 mV. The mean then sits 6.3 mV (fast_cold) to 6.9 mV
(fast_hot) above 0.9 V.

A load step can lead the loop into a larger orbit than the one reached from the
equilibrium code. The next table gives the worst orbit 1 µs after each of twelve
load steps at six step times (``report``, from the model).

.. table: orbit after steps

=========  =====================  ===========  ====================  ====
Corner     Worst ripple p-p (mV)  Worst after  Runs with fast moves  Runs
=========  =====================  ===========  ====================  ====
typ        12.6                   1 to 6 mA    0                     72
slow_cold  5.8                    1 to 2 mA    0                     72
slow_hot   6.6                    16 to 4 mA   0                     72
fast_cold  32.7                   1 to 10 mA   0                     72
fast_hot   27.0                   1 to 16 mA   0                     72
wide_fast  35.0                   1 to 16 mA   0                     72
wide_slow  5.6                    1 to 2 mA    0                     72
=========  =====================  ===========  ====================  ====

None of the 72 runs at any corner makes a fast move once the step has settled.
The worst kit-corner ripple is 32.7 mV (fast_cold, after a step from 1 to
10 mA), within the 40 mV limit and above the 25 mV plan budget.

.. figure:: plots/loop_orbit.png

   Steady orbits over 100 ns around their highest peak, with the hi, lo and lo1
   trip points (``report``, from the model).

To check the margins of section 3.2, the orbits were run again with hi moved
down and lo1 moved up by the full margin, 14.7 mV for σ = 3 mV and 21.5 mV for
σ = 4.6 mV at vout, the first comparator's figure. The table below counts the
fast moves over the two orbits of 1 µs (``report`` of that landing, from the
model). The report now takes the drawn comparator's 3.66 mV in place of
4.6 mV, and the table was not made again.

.. table: orbit stress

=========  ==========  ==========  ===========  ============  ============  =============
Corner     3 mV, 1 mA  3 mV, 8 mA  3 mV, 16 mA  4.6 mV, 1 mA  4.6 mV, 8 mA  4.6 mV, 16 mA
=========  ==========  ==========  ===========  ============  ============  =============
typ        0           0           0            0             0             0
slow_cold  0           0           0            0             0             0
slow_hot   0           0           0            0             0             0
fast_cold  0           0           0            94            117           80
fast_hot   0           0           0            69            0             104
wide_fast  0           0           0            266           100           83
wide_slow  0           0           0            0             0             0
=========  ==========  ==========  ===========  ============  ============  =============

At the budgeted offset no kit corner fires hi or lo1 from its orbit. At the
measured offset fast_cold and fast_hot do, tens to over a hundred times per
microsecond, and the ripple row's condition of no 3- or 6-switch move would
fail there.

5. Wake-up
==========

5.1 With the rules as specified
-------------------------------

With the rules as first planned, the wake ramp ends on the first sample
with lo low or hi high. At the fast corners the ramp reaches 0.9 V with about
five units plus the P segment conducting, so vout rises at about 15 mV/ns when
it crosses lo. hi removes switches only after the next sample plus 2.9 ns, and
the peak exceeds 0.95 V. The table below gives the worst case over 1, 2 and
16 mA, starts from 0 V and 0.3 V and eight clock phases (``report`` with
``early_exit`` false, from the model).

.. table: wake as specified

=========  ===============  ==============  ===============
Corner     Worst time (ns)  Worst peak (V)  Worst peak at
=========  ===============  ==============  ===============
typ        218              0.9599          1 mA from 0.0 V
slow_cold  338              0.9453          1 mA from 0.0 V
slow_hot   363              0.9473          1 mA from 0.0 V
fast_cold  172              0.9665          1 mA from 0.0 V
fast_hot   192              0.9600          2 mA from 0.0 V
wide_fast  193              0.9808          1 mA from 0.0 V
wide_slow  399              0.9442          2 mA from 0.0 V
=========  ===============  ==============  ===============

The ramp cannot be slowed enough within M ≤ 8. The number of units conducting
when vout reaches 0.9 V falls only as 1/√M. A charge balance (1.6 nC delivered
at about 5.5 mA a unit) shows that M would have to be about 60 for the ramp to
arrive with at most two units above the load, and slow_hot at 16 mA would then
need more than 2 µs to reach its code.

5.2 Early wake exit
-------------------

The controller ends the ramp earlier:

  If wake = 1 and (hi = 1 or lo1 = 0): wake <= 0, code -= 6 (saturating at 0),
  guard <= 2 and quiet <= 2. No other move is made on this edge. With fdr_en
  low the exit removes one switch and sets neither counter.

The exit fires while vout is still dV1 below the target, so the six switches
have left before vout reaches 0.9 V, and the P segment with the one-switch
rules finishes the approach. At slow_hot and 16 mA the exit leaves the code six
below the load for a few clocks, and lo2 (rule b) or the one-switch rule refills
it. ``tests/test_controller_cosim.py`` compares the controller's d_cosim trace
with ``next_state`` and ``early_exit`` set, edge by edge.

Two other exits were tried in the model while the rule was chosen and are not
kept as options: an exit on lo low that halves the code, and an exit on lo2 low
that removes six switches. Both still peaked above 0.95 V at the fast corners.

M was swept again with the rules of section 1.3 at the kit corners, with 1, 2
and 16 mA, starts from 0 V and 0.3 V and eight clock phases. The worst figures
are listed below (from the model, worst of ``wake --corner C --load-ma I --start-v V --m M`` over the kit corners, loads and starts).

==  ====================  ===================  ================
M   Worst wake time (ns)  Worst wake peak (V)  Worst peak at
==  ====================  ===================  ================
1   265                   1.0442               fast_cold
2   202                   0.9834               fast_hot
3   198                   0.9647               fast_cold
4   222                   0.9469               fast_hot
5   258                   0.9380               slow_cold
6   311                   0.9408               fast_cold
7   357                   0.9250               fast_hot
8   388                   0.9285               fast_hot
==  ====================  ===================  ================

M = 8 keeps the peak at 0.929 V with the wake time well inside 1 µs. M = 7
gives a peak 3.5 mV lower, which does not justify a change of the controller's
parameter. The peak does not fall steadily with M, because the clock on which
the exit lands depends on where the ramp's steps fall against the lo1 crossing. This
sweep was made while held still ended when lo fell, and was not run again.

5.3 Results
-----------

The table below gives the worst wake over eight phases of en against the clock,
with fdr_en high (``report``, from the model). One case can be repeated by, for
example, ``python3 model/report.py wake --corner fast_cold --load-ma 2 --start-v 0``.

.. table: wake

=========  =========  ==================  =================  ====================  ===================
Corner     Load (mA)  Time from 0 V (ns)  Peak from 0 V (V)  Time from 0.3 V (ns)  Peak from 0.3 V (V)
=========  =========  ==================  =================  ====================  ===================
typ        1          131                 0.9088             108                   0.9067
typ        2          135                 0.9062             114                   0.9062
typ        16         228                 0.9108             209                   0.9090
slow_cold  1          189                 0.9086             160                   0.9092
slow_cold  2          196                 0.9056             171                   0.9091
slow_cold  16         356                 0.9094             358                   0.9104
slow_hot   1          198                 0.9157             168                   0.9056
slow_hot   2          206                 0.9098             179                   0.9065
slow_hot   16         385                 0.9078             385                   0.9079
fast_cold  1          87                  0.9224             70                    0.9180
fast_cold  2          94                  0.9262             72                    0.9138
fast_cold  16         148                 0.9209             141                   0.9221
fast_hot   1          104                 0.9285             76                    0.9174
fast_hot   2          102                 0.9264             79                    0.9108
fast_hot   16         176                 0.9257             182                   0.9266
wide_fast  1          98                  0.9323             86                    0.9336
wide_fast  2          82                  0.9156             68                    0.9153
wide_fast  16         137                 0.9175             162                   0.9356
wide_slow  1          211                 0.9162             179                   0.9117
wide_slow  2          220                 0.9073             192                   0.9095
wide_slow  16         420                 0.9056             420                   0.9056
=========  =========  ==================  =================  ====================  ===================

.. figure:: plots/loop_wake.png

   Wake from 0 V: fast_cold at 1 mA and slow_hot at 16 mA with the early exit,
   and the worst fast_cold case with the rules as specified (``report``, from
   the model).

Every kit-corner case settles within 388 ns and peaks at 0.929 V or below,
inside the 1 µs and 0.95 V limits. With fdr_en low the wake exit removes one
switch, and the wake peak fails the 0.95 V row. The code then stands several
switches above the load when the exit fires, and vout rises before the
one-switch rule takes them back (0.9836 V at typ and 2 mA from 0 V, from
``python3 model/report.py wake --corner typ --load-ma 2 --no-fdr``). The
specification's rows bind with fdr_en high.

6. Load step
============

The table below gives the 1 → 16 → 1 mA step with 1 ns edges, with and without
the 3- and 6-switch moves (``report``, from the model). One corner can be repeated
by ``python3 model/report.py step --corner slow_hot`` (add ``--no-fdr`` for the
second pair).

.. table: step

=========  ===============  ==============  ===========================  ==========================
Corner     Undershoot (mV)  Overshoot (mV)  Undershoot without FDR (mV)  Overshoot without FDR (mV)
=========  ===============  ==============  ===========================  ==========================
typ        62.6             66.3            101.4                        140.2
slow_cold  73.9             63.9            159.7                        134.0
slow_hot   78.9             64.0            173.6                        138.9
fast_cold  44.6             74.8            52.3                         118.9
fast_hot   48.6             73.4            61.8                         126.5
wide_fast  41.3             57.7            43.1                         126.2
wide_slow  85.7             65.2            194.1                        138.0
=========  ===============  ==============  ===========================  ==========================

With fdr_en high the undershoot is at most 78.9 mV at a kit corner (slow_hot),
inside the 90 mV stretch target, and 9.2 mV more than with the falling-edge
capture and the first rules. The overshoot is at most 74.8 mV (fast_cold), inside the 80 mV target
of the plan. At fast_cold, where three switches already match the
whole step, the undershoot stays near dV1 and lo1 fires at most once per
excursion. Without the fast moves the slow corners fall to 174 mV below 0.9 V
and the release overshoots by up to 140 mV. These two figures are records and
carry no limit.

.. figure:: plots/loop_step.png

   Load step at typ and slow_hot, with and without the 3- and 6-switch moves
   (``report``, from the model).

7. Enable glitch
================

en is held low for 20 ns from near an orbit peak. The table below gives the worst
of five start times (``report``, from the model). One case can be repeated by
``python3 model/report.py glitch --corner slow_hot --load-ma 16``.

.. table: glitch

=========  =========  ======  ========  ===========  =============
Corner     Load (mA)  fdr_en  Peak (V)  Minimum (V)  Recovery (ns)
=========  =========  ======  ========  ===========  =============
fast_cold  1          1       0.9182    0.898        0
fast_cold  1          0       0.9182    0.898        0
slow_hot   16         1       0.9081    0.301        389
slow_hot   16         0       0.9071    0.301        396
wide_fast  1          1       0.9207    0.898        0
wide_fast  1          0       0.9207    0.898        0
wide_slow  16         1       0.9059    0.267        418
wide_slow  16         0       0.9056    0.267        429
=========  =========  ======  ========  ===========  =============

vout never exceeds the orbit peak, so the overvoltage of the design review's
finding 4 does not occur. At fast_cold and 1 mA vout falls only to 0.898 V, the
first sample after reset already has lo1 low, and the exit ends the wake at
once. At slow_hot and 16 mA the ramp restarts from code 0 at one switch every
8 clocks, and vout falls to the load's 0.3 V knee before the code catches up. It
returns within ±25 mV of 0.9 V 420 ns after en rises. This dip is a consequence
of presetting every switch off on enable, and no row of the specification limits
it.

8. Load sequences
=================

The step of section 6 holds each load for 1 µs. A release that follows a rise
after a few tens of nanoseconds is worse, because the code then still stands
above its 16 mA equilibrium, to which the fast moves of the undershoot
overfilled it.
Two sequences are swept on the timeline of the load-step testbench (vout
precharged to 0.9 V, en rising at 5 ns, 1 mA until the first edge, 1 ns edges):

- release: 1 → 16 mA, a dwell of 2.5 to 200 ns in 2.5 ns steps, then 16 → 1 mA,
  with the rise at eight times 3.3 ns apart from 150 ns. The worst dwell is then
  refined in 0.5 ns steps over ±2 ns.
- return: 1 → 16 mA, a dwell of 25, 100 or 300 ns, down to 1 or 11 mA for 5 to
  200 ns in 5 ns steps, then back to 16 mA, with the rise at four times 3.3 ns
  apart. The worst second dwell is refined in 0.5 ns steps over ±4 ns.

The overshoot and undershoot are taken from vout after the first rise. The
tables below give the worst case of each corner with fdr_en high and low
(``python3 model/report.py dwell --corner kit --workers 2``, from the model,
8 min 25 s with two processes; ``--corner slow_hot`` runs one corner).

.. table: dwell release

=========  ======  ==============  ===================  ============  ==========
Corner     fdr_en  Overshoot (mV)  Dwell at 16 mA (ns)  Rise at (ns)  Fast moves
=========  ======  ==============  ===================  ============  ==========
typ        1       97.8            25                   169.8         56
typ        0       214.8           50                   166.5         0
slow_cold  1       84.9            40                   169.8         53
slow_cold  0       165.4           102.5                163.2         0
slow_hot   1       79.4            35                   153.3         48
slow_hot   0       164.8           112.5                173.1         0
fast_cold  1       109.4           18                   169.8         57
fast_cold  0       165.2           22.5                 153.3         0
fast_hot   1       99.6            25                   166.5         50
fast_hot   0       184.5           27.5                 153.3         0
=========  ======  ==============  ===================  ============  ==========

.. table: dwell return

=========  ======  ===============  ===================  ================  ====================  ============  ==========
Corner     fdr_en  Undershoot (mV)  Dwell at 16 mA (ns)  Middle load (mA)  Dwell at middle (ns)  Rise at (ns)  Fast moves
=========  ======  ===============  ===================  ================  ====================  ============  ==========
typ        1       63.6             100                  1                 55                    153.3         25
typ        0       102.4            25                   1                 90                    156.6         0
slow_cold  1       79.4             100                  1                 15                    153.3         20
slow_cold  0       166.6            25                   1                 135                   150           0
slow_hot   1       85.8             100                  1                 105                   150           29
slow_hot   0       180.7            300                  1                 165                   153.3         0
fast_cold  1       48.1             300                  1                 170                   156.6         32
fast_cold  0       55.1             300                  1                 130                   150           0
fast_hot   1       52.1             25                   1                 65                    156.6         28
fast_hot   0       63.5             25                   11                35                    156.6         0
=========  ======  ===============  ===================  ================  ====================  ============  ==========

With fdr_en high the worst release overshoot is 109.4 mV, at fast_cold after an
18 ns dwell, then 99.6 mV at fast_hot and 97.8 mV at typ, both after 25 ns. These are inside the 120 mV limit of the specification but above the
80 mV budget of the plan. In the same sweep the falling-edge capture with the
first rules gave 106.0 mV at typ and 83.5 mV at fast_cold (``--t-capture 1.25
--hi-move down6 --quiet 0 --hi-guard 1 --guard 1 --windup 1``), and the first
rules at the new capture 116.8 mV at typ. No rule of section 3.3 brings the
release inside 80 mV at every corner. The return sequence is less severe. Its
worst undershoot is 85.8 mV at slow_hot (100 ns at 16 mA, 105 ns at 1 mA,
then 16 mA again), inside the 90 mV stretch target by 4.2 mV. The fast-move counts
include rule a acting at code 0 while vout stays above hi, which moves no
switch. Without the fast moves the release reaches 214.8 mV (typ) and the
return 180.7 mV (slow_hot). These two figures are records.

The load-step testbench is one deck for every corner, so it carries two
dwells of each kind from the first sweep of this section rather than each
corner's own: releases 20 and 27.5 ns after a rise, and rises 17.5 and 27.5 ns
after a release (benches/loadstep.sp). The final sweep puts the worst release
dwell between 18 ns (fast_cold) and 40 ns (slow_cold).

The command also prints each worst case as the load profile of the load-step
testbench, for example for fast_cold with fdr_en high:

::

  Vprof prof 0 PWL(0n 1 169.8n 1 170.8n 16 187.8n 16 188.8n 1)

The rise time within the sweep sets the phase of the orbit at the edges. The
schematic's orbit has its own phase, so a testbench run of these profiles should
also move the whole profile by a few nanoseconds.

9. Limits of the model
======================

The model leaves the following effects out. Section 12 compares it with the
transistors capture by capture. Before the taps' lag, the sense load and the
start of the sense core were added (doc/notes/model_tap_lag.rst), the model
read the undershoot of a settled 1 to 16 mA step 3.9 to 13.0 mV less than the
transistors at the five corners in ``make characterise`` and showed none of
the orbits of section 12. On the load-step bench's own sequence, with the
rules before the two-capture guard, the model read the release after a short
dwell 33 mV lower than the schematic at typ (94 against 127 mV,
doc/notes/release_after_dwell.rst).

- Each tap is one first-order lag of vout. On the transistor runs of section
  12 this reproduces the taps at the samples within 0.4 to 1.0 mV rms. The
  comparators' kickback also scales each tap's swing about its trip point by
  about 2 %, which moves no trip point and is left out.
- The comparators have no metastability. Below 1 mV at the tap the decision
  time is held at its 1 mV value. A held input gives no decision-dependent
  error at the tap (under 0.1 mV at typ, hand run of a held-level deck on the
  extracted core), so the comparators carry no memory of their last decision.
- The switch current comes from the power stage at codes 1, 6, 12 and 24 in
  the model bench (from one cell, scaled by the code, in the design-time
  table), with no wiring between the cells.
- A switch turns on or off in one step after its delay. The drivers' edge rate
  is not modelled.
- The clock has no jitter, and the clock gate and synchroniser have fixed
  delays. The clock gate's delay is taken at the corner's supply, though it
  falls by about 0.07 ns when the supply steps up by 100 mV at slow_cold.
- Comparator offsets are set per run (section 4) and drawn at random only in
  the limit-cycle record (section 11).
- The input supply steps the switch current only. The supply dependence of the
  switch delays, the comparators and the reference is left out.

10. Characterised corners
=========================

The model bench (``model/bench.py``, run by signoff at one corner) writes the
parameters of its corner into a JSON file from block simulations on the
transistors. ``model/characterised.py`` reads such a file with ``read(path)``
and builds the plant with ``plant(data)`` and the design with
``design(data, base)``. The design keeps every field of ``base`` except the
offsets, the decision times, the tap lags and start-up errors, the clock and
controller delays and the noise. ``read`` checks the whole file, and a
missing file, a missing or unknown key, a value that is not a finite number or
a corner whose conditions differ from the locked ones raises an error. No value
is ever defaulted. The keys are listed below.

==============  ==========================================================  ===========================
Key             Content                                                     Used as
==============  ==========================================================  ===========================
corner          typ, slow_cold, slow_hot, fast_cold or fast_hot             plant name
vdd_v, temp_c   supply and temperature, the locked values of the corner     ``Plant.vdd``
c_out_factor    cap_carea of the corner (1.0 typ, 1.1 slow, 0.9 fast)       C = 2 nF × factor
switch_rows     rows with the columns and quantities of                     ``Plant.table``
                ``model/switch_table.csv``, all for this corner
t_decide_ns     lo decision time with 1 mV at its tap                       ``Design.t_decide``
t_large_ns      lo decision time with 10 mV at its tap                      ``Design.t_large``
t_logic_ns      clk_g to on[] of the top level, the routed controller's     ``Design.t_logic``
                delay of the corner's timing corner plus the bridges
t_clock_ns      clk source edge to clk_g rising (clock gate)                ``Design.t_clock``
trip_error_v    measured minus design trip point at vout, for hi, lo, lo1   ``Design.offset_hi`` to
                and lo2                                                     ``offset_lo2``
tap_lag_ns      lag of each tap behind vout                                 ``Design.lag_hi`` to
                                                                            ``lag_lo2``
start_error_v   each tap's error at vout's scale as en rises, and its       ``Design.start_hi`` to
t_start_ns      decay                                                       ``start_lo2``, ``t_start``
sense_load_s    conductance that the sense core puts on vout                ``Plant.g_sense``
noise_v         rms input-referred noise per decision at vout (.noise)      ``Design.noise_v``
offset_sigma_v  mismatch, one sigma at vout (32-sample run of the drawn      offset draws of section 11
                comparator at the corner, ``make offset-sigma``)
source          object naming the bench and the netlist                     record headers
==============  ==========================================================  ===========================

The sense core's figures come from one deck of the extracted core with its
clock gate (the lag deck). vout is held at 0.9 V through 0.1 Ω while en rises
at 5 ns, and then swept down, up and down at 4 mV/ns between 0.82 and 0.98 V.
Every tap and its reference are read just before each clk_g edge. On the two
ramps a first-order lag reads a + g (v − S τ) for a ramp of slope S, so a least
squares fit over the same vout range (0.87 to 0.93 V, 12 ns after each corner)
gives τ whatever the static error a and the swing g. The start-up error is
what remains after en, less the taps' fall from vout, fitted as a settled
value plus one exponential, with the median decay of the four taps. The
conductance is the source's mean current over the last four clock periods of
the hold, and t_clock is the median phase of the clk_g edges. The decision
deck then steps vout either side of the measured lo trip point just after
each sample, by the amount that leaves 1 mV and then 10 mV at the lo tap at
the next sample with the measured lag, and takes the slowest of eight
decisions of each size.

``tests/cases/characterisation_typ.json`` is a test case, written by
``python3 model/characterised.py example`` from the typ rows of the switch
table. Its decision time (0.436 ns) and offset sigma (4.6 mV) are the schematic
comparator's figures at typ from doc/comparator.rst. Its tap lags, start-up
errors, sense load and clock delay are the model bench's figures at typ
(rounded). Its trip errors, noise (0.4 mV) and 10 mV decision time are test
values, not measurements. The plant built from it has the switch table of the
typ table.

11. Records
===========

Four sweeps are too long for CI and run as make targets (``model/model.mk``)
on the characterisation files of the five corners, which the make variable
CHARACTERISATION lists. Each writes a record into ``doc/records/`` that names
its command and its files, with the first digits of each file's SHA-256. Every
sweep has a fixed count and fixed seeds, so a record repeats exactly for any
number of worker processes (RECORD_WORKERS, 2 by default). The sweeps are
listed below.

===================  ================================  ====================================================
Target               Record                            Sweep
===================  ================================  ====================================================
record-limit-cycles  ``doc/records/limit_cycles.rst``  orbit at 1 to 16 mA in 1 mA steps for 20 draws of
                                                       the four offsets from N(0, offset_sigma_v), added to
                                                       the trip errors: ripple, period, mean error and fast
                                                       moves, worst and median over the draws
record-load-steps    ``doc/records/load_steps.rst``    1 mA to 2, 4, 8, 12 and 16 mA and back after 1 µs,
                                                       edges of 1, 5 and 20 ns, eight clock phases
                                                       2.8125 ns apart, fdr_en 1 and 0: worst undershoot
                                                       and overshoot
record-input-step    ``doc/records/input_step.rst``    supply up by 100 mV in 1 ns and back after 1 µs, at
                                                       2 and 16 mA and eight clock phases: peak deviation
                                                       and recovery into 0.9 V ± 25 mV
record-rows          ``doc/records/rows.rst``          the regulation and load-step benches' own sequences
                                                       once, noise off, trip errors only: the model's figure
                                                       for each row of the specification
===================  ================================  ====================================================

Every record but record-rows runs with the corner's noise and trip errors. The supply step
runs from 50 mV below the corner's supply to 50 mV above it, so that vin stays
on the ±5 % grid of the switch table. A step from the corner's supply itself
would need the table extrapolated by up to 50 mV.

The records in ``doc/records/`` were made once with ``make records`` on the
five files that ``make characterise`` wrote on this landing, two workers.
Those files were made with the controller's d_cosim delay 1 ps shorter than
the landed one. The table below gives the time of each record on the test
case alone (``make records
CHARACTERISATION=tests/cases/characterisation_typ.json``). The limit-cycle
record of the five corners took 327 s of wall time.

===================  ==================  ===============
Target               CPU time, typ (s)   Wall time (s)
===================  ==================  ===============
record-limit-cycles  169                 88
record-load-steps    50                  26
record-input-step    6                   4
===================  ==================  ===============

11.1 Starts and histories
-------------------------

``make histories`` (``model/histories.py``) runs the model at the five corners
from a grid of start states and after load and supply steps, and writes
``doc/records/histories.rst``. Each corner's plant comes from the design-time
switch table with the default ``Design()``, or from the characterisation files
that HISTORY_CHARACTERISATION names. HISTORY_WORKERS (8 by default) sets the
worker processes, and the record repeats exactly for any number of them. The
target is not part of ``make check``.

The starts run 400 ns at 1, 8 and 16 mA with fdr_en high. A start is made of
the values below.

=================  ==============================================================
Dimension          Values
=================  ==============================================================
code               0 to 24
flags, counters    every combination that the controller reaches from a running
                   state under some sequence of decisions (336 for the chosen
                   rules), each value within ``flag_ranges``: lo1_armed and
                   held 0 and 1, div 0 to N_I − 1, guard 0 to the design's
                   guard, quiet 0 to its quiet, hi_wait 0 to the hi hold, owed
                   0 to 2
vout               12 levels from 15 mV below the lo2 trip to 15 mV above the hi
                   trip, with the design's taps and offsets
lead               0 to 7 eighths of a period from the start to the first clk
                   edge, with the start's switches conducting and nothing captured
P segment          on or off during the run-in
=================  ==============================================================

Each code runs every flag setting and every one of the 192 combinations of
vout level, lead and P segment, which gives 336 starts a code and 8400 a
corner and load. The combinations are paired with the settings at an offset
that moves by a stride with the code. The search takes the smallest stride with
which every setting meets every level and every lead and P state over the
codes (5 as designed). The run-in and the P segment only set vout at the first
sample, by up to 53 mV at typ against levels 10.7 mV apart, so the full product
with the flags (192 times as long) adds little. The flags reached from a
running state are a fifth of the product of their ranges (336 of 1728),
because a counter set by one rule is never found without the others that the
same rule sets. The wake ramp is left out
because the wake benches cover it. The model's first edge captures nothing, so
the latched decisions at the start need no dimension of their own.

The figure of a start is the peak to peak of vout and the count of fast moves
over its last 100 ns. A start with no switch conducting and vout above the lo
trip at 300 ns is run again to 1200 ns, and its orbit figures are taken from
that run's last 100 ns. At 1 mA a high starting code drives vout to as much as
1.2 V at the fast corners, and the load alone needs some 550 ns to bring it
back. During that fall every capture sees hi and counts as a fast move,
although the code stays at 0.

The load steps go from each of 1, 8 and 16 mA to each other with 1 ns edges,
after 200 ns from a running state at the first load's equilibrium code. The
supply steps go 100 mV up and down from the corner's supply at 16 mA, as far as
1.08 to 1.32 V allows, and back 400 ns later. Both are taken at eight step
times 2.8125 ns apart. Each edge gives the peak to peak from 300 to 400 ns
after it, the settle time (the last crossing of 0.9 V ± 25 mV within the
400 ns, or none if vout ends outside) and the time of the last fast move. The
supply steps from 1.08 V and 1.32 V take the switch table extrapolated, by up
to 46 mV beyond its ±5 % grid.

When ``State`` gains a field, ``flag_settings`` fails until the field has a
range in ``flag_ranges``, derived from ``Params`` or ``Design``, or is named in
``NOT_FLAGS``. The stride and the size of the grid then follow from the new
count of settings. New rules in ``next_state`` and new plant equations in
``simulate`` need no change, because the search only calls them.

The record of this landing (doc/records/histories.rst) was made with
``python3 model/histories.py`` and ``--workers 8`` on the characterisations of
the five corners with the resized comparator (``make characterise``), with the
chosen rules. It took 2964 s of CPU time and 379 s of wall time. No start and
no step ends in an orbit with fast moves. The worst cases are listed below.

=====================================  ==============================================
Case                                   Worst
=====================================  ==============================================
starts, 8 and 16 mA                    35.6 mV orbit (fast_hot, 8 mA), no fast move
starts, 1 mA, after the fall           31.2 mV orbit (fast_hot), no fast move; at
                                       400 ns 62.5 mV, the fall from about 1.2 V
load steps, 300 to 400 ns after        31.2 mV (fast_cold, 1 to 16 mA), no fast move
supply steps, 300 to 400 ns after      31.1 mV (fast_cold, 1.22 to 1.32 V), no fast
                                       move, settled within 107 ns
=====================================  ==============================================

The record before the resize gave 38.8 mV at fast_hot and 16 mA for the
starts, 31.3 mV for the load steps and 26.9 mV for the supply steps.

The earlier record, made with the first rules on the design-time plant,
showed orbits of 104 mV with fast moves after a full step at typ, from 464 of
4800 starts at typ and 16 mA, and after a supply step at slow_hot.

12. Agreement with the transistors
==================================

After a settled 1 to 16 mA step at typ, and at slow_cold after a 100 mV supply
step at 16 mA, the transistors keep an orbit of hi halvings and lo1 and lo2
additions of about 110 and 140 mV. After the regulation bench's 8 to 16 mA step
at fast_hot they run a slow orbit of 1 to 6 switches, and then one more hi and
lo1 excursion, before they settle at 24.7 mV. The model of the first landing
showed none of these, because its comparators saw vout itself, while each tap
follows vout 1.3 to 2 ns late. With the lag the decision that ends a droop or
an overshoot comes one sample later, rule d makes one more +1 where it would
have made a −1, the recovery reaches hi, and hi is captured on three clocks in
a row. The terms of section 1 that the model now carries, and the transistor
figures that set them, are given in doc/notes/model_tap_lag.rst.

12.1 Runs
---------

The transistor runs are hand runs of the extracted core that save vout, vin,
clk_g, the four decisions, on[23:0] and every tap and reference. They are
listed below, each with the characterisation of its corner from this
change's model bench (``signoff sim signoff/maedro.toml model --corner C``,
run folders build/signoff/model2_C, and model3_typ again at typ with the same
figures).

==============  =========  ======================================================  ==================
Case            Corner     Transistor run                                          Window
==============  =========  ======================================================  ==================
a (step)        typ        model bench's step deck, 1 to 16 mA at 100 ns, to       200 to 600 ns
                           600 ns (and to 1200 ns)
b (regulation)  fast_hot   benches/regulation.sp, its run folder widened (and on   770 to 870 ns
                           to 1500 ns)
c (supply)      slow_cold  precharged, 1 mA ramped to 16 mA from 50 to 150 ns,     450.6 to 600.6 ns
                           supply 1.08 to 1.18 V in 1 ns at 350.625 ns, to 650 ns
==============  =========  ======================================================  ==================

A run folder is made by ``python3 model/compare.py prepare CASE --run RUN
--out DIR``, where RUN is the model bench's run folder of the corner for cases
a and c and the regulation run folder of ``signoff sim signoff/maedro.toml
regulation --corner fast_hot`` for case b. The command writes DIR/deck.cir with
the wider .save and prints the ngspice command that runs it. Case c was run
from it. Cases a and b were run from copies edited by hand before the command
was written, which hold the same circuit, sources and stop time, and the
longer runs are the same decks with the stop time raised by hand. The transistors' orbit
of case a stays between 0.836 and 0.946 V to 1200 ns (106.8 to 109.8 mV in
every 50 ns).

``python3 model/compare.py compare CASE --raw RAW --characterisation FILE``
runs the model on the same sequence, samples both at every clk_g rising edge
(vout at the edge, the decisions latched before the next edge, the code after
the edge's capture) and prints the figures of the window. ``--start-ns NS``
starts the model from the transistors' state at the last clock edge before NS
instead of the bench start. The controller state then comes from the
transistors' own decisions through ``next_state`` from reset, and every code
of the replay must equal the count of on[] bits, or the command fails. The
taps start from vout's history through the model's lags.

12.2 Results
------------

The table gives the peak to peak and the mean error of vout over each window,
for the transistors, for the model before this change (from the bench start)
and for the model with the terms of section 1, from the bench start and from
the transistors' state 50 ns before the step that sets the orbit off (100,
620 and 300 ns, ``--start-ns``). For case a both starts give the same run.

====  ===========  ===========  ============  ==================  ========================
Case  Figure (mV)  Transistors  Model before  Model, bench start  Model, 50 ns before step
====  ===========  ===========  ============  ==================  ========================
a     p-p          109.9        12.4          109.8               109.8
a     mean error   −10.5        +1.3          −9.7                −9.7
b     p-p          68.7         12.2          24.7                68.9
b     mean error   −0.3         +2.8          +0.4                +0.6
c     p-p          138.5        29.7          26.8                135.4
c     mean error   −5.8         −2.3          +0.4                −3.6
====  ===========  ===========  ============  ==================  ========================

The next table counts the clock edges of each window at which the model and
the transistors hold the same four decisions and the same code, with the
model started as in the last column above.

====  ===========  =====  ==============  =========  ===================
Case  Model start  Edges  Same decisions  Same code  rms at samples (mV)
====  ===========  =====  ==============  =========  ===================
a     bench start  159    97              79         11.9
b     620 ns       39     38              39         1.0
c     300 ns       60     25              25         22.2
====  ===========  =====  ==============  =========  ===================

At typ the model tracks the transistors from the bench start through the
wake, the 1 mA orbit and the step (vout within 1.3 mV at every sample up to
110 ns, the same decisions and codes up to 105.3 ns, where lo1 is decided
0.7 mV from its trip point), and then shows the same orbit, 0.8368 to 0.9466 V
against 0.8360 to 0.9460 V. Its orbit drifts slightly out of phase
with the transistors' during the window, so only half of the codes match
there.

From the bench start at fast_hot and slow_cold the model reaches the step in
another phase of the light-load orbit than the transistors, because a
decision within about 0.5 mV of its trip point goes the other way (lo at
62.9 ns at slow_cold, lo at 140.2 ns at fast_hot), and from that phase the step
does not set the orbit off. Started from the transistors' state before the
step, the model follows them capture by capture. At fast_hot it matches 38 of
39 decisions and every code in the window with 1.0 mV rms at the samples, from
any start between 480 and 668 ns. At slow_cold it shows the orbit from any
start between 20 and 348 ns (135.4 to 135.7 mV). After the fast_hot window the
two part at lo1 at 865.2 ns, which the transistors' tap reached 0.1 mV past
its trip point, and the model keeps the larger orbit where the transistors
settle at 24.7 mV from 950 ns on. From the bench start the model is already in
that 24.7 mV orbit at 770 ns.

12.3 The orbit from every phase
-------------------------------

Because the orbit depends on the phase of the light-load orbit at the step,
``python3 model/compare.py sweep CASE --characterisation FILE`` runs the model
alone with the step, what follows it and the window moved by 0 to 24 ns in
1 ns steps. The table gives the result with the characterisations of the runs
above.

====  ====================  ================  ===============  =============
Case  Runs with fast moves  Runs above 60 mV  Median p-p (mV)  Range (mV)
====  ====================  ================  ===============  =============
a     23 of 25              23                109.8            25.3 to 138.3
b     12 of 25              13                68.9             5.1 to 145.5
c     21 of 25              21                135.6            26.8 to 137.7
====  ====================  ================  ===============  =============

Both the model and the transistors choose between the orbit and a quiet state
by decisions a fraction of a millivolt from a trip point, so one run of either
can land on both sides. Earlier runs of the regulation bench at fast_hot with
small changes to the drawing gave 53.6 to 100.4 mV in the same window
(doc/notes/step_sets_off_hi.rst).

12.4 Decision time of the model bench
-------------------------------------

Before the lag was known, the model bench's decision deck changed vout 1.3 ns
after each sample by 1.25 mV either side of the lo trip point. With a tap lag
of 1.66 ns at typ the lo tap then held only about 0.2 mV at the next sample,
so the deck timed a 0.2 mV decision, not a 1 mV one. It gave 0.549 ns at typ
and 0.938 ns at slow_cold. The deck now steps vout just after each sample by
the amount that leaves 1 mV at the tap, and gives 0.493 ns at typ, 0.386 ns at
fast_hot and 0.828 ns at slow_cold, with 0.399, 0.310 and 0.620 ns at 10 mV.
With the resized comparator (doc/comparator.rst) it gives 0.511 ns at typ,
0.384 ns at fast_hot, 0.868 ns at slow_cold and 0.853 ns at slow_hot
(``make characterise``, extracted core), within the 0.9 ns that the
controller's constraints give every decision.

13. Commands
============

The model is split over the files below.

==========================  ===========================================================
File                        Content
==========================  ===========================================================
``model/loop.py``           constants, controller, design, switch table, plant, load,
                            supply and the loop simulation
``model/scenarios.py``      measures of section 1.4, orbit, wake, step, glitch, load
                            sequences and supply step
``model/design_search.py``  choice of P, N_I, taps, M and dV2, offset margins, rule
                            variants and load-sequence tables
``model/report.py``         report tables, plots and the command line
``model/tables.py``         reStructuredText tables
``model/characterised.py``  characterisation files (section 10)
``model/records.py``        records (section 11)
``model/histories.py``      search over starts and histories (section 11.1)
``model/model.mk``          make targets of the records
``model/switch_table.py``   switch table (section 2)
``model/compare.py``        hand-run decks and the comparison of section 12
==========================  ===========================================================

The model is driven by the following commands. The orbit, wake, step and glitch
commands print their figures as ``name = value`` lines, as do the checks of
characterisation files and the records.

========================================================================  =================================================
Command                                                                   Action
========================================================================  =================================================
``python3 model/switch_table.py``                                         regenerate the switch table (ngspice, 5 corners)
``python3 model/report.py orbit --corner C --load-ma I``                  steady orbit
``python3 model/report.py wake --corner C --load-ma I --start-v V``       wake over eight clock phases
``python3 model/report.py step --corner C [--no-fdr]``                    1 → 16 → 1 mA step
``python3 model/report.py glitch --corner C --load-ma I``                 20 ns low pulse on en
``python3 model/report.py dwell --corner C|kit [--workers N]``            load sequences of section 8
``python3 model/report.py rules [--workers N]``                           rule comparison of section 3.3
``python3 model/report.py choose``                                        sweep of section 3.1
``python3 model/report.py report [--out FILE]``                           tables of this note and doc/plots/loop_*.png
``python3 model/characterised.py check FILE ...``                         read characterisation files, print their figures
``python3 model/records.py R --characterisation FILE ... [--workers N]``  record R (limit-cycles, load-steps or input-step)
``make records CHARACTERISATION="FILE ..."``                              all three records
``make histories [HISTORY_CHARACTERISATION="FILE ..."]``                   starts and histories of section 11.1
``python3 model/compare.py prepare CASE --run RUN --out DIR``             hand-run deck of section 12 (step, regulation, supply)
``python3 model/compare.py compare CASE --raw RAW --characterisation F``  model against that run, edge by edge
``python3 model/compare.py sweep CASE --characterisation F``              model alone, event moved 0 to 24 ns
``python3 -m pytest tests/test_loop.py``                                  unit tests of the model and its measures
========================================================================  =================================================

``--as-specified`` runs any of the report commands with the rules as specified
(no early exit). ``--p``, ``--n-i``, ``--m``, ``--tap-hi``, ``--tap-1``,
``--tap-2``, ``--hi-move`` (down6, down4, down3, half, half_min3), ``--guard``,
``--quiet`` and ``--t-capture`` override the chosen parameters. The corners are
typ, slow_cold, slow_hot, fast_cold and fast_hot, plus the synthetic wide_fast
and wide_slow. ``report`` took 2 min 25 s to 3 min 11 s on one core in its
three last runs, which gave the tables of this note unchanged.
