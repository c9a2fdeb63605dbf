import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import DITHER_AMPLITUDE, Loop, dither_threshold, lfsr_bits, simulate
from model.modulator import BOLTZMANN, KELVIN, FlickerNoise, Modulator
from model.params import Params
from tools.measure import sndr_db

LOOP = Loop()
RL = 78e3
FS = 1 / LOOP.ts
BAND = 4e3
SETTLE = 2048
TONE_CLOCKS = 2**18  # 64 periods of 1 kHz
WEIGHTS = (1.0e-3, 2.6e-3, 3.9e-3, 0.7e-3, 1.3e-3, 2.2e-3, 0.9e-3, 4.4e-3)


def ideal(**changes):
    """Params of model/loop.py's nominal loop, with no offsets, cubic term or noise."""
    params = Params(temp=27.0, r1=LOOP.r1, rl=RL, r2x=LOOP.r2 - RL, c1=LOOP.c1, cf1=LOOP.cf1, c2=LOOP.c2,
                    cf2=LOOP.cf2, g1=LOOP.g1, g3=0.0, g1_offset=0.0, trim_weights=(0.0,) * 8, test_shift=0.0,
                    comparator_offset=0.0, dither=DITHER_AMPLITUDE, thermal=0.0, flicker=0.0)
    return replace(params, **changes)


def mean_at(params, vin, clocks=2**16, **options):
    count = SETTLE + clocks
    modulator = Modulator(params, noise=False)
    bs = modulator.run(np.full(count, vin), lfsr_bits(count), **options)
    return 2 * bs[SETTLE:].mean() - 1


def tone_sndr(params, seeds=4):
    """SNDR of a 0.3 V 1 kHz tone, from the noise power averaged over a few noise seeds."""
    count = SETTLE + TONE_CLOCKS
    vin = 0.3 * np.sin(2 * np.pi * 1e3 * np.arange(count) * params.ts)
    ratios = []
    for seed in range(seeds):
        bs = Modulator(params, seed=seed).run(vin, lfsr_bits(count))
        ratios.append(10 ** (-sndr_db(bs[SETTLE:], FS, 1e3, BAND) / 10))
    return -10 * math.log10(np.mean(ratios))


