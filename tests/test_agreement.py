import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.loop import lfsr_bits
from tools.agreement import agreement_pct, control_vector, dither_pwl

TS = 1 / 4.096e6
DELAY = TS / 2 + 25e-9

BENCH = Path(__file__).resolve().parents[1] / "bench" / "model_agree.py"
spec = importlib.util.spec_from_file_location("model_agree", BENCH)
model_agree = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_agree)


def crossings(times, values, threshold=0.0):
    above = values > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


# DITHER PWL

def test_dither_pwl_bit_order():
    bits = lfsr_bits(48)
    times, values = dither_pwl(bits, TS, DELAY, high=-1.0, low=1.0)

    # bit n is held at the strobe n*TS, the falling clk edge
    levels = np.interp(np.arange(48) * TS, times, values)
    assert np.array_equal(levels < 0, bits == 1)
    assert list((levels[:16] < 0).astype(int)) == [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1]


def test_dither_pwl_edges():
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    times, values = dither_pwl(bits, TS, DELAY, high=1.8, low=0.0)
    assert times[0] == 0 and values[0] == 1.8
    assert np.all(np.diff(times) > 0)

    expected = np.array([1, 2, 3, 6]) * TS + DELAY  # bit n from (n - 1) TS + delay
    assert np.allclose(crossings(times, values, 0.9), expected, rtol=0, atol=1e-15)
    rising = np.interp(expected + 1e-9, times, values)
    assert list(rising) == [0.0, 1.8, 0.0, 1.8]


def test_dither_pwl_constant_bits():
    times, values = dither_pwl(np.zeros(10), TS, DELAY, high=1.0, low=-1.0)
    assert list(times) == [0.0] and list(values) == [-1.0]


@pytest.mark.parametrize("bits, ts, delay", [
    ([0, 1, 2], TS, DELAY),
    ([0, 1, math.nan], TS, DELAY),
    ([], TS, DELAY),
    ([0, 1], -TS, DELAY),
    ([0, 1], TS, TS),
    ([0, 1], TS, 0.0),
])
def test_dither_pwl_bad_input(bits, ts, delay):
    with pytest.raises(ValueError):
        dither_pwl(bits, ts, delay, high=-1.0, low=1.0)


def test_control_vector_round_trip():
    values = [0.0, -1.0, 1.4657031e-07, 1.0]
    lines = control_vector("dither_pwl", values)
    assert lines[0] == "let dither_pwl = vector(4)"
    read = {}
    for line in lines[1:]:
        left, right = line.removeprefix("let dither_pwl[").split("] = ")
        read[int(left)] = float(right)
    assert sorted(read) == [0, 1, 2, 3]
    assert np.allclose([read[index] for index in range(4)], values, rtol=1e-9, atol=0)


def test_control_vector_garbled():
    with pytest.raises(ValueError):
        control_vector("dither_pwl", [0.0, math.inf])


# AGREEMENT FIGURE

def test_agreement_known_answer():
    worst, point = agreement_pct({"p025": 0.25, "m075": -0.70}, {"p025": 0.24, "m075": -0.72})
    assert worst == pytest.approx(2.0)
    assert point == "m075"


@pytest.mark.parametrize("model, circuit, expected", [
    ({"a": 0.5, "b": 0.1}, {"a": 0.49, "b": 0.13}, ("b", 3.0)),
    ({"a": 0.5, "b": 0.1}, {"a": 0.47, "b": 0.11}, ("a", 3.0)),
    ({"b": 0.1, "a": 0.5}, {"a": 0.47, "b": 0.11}, ("a", 3.0)),
    ({"a": -0.5, "b": 0.1}, {"a": -0.47, "b": 0.11}, ("a", 3.0)),
])
def test_agreement_picks_worst(model, circuit, expected):
    worst, point = agreement_pct(model, circuit)
    assert (point, worst) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("model, circuit", [
    ({"a": 0.5, "b": 0.1}, {"a": 0.49}),
    ({"a": 0.5}, {"a": 0.49, "b": 0.1}),
    ({}, {}),
    ({"a": 0.5}, {"a": math.nan}),
    ({"a": 1.5}, {"a": 0.5}),
    ({"a": "0.5"}, {"a": 0.5}),
])
def test_agreement_bad_input(model, circuit):
    with pytest.raises(ValueError):
        agreement_pct(model, circuit)


# TRANSISTOR RECORD

