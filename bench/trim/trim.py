import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.trim.run import simulate
from model.blocks import TRIM_NAMES, Corner
from model.params import measure, params_from_values
from tools.figures import LINE, emit, read_values
from tools.measure import interpolate_null
from tools.trim_dac import settled_outputs

TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_POINT = (TRIM_TEMP, TRIM_VDD)
DRIFT_POINTS = ((0, 1.71), (0, 1.89), (85, 1.71), (85, 1.89))  # C, V
POINTS = (TRIM_POINT, *DRIFT_POINTS)
PROCESSES = 2  # ngspice at once in one run, because signoff already runs one bench a core
BITS = 8
LOOP_SETTLE = 32  # clocks ahead of the window
SHOT = 16  # clocks of int1's two drift windows in loop_start
HALVES = ["ylow_first_v", "ylow_second_v", "yhigh_first_v", "yhigh_second_v"]
XLOW = -1e-3  # V, the inputs of loop_start's drift runs
XHIGH = 1e-3
DAC_NAMES = ["g1", "k1", *[f"trim_weight_{bit}" for bit in range(BITS)], "test_shift", "gzero", "mean_low", "mean_high", "settle_clocks"]
GTHEV = "(v(g1p)-v(g1n))*(1+$ratio) - $ratio*(v(int2p)-v(int2n))"
POINT_NAMES = ["xlow_v", "xhigh_v", *HALVES, "point_temp", "point_vdd"]
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", re.MULTILINE)


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced; the seed and models stay."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise ValueError(f"header: found {temps} .temp and {supplies} .param vdd lines, one of each expected")
    return text


def point_name(temp, vdd):
    """offset_0c_1v71 for 0 C and 1.71 V."""
    return f"offset_{temp:g}c_{vdd:g}".replace(".", "v")


def code_params(code):
    return "\n".join(f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(BITS))


# DECKS
# Every deck holds the same circuit in the same order, so one seed draws the same mismatch in each.
# The header is written into the deck, so that the decks of one run differ in what they change.

def deck(header, netlist, control, start="loop_start.spice", title="trim"):
    """A loop-filter deck from the header's text; start names the file that sets the loop's start
    state (bench/loop_state.spice takes it from parameters that the control section sets)."""
    return f"""* {title}
{header.rstrip()}
.include {netlist}
.param vdiff=-1m nsettle={LOOP_SETTLE} nshot={SHOT} navg=32
.include {ROOT}/bench/offset_circuit.spice
.include {ROOT}/bench/trim_code.spice
.include {ROOT}/bench/{start}
.csparam nsettlec={{nsettle}} navgc={{navg}} vdiffc={{vdiff}}

.control
set num_threads=1
{control}
.endc
.end
"""


def null_control():
    """The offset method: G1's Thevenin output averaged at -1 mV and +1 mV, each window in halves.

    ngspice's own temperature and supply are printed with the figures.
    """
    return """echo point_temp = $temp
let point_vdd = @vdd[dc]
print point_vdd
let t0 = $settle*tsc
let tm = ($settle+navgc/2)*tsc
let t1 = ($settle+navgc)*tsc
set t0 = $&t0
set tm = $&tm
set t1 = $&t1
alterparam vdiff = -1m
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran ylowa avg g1d from=$t0 to=$tm
meas tran ylowb avg g1d from=$tm to=$t1
set ylowa = $&ylowa
set ylowb = $&ylowb
alterparam vdiff = 1m
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran yhigha avg g1d from=$t0 to=$tm
meas tran yhighb avg g1d from=$tm to=$t1
let xlow_v = -1m
let xhigh_v = 1m
let ylow_first_v = $ylowa
let ylow_second_v = $ylowb
let yhigh_first_v = yhigha
let yhigh_second_v = yhighb
print xlow_v
print xhigh_v
print ylow_first_v
print ylow_second_v
print yhigh_first_v
print yhigh_second_v"""


def point_decks(header, netlist, code):
    """The offset deck at each point, by (temp, vdd), from the run's own header text."""
    control = code_params(code) + "\n" + null_control()
    return {point: deck(header_at(header, *point), netlist, control) for point in POINTS}


