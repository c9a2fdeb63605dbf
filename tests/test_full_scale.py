import importlib.util
import time
from pathlib import Path

import numpy as np
import pytest

TS = 1 / 4.096e6

BENCH = Path(__file__).resolve().parents[1] / "bench" / "full_scale.py"
spec = importlib.util.spec_from_file_location("full_scale", BENCH)
full_scale = importlib.util.module_from_spec(spec)
spec.loader.exec_module(full_scale)

# Stands in for ngspice: the run folder's name picks what it does.
FAKE_NGSPICE = """#!/bin/sh
case "$(basename "$PWD")" in
  fail) exit 3 ;;
  complain) echo "Error: no such vector v(bs)"; exit 0 ;;
  slow) trap 'echo stopped > stopped.txt; exit 143' TERM; sleep 30 & wait; echo finished > finished.txt ;;
  *) echo "No. of Data Rows : 1000"; exit 0 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setattr(full_scale, "POLL", 0.05)
    return tmp_path


def folders_for(root, *names):
    folders = {}
    for name in names:
        folders[name] = root / name
        full_scale.write_deck(folders[name], 1.0, root / "header.spice", root / "netlist.spice")
    return folders


# DECKS

def test_decks_differ_in_input_only(tmp_path):
    decks = [full_scale.write_deck(tmp_path / name, xin, tmp_path / "h.spice", tmp_path / "n.spice").read_text()
             for name, xin in full_scale.POINTS.items()]
    full, half = (deck.splitlines() for deck in decks)
    assert len(full) == len(half)
    changed = [(a, b) for a, b in zip(full, half) if a != b]
    assert [pair[1] for pair in changed] == [full[0].replace("xin = 1", "xin = 0.5"), ".param xin=0.5"]
    assert full[0].startswith("dsm full scale") and ".param xin=1" in full
    assert full[-1] == ".end"


def test_write_deck_clears_old_outputs(tmp_path):
    folder = tmp_path / "full"
    folder.mkdir()
    (folder / "bs.txt").write_text("old")
    full_scale.write_deck(folder, 1.0, tmp_path / "h.spice", tmp_path / "n.spice")
    assert not (folder / "bs.txt").exists()


# SIMULATION

def test_simulate_all_both_pass(fake_ngspice):
    walls = full_scale.simulate_all(folders_for(fake_ngspice, "full", "half"))
    assert sorted(walls) == ["full", "half"]


def test_simulate_all_failure_stops_the_other(fake_ngspice):
    folders = folders_for(fake_ngspice, "slow", "fail")
    start = time.monotonic()
    with pytest.raises(RuntimeError, match="fail: ngspice exited with 3"):
        full_scale.simulate_all(folders)
    assert time.monotonic() - start < 10
    assert (folders["slow"] / "stopped.txt").exists()
    assert not (folders["slow"] / "finished.txt").exists()


def test_simulate_all_log_complaint(fake_ngspice):
    with pytest.raises(RuntimeError, match="no such vector"):
        full_scale.simulate_all(folders_for(fake_ngspice, "complain", "slow"))


def test_simulate_all_no_ngspice(fake_ngspice, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice / "empty"))
    with pytest.raises(OSError):
        full_scale.simulate_all(folders_for(fake_ngspice, "full", "half"))


# RECORDS

def write_point(folder, bits, xin, nskip=4):
    """bs takes bit n 5 ns after the rising clk edge at (n + 1/2) TS; a strobe at each falling edge n TS."""
    folder.mkdir(parents=True, exist_ok=True)
    times, levels = [0.0], [0.0]
    for n, bit in enumerate(bits):
        edge = (n + 0.5) * TS + 5e-9
        times += [edge, edge + 1e-10]
        levels += [levels[-1], bit * 1.8]
    times.append(len(bits) * TS)
    levels.append(levels[-1])
    (folder / "bs.txt").write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(times, levels)))

    rows = [(0.0, 0.0, 0.0, 0.0, 0.0)]
    for n, bit in enumerate(bits[1:], start=1):
        level = 2e-3 if bit else -2e-3
        decided = 1.8 if bit else 0.0
        for offset, strobe, d in ((0.1e-9, 0.0, rows[-1][3]), (0.4e-9, 1.8, rows[-1][3]), (20e-9, 1.8, decided),
                                  (60e-9, 0.0, decided)):
            rows.append((n * TS + offset, strobe, level, d, level / 20))
    rows.append((len(bits) * TS, *rows[-1][1:]))
    (folder / "strobe.txt").write_text(
        "".join(" ".join(f"{row[0]:.12e} {value:.6e}" for value in row[1:]) + "\n" for row in rows))
    (folder / "values.txt").write_text(
        f"vin_v = {xin * 0.6}\nfullscale_v = 0.6\nts_s = {TS!r}\nnskip = {nskip}\nncyc = {len(bits)}\nsupply_v = 1.8\n")


def test_read_point_known_mean(tmp_path, capsys):
    bits = np.zeros(36, dtype=int)
    bits[:4] = 1  # settling clocks, left out
    bits[4:28] = 1  # three quarters of the window high
    write_point(tmp_path, bits, 0.5)
    share, mean, against, extra = full_scale.read_point(tmp_path, "half")
    assert share == pytest.approx(0.5)
    assert mean == pytest.approx(0.5)
    assert (against, extra) == (0, 0)
    printed = capsys.readouterr().out
    assert "half_mean = 0.5\n" in printed
    assert "strobes_half = 32\n" in printed


def test_main_figures(fake_ngspice, monkeypatch, capsys):
    header, netlist = fake_ngspice / "header.spice", fake_ngspice / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    full_bits = np.ones(36, dtype=int)
    full_bits[4::8] = 0  # mean 0.75
    half_bits = np.zeros(36, dtype=int)
    half_bits[4::2] = 1
    half_bits[4::16] = 0  # 14 of 32 high, mean -0.125

    real_simulate = full_scale.simulate_all

    def simulate_and_record(folders):
        walls = real_simulate(folders)
        write_point(folders["full"], full_bits, 1.0)
        write_point(folders["half"], half_bits, 0.5)
        return walls

    monkeypatch.setattr(full_scale, "simulate_all", simulate_and_record)
    monkeypatch.setenv("SIGNOFF_DIR", str(fake_ngspice))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    full_scale.main()
    printed = capsys.readouterr().out
    assert "full_mean = 0.75\n" in printed
    assert "half_mean = -0.125\n" in printed
    assert "full_scale_error_pct = 100\n" in printed
    assert "decisions_against_preamp = 0\n" in printed


def test_main_wrong_share(fake_ngspice, monkeypatch):
    header, netlist = fake_ngspice / "header.spice", fake_ngspice / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    bits = np.ones(36, dtype=int)

    def simulate_and_record(folders):
        write_point(folders["full"], bits, 1.0)
        write_point(folders["half"], bits, 1.0)
        return {"full": 1.0, "half": 1.0}

    monkeypatch.setattr(full_scale, "simulate_all", simulate_and_record)
    monkeypatch.setenv("SIGNOFF_DIR", str(fake_ngspice))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ValueError, match="half: the deck ran at 1"):
        full_scale.main()


@pytest.mark.parametrize("missing", ["bs.txt", "strobe.txt", "values.txt"])
def test_read_point_missing_file(tmp_path, missing):
    write_point(tmp_path, np.ones(36, dtype=int), 1.0)
    (tmp_path / missing).unlink()
    with pytest.raises((ValueError, OSError)):
        full_scale.read_point(tmp_path, "full")


def test_main_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(FileNotFoundError):
        full_scale.main()
