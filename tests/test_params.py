import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.blocks import (COMPARATOR_PRINTS, SHARE_NAMES, BlockError, Corner, comparator_threshold, g1_fit,
                          measure_values, noise_fit, parameters, read_log, share_fit, signoff_corner)
from model.params import Params, params_from_values

CASES = Path(__file__).parent / "cases"
VALUES = json.loads((CASES / "model_params.json").read_text())
FILTER_NAMES = ("r2x", "c1", "cf1", "c2", "cf2", "comparator_cin")
FILTER_CF1 = 1.21106e-12  # tt, ac on the plates alone
FILTER_CF2 = 7.306e-14
SHARE_DECISIONS = (1, 1, -1, -1)
SHARE_LEVELS = (-0.04, 0.04, -0.04, 0.04)


def share_charges(cf, cf_level, offset, dvref=0.9, decisions=SHARE_DECISIONS, levels=SHARE_LEVELS):
    return [-cf * d * dvref - cf_level * v + offset for d, v in zip(decisions, levels)]


# NAMES

def test_values_fill_every_field():
    params = params_from_values(VALUES)
    assert params.r1 == 99959
    assert params.dither == -0.00050293
    assert params.trim_weights[0] == 4.432e-05
    assert params.trim_weights[7] == 0.0056728
    assert params.r2 == params.rl + params.r2x
    assert params.ts == 1 / 4.096e6 and params.dvref == 0.9


def test_values_round_trip():
    params = params_from_values(VALUES)
    assert params_from_values(params.values()) == params


def test_strings_are_read():
    values = {name: str(value) for name, value in VALUES.items()}
    assert params_from_values(values) == params_from_values(VALUES)


@pytest.mark.parametrize("name", ["r1", "cf2", "thermal", "trim_weight_3", "comparator_offset"])
def test_missing_value_fails(name):
    values = dict(VALUES)
    del values[name]
    with pytest.raises(ValueError, match=name):
        params_from_values(values)


@pytest.mark.parametrize("garbled", ["", "1.2.3", "nan", "inf", None, [1.0], True, float("nan")])
def test_garbled_value_fails(garbled):
    with pytest.raises(ValueError, match="g1"):
        params_from_values(dict(VALUES, g1=garbled))


@pytest.mark.parametrize("name, value", [("r1", -1e5), ("c2", 0.0), ("g1", -10.0), ("flicker", -1e-13)])
def test_impossible_value_fails(name, value):
    with pytest.raises(ValueError, match=name):
        params_from_values(dict(VALUES, **{name: value}))


# TRIM CORRECTION

def test_trim_correction_against_mid_code():
    params = replace(params_from_values(VALUES), trim_weights=(1, 2, 4, 8, 16, 32, 64, 128.5))
    assert params.trim_correction(128) == 0
    assert params.trim_correction(0) == -128.5
    assert params.trim_correction(129) == 1
    assert params.trim_correction(132) == 4
    assert params.trim_correction(127) == 127 - 128.5
    assert params.trim_correction(255) == 127
    assert params.trim_correction(np.int64(129)) == 1


@pytest.mark.parametrize("code", [-1, 256, 1.5, True, "128"])
def test_bad_trim_code_fails(code):
    with pytest.raises(ValueError):
        params_from_values(VALUES).trim_correction(code)


# DECK LOGS

def test_log_values():
    values = read_log(CASES / "model_filter.log", FILTER_NAMES)
    assert values["r2x"] == 232912
    assert values["c2"] == pytest.approx(6.44589e-11)


def test_log_with_error_fails():
    with pytest.raises(BlockError, match="RHS"):
        read_log(CASES / "model_filter_error.log", FILTER_NAMES)


