# Maedro

Maedro is a power-gated digital LDO hard macro for IHP SG13G2. It holds a 0.9 V
lane rail from a 1.08 to 1.32 V input at loads of 1 to 16 mA, over -40 to 125 C,
and collapses the rail when the lane is idle. A 400 MHz clocked loop compares
four taps of the output with a 0.72 V reference and drives 24 unary PMOS
switches from a shift-register controller. Beyond the droop thresholds the
controller adds 3 or 6 switches a clock instead of 1, and above the target it
removes 6 (fast droop response). When vout crosses the target after a fast
up-move, the controller takes back part of it. A two-unit proportional
segment follows the target comparator within the clock to damp the limit
cycle. The sense core (ladder, reference replica, input capacitors and the
four comparators) is drawn in Magic, and every bench of the macro runs its
extracted netlist (section 2).

## 1. Block diagram

The loop is shown below.

```
 vref 0.72 V --> reference replica ladder --+
                                            v
 vout --> ladder (rppd, 100 units) --> taps --> 4 StrongARM comparators --+--> controller (d_cosim) --> on[23:0] --> 24 switch cells --+
                                                 with SR latches         |    shift register 1/3/6,                                   |
                                                                         |    wake ramp                                               +--> vout
                                                                         +--> lo --> P segment (2 switch cells) ----------------------+
 clk 400 MHz --> clock gate --> clk_g (comparators evaluate on the rise, controller captures the last decisions on the next rise)
 en ----------> clock gate, ladder switch, controller reset, driver disable and gate pull-ups
```

| Block       | File                    | Content                                                      |
|-------------|-------------------------|--------------------------------------------------------------|
| comparator  | spice/comparator.spice  | NMOS-input StrongARM, isolation inverters, NOR SR latch      |
| ladder      | spice/ladder.spice      | 100 rppd units, taps at 77, 80, 83 and 85, NMOS power-down switch |
| sense_core  | spice/sense_core.spice  | ladder, reference replica ladder, matched input caps, four comparators |
| switch_cell | spice/switch_cell.spice | 18 um PMOS switch, inverter driver, en cut-off and gate pull-up |
| power_stage | spice/power_stage.spice | 24 switch cells and the two-cell P segment                   |
| clock_gate  | spice/clock_gate.spice  | latch-based clock gate and output buffer                     |
| controller  | rtl/controller.sv       | thermometer shift register, N_I = 4, M = 8, early wake exit, rules of doc/controller_timing.rst |
| maedro      | spice/maedro.spice      | top level, controller through d_cosim and Verilator          |
| layout      | layout/sense_core.tcl   | Magic script of the sense core and, on the way, the comparator alone, built into build/ by make |

The loop model (model/loop.py, written as its equations) chose the
proportional segment, N_I, M, the taps and the controller's rules
(doc/loop_model.rst), and its model bench (model/bench.py) takes its
parameters from block simulations at the corner it runs at, the lag of each
ladder tap among them, and compares its load step with the transistors'. The
datasheet is doc/datasheet.rst. The design review findings and the run that covers
each are in doc/design_review.rst, and each design failure met on the way has a
note in doc/notes/ or doc/comparator.rst.

## 2. Results

The table gives every row of the specification and of the project with its
worst figure over the five corners (or the mismatch run where the row says
so), its figure at the typical corner (tt, 1.2 V, 27 C), the loop model's
worst figure for the same bench sequence, and the worst figure of the landing
before this one (commit 2f97086, before the comparator was resized and the P
segment was given its own buffer). Every bench of signoff/maedro.toml runs the
extracted netlist of the drawn sense core (Magic, capacitance only) and the
controller with its routed clk to on[] delay, and the comparator rows the
drawn comparator alone, so the first two columns are extracted figures. They
come from `.ci/run` (`make check`) on a clean clone of commit be23a2d, which
closed SIGNOFF PASS on signoff/maedro.toml and SIGNOFF OPEN on
signoff/sense_core.toml, whose one failing row, offset_sigma_drawn, is listed
in signoff/pending. The model column comes from `make
records` (doc/records/rows.rst) on the characterisation that the model bench
wrote at each corner (`make characterise`, this landing), with the measured
trip errors and tap lags and no offset draws. The datasheet,
doc/datasheet.rst, gives the same figures by corner.

