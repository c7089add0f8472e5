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
before this one (commit 244a331, first rules, regulation bench without the
history windows). Every bench of signoff/maedro.toml runs the extracted
netlist of the drawn sense core (Magic, capacitance only) and the controller
with its routed clk to on[] delay, so the first two columns are extracted
figures. They come from `.ci/run` (`make check`) on a clean clone of commit
2f97086, which closed SIGNOFF PASS on both configurations. An earlier `make
check` in the working tree, before the last changes of the design review
(the debt cleared with fdr_en low, the wake exit of one switch with fdr_en
low), gave the same figure for every row but the flow's. The model column comes from `make
records` (doc/records/rows.rst) on the characterisation that the model bench
wrote at each corner (`make characterise`, this landing), with the measured
trip errors and tap lags and no offset draws. The datasheet,
doc/datasheet.rst, gives the same figures by corner.

| Row                         | Limit           | Worst, extracted core    | Typ, extracted | Model, worst | Before (244a331) |
|-----------------------------|-----------------|--------------------------|----------------|--------------|------------------|
| regulation_typ (8 mA)       | within ±25 mV   | −0.3 mV (typ)            | −0.3 mV        | −0.3 mV (typ) | +0.7 mV (typ) |
| regulation (8 mA)           | within ±25 mV   | −3.0 mV (fast_cold)      | −0.3 mV        | −2.4 mV (fast_cold) | −2.0 mV (fast_hot) |
| dc_error_2ma                | within ±25 mV   | +5.3 mV (fast_hot)       | +1.0 mV        | +6.2 mV (fast_cold) | +6.5 mV (fast_hot) |
| dc_error_16ma               | within ±25 mV   | +0.2 mV (typ)            | +0.2 mV        | +0.7 mV (fast_hot) | +1.7 mV (fast_cold) |
| dc_error_2ma_mismatch       | within ±25 mV   | +9.7 mV (sample 1 of 10) |                |              | +10.0 mV (sample 1) |
| dc_error_16ma_mismatch      | within ±25 mV   | −9.7 mV (sample 4 of 10) |                |              | −13.9 mV (sample 7) |
| ripple_1ma (two windows)    | at most 40 mV   | 27.1 mV (fast_cold)      | 13.6 mV        | 26.8 mV (fast_cold) | 18.5 mV (fast_cold) |
| ripple_8ma                  | at most 40 mV   | 35.0 mV (slow_cold)      | 14.3 mV        | 35.1 mV (slow_cold) | 33.4 mV (slow_cold) |
| ripple_16ma (three windows) | at most 40 mV   | 26.9 mV (fast_cold)      | 15.8 mV        | 27.2 mV (fast_cold) | 68.7 mV (fast_hot), missed |
| ripple_without_fast_shift   | 0 captures      | 0                        | 0              | 0            | 2 (fast_hot), missed |
| ripple_stretch              | at most 20 mV   |                          | 15.8 mV        |              | 24.3 mV, missed |
| undershoot                  | at most 120 mV  | 98.8 mV (slow_hot)       | 72.7 mV        | 101.0 mV (slow_hot) | 96.9 mV (slow_hot) |
| overshoot                   | at most 120 mV  | 85.1 mV (slow_cold)      | 73.7 mV        | 85.6 mV (slow_hot) | 113.8 mV (fast_cold) |
| undershoot_stretch          | at most 90 mV   | 98.8 mV (slow_hot), missed | 72.7 mV      |              | 96.9 mV (slow_hot), missed |
| undershoot without FDR      | record          | 220.7 mV (slow_cold)     | 145.1 mV       | 218.3 mV (slow_cold) | 176.1 mV (slow_hot) |
| overshoot without FDR       | record          | 157.0 mV (slow_hot)      | 149.1 mV       | 163.7 mV (fast_hot) | 155.6 mV (slow_hot) |
| wakeup_time (2 mA)          | at most 1000 ns | 209 ns (slow_hot)        | 137 ns         | 209 ns (slow_hot) | 207 ns (slow_hot) |
| wakeup_peak (2 mA)          | at most 0.95 V  | 0.944 V (fast_cold)      | 0.920 V        | 0.944 V (fast_cold) | 0.935 V (fast_cold) |
| powerdown_current           | at most 30 uA   | 12.9 uA (fast_hot)       |                |              | 12.9 uA (fast_hot) |
| quiescent_current           | at most 600 uA  |                          | 421 uA         |              | 416 uA |
| model_agreement             | at most 15 mV   |                          | 8.2 mV (model 77.1, transistors 68.9 mV) | | 6.3 mV |
| controller_bench            | 0 mismatches    | 0 of 25113 cycles        |                |              | 0 of 24775 |
| controller_reset            | 0 unknown       | 0                        |                |              | 0 |
| controller_routing          | 0 violations    | 0                        |                |              | 0 |
| controller_setup / _hold    | at least 0 ns   | +0.029 ns (slow) / +0.095 ns (fast) |     |              | +0.030 / +0.065 ns |
| glitch_peak_1ma / _16ma     | at most 0.95 V  | 0.925 V (fast_cold) / 0.910 V (typ) | 0.912 / 0.910 V | | 0.917 / 0.912 V |
| glitch_recovery_1ma / _16ma | within ±25 mV   | +8.7 mV (fast_cold) / +0.3 mV (slow_hot) | +3.8 / +0.1 mV | | +6.3 / +0.5 mV |
| glitch_peak_8ma (new)       | at most 0.95 V  | 0.917 V (fast_hot)       | 0.915 V        |              |  |
| glitch_recovery_8ma (new)   | within ±25 mV   | +6.8 mV (fast_cold)      | −0.2 mV        |              |  |
| comparator_decision (schematic comparator) | at most 0.9 ns | 0.806 ns (slow_cold) | 0.436 ns |      | 0.806 ns (slow_cold) |
| trip_lo                     | within ±6 mV    | +1.0 mV (fast_hot)       | +0.0 mV        |              | +1.0 mV (fast_hot) |
| trip_hi / lo1 / lo2         | within ±6 mV    | −2.0 (slow_hot) / +1.5 (fast_hot) / +1.5 mV (fast_hot) | −1.0 / +1.0 / +0.5 mV | | −2.3 / +1.5 / +1.5 mV |
| model_undershoot            | at most 120 mV  |                          |                | 90.5 mV (slow_hot) | 73.3 mV (slow_cold) |
| controller_on_delay_slow / _typ / _fast | at most 0.771 / 0.521 / 0.356 ns | 0.771 / 0.512 / 0.346 ns | | | 0.770 / 0.520 / 0.355 ns |

The ripple rows take the worst of their windows: 1 mA reached from 2 mA and
after a settled 16 to 1 mA release, 16 mA reached from 8 mA, by a settled 1 to
16 mA step and after a 100 mV supply step up (section 2 of
doc/controller_timing.rst gives the rules that keep the loop out of the
orbits that the landing before showed after the last two). The load-step rows
come from a sequence with releases 20 and 27.5 ns after a rise and rises 17.5
and 27.5 ns after a release besides the settled steps, and the records without
FDR from a settled 16 mA stretch. The flow inside the earlier `make check`,
on the RTL before the last review changes, gave +0.007 ns of setup slack and
0.765 ns. The undershoot stretch goal of 90 mV is missed at the slow corners
(signoff/pending).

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
`.ci/run` of section 2 on a clean clone on the 8-core machine, with nothing
else running (ngspice's total analysis time, or the wall time of a command
bench). The two configurations run at the same time. The options are
`method=gear reltol=1e-3 rshunt=1e12 klu xtrtol=2` for the macro
(doc/notes/run_time.rst).

| Bench              | Simulated | Runs                       | Time a run       |
|--------------------|-----------|----------------------------|------------------|
| regulation         | 1590 ns   | 5 corners                  | 14.3 to 16.0 min |
| loadstep           | 860 ns    | 5 corners                  | 6.6 to 7.2 min   |
| dc_error           | 320 ns    | 10 mismatch samples at typ | 2.3 to 4.8 min   |
| glitch_1ma         | 350 ns    | typ, fast_cold             | 2.7 to 3.0 min   |
| glitch_16ma        | 650 ns    | typ, slow_hot              | 5.0 to 5.2 min   |
| glitch_8ma         | 420 ns    | typ, fast_cold, fast_hot   | 3.6 to 3.9 min   |
| quiescent          | 360 ns    | typ                        | 2.8 min          |
| trip               | 480 ns    | 5 corners                  | 1.9 to 2.4 min   |
| trip, sense_core   | 480 ns    | typ, slow_cold, fast_hot   | 3.8 to 4.2 min   |
| model              | seven decks, 40 to 600 ns | typ          | about 10 min (wall) |
| model_step         | switch sweeps and the model | 5 corners, and the fault | about 1 min (wall) |
| flow               | OpenROAD flow | once                   | 3.3 min (wall)   |
| controller, reset  | Icarus    | once each, and the fault   | under 0.3 min    |
| powerdown          | 150 ns    | fast_hot, and the fault    | 0.4 min          |
| comparator         | 28 ns     | typ, slow_cold             | 0.1 min          |
| comparator, drawn  | 28 ns     | typ, slow_cold             | 0.3 min          |

The whole of .ci/run took 1791 s (29.9 min) of wall time, 1789 s of it in
`make check`, within the 30 minute aim by 9 s. A second clean clone, of commit
c0a2dea (with the documents and the histories generator's text of this landing), took 1701 s and
gave the same figure for every row. The five regulation runs are
the longest chain. The regulation bench grew from 870 to 1590 ns for the
windows after a release, a full step and a supply step, and KLU, xtrtol = 2
and the trip bench's faster ramp (880 to 480 ns) paid for it
(doc/notes/run_time.rst). The earlier `make check` in the working tree, with
the loop model's searches on three to four more cores beside it, took
38.7 min. On a machine with fewer cores the run takes longer in proportion.
