import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from bench.trim.harness import (BITS, BLOCK, COUNT, SETTLE, WINDOW, Driver, ModelSource, ScriptedSource,
                                residual, search, with_offset)
from model.params import params_from_values

CASES = Path(__file__).resolve().parents[2] / "tests/cases/trim_params.json"
RESIDUAL_LIMIT = 100e-6  # V at the input, the trimmed-offset stretch bound
SPAN_OFFSET = 12e-3  # beyond the trim span, which is at least 10 mV each way
IN_SPAN = [-9.0e-3, -4.5e-3, -0.3e-3, 0.2e-3, 3.3e-3, 8.8e-3]
NEAR_NULL = [-120e-6, -60e-6, 60e-6, 120e-6]


def parameter_sets():
    sets = json.loads(CASES.read_text())["sets"]
    if not sets:
        raise ValueError(f"{CASES}: no parameter sets")
    return {entry["name"]: params_from_values(entry["params"]) for entry in sets}


class Record:
    """Failed checks of every case, written to $TRIM_RESULTS by the last test."""
    misses = []

    @classmethod
    def add(cls, name, failures):
        cls.misses += [f"{name}: {text}" for text in failures]
        path = Path(os.environ["TRIM_RESULTS"])
        path.write_text(json.dumps(cls.misses, indent=1))


class Window:
    """Alternating ones and zeros, so that every count is exactly half, with one bit forced.

    The forced bit is shown at offset `at` of every search window and is set to `value`.
    A decision is shown one clock later, so decision n is the bit shown in interval n+1.
    """

    def __init__(self, at, value):
        self.at = at
        self.value = value
        self.origin = None

    def decide(self, first, dith, code, test):
        if self.origin is None and test:
            self.origin = first
        bits = []
        for n in range(first, first + dith.size):
            offset = (n + 1 - self.origin) % WINDOW if self.origin is not None else n
            bits.append(self.value if offset == self.at else (offset - self.at + 1 - self.value) % 2)
        return bits


async def model_search(dut, name, params, offset=None, seed=1):
    if offset is None:
        offset = residual(params, 128)
    else:
        params = with_offset(params, offset)
    driver, code, _ = await search(dut, ModelSource(params, seed))
    left = residual(params, code)
    failures = list(driver.failures)
    if abs(offset) > 10.5e-3:
        saturated = 255 if offset < 0 else 0
        if code != saturated:
            failures.append(f"offset {offset * 1e3:+.2f} mV beyond the span: code {code}, {saturated} expected")
    elif abs(left) > RESIDUAL_LIMIT:
        failures.append(f"offset {offset * 1e6:+.1f} uV: code {code} leaves {left * 1e6:+.1f} uV")
    dut._log.info(f"{name}: offset {offset * 1e6:+.1f} uV, code {code}, residual {left * 1e6:+.1f} uV")
    Record.add(name, failures)
    return code


# COUNT WINDOW

@cocotb.test()
async def count_window(dut):
    """A count of exactly half keeps the bit, one more clears it, and only the count window counts."""
    cases = [
        ("half", None, 0, 255),
        ("first counted", SETTLE, 1, 0),
        ("last counted", WINDOW - 1, 1, 0),
        ("last settling", SETTLE - 1, 1, 255),
        ("first settling", 0, 1, 255),
    ]
    for name, at, value, expected in cases:
        source = Window(at if at is not None else -1, value)
        driver, code, _ = await search(dut, source)
        failures = list(driver.failures)
        if code != expected:
            failures.append(f"code {code}, {expected} expected")
        Record.add(f"count window, {name}", failures)


# OFFSETS

@cocotb.test()
async def offsets(dut):
    """Offsets across the span and beyond it, on the typical parameters."""
    params = parameter_sets()["tt"]
    for offset in [-SPAN_OFFSET, *IN_SPAN, SPAN_OFFSET]:
        await model_search(dut, f"offset {offset * 1e3:+.2f} mV", params, offset)


@cocotb.test()
async def near_boundaries(dut):
    """Offsets one and two steps' worth from the null of a code."""
    params = parameter_sets()["tt"]
    base = -residual(params, 150) + residual(params, 128)  # code 150 nulls this offset
    for shift in NEAR_NULL:
        await model_search(dut, f"null of code 150 {shift * 1e6:+.0f} uV", params, base + shift)


@cocotb.test()
async def seeds(dut):
    """Parameters of mismatch seeds, each with its own offset, comparator and DAC."""
    for name, params in parameter_sets().items():
        if name != "tt":
            await model_search(dut, name, params, seed=7)


# RESET AND START

@cocotb.test()
async def reset_during_search(dut):
    """Reset part way through the second bit, then a whole search."""
    params = with_offset(parameter_sets()["tt"], 2.0e-3)
    driver, _, _ = await search(dut, ModelSource(params, 3), settle_blocks=1)
    failures = list(driver.failures)

    interrupted = Driver(dut, ModelSource(params, 4))
    await interrupted.reset()
    dut.start.value = 1
    await interrupted.run(WINDOW + 17 * BLOCK)
    await Timer(50, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    state = (int(dut.trim.value), int(dut.test.value), int(dut.done.value))
    if state != (128, 0, 0):
        failures.append(f"reset during a search left trim, test, done at {state}")
    dut.start.value = 0

    driver, code, _ = await search(dut, ModelSource(params, 5))
    failures += driver.failures
    if abs(residual(params, code)) > RESIDUAL_LIMIT:
        failures.append(f"search after reset: code {code} leaves {residual(params, code) * 1e6:+.1f} uV")
    Record.add("reset during a search", failures)


@cocotb.test()
async def start_held(dut):
    """Start held high through the search and after it: one search, then the code holds."""
    params = with_offset(parameter_sets()["tt"], -1.3e-3)
    driver, code, _ = await search(dut, ModelSource(params, 6), hold_start=True)
    await driver.run(2 * WINDOW)
    failures = list(driver.failures)
    after = [(block[2], block[3], block[4]) for block in driver.blocks[-(2 * WINDOW // BLOCK):]]
    if any(state != (code, 0, 1) for state in after):
        failures.append(f"with start held high the search ran again: {sorted(set(after))}")
    dut.start.value = 0
    Record.add("start held high", failures)
