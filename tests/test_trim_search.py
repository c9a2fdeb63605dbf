import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from model.loop import lfsr_bits

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
BENCH = ROOT / "tests" / "cases" / "trim_search_tb.sv"

SETTLE = 1024
COUNT = 65536
WINDOW = SETTLE + COUNT
SEARCH = 8 * WINDOW
MID_CODE = 128
CLOCKS = SEARCH + 12000
WORKERS = 3

# plusargs and clocks of each run
SCENARIOS = {
    "target_90_again": (["+target=90", "+again"], CLOCKS),
    "target_165_held": (["+target=165", "+hold"], CLOCKS),
    "first_32768": (["+ones=32768"], CLOCKS),
    "last_32768": (["+ones=32768", "+last"], CLOCKS),
    "first_32769": (["+ones=32769"], CLOCKS),
    "last_32769": (["+ones=32769", "+last"], CLOCKS),
    "abort_51_then_target_51": (["+target=51", "+abort=70000"], CLOCKS + 70010),
}

STATE = re.compile(r"^state (\d+) test ([01]) done ([01]) trim (\d+)$")
RESET = re.compile(r"^reset (\d+) test ([01x]) done ([01x]) trim (\S+) dith ([01x])$")
EVENT = re.compile(r"^(start|release|end) (\d+)$")


def parse(text):
    run = {"states": [], "starts": [], "releases": [], "resets": [], "end": None}
    for line in text.splitlines():
        if not line.strip() or "$finish called" in line:
            continue
        if match := STATE.match(line):
            edge, test, done, trim = map(int, match.groups())
            run["states"].append((edge, test, done, trim))
        elif match := RESET.match(line):
            run["resets"].append(match.groups())
        elif match := EVENT.match(line):
            kind, edge = match.group(1), int(match.group(2))
            if kind == "end":
                run["end"] = edge
            else:
                run[kind + "s"].append(edge)
        else:
            raise ValueError(f"unexpected line from the bench: {line!r}")
    if run["end"] is None:
        raise ValueError("the bench did not finish")
    return run


def simulate(binary, folder, name):
    plusargs, clocks = SCENARIOS[name]
    dith_path = folder / f"{name}.dith"
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs, f"+clocks={clocks}", f"+dith={dith_path}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed\n{result.stdout}\n{result.stderr}")
    run = parse(result.stdout)
    run["dith"] = np.frombuffer(dith_path.read_bytes(), dtype=np.uint8) - ord("0")
    return run


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the trim search tests"
    folder = tmp_path_factory.mktemp("trim_search")
    binary = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "trim_search_tb", str(RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, binary, folder, name) for name in SCENARIOS}
        return {name: future.result() for name, future in futures.items()}


def expected_states(first_edge, keep):
    """State lines of one search from the edge that sees start rise; keep(trial) decides each bit."""
    states = [(first_edge, 1, 0, MID_CODE)]
    code = 0
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        if keep(trial):
            code = trial
        edge = first_edge + (8 - bit) * WINDOW
        if bit:
            states.append((edge, 1, 0, code | 1 << (bit - 1)))
        else:
            states.append((edge, 0, 1, code))
    return states


def below(target):
    return lambda trial: trial <= target


# SEARCH

def test_known_code_is_found(runs):
    run = runs["target_90_again"]
    first, second = run["starts"]
    assert first == 5
    assert run["states"][:10] == [(0, 0, 0, MID_CODE)] + expected_states(first, below(90))
    assert run["states"][9] == (first + SEARCH, 0, 1, 90)


def test_other_code_is_found(runs):
    run = runs["target_165_held"]
    assert run["states"] == [(0, 0, 0, MID_CODE)] + expected_states(run["starts"][0], below(165))
    assert run["states"][-1][3] == 165


def test_test_high_for_exactly_the_search(runs):
    run = runs["target_165_held"]
    first = run["starts"][0]
    rise = [edge for edge, test, _, _ in run["states"] if test == 1][0]
    fall = [edge for edge, test, done, _ in run["states"] if test == 0 and done == 1][0]
    assert (rise, fall - rise) == (first, SEARCH)


def test_held_start_runs_one_search(runs):
    run = runs["target_165_held"]
    assert len(run["starts"]) == 1
    assert run["end"] > run["starts"][0] + SEARCH + 10000
    assert run["states"][-1] == (run["starts"][0] + SEARCH, 0, 1, 165)


def test_new_start_after_done_searches_again(runs):
    run = runs["target_90_again"]
    first, second = run["starts"]
    assert second > first + SEARCH
    assert run["states"][10] == (second, 1, 0, MID_CODE)
    assert run["states"][11:] == []


# COUNT WINDOW

@pytest.mark.parametrize("name, code", [
    ("first_32768", 255),
    ("last_32768", 255),
    ("first_32769", 0),
    ("last_32769", 0),
])
def test_half_count_keeps_the_bit(runs, name, code):
    run = runs[name]
    keep = code == 255
    assert run["states"] == [(0, 0, 0, MID_CODE)] + expected_states(run["starts"][0], lambda trial: keep)
    assert run["states"][-1][3] == code


# RESET

def test_reset_aborts_a_search(runs):
    run = runs["abort_51_then_target_51"]
    first, restart = run["starts"]
    assert run["resets"] == [(str(first + 70000), "0", "0", str(MID_CODE), "1")]
    assert run["releases"] == [0, first + 70000]
    assert restart == first + 70000 + 5
    states = run["states"]
    assert states[:3] == [(0, 0, 0, MID_CODE), (first, 1, 0, MID_CODE), (first + WINDOW, 1, 0, 64)]
    assert states[3:] == [(first + 70000, 0, 0, MID_CODE)] + expected_states(restart, below(51))


# DITHER

def test_dither_follows_the_model(runs):
    for name, run in runs.items():
        bounds = run["releases"] + [run["end"] + 1]
        assert len(run["dith"]) == run["end"] + 1
        for begin, end in zip(bounds, bounds[1:]):
            assert end - begin > 70000 or begin == 0 and name.startswith("abort")
            expected = lfsr_bits(end - begin)
            assert np.array_equal(run["dith"][begin:end], expected), name


def test_dither_sequence_start():
    assert lfsr_bits(24).tolist() == [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1,
                                      0, 1, 0, 0, 0, 1, 0, 0]
