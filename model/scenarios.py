# ---------------------------------------------------------------------------
# scenarios.py             measures and test scenarios of the loop model
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import (BAND_V, PERIOD_NS, SEED, TARGET_V, Load, Supply,  # noqa: E402
                  running_state, saturate, simulate)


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
    """Peak to peak, time mean and period of the whole orbits between the first and last mark."""
    if len(marks) < 3:
        raise ValueError("fewer than two whole orbits to measure")
    pairs = _window(times, volts, marks[0], marks[-1])
    area = sum((t1 - t0) * (x0 + x1) / 2 for (t0, x0), (t1, x1) in zip(pairs, pairs[1:]))
    values = [x for _, x in pairs]
    return {"ripple_pp": max(values) - min(values),
            "mean": area / (pairs[-1][0] - pairs[0][0]),
            "peak": max(values), "trough": min(values),
            "period": (marks[-1] - marks[0]) / (len(marks) - 1)}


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
CLOCK_PHASE_NS  = PERIOD_NS * 9 / 8      # a period and an eighth: eight phases of the clock


def equilibrium_code(plant, amps):
    return amps / plant.unit(TARGET_V)


def orbit(plant, design, amps, fdr_en=1, keep=False, seed=SEED):
    """Steady orbit at a constant load, worst of the two codes around equilibrium."""
    guess = equilibrium_code(plant, amps)
    runs = {}
    for code in sorted({saturate(math.floor(guess)), saturate(math.ceil(guess))}):
        trace = simulate(plant, design, Load.constant(amps), SETTLE_NS + ORBIT_NS,
                         state=running_state(code), fdr_en=fdr_en, seed=seed)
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
        "period":       worst(runs, "period")[1],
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


def load_step(plant, design, fdr_en=1, low=1e-3, high=16e-3, offsets=STEP_OFFSETS, keep=False,
              edge=1.0, spacing=STEP_SPACING_NS, seed=SEED):
    """low -> high -> low with `edge` ns edges at `offsets` times `spacing` apart, worst case."""
    runs = {}
    code = saturate(round(equilibrium_code(plant, low)))
    for j in range(offsets):
        t_up = STEP_AT_NS + j * spacing
        t_down = t_up + STEP_HOLD_NS
        stop = t_down + STEP_HOLD_NS
        load = Load.steps(low, [(t_up, high), (t_down, low)], edge)
        trace = simulate(plant, design, load, stop, state=running_state(code), fdr_en=fdr_en,
                         seed=seed)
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
BENCH_LATCH_LO   = 1          # the benches' SR latches power up high, so P is on at en
BENCH_RISE_NS    = 150.0
SEQUENCE_TAIL_NS = 300.0
DWELLS_NS        = tuple(2.5 * k for k in range(1, 81))
DWELL_PHASES     = 8
RISE_PHASES      = 4
FIRST_DWELLS_NS  = (25.0, 100.0, 300.0)
MIDDLE_LOADS_MA  = (1, 11)
SECOND_DWELLS_NS = tuple(5.0 * k for k in range(1, 41))
FINE_STEP_NS     = 0.5


def sequence(plant, design, edges_ma, fdr_en=1, keep=False, seed=SEED):
    """Bench start (vout precharged at 0.9 V, en at 5 ns, 1 mA), then the load
    steps of edges_ma, (start of the 1 ns edge in ns, new load in mA)."""
    steps = [(t, ma * 1e-3) for t, ma in edges_ma]
    start, stop = steps[0][0], steps[-1][0] + SEQUENCE_TAIL_NS
    trace = simulate(plant, design, Load.steps(1e-3, steps), stop, v_start=TARGET_V,
                     en_start=0, en_edges=(BENCH_EN_NS,), fdr_en=fdr_en, seed=seed)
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
# Input supply step
# ---------------------------------------------------------------------------
SUPPLY_AT_NS     = 1000.0
SUPPLY_HOLD_NS   = 1000.0
SUPPLY_PHASES    = 8


def supply_step(plant, design, amps, low_v, high_v, edge=1.0, phases=SUPPLY_PHASES, fdr_en=1,
                seed=SEED):
    """Supply low_v -> high_v -> low_v at a constant load, worst case over the clock phases.

    For each edge: the largest deviation of vout from 0.9 V until the next edge
    (signed), and the time from the edge after which vout stays within
    0.9 V +- 25 mV until the next edge (inf if it does not settle). The orbit
    peak is the largest deviation over the SUPPLY_HOLD_NS / 2 before the first
    edge, for comparison.
    """
    if not high_v > low_v:
        raise ValueError("the supply step must go up first")
    code = saturate(round(equilibrium_code(plant, amps)))
    runs = {}
    for j in range(phases):
        t_up = SUPPLY_AT_NS + j * CLOCK_PHASE_NS
        t_down = t_up + SUPPLY_HOLD_NS
        stop = t_down + SUPPLY_HOLD_NS
        supply = Supply.steps(low_v, [(t_up, high_v), (t_down, low_v)], edge)
        trace = simulate(plant, design, Load.constant(amps), stop, state=running_state(code),
                         fdr_en=fdr_en, supply=supply, seed=seed)
        orbit_peak = deviation(trace.times, trace.volts, t_up - SUPPLY_HOLD_NS / 2, t_up)
        figures = {"orbit_peak": orbit_peak, "orbit_size": abs(orbit_peak)}
        for name, start, end in (("up", t_up, t_down), ("down", t_down, stop)):
            times = [t for t in trace.times if t <= end]
            volts = trace.volts[:len(times)]
            figures[f"{name}_peak"] = deviation(times, volts, start, end)
            figures[f"{name}_size"] = abs(figures[f"{name}_peak"])
            try:
                figures[f"{name}_recovery"] = settle_time(times, volts, start)
            except ValueError:
                figures[f"{name}_recovery"] = math.inf
        runs[j] = figures
    result = {}
    for name in ("orbit", "up", "down"):
        result[f"{name}_peak"] = runs[worst(runs, f"{name}_size")[0]][f"{name}_peak"]
    for name in ("up", "down"):
        result[f"{name}_recovery"] = worst(runs, f"{name}_recovery")[1]
    return result


def deviation(times, volts, start, stop, target=TARGET_V):
    """Signed deviation of vout from target with the largest magnitude in the window."""
    return max((x - target for _, x in _window(times, volts, start, stop)), key=abs)
