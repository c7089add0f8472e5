# ---------------------------------------------------------------------------
# loop.py                  cycle-by-cycle model of the Maedro loop
# ---------------------------------------------------------------------------

import csv
import heapq
import math
import random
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
SIGMA_MEAS_V  = 0.00366      # drawn comparator at typ, 2.93 mV at the tap
KICKBACK_V    = 0.002
LADDER_CAP_F  = 0.2e-12      # ladder and comparator inputs on vout, estimate
DECIDE_SMALL  = 0.00125      # V at vout, 1 mV at the lo tap
DECIDE_LARGE  = 0.0125       # V at vout, 10 mV at the lo tap
SEED          = 1            # comparator noise stream unless a run names its own

# Synthetic 5:1 spread, scaled from a kit corner against slow_hot or fast_cold.
SYNTHETIC = {
    "wide_fast": ("fast_cold", "slow_hot", 5.0),
    "wide_slow": ("slow_hot", "fast_cold", 0.2),
}
KIT_CORNERS = tuple(switch_table.CORNERS)
ALL_CORNERS = KIT_CORNERS + tuple(SYNTHETIC)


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
    hi_hold:    int  = 0         # captures after rule a that ignore hi
    take_back:  int  = 0         # switches removed when vout first crosses up after rule b or c
    back_twice: bool = False     # twice as many after two or more fast up-moves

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
        if not 0 <= self.hi_hold <= 3:
            raise ValueError("hi_hold must be 0 to 3")
        if not 0 <= self.take_back <= 6:
            raise ValueError("take_back must be 0 to 6")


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
    hi_wait:   int = 0
    owed:      int = 0
    sync1:     int = 0
    sync2:     int = 0
    sync3:     int = 0
    rule:      str = ""      # rule that acted on this edge, for counting only


