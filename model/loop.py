#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py                  cycle-by-cycle model of the Maedro loop
# ---------------------------------------------------------------------------

import argparse
import csv
import heapq
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import switch_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model" / "switch_table.csv"

# ---------------------------------------------------------------------------
# Constants of the macro and its bench
# ---------------------------------------------------------------------------
PERIOD_NS     = 2.5          # 400 MHz
CODES         = 24
TARGET_V      = 0.9
VREF_V        = 0.72
LADDER_UNITS  = 100
TAP_0         = 80
C_OUT_F       = 2.0e-9       # cap_cmim at cap_typ, scaled by the corner's cap_carea
R_IN_OHM      = 0.1
V_KNEE        = 0.3          # load falls linearly to zero below this
BAND_V        = 0.025
SIGMA_V       = 0.003        # comparator offset, one sigma at vout, as budgeted
SIGMA_MEAS_V  = 0.0046       # as measured, 3.7 mV at the tap
KICKBACK_V    = 0.002
LADDER_CAP_F  = 0.2e-12      # ladder and comparator inputs on vout, estimate

# Synthetic 5:1 spread, scaled from a kit corner against slow_hot or fast_cold.
SYNTHETIC = {
    "wide_fast": ("fast_cold", "slow_hot", 5.0),
    "wide_slow": ("slow_hot", "fast_cold", 0.2),
}
KIT_CORNERS = tuple(switch_table.CORNERS)
ALL_CORNERS = KIT_CORNERS + tuple(SYNTHETIC)


def margin(sigma):
    """Threshold clearance for 3 sigma of the difference of two comparators plus kickback."""
    return 3 * math.sqrt(2) * sigma + KICKBACK_V


def allowed_sigma(clearance):
    return (clearance - KICKBACK_V) / (3 * math.sqrt(2))


MARGIN_V      = margin(SIGMA_V)
MARGIN_MEAS_V = margin(SIGMA_MEAS_V)


def trip(units):
    """vout at which a tap `units` from the bottom of the ladder equals vref."""
    if not 0 < units <= LADDER_UNITS:
        raise ValueError(f"tap {units} is outside the ladder")
    return VREF_V * LADDER_UNITS / units


# ---------------------------------------------------------------------------
# Controller, one capture edge
# ---------------------------------------------------------------------------
HI_MOVES = ("down6", "down4", "down3", "half", "half_min3")


@dataclass(frozen=True)
class Params:
    n_i:        int  = 2
    m:          int  = 2
    early_exit: bool = False
    hi_move:    str  = "down6"
    guard:      int  = 1
    quiet:      int  = 0
    hi_guard:   bool = True      # the guard also holds rule a
    windup:     bool = True      # rule d may add while a fast up-move's excursion lasts

    def __post_init__(self):
        if not 1 <= self.n_i <= 4:
            raise ValueError("n_i must be 1 to 4")
        if not 1 <= self.m <= 8:
            raise ValueError("m must be 1 to 8")
        if self.hi_move not in HI_MOVES:
            raise ValueError(f"hi_move must be one of {HI_MOVES}")
        if not 0 <= self.guard <= 3:
            raise ValueError("guard must be 0 to 3")
        if not 0 <= self.quiet <= 3:
            raise ValueError("quiet must be 0 to 3")


@dataclass(frozen=True)
class Inputs:
    hi:     int = 0
    lo:     int = 0
    lo1:    int = 0
    lo2:    int = 0
    rst_n:  int = 1
    fdr_en: int = 1


@dataclass(frozen=True)
class State:
    code:      int = 0
    wake:      int = 1
    lo1_armed: int = 1
    div:       int = 0
    ramp:      int = 0
    guard:     int = 0
    quiet:     int = 0
    held:      int = 0
    sync1:     int = 0
    sync2:     int = 0
    rule:      str = ""      # rule that acted on this edge, for counting only


RESET = State()
FAST_RULES = ("a", "b", "c")


def saturate(code):
    return max(0, min(CODES, code))


