import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.decisions import report
from tools.figures import emit, read_values, simulation_cpu
from tools.measure import read_wrdata, clock_bits, bitstream_mean, ideal_mean, mean_error_pct


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_values(run / "values.txt",
                         ["r1_ohm", "cf1_f", "vin_v", "ts_s", "dvref_v", "nskip", "ncyc", "supply_v"])
    time, (bs,) = read_wrdata(run / "bs.txt", 1)
    bits = clock_bits(time, bs, values["ts_s"], values["nskip"], values["ncyc"], values["supply_v"])

    # MEAN AGAINST R1 AND CF1
    measured = bitstream_mean(bits)
    ideal = ideal_mean(values["vin_v"], values["r1_ohm"], values["cf1_f"], values["dvref_v"], values["ts_s"])
    emit("bs_mean", measured)
    emit("ideal_mean", ideal)
    emit("mean_error_pct", mean_error_pct(measured, ideal))

    # DECISIONS AGAINST THE PREAMP
    report(run / "strobe.txt", run / "strobes.txt", values["supply_v"], values["ts_s"], values["nskip"], values["ncyc"])
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
