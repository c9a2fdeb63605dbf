import os
import resource
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import signoff_corner
from model.loop import lfsr_bits
from model.modulator import Modulator
from model.params import measure
from bench.decisions import report
from tools.agreement import agreement_pct, control_vector, dither_pwl
from tools.figures import emit, read_values
from tools.measure import bitstream_mean, clock_bits, read_wrdata
from tools.spice_log import check_log

POINTS = {"m075": -0.75, "m025": -0.25, "zero": 0.0, "p025": 0.25, "p075": 0.75}  # share of full scale
TS = 1 / 4.096e6
SKIP = 64
CLOCKS = 576  # SKIP settling clocks and a mean over 512, as in modulator_circuit.spice
DITHER_DELAY = TS / 2 + 25e-9  # bit n comes 25 ns after the rising clk edge at (n - 1/2) TS
DITHER_HIGH, DITHER_LOW = -1.0, 1.0  # rnd levels; rnd at or below zero drives dith high
SIGNALS = 4  # bs, v1, v2, dith in bs.txt
NICENESS = 10

# STROBE BREAKPOINTS
# Corners every gap from 3 ns after each counted strobe, in sources of four corners each, the form
# of bench/strobe_steps.spice. Each corner's gap is the widest at which one circuit at xin 0 took no
# decision against the preamp beyond the kick (design notes, "Strobe gap, solver and gating for
# model_agree, timed"): 0.6 ns at tt (0.8 ns took one on 22 mV) and 1 ns at ss_cold (1.6 ns took
# 19); ff_hot, whose latch is fastest, keeps 0.4 ns (0.6 ns took 7). Each window ends 3 to 6 ns
# past the slowest decision of the corner's 2560 in the clean-clone run CI-4 (18.6, 24.3 and
# 13.8 ns): 21.6 ns at tt, 30 ns at ss_cold and 17 ns at ff_hot.
STROBE_FROM = 3e-9
STROBE = {"tt": (0.6e-9, 8), "ss_cold": (1.0e-9, 7), "ff_hot": (0.4e-9, 9)}  # gap, sources

running = set()
lock = threading.Lock()
stopping = threading.Event()


# TRANSISTOR SIDE

def strobe_sources(gap, sources, first=STROBE_FROM):
    """Idle PULSE sources whose corners fall every gap from first after each strobe of the
    counted clocks: four corners a source, a period of one clock."""
    if not gap > 0 or sources < 1:
        raise ValueError(f"strobe grid: gap {gap} s and {sources} sources")
    lines = [".param strobe_start={nskip*ts}"]
    for source in range(sources):
        delay = first + 4 * source * gap
        lines.append(f"vbp{source} bp{source} 0 pulse(0 1 {{strobe_start+{delay:.6g}}} {gap:.6g} {gap:.6g} "
                     f"{gap:.6g} {{ts}})")
    return lines


def corner_strobe(corner):
    """The strobe grid of a locked corner; another corner has none and fails."""
    if corner not in STROBE:
        raise ValueError(f"no strobe grid for corner {corner!r}; the grids are set for {', '.join(STROBE)}")
    return strobe_sources(*STROBE[corner])


