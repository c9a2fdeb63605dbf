import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.decisions import report
from tools.figures import emit, read_values
from tools.measure import bitstream_mean, clock_bits, full_scale_error_pct, read_wrdata
from tools.spice_log import check_log

POINTS = {"full": 1.0, "half": 0.5}  # share of full scale
OUTPUTS = ("bs.txt", "strobe.txt", "values.txt", "ngspice.log")
POLL = 2.0  # s


# DECKS

def write_deck(folder, xin, header, netlist):
    lines = [
        f"dsm full scale against half scale, whole circuit at xin = {xin:g}",
        f".include {header}",
        f".include {netlist}",
        f".param xin={xin:g}",
        f".include {ROOT / 'bench/full_scale_circuit.spice'}",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "full_scale.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# SIMULATION

def simulate_all(folders):
    """Run every deck at once; the first to fail stops the others and raises."""
    processes, logs, walls = {}, {}, {}
    start = time.monotonic()
    try:
        for point, folder in folders.items():
            logs[point] = open(folder / "ngspice.log", "w")
            processes[point] = subprocess.Popen(["ngspice", "-b", "full_scale.sp"], cwd=folder, stdout=logs[point],
                                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while len(walls) < len(processes):
            for point, process in processes.items():
                if point in walls or process.poll() is None:
                    continue
                walls[point] = time.monotonic() - start
                logs[point].close()
                if process.returncode != 0:
                    raise RuntimeError(f"{point}: ngspice exited with {process.returncode}, "
                                       f"see {folders[point] / 'ngspice.log'}")
                check_log(folders[point] / "ngspice.log")
            time.sleep(POLL)
        return walls
    except BaseException:
        stop(processes.values())
        raise
    finally:
        for log in logs.values():
            log.close()


def stop(processes):
    for process in processes:
        if process.poll() is None:
            process.terminate()
    for process in processes:
        try:
            process.wait(timeout=10)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()


# RECORDS

def read_point(folder, name):
    values = read_values(folder / "values.txt", ["vin_v", "fullscale_v", "ts_s", "nskip", "ncyc", "supply_v"])
    time_points, (bs,) = read_wrdata(folder / "bs.txt", 1)
    bits = clock_bits(time_points, bs, values["ts_s"], values["nskip"], values["ncyc"], values["supply_v"])
    mean = bitstream_mean(bits)
    emit(f"{name}_mean", mean)
    against, extra = report(folder / "strobe.txt", folder / "strobes.txt", values["supply_v"], values["ts_s"],
                            values["nskip"], values["ncyc"], f"_{name}")
    return values["vin_v"] / values["fullscale_v"], mean, against, extra


# MAIN

def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    start = time.monotonic()

    folders = {point: run / point for point in POINTS}
    for point, xin in POINTS.items():
        write_deck(folders[point], xin, header, netlist)
    walls = simulate_all(folders)

    means, against, extra = {}, 0, 0
    for point, xin in POINTS.items():
        share, means[point], point_against, point_extra = read_point(folders[point], point)
        if abs(share - xin) > 1e-9:
            raise ValueError(f"{point}: the deck ran at {share:g} of full scale, expected {xin:g}")
        against += point_against
        extra += point_extra
        print(f"{point}: ngspice {walls[point]:.0f} s wall", file=sys.stderr)
    emit("full_scale_error_pct", full_scale_error_pct(means["full"], means["half"]))
    emit("decisions_against_preamp", against)
    emit("extra_evaluations", extra)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{time.monotonic() - start:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations",
          file=sys.stderr)


def terminate(number, frame):
    sys.exit(1)


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, terminate)
    main()
