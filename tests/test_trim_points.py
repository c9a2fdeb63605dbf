import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.trim.trim import (DRIFT_POINTS, POINTS, TRIM_POINT, Simulations, measure_points, point_decks,
                             point_figures, point_name, point_offset)

HEADER = ("* tt sample 2\n.lib /pdk/sky130.lib.spice tt_mm\n.option seed=2 \n.temp 27\n.param vdd=1.8\n"
          ".param dvref=0.9\n")
NETLIST = Path("/run/cells.spice")
GAIN = 10.0  # V/V of G1's averaged output in the fake runs

# A stand-in for ngspice: it reads the deck's .temp and .param vdd and prints the offset method's
# values for an offset of (20 + 2*(temp - 27) - 500*(vdd - 1.8)) uV and halves 3*temp/85 uV apart.
FAKE = """
import os, re, sys, time
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
temp = float(re.search(r"(?m)^\\.temp (\\S+)$", deck)[1])
vdd = float(re.search(r"(?m)^\\.param vdd=(\\S+)$", deck)[1])
record = os.environ.get("FAKE_RECORD")
if record:
    with open(Path(record) / f"{temp:g}_{vdd:g}", "w") as out:
        out.write(f"{os.getpid()} {time.monotonic()}\\n")
if os.environ.get("FAKE_FAIL") == f"{temp:g} {vdd:g}":
    print("Error: timestep too small")
    sys.exit(1)
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
offset = 1e-6 * (20 + 2 * (temp - 27) - 500 * (vdd - 1.8))
spread = 1e-6 * 3 * temp / 85 * GAIN
print(f"point_temp = {os.environ.get('FAKE_TEMP', f'{temp:g}')}")
print(f"point_vdd = {vdd:.6e}")
print("xlow_v = -1.000000e-03")
print("xhigh_v = 1.000000e-03")
for name, x in (("ylow", -1e-3), ("yhigh", 1e-3)):
    whole = GAIN * (x + offset)
    print(f"{name}_first_v = {whole + spread / 2:.12e}")
    print(f"{name}_second_v = {whole - spread / 2:.12e}")
if record:
    with open(Path(record) / f"{temp:g}_{vdd:g}", "a") as out:
        out.write(f"{os.getpid()} {time.monotonic()}\\n")
""".replace("GAIN", repr(GAIN))


@pytest.fixture
def fake(tmp_path):
    path = tmp_path / "fake_ngspice.py"
    path.write_text(FAKE)
    return (sys.executable, str(path))


def run_points(tmp_path, fake, slots=2):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return measure_points(Simulations(slots, fake), folder, HEADER, NETLIST, 137)


# DECKS

def test_point_names():
    assert [point_name(*point) for point in POINTS] == ["offset_27c_1v8", "offset_0c_1v71", "offset_0c_1v89",
                                                       "offset_85c_1v71", "offset_85c_1v89"]


@pytest.mark.parametrize("header", [HEADER, HEADER.replace(".temp 27", ".temp 85").replace("vdd=1.8", "vdd=1.71")])
def test_decks_differ_in_temp_and_supply_alone(header):
    decks = point_decks(header, NETLIST, 137)
    assert list(decks) == [(27, 1.8), (0, 1.71), (0, 1.89), (85, 1.71), (85, 1.89)]
    base = decks[TRIM_POINT].splitlines()
    for (temp, vdd), text in decks.items():
        lines = text.splitlines()
        assert len(lines) == len(base)
        changed = {base[number]: line for number, line in enumerate(lines) if line != base[number]}
        expected = {".temp 27": f".temp {temp}", ".param vdd=1.8": f".param vdd={vdd}"}
        assert changed == {old: new for old, new in expected.items() if old != new}
        assert lines.count(f".temp {temp}") == 1 and lines.count(f".param vdd={vdd}") == 1
        assert ".option seed=2 " in lines and "alterparam b7 = 1" in lines and "alterparam b0 = 1" in lines


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 0\n",
                                    HEADER.replace(".param vdd=1.8\n", ""), HEADER + ".param vdd=1.71\n"])
def test_header_without_exactly_one_temp_and_supply_fails(header):
    with pytest.raises(ValueError):
        point_decks(header, NETLIST, 137)


# FIGURES

def results_with(moved, trimmed=20e-6):
    return {TRIM_POINT: (trimmed, 1e-6), **{point: (value, 2e-6) for point, value in zip(DRIFT_POINTS, moved)}}


@pytest.mark.parametrize("moved, worst, drift", [
    ((-80e-6, 50e-6, 90e-6, 0.0), (0, 1.71), -100.0),
    ((0.0, 90e-6, 50e-6, -80e-6), (85, 1.89), -100.0),
    ((80e-6, -50e-6, -30e-6, 0.0), (0, 1.89), -70.0),
    ((120e-6, -50e-6, -60e-6, 0.0), (0, 1.71), 100.0),
    ((0.0, -60e-6, -50e-6, 120e-6), (85, 1.89), 100.0),
])
def test_drift_is_the_largest_change_with_its_sign(moved, worst, drift):
    figures, found = point_figures(results_with(moved))
    assert found == worst
    assert figures["drift_uv"] == pytest.approx(drift, abs=1e-9)
    assert figures["trimmed_uv"] == pytest.approx(20.0)
    assert figures[f"{point_name(*worst)}_uv"] == pytest.approx(20.0 + drift)


