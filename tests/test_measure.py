import math

import numpy as np
import pytest

from tools.measure import (bits_from_samples, bitstream_mean, clock_bits, decisions_against, full_scale_error_pct,
                           ideal_mean, rising_crossings, strobe_decisions,
                           integrate_noise, interpolate_null, mean_error_pct, read_wrdata, sample_at,
                           sndr_db, worst)

WRDATA = """ 0.000000000000000e+00  1.000000000000000e+00  0.000000000000000e+00 -2.500000000000000e-01
 1.000000000000000e-09  1.500000000000000e+00  1.000000000000000e-09 -5.000000000000000e-01
 2.000000000000000e-09  1.750000000000000e+00  2.000000000000000e-09 -7.500000000000000e-01
"""


def write(tmp_path, text, name="bench.data"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READ_WRDATA

def test_read_wrdata(tmp_path):
    x, (first, second) = read_wrdata(write(tmp_path, WRDATA), 2)
    assert x.tolist() == [0.0, 1e-9, 2e-9]
    assert first.tolist() == [1.0, 1.5, 1.75]
    assert second.tolist() == [-0.25, -0.5, -0.75]


def test_read_wrdata_with_header(tmp_path):
    x, (first, second) = read_wrdata(write(tmp_path, " time v(outp) time v(outn)\n" + WRDATA), 2)
    assert x.tolist() == [0.0, 1e-9, 2e-9]
    assert second.tolist() == [-0.25, -0.5, -0.75]


def test_read_wrdata_one_signal(tmp_path):
    x, (first,) = read_wrdata(write(tmp_path, "0 0.25\n1 0.5\n"), 1)
    assert x.tolist() == [0.0, 1.0]
    assert first.tolist() == [0.25, 0.5]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.data", 2)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(outp) time v(outn)\n",
])
def test_read_wrdata_empty(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), 2)


@pytest.mark.parametrize("text", [
    WRDATA + " 3.0e-09  1.8e+00  3.0e-09 -#.0e-01\n",
    WRDATA.replace("1.500000000000000e+00", "1.5OOe+00"),
    WRDATA + " time v(outp) time v(outn)\n",
    WRDATA + " 3.0e-09  nan  3.0e-09 -1.0\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), 2)


@pytest.mark.parametrize("text, signals", [
    (WRDATA, 1),
    (WRDATA, 3),
    (WRDATA + " 3.0e-09  1.8e+00  3.0e-09\n", 2),
    (WRDATA.replace(" 1.000000000000000e-09 -5", " 1.100000000000000e-09 -5"), 2),
])
def test_read_wrdata_wrong_columns(tmp_path, text, signals):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), signals)


@pytest.mark.parametrize("signals", [0, -1, 1.5, "2", True])
def test_read_wrdata_bad_signal_count(tmp_path, signals):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, WRDATA), signals)


# SAMPLING

def test_sample_at():
    t = [0.0, 1.0, 2.0, 4.0]
    v = [1.0, 3.0, 2.0, 6.0]
    assert sample_at(t, v, [0.5, 1.5, 3.0, 4.0]).tolist() == pytest.approx([2.0, 2.5, 4.0, 6.0], abs=1e-12)
    assert sample_at(t, v, 0.25) == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("times", [-0.1, 4.1, [1.0, 5.0]])
def test_sample_at_outside(times):
    with pytest.raises(ValueError):
        sample_at([0.0, 1.0, 2.0, 4.0], [1.0, 3.0, 2.0, 6.0], times)


def test_sample_at_swapped_arguments():
    with pytest.raises(ValueError):
        sample_at([1.0, 3.0, 2.0, 6.0], [0.0, 1.0, 2.0, 4.0], 1.5)


def test_bits_from_samples():
    values = [0.2, 0.9, 0.5, 0.51, -1.0, 1.7]
    assert bits_from_samples(values, 0.5).tolist() == [0, 1, 0, 1, 0, 1]
    assert bits_from_samples(values, -0.5).tolist() == [1, 1, 1, 1, 0, 1]


# MEANS

def test_bitstream_mean():
    assert bitstream_mean([1, 1, 1, 0]) == pytest.approx(0.5, abs=1e-12)
    assert bitstream_mean([0, 0, 0, 1, 0, 0, 0, 0]) == pytest.approx(-0.75, abs=1e-12)
    assert bitstream_mean([1, -1, 1, 1]) == pytest.approx(0.5, abs=1e-12)
    assert bitstream_mean(np.ones(10, dtype=np.int8)) == 1.0
    assert bitstream_mean(np.zeros(10, dtype=np.int8)) == -1.0