def hi_target(code, hi_move):
    """Code after rule a. "half" keeps floor(code / 2), so it removes at least one,
    and "half_min3" removes at least three as well."""
    if hi_move == "half":
        return code // 2
    if hi_move == "half_min3":
        return saturate(min(code // 2, code - 3))
    return saturate(code - int(hi_move[-1]))


def next_state(state, inputs, params):
    """State after one capture edge of the controller with the latched decisions.

    With params.early_exit the wake ramp ends on the first sample with lo1 low
    or hi high, and that sample removes 6 switches whatever fdr_en is.
    """
    if not inputs.rst_n:
        return RESET

    # reset synchroniser: registers act from the third edge after rst_n rises
    if not state.sync2:
        return replace(RESET, sync1=1, sync2=state.sync1)

    hi, lo, lo1, lo2, fdr = inputs.hi, inputs.lo, inputs.lo1, inputs.lo2, inputs.fdr_en
    code, wake, ramp, rule = state.code, state.wake, state.ramp, ""
    climbing = lo1 if params.early_exit else lo

    # wake ramp
    if wake and climbing and not hi:
        ramp = (state.ramp + 1) % params.m
        if state.ramp == params.m - 1:
            code, rule = saturate(code + 1), "ramp"
    elif wake and params.early_exit:
        wake = 0
        code, rule = saturate(code - 6), "exit"

    # normal rules, first that applies
    else:
        wake = 0
        if hi and fdr and not (params.hi_guard and state.guard):
            code, rule = hi_target(code, params.hi_move), "a"
        elif lo2 and fdr and not state.guard:
            code, rule = saturate(code + 6), "b"
        elif lo1 and fdr and state.lo1_armed:
            code, rule = saturate(code + 3), "c"
        elif state.div == params.n_i - 1 and not state.quiet and not (
                lo and state.held and not params.windup):
            code, rule = saturate(code + (1 if lo else -1)), "d"

    if not lo:
        lo1_armed = 1
    elif rule == "c":
        lo1_armed = 0
    else:
        lo1_armed = state.lo1_armed

    return State(code=code, wake=wake, lo1_armed=lo1_armed,
                 div=(state.div + 1) % params.n_i, ramp=ramp,
                 guard=params.guard if rule in ("a", "b", "exit") else max(0, state.guard - 1),
                 quiet=params.quiet if rule in ("a", "b", "c", "exit") else max(0, state.quiet - 1),
                 held=int(bool(lo1) and (state.held or rule in ("b", "c"))),
                 sync1=1, sync2=1, rule=rule)


# ---------------------------------------------------------------------------
# Design parameters
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    p_units:    int   = 2
    n_i:        int   = 2
    m:          int   = 8
    tap_hi:     int   = 77
    tap_1:      int   = 83
    tap_2:      int   = 85
    early_exit: bool  = True
    hi_move:    str   = "half_min3"
    guard:      int   = 2
    quiet:      int   = 2
    hi_guard:   bool  = False
    windup:     bool  = True
    offset_hi:  float = 0.0
    offset_lo:  float = 0.0
    offset_lo1: float = 0.0
    offset_lo2: float = 0.0
    t_decide:   float = 0.7      # ns, comparator decision to latch output
    t_capture:  float = 2.5      # ns, sample to controller capture edge
    t_logic:    float = 0.35     # ns, capture edge to the driver input
    t_gate:     float = 0.1      # ns, clock gate setup before the clk edge

    def __post_init__(self):
        if self.p_units not in (0, 1, 2):
            raise ValueError("p_units must be 0, 1 or 2")
        if not self.tap_hi < TAP_0 < self.tap_1 < self.tap_2:
            raise ValueError("taps must satisfy tap_hi < 80 < tap_1 < tap_2")
        if not 0 < self.t_decide < self.t_capture <= PERIOD_NS:
            raise ValueError("capture must follow the decision and come by the next clk edge")

        # rule fields checked by Params
        self.controller

    @property
    def controller(self):
        return Params(n_i=self.n_i, m=self.m, early_exit=self.early_exit,
                      hi_move=self.hi_move, guard=self.guard, quiet=self.quiet,
                      hi_guard=self.hi_guard, windup=self.windup)

    @property
    def next_edge_capture(self):
        return math.isclose(self.t_capture, PERIOD_NS)


def running_state(code):
    """Out of reset and out of the wake ramp, as after a long settled run."""
    return replace(RESET, code=code, wake=0, sync1=1, sync2=1)


# ---------------------------------------------------------------------------
# Switch current table
# ---------------------------------------------------------------------------
class SwitchTable:
    """Switch current against code, vin and vout for one corner."""

    def __init__(self, rows, corner):
        grids = {}
        scalars = {}
        for row in rows:
            if row["corner"] != corner:
                continue
            code = int(row["code"])
            vin, vout, value = float(row["vin_v"]), float(row["vout_v"]), float(row["value"])
            if not all(math.isfinite(x) for x in (vin, vout, value)):
                raise ValueError(f"switch table row for {corner} is not finite")
            if row["quantity"] == "current_ma":
                grids.setdefault(code, {}).setdefault(vin, {})[vout] = value * 1e-3
            else:
                scalars[row["quantity"]] = value
        if 1 not in grids:
            raise ValueError(f"switch table has no unit current for {corner}")
        for name in ("delay_on_ns", "delay_off_ns", "cap_on_ff", "cap_off_ff"):
            if name not in scalars:
                raise ValueError(f"switch table has no {name} for {corner}")
        self.corner = corner
        self.delay_on = scalars["delay_on_ns"]
        self.delay_off = scalars["delay_off_ns"]
        self.cap_on = scalars["cap_on_ff"] * 1e-15
        self.cap_off = scalars["cap_off_ff"] * 1e-15
        self.codes = sorted(grids)
        self.grids = {}
        for code, by_vin in grids.items():
            vins = sorted(by_vin)
            vouts = sorted(by_vin[vins[0]])
            if len(vouts) < 2 or any(sorted(by_vin[v]) != vouts for v in vins):
                raise ValueError(f"switch table grid for {corner} code {code} is ragged")
            steps = {round(b - a, 9) for a, b in zip(vouts, vouts[1:])}
            if len(steps) != 1:
                raise ValueError(f"switch table vout grid for {corner} is not uniform")
            values = [[by_vin[vin][vout] for vout in vouts] for vin in vins]
            self.grids[code] = (vins, vouts[0], steps.pop(), values)

    @staticmethod
    def _lookup(grid, vin, vout):
        vins, v0, dv, values = grid
        x = (vout - v0) / dv
        j = min(max(int(x), 0), len(values[0]) - 2)
        fx = x - j
        if vin <= vins[0]:
            i, fy = 0, (vin - vins[0]) / (vins[1] - vins[0])
        elif vin >= vins[-1]:
            i = len(vins) - 2
            fy = (vin - vins[i]) / (vins[i + 1] - vins[i])
        else:
            i = max(k for k in range(len(vins) - 1) if vins[k] <= vin)
            fy = (vin - vins[i]) / (vins[i + 1] - vins[i])
        low = values[i][j] + fx * (values[i][j + 1] - values[i][j])
        high = values[i + 1][j] + fx * (values[i + 1][j + 1] - values[i + 1][j])
        return low + fy * (high - low)

    def current(self, code, vin, vout):
        """Current of `code` switches in amperes. Scaled from the nearest measured code."""
        if code <= 0:
            return 0.0
        base = max((c for c in self.codes if c <= code), default=self.codes[0])
        return self._lookup(self.grids[base], vin, vout) * code / base


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no switch table at {path}, run python3 model/switch_table.py")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != switch_table.COLUMNS:
        raise ValueError(f"{path} does not have the columns {switch_table.COLUMNS}")
    return list(reader)


# ---------------------------------------------------------------------------
# Plant
# ---------------------------------------------------------------------------
@dataclass
class Plant:
    name:    str
    vdd:     float
    c_out:   float
    table:   SwitchTable
    scale:   float = 1.0
    r_in:    float = R_IN_OHM

    def unit(self, vout, vin=None):
        vin = self.vdd if vin is None else vin
        return self.scale * self.table.current(1, vin, vout)

    def switch_current(self, units, vout):
        """Current of `units` switches with vin drooping through r_in."""
        if units <= 0:
            return 0.0
        first = self.scale * self.table.current(units, self.vdd, vout)
        vin = self.vdd - self.r_in * first
        return self.scale * self.table.current(units, vin, vout)


def make_plant(corner, rows=None):
    rows = read_table() if rows is None else rows
    if corner in SYNTHETIC:
        base, reference, ratio = SYNTHETIC[corner]
        plant = make_plant(base, rows)
        target = ratio * make_plant(reference, rows).unit(TARGET_V)
        plant.scale = target / plant.unit(TARGET_V)
        plant.name = corner
        return plant
    if corner not in switch_table.CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    _, vdd, _, _, _, carea = switch_table.CORNERS[corner]
    return Plant(name=corner, vdd=vdd, c_out=C_OUT_F * carea, table=SwitchTable(rows, corner))


# ---------------------------------------------------------------------------
# Load and enable
# ---------------------------------------------------------------------------
class Load:
    """Piecewise-linear load current in amperes, scaled by clamp(vout / 0.3, 0, 1)."""

    def __init__(self, points):
        if not points:
            raise ValueError("load needs at least one point")
        times = [t for t, _ in points]
        if times != sorted(times):
            raise ValueError("load points must be in time order")
        self.points = [(float(t), float(i)) for t, i in points]

    @classmethod
    def constant(cls, amps):
        return cls([(0.0, amps)])

    @classmethod
    def steps(cls, base, levels, edge=1.0):
        points, level = [(0.0, base)], base
        for time, new in levels:
            points += [(time, level), (time + edge, new)]
            level = new
        return cls(points)

    def breaks(self):
        return [t for t, _ in self.points]

    def at(self, t, vout):
        points = self.points
        if t <= points[0][0]:
            amps = points[0][1]
        elif t >= points[-1][0]:
            amps = points[-1][1]
        else:
            k = 1
            while points[k][0] < t:
                k += 1
            (t0, i0), (t1, i1) = points[k - 1], points[k]
            amps = i0 if t1 == t0 else i0 + (i1 - i0) * (t - t0) / (t1 - t0)
        return amps * min(max(vout / V_KNEE, 0.0), 1.0)


# ---------------------------------------------------------------------------
# Loop simulation
# ---------------------------------------------------------------------------
@dataclass
class Trace:
    times:  list = field(default_factory=list)     # ns
    volts:  list = field(default_factory=list)
    cycles: list = field(default_factory=list)     # (t_k, vout, hi, lo, lo1, lo2)
    edges:  list = field(default_factory=list)     # (t, code, rule) at each capture
    units:  list = field(default_factory=list)     # (t, switches conducting)

    def fast_moves(self, start=0.0, stop=math.inf):
        return sum(1 for t, _, rule in self.edges if start <= t <= stop and rule in FAST_RULES)

    def lo_rises(self, start=0.0, stop=math.inf):
        marks, previous = [], None
        for t, _, _, lo, _, _ in self.cycles:
            if previous == 0 and lo == 1 and start <= t <= stop:
                marks.append(t)
            previous = lo
        return marks


# event order at equal times: en first, then the clock, then everything else
ORDER_ENABLE, ORDER_CLOCK, ORDER_OTHER = 0, 1, 2


def simulate(plant, design, load, stop_ns, v_start=TARGET_V, state=None,
             en_edges=(), en_start=1, fdr_en=1, step_ns=1.0, latch_lo=0):
    """Integrate vout over [0, stop_ns], clk rising at every multiple of the period.

    Between events the switch count is fixed and vout follows
    C dv/dt = I_switch(n, vin, v) - I_load(t, v), integrated by RK4.
    """
    params = design.controller
    if state is None:
        state = running_state(0) if en_start else RESET
    c_total = plant.c_out + LADDER_CAP_F + (CODES + design.p_units) * plant.table.cap_on
    volts_per_amp_ns = 1e-9 / c_total
    trip_hi = trip(design.tap_hi) + design.offset_hi
    trip_lo = trip(TAP_0) + design.offset_lo
    trip_lo1 = trip(design.tap_1) + design.offset_lo1
    trip_lo2 = trip(design.tap_2) + design.offset_lo2
    t_on, t_off = plant.table.delay_on, plant.table.delay_off
    en_edges = sorted(en_edges)

    def en_at(t):
        return en_start ^ (sum(1 for edge in en_edges if edge <= t) & 1)

    events = []
    sequence = [0]

    def push(time, order, kind, value=None):
        sequence[0] += 1
        heapq.heappush(events, (time, order, sequence[0], kind, value))

    for k in range(int(stop_ns / PERIOD_NS + 1e-9) + 1):
        push(k * PERIOD_NS, ORDER_CLOCK, "clock")
    for edge in en_edges:
        push(edge, ORDER_ENABLE, "enable")
    for t in load.breaks():
        if 0 < t < stop_ns:
            push(t, ORDER_OTHER, "break")
    push(stop_ns, ORDER_OTHER, "break")

    trace = Trace(times=[0.0], volts=[v_start])
    v, t = v_start, 0.0
    code_applied = state.code if en_start else 0
    p_on, driver = 0, en_start
    decisions = Inputs(lo=latch_lo)
    sampled = False
    generation = 0
    conducting = None

    def slope(time, volts, n):
        return (plant.switch_current(n, volts) - load.at(time, volts)) * volts_per_amp_ns

    def capture(time):
        nonlocal state
        before = state.code
        state = next_state(state, replace(decisions, rst_n=en_at(time), fdr_en=fdr_en), params)
        trace.edges.append((time, state.code, state.rule))
        if state.code != before:
            delay = design.t_logic + (t_on if state.code > before else t_off)
            push(time + delay, ORDER_OTHER, "code", (generation, state.code))

    while events:
        time, _, _, kind, value = heapq.heappop(events)
        if time > stop_ns:
            break

        # integrate up to the event
        n = (code_applied + (design.p_units if p_on else 0)) if driver else 0
        if n != conducting:
            trace.units.append((t, n))
            conducting = n
        span = time - t
        if span > 0:
            steps = max(1, math.ceil(span / step_ns - 1e-9))
            h = span / steps
            for step in range(steps):
                k1 = slope(t, v, n)
                k2 = slope(t + h / 2, v + h / 2 * k1, n)
                k3 = slope(t + h / 2, v + h / 2 * k2, n)
                k4 = slope(t + h, v + h * k3, n)
                v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                t = time if step == steps - 1 else t + h
                trace.times.append(t)
                trace.volts.append(v)

        # clk rising, passed by the gate when en was high at its setup time
        if kind == "clock":
            if en_at(time - design.t_gate):
                if design.next_edge_capture and (sampled or not state.sync2):
                    capture(time)
                sample = Inputs(hi=int(v > trip_hi), lo=int(v < trip_lo),
                                lo1=int(v < trip_lo1), lo2=int(v < trip_lo2), fdr_en=fdr_en)
                sampled = True
                trace.cycles.append((time, v, sample.hi, sample.lo, sample.lo1, sample.lo2))
                push(time + design.t_decide, ORDER_OTHER, "latch", sample)
                if not design.next_edge_capture:
                    push(time + design.t_capture, ORDER_OTHER, "capture")

        # SR latches, and the P segment straight from lo
        elif kind == "latch":
            decisions = value
            push(time + (t_on if value.lo else t_off), ORDER_OTHER, "p_segment", value.lo)

        elif kind == "p_segment":
            p_on = value

        # capture on a clk_g fall, the old timing
        elif kind == "capture":
            capture(time)

        elif kind == "code":
            if value[0] == generation:
                code_applied = value[1]

        # en: asynchronous reset, driver enable and gate pull-ups
        elif kind == "enable":
            if en_at(time):
                push(time + t_on, ORDER_OTHER, "driver", 1)
            else:
                state = RESET
                generation += 1
                trace.edges.append((time, 0, "reset"))
                push(time + design.t_logic + t_off, ORDER_OTHER, "driver", 0)

        elif kind == "driver":
            driver = value
            if not value:
                code_applied = 0

    return trace


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def _window(times, volts, start, stop):
    if len(times) != len(volts):
        raise ValueError("times and volts differ in length")
    if len(times) < 2:
        raise ValueError("waveform has fewer than two points")
    if any(not math.isfinite(x) for x in list(times) + list(volts)):
        raise ValueError("waveform holds a value that is not finite")
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("times are not in order")
    if stop <= start or start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start} to {stop} is outside the waveform")
    pairs = [(t, x) for t, x in zip(times, volts) if start <= t <= stop]
    if len(pairs) < 2:
        raise ValueError("window holds fewer than two points")
    return pairs


def orbit_figures(times, volts, marks):
    """Peak to peak and time mean over the whole orbits between the first and last mark."""
    if len(marks) < 3:
        raise ValueError("fewer than two whole orbits to measure")
    pairs = _window(times, volts, marks[0], marks[-1])
    area = sum((t1 - t0) * (x0 + x1) / 2 for (t0, x0), (t1, x1) in zip(pairs, pairs[1:]))
    values = [x for _, x in pairs]
    return {"ripple_pp": max(values) - min(values),
            "mean": area / (pairs[-1][0] - pairs[0][0]),
            "peak": max(values), "trough": min(values)}


def undershoot(times, volts, start, stop, target=TARGET_V):
    return target - min(x for _, x in _window(times, volts, start, stop))


def overshoot(times, volts, start, stop, target=TARGET_V):
    return max(x for _, x in _window(times, volts, start, stop)) - target


def settle_time(times, volts, start, target=TARGET_V, band=BAND_V, hold=100.0):
    """Time from start after which vout stays within target +- band to the end."""
    pairs = _window(times, volts, start, times[-1])
    outside = [t for t, x in pairs if abs(x - target) > band]
    if not outside:
        return 0.0
    if pairs[-1][0] - outside[-1] < hold:
        raise ValueError("vout does not settle within the waveform")
    return outside[-1] - start


def worst(results, key, sense=max):
    """(name, value) of the entry of results (name -> figures) whose `key` is worst."""
    if not results:
        raise ValueError("no results to pick from")
    name = sense(results, key=lambda n: results[n][key])
    return name, results[name][key]


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------
SETTLE_NS       = 1000.0
ORBIT_NS        = 1000.0
WAKE_NS         = 1300.0
PHASES          = 8
STEP_AT_NS      = 600.0
STEP_HOLD_NS    = 1000.0
STEP_SPACING_NS = 3.3
STEP_OFFSETS    = 8
GLITCH_NS       = 20.0
GLITCH_AFTER_NS = 1200.0
GLITCH_OFFSETS  = (-2.5, -1.25, 0.0, 1.25, 2.5)


def equilibrium_code(plant, amps):
    return amps / plant.unit(TARGET_V)


def orbit(plant, design, amps, fdr_en=1, keep=False):
    """Steady orbit at a constant load, worst of the two codes around equilibrium."""
    guess = equilibrium_code(plant, amps)
    runs = {}
    for code in sorted({saturate(math.floor(guess)), saturate(math.ceil(guess))}):
        trace = simulate(plant, design, Load.constant(amps), SETTLE_NS + ORBIT_NS,
                         state=running_state(code), fdr_en=fdr_en)
        figures = orbit_figures(trace.times, trace.volts, trace.lo_rises(SETTLE_NS))
        figures["mean_error"] = figures["mean"] - TARGET_V
        figures["size"] = abs(figures["mean_error"])
        figures["fast_moves"] = trace.fast_moves(SETTLE_NS)
        figures["trace"] = trace
        runs[code] = figures
    result = {
        "ripple_pp":    worst(runs, "ripple_pp")[1],
        "mean_error":   runs[worst(runs, "size")[0]]["mean_error"],
        "peak_above":   worst(runs, "peak")[1] - TARGET_V,
        "trough_below": TARGET_V - worst(runs, "trough", min)[1],
        "fast_moves":   sum(r["fast_moves"] for r in runs.values()),
    }
    if keep:
        result["trace"] = runs[worst(runs, "ripple_pp")[0]]["trace"]
    return result


SETTLED_STEPS_MA = tuple((1, high) for high in range(2, 17, 2)) + tuple(
    (16, low) for low in (1, 4, 8, 12))
SETTLED_PHASES   = 6
SETTLED_PRE_NS   = 200.0


def orbit_after_steps(plant, design, fdr_en=1, steps_ma=SETTLED_STEPS_MA,
                      phases=SETTLED_PHASES):
    """Orbit that the loop settles into after a load step, worst over steps and phases.

    orbit() starts at the equilibrium code and can miss a larger orbit that a
    step leads into, so the step is taken first and the orbit measured from
    SETTLE_NS after it.
    """
    runs = {}
    for low, high in steps_ma:
        code = saturate(round(equilibrium_code(plant, low * 1e-3)))
        for phase in range(phases):
            t_step = SETTLED_PRE_NS + 0.9 * phase
            load = Load.steps(low * 1e-3, [(t_step, high * 1e-3)])
            trace = simulate(plant, design, load, t_step + SETTLE_NS + ORBIT_NS / 2,
                             state=running_state(code), fdr_en=fdr_en)
            tail = [x for t, x in zip(trace.times, trace.volts) if t >= t_step + SETTLE_NS]
            runs[(low, high, phase)] = {"ripple_pp": max(tail) - min(tail),
                                        "fast_moves": trace.fast_moves(t_step + SETTLE_NS)}
    where, ripple = worst(runs, "ripple_pp")
    return {"ripple_pp": ripple, "step": where[:2],
            "fast_moves": worst(runs, "fast_moves")[1],
            "trapped": sum(1 for r in runs.values() if r["fast_moves"])}


def wake(plant, design, amps, v_start, phases=PHASES, fdr_en=1, keep=False):
    """Wake from power-down with en rising at `phases` points of the clock, worst case."""
    runs = {}
    for phase in range(phases):
        t_en = PERIOD_NS * (1 + phase / phases)
        trace = simulate(plant, design, Load.constant(amps), t_en + WAKE_NS,
                         v_start=v_start, en_start=0, en_edges=(t_en,), fdr_en=fdr_en)
        try:
            settle = settle_time(trace.times, trace.volts, t_en)
        except ValueError:
            settle = math.inf
        runs[phase] = {"wake_time": settle, "wake_peak": max(trace.volts),
                       "t_en": t_en, "trace": trace}
    result = {"wake_time": worst(runs, "wake_time")[1], "wake_peak": worst(runs, "wake_peak")[1]}
    if keep:
        run = runs[worst(runs, "wake_peak")[0]]
        result["trace"] = (run["t_en"], run["trace"])
    return result


def load_step(plant, design, fdr_en=1, low=1e-3, high=16e-3, offsets=STEP_OFFSETS, keep=False):
    """low -> high -> low with 1 ns edges at `offsets` orbit phases, worst case."""
    runs = {}
    code = saturate(round(equilibrium_code(plant, low)))
    for j in range(offsets):
        t_up = STEP_AT_NS + j * STEP_SPACING_NS
        t_down = t_up + STEP_HOLD_NS
        stop = t_down + STEP_HOLD_NS
        load = Load.steps(low, [(t_up, high), (t_down, low)])
        trace = simulate(plant, design, load, stop, state=running_state(code), fdr_en=fdr_en)
        runs[j] = {"undershoot": undershoot(trace.times, trace.volts, t_up, t_down),
                   "overshoot": overshoot(trace.times, trace.volts, t_down, stop),
                   "fast_moves": trace.fast_moves(), "t_up": t_up, "trace": trace}
    result = {"undershoot": worst(runs, "undershoot")[1],
              "overshoot": worst(runs, "overshoot")[1]}
    if keep:
        run = runs[worst(runs, "undershoot")[0]]
        result["trace"] = (run["t_up"], run["trace"])
    return result


def glitch(plant, design, amps, fdr_en=1, offsets=GLITCH_OFFSETS):
    """en low for 20 ns from near an orbit peak, worst case over the offsets."""
    code = saturate(round(equilibrium_code(plant, amps)))
    load = Load.constant(amps)
    base = simulate(plant, design, load, SETTLE_NS, state=running_state(code), fdr_en=fdr_en)
    tail = [(t, x) for t, x in zip(base.times, base.volts) if t > SETTLE_NS - 100.0]
    t_peak = max(tail, key=lambda pair: pair[1])[0]
    runs = {}
    for j, offset in enumerate(offsets):
        t_low = t_peak + offset
        t_high = t_low + GLITCH_NS
        trace = simulate(plant, design, load, t_high + GLITCH_AFTER_NS,
                         state=running_state(code), en_edges=(t_low, t_high), fdr_en=fdr_en)
        after = [x for t, x in zip(trace.times, trace.volts) if t >= t_low]
        try:
            recovery = settle_time(trace.times, trace.volts, t_high)
        except ValueError:
            recovery = math.inf
        runs[j] = {"glitch_peak": max(after), "glitch_min": min(after),
                   "glitch_recovery": recovery}
    return {"glitch_peak": worst(runs, "glitch_peak")[1],
            "glitch_min": worst(runs, "glitch_min", min)[1],
            "glitch_recovery": worst(runs, "glitch_recovery")[1]}


# ---------------------------------------------------------------------------
# Load sequences on the load-step bench's timeline
# ---------------------------------------------------------------------------
BENCH_EN_NS      = 5.0
BENCH_RISE_NS    = 150.0
SEQUENCE_TAIL_NS = 300.0
DWELLS_NS        = tuple(2.5 * k for k in range(1, 81))
DWELL_PHASES     = 8
RISE_PHASES      = 4
FIRST_DWELLS_NS  = (25.0, 100.0, 300.0)
MIDDLE_LOADS_MA  = (1, 11)
SECOND_DWELLS_NS = tuple(5.0 * k for k in range(1, 41))
FINE_STEP_NS     = 0.5


def sequence(plant, design, edges_ma, fdr_en=1, keep=False):
    """Bench start (vout precharged at 0.9 V, en at 5 ns, 1 mA), then the load
    steps of edges_ma, (start of the 1 ns edge in ns, new load in mA)."""
    steps = [(t, ma * 1e-3) for t, ma in edges_ma]
    start, stop = steps[0][0], steps[-1][0] + SEQUENCE_TAIL_NS
    trace = simulate(plant, design, Load.steps(1e-3, steps), stop, v_start=TARGET_V,
                     en_start=0, en_edges=(BENCH_EN_NS,), fdr_en=fdr_en)
    window = _window(trace.times, trace.volts, start, stop)
    result = {"undershoot": TARGET_V - min(x for _, x in window),
              "overshoot": max(x for _, x in window) - TARGET_V,
              "fast_moves": trace.fast_moves(start)}
    if keep:
        result["trace"] = trace
    return result


def pwl(edges_ma, edge=1.0):
    """Load profile in mA as an ngspice PWL, from 1 mA at the bench's start."""
    points, level = [(0.0, 1)], 1
    for t, ma in edges_ma:
        points += [(t, level), (t + edge, ma)]
        level = ma
    return "PWL(" + " ".join(f"{t:g}n {ma:g}" for t, ma in points) + ")"


def release_edges(dwell, phase):
    rise = BENCH_RISE_NS + phase * STEP_SPACING_NS
    return [(rise, 16), (rise + dwell, 1)]


def return_edges(first, middle, second, phase):
    rise = BENCH_RISE_NS + phase * STEP_SPACING_NS
    return [(rise, 16), (rise + first, middle), (rise + first + second, 16)]


def worst_release(plant, design, fdr_en=1, dwells=DWELLS_NS, phases=DWELL_PHASES):
    """Largest overshoot over the 16 mA dwell before the release and the rise phase."""
    runs = {(dwell, phase): sequence(plant, design, release_edges(dwell, phase), fdr_en)
            for dwell in dwells for phase in range(phases)}
    (dwell, phase), _ = worst(runs, "overshoot")
    fine = [dwell + FINE_STEP_NS * k for k in range(-4, 5) if dwell + FINE_STEP_NS * k > 0]
    for candidate in fine:
        if (candidate, phase) not in runs:
            runs[(candidate, phase)] = sequence(plant, design, release_edges(candidate, phase),
                                                fdr_en)
    (dwell, phase), value = worst(runs, "overshoot")
    return {"overshoot": value, "dwell": dwell, "phase": phase,
            "fast_moves": runs[(dwell, phase)]["fast_moves"],
            "edges": release_edges(dwell, phase)}


def worst_return(plant, design, fdr_en=1, firsts=FIRST_DWELLS_NS, middles=MIDDLE_LOADS_MA,
                 seconds=SECOND_DWELLS_NS, phases=RISE_PHASES):
    """Largest undershoot of 1 -> 16 -> middle -> 16 mA over both dwells and the phase."""
    runs = {}
    for key in ((a, b, c, j) for a in firsts for b in middles for c in seconds
                for j in range(phases)):
        runs[key] = sequence(plant, design, return_edges(*key), fdr_en)
    first, middle, second, phase = worst(runs, "undershoot")[0]
    for candidate in (second + FINE_STEP_NS * k for k in range(-8, 9)):
        key = (first, middle, candidate, phase)
        if candidate > 0 and key not in runs:
            runs[key] = sequence(plant, design, return_edges(*key), fdr_en)
    key, value = worst(runs, "undershoot")
    return {"undershoot": value, "first": key[0], "middle": key[1], "second": key[2],
            "phase": key[3], "fast_moves": runs[key]["fast_moves"],
            "edges": return_edges(*key)}


# ---------------------------------------------------------------------------
# Choice of P, N_I, taps, M and dV2
# ---------------------------------------------------------------------------
CHOICE_LOADS_MA = tuple(range(1, 17))
WAKE_LOADS_MA   = (1, 2, 16)
WAKE_STARTS_V   = (0.0, 0.3)
ORBIT_LOADS_MA  = (1, 8, 16)


def orbit_envelope(plants, design, loads_ma, names=None):
    figures = {}
    for name, plant in plants.items():
        for load in loads_ma:
            figures[(name, load)] = orbit(plant, design, load * 1e-3, fdr_en=0)

    def envelope(keys):
        subset = {key: figures[key] for key in figures if key[0] in keys}
        return {"ripple_pp": worst(subset, "ripple_pp"),
                "peak_above": worst(subset, "peak_above"),
                "trough_below": worst(subset, "trough_below")}

    return envelope(KIT_CORNERS), envelope(ALL_CORNERS)


def hi_tap(peak_above):
    return max(n for n in range(1, TAP_0) if trip(n) - TARGET_V >= peak_above + MARGIN_V)


def lo1_tap(trough_below):
    return min(n for n in range(TAP_0 + 1, LADDER_UNITS + 1)
               if TARGET_V - trip(n) >= trough_below + MARGIN_V)


def choose(rows, out=print):
    kit = {name: make_plant(name, rows) for name in KIT_CORNERS}
    every = dict(kit, **{name: make_plant(name, rows) for name in SYNTHETIC})

    # P and N_I from the orbit without fast moves
    scores = {}
    for p_units in (1, 2):
        for n_i in (1, 2, 3, 4):
            design = replace(Design(), p_units=p_units, n_i=n_i)
            kit_envelope, wide_envelope = orbit_envelope(every, design, CHOICE_LOADS_MA)
            scores[(p_units, n_i)] = {"kit": kit_envelope["ripple_pp"][1],
                                      "wide": wide_envelope["ripple_pp"][1],
                                      "envelope": kit_envelope, "wide_envelope": wide_envelope}
            out(f"p{p_units}_ni{n_i}.ripple_pp_kit_mv = {1e3 * scores[(p_units, n_i)]['kit']:.1f}")
            out(f"p{p_units}_ni{n_i}.ripple_pp_wide_mv = {1e3 * scores[(p_units, n_i)]['wide']:.1f}")
    p_units, n_i = min(scores, key=lambda key: (scores[key]["kit"], scores[key]["wide"]))
    envelope = scores[(p_units, n_i)]["envelope"]
    out(f"p_units = {p_units}")
    out(f"n_i = {n_i}")

    # hi and lo1 clear the orbit by 3 sqrt(2) sigma plus kickback
    peak, trough = envelope["peak_above"][1], envelope["trough_below"][1]
    tap_hi, tap_1 = hi_tap(peak), lo1_tap(trough)
    wide = scores[(p_units, n_i)]["wide_envelope"]
    out(f"orbit_peak_above_mv = {1e3 * peak:.1f}")
    out(f"orbit_trough_below_mv = {1e3 * trough:.1f}")
    out(f"wide.orbit_peak_above_mv = {1e3 * wide['peak_above'][1]:.1f}")
    out(f"wide.orbit_trough_below_mv = {1e3 * wide['trough_below'][1]:.1f}")
    out(f"tap_hi = {tap_hi}")
    out(f"tap_1 = {tap_1}")

    # M: lowest wake peak with the wake time inside its target
    base = replace(Design(), p_units=p_units, n_i=n_i, tap_hi=tap_hi, tap_1=tap_1,
                   tap_2=tap_1 + 2)
    ramps = {}
    for m in range(1, 9):
        design = replace(base, m=m)
        runs = {(name, load, start): wake(plant, design, load * 1e-3, start, phases=2)
                for name, plant in kit.items() for load in WAKE_LOADS_MA for start in WAKE_STARTS_V}
        ramps[m] = {"time": worst(runs, "wake_time")[1], "peak": worst(runs, "wake_peak")[1]}
        out(f"m{m}.wake_time_ns = {ramps[m]['time']:.0f}")
        out(f"m{m}.wake_peak_v = {ramps[m]['peak']:.4f}")
    fitting = [m for m in ramps if ramps[m]["time"] <= 700.0] or list(ramps)
    m = min(fitting, key=lambda key: (ramps[key]["peak"], key))
    out(f"m = {m}")

    # lo2 at least two units below lo1, lowest worst undershoot
    steps = {}
    for tap_2 in range(tap_1 + 2, tap_1 + 7):
        design = replace(base, m=m, tap_2=tap_2)
        runs = {name: load_step(plant, design, offsets=2) for name, plant in kit.items()}
        steps[tap_2] = worst(runs, "undershoot")[1]
        out(f"tap2_{tap_2}.undershoot_mv = {1e3 * steps[tap_2]:.1f}")
    tap_2 = min(steps, key=lambda key: (round(steps[key], 4), -key))
    out(f"tap_2 = {tap_2}")
    out(f"dv1_mv = {1e3 * (TARGET_V - trip(tap_1)):.1f}")
    out(f"dv2_mv = {1e3 * (TARGET_V - trip(tap_2)):.1f}")
    out(f"hi_above_mv = {1e3 * (trip(tap_hi) - TARGET_V):.1f}")
    return replace(base, m=m, tap_2=tap_2)


# ---------------------------------------------------------------------------
# Report tables and plots
# ---------------------------------------------------------------------------
def rst_table(header, rows):
    cells = [[str(c) for c in header]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def fmt(value, digits=1, scale=1e3):
    return "never" if not math.isfinite(value) else f"{value * scale:.{digits}f}"


def report_tables(rows, design, plots=None):
    plants = {name: make_plant(name, rows) for name in ALL_CORNERS}
    sections = []

    def section(title, header, body):
        sections.append(f".. {title}\n\n" + rst_table(header, body))

    body = []
    for name, plant in plants.items():
        body.append((name, f"{1e3 * plant.unit(0.9):.3f}", f"{1e3 * plant.unit(0.875):.3f}",
                     f"{plant.table.delay_on:.3f}", f"{plant.table.delay_off:.3f}",
                     f"{1e9 * plant.c_out:.2f}"))
    section("table: switch", ("Corner", "Unit at 0.9 V (mA)", "Unit at 0.875 V (mA)",
                              "Turn-on (ns)", "Turn-off (ns)", "C_out (nF)"), body)

    body, kept = [], {}
    for name, plant in plants.items():
        for load in ORBIT_LOADS_MA:
            f = orbit(plant, design, load * 1e-3, keep=plots is not None)
            kept[(name, load)] = f.get("trace")
            body.append((name, load, fmt(f["ripple_pp"]), fmt(f["mean_error"]),
                         fmt(f["peak_above"]), fmt(f["trough_below"]), f["fast_moves"]))
    section("table: orbit", ("Corner", "Load (mA)", "Ripple p-p (mV)", "Mean error (mV)",
                             "Peak above (mV)", "Trough below (mV)", "Fast moves"), body)

    body = []
    for name, plant in plants.items():
        f = orbit_after_steps(plant, design)
        body.append((name, fmt(f["ripple_pp"]), f"{f['step'][0]} to {f['step'][1]} mA",
                     f["trapped"], len(SETTLED_STEPS_MA) * SETTLED_PHASES))
    section("table: orbit after steps", ("Corner", "Worst ripple p-p (mV)", "Worst after",
                                         "Runs with fast moves", "Runs"), body)

    body = []
    for name, plant in plants.items():
        if name not in KIT_CORNERS:
            continue
        for load in ORBIT_LOADS_MA:
            f = orbit(plant, design, load * 1e-3, fdr_en=0)
            hi_clear = trip(design.tap_hi) - TARGET_V - f["peak_above"]
            lo1_clear = TARGET_V - trip(design.tap_1) - f["trough_below"]
            body.append((name, load, fmt(f["peak_above"]), fmt(hi_clear),
                         fmt(allowed_sigma(hi_clear), 2), fmt(f["trough_below"]),
                         fmt(lo1_clear), fmt(allowed_sigma(lo1_clear), 2)))
    section("table: margins", ("Corner", "Load (mA)", "Peak above (mV)", "hi clearance (mV)",
                               "Sigma allowed by hi (mV)", "Trough below (mV)",
                               "lo1 clearance (mV)", "Sigma allowed by lo1 (mV)"), body)

    body = []
    for name, plant in plants.items():
        cells = [name]
        for sigma in (SIGMA_V, SIGMA_MEAS_V):
            stressed = replace(design, offset_hi=-margin(sigma), offset_lo1=margin(sigma))
            cells += [orbit(plant, stressed, load * 1e-3)["fast_moves"] for load in ORBIT_LOADS_MA]
        body.append(cells)
    section("table: orbit stress", ("Corner", *(f"{s} mV, {n} mA" for s in (3, 4.6)
                                                for n in ORBIT_LOADS_MA)), body)

    body, wake_traces = [], {}
    for name, plant in plants.items():
        for load in WAKE_LOADS_MA:
            cells = [name, load]
            for start in WAKE_STARTS_V:
                f = wake(plant, design, load * 1e-3, start, keep=plots is not None)
                wake_traces[(name, load, start)] = f.get("trace")
                cells += [fmt(f["wake_time"], 0, 1.0), f"{f['wake_peak']:.4f}"]
            body.append(cells)
    section("table: wake", ("Corner", "Load (mA)", "Time from 0 V (ns)", "Peak from 0 V (V)",
                            "Time from 0.3 V (ns)", "Peak from 0.3 V (V)"), body)

    specified = replace(design, early_exit=False)
    body, specified_traces = [], {}
    for name in KIT_CORNERS + tuple(SYNTHETIC):
        runs = {}
        for load in WAKE_LOADS_MA:
            for start in WAKE_STARTS_V:
                runs[(load, start)] = wake(plants[name], specified, load * 1e-3, start,
                                           keep=plots is not None)
        where = worst(runs, "wake_peak")[0]
        specified_traces[name] = runs[where].get("trace")
        body.append((name, fmt(worst(runs, "wake_time")[1], 0, 1.0),
                     f"{worst(runs, 'wake_peak')[1]:.4f}", f"{where[0]} mA from {where[1]} V"))
    section("table: wake as specified", ("Corner", "Worst time (ns)", "Worst peak (V)",
                                         "Worst peak at"), body)

    body = []
    for name, plant in plants.items():
        runs = {}
        for load in WAKE_LOADS_MA:
            for start in WAKE_STARTS_V:
                runs[(load, start)] = wake(plant, design, load * 1e-3, start, phases=4, fdr_en=0)
        body.append((name, fmt(worst(runs, "wake_time")[1], 0, 1.0),
                     f"{worst(runs, 'wake_peak')[1]:.4f}"))
    section("table: wake without fdr", ("Corner", "Worst time (ns)", "Worst peak (V)"), body)

    body, step_traces = [], {}
    for name, plant in plants.items():
        with_fdr = load_step(plant, design, 1, keep=plots is not None)
        without = load_step(plant, design, 0, keep=plots is not None)
        step_traces[name] = (with_fdr.get("trace"), without.get("trace"))
        body.append((name, fmt(with_fdr["undershoot"]), fmt(with_fdr["overshoot"]),
                     fmt(without["undershoot"]), fmt(without["overshoot"])))
    section("table: step", ("Corner", "Undershoot (mV)", "Overshoot (mV)",
                            "Undershoot without FDR (mV)", "Overshoot without FDR (mV)"), body)

    body = []
    for name, load in (("fast_cold", 1), ("slow_hot", 16), ("wide_fast", 1), ("wide_slow", 16)):
        for fdr in (1, 0):
            f = glitch(plants[name], design, load * 1e-3, fdr)
            body.append((name, load, fdr, f"{f['glitch_peak']:.4f}", f"{f['glitch_min']:.3f}",
                         fmt(f["glitch_recovery"], 0, 1.0)))
    section("table: glitch", ("Corner", "Load (mA)", "fdr_en", "Peak (V)", "Minimum (V)",
                              "Recovery (ns)"), body)

    if plots is not None:
        draw_plots(Path(plots), design, kept, wake_traces, specified_traces, step_traces)
    return "\n".join(sections)


def draw_plots(folder, design, orbits, wakes, specified, steps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    trips = [(trip(design.tap_hi), "hi"), (trip(TAP_0), "lo"), (trip(design.tap_1), "lo1")]

    def window(trace, start, stop, shift=0.0):
        pairs = [(t - shift, x) for t, x in zip(trace.times, trace.volts) if start <= t <= stop]
        return [t for t, _ in pairs], [x for _, x in pairs]

    def thresholds(axis):
        for level, label in trips:
            axis.axhline(level, color="0.6", lw=0.6, ls="--")
            axis.text(axis.get_xlim()[1], level, f" {label}", va="center", fontsize=7)

    # steady orbits
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for key, colour in ((("fast_cold", 1), "tab:red"), (("typ", 8), "tab:green"),
                        (("slow_hot", 16), "tab:blue")):
        trace = orbits[key]
        settled = [(t, x) for t, x in zip(trace.times, trace.volts) if SETTLE_NS + 50.0 <= t]
        centre = min(max(t for t, x in settled if x == max(v for _, v in settled)),
                     SETTLE_NS + ORBIT_NS - 50.0)
        t, x = window(trace, centre - 50.0, centre + 50.0, centre - 50.0)
        axis.plot(t, x, color=colour, lw=1.0, label=f"{key[0]}, {key[1]} mA")
    axis.set_xlim(0, 100)
    thresholds(axis)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vout (V)")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(folder / "loop_orbit.png", dpi=100)
    plt.close(figure)

    # wake
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for (trace_pair, label, colour) in (
            (wakes[("fast_cold", 1, 0.0)], "fast_cold, 1 mA, early exit", "tab:red"),
            (specified["fast_cold"], "fast_cold, worst case, as specified", "tab:orange"),
            (wakes[("slow_hot", 16, 0.0)], "slow_hot, 16 mA, early exit", "tab:blue")):
        t_en, trace = trace_pair
        t, x = window(trace, t_en, t_en + 600.0, t_en)
        axis.plot(t, x, color=colour, lw=1.0, label=label)
    axis.set_xlim(0, 600)
    axis.set_ylim(0.0, 1.0)
    axis.axhline(0.95, color="0.3", lw=0.6)
    axis.set_xlabel("time from en rising (ns)")
    axis.set_ylabel("vout (V)")
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "loop_wake.png", dpi=100)
    plt.close(figure)

    # load step
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    for name, colour in (("typ", "tab:green"), ("slow_hot", "tab:blue")):
        for pair, style, label in ((steps[name][0], "-", "FDR"), (steps[name][1], ":", "no FDR")):
            t_up, trace = pair
            for axis, start in zip(axes, (t_up, t_up + STEP_HOLD_NS)):
                t, x = window(trace, start - 10.0, start + 90.0, start)
                axis.plot(t, x, color=colour, ls=style, lw=1.0, label=f"{name}, {label}")
    axes[0].set_title("1 to 16 mA", fontsize=8)
    axes[1].set_title("16 to 1 mA", fontsize=8)
    for axis in axes:
        axis.set_xlim(-10, 90)
        axis.set_xlabel("time from the edge (ns)")
    axes[0].set_ylabel("vout (V)")
    axes[1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "loop_step.png", dpi=100)
    plt.close(figure)


FIRST_RULES = {"hi_move": "down6", "guard": 1, "quiet": 0, "hi_guard": True, "windup": True}
RULE_VARIANTS = {
    "first rules, -6":     FIRST_RULES,
    "-4":                  dict(FIRST_RULES, hi_move="down4"),
    "-3":                  dict(FIRST_RULES, hi_move="down3"),
    "half":                dict(FIRST_RULES, hi_move="half"),
    "half, at least 3":    dict(FIRST_RULES, hi_move="half_min3"),
    "+ quiet 2":           dict(FIRST_RULES, hi_move="half_min3", quiet=2),
    "+ hi unguarded":      dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False),
    "+ guard 2, held":     dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2, windup=False),
    "+ guard 2 (chosen)":  dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2),
    "same, N_I = 1":       dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2, n_i=1),
}
RULE_DWELLS_NS = tuple(2.5 * k for k in range(2, 41)) + (50.0, 85.0, 120.0, 195.0)


