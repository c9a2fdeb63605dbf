import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.loop import lfsr_bits
from model.modulator import Modulator
from model.params import params_from_values
from tools.measure import sndr_db
from tools.plots import (FULL_SCALE, bench_figure, read_params, spectrum_dbfs, sndr_sweep, sweep_figures,
                         trim_transfer)

CASES = Path(__file__).parent / "cases"
VALUES = json.loads((CASES / "model_params.json").read_text())
PARAMS = params_from_values(VALUES)


# PARAMETERS

def test_params_as_model_sndr_writes_them(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(PARAMS.values(), indent=1) + "\n")
    params = read_params(path)
    assert params == PARAMS
    assert params.r1 == 99959
    assert params.trim_weights[7] == 0.0056728


def test_missing_params_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_params(tmp_path / "params.json")


@pytest.mark.parametrize("text", ['{"temp": 27, "r1": 9', "", "[1, 2]",
                                  json.dumps(dict(VALUES, cf1="x")),
                                  json.dumps({name: value for name, value in VALUES.items() if name != "dither"})])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="params.json"):
        read_params(path)


def test_bench_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 86.0107\ng1_in_pp_mv = 58.357\n")
    assert bench_figure(log, "sndr_db") == 86.0107
    assert bench_figure(log, "g1_in_pp_mv") == 58.357
    with pytest.raises(ValueError, match="k1"):
        bench_figure(log, "k1")


# AMPLITUDE SWEEP

def test_sweep_repeats_the_bench_tone():
    # model_sndr's own run: 0.3 V, noise seed 20240, LFSR dither, 4096 clocks settling
    clocks = 4096 + 2**18
    vin = 0.3 * np.sin(2 * np.pi * 1e3 * np.arange(clocks) * PARAMS.ts)
    bits = Modulator(PARAMS, seed=20240, noise=True).run(vin, lfsr_bits(clocks))
    expected = sndr_db(bits[4096:], 4.096e6, 1e3, 4e3)

    sndr = sndr_sweep(PARAMS, [-40, 20 * math.log10(0.3 / FULL_SCALE), -20])
    assert sndr[1] == expected
    assert sndr[2] - sndr[0] == pytest.approx(20, abs=1.5)


def test_sweep_rejects_a_level_above_full_scale():
    with pytest.raises(ValueError, match="level"):
        sndr_sweep(PARAMS, [-6, 3])


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures(order):
    levels = np.array([-100, -90, -80, -6, 0])
    sndr = np.array([-5, 5, 15, 86, 80])
    figures = sweep_figures(levels[::order], sndr[::order])
    assert figures["crossing_dbfs"] == pytest.approx(-95)
    assert figures["peak_db"] == 86 and figures["peak_dbfs"] == -6


def test_sweep_figures_peak_at_either_end():
    assert sweep_figures([-90, -60, 0], [-1, 20, 30])["peak_dbfs"] == 0
    assert sweep_figures([-90, -60, 0], [-1, 30, 20])["peak_dbfs"] == -60


def test_sweep_figures_take_the_lowest_crossing():
    # an overloaded top end falls below 0 dB again
    figures = sweep_figures([-90, -80, -3, 0], [-10, 10, 50, -20])
    assert figures["crossing_dbfs"] == pytest.approx(-85)


@pytest.mark.parametrize("levels, sndr", [([-90, -80], [1, 10]), ([-90, -80], [-3, -1]), ([-90, -80], [-3]),
                                          ([-90, -80], [-3, float("nan")]), ([-90, -90], [-3, 3])])
def test_sweep_figures_fail(levels, sndr):
    with pytest.raises(ValueError):
        sweep_figures(levels, sndr)


# SPECTRUM

def test_spectrum_reads_the_input_level():
    # first-order loop on a -6 dBFS tone at 1 kHz, scaled as the modulator scales its input
    count = 2**16
    tone = PARAMS.ideal_mean(FULL_SCALE / 2) * np.sin(2 * np.pi * 1e3 * np.arange(count) * PARAMS.ts)
    bits = np.empty(count, dtype=np.int8)
    state = 0.0
    for n, value in enumerate(tone):
        bits[n] = state >= 0
        state += value - (2.0 * bits[n] - 1)

    frequency, power = spectrum_dbfs(bits, PARAMS)
    peak = int(np.argmax(power[1:])) + 1
    assert frequency[peak] == pytest.approx(1e3, abs=frequency[1])
    assert power[peak] == pytest.approx(-6.02, abs=0.1)


@pytest.mark.parametrize("bits", [[0, 1, 2] * 10, [], np.zeros((4, 8))])
def test_spectrum_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        spectrum_dbfs(bits, PARAMS)


# TRIM

def test_trim_transfer_with_binary_weights():
    # k1 = 2*r1*cf1/ts = 1, so a shift at G1's input counts twice at the modulator input
    params = replace(PARAMS, cf1=PARAMS.ts / (2 * PARAMS.r1), trim_weights=tuple(1e-4 * 2**bit for bit in range(8)))
    codes, correction = trim_transfer(params)
    assert codes[0] == 0 and codes[-1] == 255
    assert correction[0] == pytest.approx(-2 * 128e-4)
    assert correction[255] == pytest.approx(2 * 127e-4)
    assert correction[128] == 0
    assert correction[129] == pytest.approx(2e-4)
