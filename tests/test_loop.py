import numpy as np
import pytest

from model.loop import LFSR_PERIOD, LFSR_SEED, Loop, dither_threshold, lfsr_bits, lfsr_step, simulate

SETTLE = 2048
AVERAGE = 8192


# DC TRANSFER

def test_dc_mean_follows_ideal():
    loop = Loop()
    vin = np.array([-0.45, -0.2, 0.05, 0.3, 0.5])
    trace = simulate(loop, np.tile(vin, (SETTLE + AVERAGE, 1)))
    mean = trace.d[SETTLE:].mean(axis=0)
    assert mean == pytest.approx(loop.ideal_mean(vin), abs=2e-3)


def test_dc_mean_with_dither():
    loop = Loop()
    vin = np.array([-0.3, 0.15, 0.4])
    clocks = SETTLE + AVERAGE
    trace = simulate(loop, np.tile(vin, (clocks, 1)), dither_threshold(clocks))
    mean = trace.d[SETTLE:].mean(axis=0)
    assert mean == pytest.approx(loop.ideal_mean(vin), abs=2e-3)


def test_coefficients():
    loop = Loop(g1=10.0)
    assert loop.k1 == pytest.approx(0.99, abs=2e-3)
    assert loop.k1 * loop.dvref == pytest.approx(0.891, abs=2e-3)
    assert loop.a1 == pytest.approx(0.00985, abs=1e-5)
    assert loop.k2 == pytest.approx(0.200, abs=1e-3)
    assert loop.eps == pytest.approx(0.0402, abs=2e-4)
    assert loop.a2 == pytest.approx(0.00490, abs=1e-5)


# DECISION TIMING

def test_decision_acts_one_clock_later():
    loop = Loop()
    clocks = 1024
    vin = 0.4 * np.sin(2 * np.pi * np.arange(clocks) / 256)
    threshold = dither_threshold(clocks)
    trace = simulate(loop, vin, threshold, states=True)
    d, v1, v2 = trace.d, trace.v1, trace.v2

    assert np.array_equal(d, np.where(v2 + threshold >= 0, 1, -1))

    feedback = d[:-1] * loop.dvref
    v1_next = (1 - loop.a1 * (1 + loop.k1)) * v1[:-1] + loop.a1 * (vin[:-1] - loop.k1 * feedback)
    v2_next = (1 - loop.a2 * (1 + loop.k2)) * v2[:-1] + loop.a2 * (loop.g1 * v1[:-1] - loop.k2 * feedback)
    assert v1[1:] == pytest.approx(v1_next, rel=1e-12, abs=1e-15)
    assert v2[1:] == pytest.approx(v2_next, rel=1e-12, abs=1e-15)


# LFSR AND DITHER

def test_lfsr_period():
    state = lfsr_step(LFSR_SEED)
    steps = 1
    while state != LFSR_SEED and steps <= 1 << 16:
        state = lfsr_step(state)
        steps += 1
    assert steps == LFSR_PERIOD == 65535

    bits = lfsr_bits(LFSR_PERIOD + 256)
    assert np.array_equal(bits[LFSR_PERIOD:], bits[:256])


def test_lfsr_first_bits():
    expected = [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1,
                0, 1, 0, 0, 0, 1, 0, 0]
    assert lfsr_bits(24).tolist() == expected


def test_lfsr_taps():
    p = lfsr_bits(4096).astype(int)
    n = np.arange(4096 - 16)
    assert np.array_equal(p[n + 16], p[n] ^ p[n + 2] ^ p[n + 3] ^ p[n + 5])


def test_dither_steps():
    amplitude = 2e-3
    threshold = dither_threshold(4096, amplitude)
    p = lfsr_bits(4096).astype(int)

    assert set(np.unique(threshold).tolist()) == {-amplitude, 0.0, amplitude}
    assert threshold[0] == amplitude * p[0]
    assert threshold[1:] == pytest.approx(amplitude * np.diff(p), abs=1e-15)
