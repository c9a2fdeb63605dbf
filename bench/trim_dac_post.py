import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, read_values, simulation_cpu
from tools.trim_dac import corrections, dac_figures, settled_outputs

CODES = ["y128low", "y128high", "y0", "y127", "y255"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    halves = [f"{code}_{half}_v" for code in CODES for half in ("first", "second")]
    values = read_values(run / "values.txt", ["xlow_v", "xhigh_v"] + halves)
    outputs, drift = settled_outputs(values, CODES, values["xlow_v"], values["xhigh_v"], "y128low", "y128high")
    emit("settle_uv", drift, 1e6)
    correction = corrections(values["xlow_v"], values["xhigh_v"], *(outputs[code] for code in CODES))
    for name, value in dac_figures(correction).items():
        emit(name, value)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