RESET = State()
FAST_RULES = ("a", "b", "c", "t")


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
    or hi high, and that sample removes 6 switches, or 1 with fdr_en low.
    """
    if not inputs.rst_n:
        return RESET

    # reset synchroniser: registers act from the fourth edge after rst_n rises
    if not state.sync3:
        return replace(RESET, sync1=1, sync2=state.sync1, sync3=state.sync2)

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
        code, rule = saturate(code - (6 if fdr else 1)), "exit"

    # normal rules, first that applies
    else:
        wake = 0
        if hi and fdr and not (params.hi_guard and state.guard) and not state.hi_wait:
            code, rule = hi_target(code, params.hi_move), "a"
        elif lo2 and fdr and not state.guard:
            code, rule = saturate(code + 6), "b"
        elif lo1 and fdr and state.lo1_armed:
            code, rule = saturate(code + 3), "c"
        elif not lo and fdr and state.owed:
            code, rule = saturate(code - params.take_back * state.owed), "t"
        elif state.div == params.n_i - 1 and not state.quiet and not (
                lo and state.held and not params.windup):
            code, rule = saturate(code + (1 if lo else -1)), "d"

    if not lo:
        lo1_armed = 1
    elif rule == "c":
        lo1_armed = 0
    else:
        lo1_armed = state.lo1_armed

    if not fdr:
        owed = 0
    elif rule in ("b", "c") and params.take_back:
        owed = min(state.owed + 1, 2 if params.back_twice else 1)
    elif rule in ("a", "t", "exit"):
        owed = 0
    else:
        owed = state.owed

    return State(code=code, wake=wake, lo1_armed=lo1_armed,
                 div=(state.div + 1) % params.n_i, ramp=ramp,
                 guard=params.guard if rule in ("a", "b") or (rule == "exit" and fdr)
                 else max(0, state.guard - 1),
                 quiet=params.quiet if rule in ("a", "b", "c", "t") or (rule == "exit" and fdr)
                 else max(0, state.quiet - 1),
                 held=int(bool(lo1) and (state.held or rule in ("b", "c"))),
                 hi_wait=params.hi_hold if rule == "a" else max(0, state.hi_wait - 1),
                 owed=owed, sync1=1, sync2=1, sync3=1, rule=rule)


# ---------------------------------------------------------------------------
# Design parameters
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    p_units:    int   = 2
    n_i:        int   = 4
    m:          int   = 8
    tap_hi:     int   = 77
    tap_1:      int   = 83
    tap_2:      int   = 85
    early_exit: bool  = True
    hi_move:    str   = "down6"
    guard:      int   = 3
    quiet:      int   = 2
    hi_guard:   bool  = False
    windup:     bool  = True
    hi_hold:    int   = 2
    take_back:  int   = 3
    back_twice: bool  = True
    offset_hi:  float = 0.0
    offset_lo:  float = 0.0
    offset_lo1: float = 0.0
    offset_lo2: float = 0.0
    t_decide:   float = 0.7      # ns, decision at DECIDE_SMALL of overdrive
    t_large:    float = 0.0      # ns, decision at DECIDE_LARGE, 0 for t_decide
    t_capture:  float = 2.5      # ns, sample to controller capture edge
    t_logic:    float = 0.35     # ns, capture edge to the driver input
    t_gate:     float = 0.1      # ns, clock gate setup before the clk edge
    t_clock:    float = 0.0      # ns, clk source edge to clk_g
    noise_v:    float = 0.0      # V rms at vout, each comparator and sample
    lag_hi:     float = 0.0      # ns, each tap's lag behind vout
    lag_lo:     float = 0.0
    lag_lo1:    float = 0.0
    lag_lo2:    float = 0.0
    start_hi:   float = 0.0      # V at vout, each tap's error as en rises
    start_lo:   float = 0.0
    start_lo1:  float = 0.0
    start_lo2:  float = 0.0
    t_start:    float = 0.0      # ns, decay of that error

    def __post_init__(self):
        if self.p_units not in (0, 1, 2):
            raise ValueError("p_units must be 0, 1 or 2")
        if not self.tap_hi < TAP_0 < self.tap_1 < self.tap_2:
            raise ValueError("taps must satisfy tap_hi < 80 < tap_1 < tap_2")
        if not 0 < self.t_decide < self.t_capture <= PERIOD_NS:
            raise ValueError("capture must follow the decision and come by the next clk edge")
        if not 0 <= self.t_large <= self.t_decide:
            raise ValueError("t_large must be 0 or more and at most t_decide")
        if not (math.isfinite(self.noise_v) and self.noise_v >= 0):
            raise ValueError("noise_v must be a finite rms value, 0 or more")
        if not all(math.isfinite(lag) and lag >= 0 for lag in self.lags):
            raise ValueError("tap lags must be finite, 0 or more")
        if not 0 <= self.t_clock < PERIOD_NS:
            raise ValueError("t_clock must lie within one clock period")
        if not (all(math.isfinite(start) for start in self.starts)
                and math.isfinite(self.t_start) and self.t_start >= 0):
            raise ValueError("start errors and t_start must be finite, t_start 0 or more")

        # rule fields checked by Params
        self.controller

    @property
    def controller(self):
        return Params(n_i=self.n_i, m=self.m, early_exit=self.early_exit,
                      hi_move=self.hi_move, guard=self.guard, quiet=self.quiet,
                      hi_guard=self.hi_guard, windup=self.windup,
                      hi_hold=self.hi_hold, take_back=self.take_back,
                      back_twice=self.back_twice)

    def decision_time(self, overdrive):
        """ns from the sample to the latch output for an overdrive in V at
        vout, log-linear between the two measured points and held outside them."""
        if not self.t_large:
            return self.t_decide
        share = (math.log(max(abs(overdrive), DECIDE_SMALL) / DECIDE_SMALL)
                 / math.log(DECIDE_LARGE / DECIDE_SMALL))
        return self.t_decide + (self.t_large - self.t_decide) * min(share, 1.0)

    @property
    def lags(self):
        return (self.lag_hi, self.lag_lo, self.lag_lo1, self.lag_lo2)

    @property
    def starts(self):
        return (self.start_hi, self.start_lo, self.start_lo1, self.start_lo2)

    def start_error(self, since):
        """Error of each tap `since` ns after en rose, as the comparators'
        kickback charges the reference branches."""
        if not self.t_start:
            return (0.0,) * 4
        share = math.exp(-since / self.t_start)
        return tuple(start * share for start in self.starts)

    @property
    def next_edge_capture(self):
        return math.isclose(self.t_capture, PERIOD_NS)


def rtl_parameters(design):
    """Parameters of rtl/controller.sv that build the design's rules."""
    if design.hi_move != "down6" or design.take_back != 3 or design.quiet != 2 \
            or design.hi_guard or not design.windup or not design.early_exit:
        raise ValueError("the RTL builds hi_move down6, take_back 3, quiet 2, windup and "
                         "early_exit, with no hi guard")
    return {"N_I": design.n_i, "M": design.m, "GUARD": design.guard,
            "HI_HOLD": design.hi_hold, "BACK_TWICE": int(design.back_twice)}


