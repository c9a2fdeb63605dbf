"""Loop-filter decks at the benches' step control and at reltol 1e-5: the convergence table.

    python3 bench/convergence.py OUT SIMFOLDER... [--setting NAME=LINES]...

Each SIMFOLDER is the --out folder of a `signoff sim` run of the offset, trim_carry, trim_dac or
trim bench. Every deck that run wrote (each deck bench's run.sp, trim_dac's start run and its five
transients, and each trim run's DAC deck and point decks) is run again here under each setting: "bench" as written, "reference" with
reltol 1e-5, and any setting given on the command line, whose lines go in ahead of the deck's
first control section. The figures come from the benches' own post-processing. OUT gets
table.json and table.rst, with each figure's difference from the reference and each run's CPU.
A run that fails, or a figure that cannot be read, fails the whole table.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import trim_dac
from bench.trim.trim import DAC_NAMES, TROUBLE, log_values, point_offset, search_null
from tools.figures import LINE, read_values
from tools.trim_dac import corrections, dac_figures, read_codes

REFERENCE = ".options reltol=1e-5"
SETTINGS = {"bench": "", "reference": REFERENCE}
POSTS = {"offset": "bench/offset_post.py", "trim_carry": "bench/trim_carry_post.py"}
FIGURES = {"offset": ["offset_uv"], "trim_carry": ["carry_uv"], "trim_dac_runs": ["step_uv", "span_mv"],
           "point": ["offset_uv"], "dac": ["null_uv"]}
POINT = re.compile(r"^offset_(\d+)c_(\d)v(\d+)$")  # offset_85c_1v89
CONTROL = re.compile(r"(?m)^\.control\s*$")


@dataclass
class Case:
    name: str  # bench/run or bench/run/deck
    kind: str  # a key of FIGURES
    deck: Path
    spice: Path  # the folder of signoff's start-up file for this run
    temp: float = 27.0
    vdd: float = 1.8


def with_setting(text, lines):
    """The deck with lines put in ahead of its first control section; the deck must have one."""
    match = CONTROL.search(text)
    if not match:
        raise ValueError("the deck has no .control section")
    if not lines:
        return text
    return text[:match.start()] + lines.rstrip() + "\n" + text[match.start():]


def point_condition(stem):
    """(temp, vdd) of a trim point deck's name, offset_85c_1v89 -> (85, 1.89)."""
    match = POINT.match(stem)
    if not match:
        raise ValueError(f"{stem}: not a trim point deck")
    return float(match.group(1)), float(f"{match.group(2)}.{match.group(3)}")


def cases(sim):
    """Every loop-filter deck of one signoff sim folder."""
    sim = Path(sim).resolve()
    spice = sim / "spice"
    if not (spice / ".spiceinit").is_file():
        raise FileNotFoundError(f"{spice / '.spiceinit'}: no start-up file; is {sim} a signoff sim folder?")
    found = []
    for bench in POSTS:
        for run in sorted((sim / "spec" / bench).glob("*/run.sp")):
            found.append(Case(f"{bench}/{run.parent.name}", bench, run, spice))
    # bench/trim_dac.py: a start run and five transients from its state
    for run in sorted((sim / "spec" / "trim_dac").glob("*/start.sp")):
        found.append(Case(f"trim_dac/{run.parent.name}", "trim_dac_runs", run, spice))
    for run in sorted((sim / "spec" / "trim").glob("*/dac.sp")):
        folder = run.parent
        found.append(Case(f"trim/{folder.name}/dac", "dac", run, spice))
        for deck in sorted(folder.glob("offset_*.sp")):
            temp, vdd = point_condition(deck.stem)
            found.append(Case(f"trim/{folder.name}/{deck.stem}", "point", deck, spice, temp, vdd))
    if not found:
        raise FileNotFoundError(f"{sim}: no loop-filter deck")
    return found


def run_deck(deck, cwd, env, log):
    """ngspice on one deck: its CPU seconds; a failed run raises."""
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code or TROUBLE.search(Path(log).read_text(errors="replace")):
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}), see {log}")
    return usage.ru_utime + usage.ru_stime


