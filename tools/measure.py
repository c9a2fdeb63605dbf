import math
from pathlib import Path

import numpy as np

SIGNAL_HALF_WIDTH = 5  # bins either side of the tone, and DC bins above 0


# INPUT CHECKS

def _array(values, name, ndim=1, min_size=1):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array") from error
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name}: not numeric")
    if array.ndim != ndim:
        raise ValueError(f"{name}: expected {ndim} dimension(s), got {array.ndim}")
    if array.size < min_size:
        raise ValueError(f"{name}: needs at least {min_size} value(s)")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _scalar(value, name, positive=False):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value[()]
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name}: not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite")
    if positive and value <= 0:
        raise ValueError(f"{name}: must be positive")
    return value


def _numeric(values, name):
    if np.ndim(values) == 0:
        return _scalar(values, name)
    return _array(values, name, ndim=np.ndim(values))


def _increasing(t, name):
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: must hold at least two strictly increasing values")


def _bits(bits):
    bits = _array(bits, "bits")
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0}:
        return 2 * bits - 1
    if levels <= {-1.0, 1.0}:
        return bits
    raise ValueError("bits: values must be 0/1 or -1/+1")


# FILES

def read_wrdata(path, signals):
    if isinstance(signals, bool) or not isinstance(signals, (int, np.integer)) or signals < 1:
        raise ValueError("signals: must be a positive integer")
    columns = 2 * signals
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # ngspice writes vector names on the first line when wr_vecnames is set
            if not rows and all(not _is_number(field) for field in fields):
                continue
            raise ValueError(f"{path}:{number}: not a numeric line") from None
        if len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: contains NaN or infinity")
    x = data[:, 0]
    if not np.allclose(data[:, 0::2], x[:, None], rtol=1e-9, atol=0):
        raise ValueError(f"{path}: scale columns differ")

    # ngspice can write the time point of a breakpoint twice; the later row stands.
    step = np.diff(x)
    if np.any(step < 0):
        raise ValueError(f"{path}: the scale goes backwards")
    keep = np.append(step > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * i + 1] for i in range(signals)]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# SAMPLING

def _waveform(t, v):
    t = _array(t, "t")
    v = _array(v, "v")
    if v.shape != t.shape:
        raise ValueError("t and v differ in length")
    _increasing(t, "t")
    return t, v


def sample_at(t, v, times):
    t, v = _waveform(t, v)
    scalar = np.ndim(times) == 0
    times = _numeric(times, "times")
    if np.any(np.asarray(times) < t[0]) or np.any(np.asarray(times) > t[-1]):
        raise ValueError("times: outside the range of t")
    values = np.interp(times, t, v)
    return float(values) if scalar else values


def bits_from_samples(values, threshold):
    values = _array(values, "values")
    threshold = _scalar(threshold, "threshold")
    return (values > threshold).astype(np.int8)


def clock_bits(t, v, ts, first, last, supply):
    """Bits of clocks first to last - 1, read 5 ns before each falling clock edge.

    bs moves just after each rising clk edge at (k + 1/2) Ts, so it is steady there.
    """
    ts = _scalar(ts, "ts", positive=True)
    supply = _scalar(supply, "supply", positive=True)
    first, last = int(_scalar(first, "first")), int(_scalar(last, "last"))
    if not 0 <= first < last:
        raise ValueError("first and last: need 0 <= first < last")
    cycles = np.arange(first, last)
    return bits_from_samples(sample_at(t, v, (cycles + 1) * ts - 5e-9), supply / 2)


def rising_crossings(t, v, level):
    """Times at which v rises through level, interpolated between time points."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# DECISIONS

def strobe_decisions(t, strobe, preamp, d, int2, supply, period, read_delay, first, last):
    """One row a clock from first to last - 1: the strobe's time, int2 and the preamp's differential
    output there, and the decision.

    The strobe of clock k is the first rising crossing of the latch's evaluate node through half
    the supply within a quarter period after k period. Any other crossing in those clocks is an
    extra evaluation, counted and returned beside the rows. The decision is d read read_delay after
    the strobe, high for +1. Every clock of the window must have its strobe and its decision.
    """
    t = _array(t, "t")
    supply = _scalar(supply, "supply", positive=True)
    period = _scalar(period, "period", positive=True)
    read_delay = _scalar(read_delay, "read_delay", positive=True)
    first, last = _clock_window(first, last)
    for name, values in (("preamp", preamp), ("d", d), ("int2", int2)):
        if _array(values, name).shape != t.shape:
            raise ValueError(f"t and {name} differ in length")
    crossings = rising_crossings(t, strobe, supply / 2)
    clocks = np.floor(crossings / period)
    early = crossings - clocks * period < period / 4
    opening = early & np.append(True, clocks[1:] != clocks[:-1])
    counted = (clocks >= first) & (clocks < last)
    times = crossings[opening & counted]
    if times.size != last - first:
        raise ValueError(f"strobe: {times.size} strobes in clocks {first} to {last - 1}, expected {last - first}")
    if times[-1] + read_delay > t[-1]:
        raise ValueError("strobe: the record ends before the last decision")
    extra = int(np.count_nonzero(~opening & counted))
    decisions = np.where(sample_at(t, d, times + read_delay) > supply / 2, 1, -1)
    rows = np.column_stack((times, sample_at(t, int2, times), sample_at(t, preamp, times), decisions))
    return rows, extra


def read_strobes(path, supply, period, read_delay, first, last):
    """Strobe rows and extra evaluations of clocks first to last - 1 from a wrdata file of evaluate,
    the preamp's output, d and int2."""
    t, (strobe, preamp, d, int2) = read_wrdata(path, 4)
    return strobe_decisions(t, strobe, preamp, d, int2, supply, period, read_delay, first, last)


