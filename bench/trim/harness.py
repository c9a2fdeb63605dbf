import json
from dataclasses import replace
from pathlib import Path

import numpy as np
from cocotb.triggers import Timer

from model.loop import LFSR_PERIOD, lfsr_bits
from model.modulator import Modulator
from model.params import params_from_values

BLOCK = 1024
SETTLE = 1024
COUNT = 65536
WINDOW = SETTLE + COUNT
BITS = 8
HALF = COUNT // 2
LATENCY_LIMIT = 8  # clocks from start to test high

DITHER = np.tile(lfsr_bits(LFSR_PERIOD), 2).astype(np.int8)


def code_bits(code):
    return np.array([(code >> bit) & 1 for bit in range(BITS)])


def correction(params, code):
    """Trim correction at G1's input against code 128."""
    return float(np.dot(params.trim_weights, code_bits(code) - code_bits(128)))


def residual(params, code):
    """Input-referred bitstream offset at a code in normal mode, comparator included."""
    comparator = params.comparator_offset * (1 + params.k2) / params.g1
    return (1 + params.k1) * (params.g1_offset + correction(params, code) + comparator)


def with_offset(params, offset):
    """The parameters with G1's offset set so that code 128 reads this input-referred offset."""
    comparator = params.comparator_offset * (1 + params.k2) / params.g1
    return replace(params, g1_offset=offset / (1 + params.k1) - comparator)


def params_from_json(path):
    return params_from_values(json.loads(Path(path).read_text()))


# BIT SOURCES

class ModelSource:
    """Decisions of the modulator model, input shorted or not as the search's test output says."""

    def __init__(self, params, seed):
        self.model = Modulator(params, seed=seed)
        self.model.start()

    def decide(self, first, dith, code, test):
        vin = np.zeros(dith.size)
        return self.model.run(vin, dith, code=code, test=bool(test))


class ScriptedSource:
    """Bits from a function of the interval index, for the counting checks."""

    def __init__(self, bit_at):
        self.bit_at = bit_at

    def decide(self, first, dith, code, test):
        return np.array([self.bit_at(first + k) for k in range(dith.size)], dtype=np.int8)


# DRIVER

class Driver:
    """Feeds the search a block of bitstream at a time and keeps what it drove.

    Interval n is the time between rising edges n and n+1 after reset; bs shows D[n-1] in it.
    """

    def __init__(self, dut, source):
        self.dut = dut
        self.source = source
        self.failures = []
        self.clock = 0
        self.last_decision = 0
        self.shown = []  # bs shown in each interval
        self.blocks = []  # (first interval, length, code, test, done)

    def check(self, ok, text):
        if not ok:
            self.failures.append(text)
            self.dut._log.error(text)
        return ok

    async def boundary(self):
        await self.dut.block_end.value_change
        await Timer(1, "ns")

    async def reset(self, start_clock=0):
        """Reset, released just after a block boundary so that interval 0 follows."""
        self.dut.start.value = 0
        self.dut.rst_n.value = 0
        await self.boundary()
        await self.boundary()
        self.dut.rst_n.value = 1
        self.clock = start_clock
        self.last_decision = 0

    def _blocks_done(self, length):
        dith = np.array([int(bit) for bit in reversed(str(self.dut.dith_block.value)[-length:])], dtype=np.int8) \
            if length else np.zeros(0, dtype=np.int8)
        test = np.array([int(bit) for bit in reversed(str(self.dut.test_block.value)[-length:])], dtype=np.int8) \
            if length else np.zeros(0, dtype=np.int8)
        return dith, test

    async def run(self, clocks, length=BLOCK, stop=None):
        """Run for about this many clocks in blocks; stop(driver) may end it at a block start."""
        changes = int(self.dut.trim_changes.value)
        end = self.clock + clocks
        while self.clock < end:
            code = int(self.dut.trim.value)
            test = int(self.dut.test.value)
            done = int(self.dut.done.value)
            if stop and stop(self, code, test, done):
                break
            size = min(length(self) if callable(length) else length, end - self.clock)
            first = self.clock
            dith = DITHER[first % LFSR_PERIOD:first % LFSR_PERIOD + size]
            decisions = np.asarray(self.source.decide(first, dith, code, test), dtype=np.int8)
            shown = np.concatenate(([self.last_decision], decisions[:-1])).astype(np.int8)
            self.last_decision = int(decisions[-1])
            self.shown.extend(int(bit) for bit in shown)
            self.blocks.append((first, size, code, test, done))
            self.dut.bs_block.value = int("".join(str(bit) for bit in reversed(shown)), 2)
            self.dut.last.value = size - 1
            self.clock += size
            await self.boundary()

            seen_dith, seen_test = self._blocks_done(size)
            self.check(np.array_equal(seen_dith, dith),
                       f"dith differs from the LFSR sequence in intervals {first} to {first + size - 1}")
            self.check(np.all(seen_test == test), f"test moved inside the block at interval {first}")
        changes = int(self.dut.trim_changes.value) - changes
        self.check(changes == 0, f"trim moved inside a block {changes} times")


# SEARCH

async def search(dut, source, settle_blocks=2, hold_start=False):
    """Start a search and run it to done; returns (driver, code, first interval of the search)."""
    driver = Driver(dut, source)
    await driver.reset()
    await driver.run(settle_blocks * BLOCK)
    dut.start.value = 1

    # Single clocks until test rises, then whole blocks aligned to the search's windows.
    await driver.run(LATENCY_LIMIT, length=1, stop=lambda d, code, test, done: test == 1)
    if not driver.check(int(dut.test.value) == 1, f"test still low {LATENCY_LIMIT} clocks after start"):
        return driver, int(dut.trim.value), 0
    first = driver.clock
    await driver.run(BITS * WINDOW + BLOCK)
    if not hold_start:
        dut.start.value = 0
    check_windows(driver, first)
    return driver, int(dut.trim.value), first


def check_windows(driver, first):
    """Each trial bit kept or cleared by the ones shown in its count window, trim and test on time."""
    shown = np.array(driver.shown, dtype=np.int64)
    states = {block[0]: block[2:] for block in driver.blocks}
    code = 0
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        start = first + index * WINDOW
        trial = code | 1 << bit
        state = states.get(start)
        driver.check(state is not None and state[0] == trial and state[1] == 1,
                     f"bit {bit}: trial code {trial} with test high expected at interval {start}, found {state}")
        ones = int(shown[start + SETTLE:start + WINDOW].sum())
        code = trial if ones <= HALF else code
    end = first + BITS * WINDOW
    state = states.get(end)
    driver.check(state is not None and state == (code, 0, 1),
                 f"final code {code}, test low and done expected at interval {end}, found {state}")
    return code