def run_trim_dac(case, lines, folder, env):
    """bench/trim_dac.py's start run and five transients, each under the setting: figures and CPU."""
    run = case.deck.parent
    header, netlist = run / "header.spice", run / "cells.spice"
    start = folder / "start.sp"
    start.write_text(with_setting(trim_dac.deck(header, netlist, trim_dac.start_control(), True), lines))
    cpu = run_deck(start, ROOT, env, folder / "start.log")
    names = [*trim_dac.STATE.values(), *trim_dac.CORRECTION.values(), "ratio", "settle"]
    found = log_values(folder / "start.log", [f"state_{name}" for name in names])
    state = {name: found[f"state_{name}"] for name in names}
    halves = {}
    for name, vdiff, code in trim_dac.TRANSIENTS:
        deck = folder / f"{name}.sp"
        control = trim_dac.transient_control(state, name, vdiff, code)
        deck.write_text(with_setting(trim_dac.deck(header, netlist, control, False), lines))
        cpu += run_deck(deck, ROOT, env, folder / f"{name}.log")
        printed = log_values(folder / f"{name}.log", [f"{name}_first_v", f"{name}_second_v"])
        halves[name] = (printed[f"{name}_first_v"], printed[f"{name}_second_v"])
    (folder / "values.txt").write_text(trim_dac.values_text(trim_dac.XLOW, trim_dac.XHIGH, halves))
    xlow, xhigh, outputs, _ = read_codes(folder / "values.txt", trim_dac.CODES)
    figures = dac_figures(corrections(xlow, xhigh, *(outputs[code] for code in trim_dac.CODES)))
    return {name: figures[name] for name in FIGURES["trim_dac_runs"]}, cpu


def run_one(case, setting, lines, out, reuse=False):
    """One deck under one setting: its figures and ngspice's CPU seconds.

    With reuse, a folder whose result.json was made from the same deck text gives that result.
    """
    folder = out / case.name / setting
    folder.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(case.spice), "ROOT": str(ROOT)}
    stored = folder / "result.json"
    if case.kind == "trim_dac_runs":
        stored.unlink(missing_ok=True)
        values, cpu = run_trim_dac(case, lines, folder, env)
        stored.write_text(json.dumps({"figures": values, "cpu": cpu}))
        return values, cpu
    text = with_setting(case.deck.read_text(), lines)
    if case.kind == "dac":
        # The DAC deck prints its values into its own run folder; they go to this folder instead.
        original = str(case.deck.parent / "dac.values")
        if original not in text:
            raise ValueError(f"{case.deck}: does not write {original}")
        text = text.replace(original, str(folder / "dac.values"))
    deck = folder / "run.sp"
    if reuse and stored.is_file() and deck.is_file() and deck.read_text() == text:
        found = json.loads(stored.read_text())
        return found["figures"], found["cpu"]
    stored.unlink(missing_ok=True)
    deck.write_text(text)
    if (case.deck.parent / "cells.spice").is_file() and case.kind in POSTS:
        (folder / "cells.spice").write_text((case.deck.parent / "cells.spice").read_text())
    # Deck benches are written with every include inlined but cells.spice; the trim run's decks
    # include the benches' files by path and the comparator from the project's root.
    cwd = folder if case.kind in POSTS else ROOT
    log = folder / "run.log"
    cpu = run_deck(deck, cwd, env, log)
    values = figures(case, folder, log, env)
    stored.write_text(json.dumps({"figures": values, "cpu": cpu}))
    return values, cpu


def figures(case, folder, log, env):
    """The case's figures by the benches' own methods."""
    if case.kind in POSTS:
        done = subprocess.run([sys.executable, str(ROOT / POSTS[case.kind])], cwd=ROOT, capture_output=True,
                              text=True, env={**env, "SIGNOFF_DIR": str(folder)})
        if done.returncode:
            raise RuntimeError(f"{case.name}: {POSTS[case.kind]} failed: {done.stderr.strip()[-300:]}")
        printed = {}
        for line in done.stdout.splitlines():
            match = LINE.match(line)
            if match:
                printed[match.group(1)] = float(match.group(2))
        missing = [name for name in FIGURES[case.kind] if name not in printed]
        if missing:
            raise RuntimeError(f"{case.name}: {POSTS[case.kind]} printed no {', '.join(missing)}")
        return {name: printed[name] for name in FIGURES[case.kind]}
    if case.kind == "point":
        offset, _ = point_offset(log, case.temp, case.vdd)
        return {"offset_uv": offset * 1e6}
    found = read_values(folder / "dac.values", DAC_NAMES)
    return {"null_uv": -search_null(found) * 1e6}


