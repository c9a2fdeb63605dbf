import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.trim.run import simulate
from model.blocks import JOBS, TRIM_NAMES
from model.params import measure, params_from_values
from tools.figures import emit, read_values
from tools.measure import interpolate_null
from tools.trim_dac import settled_outputs

TRIM_TEMP = 27
TRIM_VDD = 1.8
BITS = 8
LOOP_SETTLE = 32  # clocks ahead of the window
SHOT = 16  # clocks of int1's two drift windows in loop_start
HALVES = ["ylow_first_v", "ylow_second_v", "yhigh_first_v", "yhigh_second_v"]
XLOW = -1e-3  # V, the inputs of loop_start's drift runs
XHIGH = 1e-3
DAC_NAMES = ["g1", "k1", *[f"trim_weight_{bit}" for bit in range(BITS)], "test_shift", "gzero", "mean_low", "mean_high", "settle_clocks"]
GTHEV = "(v(g1p)-v(g1n))*(1+$ratio) - $ratio*(v(int2p)-v(int2n))"


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced; the seed and models stay."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise ValueError(f"header: found {temps} .temp and {supplies} .param vdd lines, one of each expected")
    return text


def code_params(code):
    return "\n".join(f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(BITS))


# DECKS
# Every deck holds the same circuit in the same order, so one seed draws the same mismatch in each.

def deck(header, netlist, control):
    return f"""* trim
.include {header}
.include {netlist}
.param vdiff=-1m nsettle={LOOP_SETTLE} nshot={SHOT} navg=32
.include {ROOT}/bench/offset_circuit.spice
.include {ROOT}/bench/trim_code.spice
.include {ROOT}/bench/loop_start.spice
.csparam nsettlec={{nsettle}} navgc={{navg}} vdiffc={{vdiff}}

.control
set num_threads=1
{control}
.endc
.end
"""


def null_control(values):
    """The offset method: G1's Thevenin output averaged at -1 mV and +1 mV, each window in halves."""
    return f"""let t0 = $settle*tsc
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
print xlow_v xhigh_v ylow_first_v ylow_second_v yhigh_first_v yhigh_second_v > {values}"""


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


def ngspice(folder, name, text):
    """Run one deck from the project's root, so that the benches' own includes resolve."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    found = [line for line in log.read_text().splitlines()
             if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or found:
        raise RuntimeError(f"ngspice {name} failed (exit {done.returncode}): {found[:2]}; see {log}")


def offset(folder, name, header, netlist, code):
    """Offset by the specification's method at a code, V at the input, and the halves' difference."""
    values = folder / f"{name}.values"
    ngspice(folder, name, deck(header, netlist, code_params(code) + "\n" + null_control(values)))
    found = read_values(values, ["xlow_v", "xhigh_v"] + HALVES)
    outputs, drift = settled_outputs(found, ["ylow", "yhigh"], found["xlow_v"], found["xhigh_v"], "ylow", "yhigh")
    null = interpolate_null(found["xlow_v"], outputs["ylow"], found["xhigh_v"], outputs["yhigh"])
    return -null, drift


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    own_header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(header_at(own_header.read_text(), TRIM_TEMP, TRIM_VDD))
    at_trim_point = temp == TRIM_TEMP and vdd == TRIM_VDD

    # BLOCK PARAMETERS AT 27 C AND 1.8 V
    # The comparator, the R and C values and the noise come from the block decks; the seed's
    # null and DAC come from the circuit that the code is then applied to.
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(trim_header), SIGNOFF_TEMP=str(TRIM_TEMP), SIGNOFF_VDD=str(TRIM_VDD))
    with ThreadPoolExecutor(pool_size(2)) as pool:
        block_params = pool.submit(measure, blocks, max(1, pool_size(JOBS + 1) - 1))
        dac = pool.submit(ngspice, folder, "dac", deck(trim_header, netlist, dac_control(folder / "dac.values")))
        block_params, _ = block_params.result(), dac.result()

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

    # CODE ON THE TRANSISTORS
    # At the row's own supply and temperature the code from 27 C is held, with no new search.
    with ThreadPoolExecutor(pool_size(2)) as pool:
        trimmed = pool.submit(offset, folder, "trimmed", trim_header, netlist, code)
        moved = None if at_trim_point else pool.submit(offset, folder, "moved", own_header, netlist, code)
        trimmed_uv, settle = trimmed.result()
        emit("trimmed_uv", trimmed_uv, 1e6)
        if moved:
            moved_uv, moved_settle = moved.result()
            emit("moved_uv", moved_uv, 1e6)
            emit("drift_uv", moved_uv - trimmed_uv, 1e6)
            settle = max(settle, moved_settle)
    emit("settle_uv", settle, 1e6)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations", file=sys.stderr)


if __name__ == "__main__":
    main()