def dac_control(values):
    """G1's Thevenin output at t = 0, int1 held, at code 128, with each bit toggled and in test mode,
    and int1's mean from loop_start's drift runs at -1 mV and +1 mV."""
    lines = []

    def level(name, changes, restore):
        lines.extend([*changes, "reset", "tran 0.1n 1n", f"let gthev = {GTHEV}", f"let {name} = gthev[0]",
                      f"set {name} = $&{name}", *restore])

    level("gmid", [], [])
    for bit in range(BITS):
        value = 0 if bit == 7 else 1
        level(f"gbit{bit}", [f"alterparam b{bit} = {value}"], [f"alterparam b{bit} = {1 - value}"])
    level("gtest", ["alterparam testbit = 1"], ["alterparam testbit = 0"])
    lines.append("let g1 = $ggain")
    lines.append("let k1 = $k1")
    for bit in range(BITS):
        sign = "-" if bit == 7 else ""
        lines.append(f"let trim_weight_{bit} = {sign}($gbit{bit} - $gmid)/$ggain")
    lines.append("let test_shift = ($gtest - $gmid)/$ggain")
    lines.append("let gzero = $gzero")
    lines.append("let mean_low = $meanlow")
    lines.append("let mean_high = $meanhigh")
    lines.append("let settle_clocks = $settle")
    lines.append(f"print {' '.join(DAC_NAMES)} > {values}")
    return "\n".join(lines)


def nulls(found):
    """G1's null at the input in V, from G1's Thevenin output at t = 0 at code 128.

    The first takes int1's mean as vdiff/(1+k1) from the replicas. The second takes it from
    loop_start's drift runs, which also see the switches' charge.
    """
    at_int1 = -found["gzero"] / found["g1"]
    replicas = at_int1 * (1 + found["k1"])
    drift = interpolate_null(XLOW, found["mean_low"] - at_int1, XHIGH, found["mean_high"] - at_int1)
    return replicas, drift


def search_null(found):
    """The null that the search starts from: the drift runs' unless loop_start found them disturbed."""
    replicas, drift = nulls(found)
    return drift if found["settle_clocks"] == LOOP_SETTLE else replicas


def pool_size(limit):
    """Workers for a pool of at most limit, one a core that this run may use."""
    return max(1, min(limit, len(os.sched_getaffinity(0))))


# RUNS

class Stopped(RuntimeError):
    pass