def running_state(code):
    """Out of reset and out of the wake ramp, as after a long settled run."""
    return replace(RESET, code=code, wake=0, sync1=1, sync2=1, sync3=1)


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
    g_sense: float = 0.0         # S, ladder and sense core on vout

    def unit(self, vout, vin=None):
        vin = self.vdd if vin is None else vin
        return self.scale * self.table.current(1, vin, vout)

    def switch_current(self, units, vout, vdd=None):
        """Current of `units` switches with vin drooping through r_in from vdd."""
        if units <= 0:
            return 0.0
        source = self.vdd if vdd is None else vdd
        first = self.scale * self.table.current(units, source, vout)
        vin = source - self.r_in * first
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
# Load and supply
# ---------------------------------------------------------------------------
class Profile:
    """Piecewise-linear value against time in ns, held outside the points."""

    what = "profile"

    def __init__(self, points):
        if not points:
            raise ValueError(f"{self.what} needs at least one point")
        times = [t for t, _ in points]
        if times != sorted(times):
            raise ValueError(f"{self.what} points must be in time order")
        self.points = [(float(t), float(x)) for t, x in points]
        if not all(math.isfinite(t) and math.isfinite(x) for t, x in self.points):
            raise ValueError(f"{self.what} holds a value that is not finite")

    @classmethod
    def constant(cls, value):
        return cls([(0.0, value)])

    @classmethod
    def steps(cls, base, levels, edge=1.0):
        points, level = [(0.0, base)], base
        for time, new in levels:
            points += [(time, level), (time + edge, new)]
            level = new
        return cls(points)

    def breaks(self):
        return [t for t, _ in self.points]

    def value(self, t):
        points = self.points
        if t <= points[0][0]:
            return points[0][1]
        if t >= points[-1][0]:
            return points[-1][1]
        k = 1
        while points[k][0] < t:
            k += 1
        (t0, x0), (t1, x1) = points[k - 1], points[k]
        return x0 if t1 == t0 else x0 + (x1 - x0) * (t - t0) / (t1 - t0)


class Load(Profile):
    """Load current in amperes, scaled by clamp(vout / 0.3, 0, 1)."""

    what = "load"

    def at(self, t, vout):
        return self.value(t) * min(max(vout / V_KNEE, 0.0), 1.0)