def write_deck(folder, xin, bits, header, netlist, strobe=()):
    times, levels = dither_pwl(bits, TS, DITHER_DELAY, DITHER_HIGH, DITHER_LOW)
    points = np.column_stack((times, levels)).ravel()
    lines = [
        f"dsm model agreement, whole circuit at xin = {xin:g}",
        f".include {header}",
        f".include {netlist}",
        f".param xin={xin:g}",
        "",
        "* DITHER FROM THE LFSR",
        ".control",
        *control_vector("dither_pwl", points),
        "alter @vrnd[pwl] = dither_pwl",
        ".endc",
        "",
        f".include {ROOT / 'bench/model_agree_circuit.spice'}",
        *(["", "* STROBE BREAKPOINTS, this corner's grid (bench/model_agree.py)", *strobe] if strobe else []),
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("bs.txt", "strobe.txt", "values.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "agree.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder):
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log, lock:
        if stopping.is_set():
            raise RuntimeError(f"{folder.name}: not started, another run failed")
        # The five circuits run at a lower priority than signoff's other runs, so that a long run
        # started late, such as full_scale's, is not slowed to a fifth of a core and left alone at the end.
        process = subprocess.Popen(["ngspice", "-b", "agree.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, preexec_fn=lambda: os.nice(NICENESS))
        running.add(process)
    try:
        code = process.wait()
    finally:
        with lock:
            running.discard(process)
    wall = time.monotonic() - start
    if code != 0:
        raise RuntimeError(f"{folder.name}: ngspice exited with {code}, see {folder / 'ngspice.log'}")
    check_log(folder / "ngspice.log")
    return wall


def simulate_all(folders, workers):
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = {point: pool.submit(simulate, folder) for point, folder in folders.items()}
    try:
        wait(futures.values(), return_when=FIRST_EXCEPTION)
        failed = [future for future in futures.values() if future.done() and future.exception()]
        if failed:
            raise failed[0].exception()
        return {point: future.result() for point, future in futures.items()}
    except BaseException:
        stop_all()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def stop_all():
    with lock:
        stopping.set()
        for process in running:
            if process.poll() is None:
                process.terminate()


def read_circuit(folder):
    values = read_values(folder / "values.txt", ["vin_v", "ts_s", "nskip", "ncyc", "supply_v"])
    if not np.isclose(values["ts_s"], TS, rtol=1e-9) or values["nskip"] != SKIP or values["ncyc"] != CLOCKS:
        raise ValueError(f"{folder.name}: the deck's clock or window differs from the dither's")
    time_points, (bs, _, v2, _) = read_wrdata(folder / "bs.txt", SIGNALS)
    bits = clock_bits(time_points, bs, TS, SKIP, CLOCKS, values["supply_v"])
    against, extra = report(folder / "strobe.txt", folder / "strobes.txt", values["supply_v"], TS, SKIP, CLOCKS,
                            f"_{folder.name}")
    return values["vin_v"], bitstream_mean(bits), float(v2[0]), against, extra


# MODEL SIDE

def model_mean(params, vin, dither, v1=0.0, v2=0.0):
    # The transient has no noise, so neither has the model.
    modulator = Modulator(params, noise=False)
    modulator.start(v1, v2)
    bs = modulator.run(np.full(CLOCKS, vin), dither)
    return bitstream_mean(bs[SKIP:CLOCKS])


def start_shift_counts(params, vin, dither, v2):
    """Largest change of the model's count when its start moves by one share of either integrator."""
    share1 = params.dvref * params.cf1 / (params.c1 + params.cf1)
    share2 = params.dvref * params.cf2 / (params.c2 + params.cf2)
    base = model_mean(params, vin, dither, 0.0, v2)
    moved = [model_mean(params, vin, dither, dv1, v2 + dv2)
             for dv1, dv2 in ((share1, 0), (-share1, 0), (0, share2), (0, -share2))]
    return max(abs(mean - base) for mean in moved) * (CLOCKS - SKIP) / 2


# MAIN

def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    # One circuit a core that this run may use; MODEL_AGREE_WORKERS holds it lower still
    cores = len(os.sched_getaffinity(0))
    workers = int(os.environ.get("MODEL_AGREE_WORKERS", min(len(POINTS), cores)))
    if not 1 <= workers <= len(POINTS):
        raise ValueError(f"MODEL_AGREE_WORKERS: 1 to {len(POINTS)}")
    # make agree_resolved puts the strobe breakpoints into the circuits
    resolved = os.environ.get("MODEL_AGREE_STROBE_STEPS", "0")
    if resolved not in ("0", "1"):
        raise ValueError("MODEL_AGREE_STROBE_STEPS: 0 or 1")
    strobe = corner_strobe(os.environ.get("SIGNOFF_CORNER", "")) if resolved == "1" else ()
    start = time.monotonic()

    # The block runs come first, so that a failed measurement stops the bench early.
    params = measure(run / "params", signoff_corner())
    g1_start = params.g1 * params.g1_offset + params.g3 * params.g1_offset**3
    print(f"block parameters measured in {time.monotonic() - start:.0f} s; "
          f"G1 gives {g1_start * 1e3:.3f} mV with int1 at zero", file=sys.stderr)

    dither = lfsr_bits(CLOCKS)
    folders = {point: run / point for point in POINTS}
    for point, xin in POINTS.items():
        write_deck(folders[point], xin, dither, header, netlist, strobe)
    walls = simulate_all(folders, workers)

    # Both sides start with int1 at zero, from the deck's .ic, and int2 where the operating point
    # left it, at G1's output. Bit n of the record is the decision at the falling clk edge n TS,
    # which acts in the phase 2 of the same clock, as the model's D[n] does on v1[n+1] and
    # v2[n+1]; bs lags d by half a clock only, so both windows are the same clocks.
    model_means, circuit_means, shifts, against, extra = {}, {}, [], 0, 0
    for point in POINTS:
        vin, circuit_means[point], v2, point_against, point_extra = read_circuit(folders[point])
        against += point_against
        extra += point_extra
        model_means[point] = model_mean(params, vin, dither, 0.0, v2)
        shifts.append(start_shift_counts(params, vin, dither, v2))
        print(f"{point}: vin {vin:g} V, int2 starts at {v2 * 1e3:.3f} mV, ngspice {walls[point]:.0f} s wall",
              file=sys.stderr)

    worst, point = agreement_pct(model_means, circuit_means)
    emit("agreement_pct", worst)
    for name in POINTS:
        emit(f"circuit_mean_{name}", circuit_means[name])
        emit(f"model_mean_{name}", model_means[name])
    emit("start_shift_counts", max(shifts))
    emit("decisions_against_preamp", against)
    emit("extra_evaluations", extra)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst point {point}; {time.monotonic() - start:.0f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations", file=sys.stderr)


def terminate(number, frame):
    stop_all()
    sys.exit(1)


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, terminate)
    main()
