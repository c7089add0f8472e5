# Maedro

Maedro is a power-gated digital LDO hard macro for IHP SG13G2. It holds a 0.9 V
lane rail from a 1.08 to 1.32 V input at loads of 1 to 16 mA, over -40 to 125 C,
and collapses the rail when the lane is idle. A 400 MHz clocked loop compares
four taps of the output with a 0.72 V reference and drives 24 unary PMOS
switches from a shift-register controller. Beyond the droop thresholds the
controller adds 3 or 6 switches a clock instead of 1, and above the target it
halves the code (fast droop response). A two-unit proportional segment follows
the target comparator within the clock to damp the limit cycle. The sense
core (ladder, reference replica, input capacitors and the four comparators)
is drawn in Magic and simulated from its extraction.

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
| controller  | rtl/controller.sv       | thermometer shift register, N_I = 2, M = 8, early wake exit, rules of doc/controller_timing.rst |
| maedro      | spice/maedro.spice      | top level, controller through d_cosim and Verilator          |
| layout      | layout/sense_core.tcl   | Magic script of the sense core, built into build/ by make    |

The loop model (model/loop.py) chose the proportional segment, N_I, M and the
taps (doc/loop_model.rst). The design review findings and the run that covers
each are in doc/design_review.rst, and each design failure met on the way has a
note in doc/notes/ or doc/comparator.rst.

## 2. Results

The table gives every row of the specification with its worst figure over the
five corners (or the mismatch run where the row says so), its figure at the
typical corner (tt, 1.2 V, 27 C) and the loop model's figure for the same case
where it has one. The transistor figures come from `make check` (`signoff run
signoff/maedro.toml`, whole) in a clean clone, and are simulated from the
schematic, since the sense core is not drawn yet and the rows that the
specification sets on the extracted core cannot be judged there. The model
figures come from `python3 model/loop.py report`. Rows not built yet are
listed in signoff/pending.

| Row                         | Limit           | Worst, schematic          | Typ, schematic | Model, typ |
|-----------------------------|-----------------|---------------------------|----------------|------------|
| regulation_typ (8 mA)       | within ±25 mV   | +2.2 mV (typ)             | +2.2 mV        | 0.0 mV     |
| regulation (8 mA)           | within ±25 mV   | +3.2 mV (fast_cold)       | +2.2 mV        | 0.0 mV     |
| dc_error_2ma                | within ±25 mV   | +7.8 mV (fast_hot)        | +1.7 mV        |            |
| dc_error_16ma               | within ±25 mV   | +2.9 mV (fast_cold)       | +1.9 mV        | +0.1 mV    |
| dc_error_2ma_mismatch       | within ±25 mV   | -6.5 mV (sample 5 of 10)  |                |            |
| dc_error_16ma_mismatch      | within ±25 mV   | -6.6 mV (sample 5 of 10)  |                |            |
| ripple_1ma                  | at most 40 mV   | 19.2 mV (fast_cold)       | 10.6 mV        | 8.4 mV     |
| ripple_8ma                  | at most 40 mV   | 29.1 mV (fast_cold)       | 14.4 mV        | 11.5 mV    |
| ripple_16ma                 | at most 40 mV   | 22.7 mV (fast_cold)       | 11.8 mV        | 12.1 mV    |
| ripple_without_fast_shift   | 0 moves         | 0                         | 0              | 0          |
| ripple_stretch              | at most 20 mV   |                           | 14.4 mV        |            |
| undershoot (1 to 16 mA)     | at most 120 mV  | 67.2 mV (slow_cold)       | 57.0 mV        | 57.9 mV    |
| overshoot (16 to 1 mA)      | at most 120 mV  | 67.3 mV (slow_hot)        | 66.2 mV        | 54.3 mV    |
| undershoot_stretch          | at most 90 mV   | 67.2 mV (slow_cold)       | 57.0 mV        |            |
| undershoot without FDR      | record          | 153.3 mV (slow_hot)       | 94.8 mV        | 95.0 mV    |
| overshoot without FDR       | record          | 139.4 mV (typ)            | 139.4 mV       | 127.9 mV   |
| wakeup_time (2 mA)          | at most 1000 ns | 208 ns (slow_hot)         | 136 ns         |            |
| wakeup_peak (2 mA)          | at most 0.95 V  | 0.918 V (slow_hot)        | 0.905 V        |            |
| powerdown_current           | at most 30 uA   | 12.9 uA (fast_hot)        |                |            |
| quiescent_current           | at most 600 uA  |                           | 369 uA         |            |
| glitch_peak_1ma / _16ma     | at most 0.95 V  |                           | 0.910 / 0.911 V |           |
| glitch_recovery_1ma / _16ma | within ±25 mV   |                           | +3.5 / +2.4 mV |            |
| comparator_decision         | at most 0.9 ns  |                           | 0.452 ns       |            |
| trip_lo / hi / lo1 / lo2    | within ±6 mV    |                           | +1.7 / +3.5 / +2.1 / +1.8 mV | |
| model_agreement             | at most 15 mV   | open, no model bench yet  |                |            |
| controller rows             | 0 / 0 / 0 ns    | open, no benches yet      |                |            |

