"""trim_dac: G1's averaged output at codes 0, 127, 128 and 255, D alternating.

One start run finds the loop's start state (bench/loop_start.spice) at code 128 and -1 mV, as the
deck of each transient would. The five transients then run side by side from that state, each in
its own ngspice process: code 128 at -1 and +1 mV, and codes 0, 127 and 255 at zero input. They
are the transients that one deck ran one after another, with the same start state, so the
figures are that deck's; the bench's wall time is the start and one transient.
"""
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.trim import trim
from bench.trim.trim import Simulations, log_values, pool_size
from tools.figures import emit
from tools.trim_dac import corrections, dac_figures, read_codes

LOOP_SETTLE = trim.LOOP_SETTLE
XLOW, XHIGH = -1e-3, 1e-3
# Transients: the values file's name, the input, the code
TRANSIENTS = (("y128low", XLOW, 128), ("y128high", XHIGH, 128), ("y0", 0.0, 0), ("y127", 0.0, 127),
              ("y255", 0.0, 255))
CODES = [name for name, _, _ in TRANSIENTS]
# loop_start's control variables whose values it sets into parameters, by parameter
STATE = {"k1c": "k1", "share1": "share1", "k2c": "k2", "share2": "share2", "ggain": "ggain",
         "gcode": "gcode", "gzero": "gzero", "v2cm": "cmlow"}
CORRECTION = {"fixzero": "fixzero", "fixslope": "fixslope"}  # set only when the drift runs agree
NAME = re.compile(r"^[a-z][a-z0-9]*$")


def deck(header, netlist, control, start):
    """The trim run's loop-filter deck (bench/trim/trim.py) from the header file; loop_start's own
    runs only if start, else the state that control sets."""
    return trim.deck(Path(header).read_text(), netlist, control,
                     "loop_start.spice" if start else "loop_state.spice", "trim_dac")


def start_control():
    """Echo the start state that loop_start leaves, each value as the string it applied."""
    names = [*STATE.values(), *CORRECTION.values(), "ratio", "settle"]
    return "\n".join(f'echo "state_{name} = ${name}"' for name in names)


def state_lines(state):
    """Control lines that put a worker into the start state of the start run."""
    lines = [f"alterparam {parameter} = {state[name]!r}" for parameter, name in STATE.items()]
    if state["settle"] == LOOP_SETTLE:
        # loop_start applies int1's start correction only when its two drift runs agree
        lines += [f"alterparam {parameter} = {state[name]!r}" for parameter, name in CORRECTION.items()]
    elif state["settle"] != 256:
        raise ValueError(f"loop_start settled for {state['settle']:g} clocks, not {LOOP_SETTLE} or 256")
    lines += [f"set ratio = {state['ratio']!r}", f"set settle = {int(state['settle'])}"]
    return lines


def code_lines(code):
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} outside 0 to 255")
    return [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(8)]


def transient_control(state, name, vdiff, code):
    """One transient from the start state; its window's two halves printed as NAME_first_v and NAME_second_v."""
    if not NAME.match(name):
        raise ValueError(f"{name!r}: not a value name")
    return "\n".join([*state_lines(state), f"alterparam vdiff = {vdiff!r}", *code_lines(code), "reset",
                      "let t0 = $settle*tsc", "let tm = ($settle+navgc/2)*tsc", "let t1 = ($settle+navgc)*tsc",
                      "set t0 = $&t0", "set tm = $&tm", "set t1 = $&t1", "tran 0.5n $t1 0 20n",
                      "let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))",
                      "meas tran ya avg g1d from=$t0 to=$tm", "meas tran yb avg g1d from=$tm to=$t1",
                      f"let {name}_first_v = ya", f"let {name}_second_v = yb",
                      f"print {name}_first_v {name}_second_v"])


def values_text(xlow, xhigh, halves):
    """The values file of the five transients, in the form that tools.trim_dac.read_codes reads."""
    lines = [f"xlow_v = {xlow!r}", f"xhigh_v = {xhigh!r}"]
    for name in CODES:
        lines += [f"{name}_first_v = {halves[name][0]!r}", f"{name}_second_v = {halves[name][1]!r}"]
    return "\n".join(lines) + "\n"


def main():
    start = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    simulations = Simulations(pool_size(len(TRANSIENTS)))

    log = simulations.run(folder, "start", deck(header, netlist, start_control(), True))
    names = [*STATE.values(), *CORRECTION.values(), "ratio", "settle"]
    found = log_values(log, [f"state_{name}" for name in names])
    state = {name: found[f"state_{name}"] for name in names}

    calls = [lambda item=item: simulations.run(folder, item[0], deck(header, netlist, transient_control(state, *item),
                                                                    False))
             for item in TRANSIENTS]
    logs = simulations.together(*calls)
    halves = {}
    for (name, _, _), path in zip(TRANSIENTS, logs):
        printed = log_values(path, [f"{name}_first_v", f"{name}_second_v"])
        halves[name] = (printed[f"{name}_first_v"], printed[f"{name}_second_v"])
    (folder / "values.txt").write_text(values_text(XLOW, XHIGH, halves))

    xlow, xhigh, outputs, drift = read_codes(folder / "values.txt", CODES)
    emit("settle_uv", drift, 1e6)
    correction = corrections(xlow, xhigh, *(outputs[code] for code in CODES))
    for name, value in dac_figures(correction).items():
        emit(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{time.monotonic() - start:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} s CPU in the simulations",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"trim_dac: {error}")
