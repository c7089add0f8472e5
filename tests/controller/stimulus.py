# ---------------------------------------------------------------------------
# stimulus.py              directed and seeded controller sequences
# ---------------------------------------------------------------------------

import random
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Step:
    hi:     int = 0
    lo:     int = 0
    lo1:    int = 0
    lo2:    int = 0
    fdr_en: int = 1
    rst_n:  int = 1
    pulse:  tuple = ()      # rst_n low from, to, in ps after the falling edge


# Decision sets, from vout above the hi trip down to below lo2
ABOVE = Step(hi=1)
BAND  = Step()
LOW   = Step(lo=1)
LOW1  = Step(lo=1, lo1=1)
LOW2  = Step(lo=1, lo1=1, lo2=1)

# The capture edge comes 1.25 ns after the falling edge that sets a step.
# Pulses keep 0.25 ns clear of either clock edge.
PULSE_BEFORE_EDGE = (250, 850)
PULSE_AFTER_EDGE  = (1650, 2250)


# ---------------------------------------------------------------------------
# Building blocks
# ---------------------------------------------------------------------------
# A sequence is a generator of one Step for each clock. The bench sends back
# the model's state after that step's capture edge, so that a sequence can
# steer by the code it has reached.
def hold(step, cycles):
    state = None
    for _ in range(cycles):
        state = yield step
    return state


def reset(cycles=3, step=BAND):
    yield from hold(replace(step, rst_n=0), cycles)


def running(code):
    """Out of reset, out of the wake ramp and at `code`, with lo1 armed."""
    yield from reset()
    yield from hold(BAND, 2)

    # the first sample out of sync ends the wake at code 0
    state = yield BAND
    while state.code < code:
        state = yield (LOW2 if code - state.code >= 6 and not state.guard else LOW)
    while state.code > code:
        state = yield BAND
    return (yield from hold(BAND, 3))


# ---------------------------------------------------------------------------
# Directed sequences
# ---------------------------------------------------------------------------
def reset_release(m):
    # release with lo1 high, so the first switch comes M captures later
    yield from reset(4, LOW1)
    yield from hold(LOW1, 2 + 3 * m + 2)

    # released again straight into a sample with lo1 low, at code 0
    yield from reset(2, LOW1)
    yield from hold(BAND, 8)

    # released with hi high
    yield from reset(2, ABOVE)
    yield from hold(ABOVE, 6)


def held_after_exit(m):
    # The guard lasts two captures after the exit even with the decisions
    # unchanged, so lo2 on the third capture after it adds six.
    yield from reset(1)
    yield from hold(BAND, 5)
    yield from hold(LOW2, 1)
    yield from hold(BAND, 2)


def wake_exit_lo1(m):
    yield from reset()
    yield from hold(LOW1, 2 + 9 * m)
    yield from hold(LOW, 1)
    yield from hold(LOW1, 4)

    # constant decisions after a fast move, so only the state changes
    yield from hold(BAND, 16)
    yield from hold(LOW, 12)


def wake_exit_hi(m):
    for fdr_en in (1, 0):
        yield from reset(step=replace(BAND, fdr_en=fdr_en))
        yield from hold(replace(LOW1, fdr_en=fdr_en), 2 + 7 * m)
        yield from hold(Step(hi=1, lo=1, lo1=1, fdr_en=fdr_en), 1)
        yield from hold(replace(BAND, fdr_en=fdr_en), 12)

    # hi alone during the wake, and hi on the first sample out of sync
    yield from reset()
    yield from hold(LOW1, 2 + 2 * m)
    yield from hold(ABOVE, 3)
    yield from reset()
    yield from hold(LOW1, 2)
    yield from hold(Step(hi=1, lo1=1), 4)


def lo1_rearm(m):
    yield from running(8)
    yield from hold(LOW1, 1)

    # lo1 stays spent while lo holds, even when lo1 falls and rises again
    yield from hold(LOW1, 4)
    yield from hold(LOW, 3)
    yield from hold(LOW1, 4)

    # one capture with lo low re-arms it
    yield from hold(BAND, 1)
    yield from hold(LOW1, 3)
    yield from hold(LOW, 2)
    yield from hold(BAND, 2)
    yield from hold(LOW, 2)
    yield from hold(LOW1, 3)

    # lo1 high with lo low never spends it
    yield from hold(Step(lo1=1), 4)
    yield from hold(BAND, 6)

    # fdr_en low holds rule c off, and lo low still re-arms lo1
    yield from hold(LOW1, 2)
    yield from hold(replace(LOW1, fdr_en=0), 3)
    yield from hold(replace(BAND, fdr_en=0), 1)
    yield from hold(LOW1, 3)


def alternating(m):
    yield from running(12)
    for _ in range(8):
        yield from hold(LOW2, 1)
        yield from hold(BAND, 1)
    for _ in range(8):
        yield from hold(ABOVE, 1)
        yield from hold(LOW, 1)
    for _ in range(8):
        yield from hold(LOW2, 1)
        yield from hold(ABOVE, 1)
    yield from hold(LOW2, 8)
    yield from hold(ABOVE, 6)
    yield from hold(BAND, 4)


def saturation(m):
    yield from running(18)

    # at 24, every up-move saturates
    yield from hold(LOW2, 12)
    yield from hold(LOW1, 4)
    yield from hold(LOW, 8)
    yield from hold(BAND, 1)
    yield from hold(LOW1, 2)
    yield from hold(replace(LOW, fdr_en=0), 6)

    # down to 0, then every down-move saturates
    yield from hold(ABOVE, 10)
    yield from hold(BAND, 8)
    yield from hold(replace(BAND, fdr_en=0), 6)
    yield from hold(ABOVE, 4)
    yield from hold(Step(hi=1, lo=1, lo1=1, lo2=1), 3)


