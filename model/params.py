import math
import numbers
from dataclasses import dataclass, fields

from model.blocks import JOBS, TRIM_NAMES, measure_values
from model.loop import Coefficients

TRIM_BITS = 8
TRIM_MID = 128


@dataclass(frozen=True)
class Params(Coefficients):
    temp: float  # C, of the block runs
    r1: float  # ohm, input resistor, one side
    rl: float  # ohm, G1's Thevenin output resistance, one side
    r2x: float  # ohm, int2's series resistor, one side
    c1: float  # F, int1 differential, CM caps and G1's input included
    cf1: float  # F, effective: charge of one share over dvref, the switches' own charge included
    c2: float  # F, int2 differential, MIM plus the comparator's input
    cf2: float  # F, effective, as cf1
    g1: float  # V/V, G1's differential Thevenin gain
    g3: float  # V/V^3, cubic term at G1's input
    g1_offset: float  # V at G1's input, added to v1
    trim_weights: tuple  # V at G1's input, bit 0 first, change when the bit goes 0 -> 1
    test_shift: float  # V at G1's input in test mode
    comparator_offset: float  # V at int2, added to v2 before the decision
    dither: float  # V at int2, A of A*(p[n] - p[n-1])
    thermal: float  # V^2/Hz at the modulator input, white part
    flicker: float  # V^2 at the modulator input, density flicker/f
    ts: float = 1 / 4.096e6
    dvref: float = 0.9

    @property
    def r2(self):
        return self.rl + self.r2x

    def trim_correction(self, code):
        """Shift at G1's input of a trim code against the mid code 128."""
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 1 << TRIM_BITS:
            raise ValueError(f"trim code {code!r}: an integer 0 to {(1 << TRIM_BITS) - 1}")
        code = int(code)
        return sum(weight * (((code >> bit) & 1) - ((TRIM_MID >> bit) & 1))
                   for bit, weight in enumerate(self.trim_weights))

    def values(self):
        """The printed names and values, as params_from_values reads them."""
        out = {}
        for field in fields(self):
            if field.name == "trim_weights":
                for bit, weight in enumerate(self.trim_weights):
                    out[f"trim_weight_{bit}"] = weight
            else:
                out[field.name] = getattr(self, field.name)
        return out


# NAMES
# Each name is the Params field it fills, in SI units. The trim weights print as
# trim_weight_0 to trim_weight_7, and ts and dvref may be left out.
SCALAR_NAMES = ("temp", "r1", "rl", "r2x", "c1", "cf1", "c2", "cf2", "g1", "g3", "g1_offset",
                "test_shift", "comparator_offset", "dither", "thermal", "flicker")
OPTIONAL_NAMES = ("ts", "dvref")
POSITIVE_NAMES = ("r1", "rl", "r2x", "c1", "cf1", "c2", "cf2", "g1", "ts", "dvref")
NONNEGATIVE_NAMES = ("thermal", "flicker")


def _number(values, name):
    if name not in values:
        raise ValueError(f"parameter {name} is missing")
    value = values[name]
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"parameter {name}: {value!r} is not a number") from None
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"parameter {name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite")
    if name in POSITIVE_NAMES and value <= 0:
        raise ValueError(f"parameter {name} = {value:g} must be positive")
    if name in NONNEGATIVE_NAMES and value < 0:
        raise ValueError(f"parameter {name} = {value:g} must not be negative")
    return value


def params_from_values(values: dict) -> Params:
    """Params from a dict of printed names, such as the block decks' figures.

    Names (SI units): temp (C), r1, rl, r2x (ohm, one side), c1, c2 (F, differential),
    cf1, cf2 (F, effective feedback capacitance), g1 (V/V), g3 (V/V^3), g1_offset,
    test_shift (V at G1's input), trim_weight_0 ... trim_weight_7 (V at G1's input, bit 0
    to 7), comparator_offset, dither (V at int2), thermal (V^2/Hz), flicker (V^2), and
    optionally ts (s) and dvref (V). Values may be numbers or numeric strings; other names
    are ignored.
    """
    if not isinstance(values, dict):
        raise ValueError("parameters: expected a dict of names and values")
    scalars = {name: _number(values, name) for name in SCALAR_NAMES}
    scalars.update({name: _number(values, name) for name in OPTIONAL_NAMES if name in values})
    weights = tuple(_number(values, name) for name in TRIM_NAMES)
    return Params(trim_weights=weights, **scalars)


def measure(workdir, corner, jobs=JOBS, slots=None, stop=None) -> Params:
    """Run the block decks in workdir at a corner (model.blocks.Corner).

    A failed simulation or an unmeasurable value raises.
    """
    return params_from_values(measure_values(workdir, corner, jobs, slots, stop))