def write_record(folder, bits, ncyc=576, vin=0.15, v2_start=2e-3):
    """A bs record that takes bit n 5 ns after the rising clk edge at (n + 1/2) TS."""
    times, levels = [0.0], [0.0]
    for n, bit in enumerate(bits):
        edge = (n + 0.5) * TS + 5e-9
        times += [edge, edge + 1e-10]
        levels += [levels[-1], bit * 1.8]
    times.append(len(bits) * TS)
    levels.append(levels[-1])
    v2 = np.full(len(times), 1e-3)
    v2[0] = v2_start
    rows = [f"{t:.12e} {b:.6e} {t:.12e} 0 {t:.12e} {v:.6e} {t:.12e} 0" for t, b, v in zip(times, levels, v2)]
    (folder / "bs.txt").write_text("\n".join(rows) + "\n")
    (folder / "values.txt").write_text(
        f"vin_v = {vin}\nts_s = {TS!r}\nnskip = 64\nncyc = {ncyc}\nsupply_v = 1.8\n")
    write_strobes(folder, bits)


def write_strobes(folder, bits, against=(), extra=()):
    """Strobes at the falling clk edges n TS, the preamp at +-2 mV with the bit, except where listed
    as against; a second rising edge of evaluate 130 ns after the strobes listed as extra."""
    rows = [(0.0, 0.0, 0.0, 0.0, 0.0)]
    for n, bit in enumerate(bits[1:], start=1):
        level = 2e-3 if bit else -2e-3
        if n in against:
            level = -level
        decided = 1.8 if bit else 0.0
        edges = [(0.1e-9, 0.0, rows[-1][3]), (0.4e-9, 1.8, rows[-1][3]), (20e-9, 1.8, decided), (60e-9, 0.0, decided)]
        if n in extra:
            edges += [(130e-9, 0.0, decided), (131e-9, 1.8, decided), (140e-9, 0.0, decided)]
        for offset, strobe, d in edges:
            rows.append((n * TS + offset, strobe, level, d, level / 20))
    rows.append((len(bits) * TS, *rows[-1][1:]))
    text = "\n".join(" ".join(f"{row[0]:.12e} {value:.6e}" for value in row[1:]) for row in rows)
    (folder / "strobe.txt").write_text(text + "\n")


def test_read_circuit_known_mean(tmp_path):
    bits = np.zeros(576, dtype=int)
    bits[:64] = 1  # settling clocks, left out
    bits[64:64 + 384] = 1  # three quarters of the window high
    write_record(tmp_path, bits)
    vin, mean, v2, against, extra = model_agree.read_circuit(tmp_path)
    assert vin == 0.15
    assert mean == pytest.approx(0.5)
    assert v2 == pytest.approx(2e-3)
    assert (against, extra) == (0, 0)


def test_read_circuit_counts_decisions_against(tmp_path):
    # Clocks 5 and 63 settle, 64 and 575 are the window's ends.
    bits = np.zeros(576, dtype=int)
    bits[::3] = 1
    write_record(tmp_path, bits)
    write_strobes(tmp_path, bits, against=(5, 300))
    assert model_agree.read_circuit(tmp_path)[3] == 1
    write_strobes(tmp_path, bits, against=(63, 64, 575))
    assert model_agree.read_circuit(tmp_path)[3] == 2
    write_strobes(tmp_path, bits, against=(5, 63))
    assert model_agree.read_circuit(tmp_path)[3] == 0


def test_read_circuit_counts_extra_evaluations(tmp_path):
    bits = np.zeros(576, dtype=int)
    bits[::2] = 1
    write_record(tmp_path, bits)
    write_strobes(tmp_path, bits, extra=(5, 7, 64, 500))
    assert model_agree.read_circuit(tmp_path)[3:] == (0, 2)
    write_strobes(tmp_path, bits, extra=(1, 63))
    assert model_agree.read_circuit(tmp_path)[3:] == (0, 0)


def test_read_circuit_missing_strobes(tmp_path):
    write_record(tmp_path, np.ones(576, dtype=int))
    (tmp_path / "strobe.txt").unlink()
    with pytest.raises(ValueError):
        model_agree.read_circuit(tmp_path)


def test_read_circuit_window_differs(tmp_path):
    write_record(tmp_path, np.ones(600, dtype=int), ncyc=600)
    with pytest.raises(ValueError, match="window"):
        model_agree.read_circuit(tmp_path)