def band_power(record, ts, low, high, segment=2**18):
    """One-sided power of a record between low and high, from averaged periodograms."""
    segments = record[: record.size // segment * segment].reshape(-1, segment)
    spectrum = np.mean(np.abs(np.fft.rfft(segments - segments.mean(axis=1, keepdims=True), axis=1))**2, axis=0)
    density = 2 * spectrum * ts / segment
    frequency = np.fft.rfftfreq(segment, ts)
    inside = (frequency > low) & (frequency <= high)
    return density[inside].sum() / (segment * ts), frequency, density


# IDEAL LOOP

@pytest.mark.parametrize("vin", [-0.3, 0.05, 0.4])
def test_ideal_modulator_is_the_loop(vin):
    count = SETTLE + 8192
    bs = Modulator(ideal(), noise=False).run(np.full(count, vin), lfsr_bits(count))
    trace = simulate(LOOP, np.full(count, vin), dither_threshold(count, DITHER_AMPLITUDE))
    assert np.array_equal(bs, (trace.d > 0).astype(np.int8))
    assert 2 * bs[SETTLE:].mean() - 1 == pytest.approx(LOOP.ideal_mean(vin), abs=2e-3)


def test_coefficients_as_the_loop():
    params = ideal()
    assert params.r2 == pytest.approx(LOOP.r2)
    for name in ("a1", "k1", "a2", "k2", "eps"):
        assert getattr(params, name) == pytest.approx(getattr(LOOP, name), rel=1e-12)


# DECISION AND UPDATE

def test_decision_and_update():
    params = ideal(g3=-300.0, g1_offset=0.4e-3, comparator_offset=0.2e-3, dither=-0.5e-3, trim_weights=WEIGHTS,
                   test_shift=-0.3e-3)
    count = 1024
    vin = 0.4 * np.sin(2 * np.pi * np.arange(count) / 256)
    p = lfsr_bits(count).astype(float)
    modulator = Modulator(params, noise=False)
    modulator.start(v1=3e-3, v2=-2e-3)
    bs = modulator.run(vin, p, code=133, states=True)
    v1, v2 = modulator.v1, modulator.v2

    previous = np.concatenate(([0.0], p[:-1]))
    assert v1[0] == 3e-3 and v2[0] == -2e-3
    assert np.array_equal(bs, (v2 + 0.2e-3 - 0.5e-3 * (p - previous) >= 0).astype(np.int8))

    d = 2.0 * bs - 1
    shift = 0.4e-3 + WEIGHTS[0] + WEIGHTS[2]
    v = v1[:-1] + shift
    v1_next = (1 - params.a1 * (1 + params.k1)) * v1[:-1] + params.a1 * (vin[:-1] - params.k1 * d[:-1] * 0.9)
    v2_next = ((1 - params.a2 * (1 + params.k2)) * v2[:-1]
               + params.a2 * (params.g1 * v - 300.0 * v**3 - params.k2 * d[:-1] * 0.9))
    assert v1[1:] == pytest.approx(v1_next, rel=1e-12, abs=1e-15)
    assert v2[1:] == pytest.approx(v2_next, rel=1e-12, abs=1e-15)


def test_blocks_continue_the_record():
    params = ideal(thermal=4e-15, flicker=1e-12, dither=-0.5e-3)
    count = 5000
    vin = 0.3 * np.sin(2 * np.pi * np.arange(count) / 700)
    p = lfsr_bits(count)

    whole = Modulator(params, seed=5)
    bs = whole.run(vin, p, states=True)
    parts = Modulator(params, seed=5)
    pieces = [parts.run(vin[a:b], p[a:b], states=True) for a, b in ((0, 1), (1, 1700), (1700, count))]
    assert np.array_equal(np.concatenate(pieces), bs)
    assert parts.v1[-1] == whole.v1[-1]


def test_seed_repeats_and_noise_moves_bits():
    params = ideal(thermal=4e-15, flicker=1e-12)
    count = 4096
    vin = np.full(count, 0.1)
    p = lfsr_bits(count)
    first = Modulator(params, seed=3).run(vin, p)
    assert np.array_equal(Modulator(params, seed=3).run(vin, p), first)
    assert not np.array_equal(Modulator(params, seed=4).run(vin, p), first)
    assert not np.array_equal(Modulator(params, noise=False).run(vin, p), first)


@pytest.mark.parametrize("vin, dith", [(np.zeros(10), np.zeros(9)), (np.zeros(10), np.full(10, 2)),
                                       (np.full(10, np.nan), np.zeros(10))])
def test_bad_input_fails(vin, dith):
    with pytest.raises(ValueError):
        Modulator(ideal(), noise=False).run(vin, dith)


# TRIM AND TEST MODE

def null(params, code, guess, span=2e-3):
    low = mean_at(params, guess - span, code=code)
    high = mean_at(params, guess + span, code=code)
    return guess - span - low * 2 * span / (high - low)


@pytest.mark.parametrize("code, bits", [(128, ()), (133, (0, 2)), (127, (0, 1, 2, 3, 4, 5, 6, -7)), (2, (1, -7))])
def test_trim_code_moves_the_null(code, bits):
    params = ideal(g1_offset=0.2e-3, trim_weights=WEIGHTS)
    correction = sum(math.copysign(WEIGHTS[abs(bit)], bit if bit else 1) for bit in bits)
    expected = -(1 + params.k1) * (0.2e-3 + correction)
    assert null(params, code, expected) == pytest.approx(expected, abs=40e-6)


def test_test_mode_shorts_the_input_and_shifts():
    params = ideal(test_shift=3e-3, trim_weights=WEIGHTS)
    expected = params.ideal_mean((1 + params.k1) * 3e-3)
    assert mean_at(params, 0.4, test=True) == pytest.approx(expected, abs=1e-4)
    assert mean_at(params, -0.4, test=True) == pytest.approx(expected, abs=1e-4)
    assert mean_at(params, 0.0) == pytest.approx(0.0, abs=1e-4)


# NOISE

def test_white_input_noise_density():
    thermal = 4e-15
    modulator = Modulator(ideal(thermal=thermal), seed=11)
    record = modulator.input_noise(2**22)
    power = band_power(record, LOOP.ts, 0, BAND)[0]
    assert power == pytest.approx(thermal * BAND, rel=0.04)


def test_input_noise_sets_the_sndr():
    # 63 uVrms in band against a 0.3 V tone, well above the loop's quantization noise
    thermal = 1e-12
    bins = TONE_CLOCKS * BAND / FS - 16  # sndr_db leaves out the tone's and DC's bins
    expected = 10 * math.log10(0.3**2 / 2 / (thermal * bins * FS / TONE_CLOCKS))
    assert tone_sndr(ideal(thermal=thermal)) == pytest.approx(expected, abs=0.6)


def test_share_noise_is_kt_over_c():
    # The switched Cf1 is a resistor Ts/Cf1, which refers to 8 kT R1 k1 at the input
    params = ideal(temp=1e5)
    kt = BOLTZMANN * (1e5 + KELVIN)
    density = 8 * kt * params.r1 * params.k1
    bins = TONE_CLOCKS * BAND / FS - 16
    expected = 10 * math.log10(0.3**2 / 2 / (density * bins * FS / TONE_CLOCKS))
    assert tone_sndr(params) == pytest.approx(expected, abs=0.6)


def test_flicker_bank_follows_one_over_f():
    bank = FlickerNoise(1e-12, LOOP.ts, np.random.default_rng(0))
    frequency = np.logspace(-1, math.log10(5e3), 40)
    assert bank.density(frequency) * frequency / 1e-12 == pytest.approx(1.0, abs=0.05)


def test_flicker_noise_slope_and_level():
    coefficient = 1e-12
    bank = FlickerNoise(coefficient, LOOP.ts, np.random.default_rng(2))
    _, frequency, density = band_power(bank.draw(2**22), LOOP.ts, 0, BAND)
    edges = np.logspace(math.log10(30), math.log10(3000), 9)
    centres, levels, counts = [], [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        centres.append(math.sqrt(low * high))
        levels.append(np.mean(density[inside] * frequency[inside]))
        counts.append(inside.sum())
    centres, levels = np.array(centres), np.array(levels)
    slope = np.polyfit(np.log10(centres), np.log10(levels / centres), 1, w=np.sqrt(counts))[0]
    assert slope == pytest.approx(-1.0, abs=0.1)
    assert np.average(levels, weights=counts) == pytest.approx(coefficient, rel=0.1)


def test_flicker_noise_down_to_one_hertz():
    # Allan variance of 1/f noise is 2 ln2 times its coefficient at every averaging time; at
    # 0.25 s it weighs 0.3 Hz to 3 Hz. A slower clock keeps the record short.
    coefficient = 1e-12
    ts = 64 * LOOP.ts
    block = int(round(0.25 / ts))
    bank = FlickerNoise(coefficient, ts, np.random.default_rng(4))
    means = bank.draw(513 * block).reshape(513, block).mean(axis=1)
    allan = np.mean(np.diff(means)**2) / 2
    assert allan == pytest.approx(2 * math.log(2) * coefficient, rel=0.25)


def test_flicker_noise_continues_across_draws():
    whole = FlickerNoise(1e-12, LOOP.ts, np.random.default_rng(9)).draw(1000)
    bank = FlickerNoise(1e-12, LOOP.ts, np.random.default_rng(9))
    parts = np.concatenate([bank.draw(count) for count in (1, 15, 17, 300, 667)])
    assert np.array_equal(parts, whole)