@pytest.mark.parametrize("bits", [[1, 0, -1], [0.5, 1.0], [2, 0]])
def test_bitstream_mean_not_bits(bits):
    with pytest.raises(ValueError):
        bitstream_mean(bits)


def test_ideal_mean():
    assert ideal_mean(0.2, 1e5, 1e-12, 0.5, 1e-6) == pytest.approx(2.0, rel=1e-12)
    assert ideal_mean(-0.3, 100e3, 0.814e-12, 0.9, 1 / 4.096e6) == pytest.approx(-0.49988, abs=1e-5)
    assert ideal_mean(np.array([0.1, -0.05]), 1e5, 1e-12, 0.5, 1e-6) == pytest.approx([1.0, -0.5], rel=1e-12)


def test_mean_error_pct():
    assert mean_error_pct(0.52, 0.5) == pytest.approx(2.0, abs=1e-9)
    assert mean_error_pct(-0.4925, -0.5) == pytest.approx(0.75, abs=1e-9)
    assert mean_error_pct(np.array([0.1, 0.3]), np.array([0.11, 0.25])) == pytest.approx([1.0, 5.0], abs=1e-9)


def test_interpolate_null():
    assert interpolate_null(1.0, -1.0, 2.0, 3.0) == pytest.approx(1.25, abs=1e-12)
    assert interpolate_null(2.0, 3.0, 1.0, -1.0) == pytest.approx(1.25, abs=1e-12)
    assert interpolate_null(-10e-6, 4.0, 10e-6, 1.0) == pytest.approx(16.6666667e-6, rel=1e-6)


def test_interpolate_null_flat():
    with pytest.raises(ValueError):
        interpolate_null(0.0, 1.0, 1.0, 1.0)


# CLOCK BITS

def bs_waveform(bits, ts, supply):
    """bs as ngspice writes it: bit k held from 2 ns after the rising edge at (k + 1/2) Ts."""
    time, level = [0.0], [0.0]
    for k, bit in enumerate(bits):
        edge = (k + 0.5) * ts + 2e-9
        if edge > time[-1]:
            time += [edge, edge + 0.1e-9]
            level += [level[-1], bit * supply]
        else:
            level[-1] = bit * supply
    time.append((len(bits) + 1) * ts)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_clock_bits():
    ts = 1 / 4.096e6
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, level = bs_waveform(bits, ts, 1.8)
    assert clock_bits(time, level, ts, 0, 8, 1.8).tolist() == bits
    assert clock_bits(time, level, ts, 3, 6, 1.8).tolist() == [1, 1, 1]


def test_clock_bits_half_clock_late():
    # bs moving half a clock later, at the falling edge, must not read the same
    ts = 1 / 4.096e6
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time, level = bs_waveform(bits, ts, 1.8)
    assert clock_bits(time, level, ts, 0, 7, 1.8).tolist() == bits[:7]
    assert clock_bits(time + ts / 2, level, ts, 1, 7, 1.8).tolist() == bits[:6]


@pytest.mark.parametrize("first, last", [(4, 4), (5, 3), (-1, 3)])
def test_clock_bits_bad_window(first, last):
    ts = 1 / 4.096e6
    time, level = bs_waveform([1, 0, 1, 0, 1, 0], ts, 1.8)
    with pytest.raises(ValueError):
        clock_bits(time, level, ts, first, last, 1.8)


# FULL SCALE

def test_full_scale_error_pct():
    assert full_scale_error_pct(0.96, 0.48) == pytest.approx(0.0, abs=1e-12)
    assert full_scale_error_pct(0.88, 0.46) == pytest.approx(4.0, abs=1e-9)
    assert full_scale_error_pct(0.46, 0.88 / 4) == pytest.approx(2.0, abs=1e-9)
    assert full_scale_error_pct(-0.88, -0.46) == pytest.approx(4.0, abs=1e-9)


def test_full_scale_error_clipped():
    # all ones at full scale against a half-scale mean of 0.6
    assert full_scale_error_pct(1.0, 0.6) == pytest.approx(20.0, abs=1e-9)


# NOISE

