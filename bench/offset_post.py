import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import read_values, emit
from tools.measure import interpolate_null


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(run / "values.txt", ["xlow_v", "ylow_v", "xhigh_v", "yhigh_v"])

    # The null is the input that the trim must cancel, so the offset carries the opposite sign.
    null = interpolate_null(values["xlow_v"], values["ylow_v"], values["xhigh_v"], values["yhigh_v"])
    emit("offset_uv", -null, 1e6)


if __name__ == "__main__":
    main()
