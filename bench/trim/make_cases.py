import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/trim_params.json"
RUNS = ROOT / "build/signoff/dsm.sim.trim/spec/trim"
SEEDS = 3


def run(samples):
    """The trim command at tt, 27 C and 1.8 V; returns {run folder name: parameters}.

    signoff exits non-zero here because offset_drift has no value at 27 C, so the
    parameter files themselves are checked by the caller.
    """
    subprocess.run(["signoff", "sim", "signoff/dsm.toml", "trim", "--corner", "tt", "--samples", str(samples),
                    "--at", "temp=27", "--at", "vdd=1.8"], cwd=ROOT)
    return {path.parent.name: json.loads(path.read_text()) for path in sorted(RUNS.glob("*/params.json"))}


def main():
    typical = run(0)
    seeds = run(SEEDS)
    if len(typical) != 1 or len(seeds) != SEEDS or not all("_sample_" in name for name in seeds):
        sys.exit(f"expected one typical run and {SEEDS} seeds under {RUNS}, found {list(typical) + list(seeds)}")
    sets = [{"name": "tt", "params": next(iter(typical.values()))}]
    sets += [{"name": f"seed {name.rsplit('_', 1)[-1]}", "params": params} for name, params in seeds.items()]
    CASES.write_text(json.dumps({"generator": "python3 bench/trim/make_cases.py (the trim command's block runs "
                                              "at tt, 27 C and 1.8 V)", "sets": sets}, indent=1) + "\n")


if __name__ == "__main__":
    main()
