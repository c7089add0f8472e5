# ---------------------------------------------------------------------------
# test_controller_cosim.py    controller d_cosim smoke test
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from loop import RESET, Design, Inputs, next_state, rtl_parameters  # noqa: E402

DECK = Path("tests/cases/controller_cosim_smoke.sp")
LIBRARY = Path("build/rtl/controller_cosim.so")
PARAMETERS = Path("build/rtl/controller_parameters.spice")

VDD = 1.2
PERIOD_NS = 2.5
EDGE0_NS = 3.025
EN_RISE_NS = (3.75, EDGE0_NS + 122 * PERIOD_NS + 0.725)
EN_LOW_LAST = (0, 122)
LAST_EDGE = 164
EXIT_LO1_EDGE = 69
EXIT_HI_EDGE = 159
TOLERANCE_NS = 0.1

# adc_bridge rise delay, d_cosim delay and half the dac_bridge rise
LATENCY_NS = 0.149 + 0.200 + 0.151 / 2

# parameters of the known answers below
KNOWN = {"N_I": 2, "M": 8, "GUARD": 2, "HI_HOLD": 0, "BACK_TWICE": 0}

JUMP_EDGES = {
    "exit_lo1_jump":    69,
    "exit_guard_jump":  70,
    "lo1_spent_jump":   74,
    "back_jump":        77,
    "lo1_rearm_jump":   80,
    "lo2_jump":         86,
    "lo2_guard_jump":   87,
    "hi_jump":          92,
    "hi_guard_jump":    93,
    "fdr_off_lo2_jump": 110,
    "fdr_off_lo2_next": 111,
    "fdr_off_hi_jump":  115,
    "fdr_off_hi_next":  116,
    "exit_hi_jump":     159,
}


# ---------------------------------------------------------------------------
# Loop model reference
# ---------------------------------------------------------------------------

def model_states(samples, parameters):
    """Model state after every capture edge, from the inputs seen at that edge."""
    params = replace(Design().controller, n_i=parameters["N_I"], m=parameters["M"],
                     guard=parameters["GUARD"], hi_hold=parameters["HI_HOLD"],
                     back_twice=bool(parameters["BACK_TWICE"]))
    state, states = RESET, []

    for sample in samples:
        inputs = Inputs(hi=sample["hi"], lo=sample["lo"], lo1=sample["lo1"],
                        lo2=sample["lo2"], rst_n=sample["en"], fdr_en=sample["fdr_en"])
        state = next_state(state, inputs, params)
        states.append(state)

    return states


def model_codes(samples, parameters):
    return [state.code for state in model_states(samples, parameters)]


# ---------------------------------------------------------------------------
# Smoke run
# ---------------------------------------------------------------------------

def read_parameters():
    text = (ROOT / PARAMETERS).read_text()
    values = {}
    for name in rtl_parameters(Design()):
        found = re.search(r"^\.param\s+controller_%s\s*=\s*(\d+)\s*$" % name.lower(), text, re.M)
        if found is None:
            pytest.fail(f"controller_{name.lower()} not found in {PARAMETERS}")
        values[name] = int(found.group(1))
    return values


def parse_log(log):
    measures = {}
    for line in log.splitlines():
        found = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if found and not found.group(1).startswith("trace_"):
            name, value = found.groups()
            measures[name] = None if value == "failed" else float(value)

    trace = []
    for line in log.splitlines():
        if line.startswith("trace "):
            fields = line.split()
            edge = int(fields[1])
            levels = [float(x) for x in fields[2:8]]
            bits = [int(x > VDD / 2) for x in levels]
            trace.append({
                "edge": edge,
                "en": bits[0], "fdr_en": bits[1], "hi": bits[2],
                "lo": bits[3], "lo1": bits[4], "lo2": bits[5],
                "code": float(fields[8]),
            })
    return measures, trace


