import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools.trim_dac import carry, corrections, dac_figures, settled_outputs

ROOT = Path(__file__).resolve().parents[1]


def outputs(offset, step, slope):
    # G1 output at zero input for code c is slope * (offset + (c - 127.5) * step)
    def y(code, vin=0.0):
        return slope * (vin + offset + (code - 127.5) * step)
    return dict(xlow=-1e-3, xhigh=1e-3, y128low=y(128, -1e-3), y128high=y(128, 1e-3),
                y0=y(0), y127=y(127), y255=y(255))


def test_known_dac():
    figures = dac_figures(corrections(**outputs(offset=300e-6, step=88e-6, slope=-5.0)))
    assert figures["step_uv"] == pytest.approx(88.0, rel=1e-9)
    assert figures["carry_uv"] == pytest.approx(88.0, rel=1e-9)
    assert figures["span_mv"] == pytest.approx(127.5 * 0.088, rel=1e-9)
    assert figures["zero_uv"] == pytest.approx(300.0, rel=1e-9)


def test_reversed_dac_gives_negative_span():
    figures = dac_figures(corrections(**outputs(offset=0.0, step=-88e-6, slope=5.0)))
    assert figures["span_mv"] < 0
    assert figures["step_uv"] == pytest.approx(-88.0, rel=1e-9)


def test_span_is_the_smaller_side():
    correction = {0: -10e-3, 127: 0.0, 128: 0.0, 255: 12e-3}
    assert dac_figures(correction)["span_mv"] == pytest.approx(10.0)
    correction = {0: -12e-3, 127: 0.0, 128: 0.0, 255: 10e-3}
    assert dac_figures(correction)["span_mv"] == pytest.approx(10.0)


def test_flat_output_fails():
    values = outputs(offset=0.0, step=88e-6, slope=5.0)
    values["y128high"] = values["y128low"]
    with pytest.raises(ValueError):
        corrections(**values)


# SETTLED HALVES

def halves(outputs, drift=None):
    drift = drift or {}
    values = {}
    for name, y in outputs.items():
        values[f"{name}_first_v"] = y + drift.get(name, 0.0) / 2
        values[f"{name}_second_v"] = y - drift.get(name, 0.0) / 2
    return values


def test_settled_outputs_known():
    outputs = outputs_of(offset=300e-6, step=88e-6, slope=-5.0)
    values = halves(outputs, {"y0": 20e-6, "y255": -20e-6})
    settled, drift = settled_outputs(values, list(outputs), -1e-3, 1e-3, "y128low", "y128high")
    for name, y in outputs.items():
        assert settled[name] == pytest.approx(y, abs=1e-12)
    assert drift == pytest.approx(4e-6, rel=1e-6)


@pytest.mark.parametrize("drift", [30e-6, -30e-6])
def test_settled_outputs_unsettled(drift):
    # 30 uV at G1's output with a gain of 5 is 6 uV at the input
    outputs = outputs_of(offset=0.0, step=88e-6, slope=5.0)
    values = halves(outputs, {"y127": drift})
    _, found = settled_outputs(values, list(outputs), -1e-3, 1e-3, "y128low", "y128high")
    assert found == pytest.approx(6e-6, rel=1e-6)


def test_settled_outputs_flat_fails():
    outputs = outputs_of(offset=0.0, step=88e-6, slope=5.0)
    outputs["y128high"] = outputs["y128low"]
    with pytest.raises(ValueError):
        settled_outputs(halves(outputs), list(outputs), -1e-3, 1e-3, "y128low", "y128high")


def test_settled_outputs_missing_half():
    outputs = outputs_of(offset=0.0, step=88e-6, slope=5.0)
    values = halves(outputs)
    del values["y255_second_v"]
    with pytest.raises(KeyError):
        settled_outputs(values, list(outputs), -1e-3, 1e-3, "y128low", "y128high")


def outputs_of(offset, step, slope):
    values = outputs(offset, step, slope)
    return {name: values[name] for name in ("y128low", "y128high", "y0", "y127", "y255")}


# CARRY FROM CODES 127 AND 128

def test_carry_known():
    values = outputs(offset=300e-6, step=88e-6, slope=-5.0)
    found = carry(values["xlow"], values["xhigh"], values["y128low"], values["y128high"], values["y127"])
    assert found == pytest.approx(88e-6, rel=1e-9)
    assert found == pytest.approx(dac_figures(corrections(**values))["carry_uv"] * 1e-6, rel=1e-12)


@pytest.mark.parametrize("slope", [5.0, -5.0])
def test_carry_sees_a_short_msb(slope):
    # Code 128 adds 30 uV less than a step over code 127, whichever sign G1's slope has.
    values = outputs(offset=100e-6, step=88e-6, slope=slope)
    values["y128low"] -= slope * 30e-6
    values["y128high"] -= slope * 30e-6
    found = carry(values["xlow"], values["xhigh"], values["y128low"], values["y128high"], values["y127"])
    assert found == pytest.approx(58e-6, rel=1e-9)


def test_carry_of_a_reversed_dac_is_negative():
    values = outputs(offset=0.0, step=-88e-6, slope=5.0)
    assert carry(values["xlow"], values["xhigh"], values["y128low"], values["y128high"], values["y127"]) < 0


def test_carry_flat_output_fails():
    values = outputs(offset=0.0, step=88e-6, slope=5.0)
    with pytest.raises(ValueError):
        carry(values["xlow"], values["xhigh"], values["y128low"], values["y128low"], values["y127"])


def run_carry_post(tmp_path, lines, cpu="77.5\n"):
    (tmp_path / "values.txt").write_text("\n".join(lines) + "\n")
    if cpu is not None:
        (tmp_path / "cpu_s.txt").write_text(cpu)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "trim_carry_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)


def carry_lines(drift127=0.0):
    values = outputs(offset=300e-6, step=88e-6, slope=-5.0)
    lines = [f"xlow_v = {values['xlow']!r}", f"xhigh_v = {values['xhigh']!r}"]
    for name in ("y128low", "y128high", "y127"):
        drift = drift127 if name == "y127" else 0.0
        lines += [f"{name}_first_v = {values[name] + drift / 2!r}", f"{name}_second_v = {values[name] - drift / 2!r}"]
    return lines


def test_carry_post_prints_carry_and_settle(tmp_path):
    # 20 uV between the halves at G1's output, a gain of 5, is 4 uV at the input.
    done = run_carry_post(tmp_path, carry_lines(drift127=20e-6))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["carry_uv"]) == pytest.approx(88.0, rel=1e-4)
    assert float(figures["settle_uv"]) == pytest.approx(4.0, rel=1e-4)
    assert done.stderr == "78 s CPU in the simulations\n"


def test_carry_post_without_cpu_time_fails(tmp_path):
    assert run_carry_post(tmp_path, carry_lines(), cpu=None).returncode != 0


def test_carry_post_missing_code_fails(tmp_path):
    lines = [line for line in carry_lines() if not line.startswith("y127_second_v")]
    assert run_carry_post(tmp_path, lines).returncode != 0


def test_carry_post_garbled_value_fails(tmp_path):
    lines = [line.replace("=", "= nan0x") if line.startswith("y127_first_v") else line for line in carry_lines()]
    assert run_carry_post(tmp_path, lines).returncode != 0