def rule_case(job):
    name, fields, corner, rows = job
    design = replace(Design(), **fields)
    plant = make_plant(corner, rows)
    step = load_step(plant, design)
    ripple = max(orbit(plant, design, load * 1e-3)["ripple_pp"] for load in ORBIT_LOADS_MA)
    settled = orbit_after_steps(plant, design, phases=4)
    wakes = {(load, start): wake(plant, design, load * 1e-3, start)
             for load in WAKE_LOADS_MA for start in WAKE_STARTS_V}
    release = worst_release(plant, design, dwells=RULE_DWELLS_NS, phases=4)
    return (name, corner, fmt(step["undershoot"]), fmt(step["overshoot"]),
            fmt(max(ripple, settled["ripple_pp"])), settled["trapped"],
            fmt(worst(wakes, "wake_time")[1], 0, 1.0), f"{worst(wakes, 'wake_peak')[1]:.4f}",
            fmt(release["overshoot"]), f"{release['dwell']:g}")


def rule_table(rows, corners=KIT_CORNERS, workers=1):
    jobs = [(name, fields, corner, rows) for name, fields in RULE_VARIANTS.items()
            for corner in corners]
    if workers > 1:
        from multiprocessing import Pool
        with Pool(workers) as pool:
            body = pool.map(rule_case, jobs)
    else:
        body = [rule_case(job) for job in jobs]
    return ".. table: rules\n\n" + rst_table(
        ("Rules", "Corner", "Undershoot (mV)", "Overshoot (mV)", "Worst ripple (mV)",
         "Runs with fast moves", "Wake time (ns)", "Wake peak (V)",
         "Release after dwell (mV)", "Dwell (ns)"), body)