def run_all(found, settings, out, workers, reuse=False):
    """Every case under every setting, the longest kinds first; results by (case, setting)."""
    order = {"point": 0, "trim_dac_runs": 1, "trim_carry": 2, "offset": 3, "dac": 4}
    jobs = [(case, name) for name in settings for case in found]
    jobs.sort(key=lambda job: (job[1] == "bench", order[job[0].kind]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(case.name, name): pool.submit(run_one, case, name, settings[name], out, reuse)
                   for case, name in jobs}
    return {key: future.result() for key, future in futures.items()}


def table(found, settings, results):
    """Rows of case, figure, each setting's value and difference from the reference, and CPU."""
    rows = []
    for case in found:
        for figure in FIGURES[case.kind]:
            reference = results[(case.name, "reference")][0][figure]
            row = {"case": case.name, "figure": figure, "reference": reference,
                   "cpu_reference": results[(case.name, "reference")][1]}
            for name in settings:
                if name == "reference":
                    continue
                value, cpu = results[(case.name, name)][0][figure], results[(case.name, name)][1]
                row[name] = value
                row[f"error_{name}"] = value - reference
                row[f"cpu_{name}"] = cpu
            rows.append(row)
    return rows


def worst_error(rows, setting):
    """The row whose error under setting is largest in magnitude (uV figures only)."""
    rows = [row for row in rows if row["figure"].endswith("_uv")]
    if not rows:
        raise ValueError("no figure in uV")
    return max(rows, key=lambda row: abs(row[f"error_{setting}"]))


def rst(rows, settings):
    names = [name for name in settings if name != "reference"]
    head = ["Deck", "Figure", "reltol 1e-5"] + [f"{name}, error" for name in names] + \
        ["CPU s, reltol 1e-5"] + [f"CPU s, {name}" for name in names]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, cell in enumerate(head):
        lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    for row in rows:
        cells = [row["case"], row["figure"], f"{row['reference']:.2f}"]
        cells += [f"{row[f'error_{name}']:+.2f}" for name in names]
        cells += [f"{row['cpu_reference']:.0f}"] + [f"{row[f'cpu_{name}']:.0f}" for name in names]
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("sims", type=Path, nargs="+")
    parser.add_argument("--setting", action="append", default=[], help="NAME=LINES, with \\n between lines")
    parser.add_argument("--only", action="append", default=[], help="run only this case, or the cases under this name")
    parser.add_argument("--reuse", action="store_true", help="keep the results of decks that have not changed")
    args = parser.parse_args(argv)
    settings = dict(SETTINGS)
    for item in args.setting:
        name, _, lines = item.partition("=")
        if not name or not lines or name in settings:
            raise SystemExit(f"--setting {item!r}: NAME=LINES with a new name")
        settings[name] = lines.replace("\\n", "\n")
    found = [case for sim in args.sims for case in cases(sim)]
    if args.only:
        found = [case for case in found if any(case.name == text or case.name.startswith(text.rstrip("/") + "/")
                                               for text in args.only)]
        if not found:
            raise SystemExit(f"--only {args.only!r}: no case")
    workers = len(os.sched_getaffinity(0))
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    results = run_all(found, settings, args.out, workers, args.reuse)
    rows = table(found, settings, results)
    (args.out / "table.json").write_text(json.dumps({"settings": settings, "rows": rows}, indent=1))
    (args.out / "table.rst").write_text(rst(rows, settings))
    for name in settings:
        if name == "reference":
            continue
        worst = worst_error(rows, name)
        cpu = sum(row[f"cpu_{name}"] for row in rows if row["figure"] == FIGURES[
            next(case.kind for case in found if case.name == row["case"])][0])
        print(f"{name}: worst error {worst[f'error_{name}']:+.2f} uV at {worst['case']} {worst['figure']}; "
              f"{cpu:.0f} CPU-s over the decks")
    print(f"table in {args.out / 'table.rst'}")


if __name__ == "__main__":
    main()
