import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.figures import emit, simulation_cpu
from tools.measure import read_wrdata, integrate_noise


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, (density,) = read_wrdata(run / "inoise.txt", 1)
    emit("noise_uvrms", integrate_noise(frequency, density, 1.0, 4000.0), 1e6)
    simulation_cpu(run / "cpu_s.txt")


if __name__ == "__main__":
    main()
