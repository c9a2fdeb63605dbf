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

DEAD_ZONE_STEP = 10e-6
DEAD_ZONE_SPAN = 400e-6
DEAD_ZONE_CLOCKS = 65536
DEAD_ZONE_SETTLE = 1024

OVERLOAD_CLOCKS = 4096
OVERLOAD_SETTLE = 2048
OVERLOAD_TOLERANCE = 0.02  # of the bitstream full scale
OVERLOAD_STEP = 0.005  # of FULL_SCALE
OVERLOAD_SPAN = 1.5
RC_CORNERS = {"fast": 0.76, "typical": 1.0, "slow": 1.25}


def with_and_without_dither(clocks, lanes):
    """Threshold columns for `lanes` lanes without dither, then `lanes` with it."""
    dither = dither_threshold(clocks)[:, None]
    return np.hstack([np.zeros((clocks, lanes)), np.repeat(dither, lanes, axis=1)])


def longest_run(values):
    best = run = 1
    for previous, value in zip(values[:-1], values[1:]):
        run = run + 1 if value == previous else 1
        best = max(best, run)
    return best


# TONE

def tone(loop):
    clocks = TONE_SETTLE + TONE_CLOCKS
    time = np.arange(clocks) * loop.ts
    vin = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_FREQUENCY * time)
    trace = simulate(loop, np.column_stack([vin, vin]), with_and_without_dither(clocks, 1), states=True)

    d = trace.d[TONE_SETTLE:]
    v1 = trace.v1[TONE_SETTLE:]
    sqnr = [sndr_db(d[:, lane], 1 / loop.ts, TONE_FREQUENCY, BANDWIDTH) for lane in (0, 1)]
    swing = np.ptp(v1, axis=0)
    return sqnr, swing


# DEAD ZONE

def dead_zone(loop):
    steps = int(round(DEAD_ZONE_SPAN / DEAD_ZONE_STEP))
    offsets = np.arange(-steps, steps + 1) * DEAD_ZONE_STEP
    clocks = DEAD_ZONE_SETTLE + DEAD_ZONE_CLOCKS
    vin = np.tile(np.concatenate([offsets, offsets]), (clocks, 1))
    trace = simulate(loop, vin, with_and_without_dither(clocks, offsets.size))

    ones = np.sum(trace.d[DEAD_ZONE_SETTLE:] == 1, axis=0)
    plain, dithered = ones[:offsets.size], ones[offsets.size:]
    flat = [(longest_run(counts) - 1) * DEAD_ZONE_STEP for counts in (plain, dithered)]
    reversals = int(np.sum(np.diff(dithered) < 0))
    return flat, reversals


# OVERLOAD

def overload(loop, scale):
    corner = replace(loop, r1=loop.r1 * scale)
    fractions = np.arange(0, OVERLOAD_SPAN + OVERLOAD_STEP / 2, OVERLOAD_STEP)
    vin = fractions * FULL_SCALE
    trace = simulate(corner, np.tile(vin, (OVERLOAD_SETTLE + OVERLOAD_CLOCKS, 1)))

    mean = trace.d[OVERLOAD_SETTLE:].mean(axis=0)
    within = np.abs(mean - corner.ideal_mean(vin)) <= OVERLOAD_TOLERANCE
    if within.all():
        return corner.k1, None, None
    last = max(np.argmin(within) - 1, 0)
    return corner.k1, fractions[last], mean[last]


def main():
    loop = Loop()

    print("Coefficients")
    print(f"  a1   {loop.a1:.6f}")
    print(f"  a2   {loop.a2:.6f}")
    print(f"  k1   {loop.k1:.4f}")
    print(f"  k2   {loop.k2:.4f}")
    print(f"  r    {loop.r:.3f}")
    print(f"  eps  {loop.eps:.5f}")

    sqnr, swing = tone(loop)
    level = 20 * np.log10(TONE_AMPLITUDE / FULL_SCALE)
    print(f"\n{level:.0f} dBFS {TONE_FREQUENCY / 1e3:g} kHz tone, {TONE_CLOCKS} clocks, SQNR in {BANDWIDTH / 1e3:g} kHz")
    for label, lane in (("no dither", 0), ("dither", 1)):
        print(f"  {label:<9}  SQNR {sqnr[lane]:5.1f} dB (min {SQNR_MIN_DB})"
              f"  V1 {swing[lane] * 1e3:5.1f} mV p-p (max {V1_SWING_MAX * 1e3:g})")

    flat, reversals = dead_zone(loop)
    print(f"\nDead zone, +-{DEAD_ZONE_SPAN * 1e6:g} uV in {DEAD_ZONE_STEP * 1e6:g} uV steps, {DEAD_ZONE_CLOCKS} clocks")
    print(f"  widest flat stretch, no dither  {flat[0] * 1e6:5.0f} uV")
    print(f"  widest flat stretch, dither     {flat[1] * 1e6:5.0f} uV")
    monotonic = "yes" if reversals == 0 else f"no, {reversals} reversals"
    print(f"  count monotonic with dither     {monotonic}")

    print(f"\nOverload, largest DC input with the mean within {OVERLOAD_TOLERANCE:.0%} FS of ideal")
    for name, scale in RC_CORNERS.items():
        k1, fraction, mean = overload(loop, scale)
        if fraction is None:
            print(f"  {name:<7}  k1 {k1:.3f}  above {OVERLOAD_SPAN:g} of {FULL_SCALE} V")
        else:
            print(f"  {name:<7}  k1 {k1:.3f}  {fraction:.3f} of {FULL_SCALE} V, mean there {mean:.4f}")


if __name__ == "__main__":
    main()