The model's wake figures are worst cases over loads, start voltages and clock
phases, so they are not listed against the single transistor run. The model's
undershoot lies within 1 mV of the transistors' at typical, but the model bench
that signs this off (model_agreement) is not built yet. The glitch, comparator
and trip rows are the project's own, from the design review, and run at
typical only until the corners are closed.

## 3. Commands

`make check` builds the controller library from source, lints the RTL
(Verilator, Icarus, Yosys), runs the unit tests, times the controller, draws
and extracts the sense core, runs `signoff run` whole on every configuration
in signoff/ at the same time, and prints signoff/pending. The other targets
are listed below.

| Target          | Action                                                                 |
|-----------------|------------------------------------------------------------------------|
| `make check`    | the sign-off above, which CI runs                                      |
| `make demo`     | regulation run at typ with a plot of vout and the code                 |
| `make layout`   | the sense core GDS in build/layout and its extracted netlist           |
| `make timing`   | controller synthesis and setup and hold at slow and fast               |
| `make model`    | tables and plots of the loop model                                     |
| `make -j2 crossed` | the crossed corners of doc/crossed_corners.rst, by hand             |

```
make check
make demo
```

## 4. Tools

The project needs the following tools.

| Tool        | Use                                                              |
|-------------|------------------------------------------------------------------|
| signoff     | the sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45  | every bench, with XSPICE d_cosim and vlnggen                     |
| Verilator   | the controller library for d_cosim, and lint                     |
| Icarus      | compile check of the controller                                  |
| Yosys       | synthesis of the controller (read_slang)                         |
| OpenROAD    | the resizer and OpenSTA for `make timing`                        |
| Magic       | the sense core layout                                            |
| KLayout     | the EXTBlock marker and the layout plot ($PYTHON_EXE)             |
| IHP SG13G2  | the PDK under $PDK_ROOT                                          |
| Python 3    | the loop model, the unit tests and the demo (numpy, pytest, matplotlib) |
| GNU make    | the targets above                                                |

.ci/run checks that the tools are present, installs the Python packages and
calls `make check`.

## 5. Run time

The CPU time of each bench run, one ngspice thread a run, is given below from
the same `make check` in a clean clone on the 8-core machine (ngspice's total
analysis time).

| Bench      | Simulated | Runs                   | CPU time a run  |
|------------|-----------|------------------------|-----------------|
| regulation | 1350 ns   | 5 corners, 10 samples  | 15.9 to 24.1 min |
| loadstep   | 1200 ns   | 5 corners              | 13.6 to 17.0 min |
| glitch     | 1000 ns   | typ                    | 12.5 min        |
| quiescent  | 650 ns    | typ                    | 8.5 min         |
| trip       | 3240 ns   | typ                    | 9.4 min         |
| powerdown  | 150 ns    | fast_hot               | 0.6 min         |
| comparator | 28 ns     | typ                    | 0.1 min         |

The whole of .ci/run took 3184 s (53 min) of wall time, above the 30 minute
aim, because the fifteen regulation runs fill the eight cores twice.