def test_integrate_noise_white():
    freq = np.logspace(0, 6, 61)
    density = np.full(freq.size, 10e-9)
    assert integrate_noise(freq, density, 10.0, 1e4) == pytest.approx(10e-9 * math.sqrt(9990.0), rel=1e-9)


def test_integrate_noise_band_edges_between_points():
    freq = np.logspace(0, 5, 41)
    density = 1e-9 * np.sqrt(freq)
    expected = math.sqrt(1e-18 * (4000.0**2 - 3.0**2) / 2)
    assert integrate_noise(freq, density, 3.0, 4000.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5, 100.0), (10.0, 2e5), (100.0, 10.0), (10.0, 10.0)])
def test_integrate_noise_band_not_covered(f_lo, f_hi):
    freq = np.logspace(0, 5, 41)
    with pytest.raises(ValueError):
        integrate_noise(freq, np.full(freq.size, 1e-9), f_lo, f_hi)


# SNDR

def square_wave(period, count):
    return np.where(np.arange(count) % period < period // 2, 1, -1)


def test_sndr_square_wave():
    # harmonic k of a sampled square wave has an amplitude proportional to 1/sin(pi k / period)
    period = 256
    bits = square_wave(period, 16384)
    power = {k: 1 / math.sin(math.pi * k / period)**2 for k in (1, 3, 5)}

    third_only = 10 * math.log10(power[1] / power[3])
    assert sndr_db(bits, 4.096e6, 16e3, 64e3) == pytest.approx(third_only, abs=1e-6)
    assert sndr_db((bits + 1) // 2, 4.096e6, 16e3, 64e3) == pytest.approx(third_only, abs=1e-6)

    third_and_fifth = 10 * math.log10(power[1] / (power[3] + power[5]))
    assert sndr_db(bits, 4.096e6, 16e3, 100e3) == pytest.approx(third_and_fifth, abs=1e-6)


@pytest.mark.parametrize("fs, f_signal, bandwidth", [
    (16e3, 4.096e6, 64e3),
    (4.096e6, 100e3, 64e3),
    (4.096e6, 16e3, 3e6),
])
def test_sndr_bad_frequencies(fs, f_signal, bandwidth):
    with pytest.raises(ValueError):
        sndr_db(square_wave(256, 16384), fs, f_signal, bandwidth)


def test_sndr_not_bits():
    with pytest.raises(ValueError):
        sndr_db(0.5 * square_wave(256, 16384), 4.096e6, 16e3, 64e3)


# WORST

@pytest.mark.parametrize("values, expected", [
    ([2.0, -7.0], -7.0),
    ([-7.0, 2.0], -7.0),
    ([7.0, -2.0], 7.0),
    ([-2.0, 7.0], 7.0),
    ([0.1, -0.3, 0.25], -0.3),
])
def test_worst(values, expected):
    assert worst(values) == expected


# BAD INPUT

@pytest.mark.parametrize("call", [
    lambda: sample_at([], [], 0.0),
    lambda: sample_at([[0.0, 1.0]], [[0.0, 1.0]], 0.5),
    lambda: sample_at(["a", "b"], [1.0, 2.0], 0.5),
    lambda: sample_at([0.0, 1.0], [1.0, 2.0, 3.0], 0.5),
    lambda: sample_at([0.0, 1.0], [1.0, 2.0], None),
    lambda: sample_at([0.0, 1.0], [1.0, 2.0], []),
    lambda: bits_from_samples([], 0.5),
    lambda: bits_from_samples(None, 0.5),
    lambda: bits_from_samples([[0.1, 0.9]], 0.5),
    lambda: bits_from_samples([0.1, 0.9], "half"),
    lambda: bits_from_samples([0.1, float("nan")], 0.5),
    lambda: bitstream_mean([]),
    lambda: bitstream_mean(["1", "0"]),
    lambda: bitstream_mean([[1, 0], [0, 1]]),
    lambda: ideal_mean(None, 1e5, 1e-12, 0.9, 1e-6),
    lambda: ideal_mean("0.3", 1e5, 1e-12, 0.9, 1e-6),
    lambda: ideal_mean(0.3, 1e5, 0.0, 0.9, 1e-6),
    lambda: ideal_mean(0.3, 1e5, 1e-12, 0.9, float("nan")),
    lambda: mean_error_pct(None, 0.5),
    lambda: mean_error_pct([0.1, 0.2], [0.1]),
    lambda: mean_error_pct([], []),
    lambda: interpolate_null("a", 1.0, 2.0, 3.0),
    lambda: interpolate_null(1.0, None, 2.0, 3.0),
    lambda: integrate_noise([], [], 1.0, 2.0),
    lambda: integrate_noise([1.0, 10.0, 100.0], [1e-9, 1e-9], 1.0, 10.0),
    lambda: integrate_noise([1.0, 10.0, 100.0], [1e-9, float("nan"), 1e-9], 1.0, 10.0),
    lambda: integrate_noise([1.0, 100.0, 10.0], [1e-9, 1e-9, 1e-9], 1.0, 10.0),
    lambda: integrate_noise([1.0, 10.0, 100.0], [1e-9, -1e-9, 1e-9], 1.0, 10.0),
    lambda: sndr_db([], 4.096e6, 1e3, 4e3),
    lambda: sndr_db(None, 4.096e6, 1e3, 4e3),
    lambda: clock_bits([0.0, 1e-6], [0.0, 1.8], 244e-9, 0, 8, 1.8),
    lambda: clock_bits([0.0, 1e-6], [0.0, 1.8], 0.0, 0, 2, 1.8),
    lambda: clock_bits([0.0, 1e-6], [0.0, 1.8], 244e-9, 0, 2, None),
    lambda: full_scale_error_pct(None, 0.5),
    lambda: full_scale_error_pct(0.9, "0.45"),
    lambda: full_scale_error_pct(1.5, 0.45),
    lambda: worst([]),
    lambda: worst(None),
    lambda: worst([[1.0, -2.0]]),
    lambda: worst(["a"]),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# REPEATED TIME POINTS

def test_read_wrdata_repeated_time_keeps_later_row(tmp_path):
    text = "0 0.0\n1e-9 0.5\n1e-9 0.75\n2e-9 1.0\n"
    x, (first,) = read_wrdata(write(tmp_path, text), 1)
    assert x.tolist() == [0.0, 1e-9, 2e-9]
    assert first.tolist() == [0.0, 0.75, 1.0]


def test_read_wrdata_scale_backwards(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, "0 0.0\n2e-9 0.5\n1e-9 0.75\n"), 1)


# CROSSINGS AND DECISIONS

def test_rising_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 2.0, 2.0])
    assert rising_crossings(t, v, 0.5).tolist() == [0.5, 3.25]
    assert rising_crossings(t, -v, -0.5).tolist() == [1.5]


def strobe_record(preamp_levels, decisions, period=100.0):
    """A strobe at 10 + k period, the preamp holding its level around it and d settling 20 later.

    A second rising edge at 70 + k period stands for a glitch of the latch's early reset.
    """
    t, strobe, preamp, d, int2 = [], [], [], [], []
    for k, (level, decision) in enumerate(zip(preamp_levels, decisions)):
        start = k * period
        for offset, s, dd in ((0, 0, None), (9, 0, None), (11, 1.8, None), (30, 1.8, decision), (60, 0, decision),
                              (65, 0, decision), (75, 1.8, decision), (80, 0, decision)):
            t.append(start + offset)
            strobe.append(s)
            preamp.append(level)
            int2.append(level / 20)
            d.append(1.8 if (dd if dd is not None else (decisions[k - 1] if k else 1)) > 0 else 0.0)
    t.append(len(preamp_levels) * period)
    for series, value in ((strobe, 0), (preamp, 0), (int2, 0), (d, d[-1])):
        series.append(value)
    return [np.array(series, float) for series in (t, strobe, preamp, d, int2)]


def test_strobe_decisions_rows():
    t, strobe, preamp, d, int2 = strobe_record([2e-3, -3e-3, 0.5e-3], [1, -1, -1])
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 30.0, 0, 3)
    assert extra == 3
    assert rows[:, 0].tolist() == pytest.approx([10.0, 110.0, 210.0])
    assert rows[:, 1].tolist() == pytest.approx([1e-4, -1.5e-4, 0.25e-4])
    assert rows[:, 2].tolist() == pytest.approx([2e-3, -3e-3, 0.5e-3])
    assert rows[:, 3].tolist() == [1, -1, -1]