def dwell_case(job):
    corner, design, fdr_en, rows = job
    plant = make_plant(corner, rows)
    return (corner, fdr_en, worst_release(plant, design, fdr_en),
            worst_return(plant, design, fdr_en))


def dwell_tables(rows, design, corners, workers=1):
    jobs = [(corner, design, fdr_en, rows) for corner in corners for fdr_en in (1, 0)]
    if workers > 1:
        from multiprocessing import Pool
        with Pool(workers) as pool:
            cases = pool.map(dwell_case, jobs)
    else:
        cases = [dwell_case(job) for job in jobs]

    release, back, profiles = [], [], []
    for corner, fdr_en, high, low in cases:
        release.append((corner, fdr_en, fmt(high["overshoot"]), f"{high['dwell']:g}",
                        f"{high['edges'][0][0]:g}", high["fast_moves"]))
        back.append((corner, fdr_en, fmt(low["undershoot"]), f"{low['first']:g}",
                     low["middle"], f"{low['second']:g}", f"{low['edges'][0][0]:g}",
                     low["fast_moves"]))
        profiles.append(f"{corner} fdr_en={fdr_en} overshoot:  Vprof prof 0 {pwl(high['edges'])}")
        profiles.append(f"{corner} fdr_en={fdr_en} undershoot: Vprof prof 0 {pwl(low['edges'])}")
    text = ".. table: dwell release\n\n" + rst_table(
        ("Corner", "fdr_en", "Overshoot (mV)", "Dwell at 16 mA (ns)", "Rise at (ns)",
         "Fast moves"), release)
    text += "\n.. table: dwell return\n\n" + rst_table(
        ("Corner", "fdr_en", "Undershoot (mV)", "Dwell at 16 mA (ns)", "Middle load (mA)",
         "Dwell at middle (ns)", "Rise at (ns)", "Fast moves"), back)
    return text + "\n" + "\n".join(profiles) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
