==========
Loop model
==========

1. Design
=========

The loop model (``model/loop.py``) steps the regulator one 400 MHz clock at a
time. vout sits on the decoupling capacitor C, is fed by the n switches that
conduct, and feeds the load:

.. math::

   C \frac{dv}{dt} = n \, I_u(v_{in}, v) - I_L(t) \, \mathrm{clamp}\!\left(\frac{v}{0.3\ \mathrm{V}}, 0, 1\right),
   \qquad v_{in} = V_{DD} - R_{in} \, n \, I_u(v_{in}, v)

n is the register code plus P while the P segment is on, and I_u is the unit
switch current of section 2. The load is a current that follows its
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

1.1 Timing of one clock
-----------------------

Every event of cycle k is placed relative to the rising clk edge t_k, as listed
below.

==================================  ============================================
Event                               Time after t_k
==================================  ============================================
comparators sample vout             0
hi, lo, lo1 and lo2 latched         t_decide = 0.7 ns
P segment follows lo                t_decide + switch delay (0.74 to 0.83 ns)
controller edge (clk_n rising)      1.25 ns
register switches move              1.25 + 0.35 ns + switch delay (1.64 to 1.73 ns)
==================================  ============================================

The 0.35 ns stands for the flop's clock-to-output and the on[] wiring. The switch
delays are the measured ones of section 2, taken as the turn-on delay when
switches are added and the turn-off delay when they are removed.

The comparators are ideal thresholds, each with its own offset at vout (0 by
default). The tap n units from the bottom of the 100-unit ladder trips at
vout = 0.72 V × 100 / n, so t_0 (n = 80) trips at 0.9 V.

1.2 Power-down and enable
-------------------------

When en falls, the controller is reset asynchronously, and every switch and the
P segment turn off 0.35 ns plus the turn-off delay later. The SR latches keep
their last decisions. When en rises, the drivers are enabled after the turn-on
delay, and the P segment follows the held lo until the first new decision. The
clock gate passes the first clk rising edge for which en was high 0.1 ns
earlier. The controller's synchroniser holds the registers in reset for two
clk_n edges, so the third clk_n edge is the first that moves the code.

1.3 Controller
--------------

``next_state(state, inputs, params)`` applies one clk_n edge with the latched
decisions and returns the new state. It is a pure function so that the cocotb
bench can compare the RTL with it edge by edge. On each edge out of reset the
first rule of the table below that applies sets the move.

=========  ============================================  ===============================
Rule       Condition                                     Move
=========  ============================================  ===============================
reset      rst_n low (asynchronous)                      code 0, wake 1, lo1_armed 1,
                                                         div 0, ramp 0, guard 0
sync       first two clk_n edges after rst_n rises       none, registers held in reset
ramp       wake, lo high, hi low                         ramp counts modulo M, +1 when
                                                         ramp was M − 1
wake end   wake, lo1 low or hi high                      wake 0, −6, guard 1, no other move
a          hi, fdr_en, guard low                         −6
b          lo2, fdr_en, guard low                        +6
c          lo1, fdr_en, lo1_armed                        +3, lo1_armed 0
d          div = N_I − 1                                 +1 if lo, else −1
=========  ============================================  ===============================

On every edge div counts modulo N_I (in the ramp too), guard is set only when
rule a or b acted, and lo1_armed returns to 1 whenever lo is low. The code
saturates at 0 and 24. The wake end above is the early exit of section 5.2,
which ``Params.early_exit`` selects and ``rtl/controller.sv`` implements. With
``early_exit`` false the wake instead ends on lo low or hi high and hands that
sample to rules a to d, as first planned.

1.4 Measures
------------

The figures are defined as follows.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
ripple p-p          max − min of vout between the first and last sample at
                    which lo rises, after 1 µs of settling, over 1 µs. Worst
                    of the two starting codes around the load's equilibrium.
