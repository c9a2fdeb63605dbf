import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.trim.checks import Window
from bench.trim.harness import COUNT, HALF, SETTLE, WINDOW, residual, with_offset
from bench.trim.trim import LOOP_SETTLE, code_params, header_at, nulls, pool_size, search_null
from model.params import params_from_values

VALUES = {"temp": 27, "r1": 100e3, "rl": 70e3, "r2x": 276e3, "c1": 122.7e-12, "cf1": 1.208e-12, "c2": 72e-12,
          "cf2": 70.6e-15, "g1": 10.25, "g3": -100.0, "g1_offset": 0.0, "test_shift": -22e-6,
          "comparator_offset": 0.4e-3, "dither": 0.5e-3, "thermal": 4e-15, "flicker": 2e-12,
          **{f"trim_weight_{bit}": 44e-6 * 2**bit for bit in range(8)}}
HEADER = ".include models.spice\n.option seed=3\n.temp 85\n.param vdd=1.71\n.param dvref=0.9\n"


# HEADER

def test_header_takes_the_trim_point():
    text = header_at(HEADER, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".option seed=3" in text and ".temp 85" not in text and "vdd=1.71" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp 85\n", ""), HEADER + ".temp 0\n",
                                  HEADER.replace(".param vdd=1.71\n", "")])
def test_header_without_one_temp_and_supply_fails(text):
    with pytest.raises(ValueError):
        header_at(text, 27, 1.8)


def test_code_params_bit_order():
    lines = code_params(0xA5).splitlines()
    assert lines[0] == "alterparam b0 = 1" and lines[1] == "alterparam b1 = 0"
    assert lines[5] == "alterparam b5 = 1" and lines[7] == "alterparam b7 = 1" and lines[6] == "alterparam b6 = 0"


# NULL FROM THE DAC DECK

def dac_found(offset, injected, k1=0.99, g1=10.4):
    # G1 nulls where int1 = -offset; the switches' charge moves int1's mean by injected.
    return {"g1": g1, "k1": k1, "gzero": g1 * offset, "settle_clocks": LOOP_SETTLE,
            "mean_low": -1e-3 / (1 + k1) + injected, "mean_high": 1e-3 / (1 + k1) + injected}


@pytest.mark.parametrize("offset", [250e-6, -400e-6])
def test_nulls_without_switch_charge_agree(offset):
    replicas, drift = nulls(dac_found(offset, 0.0))
    assert replicas == pytest.approx(-offset * 1.99, rel=1e-9)
    assert drift == pytest.approx(-offset * 1.99, rel=1e-9)


@pytest.mark.parametrize("injected", [6e-6, -34e-6])
def test_drift_null_sees_the_switch_charge(injected):
    replicas, drift = nulls(dac_found(250e-6, injected))
    assert replicas == pytest.approx(-250e-6 * 1.99, rel=1e-9)
    assert drift - replicas == pytest.approx(-injected * 1.99, rel=1e-9)


def test_search_takes_the_drift_null_unless_disturbed():
    found = dac_found(250e-6, 20e-6)
    replicas, drift = nulls(found)
    assert search_null(found) == drift
    found["settle_clocks"] = 128
    assert search_null(found) == replicas


def test_nulls_with_a_flat_int1_fail():
    found = dac_found(250e-6, 0.0)
    found["mean_high"] = found["mean_low"]
    with pytest.raises(ValueError):
        nulls(found)


def test_nulls_missing_a_value_fail():
    found = dac_found(250e-6, 0.0)
    del found["gzero"]
    with pytest.raises(KeyError):
        nulls(found)


# POOLS

@pytest.mark.parametrize("cores, limit, size", [(1, 3, 1), (2, 3, 2), (8, 3, 3), (8, 2, 2), (2, 1, 1)])
def test_pool_follows_the_cores(monkeypatch, cores, limit, size):
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: set(range(cores)))
    assert pool_size(limit) == size


# RESIDUAL

def test_offset_is_the_residual_at_mid_code():
    params = params_from_values(VALUES)
    for offset in (-3e-3, 250e-6):
        assert residual(with_offset(params, offset), 128) == pytest.approx(offset, rel=1e-12)


def test_higher_code_moves_the_residual_up_by_its_weights():
    params = with_offset(params_from_values(VALUES), -1e-3)
    step = residual(params, 129) - residual(params, 128)
    assert step == pytest.approx((1 + params.k1) * 44e-6, rel=1e-9)
    assert residual(params, 0) - residual(params, 128) == pytest.approx(-(1 + params.k1) * 44e-6 * 128, rel=1e-9)


def test_comparator_offset_counts_through_g1():
    params = params_from_values(VALUES)
    expected = (1 + params.k1) * 0.4e-3 * (1 + params.k2) / params.g1
    assert residual(params, 128) == pytest.approx(expected, rel=1e-12)


# COUNT WINDOW SOURCE

def shown_window(at, value):
    """Bits shown in the first search window; decisions are shown one clock later."""
    source = Window(at, value)
    decisions = np.array(source.decide(100, np.zeros(WINDOW, dtype=np.int8), 128, 1))
    return decisions[(np.arange(WINDOW) - 1) % WINDOW]


@pytest.mark.parametrize("at, value, ones", [(SETTLE, 1, HALF + 1), (WINDOW - 1, 1, HALF + 1),
                                             (SETTLE - 1, 1, HALF), (SETTLE, 0, HALF - 1), (-1, 0, HALF)])
def test_window_forces_one_count(at, value, ones):
    shown = shown_window(at, value)
    assert shown[at] == value if at >= 0 else True
    assert int(shown[SETTLE:SETTLE + COUNT].sum()) == ones