def test_read_circuit_short_record(tmp_path):
    write_record(tmp_path, np.ones(500, dtype=int))
    with pytest.raises(ValueError):
        model_agree.read_circuit(tmp_path)


def test_read_circuit_missing_file(tmp_path):
    write_record(tmp_path, np.ones(576, dtype=int))
    (tmp_path / "bs.txt").unlink()
    with pytest.raises(ValueError):
        model_agree.read_circuit(tmp_path)


def test_read_circuit_garbled(tmp_path):
    write_record(tmp_path, np.ones(576, dtype=int))
    text = (tmp_path / "bs.txt").read_text().splitlines()
    text[100] = "Error: no such vector"
    (tmp_path / "bs.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        model_agree.read_circuit(tmp_path)


# NGSPICE LOG

def test_check_log_clean(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 70241\n")
    model_agree.check_log(log)


@pytest.mark.parametrize("line", [
    "alter: too many args.",
    "Error: no such vector dither_pwl",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05",
    "Warning from checkvalid: vector v(bs) is not available or has zero length.",
])
def test_check_log_complaint(tmp_path, line):
    log = tmp_path / "ngspice.log"
    log.write_text(f"Circuit: dsm model agreement\n{line}\nNo. of Data Rows : 70241\n")
    with pytest.raises(RuntimeError):
        model_agree.check_log(log)


def test_check_log_missing(tmp_path):
    with pytest.raises(OSError):
        model_agree.check_log(tmp_path / "ngspice.log")


def test_deck_carries_the_strobe_breakpoints_only_when_given(tmp_path):
    write_deck = model_agree.write_deck
    bits = [0, 1, 1, 0]
    grid = model_agree.corner_strobe("tt")
    plain = write_deck(tmp_path / "plain", 0.25, bits, tmp_path / "h.spice", tmp_path / "n.spice").read_text()
    resolved = write_deck(tmp_path / "resolved", 0.25, bits, tmp_path / "h.spice", tmp_path / "n.spice",
                          grid).read_text()
    assert "vbp0" not in plain
    assert resolved.count("vbp0 ") == 1 and resolved.count(" pulse(") == len(grid) - 1
    assert resolved.rstrip().endswith(".end")
    assert resolved.index("model_agree_circuit.spice") < resolved.index("vbp0")
    assert [line for line in resolved.splitlines() if line not in plain.splitlines()][-len(grid):] == grid


def corners_of(lines, ts=244e-9, nskip=0):
    """Breakpoint times within one clock of the strobe from the PULSE lines (delay, rise, width, fall)."""
    times = []
    for line in lines[1:]:
        inside = line[line.index("pulse(") + 6:line.rindex(")")].split()
        delay = float(inside[2].strip("{}").split("+")[1])
        rise, width, fall = (float(value) for value in inside[3:6])
        assert inside[6] == "{ts}"
        times += [delay, delay + rise, delay + rise + width, delay + rise + width + fall]
    return times


@pytest.mark.parametrize("gap, sources", [(1e-9, 2), (0.4e-9, 9), (0.6e-9, 8)])
def test_strobe_sources_put_a_corner_every_gap(gap, sources):
    lines = model_agree.strobe_sources(gap, sources)
    assert lines[0] == ".param strobe_start={nskip*ts}"
    times = corners_of(lines)
    assert len(times) == 4 * sources
    assert times[0] == pytest.approx(3e-9)
    assert [b - a for a, b in zip(times, times[1:])] == pytest.approx([gap] * (4 * sources - 1))


def test_corner_windows_cover_the_slowest_decisions():
    # The slowest decisions of CI-4 at each corner, ns after the strobe
    for corner, slowest in (("tt", 18.6e-9), ("ss_cold", 24.3e-9), ("ff_hot", 13.8e-9)):
        assert corners_of(model_agree.corner_strobe(corner))[-1] >= slowest + 3e-9 - 1e-12


@pytest.mark.parametrize("corner", ["nokit_tt", "", "TT"])
def test_unknown_corner_has_no_strobe_grid(corner):
    with pytest.raises(ValueError):
        model_agree.corner_strobe(corner)


@pytest.mark.parametrize("gap, sources", [(0.0, 4), (-1e-9, 4), (1e-9, 0)])
def test_strobe_sources_bad_grid(gap, sources):
    with pytest.raises(ValueError):
        model_agree.strobe_sources(gap, sources)