| Row                         | Limit           | Worst, extracted core    | Typ, extracted | Model, worst | Before (2f97086) |
|-----------------------------|-----------------|--------------------------|----------------|--------------|------------------|
| regulation_typ (8 mA)       | within ±25 mV   | −2.0 mV (typ)            | −2.0 mV        | −0.3 mV (typ) | −0.3 mV (typ) |
| regulation (8 mA)           | within ±25 mV   | −3.8 mV (fast_hot)       | −2.0 mV        | −3.0 mV (fast_cold) | −3.0 mV (fast_cold) |
| dc_error_2ma                | within ±25 mV   | +7.0 mV (fast_hot)       | +0.5 mV        | +7.7 mV (fast_hot) | +5.3 mV (fast_hot) |
| dc_error_16ma               | within ±25 mV   | −0.9 mV (fast_cold)      | +0.4 mV        | −0.8 mV (typ) | +0.2 mV (typ) |
| dc_error_2ma_mismatch       | within ±25 mV   | +8.2 mV (sample 1 of 10) |                |              | +9.7 mV (sample 1) |
| dc_error_16ma_mismatch      | within ±25 mV   | −10.0 mV (sample 2 of 10) |               |              | −9.7 mV (sample 4) |
| ripple_1ma (two windows)    | at most 40 mV   | 26.4 mV (fast_cold)      | 14.2 mV        | 27.4 mV (fast_cold) | 27.1 mV (fast_cold) |
| ripple_8ma                  | at most 40 mV   | 24.7 mV (fast_hot)       | 10.5 mV        | 35.5 mV (slow_cold) | 35.0 mV (slow_cold) |
| ripple_16ma (three windows) | at most 40 mV   | 27.0 mV (fast_cold)      | 16.0 mV        | 27.2 mV (fast_cold) | 26.9 mV (fast_cold) |
| ripple_without_fast_shift   | 0 captures      | 0                        | 0              | 0            | 0 |
| ripple_stretch              | at most 20 mV   |                          | 16.0 mV        |              | 15.8 mV |
| undershoot                  | at most 120 mV  | 99.0 mV (slow_hot)       | 72.3 mV        | 101.0 mV (slow_hot) | 98.8 mV (slow_hot) |
| overshoot                   | at most 120 mV  | 85.2 mV (slow_cold)      | 75.5 mV        | 85.6 mV (slow_hot) | 85.1 mV (slow_cold) |
| undershoot_stretch          | at most 90 mV   | 99.0 mV (slow_hot), missed | 72.3 mV      |              | 98.8 mV (slow_hot), missed |
| undershoot without FDR      | record          | 220.9 mV (slow_cold)     | 144.8 mV       | 218.3 mV (slow_cold) | 220.7 mV (slow_cold) |
| overshoot without FDR       | record          | 157.0 mV (slow_hot)      | 149.8 mV       | 183.3 mV (fast_cold) | 157.0 mV (slow_hot) |
| wakeup_time (2 mA)          | at most 1000 ns | 209 ns (slow_hot)        | 138 ns         | 209 ns (fast_cold) | 209 ns (slow_hot) |
| wakeup_peak (2 mA)          | at most 0.95 V  | 0.944 V (fast_cold)      | 0.917 V        | 0.944 V (fast_cold) | 0.944 V (fast_cold) |
| powerdown_current           | at most 30 uA   | 12.8 uA (fast_hot)       |                |              | 12.9 uA (fast_hot) |
| quiescent_current           | at most 600 uA  |                          | 411 uA         |              | 421 uA |
| model_agreement             | at most 15 mV   |                          | 1.9 mV (model 72.9, transistors 71.1 mV) | | 8.2 mV |
| controller_bench            | 0 mismatches    | 0                        |                |              | 0 of 25113 |
| controller_reset            | 0 unknown       | 0                        |                |              | 0 |
| controller_routing          | 0 violations    | 0                        |                |              | 0 |
| controller_setup / _hold    | at least 0 ns   | +0.029 ns (slow) / +0.095 ns (fast) |     |              | +0.029 / +0.095 ns |
| glitch_peak_1ma / _16ma     | at most 0.95 V  | 0.925 V (fast_cold) / 0.906 V (slow_hot) | 0.911 / 0.906 V | | 0.925 / 0.910 V |
| glitch_recovery_1ma / _16ma | within ±25 mV   | +8.3 mV (fast_cold) / −0.4 mV (typ) | +2.0 / −0.4 mV | | +8.7 / +0.3 mV |
| glitch_peak_8ma             | at most 0.95 V  | 0.917 V (fast_hot)       | 0.916 V        |              | 0.917 V (fast_hot) |
| glitch_recovery_8ma         | within ±25 mV   | +6.3 mV (fast_cold)      | −0.0 mV        |              | +6.8 mV (fast_cold) |
| comparator_decision (drawn comparator) | at most 0.9 ns | 0.822 ns (slow_cold) | 0.491 ns |      | 0.806 ns (slow_cold, schematic) |
| trip_lo                     | within ±6 mV    | −0.5 mV (slow_hot)       | −0.0 mV        |              | +1.0 mV (fast_hot) |
| trip_hi / lo1 / lo2         | within ±6 mV    | −1.5 (slow_hot) / +1.0 (fast_hot) / −1.5 mV (slow_cold) | −1.0 / −0.0 / −0.5 mV | | −2.0 / +1.5 / +1.5 mV |
| model_undershoot            | at most 120 mV  |                          |                | 90.5 mV (slow_hot) | 90.5 mV (slow_hot) |
| controller_on_delay_slow / _typ / _fast | at most 0.771 / 0.521 / 0.356 ns | 0.771 / 0.512 / 0.346 ns | | | 0.771 / 0.512 / 0.346 ns |