def fdr_change(m):
    yield from running(10)
    for level in (1, 1, 0, 0, 0, 1, 0, 1, 1, 0):
        yield from hold(replace(LOW2, fdr_en=level), 1)
    for level in (0, 1, 0, 0, 1, 1, 0, 1):
        yield from hold(replace(ABOVE, fdr_en=level), 1)
    for level in (0, 0, 1, 0, 1, 1):
        yield from hold(replace(LOW1, fdr_en=level), 1)
    yield from hold(replace(BAND, fdr_en=0), 6)
    yield from hold(replace(LOW, fdr_en=0), 6)
    yield from hold(BAND, 4)


def en_glitch(m):
    yield from running(15)

    # rst_n low for one clock, then two ramp steps
    yield from hold(replace(LOW, rst_n=0), 1)
    yield from hold(LOW1, 2 + 2 * m + 1)
    yield from hold(BAND, 6)

    # low for a few clocks
    yield from hold(LOW2, 3)
    yield from hold(replace(LOW1, rst_n=0), 4)
    yield from hold(LOW1, 2 + m)
    yield from hold(LOW, 2)

    # pulses shorter than a period, before and after the capture edge
    yield from hold(LOW2, 3)
    yield from hold(replace(LOW2, pulse=PULSE_BEFORE_EDGE), 1)
    yield from hold(LOW1, 2 + m + 1)
    yield from hold(BAND, 3)
    yield from hold(LOW2, 3)
    yield from hold(replace(LOW2, pulse=PULSE_AFTER_EDGE), 1)
    yield from hold(LOW1, 2 + m + 1)

    # pulses on the synchroniser's edges and in the wake ramp
    yield from hold(replace(LOW1, pulse=PULSE_BEFORE_EDGE), 1)
    yield from hold(LOW1, 1)
    yield from hold(replace(LOW1, pulse=PULSE_AFTER_EDGE), 1)
    yield from hold(LOW1, 2 + m + 2)
    yield from hold(replace(LOW1, pulse=PULSE_BEFORE_EDGE), 2)
    yield from hold(LOW1, 2 + m)
    yield from hold(replace(LOW1, rst_n=0), 1)
    yield from hold(LOW1, 4)
    yield from hold(BAND, 6)


DIRECTED = (reset_release, held_after_exit, wake_exit_lo1, wake_exit_hi, lo1_rearm,
            alternating, saturation, fdr_change, en_glitch)


# ---------------------------------------------------------------------------
# Seeded sequences
# ---------------------------------------------------------------------------
# A toy vout follows the model's code against a load in switch units, with
# one clock of latency, and the decisions come from its trip points. A switch
# gives more current as vout falls (SOURCE_GAIN per volt below the target),
# so that a load of 23 or 26 units still reaches or saturates the code.
TARGET_V     = 0.900
VIN_V        = 1.2
KNEE_V       = 0.3           # load falls linearly to zero below this
SOURCE_GAIN  = 1.5
RESET_FALL_V = 0.02          # each clock in reset
TRIP_HI_V    = 0.935
TRIP_LO_V    = 0.900
TRIP_LO1_V   = 0.867
TRIP_LO2_V   = 0.847
NOISE_V      = 0.002
ODD_RATE     = 0.02          # any of the 16 decision sets
LOAD_RATE    = 1 / 150
FDR_RATE     = 1 / 400
GLITCH_RATE  = 1 / 700
SEEDS        = (1, 2, 3, 4)
CYCLES       = 6000


def decide(volts):
    return Step(hi=int(volts > TRIP_HI_V), lo=int(volts < TRIP_LO_V),
                lo1=int(volts < TRIP_LO1_V), lo2=int(volts < TRIP_LO2_V))


def seeded(seed, cycles=CYCLES):
    rng = random.Random(seed)
    volts_per_switch = rng.uniform(0.0008, 0.002)
    load = rng.uniform(2.0, 20.0)
    volts, applied, fdr_en, low_left = rng.uniform(0.0, 0.9), 0, 1, 3

    for _ in range(cycles):
        sample = decide(volts + rng.gauss(0.0, NOISE_V))
        if rng.random() < ODD_RATE:
            bits = rng.getrandbits(4)
            sample = Step(hi=bits & 1, lo=bits >> 1 & 1, lo1=bits >> 2 & 1, lo2=bits >> 3 & 1)

        # load steps, fdr_en changes and en glitches
        if rng.random() < LOAD_RATE:
            load = rng.choice((0.0, 1.0, 23.0, 26.0, rng.uniform(0.5, 20.0),
                               rng.uniform(0.5, 20.0)))
        if rng.random() < FDR_RATE:
            fdr_en ^= 1
        pulse = ()
        if low_left == 0 and rng.random() < GLITCH_RATE:
            kind = rng.randrange(3)
            if kind == 0:
                low_left = rng.choice((1, 1, 2, 3, 5))
            else:
                pulse = (PULSE_BEFORE_EDGE, PULSE_AFTER_EDGE)[kind - 1]

        rst_n = int(low_left == 0)
        low_left = max(0, low_left - 1)
        state = yield replace(sample, fdr_en=fdr_en, rst_n=rst_n, pulse=pulse)

        # drivers off in reset
        if not rst_n or pulse:
            volts = max(0.0, volts - RESET_FALL_V)
        else:
            source = applied * (1.0 + SOURCE_GAIN * max(0.0, TARGET_V - volts))
            volts += volts_per_switch * (source - load * min(1.0, volts / KNEE_V))
            volts = min(max(volts, 0.0), VIN_V)
        applied = state.code