def test_strobe_decisions_read_late_enough():
    # Read 5 after the strobe, d still holds the previous decision, so the first flip is missed.
    t, strobe, preamp, d, int2 = strobe_record([2e-3, -3e-3], [1, -1])
    assert strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 5.0, 0, 2)[0][:, 3].tolist() == [1, 1]


def test_strobe_decisions_period_picks_the_clock_edge():
    # With a period of 65 the glitch at 70 opens clock 1 and the strobe at 110 is its extra
    # evaluation; the glitch at 170 lies in clock 2, outside the window.
    t, strobe, preamp, d, int2 = strobe_record([2e-3, -3e-3], [1, -1])
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 65.0, 5.0, 0, 2)
    assert extra == 1
    assert rows[:, 0].tolist() == pytest.approx([10.0, 70.0])


def test_strobe_decisions_clock_without_strobe():
    # With the period halved the glitches at 70 and 170 fall late in clocks 1 and 3, which have no strobe.
    t, strobe, preamp, d, int2 = strobe_record([2e-3, -3e-3], [1, -1])
    with pytest.raises(ValueError, match="strobes in clocks"):
        strobe_decisions(t, strobe, preamp, d, int2, 1.8, 50.0, 5.0, 0, 4)
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 50.0, 5.0, 2, 3)
    assert rows[:, 0].tolist() == pytest.approx([110.0])
    assert extra == 0


