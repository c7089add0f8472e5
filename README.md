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
cycle. The sense
core (ladder, reference replica, input capacitors and the four comparators)
is drawn in Magic, and every bench of the macro runs its extracted netlist
(section 2).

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
proportional segment, N_I, M and the taps (doc/loop_model.rst), and its model
bench (model/bench.py) now takes its parameters from block simulations at the
corner it runs at and compares its load step with the transistors'. The
datasheet is doc/datasheet.rst. The design review findings and the run that covers
each are in doc/design_review.rst, and each design failure met on the way has a
note in doc/notes/ or doc/comparator.rst.

## 2. Results

The table gives every row of the specification and of the project with its
worst figure over the five corners (or the mismatch run where the row says
so), its figure at the typical corner (tt, 1.2 V, 27 C), the worst figure of
an earlier landing whose benches ran the schematic of the sense core, and the
loop model's worst figure for the same bench sequence. Every bench of
signoff/maedro.toml runs the extracted netlist of the drawn sense core
(Magic, capacitance only) and the controller with its routed clk to on[]
delay, so the first two columns are extracted figures. They come from `make
check` in a clean clone of this landing (`signoff run`, whole, on
signoff/maedro.toml and signoff/sense_core.toml). The schematic column comes
from the same command on commit 0284982. The model column comes from
`make records` (doc/records/rows.rst) on the characterisation that the model
bench wrote at each corner (`make characterise`, this landing), with the
measured trip errors and no offset draws. The datasheet, doc/datasheet.rst,
gives the same figures by corner. The simulator options changed after that
check (section 5). The runs repeated with the new options gave the figures of
the table to within one unit of their last digit, except the model bench's
transistor undershoot at typ, 64.0 instead of 63.4 mV (doc/notes/run_time.rst,
section 3).

| Row                         | Limit           | Worst, extracted core    | Typ, extracted | Worst, schematic core (0284982) | Model, worst |
|-----------------------------|-----------------|--------------------------|----------------|-------------------------|------------|
| regulation_typ (8 mA)       | within ±25 mV   | +0.7 mV (typ)            | +0.7 mV        | +0.6 mV (typ)           | +0.1 mV (typ) |
| regulation (8 mA)           | within ±25 mV   | −2.0 mV (fast_hot)       | +0.7 mV        | −2.9 mV (fast_hot)      | +2.2 mV (slow_cold) |
| dc_error_2ma                | within ±25 mV   | +6.5 mV (fast_hot)       | +0.5 mV        | +3.1 mV (fast_hot)      | +4.4 mV (slow_hot) |
| dc_error_16ma               | within ±25 mV   | +1.7 mV (fast_cold)      | +0.8 mV        | +2.6 mV (slow_cold)     | +2.8 mV (fast_hot) |
| dc_error_2ma_mismatch       | within ±25 mV   | +10.0 mV (sample 1 of 10)|                | −8.1 mV (sample 5)      |            |
| dc_error_16ma_mismatch      | within ±25 mV   | −13.9 mV (sample 7 of 10)|                | −9.9 mV (sample 5)      |            |
| ripple_1ma                  | at most 40 mV   | 18.5 mV (fast_cold)      | 11.2 mV        | 18.3 mV (fast_cold)     | 19.0 mV (fast_cold) |
| ripple_8ma                  | at most 40 mV   | 33.4 mV (slow_cold)      | 24.3 mV        | 25.0 mV (fast_hot)      | 22.0 mV (slow_cold) |
| ripple_16ma                 | at most 40 mV   | 68.7 mV (fast_hot), missed | 9.1 mV       | 26.3 mV (fast_cold)     | 15.9 mV (fast_cold) |
| ripple_without_fast_shift   | 0 captures      | 2 (fast_hot), missed     | 0              | 0                       | 0          |
| ripple_stretch              | at most 20 mV   |                          | 24.3 mV, missed | 19.5 mV (typ)          |            |
| undershoot                  | at most 120 mV  | 96.9 mV (slow_hot)       | 67.3 mV        | 92.8 mV (slow_hot)      | 81.4 mV (slow_hot) |
| overshoot                   | at most 120 mV  | 113.8 mV (fast_cold)     | 104.5 mV       | 105.3 mV (typ)          | 91.8 mV (typ) |
| undershoot_stretch          | at most 90 mV   | 96.9 mV (slow_hot), missed | 67.3 mV      | 92.8 mV (slow_hot)      |            |
| undershoot without FDR      | record          | 176.1 mV (slow_hot)      | 86.5 mV        | 174.5 mV (slow_hot)     | 171.3 mV (slow_hot) |
| overshoot without FDR       | record          | 155.6 mV (slow_hot)      | 88.6 mV        | 155.5 mV (slow_hot)     | 187.9 mV (typ) |
| wakeup_time (2 mA)          | at most 1000 ns | 207 ns (slow_hot)        | 135 ns         | 207 ns (slow_hot)       | 207 ns (slow_hot) |
| wakeup_peak (2 mA)          | at most 0.95 V  | 0.935 V (fast_cold)      | 0.916 V        | 0.935 V (fast_cold)     | 0.927 V (fast_hot) |
| powerdown_current           | at most 30 uA   | 12.9 uA (fast_hot)       |                | 12.9 uA (fast_hot)      |            |
| quiescent_current           | at most 600 uA  |                          | 416 uA         | 346 uA (typ)            |            |
| model_agreement             | at most 15 mV   |                          | 6.3 mV (model 57.1, transistors 63.4 mV) |     |            |
| controller_bench            | 0 mismatches    | 0 of 24775 cycles        |                |                         |            |
| controller_reset            | 0 unknown       | 0                        |                |                         |            |
| controller_routing          | 0 violations    | 0                        |                |                         |            |
| controller_setup / _hold    | at least 0 ns   | +0.030 ns (slow) / +0.065 ns (fast) |     |                         |            |
| glitch_peak_1ma / _16ma     | at most 0.95 V  | 0.917 V (fast_cold) / 0.912 V (typ) | 0.910 / 0.912 V | 0.917 V (fast_cold) / 0.913 V (typ) | |
| glitch_recovery_1ma / _16ma | within ±25 mV   | +6.3 mV (fast_cold) / +0.5 mV (typ) | +3.7 / +0.5 mV | +6.1 mV (fast_cold) / −2.0 mV (slow_hot) | |
| comparator_decision (schematic comparator) | at most 0.9 ns | 0.806 ns (slow_cold) | 0.436 ns | 0.707 ns (slow_cold)  |            |
| decision_drawn (drawn comparator, sense_core) | at most 0.9 ns | 0.885 ns (slow_cold) | 0.543 ns |                  |            |
| trip_lo                     | within ±6 mV    | +1.0 mV (fast_hot)       | +0.5 mV        | −1.3 mV (slow_hot)      |            |
| trip_hi / lo1 / lo2         | within ±6 mV    | −2.3 (slow_hot) / +1.5 (fast_hot) / +1.5 mV (fast_hot) | −1.5 / +0.5 / +0.2 mV | +2.7 (fast_cold) / −0.8 (slow_hot) / −1.7 mV (slow_cold) | |
| model_undershoot            | at most 120 mV  |                          |                |                         | 73.3 mV (slow_cold) |
| controller_on_delay_slow / _typ / _fast | at most 0.771 / 0.521 / 0.356 ns | 0.770 / 0.520 / 0.355 ns | |          |            |