def test_log_missing_value_fails(tmp_path):
    text = (CASES / "model_filter.log").read_text().replace("cf2 = 6.24896E-14\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(BlockError, match="cf2"):
        read_log(tmp_path / "run.log", FILTER_NAMES)


@pytest.mark.parametrize("garbled", ["nan", "1.0e", "-"])
def test_log_garbled_value_fails(tmp_path, garbled):
    text = (CASES / "model_filter.log").read_text().replace("c1 = 1.11237E-10", f"c1 = {garbled}")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(BlockError, match="c1"):
        read_log(tmp_path / "run.log", FILTER_NAMES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        read_log(tmp_path / "run.log", FILTER_NAMES)


# G1 FIT

def test_g1_fit_from_deck_file():
    # written from out = 10.2*v - 360*v**3 with v = x + 40 uV
    from tools.measure import read_wrdata
    half, (transfer,) = read_wrdata(CASES / "model_g1_transfer.txt", 1)
    g1, g3, offset, residual = g1_fit(2 * half, transfer)
    assert g1 == pytest.approx(10.2, rel=1e-6)
    assert g3 == pytest.approx(-360, rel=1e-5)
    assert offset == pytest.approx(40e-6, rel=1e-4)
    assert residual < 1e-7


@pytest.mark.parametrize("offset", [-0.8e-3, 0.3e-3])
def test_g1_fit_offset_sign(offset):
    x = np.linspace(-60e-3, 60e-3, 61)
    v = x + offset
    fit = g1_fit(x, 8.3 * v - 250 * v**3)
    assert fit[0] == pytest.approx(8.3, rel=1e-6)
    assert fit[2] == pytest.approx(offset, rel=1e-6)


def test_g1_fit_rejects_inverted_gain():
    x = np.linspace(-60e-3, 60e-3, 61)
    with pytest.raises(BlockError):
        g1_fit(x, -10 * x)


# NOISE FIT

def test_noise_fit_from_deck_file():
    from tools.measure import read_wrdata
    frequency, (density,) = read_wrdata(CASES / "model_input_noise.txt", 1)
    thermal, flicker, error = noise_fit(frequency, density)
    assert thermal == pytest.approx(5e-15, rel=1e-6)
    assert flicker == pytest.approx(7e-13, rel=1e-6)
    assert abs(error) < 1e-3


def test_noise_fit_reports_a_shape_it_cannot_follow():
    frequency = 10 ** (np.arange(0, 75) / 20)
    error = noise_fit(frequency, np.sqrt(5e-15 + 5e-12 / frequency**2))[2]
    assert error == pytest.approx(-0.069, abs=0.005)


def test_noise_fit_rejects_a_rising_spectrum():
    frequency = 10 ** (np.arange(0, 75) / 20)
    with pytest.raises(BlockError, match="flicker"):
        noise_fit(frequency, np.sqrt(5e-15 * (1 + (frequency / 2000)**2)))


def test_noise_fit_needs_the_band():
    frequency = np.linspace(100, 5000, 50)
    with pytest.raises(ValueError):
        noise_fit(frequency, np.full(50, 70e-9))


# SHARE FIT

def test_share_fit_known_answer():
    charges = share_charges(1.22e-12, 1.217e-12, 3e-17)
    cf, cf_level, offset, residual = share_fit(SHARE_DECISIONS, SHARE_LEVELS, charges, 0.9)
    assert cf == pytest.approx(1.22e-12, rel=1e-9)
    assert cf_level == pytest.approx(1.217e-12, rel=1e-9)
    assert offset == pytest.approx(3e-17, rel=1e-6)
    assert residual < 1e-9


def test_share_fit_uses_dvref():
    charges = share_charges(1.22e-12, 1.217e-12, 0.0, dvref=0.45)
    assert share_fit(SHARE_DECISIONS, SHARE_LEVELS, charges, 0.45)[0] == pytest.approx(1.22e-12, rel=1e-9)
    assert share_fit(SHARE_DECISIONS, SHARE_LEVELS, charges, 0.9)[0] == pytest.approx(0.61e-12, rel=1e-6)


def test_share_fit_in_any_order():
    decisions = (-1, 1, -1, 1, 1, -1)
    levels = (0.04, 0.04, -0.04, -0.04, 0.0, 0.0)
    charges = share_charges(7.8e-14, 7.6e-14, -5e-18, decisions=decisions, levels=levels)
    forward = share_fit(decisions, levels, charges, 0.9)
    backward = share_fit(decisions[::-1], levels[::-1], charges[::-1], 0.9)
    assert forward[0] == pytest.approx(7.8e-14, rel=1e-9)
    assert forward[1] == pytest.approx(7.6e-14, rel=1e-9)
    assert backward[:3] == pytest.approx(forward[:3], rel=1e-9)


@pytest.mark.parametrize("point, cf, residual", [(0, 0.99, 0.01 / 0.99), (3, 1.01, 0.01 / 1.01)])
def test_share_fit_residual_against_the_fitted_share(point, cf, residual):
    # A point off by 4% of a share moves the fitted Cf by 1%, down at D = +1 and up at D = -1.
    charges = share_charges(1.22e-12, 1.22e-12, 0.0)
    charges[point] += 0.04 * 1.22e-12 * 0.9
    fit = share_fit(SHARE_DECISIONS, SHARE_LEVELS, charges, 0.9)
    assert fit[0] == pytest.approx(cf * 1.22e-12, rel=1e-9)
    assert fit[3] == pytest.approx(residual, rel=1e-9)


def test_share_fit_swapped_decision_fails():
    charges = share_charges(1.22e-12, 1.217e-12, 0.0)
    with pytest.raises(BlockError, match="not positive"):
        share_fit([-d for d in SHARE_DECISIONS], SHARE_LEVELS, charges, 0.9)


def test_share_fit_swapped_levels_read_as_a_negative_level_term():
    charges = share_charges(1.22e-12, 1.217e-12, 0.0)
    cf, cf_level, _, _ = share_fit(SHARE_DECISIONS, [-v for v in SHARE_LEVELS], charges, 0.9)
    assert cf == pytest.approx(1.22e-12, rel=1e-9)
    assert cf_level == pytest.approx(-1.217e-12, rel=1e-9)


@pytest.mark.parametrize("decisions, levels, message", [
    ((1, 1, 1, 1), SHARE_LEVELS, "apart"),
    (SHARE_DECISIONS, (0.04, 0.04, 0.04, 0.04), "apart"),
    ((1, 0, -1, -1), SHARE_LEVELS, r"\+1 or -1"),
    ((1, 1, -1), (-0.04, 0.04, -0.04), "fewer than 4"),
    (SHARE_DECISIONS, (-0.04, 0.04, float("nan"), 0.04), "not finite"),
])
def test_share_fit_bad_points_fail(decisions, levels, message):
    charges = share_charges(1.22e-12, 1.217e-12, 0.0, decisions=decisions[:len(levels)], levels=levels)
    with pytest.raises(BlockError, match=message):
        share_fit(decisions, levels, charges, 0.9)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf")])
def test_share_fit_garbled_charge_fails(garbled):
    charges = share_charges(1.22e-12, 1.217e-12, 0.0)
    charges[2] = garbled
    with pytest.raises(BlockError, match="not finite"):
        share_fit(SHARE_DECISIONS, SHARE_LEVELS, charges, 0.9)


def test_share_log_from_the_deck():
    values = read_log(CASES / "model_share.log", SHARE_NAMES)
    points = range(4)
    decisions = [values[f"share_decision_{point}"] for point in points]
    cf1, cf2 = (share_fit(decisions, [values[f"share_level{stage}_{point}"] for point in points],
                          [values[f"share_charge{stage}_{point}"] for point in points], 0.9) for stage in (1, 2))
    # tt: a few fF of switch charge on top of the ac values
    assert cf1[0] == pytest.approx(1.2201e-12, rel=1e-4)
    assert cf2[0] == pytest.approx(7.792e-14, rel=1e-3)
    assert cf1[0] / FILTER_CF1 == pytest.approx(1.0075, abs=0.001)
    assert cf2[0] / FILTER_CF2 == pytest.approx(1.066, abs=0.002)


def test_share_log_missing_charge_fails(tmp_path):
    text = (CASES / "model_share.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("share_charge2_1 =")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="share_charge2_1"):
        read_log(tmp_path / "run.log", SHARE_NAMES)


# PARAMETERS FROM RUNS

def share_run(cf1, cf2, bump1=0.0, bump2=0.0):
    charge1 = share_charges(cf1, 0.998 * cf1, 2e-17)
    charge1[1] += bump1
    charge2 = share_charges(cf2, 0.97 * cf2, -5e-18)
    charge2[2] += bump2
    share = {}
    for point in range(4):
        share[f"share_decision_{point}"] = SHARE_DECISIONS[point]
        share[f"share_level1_{point}"] = SHARE_LEVELS[point]
        share[f"share_level2_{point}"] = SHARE_LEVELS[point]
        share[f"share_charge1_{point}"] = charge1[point]
        share[f"share_charge2_{point}"] = charge2[point]
    return share


def runs(rise=0.5e-3, fall=-0.5e-3, offset=-20e-6, edge=0, share=None):
    comparator = lambda threshold: {"threshold_below": threshold - 0.5e-5, "threshold_above": threshold + 0.5e-5,
                                    "at_window_edge": edge}
    g1 = {name: VALUES[name] for name in ("r1", "rl", "test_shift")}
    g1.update({f"trim_weight_{bit}": VALUES[f"trim_weight_{bit}"] for bit in range(8)})
    g1["g1_small"] = 10.25
    filter_values = {name: VALUES.get(name, 1e-11) for name in FILTER_NAMES}
    filter_values.update(cf1=FILTER_CF1, cf2=FILTER_CF2)
    if share is None:
        share = share_run(VALUES["cf1"], VALUES["cf2"])
    return {"g1": g1, "filter": filter_values, "share": share, "offset": comparator(offset),
            "rise": comparator(rise), "fall": comparator(fall)}


def from_runs(raw):
    return parameters(raw, CASES / "model_g1_transfer.txt", CASES / "model_input_noise.txt", 27.0, 0.9)


# COMPARATOR SEARCH

def test_comparator_threshold_between_the_closest_decisions():
    threshold, resolution = comparator_threshold({"threshold_below": -20e-6, "threshold_above": -8e-6,
                                                  "at_window_edge": 0})
    assert threshold == pytest.approx(-14e-6, abs=1e-12)
    assert resolution == pytest.approx(12e-6, abs=1e-12)


@pytest.mark.parametrize("below, above", [(8e-6, -4e-6), (5e-6, 5e-6)])
def test_comparator_high_below_low_fails(below, above):
    with pytest.raises(BlockError, match="decided high"):
        comparator_threshold({"threshold_below": below, "threshold_above": above, "at_window_edge": 0})


def test_comparator_log_from_the_deck(tmp_path):
    (tmp_path / "run.log").write_text("strobe              =  1.172204e-05\nthreshold_below = 3.72449E-09\n"
                                      "threshold_above = 1.1722E-05\nat_window_edge = 0\n")
    threshold, resolution = comparator_threshold(read_log(tmp_path / "run.log", COMPARATOR_PRINTS))
    assert threshold == pytest.approx(5.8628e-6, rel=1e-4)
    assert resolution == pytest.approx(1.1718e-5, rel=1e-4)


def test_comparator_log_missing_side_fails(tmp_path):
    (tmp_path / "run.log").write_text("threshold_below = 3.72449E-09\nat_window_edge = 0\n")
    with pytest.raises(BlockError, match="threshold_above"):
        read_log(tmp_path / "run.log", COMPARATOR_PRINTS)


@pytest.mark.parametrize("garbled", ["nan", "1.1722E-05x", "$&above"])
def test_comparator_log_garbled_side_fails(tmp_path, garbled):
    (tmp_path / "run.log").write_text(f"threshold_below = 3.72449E-09\nthreshold_above = {garbled}\n"
                                      "at_window_edge = 0\n")
    with pytest.raises(BlockError, match="threshold_above"):
        read_log(tmp_path / "run.log", COMPARATOR_PRINTS)


def test_comparator_signs():
    # the threshold at int2 rises by A's opposite when p[n] rises, so a higher rise threshold is a negative A
    values = from_runs(runs(rise=0.62e-3, fall=-0.38e-3, offset=0.12e-3))
    assert values["comparator_offset"] == pytest.approx(-0.12e-3)
    assert values["dither"] == pytest.approx(-0.5e-3)
    values = from_runs(runs(rise=-0.3e-3, fall=0.5e-3, offset=0.1e-3))
    assert values["dither"] == pytest.approx(0.4e-3)


@pytest.mark.parametrize("rise, fall", [(0.8e-3, -0.2e-3), (0.2e-3, -0.8e-3)])
def test_lopsided_dither_fails(rise, fall):
    with pytest.raises(BlockError, match="off centre"):
        from_runs(runs(rise=rise, fall=fall, offset=0.0))


def test_parameters_make_params():
    params = params_from_values(from_runs(runs()))
    assert params.g1 == pytest.approx(10.2, rel=1e-6)
    assert params.g1_offset == pytest.approx(40e-6, rel=1e-4)
    assert params.thermal == pytest.approx(5e-15, rel=1e-6)
    assert params.cf1 == pytest.approx(VALUES["cf1"], rel=1e-9)
    assert params.cf2 == pytest.approx(VALUES["cf2"], rel=1e-9)


def test_parameters_keep_the_ac_values_beside_the_effective_ones():
    values = from_runs(runs(share=share_run(1.25e-12, 8e-14)))
    assert values["cf1"] == pytest.approx(1.25e-12, rel=1e-9)
    assert values["cf2"] == pytest.approx(8e-14, rel=1e-9)
    assert values["cf1_ac"] == FILTER_CF1 and values["cf2_ac"] == FILTER_CF2
    assert values["cf1_level"] == pytest.approx(0.998 * 1.25e-12, rel=1e-9)
    assert values["cf2_level"] == pytest.approx(0.97 * 8e-14, rel=1e-9)
    assert values["share1_offset"] == pytest.approx(2e-17, rel=1e-6)
    assert values["share2_offset"] == pytest.approx(-5e-18, rel=1e-6)
    assert values["share_fit_residual"] < 1e-9


@pytest.mark.parametrize("cf1, cf2, stage", [(0.5e-12, 7.8e-14, 1), (1.22e-12, 1.1e-13, 2), (1.22e-12, 6e-14, 2)])
def test_effective_cf_far_from_the_ac_value_fails(cf1, cf2, stage):
    with pytest.raises(BlockError, match=f"Cf{stage} is"):
        from_runs(runs(share=share_run(cf1, cf2)))


def test_charge_off_the_fit_fails():
    # A point off by 5% of a share leaves a quarter of that on every point after the fit.
    with pytest.raises(BlockError, match="Cf1's charge leaves the fit"):
        from_runs(runs(share=share_run(1.22e-12, 7.8e-14, bump1=0.05 * 1.22e-12 * 0.9)))
    with pytest.raises(BlockError, match="Cf2's charge leaves the fit"):
        from_runs(runs(share=share_run(1.22e-12, 7.8e-14, bump2=0.05 * 7.8e-14 * 0.9)))


@pytest.mark.parametrize("bump1, bump2, worst", [(0.02, 0.008, 0.005), (0.008, 0.02, 0.005)])
def test_share_residual_is_the_worse_stage(bump1, bump2, worst):
    share = share_run(1.22e-12, 7.8e-14, bump1=bump1 * 1.22e-12 * 0.9, bump2=bump2 * 7.8e-14 * 0.9)
    assert from_runs(runs(share=share))["share_fit_residual"] == pytest.approx(worst, rel=0.01)


def test_missing_share_run_fails():
    raw = runs()
    del raw["share"]["share_charge2_3"]
    with pytest.raises(KeyError):
        from_runs(raw)


def test_search_at_window_edge_fails():
    with pytest.raises(BlockError, match="edge"):
        from_runs(runs(edge=1))


def test_crossed_search_names_its_run():
    raw = runs()
    raw["rise"]["threshold_above"] = raw["rise"]["threshold_below"] - 1e-6
    with pytest.raises(BlockError, match="rise: comparator: decided high"):
        from_runs(raw)


def test_resolution_is_the_widest_search():
    raw = runs()
    raw["fall"]["threshold_below"] -= 3e-5
    values = from_runs(raw)
    assert values["comparator_resolution"] == pytest.approx(4e-5, rel=1e-9)
    assert values["dither"] == pytest.approx(-0.5e-3 - 0.75e-5, rel=1e-9)


def test_poor_noise_fit_fails(tmp_path):
    frequency = 10 ** (np.arange(0, 75) / 20)
    density = np.sqrt(5e-15 + 5e-12 / frequency**2)
    (tmp_path / "input_noise.txt").write_text("".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(frequency, density)))
    with pytest.raises(BlockError, match="noise"):
        parameters(runs(), CASES / "model_g1_transfer.txt", tmp_path / "input_noise.txt", 27.0, 0.9)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ValueError):
        parameters(runs(), tmp_path / "g1_transfer.txt", CASES / "model_input_noise.txt", 27.0, 0.9)


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DVREF"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        signoff_corner()


def test_corner_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_DVREF", "0.9")
    assert signoff_corner() == Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 85.0, 0.9)
    monkeypatch.delenv("SIGNOFF_DVREF")
    with pytest.raises(BlockError, match="SIGNOFF_DVREF"):
        signoff_corner()


def test_measure_needs_the_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 27.0, 0.9)
    with pytest.raises(BlockError, match="cells.spice"):
        measure_values(tmp_path / "run", corner)