class Supply(Profile):
    """Input supply in volts ahead of R_in."""

    what = "supply"

    def at(self, t):
        return self.value(t)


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
             en_edges=(), en_start=1, fdr_en=1, step_ns=1.0, latch_lo=0,
             supply=None, seed=SEED, fdr_edges=(), taps=None):
    """Integrate vout over [0, stop_ns], clk rising at every multiple of the period.

    Between events the switch count is fixed and vout follows
    C dv/dt = I_switch(n, vin, v) - I_load(t, v) - G_sense v, integrated by
    RK4. vin droops through r_in from the supply profile, or from plant.vdd
    without one. Each comparator sees its tap, which follows vout through a
    first-order lag of design.lags, plus its start-up error and its own draw
    of design.noise_v at every sample, from a generator seeded with `seed`.
    While en is low the ladder switch is open, so the ladder draws nothing and
    every tap sits at vout. fdr_en starts at `fdr_en`, toggles at each of
    fdr_edges and is read at the capture edges. taps sets the four taps at the
    start, at vout's scale, where en starts high.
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
    noise = random.Random(seed) if design.noise_v > 0 else None
    source = supply.at if supply is not None else (lambda time: None)

    fdr_edges = sorted(fdr_edges)

    def en_at(t):
        return en_start ^ (sum(1 for edge in en_edges if edge <= t) & 1)

    def fdr_at(t):
        return fdr_en ^ (sum(1 for edge in fdr_edges if edge <= t) & 1)

    events = []
    sequence = [0]

    def push(time, order, kind, value=None):
        sequence[0] += 1
        heapq.heappush(events, (time, order, sequence[0], kind, value))

    for k in range(int((stop_ns - design.t_clock) / PERIOD_NS + 1e-9) + 1):
        push(k * PERIOD_NS + design.t_clock, ORDER_CLOCK, "clock")
    for edge in en_edges:
        push(edge, ORDER_ENABLE, "enable")
    for t in load.breaks() + (supply.breaks() if supply is not None else []):
        if 0 < t < stop_ns:
            push(t, ORDER_OTHER, "break")
    push(stop_ns, ORDER_OTHER, "break")

    trace = Trace(times=[0.0], volts=[v_start])
    v, t = v_start, 0.0
    units = (design.tap_hi, TAP_0, design.tap_1, design.tap_2)
    ladder = en_start
    enabled_at = -math.inf

    def floating(volts):
        # the open ladder switch leaves every tap at vout, here at vout's scale
        return [volts * LADDER_UNITS / unit for unit in units]

    if taps is None:
        taps = [v_start] * 4 if en_start else floating(v_start)
    elif len(taps) != 4 or not en_start:
        raise ValueError("taps need four values and en high at the start")
    taps = list(taps)
    code_applied = state.code if en_start else 0
    p_on, driver = latch_lo, en_start
    decisions = Inputs(lo=latch_lo)
    sampled = False
    generation = 0
    conducting = None

    def slope(time, volts, n):
        current = (plant.switch_current(n, volts, source(time)) - load.at(time, volts)
                   - (plant.g_sense * volts if ladder else 0.0))
        return current * volts_per_amp_ns

    def follow(tap, lag, start, end, h):
        """Tap after h ns of a first-order lag, vout taken as linear over h."""
        if lag == 0:
            return end
        rate = (end - start) / h
        return end - rate * lag + (tap - start + rate * lag) * math.exp(-h / lag)

    def decide(taps, time):
        seen = [tap + error for tap, error in zip(taps, design.start_error(time - enabled_at))]
        if noise is not None:
            seen = [tap + noise.gauss(0.0, design.noise_v) for tap in seen]
        return Inputs(hi=int(seen[0] > trip_hi), lo=int(seen[1] < trip_lo),
                      lo1=int(seen[2] < trip_lo1), lo2=int(seen[3] < trip_lo2), fdr_en=fdr_en)

    def capture(time):
        nonlocal state
        before = state.code
        state = next_state(state, replace(decisions, rst_n=en_at(time), fdr_en=fdr_at(time)),
                           params)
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
                before = v
                v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                if ladder:
                    taps = [follow(tap, lag, before, v, h) for tap, lag in zip(taps, design.lags)]
                else:
                    taps = floating(v)
                t = time if step == steps - 1 else t + h
                trace.times.append(t)
                trace.volts.append(v)

        # clk rising, passed by the gate when en was high at its setup time
        if kind == "clock":
            if en_at(time - design.t_clock - design.t_gate):
                if design.next_edge_capture and (sampled or not state.sync3):
                    capture(time)
                sample = decide(taps, time)
                sampled = True
                trace.cycles.append((time, v, sample.hi, sample.lo, sample.lo1, sample.lo2))
                push(time + design.decision_time(taps[1] - trip_lo), ORDER_OTHER, "latch", sample)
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
            ladder = en_at(time)
            if en_at(time):
                enabled_at = time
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
