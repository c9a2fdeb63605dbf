import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.decisions import report
from tools.figures import read_values, emit
from tools.measure import read_wrdata, clock_bits, bitstream_mean, full_scale_error_pct


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(run / "values.txt", ["full_v", "half_v", "ts_s", "nskip", "ncyc", "supply_v"])

    means, against = {}, 0
    for name in ("full", "half"):
        time, (bs,) = read_wrdata(run / f"bs_{name}.txt", 1)
        bits = clock_bits(time, bs, values["ts_s"], values["nskip"], values["ncyc"], values["supply_v"])
        means[name] = bitstream_mean(bits)
        emit(f"{name}_mean", means[name])
        against += report(run / f"strobe_{name}.txt", run / f"strobes_{name}.txt", values["supply_v"],
                          values["ts_s"], f"_{name}")
    emit("full_scale_error_pct", full_scale_error_pct(means["full"], means["half"]))
    emit("decisions_against_preamp", against)


if __name__ == "__main__":
    main()