@pytest.fixture(scope="module")
def smoke():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    for path in (LIBRARY, PARAMETERS):
        if not (ROOT / path).is_file():
            pytest.fail(f"{path} is missing, build it with 'make rtl' first")

    run = subprocess.run([ngspice, "-b", str(DECK)], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    # d_cosim only warns when the library will not load, and the run goes on
    # with every output at 0.
    for marker in ("Cannot open shared library", "failed to load"):
        assert marker not in log, log[-2000:]

    measures, trace = parse_log(log)
    parameters = read_parameters()
    return {"measures": measures, "trace": trace, "parameters": parameters,
            "n_i": parameters["N_I"], "m": parameters["M"]}


def measure(smoke, name):
    value = smoke["measures"].get(name)
    assert value is not None, f"measure {name} missing or failed"
    return value


def expected_codes(smoke):
    return model_codes(smoke["trace"], smoke["parameters"])


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def test_trace_follows_model(smoke):
    trace = smoke["trace"]
    assert [row["edge"] for row in trace] == list(range(LAST_EDGE + 1))

    for row in trace:
        assert abs(row["code"] - round(row["code"])) < 0.02, row
    codes = [round(row["code"]) for row in trace]

    expected = expected_codes(smoke)
    wrong = [(edge, code, model) for edge, (code, model) in enumerate(zip(codes, expected))
             if code != model]
    assert not wrong, f"(edge, cosim, model) off the model from: {wrong[:6]}"


def test_stimulus_reaches_both_wake_exits(smoke):
    # lo1 low alone with fdr_en high, then hi alone with fdr_en low
    trace = smoke["trace"]
    states = model_states(trace, smoke["parameters"])
    first, second = trace[EXIT_LO1_EDGE], trace[EXIT_HI_EDGE]

    assert (first["lo1"], first["hi"], first["fdr_en"]) == (0, 0, 1)
    assert (second["lo1"], second["hi"], second["fdr_en"]) == (1, 1, 0)
    assert states[EXIT_LO1_EDGE].rule == "exit"
    assert states[EXIT_HI_EDGE].rule == "exit"
    assert states[EXIT_LO1_EDGE + 1].rule == "c"


def test_first_switch_after_reset_release(smoke):
    # release on the second capture edge, then one switch after M more
    m = smoke["m"]
    for name, en_rise, edge in zip(("first_on", "rewake_first_on"), EN_RISE_NS, EN_LOW_LAST):
        expected = EDGE0_NS + (edge + 3 + m) * PERIOD_NS + LATENCY_NS - en_rise
        assert measure(smoke, name) * 1e9 == pytest.approx(expected, abs=TOLERANCE_NS)


def test_ramp_and_one_switch_rates(smoke):
    codes = expected_codes(smoke)
    assert codes[105] == 0 and codes[107] == 1 and codes[107 + smoke["n_i"]] == 2
    ramp_step = measure(smoke, "ramp_step") * 1e9
    one_step = measure(smoke, "one_step") * 1e9
    assert ramp_step == pytest.approx(smoke["m"] * PERIOD_NS, abs=TOLERANCE_NS)
    assert one_step == pytest.approx(smoke["n_i"] * PERIOD_NS, abs=TOLERANCE_NS)


def test_moves_at_chosen_edges(smoke):
    codes = expected_codes(smoke)
    for name, edge in JUMP_EDGES.items():
        expected = codes[edge] - codes[edge - 1]
        assert measure(smoke, name) == pytest.approx(expected, abs=0.02), name

    # the first exit starts from 8 or more for any M, and lo1 is still armed
    assert measure(smoke, "exit_lo1_jump") == pytest.approx(-6, abs=0.02)
    assert measure(smoke, "exit_guard_jump") == pytest.approx(3, abs=0.02)

    for name in ("fdr_off_lo2_jump", "fdr_off_lo2_next",
                 "fdr_off_hi_jump", "fdr_off_hi_next"):
        assert abs(measure(smoke, name)) <= 1.02, name
    assert measure(smoke, "lo1_spent_jump") in (pytest.approx(0, abs=0.02),
                                                pytest.approx(1, abs=0.02))


def test_bit_order(smoke):
    # on[k] is high exactly when k is below the code
    codes = expected_codes(smoke)
    assert codes[68] == 8 and 13 <= codes[89] <= 20
    for edge in (68, 89):
        bits = [int(name[2:-3]) for name in smoke["measures"]
                if name.startswith("on") and name.endswith(f"_{edge}")]
        assert len(bits) == 4
        for bit in bits:
            level = VDD if bit < codes[edge] else 0.0
            assert measure(smoke, f"on{bit}_{edge}") == pytest.approx(level, abs=0.01), (edge, bit)


def test_reset_is_asynchronous(smoke):
    codes = expected_codes(smoke)
    assert codes[120] > 0
    assert measure(smoke, "reset_code") == pytest.approx(0.0, abs=0.01)


def test_model_known_answers(smoke):
    # the rules for N_I = 2, M = 8 on the same inputs. Each lo1 move is taken
    # back by three on the first edge with lo low (77, 84, 91). The guard
    # holds lo2 on edge 88 after the six-move of edge 86, and lo2 on edge 89
    # adds six more. Each hi edge removes six, and the guard does not hold
    # the second.
    codes = model_codes(smoke["trace"], KNOWN)
    assert codes[:12] == [0] * 11 + [1]
    assert codes[19] == 2
    assert codes[68] == 8
    jumps = {name: codes[edge] - codes[edge - 1] for name, edge in JUMP_EDGES.items()}
    assert jumps == {
        "exit_lo1_jump":    -6,
        "exit_guard_jump":  3,
        "lo1_spent_jump":   0,
        "back_jump":        -3,
        "lo1_rearm_jump":   3,
        "lo2_jump":         6,
        "lo2_guard_jump":   3,
        "hi_jump":          -6,
        "hi_guard_jump":    -6,
        "fdr_off_lo2_jump": 0,
        "fdr_off_lo2_next": 1,
        "fdr_off_hi_jump":  -1,
        "fdr_off_hi_next":  0,
        "exit_hi_jump":     -1,
    }
    assert codes[89] == 20
    assert codes[120] == 3
    assert codes[121] == 0
    assert codes[158] == 4
    assert codes[164] == 5


def test_library_defaults_are_the_model_design():
    build = (ROOT / "rtl" / "build.mk").read_text()
    defaults = {name: int(re.search(r"^CONTROLLER_%s\s*\?=\s*(\d+)\s*$" % name, build, re.M).group(1))
                for name in rtl_parameters(Design())}
    assert defaults == rtl_parameters(Design())


def test_flow_parameters_are_the_model_design():
    config = (ROOT / "flow" / "config.mk").read_text()
    words = re.search(r"^export VERILOG_TOP_PARAMS\s*=\s*(.*)$", config, re.M).group(1).split()
    assert {name: int(value) for name, value in zip(words[::2], words[1::2])} == \
        rtl_parameters(Design())