The rows of signoff/sense_core.toml judge the drawn core and the drawn
comparator on their own, at typ, slow_cold, fast_hot and the crossing
fast_hot_low (ff, 1.08 V, 125 C).

| Row (sense_core)            | Limit           | Worst                    | Before (2f97086) |
|-----------------------------|-----------------|--------------------------|------------------|
| trip_lo                     | within ±6 mV    | −0.03 mV (slow_cold)     | +1.0 mV |
| decision_drawn              | at most 0.9 ns  | 0.822 ns (slow_cold), 0.529 ns at fast_hot_low | 0.885 ns (slow_cold), no value at fast_hot_low |
| supply_drawn (new)          | at most 80 uA   | 79.5 uA (typ)            | 88.8 uA |
| offset_drawn (new)          | within ±8.55 mV | −6.51 mV (sample 18 of 32) | not run |
| offset_sigma_drawn (new)    | at most 2.85 mV | 2.93 mV, missed          | not run |

The ripple rows take the worst of their windows: 1 mA reached from 2 mA and
after a settled 16 to 1 mA release, 16 mA reached from 8 mA, by a settled 1 to
16 mA step and after a 100 mV supply step up (section 2 of
doc/controller_timing.rst gives the rules that keep the loop out of the
orbits that the landing before showed after the last two). The load-step rows
come from a sequence with releases 20 and 27.5 ns after a rise and rises 17.5
and 27.5 ns after a release besides the settled steps, and the records without
FDR from a settled 16 mA stretch. The undershoot stretch goal of 90 mV is
missed at the slow corners (signoff/pending).

The comparator (doc/comparator.rst) meets its 80 µA supply budget drawn and
extracted, and the quiescent current fell from 421 to 411 µA. Its offset
sigma at the tap is 2.93 mV in the 32-sample run at typ, against a 2.85 mV
budget, and the shares of its devices give 3.5 mV at typ and 4.4 mV at
fast_hot. A larger input pair lowers the shares by 8 % at typ for 10 µA more a
comparator, and moving hi and lo1 out puts the model's overshoot past its row,
so the offset budget stays open (doc/comparator.rst, section 5). On the
transistors the open budget fails the 16 mA ripple rows in a mismatch sample
at fast_hot, after a settled 1 to 16 mA step.

## 3. Commands

`make check` builds the controller library from source, lints the RTL
(Verilator, Icarus, Yosys), runs the unit tests, draws and extracts the sense
core, runs `signoff run` whole on every configuration in signoff/ at the same
time, and prints signoff/pending. signoff runs the controller's bench, reset
test and flow as benches of signoff/maedro.toml. The other targets are listed
below.

| Target          | Action                                                                 |
|-----------------|------------------------------------------------------------------------|
| `make check`    | the sign-off above, which CI runs                                      |
| `make demo`     | regulation bench at typ on the extracted sense core, plotted into build/demo |
| `make demo-plot` | the same run, refreshing doc/plots/regulation_typ.png                 |
| `make layout`   | the sense core and comparator GDS in build/layout, and the extracted netlist |
| `make offset-sigma` | the drawn comparator's 32-sample offset run at every corner, outside CI |
| `make timing`   | quick controller synthesis and timing without placement, outside CI    |
| `make model`    | tables and plots of the loop model from its design-time switch table   |
| `make flow`     | the controller through the kit's OpenROAD flow, slow, typ and fast     |
| `make characterise` | the model bench at every corner, into build/characterisation      |
| `make records`  | the model's long records of doc/records from that characterisation     |
| `make histories` | the loop model from every start state and after load and supply steps (doc/records/histories.rst), outside CI |
| `make rule-search` | the controller rules compared on the characterised model (doc/records/rule_search.rst), outside CI |
| `make plots`    | the datasheet's transistor and model curves                            |
| `make -j2 crossed` | the crossed corners of doc/crossed_corners.rst, outside CI             |