def test_strobe_decisions_window():
    # Clock 1 goes against 5 mV, clock 4 against 3 mV; every clock has one glitch.
    levels = [2e-3, -5e-3, 2e-3, -2e-3, 3e-3, -2e-3]
    decisions = [1, 1, 1, -1, -1, -1]
    t, strobe, preamp, d, int2 = strobe_record(levels, decisions)
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 30.0, 2, 6)
    assert rows[:, 0].tolist() == pytest.approx([210.0, 310.0, 410.0, 510.0])
    assert extra == 4
    assert decisions_against(rows, 1e-3) == (1, pytest.approx(3e-3))
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 30.0, 0, 3)
    assert extra == 3
    assert decisions_against(rows, 1e-3) == (1, pytest.approx(5e-3))
    rows, extra = strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 30.0, 0, 6)
    assert extra == 6
    assert decisions_against(rows, 1e-3) == (2, pytest.approx(5e-3))


@pytest.mark.parametrize("first, last", [(3, 3), (4, 2), (-1, 2), (0.5, 2), (0, 7), (None, 2)])
def test_strobe_decisions_bad_window(first, last):
    t, strobe, preamp, d, int2 = strobe_record([2e-3] * 6, [1] * 6)
    with pytest.raises(ValueError):
        strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 30.0, first, last)


def test_strobe_decisions_record_ends_early():
    t, strobe, preamp, d, int2 = strobe_record([2e-3] * 3, [1] * 3)
    with pytest.raises(ValueError, match="ends"):
        strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 95.0, 0, 3)
    assert len(strobe_decisions(t, strobe, preamp, d, int2, 1.8, 100.0, 95.0, 0, 2)[0]) == 2


def test_strobe_decisions_no_strobe():
    t, strobe, preamp, d, int2 = strobe_record([2e-3], [1])
    with pytest.raises(ValueError):
        strobe_decisions(t, np.zeros_like(strobe), preamp, d, int2, 1.8, 100.0, 30.0, 0, 1)
    with pytest.raises(ValueError):
        strobe_decisions(t, strobe, preamp[:-1], d, int2, 1.8, 100.0, 30.0, 0, 1)


def test_decisions_against_counts_sign_and_margin():
    rows = np.array([[0, 0, 2e-3, 1], [1, 0, 2e-3, -1], [2, 0, -5e-3, 1], [3, 0, 0.5e-3, -1], [4, 0, -3e-3, -1]])
    assert decisions_against(rows, 1e-3) == (2, pytest.approx(5e-3))
    assert decisions_against(rows[::-1], 1e-3) == (2, pytest.approx(5e-3))
    assert decisions_against(rows, 1e-2) == (0, 0.0)
    swapped = rows.copy()
    swapped[:, 3] *= -1
    assert decisions_against(swapped, 1e-3)[0] == 2


@pytest.mark.parametrize("rows", [
    np.zeros((3, 3)),
    np.array([[0, 0, 2e-3, 0.5]]),
    np.array([[0, 0, np.nan, 1]]),
])
def test_decisions_against_garbled(rows):
    with pytest.raises(ValueError):
        decisions_against(rows, 1e-3)
