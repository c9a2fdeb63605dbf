import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import trim_dac
from tools.trim_dac import read_codes

STATE = {"k1": 0.988833, "share1": 0.00876983, "k2": 0.198928, "share2": 0.000883883, "ggain": 10.4214,
         "gcode": 0.000462336, "gzero": 0.000247218, "cmlow": 1.3506, "fixzero": -3.4141e-05,
         "fixslope": 0.00304875, "ratio": 0.322644, "settle": 32.0}


def alters(lines):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("alterparam")}


def test_state_lines_carry_every_parameter_and_the_correction():
    lines = trim_dac.state_lines(STATE)
    found = alters(lines)
    assert found["k1c"] == STATE["k1"] and found["k2c"] == STATE["k2"] and found["v2cm"] == STATE["cmlow"]
    assert found["fixzero"] == STATE["fixzero"] and found["fixslope"] == STATE["fixslope"]
    assert "set ratio = 0.322644" in lines and "set settle = 32" in lines


def test_state_lines_leave_the_correction_out_after_a_long_settle():
    lines = trim_dac.state_lines({**STATE, "settle": 256.0})
    assert "fixzero" not in alters(lines) and "fixslope" not in alters(lines)
    assert "set settle = 256" in lines


def test_state_lines_odd_settle_fails():
    with pytest.raises(ValueError):
        trim_dac.state_lines({**STATE, "settle": 64.0})


def test_state_lines_missing_value_fails():
    state = dict(STATE)
    del state["gzero"]
    with pytest.raises(KeyError):
        trim_dac.state_lines(state)


@pytest.mark.parametrize("code, bits", [(0, [0] * 8), (127, [1] * 7 + [0]), (128, [0] * 7 + [1]), (255, [1] * 8),
                                        (1, [1] + [0] * 7)])
def test_code_lines_bit_order(code, bits):
    assert [int(line[-1]) for line in trim_dac.code_lines(code)] == bits
    assert [line.split()[1] for line in trim_dac.code_lines(code)] == [f"b{bit}" for bit in range(8)]


@pytest.mark.parametrize("code", [-1, 256])
def test_code_lines_out_of_range(code):
    with pytest.raises(ValueError):
        trim_dac.code_lines(code)


def test_transients_are_the_five_of_the_method():
    assert [(name, vdiff, code) for name, vdiff, code in trim_dac.TRANSIENTS] == [
        ("y128low", -1e-3, 128), ("y128high", 1e-3, 128), ("y0", 0.0, 0), ("y127", 0.0, 127), ("y255", 0.0, 255)]


def test_transient_control_sets_input_and_code_after_the_state():
    text = trim_dac.transient_control(STATE, "y127", 0.0, 127)
    lines = text.splitlines()
    assert lines.index("alterparam vdiff = 0.0") > lines.index(f"alterparam k1c = {STATE['k1']!r}")
    assert lines.index("reset") > lines.index("alterparam b7 = 0")
    assert lines[-1] == "print y127_first_v y127_second_v"


def test_transient_control_bad_name():
    with pytest.raises(ValueError):
        trim_dac.transient_control(STATE, "y 127", 0.0, 127)


def test_decks_differ_in_the_start_include_only(tmp_path):
    (tmp_path / "h.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    start = trim_dac.deck(tmp_path / "h.spice", tmp_path / "n.spice", "echo", True)
    worker = trim_dac.deck(tmp_path / "h.spice", tmp_path / "n.spice", "echo", False)
    assert ".temp 27" in start and ".param vdd=1.8" in start
    assert start.replace("loop_start.spice", "loop_state.spice") == worker
    assert start.rstrip().endswith(".end")


def test_values_text_reads_back(tmp_path):
    halves = {name: (index * 1e-3, index * 1e-3 + 1e-6) for index, name in enumerate(trim_dac.CODES)}
    path = tmp_path / "values.txt"
    path.write_text(trim_dac.values_text(-1e-3, 1e-3, halves))
    xlow, xhigh, outputs, _ = read_codes(path, trim_dac.CODES)
    assert (xlow, xhigh) == (-1e-3, 1e-3)
    assert outputs["y255"] == pytest.approx(4e-3 + 0.5e-6)
    assert outputs["y128low"] == pytest.approx(0.5e-6)