def _clock_window(first, last):
    first, last = _scalar(first, "first"), _scalar(last, "last")
    if first != int(first) or last != int(last) or not 0 <= first < last:
        raise ValueError("first and last: whole clocks with 0 <= first < last")
    return int(first), int(last)


def decisions_against(strobes, margin):
    """Decisions whose sign differs from a preamp output larger than margin, and the largest such output."""
    strobes = _array(strobes, "strobes", ndim=2)
    if strobes.shape[1] != 4:
        raise ValueError("strobes: expected time, int2, preamp and decision columns")
    margin = _scalar(margin, "margin", positive=True)
    preamp, decisions = strobes[:, 2], strobes[:, 3]
    if not np.all(np.isin(decisions, (-1, 1))):
        raise ValueError("strobes: decisions must be -1 or +1")
    against = (np.abs(preamp) > margin) & (np.sign(preamp) != decisions)
    largest = float(np.max(np.abs(preamp[against]))) if np.any(against) else 0.0
    return int(np.count_nonzero(against)), largest


# BITSTREAM MEAN

def bitstream_mean(bits):
    return float(np.mean(_bits(bits)))


def ideal_mean(vin, r1, cf1, dvref, ts):
    vin = _numeric(vin, "vin")
    r1 = _scalar(r1, "r1", positive=True)
    cf1 = _scalar(cf1, "cf1", positive=True)
    dvref = _scalar(dvref, "dvref", positive=True)
    ts = _scalar(ts, "ts", positive=True)
    return ts * vin / (2 * r1 * cf1 * dvref)


def mean_error_pct(measured, ideal):
    measured = _numeric(measured, "measured")
    ideal = _numeric(ideal, "ideal")
    if np.shape(measured) != np.shape(ideal):
        raise ValueError("measured and ideal differ in shape")
    return 100 * np.abs(measured - ideal)


def full_scale_error_pct(full_mean, half_mean):
    """Departure of the full-scale mean from twice the half-scale mean, in % of full scale.

    The static gain error scales both means alike and cancels, so what is left is clipping.
    """
    full_mean = _scalar(full_mean, "full_mean")
    half_mean = _scalar(half_mean, "half_mean")
    for name, value in (("full_mean", full_mean), ("half_mean", half_mean)):
        if abs(value) > 1:
            raise ValueError(f"{name}: a bitstream mean lies within -1 and 1")
    return 100 * abs(full_mean - 2 * half_mean)


def interpolate_null(x1, y1, x2, y2):
    x1, y1 = _scalar(x1, "x1"), _scalar(y1, "y1")
    x2, y2 = _scalar(x2, "x2"), _scalar(y2, "y2")
    if y1 == y2:
        raise ValueError("y1 equals y2, the line has no null")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


# NOISE

def integrate_noise(freq, density, f_lo, f_hi):
    freq = _array(freq, "freq")
    density = _array(density, "density")
    if density.shape != freq.shape:
        raise ValueError("freq and density differ in length")
    _increasing(freq, "freq")
    if np.any(density < 0):
        raise ValueError("density: negative value")
    f_lo = _scalar(f_lo, "f_lo")
    f_hi = _scalar(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise ValueError("f_lo must be below f_hi")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError("the frequency grid does not cover the band")

    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    p = np.concatenate(([np.interp(f_lo, freq, power)], power[inside], [np.interp(f_hi, freq, power)]))
    return math.sqrt(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2))


def sndr_db(bits, fs, f_signal, bandwidth):
    x = _bits(bits)
    fs = _scalar(fs, "fs", positive=True)
    f_signal = _scalar(f_signal, "f_signal", positive=True)
    bandwidth = _scalar(bandwidth, "bandwidth", positive=True)
    if bandwidth > fs / 2:
        raise ValueError("bandwidth above fs/2")
    if f_signal > bandwidth:
        raise ValueError("f_signal outside the band")

    # 4-term Blackman-Harris, periodic so that a coherent tone stays within 3 bins
    count = x.size
    phase = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft(x * window))**2

    # bins
    # A tone off a bin center leaks through the window sidelobes to about -87 dBc
    # over 4 kHz at 2^18 points, so keep the tone on a bin when SNDR is above 80 dB.
    bin_width = fs / count
    signal_bin = int(round(f_signal / bin_width))
    band_bin = int(bandwidth / bin_width)
    half = SIGNAL_HALF_WIDTH
    if signal_bin - half <= half:
        raise ValueError("tone too close to DC for the record length")
    signal_bins = np.arange(signal_bin - half, min(signal_bin + half, band_bin) + 1)
    noise_bins = np.setdiff1d(np.arange(half + 1, band_bin + 1), signal_bins)
    if noise_bins.size == 0:
        raise ValueError("no noise bins in the band")

    signal = np.sum(spectrum[signal_bins])
    noise = np.sum(spectrum[noise_bins])
    if noise == 0:
        raise ValueError("no noise or distortion in the band")
    return 10 * math.log10(signal / noise)


# SUMMARY

def worst(values):
    values = _array(values, "values")
    return float(values[np.argmax(np.abs(values))])