mean error          time mean of vout over the same whole orbits, minus 0.9 V
peak above          orbit maximum − 0.9 V (the lo trip point)
trough below        0.9 V − orbit minimum
fast moves          count of 3- and 6-switch moves (rules a, b and c)
wake time           from en rising to the last time vout is outside 0.9 V ± 25 mV.
                    vout must then stay inside for at least 100 ns.
wake peak           maximum of vout during the wake run
undershoot          0.9 V − minimum of vout from the 1 → 16 mA edge to the release
overshoot           maximum of vout after the 16 → 1 mA edge − 0.9 V
==================  ==========================================================

Each figure is the worst over its sweep. A wake is run with en rising at eight
phases of the clock (every 0.3125 ns). A load step is run at eight start times
3.3 ns apart, which places it at different points of the orbit. An en glitch is
run at five start times from 2.5 ns before to 2.5 ns after the highest orbit peak
of the preceding 100 ns.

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

The table below gives the unit figures (``python3 model/loop.py report``, from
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

The loop parameters below were chosen with ``python3 model/loop.py choose``.

=================  ========  ============================================
Parameter          Value     Trip point or note
=================  ========  ============================================
P                  2 units   P segment of the power stage
N_I                2         one register move every second clock
M                  8         one wake-ramp switch every 8 clocks
t_hi               n = 77    0.9351 V, 35.1 mV above 0.9 V
t_0                n = 80    0.9000 V
t_1                n = 83    0.8675 V, dV1 = 32.5 mV
t_2                n = 85    0.8471 V, dV2 = 52.9 mV
wake exit          early     section 5.2, lo1 low or hi high, then −6
=================  ========  ============================================

3.1 P and N_I
-------------

P and N_I were swept over P = 1, 2 and N_I = 1 to 4 at every load from 1 to
16 mA in 1 mA steps, with fdr_en low so that the orbit itself is seen. The
worst steady ripple of each pair is listed below (``choose``, from the model).

==  ===  ==============================  ===================================
P   N_I  Worst ripple, kit corners (mV)  Worst ripple, with 5:1 spread (mV)
==  ===  ==============================  ===================================
1   1    92.0                            92.0
1   2    55.2                            55.2
1   3    29.2                            33.0
1   4    34.8                            38.0
2   1    53.0                            63.3
2   2    26.9                            31.4
2   3    33.7                            38.6
2   4    36.9                            41.6
==  ===  ==============================  ===================================

P = 1 with N_I = 1 or 2 and P = 2 with N_I = 1 give orbits beyond the 40 mV
limit, the case of the design review's finding 1. P = 2 with N_I = 2 gives the
smallest worst ripple (26.9 mV at fast_cold and 11 mA), so the P segment keeps
its two units and N_I is 2. Slower register moves (N_I = 3 or 4) give larger
orbits again.

3.2 Thresholds
--------------

hi must clear the orbit's peak above the lo trip point by 3√2 σ of comparator
offset (σ = 3 mV at vout) plus 2 mV of kickback residue, which is 14.7 mV. lo1
must clear the orbit's trough by the same margin (the design review, finding 6).
With P = 2 and N_I = 2 the kit corners' orbits peak 18.8 mV above 0.9 V
(fast_cold, 1 mA, where the orbit is one-sided) and reach 13.9 mV below it
(fast_cold, 8 mA). hi therefore needs at least 33.5 mV, which n = 77 gives with
35.1 mV, and lo1 needs at least 28.6 mV, which n = 83 gives with 32.5 mV. The
next units (n = 78 at 23.1 mV and n = 82 at 22.0 mV) do not clear the margin.

At the 5:1 spread the orbit peaks 21.4 mV above and 18.4 mV below 0.9 V
(wide_fast). There hi at n = 77 is 1.0 mV short of the full margin (2.8 σ
instead of 3 σ), and lo1 at n = 83 is 0.6 mV short. n = 76 and n = 84 would
clear it, but n = 76 raises the release overshoot at slow_hot from 68.0 to
73.1 mV (``step --corner slow_hot --tap-hi 76``), and n = 84 raises the wake peak
at slow_cold and 1 mA from 0.911 to 0.936 V
(``wake --corner slow_cold --load-ma 1 --tap-1 84``). The kit corners are
given precedence.

lo2 is placed at least two units below lo1, so that the offsets of the two
comparators cannot swap their order, and is the tap of those with the lowest
worst undershoot at the kit corners. n = 85 gives dV2 = 52.9 mV and an undershoot
of at most 69.6 mV over two step times (``choose``). n = 86 (62.8 mV) gives
78.3 mV, and n = 88 (81.8 mV) already exceeds the 90 mV stretch target.

4. Steady orbit
===============

The table below gives the steady orbit at 1, 8 and 16 mA with fdr_en high
(``python3 model/loop.py report``, from the model with the switch table of
section 2). It can be repeated for one case by, for example,
``python3 model/loop.py orbit --corner fast_cold --load-ma 1``.

.. table: orbit

=========  =========  ===============  ===============  ===============  =================  ==========
Corner     Load (mA)  Ripple p-p (mV)  Mean error (mV)  Peak above (mV)  Trough below (mV)  Fast moves
=========  =========  ===============  ===============  ===============  =================  ==========
typ        1          8.4              2.1              6.8              1.6                0
typ        8          11.5             0.0              5.4              6.2                0
typ        16         12.1             0.1              6.5              5.6                0
slow_cold  1          4.6              0.5              3.1              1.5                0
slow_cold  8          5.4              -0.1             2.9              2.5                0
slow_cold  16         4.3              0.2              2.2              2.1                0
slow_hot   1          4.0              0.4              2.5              1.4                0
slow_hot   8          4.9              0.2              2.7              2.2                0
slow_hot   16         3.9              0.2              2.1              1.8                0
fast_cold  1          20.5             6.8              18.8             1.8                0
fast_cold  8          24.6             -0.3             10.7             13.9               0
fast_cold  16         21.8             -0.5             9.5              12.3               0
fast_hot   1          17.6             7.2              15.9             1.7                0
fast_hot   8          23.2             -1.3             10.7             12.5               0
fast_hot   16         18.8             0.8              9.4              9.3                0
wide_fast  1          23.1             9.9              21.4             1.8                0
wide_fast  8          30.2             1.4              16.1             14.2               0
wide_fast  16         23.7             0.8              12.1             11.6               0
wide_slow  1          3.6              0.1              2.1              1.5                0
wide_slow  8          4.2              -0.1             2.3              2.0                0
wide_slow  16         2.5              0.4              1.6              0.8                0
=========  =========  ===============  ===============  ===============  =================  ==========

No 3- or 6-switch move occurs in any of these orbits. The largest ripple at a kit
corner is 24.6 mV (fast_cold, 8 mA), within the 40 mV limit of the
specification and the 25 mV budget of the architecture plan (section 5). Between
these loads the budget is exceeded slightly: fast_cold at 11 mA gives 27.0 mV
(``orbit --corner fast_cold --load-ma 11``). At typ the ripple is at most
12.1 mV, inside the 20 mV stretch target.

At 1 mA the fast corners' orbit is one-sided. vout drifts down to the lo trip
point, and one clock of the P segment, sometimes joined by one register switch,
lifts it by 9 to 19 mV. The mean then sits 6.8 mV (fast_cold) to 7.2 mV
(fast_hot) above 0.9 V.

.. figure:: plots/loop_orbit.png

   Steady orbits over 100 ns around their highest peak, with the hi, lo and lo1
   trip points (``report``, from the model).

To check the margin of section 3.2, the orbits were run again with hi moved down
and lo1 moved up by the full 14.7 mV. The table below counts the fast moves
(``report``, from the model).

.. table: orbit stress

=========  ==================  ==================  ===================
Corner     Fast moves at 1 mA  Fast moves at 8 mA  Fast moves at 16 mA
=========  ==================  ==================  ===================
typ        0                   0                   0
slow_cold  0                   0                   0
slow_hot   0                   0                   0
fast_cold  0                   0                   0
fast_hot   0                   0                   0
wide_fast  24                  0                   0
wide_slow  0                   0                   0
=========  ==================  ==================  ===================

Only wide_fast at 1 mA fires hi in that case, as section 3.2 predicts.

5. Wake-up
==========

5.1 With the rules as specified
-------------------------------

With the rules as first planned, the wake ramp ends on the first sample
with lo low or hi high. At the fast corners the ramp reaches 0.9 V with about
five units plus the P segment conducting, so vout rises at about 15 mV/ns when
it crosses lo. hi removes six switches only after the next sample plus 1.7 ns,
and the peak exceeds 0.95 V. The table below gives the worst case over 1, 2 and
16 mA, starts from 0 V and 0.3 V and eight clock phases (``report`` with
``early_exit`` false, from the model).

.. table: wake as specified

=========  ===============  ==============  ===============
Corner     Worst time (ns)  Worst peak (V)  Worst peak at
=========  ===============  ==============  ===============
typ        212              0.9508          1 mA from 0.0 V
slow_cold  339              0.9416          1 mA from 0.3 V
slow_hot   365              0.9407          1 mA from 0.0 V
fast_cold  158              0.9578          2 mA from 0.0 V
fast_hot   163              0.9579          1 mA from 0.0 V
wide_fast  130              0.9611          2 mA from 0.0 V
wide_slow  401              0.9420          1 mA from 0.0 V
=========  ===============  ==============  ===============

The ramp cannot be slowed enough within M ≤ 8. The number of units conducting
when vout reaches 0.9 V falls only as 1/√M, and M = 8 still peaks at 0.958 V at
fast_cold. A charge balance (1.6 nC delivered at about 5.5 mA a unit) shows
that M would have to be about 60 for the ramp to arrive with at most two units
above the load, and slow_hot at 16 mA would then need more than 2 µs to reach
its code.

5.2 Early wake exit
-------------------

The smallest change that was found to meet the targets is an earlier exit from
the ramp, which the controller now implements:

  If wake = 1 and (hi = 1 or lo1 = 0): wake <= 0, code -= 6 (saturating at 0)
  and guard <= 1. No other move is made on this edge. The exit acts whatever
  fdr_en is.

The exit fires while vout is still dV1 below the target, so the six switches
have left before vout reaches 0.9 V, and the P segment with the one-switch
rules finishes the approach. At slow_hot and 16 mA the exit leaves the code six
below the load for a few clocks, and lo2 (rule b) or the one-switch rule refills
it. ``tests/test_controller_cosim.py`` compares the controller's d_cosim trace
with ``next_state`` and ``early_exit`` set, edge by edge.

Two other exits were tried in the model while the rule was chosen and are not
kept as options: an exit on lo low that halves the code, and an exit on lo2 low
that removes six switches. Both still peaked above 0.95 V at the fast corners,
the first because the halving comes as late as hi, and the second because the
normal rules add switches again (lo1 adds three) while vout is between lo2 and
lo.

M was then swept with the proposed exit, at the kit corners with 1, 2 and
16 mA, starts from 0 V and 0.3 V and two clock phases. The worst figures are
listed below (``choose``, from the model).

==  ====================  ===================
M   Worst wake time (ns)  Worst wake peak (V)
==  ====================  ===================
1   318                   1.0705
2   186                   0.9737
3   192                   0.9480
4   223                   0.9414
5   262                   0.9365
6   306                   0.9388
7   348                   0.9412
8   380                   0.9262
==  ====================  ===================

M = 8 gives the lowest peak, with the wake time still well inside 700 ns. The
peak does not fall steadily with M, because the clock on which the exit lands
depends on where the ramp's steps fall against the lo1 crossing. M = 8 is also
the largest M the controller allows, so there is no slower setting in reserve.

5.3 Results
-----------

The table below gives the worst wake over eight phases of en against the clock,
with fdr_en high (``report``, from the model). One case can be repeated by, for
example, ``python3 model/loop.py wake --corner fast_cold --load-ma 2 --start-v 0``.

.. table: wake

=========  =========  ==================  =================  ====================  ===================
Corner     Load (mA)  Time from 0 V (ns)  Peak from 0 V (V)  Time from 0.3 V (ns)  Peak from 0.3 V (V)
=========  =========  ==================  =================  ====================  ===================
typ        1          132                 0.9068             109                   0.9069
typ        2          136                 0.9068             116                   0.9069
typ        16         212                 0.9126             227                   0.9112
slow_cold  1          190                 0.9108             161                   0.9156
slow_cold  2          198                 0.9143             172                   0.9061
slow_cold  16         359                 0.9100             358                   0.9101
slow_hot   1          199                 0.9156             169                   0.9186
slow_hot   2          207                 0.9183             181                   0.9116
slow_hot   16         380                 0.9066             379                   0.9067
fast_cold  1          88                  0.9195             71                    0.9187
fast_cold  2          89                  0.9150             74                    0.9151
fast_cold  16         143                 0.9215             136                   0.9203
fast_hot   1          94                  0.9159             76                    0.9158
fast_hot   2          96                  0.9122             80                    0.9122
fast_hot   16         161                 0.9137             172                   0.9262
wide_fast  1          81                  0.9214             66                    0.9213
wide_fast  2          83                  0.9168             69                    0.9167
wide_fast  16         117                 0.9121             114                   0.9187
wide_slow  1          250                 0.9254             181                   0.9179
wide_slow  2          221                 0.9116             194                   0.9123
wide_slow  16         415                 0.9125             415                   0.9125
=========  =========  ==================  =================  ====================  ===================

.. figure:: plots/loop_wake.png

   Wake from 0 V: fast_cold at 1 mA and slow_hot at 16 mA with the early exit,
   and the worst fast_cold case with the rules as specified (``report``, from
   the model).

Every case settles within 415 ns and peaks at 0.926 V or below, inside the
targets of 700 ns and 0.935 V. With fdr_en low the wake is slower to settle but
still inside the targets, as the next table shows (``report``, four phases).

.. table: wake without fdr

=========  ===============  ==============
Corner     Worst time (ns)  Worst peak (V)
=========  ===============  ==============
typ        227              0.9126
slow_cold  359              0.9156
slow_hot   389              0.9186
fast_cold  167              0.9259
fast_hot   186              0.9303
wide_fast  117              0.9214
wide_slow  424              0.9254
=========  ===============  ==============

6. Load step
============

The table below gives the 1 → 16 → 1 mA step with 1 ns edges, with and without
the 3- and 6-switch moves (``report``, from the model). One corner can be repeated
by ``python3 model/loop.py step --corner slow_hot`` (add ``--no-fdr`` for the
second pair).

.. table: step

=========  ===============  ==============  ===========================  ==========================
Corner     Undershoot (mV)  Overshoot (mV)  Undershoot without FDR (mV)  Overshoot without FDR (mV)
=========  ===============  ==============  ===========================  ==========================
typ        57.9             54.3            95.0                         127.9
slow_cold  65.2             63.0            154.7                        129.7
slow_hot   69.7             68.0            167.2                        137.5
fast_cold  39.8             55.8            47.7                         80.9
fast_hot   43.1             58.2            56.8                         90.0
wide_fast  39.8             55.1            43.5                         74.1
wide_slow  75.2             67.9            187.9                        142.1
=========  ===============  ==============  ===========================  ==========================

With fdr_en high the undershoot is at most 69.7 mV at a kit corner, inside the
90 mV stretch target. The overshoot is at most 68.0 mV, inside the 80 mV target.
At fast_cold, where three switches already match the whole step, the undershoot
stays near dV1, lo1 fires at most once per excursion, and the loop returns to
its one-switch orbit, so the oscillation of the design review's finding 2 does
not appear. Without the fast moves the slow corners fall to
167 mV below 0.9 V and the release overshoots by up to 138 mV. These two
figures are records and carry no limit.

.. figure:: plots/loop_step.png

   Load step at typ and slow_hot, with and without the 3- and 6-switch moves
   (``report``, from the model).

7. Enable glitch
================

en is held low for 20 ns from near an orbit peak. The table below gives the worst
of five start times (``report``, from the model). One case can be repeated by
``python3 model/loop.py glitch --corner slow_hot --load-ma 16``.

.. table: glitch

=========  =========  ======  ========  ===========  =============
Corner     Load (mA)  fdr_en  Peak (V)  Minimum (V)  Recovery (ns)
=========  =========  ======  ========  ===========  =============
fast_cold  1          1       0.9188    0.898        0
fast_cold  1          0       0.9188    0.898        0
slow_hot   16         1       0.9080    0.296        377
slow_hot   16         0       0.9086    0.296        390
wide_fast  1          1       0.9219    0.898        0
wide_fast  1          0       0.9219    0.898        0
wide_slow  16         1       0.9072    0.265        423
wide_slow  16         0       0.9072    0.265        423
=========  =========  ======  ========  ===========  =============

vout never exceeds the orbit peak, so the overvoltage of the design review's
finding 4 does not occur. At fast_cold and 1 mA vout falls only to 0.898 V, the
first sample after reset already has lo1 low, and the exit ends the wake at
once. At slow_hot and 16 mA the ramp restarts from code 0 at one switch every
8 clocks, and vout falls to the load's 0.3 V knee before the code catches up. It
returns within ±25 mV of 0.9 V 377 ns after en rises. This dip is a consequence
of presetting every switch off on enable, and no row of the specification limits
it.

8. Limits of the model
======================

The model leaves the following effects out. None of its figures has been
compared with the transistors yet.

- The comparators are ideal thresholds with a fixed decision time, without
  noise, metastability or a dependence of the decision time on overdrive.
- The switch current comes from one cell, scaled by the code. The power stage's
  own table (wiring, shared wells) can be added under the code column.
- A switch turns on or off in one step after its delay. The drivers' edge rate
  is not modelled.
- The clock has no jitter, and the clock gate and synchroniser have fixed
  delays.
- Comparator offsets are set per run (section 4), not drawn at random.

9. Commands
===========

The model is driven by the following commands. The orbit, wake, step and glitch
commands print their figures as ``name = value`` lines.

=================================================================  ================================================
Command                                                            Action
=================================================================  ================================================
``python3 model/switch_table.py``                                  regenerate the switch table (ngspice, 5 corners)
``python3 model/loop.py orbit --corner C --load-ma I``             steady orbit
``python3 model/loop.py wake --corner C --load-ma I --start-v V``  wake over eight clock phases
``python3 model/loop.py step --corner C [--no-fdr]``               1 → 16 → 1 mA step
``python3 model/loop.py glitch --corner C --load-ma I``            20 ns low pulse on en
``python3 model/loop.py choose``                                   sweep of section 3
``python3 model/loop.py report [--out FILE]``                      tables of this note and doc/plots/loop_*.png
``python3 -m pytest tests/test_loop.py``                           unit tests of the model and its measures
=================================================================  ================================================

``--as-specified`` runs any of them with the rules as specified (no early exit).
``--p``, ``--n-i``, ``--m``, ``--tap-hi``, ``--tap-1`` and ``--tap-2`` override
the chosen parameters. The corners are typ, slow_cold, slow_hot, fast_cold and
fast_hot, plus the synthetic wide_fast and wide_slow.