The load-step rows come from a sequence with releases 20 and 27.5 ns after a
rise and rises 17.5 and 27.5 ns after a release, which the loop model's dwell
sweep found worst, besides the settled steps. The 16 mA ripple window starts
100 ns after its step (doc/notes/step_sets_off_hi.rst). The model bench
compares the model's and the transistors' undershoot for one settled 1 to
16 mA step at typ. The model read 3.9 to 13.0 mV less than the transistors at
the five corners in `make characterise`, so it is optimistic. After that
step the transistors keep an orbit of hi and lo2 moves of about 110 mV at typ,
which the rows do not catch (doc/notes/lock_in_after_full_step.rst, listed in
signoff/pending). The model shows it since its comparators see the taps' lag
behind vout (doc/notes/model_tap_lag.rst, doc/loop_model.rst section 12). The
model column and the 3.9 to 13.0 mV above come from the model before that
change, and `make check`, `make characterise` and `make records` were not run
again with it. The model bench alone at typ (`signoff sim`) now gives 0.77 mV
of undershoot error (model 64.19 mV, transistors 63.42 mV). The
controller figures come from its cocotb bench and reset test in Icarus and its
run through the kit's stock OpenROAD flow (doc/controller_timing.rst).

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
same `make check` in a clean clone on the 8-core machine (ngspice's total
analysis time, or the wall time of a command bench). The two configurations
run at the same time.

| Bench              | Simulated | Runs                       | CPU time a run   |
|--------------------|-----------|----------------------------|------------------|
| regulation         | 870 ns    | 5 corners                  | 13.7 to 16.4 min |
| loadstep           | 800 ns    | 5 corners                  | 13.5 to 16.2 min |
| dc_error           | 320 ns    | 10 mismatch samples at typ | 5.5 to 8.0 min   |
| glitch_1ma         | 350 ns    | typ, fast_cold             | 6.9 to 7.2 min   |
| glitch_16ma        | 650 ns    | typ, slow_hot              | 10.4 to 12.3 min |
| quiescent          | 360 ns    | typ                        | 7.2 min          |
| trip               | 880 ns    | 5 corners                  | 6.6 to 8.1 min   |
| trip, sense_core   | 880 ns    | typ, slow_cold, fast_hot   | 7.4 to 8.3 min   |
| model              | six decks, 40 to 230 ns | typ          | 7.7 min (wall); 9.5 min with the lag deck, on a shared machine |
| model_step         | switch sweeps and the model | 5 corners, and the fault | 1.0 to 1.1 min (wall) |
| flow               | OpenROAD flow | once                   | 5.4 min (wall)   |
| controller, reset  | Icarus    | once each, and the fault   | under 0.3 min    |
| powerdown          | 150 ns    | fast_hot, and the fault    | 1.0 min          |
| comparator         | 28 ns     | typ, slow_cold             | 0.1 min          |
| comparator, drawn  | 28 ns     | typ, slow_cold             | 0.3 min          |

The whole of .ci/run took 3029 s (50 min) of wall time on a clean clone of
2ed4ace, above the 30 minute aim (signoff/pending, ci_time). An earlier
clean-clone run of fe992a9, with two hand runs of one ngspice thread each
beside it for part of the time, took 2738 s and gave the same figures. The
times in the table come from that earlier run. The five regulation and five load-step runs
are the longest chains, and the ten mismatch samples and the trip runs fill the
cores beside them.

The simulator options changed after that run. KLU and xtrtol = 2 (ngspice
otherwise cuts trtol to 1 in any deck with an XSPICE device) took a
regulation run at typ from 604 to 452 s of CPU in runs made side by side, with
every printed figure within 0.07 mV and 0.02 ns of its value before
(doc/notes/run_time.rst). The whole of .ci/run has not been timed with them.
