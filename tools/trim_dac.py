from tools.figures import read_values
from tools.measure import interpolate_null


def settled_outputs(values, names, xlow, xhigh, low, high):
    """G1's averaged output for each name, from the halves NAME_first_v and NAME_second_v,
    and the largest difference of two halves referred to the input.

    low and high name the two inputs xlow and xhigh at one code, which give the slope.
    """
    def whole(name):
        return (values[f"{name}_first_v"] + values[f"{name}_second_v"]) / 2

    slope = (whole(high) - whole(low)) / (xhigh - xlow)
    if slope == 0:
        raise ValueError("G1 output does not follow the input")
    outputs = {name: whole(name) for name in names}
    drift = max(abs(values[f"{name}_first_v"] - values[f"{name}_second_v"]) / abs(slope) for name in names)
    return outputs, drift


def read_codes(path, codes):
    """The two inputs, G1's settled output at each code and the halves' largest difference at the
    input, from a deck's values file with code 128 at both inputs as y128low and y128high."""
    halves = [f"{code}_{half}_v" for code in codes for half in ("first", "second")]
    values = read_values(path, ["xlow_v", "xhigh_v"] + halves)
    outputs, drift = settled_outputs(values, codes, values["xlow_v"], values["xhigh_v"], "y128low", "y128high")
    return values["xlow_v"], values["xhigh_v"], outputs, drift


def code128(xlow, xhigh, y128low, y128high):
    """Slope of G1's averaged output against the input, and the null input, at code 128."""
    slope = (y128high - y128low) / (xhigh - xlow)
    if slope == 0:
        raise ValueError("G1 output does not follow the input")
    return slope, interpolate_null(xlow, y128low, xhigh, y128high)


def corrections(xlow, xhigh, y128low, y128high, y0, y127, y255):
    # CORRECTION AT EACH CODE
    # A code's correction is the input it adds, the negative of the null input.
    slope, null128 = code128(xlow, xhigh, y128low, y128high)
    return {0: y0 / slope, 127: y127 / slope, 128: -null128, 255: y255 / slope}


def carry(xlow, xhigh, y128low, y128high, y127):
    """Step from code 127 to 128 at the input, from code 128 at two inputs and code 127 at zero input."""
    slope, null128 = code128(xlow, xhigh, y128low, y128high)
    return -null128 - y127 / slope


def dac_figures(correction):
    middle = (correction[127] + correction[128]) / 2
    up = correction[255] - middle
    down = middle - correction[0]
    return {
        "span_mv": min(up, down) * 1e3,
        "step_uv": (correction[255] - correction[0]) / 255 * 1e6,
        "carry_uv": (correction[128] - correction[127]) * 1e6,
        "zero_uv": middle * 1e6,
    }
