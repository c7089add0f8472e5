# ---------------------------------------------------------------------------
# controller_bench.py      cocotb bench of the controller against the model
# ---------------------------------------------------------------------------

import csv
import json
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from loop import CODES, RESET, Design, Inputs, next_state

import stimulus

PERIOD_PS      = 2500
SETTLE_PS      = 100        # after an rst_n fall, before on is read
REPORT_LIMIT   = 10         # mismatches logged for each sequence
SUMMARY        = "summary.json"
MISMATCH_TABLE = "mismatches.csv"
RULES          = ("ramp", "exit", "a", "b", "c", "t", "d")


def thermometer(code):
    return (1 << code) - 1


def read_on(dut):
    value = dut.on.value
    if not value.is_resolvable:
        return None, str(value)
    bits = value.to_unsigned()
    code = bits.bit_length()
    if bits != thermometer(code):
        return None, f"{bits:06x}"
    return bits, str(code)


class Checker:
    def __init__(self, dut, table):
        self.dut = dut
        self.table = table
        self.params = Design().controller
        self.cycles = 0
        self.reset_checks = 0
        self.mismatches = 0
        self.sequences = {}
        self.rules = Counter()
        self.saturated = Counter()

    def compare(self, name, cycle, step, code, kind):
        bits, shown = read_on(self.dut)
        record = self.sequences[name]
        record[kind] += 1
        if bits == thermometer(code):
            return
        self.mismatches += 1
        record["mismatches"] += 1
        inputs = (f"hi={step.hi} lo={step.lo} lo1={step.lo1} lo2={step.lo2} "
                  f"fdr_en={step.fdr_en} rst_n={step.rst_n}")
        if record["mismatches"] <= REPORT_LIMIT:
            self.dut._log.error("mismatch: %s cycle %d (%s) %s model %d rtl %s",
                                name, cycle, kind, inputs, code, shown)
        self.table.writerow((name, cycle, kind, f"{get_sim_time('ns'):.3f}",
                             step.hi, step.lo, step.lo1, step.lo2, step.fdr_en, step.rst_n,
                             code, shown))

    async def pulse(self, name, cycle, step, elapsed):
        start, stop = step.pulse
        await Timer(start - elapsed, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(SETTLE_PS, unit="ps")
        await ReadOnly()
        self.compare(name, cycle, step, RESET.code, "reset_checks")
        await Timer(stop - start - SETTLE_PS, unit="ps")
        self.dut.rst_n.value = 1

    async def run(self, name, sequence, seeded):
        dut = self.dut
        self.sequences[name] = Counter(cycles=0, reset_checks=0, mismatches=0)
        state, level, cycle = RESET, 1, 0
        step = next(sequence)

        while True:
            if step.pulse and not step.rst_n:
                raise ValueError(f"{name}: an rst_n pulse needs rst_n high around it")

            await FallingEdge(dut.clk)
            dut.hi.value = step.hi
            dut.lo.value = step.lo
            dut.lo1.value = step.lo1
            dut.lo2.value = step.lo2
            dut.fdr_en.value = step.fdr_en
            dut.rst_n.value = step.rst_n

            # rst_n falling clears the model at once
            if level and not step.rst_n:
                state = RESET
                await Timer(SETTLE_PS, unit="ps")
                await ReadOnly()
                self.compare(name, cycle, step, state.code, "reset_checks")
            level = step.rst_n

            before_edge = step.pulse and step.pulse[1] < PERIOD_PS // 2
            if before_edge:
                state = RESET
                await self.pulse(name, cycle, step, 0)

            await RisingEdge(dut.clk)
            previous = state.code
            state = next_state(state, Inputs(hi=step.hi, lo=step.lo, lo1=step.lo1,
                                             lo2=step.lo2, rst_n=step.rst_n,
                                             fdr_en=step.fdr_en), self.params)
            await ReadOnly()
            self.compare(name, cycle, step, state.code, "cycles")
            self.count(state, previous, step, seeded)

            if step.pulse and not before_edge:
                state = RESET
                await self.pulse(name, cycle, step, PERIOD_PS // 2)

            cycle += 1
            try:
                step = sequence.send(state)
            except StopIteration:
                break

        record = self.sequences[name]
        self.cycles += record["cycles"]
        self.reset_checks += record["reset_checks"]
        dut._log.info("%-16s %6d cycles %4d reset checks %6d mismatches", name,
                      record["cycles"], record["reset_checks"], record["mismatches"])

    def count(self, state, previous, step, seeded):
        if not seeded:
            return
        self.rules[state.rule or "none"] += 1
        up = state.rule in ("ramp", "b", "c") or (state.rule == "d" and step.lo)
        down = state.rule in ("a", "t", "exit") or (state.rule == "d" and not step.lo)
        if up and previous == CODES:
            self.saturated["full"] += 1
        if down and previous == 0:
            self.saturated["empty"] += 1


@cocotb.test()
async def controller_against_model(dut):
    design = Design()
    built = (int(dut.N_I.value), int(dut.M.value))
    assert built == (design.n_i, design.m), \
        f"RTL built with N_I, M = {built}, model has {(design.n_i, design.m)}"

    dut.rst_n.value = 0
    dut.fdr_en.value = 1
    for name in ("hi", "lo", "lo1", "lo2"):
        getattr(dut, name).value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=True)

    with open(MISMATCH_TABLE, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(("sequence", "cycle", "check", "time_ns", "hi", "lo", "lo1", "lo2",
                        "fdr_en", "rst_n", "model_code", "rtl"))
        checker = Checker(dut, table)

        for directed in stimulus.DIRECTED:
            await checker.run(directed.__name__, directed(design.m), seeded=False)
        for seed in stimulus.SEEDS:
            await checker.run(f"seed_{seed}", stimulus.seeded(seed), seeded=True)

    summary = {
        "n_i": design.n_i, "m": design.m,
        "cycles": checker.cycles, "reset_checks": checker.reset_checks,
        "mismatches": checker.mismatches,
        "sequences": {name: dict(record) for name, record in checker.sequences.items()},
        "seeded_rules": {rule: checker.rules[rule] for rule in RULES},
        "seeded_saturation": {side: checker.saturated[side] for side in ("empty", "full")},
    }
    Path(SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    dut._log.info("compared %d cycles and %d reset checks, %d mismatches",
                  checker.cycles, checker.reset_checks, checker.mismatches)
