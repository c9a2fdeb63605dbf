import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import measure_values, signoff_corner
from model.loop import lfsr_bits
from model.modulator import Modulator
from model.params import params_from_values
from tools.measure import sndr_db

TONE_FREQUENCY = 1e3  # 64 periods in the record
TONE_AMPLITUDE = 0.3  # V differential, -6 dBFS
RECORD = 2**18
SETTLE = 4096
BANDWIDTH = 4e3
NOISE_SEED = 20240


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("model_sndr: $SIGNOFF_DIR is not set; run under signoff")
    values = measure_values(Path(run) / "blocks", signoff_corner())
    params = params_from_values(values)
    (Path(run) / "params.json").write_text(json.dumps(params.values(), indent=1) + "\n")

    clocks = SETTLE + RECORD
    time = np.arange(clocks) * params.ts
    vin = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_FREQUENCY * time)
    modulator = Modulator(params, seed=NOISE_SEED, noise=True)
    bs = modulator.run(vin, lfsr_bits(clocks), states=True)

    sndr = sndr_db(bs[SETTLE:], 1 / params.ts, TONE_FREQUENCY, BANDWIDTH)
    swing = np.ptp(modulator.v1[SETTLE:])

    print(f"sndr_db = {sndr:.4f}")
    print(f"g1_in_pp_mv = {swing * 1e3:.4f}")
    for name, value in params.values().items():
        print(f"{name} = {value:.6g}")
    for name in ("g1_small", "g1_fit_residual", "comparator_cin", "noise_fit_error", "comparator_resolution",
                 "dither_asymmetry", "cf1_ac", "cf2_ac", "cf1_level", "cf2_level", "share1_offset", "share2_offset",
                 "share_fit_residual"):
        print(f"{name} = {values[name]:.6g}")
    print(f"k1 = {params.k1:.6g}")
    print(f"k2 = {params.k2:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations", file=sys.stderr)


if __name__ == "__main__":
    main()
