import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import read_values, emit
from tools.trim_dac import corrections, dac_figures


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["xlow_v", "xhigh_v", "y128low_v", "y128high_v", "y0_v", "y127_v", "y255_v"]
    values = read_values(run / "values.txt", names)
    correction = corrections(*(values[name] for name in names))
    for name, value in dac_figures(correction).items():
        emit(name, value)


if __name__ == "__main__":
    main()
