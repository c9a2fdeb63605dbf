import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tools.figures import read_values, emit
from tools.measure import (read_wrdata, sample_at, bits_from_samples, bitstream_mean,
                           ideal_mean, mean_error_pct)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(run / "values.txt",
                         ["r1_ohm", "cf1_f", "vin_v", "ts_s", "dvref_v", "nskip", "ncyc", "supply_v"])
    time, (bs,) = read_wrdata(run / "bs.txt", 1)

    # SAMPLE BS
    # bs moves just after each rising clk edge at (k + 1/2) Ts, so it is read 5 ns before each falling edge.
    ts = values["ts_s"]
    cycles = np.arange(int(values["nskip"]), int(values["ncyc"]))
    bits = bits_from_samples(sample_at(time, bs, (cycles + 1) * ts - 5e-9), values["supply_v"] / 2)

    # MEAN AGAINST R1 AND CF1
    measured = bitstream_mean(bits)
    ideal = ideal_mean(values["vin_v"], values["r1_ohm"], values["cf1_f"], values["dvref_v"], ts)
    emit("bs_mean", measured)
    emit("ideal_mean", ideal)
    emit("mean_error_pct", mean_error_pct(measured, ideal))


if __name__ == "__main__":
    main()
