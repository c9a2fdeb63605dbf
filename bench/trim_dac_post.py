import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, simulation_cpu
from tools.trim_dac import corrections, dac_figures, read_codes

CODES = ["y128low", "y128high", "y0", "y127", "y255"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    xlow, xhigh, outputs, drift = read_codes(run / "values.txt", CODES)
    emit("settle_uv", drift, 1e6)
    correction = corrections(xlow, xhigh, *(outputs[code] for code in CODES))
    for name, value in dac_figures(correction).items():
        emit(name, value)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