class Simulations:
    """The ngspice processes of one run: at most slots at once, and the first failure stops the rest."""

    def __init__(self, slots, command=("ngspice", "-b")):
        self.slots = threading.BoundedSemaphore(slots)
        self.stop = threading.Event()
        self.command = tuple(command)
        self.failure = None
        self.lock = threading.Lock()

    def run(self, folder, name, text):
        """Run one deck from the project's root, so that the benches' own includes resolve; its log."""
        path = folder / f"{name}.sp"
        path.write_text(text)
        log = folder / f"{name}.log"
        while not self.slots.acquire(timeout=0.1):
            if self.stop.is_set():
                raise Stopped(f"{name}: stopped, another simulation of the run failed")
        try:
            if self.stop.is_set():
                raise Stopped(f"{name}: stopped, another simulation of the run failed")
            start = time.monotonic()
            with open(log, "w") as out:
                process = subprocess.Popen([*self.command, str(path)], cwd=ROOT, stdout=out,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                try:
                    usage = self.reap(process, os.WNOHANG)
                    while usage is None:
                        if self.stop.wait(0.1):
                            raise Stopped(f"{name}: stopped, another simulation of the run failed")
                        usage = self.reap(process, os.WNOHANG)
                finally:
                    if process.returncode is None:
                        process.kill()
                        self.reap(process, 0)
        finally:
            self.slots.release()
        found = TROUBLE.findall(log.read_text(errors="replace"))
        if process.returncode or found:
            raise RuntimeError(f"ngspice {name} failed (exit {process.returncode}); see {log}")
        print(f"{name}: {usage.ru_utime + usage.ru_stime:.0f} s CPU, {time.monotonic() - start:.0f} s wall",
              file=sys.stderr)
        return log

    @staticmethod
    def reap(process, options):
        """The process's own resource use once it has ended, else None.

        os.wait4 reaps it here, so that each deck's CPU is its own; Popen is then told the exit code.
        """
        pid, status, usage = os.wait4(process.pid, options)
        if not pid:
            return None
        process.returncode = os.waitstatus_to_exitcode(status)
        return usage

    def together(self, *calls):
        """Each call in a thread of its own, and their results; the first failure stops the others and is raised."""
        def guarded(call):
            try:
                return call()
            except BaseException as error:
                with self.lock:
                    if self.failure is None:
                        self.failure = error
                self.stop.set()
                raise

        with ThreadPoolExecutor(len(calls)) as pool:
            futures = [pool.submit(guarded, call) for call in calls]
        if self.failure is not None:
            raise self.failure
        return [future.result() for future in futures]


def log_values(path, names):
    """Values printed as "name = number" in an ngspice log, each exactly once."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise ValueError(f"{path}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def point_offset(log, temp, vdd):
    """Offset at the input by the specification's method, V, and the halves' largest difference."""
    found = log_values(log, POINT_NAMES)
    if abs(found["point_temp"] - temp) > 1e-6 or abs(found["point_vdd"] - vdd) > 1e-6:
        raise RuntimeError(f"{log}: ngspice ran at {found['point_temp']:g} C and {found['point_vdd']:g} V, "
                           f"not {temp:g} C and {vdd:g} V")
    outputs, settle = settled_outputs(found, ["ylow", "yhigh"], found["xlow_v"], found["xhigh_v"], "ylow", "yhigh")
    null = interpolate_null(found["xlow_v"], outputs["ylow"], found["xhigh_v"], outputs["yhigh"])
    return -null, settle


def measure_points(simulations, folder, header, netlist, code):
    """Offset and settling at every point, by (temp, vdd), with the code held."""
    decks = point_decks(header, netlist, code)
    calls = [lambda point=point: simulations.run(folder, point_name(*point), decks[point]) for point in POINTS]
    logs = simulations.together(*calls)
    return {point: point_offset(log, *point) for point, log in zip(POINTS, logs)}


def point_figures(results):
    """Figures in uV from (offset, settle) by point: trimmed_uv, each moved point's offset,
    drift_uv, the change from trimmed_uv of largest magnitude, and settle_uv over every point."""
    trimmed = results[TRIM_POINT][0]
    moved = {point: results[point][0] - trimmed for point in DRIFT_POINTS}
    worst = max(DRIFT_POINTS, key=lambda point: abs(moved[point]))
    figures = {"trimmed_uv": trimmed * 1e6}
    figures.update({f"{point_name(*point)}_uv": results[point][0] * 1e6 for point in DRIFT_POINTS})
    figures["drift_uv"] = moved[worst] * 1e6
    figures["settle_uv"] = max(settle for _, settle in results.values()) * 1e6
    return figures, worst


def main():
    start = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    dvref = float(os.environ["SIGNOFF_DVREF"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(header_at(header, *TRIM_POINT))
    simulations = Simulations(pool_size(PROCESSES))

    # BLOCK PARAMETERS AND DAC AT 27 C AND 1.8 V
    # The comparator, the R and C values and the noise come from the block decks; the seed's
    # null and DAC come from the circuit that the code is then applied to.
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    corner = Corner(trim_header, netlist, TRIM_TEMP, dvref)
    dac_deck = deck(header_at(header, *TRIM_POINT), netlist, dac_control(folder / "dac.values"))
    block_params, _ = simulations.together(
        lambda: measure(blocks, corner, PROCESSES, simulations.slots, simulations.stop),
        lambda: simulations.run(folder, "dac", dac_deck))

    # The search starts from the null of the drift runs, which sees the switches' charge that the
    # replicas' null misses (12 uV at the input on seed 1 at tt), unless loop_start found the drift
    # runs disturbed. The row's figures below keep the two transients of the offset method.
    found = read_values(folder / "dac.values", DAC_NAMES)
    null_replicas, _ = nulls(found)
    mid_offset = -search_null(found)
    values = block_params.values()
    values.update({name: found[name] for name in ("g1", "test_shift", *TRIM_NAMES)})
    values["g1_offset"] = 0.0
    params = params_from_values(values)
    params = replace(params, g1_offset=mid_offset / (1 + params.k1))
    (folder / "params.json").write_text(json.dumps(params.values(), indent=1))
    for name, value in params.values().items():
        emit(f"model_{name}", value)
    emit("untrimmed_uv", mid_offset, 1e6)
    emit("untrimmed_replicas_uv", -null_replicas, 1e6)

    # SEARCH
    cases = folder / "cases.json"
    results = folder / "results.json"
    cases.write_text(json.dumps([{"name": f"seed {seed}", "params": params.values(), "seed": seed + 1000}]))
    if simulate(folder / "search", "bench.trim.search", {"TRIM_CASES": str(cases), "TRIM_RESULTS": str(results)}):
        raise RuntimeError(f"the search did not run; see {folder / 'search/test.log'}")
    (result,) = json.loads(results.read_text())
    if result["failures"]:
        raise RuntimeError(f"the search failed its checks: {result['failures'][:2]}")
    code = result["code"]
    emit("code", code)
    emit("model_residual_uv", result["residual"], 1e6)

    # CODE HELD AT EVERY POINT
    # No new search away from 27 C and 1.8 V, so the points show the drift that the code leaves.
    figures, worst = point_figures(measure_points(simulations, folder, header, netlist, code))
    for name, value in figures.items():
        emit(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst drift at {point_name(*worst)}; {time.monotonic() - start:.0f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"trim: {error}")