UNITS = {"ripple_pp": ("mv", 1e3), "mean_error": ("mv", 1e3), "peak_above": ("mv", 1e3),
         "trough_below": ("mv", 1e3), "undershoot": ("mv", 1e3), "overshoot": ("mv", 1e3),
         "wake_time": ("ns", 1.0), "wake_peak": ("v", 1.0), "glitch_peak": ("v", 1.0),
         "glitch_min": ("v", 1.0), "glitch_recovery": ("ns", 1.0)}


def show(figures):
    for name, value in figures.items():
        if name not in UNITS and name != "fast_moves":
            continue
        if name == "fast_moves":
            print(f"fast_moves = {value}")
            continue
        unit, factor = UNITS[name]
        print(f"{name}_{unit} = {value * factor:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maedro loop model")
    parser.add_argument("command", choices=("orbit", "wake", "step", "glitch", "dwell",
                                            "rules", "choose", "report"))
    parser.add_argument("--corner", default="typ", choices=ALL_CORNERS + ("kit",),
                        help="kit runs every kit corner (dwell only)")
    parser.add_argument("--load-ma", type=float, default=8.0)
    parser.add_argument("--start-v", type=float, default=0.0)
    parser.add_argument("--no-fdr", action="store_true")
    parser.add_argument("--as-specified", action="store_true",
                        help="end the wake ramp on lo low with the normal rules")
    parser.add_argument("--p", dest="p_units", type=int)
    parser.add_argument("--n-i", dest="n_i", type=int)
    parser.add_argument("--m", dest="m", type=int)
    parser.add_argument("--tap-hi", dest="tap_hi", type=int)
    parser.add_argument("--tap-1", dest="tap_1", type=int)
    parser.add_argument("--tap-2", dest="tap_2", type=int)
    parser.add_argument("--hi-move", dest="hi_move", choices=HI_MOVES)
    parser.add_argument("--guard", dest="guard", type=int)
    parser.add_argument("--quiet", dest="quiet", type=int)
    parser.add_argument("--hi-guard", dest="hi_guard", type=int, choices=(0, 1),
                        help="1 lets the guard hold rule a as well as rule b")
    parser.add_argument("--windup", dest="windup", type=int, choices=(0, 1),
                        help="1 lets rule d add while a fast up-move's excursion lasts")
    parser.add_argument("--t-capture", dest="t_capture", type=float,
                        help="ns from the sample to the capture edge (1.25 is the clk_g fall)")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", help="report, dwell: file for the tables instead of stdout")
    parser.add_argument("--workers", type=int, default=1, help="dwell, rules: processes")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"),
                        help="report: folder for the PNGs")
    args = parser.parse_args(argv)

    fields = {name: getattr(args, name) for name in
              ("p_units", "n_i", "m", "tap_hi", "tap_1", "tap_2", "hi_move", "guard",
               "quiet", "hi_guard", "windup", "t_capture")
              if getattr(args, name) is not None}
    for name in ("hi_guard", "windup"):
        if name in fields:
            fields[name] = bool(fields[name])
    if args.as_specified:
        fields["early_exit"] = False
    design = replace(Design(), **fields)
    rows = read_table(args.table)
    fdr = 0 if args.no_fdr else 1
    amps = args.load_ma * 1e-3

    if args.command == "choose":
        choose(rows)
        return 0

    if args.command in ("report", "dwell", "rules"):
        if args.command == "report":
            text = report_tables(rows, design, plots=args.plots)
        elif args.command == "rules":
            text = rule_table(rows, workers=args.workers)
        else:
            corners = KIT_CORNERS if args.corner == "kit" else (args.corner,)
            text = dwell_tables(rows, design, corners, args.workers)
        if args.out:
            Path(args.out).write_text(text)
        else:
            sys.stdout.write(text)
        return 0

    if args.corner == "kit":
        parser.error("--corner kit is for dwell only")
    plant = make_plant(args.corner, rows)
    if args.command == "orbit":
        show(orbit(plant, design, amps, fdr))
    elif args.command == "wake":
        show(wake(plant, design, amps, args.start_v, fdr_en=fdr))
    elif args.command == "step":
        show(load_step(plant, design, fdr))
    else:
        show(glitch(plant, design, amps, fdr))
    return 0


if __name__ == "__main__":
    sys.exit(main())
