import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, read_values, simulation_cpu
from tools.measure import interpolate_null
from tools.trim_dac import settled_outputs

HALVES = ["ylow_first_v", "ylow_second_v", "yhigh_first_v", "yhigh_second_v"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(run / "values.txt", ["xlow_v", "xhigh_v"] + HALVES)
    outputs, drift = settled_outputs(values, ["ylow", "yhigh"], values["xlow_v"], values["xhigh_v"], "ylow", "yhigh")
    emit("settle_uv", drift, 1e6)

    # The null is the input that the trim must cancel, so the offset carries the opposite sign.
    null = interpolate_null(values["xlow_v"], outputs["ylow"], values["xhigh_v"], outputs["yhigh"])
    emit("offset_uv", -null, 1e6)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
