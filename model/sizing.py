from dataclasses import replace

import numpy as np

from model.loop import Loop, dither_threshold, simulate
from tools.measure import sndr_db

FULL_SCALE = 0.6  # V, differential input
BANDWIDTH = 4e3

TONE_FREQUENCY = 1e3
TONE_AMPLITUDE = 0.3
TONE_CLOCKS = 2**18
TONE_SETTLE = 4096
SQNR_MIN_DB = 85
V1_SWING_MAX = 80e-3

SWEEP_STEP = 10e-6
SWEEP_SPAN = 400e-6
SWEEP_CLOCKS = 65536
SWEEP_SETTLE = 1024
TRIM_STEP = 88e-6  # at the input, trim_dac at tt

OVERLOAD_CLOCKS = 4096
OVERLOAD_SETTLE = 2048
OVERLOAD_TOLERANCE = 0.02  # of the bitstream full scale
OVERLOAD_STEP = 0.005  # of FULL_SCALE
OVERLOAD_SPAN = 1.5

# RC CORNERS
# R and C move together with the kit's res and cap corners; G1 from g1_gain and the
# dither step at int2 from comparator_dither, each at that corner.
CORNERS = {
    "tt": dict(scale=1.0, g1=10.25, dither=0.51e-3),
    "ss": dict(scale=1.118, g1=10.0, dither=0.37e-3),
    "ff": dict(scale=0.872, g1=8.3, dither=0.68e-3),
}


def at_corner(loop, scale, g1):
    return replace(loop, r1=loop.r1 * scale, r2=loop.r2 * scale, c1=loop.c1 * scale,
                   c2=loop.c2 * scale, cf1=loop.cf1 * scale, cf2=loop.cf2 * scale, g1=g1)


# TONE

def tone(loop, dither):
    clocks = TONE_SETTLE + TONE_CLOCKS
    time = np.arange(clocks) * loop.ts
    vin = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_FREQUENCY * time)
    trace = simulate(loop, vin, dither_threshold(clocks, dither), states=True)

    d = trace.d[TONE_SETTLE:]
    sqnr = sndr_db(d, 1 / loop.ts, TONE_FREQUENCY, BANDWIDTH)
    swing = np.ptp(trace.v1[TONE_SETTLE:])
    return sqnr, swing


# SHORTED-INPUT SWEEP

def count_sweep(loop, dither):
    """Ones counts over the search's window against small DC inputs, with dither.

    Returns the largest count error referred to the input and the number of inputs
    more than half a trim step from zero whose count has the wrong sign, each with
    the worst input.
    """
    steps = int(round(SWEEP_SPAN / SWEEP_STEP))
    offsets = np.arange(-steps, steps + 1) * SWEEP_STEP
    clocks = SWEEP_SETTLE + SWEEP_CLOCKS
    threshold = np.repeat(dither_threshold(clocks, dither)[:, None], offsets.size, axis=1)
    trace = simulate(loop, np.tile(offsets, (clocks, 1)), threshold)

    ones = np.sum(trace.d[SWEEP_SETTLE:] == 1, axis=0)
    mean = 2 * ones / SWEEP_CLOCKS - 1
    read = mean * loop.k1 * loop.dvref / (1 - loop.eps)
    error = read - offsets
    worst = int(np.argmax(np.abs(error)))

    excess = ones - SWEEP_CLOCKS // 2
    wrong = (np.abs(offsets) > TRIM_STEP / 2) & (np.sign(excess) != np.sign(offsets))
    wrong_inputs = offsets[wrong]
    worst_wrong = wrong_inputs[np.argmax(np.abs(wrong_inputs))] if wrong_inputs.size else None
    return error[worst], offsets[worst], int(wrong.sum()), worst_wrong


# TRIM SEARCH

SEARCH_OFFSETS = 600
SEARCH_SPAN = 1.5e-3
SEARCH_SEED = 7


