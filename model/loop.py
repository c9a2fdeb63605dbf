from dataclasses import dataclass

import numpy as np

LFSR_SEED = 0xACE1
LFSR_PERIOD = 65535
DITHER_AMPLITUDE = 0.5e-3  # V, referred to V2, comparator_dither at tt


# LFSR

def lfsr_step(state):
    """Shift the x^16 + x^14 + x^13 + x^11 + 1 Fibonacci register once to the right.

    The new bit 15 is bit 0 ^ bit 2 ^ bit 3 ^ bit 5 of the old state.
    """
    feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (feedback << 15)


def lfsr_bits(count, seed=LFSR_SEED):
    """Dither bits p[0], p[1], ..., where p[n] is bit 0 of the state before shift n.

    The first 16 bits are the seed read from bit 0 up, so 0xACE1 gives
    1,0,0,0, 0,1,1,1, 0,0,1,1, 0,1,0,1 and then 0,1,0,0, 0,1,0,0.
    """
    if not 0 < seed < 1 << 16:
        raise ValueError("LFSR seed must be a nonzero 16-bit value")
    bits = np.empty(count, dtype=np.int8)
    state = seed
    for n in range(count):
        bits[n] = state & 1
        state = lfsr_step(state)
    return bits


def dither_threshold(count, amplitude=DITHER_AMPLITUDE, seed=LFSR_SEED):
    """Comparator threshold A*(p[n] - p[n-1]); the previous-bit register resets to 0."""
    p = lfsr_bits(count, seed)
    p_previous = np.concatenate(([0], p[:-1]))
    return amplitude * (p - p_previous)


# LOOP

class Coefficients:
    """Loop coefficients from r1, c1, cf1, r2, c2, cf2, g1, ts and dvref."""

    @property
    def a1(self):
        return self.ts / (2 * self.r1 * (self.c1 + self.cf1))

    @property
    def k1(self):
        return 2 * self.r1 * self.cf1 / self.ts

    @property
    def a2(self):
        return self.ts / (2 * self.r2 * (self.c2 + self.cf2))

    @property
    def k2(self):
        return 2 * self.r2 * self.cf2 / self.ts

    @property
    def eps(self):
        return (1 + self.k1) * self.k2 / (self.k1 * self.g1)

    @property
    def r(self):
        return self.k2 / (self.g1 * self.k1 * self.a1)

    def ideal_mean(self, vin):
        return vin / (self.k1 * self.dvref) * (1 - self.eps)


@dataclass(frozen=True)
class Loop(Coefficients):
    r1: float = 100e3  # ohm a side
    c1: float = 122.7e-12  # differential, CM caps included
    cf1: float = 1.208e-12
    r2: float = 346e3  # ohm a side, G1 load included
    c2: float = 72e-12  # preamp gates included
    cf2: float = 70.6e-15
    g1: float = 10.25  # g1_gain block bench, tt
    ts: float = 1 / 4.096e6
    dvref: float = 0.9
    g3: float = 0.0  # V/V^3, G1 cubic term
    g1_offset: float = 0.0  # G1 input offset
    comparator_offset: float = 0.0  # added to V2

    def gain_stage(self, v1):
        v = v1 + self.g1_offset
        return self.g1 * v + self.g3 * v**3

    def decide(self, v2, threshold):
        return np.where(v2 + threshold + self.comparator_offset >= 0, 1.0, -1.0)


@dataclass
class Trace:
    d: np.ndarray  # D[n], +1 or -1
    v1: np.ndarray | None = None  # V1[n], the state D[n] sees
    v2: np.ndarray | None = None


def simulate(loop, vin, threshold=None, v1=0.0, v2=0.0, states=False):
    """Run the loop over vin[n], one row a clock; extra columns are independent lanes.

    D[n] is decided on V2[n] and first acts on V1[n+1] and V2[n+1].
    """
    vin = np.asarray(vin, dtype=float)
    clocks = vin.shape[0]
    vin_lanes = vin.reshape(clocks, -1)
    lanes = vin_lanes.shape[1]
    if threshold is None:
        threshold = np.zeros((clocks, 1))
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float).reshape(clocks, -1), (clocks, lanes))

    a1, k1, a2, k2, dvref = loop.a1, loop.k1, loop.a2, loop.k2, loop.dvref
    leak1 = 1 - a1 * (1 + k1)
    leak2 = 1 - a2 * (1 + k2)
    v1 = np.full(lanes, v1, dtype=float)
    v2 = np.full(lanes, v2, dtype=float)

    d_out = np.empty((clocks, lanes), dtype=np.int8)
    v1_out = np.empty((clocks, lanes)) if states else None
    v2_out = np.empty((clocks, lanes)) if states else None

    for n in range(clocks):
        d = loop.decide(v2, threshold[n])
        d_out[n] = d
        if states:
            v1_out[n] = v1
            v2_out[n] = v2

        v1, v2 = (leak1 * v1 + a1 * (vin_lanes[n] - k1 * d * dvref),
                  leak2 * v2 + a2 * (loop.gain_stage(v1) - k2 * d * dvref))

    shape = vin.shape
    return Trace(d_out.reshape(shape),
                 v1_out.reshape(shape) if states else None,
                 v2_out.reshape(shape) if states else None)
