import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, simulation_cpu
from tools.trim_dac import carry, read_codes

CODES = ["y128low", "y128high", "y127"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    xlow, xhigh, outputs, drift = read_codes(run / "values.txt", CODES)
    emit("settle_uv", drift, 1e6)
    step = carry(xlow, xhigh, outputs["y128low"], outputs["y128high"], outputs["y127"])
    emit("carry_uv", step, 1e6)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