```
make check
make demo
```

`make demo` is the first command to run. It runs the regulation bench at typ
as `signoff sim` does, on the extracted sense core with the options of
signoff/maedro.toml, prints the simulated time every 5 % of the run and the
bench's figures at the end, and writes build/demo/regulation_typ.png. It
took about 8 minutes for the 870 ns bench of the landing before this one, and
the bench now runs 1590 ns. It needs the controller library and the extracted
netlist, which it builds first.

## 4. Tools

The project needs the following tools.

| Tool        | Use                                                              |
|-------------|------------------------------------------------------------------|
| signoff     | the sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45  | every bench, with XSPICE d_cosim and vlnggen                     |
| Verilator   | the controller library for d_cosim, and lint                     |
| Icarus      | compile check, the cocotb bench and the reset test of the controller |
| cocotb 2.1  | the controller's self-checking bench against the model (PyPI)    |
| Yosys       | synthesis of the controller (read_slang)                         |
| OpenROAD    | the kit's stock flow for the controller ($FLOW_HOME), and OpenSTA for `make timing` |
| Magic       | the sense core layout                                            |
| KLayout     | the EXTBlock marker and the layout plot ($PYTHON_EXE)             |
| IHP SG13G2  | the PDK under $PDK_ROOT                                          |
| Python 3    | the loop model, the unit tests and the demo (numpy, pytest, matplotlib, cocotb) |
| GNU make    | the targets above                                                |

.ci/run checks that the tools are present, installs the Python packages and
calls `make check`.

## 5. Run time

The time of each bench run, one ngspice thread a run, is given below from the
`.ci/run` of section 2 on a clean clone on the 8-core machine, with nothing
else running (ngspice's total analysis time, or the wall time of a command
bench). The two configurations run at the same time. The options are
`method=gear reltol=1e-3 rshunt=1e12 klu xtrtol=2` for the macro
(doc/notes/run_time.rst).

| Bench              | Simulated | Runs                       | Time a run       |
|--------------------|-----------|----------------------------|------------------|
| regulation         | 1590 ns   | 5 corners                  | 8.0 to 8.8 min   |
| loadstep           | 860 ns    | 5 corners                  | 3.4 to 3.8 min   |
| dc_error           | 320 ns    | 10 mismatch samples at typ | 1.4 to 3.1 min   |
| glitch_1ma         | 350 ns    | typ, fast_cold             | 1.5 min          |
| glitch_16ma        | 650 ns    | typ, slow_hot              | 2.5 to 2.8 min   |
| glitch_8ma         | 420 ns    | typ, fast_cold, fast_hot   | 1.8 to 1.9 min   |
| quiescent          | 360 ns    | typ                        | 1.7 min          |
| trip               | 480 ns    | 5 corners                  | 1.0 to 1.2 min   |
| trip, sense_core   | 480 ns    | typ, slow_cold, fast_hot, fast_hot_low | 2.3 to 2.6 min |
| offset, sense_core | 163 ns    | 32 mismatch samples at typ | 0.3 min          |
| model              | seven decks, 40 to 600 ns | typ          | about 5 min (wall) |
| model_step         | switch sweeps and the model | 5 corners, and the fault | about 1 min (wall) |
| flow               | OpenROAD flow | once                   | about 3 min (wall) |
| controller, reset  | Icarus    | once each, and the fault   | under 0.3 min    |
| powerdown          | 150 ns    | fast_hot, and the fault    | 0.2 min          |
| comparator, drawn  | 28 ns     | 5 corners in the macro; typ, slow_cold, fast_hot_low alone | 0.1 to 0.2 min |

The whole of .ci/run on the clean clone of be23a2d took 975 s (16.3 min) of
wall time. The landing before took 1701 to 1791 s, and every bench of the
macro ran here in about 55 % of its time then. The cause was not traced: the
design changed only in the comparator, the P segment's buffer and the bench
loads, and neither run had other simulations beside it. The five regulation
runs are the longest chain (doc/notes/run_time.rst). On a machine with fewer cores the run takes longer in proportion.
