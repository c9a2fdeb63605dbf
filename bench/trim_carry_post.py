import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, read_values, simulation_cpu
from tools.trim_dac import carry, settled_outputs

CODES = ["y128low", "y128high", "y127"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    halves = [f"{code}_{half}_v" for code in CODES for half in ("first", "second")]
    values = read_values(run / "values.txt", ["xlow_v", "xhigh_v"] + halves)
    outputs, drift = settled_outputs(values, CODES, values["xlow_v"], values["xhigh_v"], "y128low", "y128high")
    emit("settle_uv", drift, 1e6)
    step = carry(values["xlow_v"], values["xhigh_v"], outputs["y128low"], outputs["y128high"], outputs["y127"])
    emit("carry_uv", step, 1e6)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
