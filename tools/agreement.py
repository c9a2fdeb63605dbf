import numpy as np

from tools.measure import _array, _scalar, mean_error_pct


# DITHER SOURCE

def dither_pwl(bits, ts, delay, high, low, edge=1e-9):
    """PWL times and levels of a bit source: bit 0 from t = 0, bit n from (n - 1) ts + delay.

    Each change is a ramp of length edge centred on its time, so a source read against a
    threshold between the levels switches exactly there.
    """
    bits = _array(bits, "bits")
    if not set(np.unique(bits).tolist()) <= {0.0, 1.0}:
        raise ValueError("bits: values must be 0/1")
    ts = _scalar(ts, "ts", positive=True)
    delay = _scalar(delay, "delay")
    high = _scalar(high, "high")
    low = _scalar(low, "low")
    edge = _scalar(edge, "edge", positive=True)
    if not (edge / 2 < delay and delay + edge / 2 < ts):
        raise ValueError("delay: each ramp must lie inside its own clock")

    levels = np.where(bits > 0, high, low)
    times = [0.0]
    values = [levels[0]]
    for n in np.flatnonzero(np.diff(bits)) + 1:
        centre = (n - 1) * ts + delay
        times += [centre - edge / 2, centre + edge / 2]
        values += [levels[n - 1], levels[n]]
    return np.array(times), np.array(values)


def control_vector(name, values):
    """ngspice control lines that build a vector element by element.

    alter refuses a long literal list, but takes a vector of any length.
    """
    values = _array(values, "values")
    lines = [f"let {name} = vector({values.size})"]
    lines += [f"let {name}[{index}] = {value:.9e}" for index, value in enumerate(values)]
    return lines


# AGREEMENT

def agreement_pct(model_means, circuit_means):
    """Worst 100*|model mean - circuit mean| over the points, and the point where it falls."""
    if not model_means:
        raise ValueError("no points")
    missing = sorted(set(model_means) ^ set(circuit_means))
    if missing:
        raise ValueError(f"points without both means: {', '.join(map(str, missing))}")

    errors = {}
    for point in model_means:
        model = _scalar(model_means[point], f"model mean at {point}")
        circuit = _scalar(circuit_means[point], f"circuit mean at {point}")
        for side, value in (("model", model), ("circuit", circuit)):
            if abs(value) > 1:
                raise ValueError(f"{side} mean at {point}: a bitstream mean lies within -1 and 1")
        errors[point] = float(mean_error_pct(model, circuit))
    worst = max(errors, key=errors.get)
    return errors[worst], worst