def test_settle_is_the_largest_over_every_point():
    results = results_with((0.0, 0.0, 0.0, 0.0))
    results[TRIM_POINT] = (20e-6, 4e-6)
    assert point_figures(results)[0]["settle_uv"] == pytest.approx(4.0)
    results[(85, 1.71)] = (20e-6, 6e-6)
    assert point_figures(results)[0]["settle_uv"] == pytest.approx(6.0)


# LOGS

def point_log(tmp_path, lines):
    path = tmp_path / "point.log"
    path.write_text("Circuit: * trim\n" + "\n".join(lines) + "\n")
    return path


LOG = ["point_temp = 85", "point_vdd = 1.890000e+00", "xlow_v = -1.000000e-03", "xhigh_v = 1.000000e-03",
       "ylow_first_v = -9.0e-03", "ylow_second_v = -9.0e-03", "yhigh_first_v = 1.1e-02", "yhigh_second_v = 1.1e-02"]


def test_point_offset_known(tmp_path):
    offset, settle = point_offset(point_log(tmp_path, LOG), 85, 1.89)
    assert offset == pytest.approx(100e-6, rel=1e-9)
    assert settle == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("temp, vdd", [(27, 1.89), (85, 1.8)])
def test_point_at_another_temperature_or_supply_fails(tmp_path, temp, vdd):
    with pytest.raises(RuntimeError, match="ngspice ran at"):
        point_offset(point_log(tmp_path, LOG), temp, vdd)


@pytest.mark.parametrize("lines", [LOG[:-1], LOG + ["xlow_v = -1.000000e-03"], LOG[:4] + ["ylow_first_v = nan("] + LOG[5:],
                                   LOG[:4] + ["ylow_first_v = nan"] + LOG[5:],
                                   [line for line in LOG if not line.startswith("point_temp")]])
def test_point_log_missing_or_garbled_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        point_offset(point_log(tmp_path, lines), 85, 1.89)


# RUNS

def test_points_known_answer(tmp_path, fake):
    figures, worst = point_figures(run_points(tmp_path, fake))
    assert figures["trimmed_uv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["offset_0c_1v71_uv"] == pytest.approx(11.0, abs=1e-6)
    assert figures["offset_0c_1v89_uv"] == pytest.approx(-79.0, abs=1e-6)
    assert figures["offset_85c_1v71_uv"] == pytest.approx(181.0, abs=1e-6)
    assert figures["offset_85c_1v89_uv"] == pytest.approx(91.0, abs=1e-6)
    assert worst == (85, 1.71) and figures["drift_uv"] == pytest.approx(161.0, abs=1e-6)
    assert figures["settle_uv"] == pytest.approx(3.0, abs=1e-6)


def test_points_run_two_at_a_time(tmp_path, fake, monkeypatch):
    record = tmp_path / "record"
    record.mkdir()
    monkeypatch.setenv("FAKE_RECORD", str(record))
    monkeypatch.setenv("FAKE_SLEEP", "0.5")
    run_points(tmp_path, fake)
    spans = [[float(line.split()[1]) for line in path.read_text().splitlines()] for path in record.iterdir()]
    assert len(spans) == 5
    overlaps = max(sum(start <= moment < end for start, end in spans) for moment, _ in spans)
    assert overlaps == 2


def test_point_at_the_wrong_temperature_fails_the_run(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_TEMP", "27")
    with pytest.raises(RuntimeError, match="ngspice ran at 27 C"):
        run_points(tmp_path, fake)


@pytest.mark.parametrize("point", ["85 1.89", "27 1.8"])
def test_failing_point_fails_the_run(tmp_path, fake, monkeypatch, point):
    monkeypatch.setenv("FAKE_FAIL", point)
    with pytest.raises(RuntimeError, match="failed"):
        run_points(tmp_path, fake)


def test_failing_point_stops_the_others_at_once(tmp_path, fake, monkeypatch):
    record = tmp_path / "record"
    record.mkdir()
    monkeypatch.setenv("FAKE_RECORD", str(record))
    monkeypatch.setenv("FAKE_FAIL", "0 1.71")
    monkeypatch.setenv("FAKE_SLEEP", "30")
    start = time.monotonic()
    with pytest.raises(RuntimeError, match="offset_0c_1v71 failed"):
        run_points(tmp_path, fake, slots=5)
    assert time.monotonic() - start < 10
    for path in record.iterdir():
        pid = int(path.read_text().split()[0])
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