def search_residual(loop, dither, step=TRIM_STEP):
    """Worst offset left after the 8-bit sign search, over random offsets within the span.

    The search runs in test mode, where the correction sits half a step low, sets each bit
    from the MSB and keeps it unless the ones count exceeds half. Normal mode then reads
    the offset plus the correction of the final code.
    """
    offsets = np.random.default_rng(SEARCH_SEED).uniform(-SEARCH_SPAN, SEARCH_SPAN, SEARCH_OFFSETS)
    code = np.zeros(offsets.size, dtype=int)
    clocks = SWEEP_SETTLE + SWEEP_CLOCKS
    threshold = np.repeat(dither_threshold(clocks, dither)[:, None], offsets.size, axis=1)
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        test_correction = (trial - 128) * step
        trace = simulate(loop, np.tile(offsets + test_correction, (clocks, 1)), threshold)
        ones = np.sum(trace.d[SWEEP_SETTLE:] == 1, axis=0)
        code = np.where(ones - SWEEP_CLOCKS // 2 <= 0, trial, code)
    residual = offsets + (code - 127.5) * step
    worst = int(np.argmax(np.abs(residual)))
    return residual[worst], offsets[worst], np.percentile(np.abs(residual), 90)


# OVERLOAD

def overload(loop):
    fractions = np.arange(0, OVERLOAD_SPAN + OVERLOAD_STEP / 2, OVERLOAD_STEP)
    vin = fractions * FULL_SCALE
    trace = simulate(loop, np.tile(vin, (OVERLOAD_SETTLE + OVERLOAD_CLOCKS, 1)))

    mean = trace.d[OVERLOAD_SETTLE:].mean(axis=0)
    within = np.abs(mean - loop.ideal_mean(vin)) <= OVERLOAD_TOLERANCE
    if within.all():
        return None
    return fractions[max(np.argmin(within) - 1, 0)]


def main():
    nominal = Loop()
    level = 20 * np.log10(TONE_AMPLITUDE / FULL_SCALE)
    print(f"Ideal loop with dither; tone {level:.0f} dBFS {TONE_FREQUENCY / 1e3:g} kHz over {TONE_CLOCKS} clocks, "
          f"SQNR in {BANDWIDTH / 1e3:g} kHz (min {SQNR_MIN_DB} dB), V1 swing (max {V1_SWING_MAX * 1e3:g} mV p-p)")
    print(f"Shorted-input sweep +-{SWEEP_SPAN * 1e6:g} uV in {SWEEP_STEP * 1e6:g} uV steps, {SWEEP_CLOCKS} clocks; "
          f"sign errors counted beyond half a {TRIM_STEP * 1e6:g} uV trim step")

    for name, corner in CORNERS.items():
        loop = at_corner(nominal, corner["scale"], corner["g1"])
        sqnr, swing = tone(loop, corner["dither"])
        fraction = overload(loop)
        error, error_at, wrong, wrong_at = count_sweep(loop, corner["dither"])
        residual, residual_at, tenth = search_residual(loop, corner["dither"])

        print(f"\n{name}: R and C x{corner['scale']:g}, G1 {corner['g1']:g}, dither {corner['dither'] * 1e3:g} mV")
        print(f"  a1 {loop.a1:.5f}  k1 {loop.k1:.3f}  a2 {loop.a2:.5f}  k2 {loop.k2:.3f}  r {loop.r:.2f}  eps {loop.eps:.4f}")
        print(f"  SQNR {sqnr:5.1f} dB  V1 {swing * 1e3:5.1f} mV p-p")
        if fraction is None:
            print(f"  DC within {OVERLOAD_TOLERANCE:.0%} FS of ideal above {OVERLOAD_SPAN:g} of full scale")
        else:
            print(f"  DC within {OVERLOAD_TOLERANCE:.0%} FS of ideal up to {fraction:.3f} of full scale")
        print(f"  count error {error * 1e6:+6.1f} uV at the input, worst at {error_at * 1e6:+.0f} uV")
        where = "" if wrong_at is None else f", worst at {wrong_at * 1e6:+.0f} uV"
        print(f"  sign errors beyond half a step {wrong}{where}")
        print(f"  search residual {residual * 1e6:+6.1f} uV, worst of {SEARCH_OFFSETS} offsets within "
              f"+-{SEARCH_SPAN * 1e3:g} mV, at {residual_at * 1e6:+.0f} uV; "
              f"one offset in ten leaves more than {tenth * 1e6:.1f} uV")


if __name__ == "__main__":
    main()
