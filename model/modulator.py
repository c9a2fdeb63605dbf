import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# 1/F NOISE

class FlickerNoise:
    """Noise of one-sided density coefficient/f, one value a clock, continuing across draws.

    A bank of first-order sections, three poles a decade from 0.01 Hz to 50 kHz, each of
    variance coefficient*ln(pole ratio), sums to coefficient/f within 5% from 0.1 Hz to
    5 kHz. The bank runs at a sixteenth of the clock and is interpolated linearly; above
    5 kHz the white part of the input noise dominates.
    """

    LOWEST = 0.01
    HIGHEST = 50e3
    PER_DECADE = 3
    DECIMATION = 16
    BLOCK = 64  # bank steps advanced at once

    def __init__(self, coefficient, ts, rng):
        self.coefficient = coefficient
        self.rng = rng
        count = int(round(math.log10(self.HIGHEST / self.LOWEST) * self.PER_DECADE)) + 1
        self.poles = self.LOWEST * 10 ** (np.arange(count) / self.PER_DECADE)
        self.variance = coefficient * math.log(10) / self.PER_DECADE
        decay = np.exp(-2 * np.pi * self.poles * self.DECIMATION * ts)
        self.drive = np.sqrt(self.variance * (1 - decay**2))
        self.sections = rng.standard_normal(count) * math.sqrt(self.variance)
        self.last = float(self.sections.sum())
        self.pending = np.empty(0)

        # section k of a block is decay**(k+1) * start + sum over j <= k of decay**(k-j) * kick j
        steps = np.arange(self.BLOCK)
        lag = steps[:, None] - steps[None, :]
        self.carry = decay ** (steps[:, None] + 1)
        self.spread = np.where(lag >= 0, decay[:, None, None] ** np.maximum(lag, 0), 0.0)
        self.fraction = np.arange(1, self.DECIMATION + 1) / self.DECIMATION

    def density(self, frequency):
        """The bank's one-sided density, V^2/Hz, before sampling."""
        f = np.asarray(frequency, dtype=float)[..., None]
        return np.sum(2 * self.variance / (np.pi * self.poles) / (1 + (f / self.poles)**2), axis=-1)

    def block(self):
        kicks = self.rng.standard_normal((self.BLOCK, self.poles.size)) * self.drive
        sections = self.carry * self.sections + np.einsum("nkj,jn->kn", self.spread, kicks)
        self.sections = sections[-1]
        sums = np.concatenate(([self.last], sections.sum(axis=1)))
        self.last = sums[-1]
        return (sums[:-1, None] + np.diff(sums)[:, None] * self.fraction).ravel()

    def draw(self, count):
        if self.coefficient == 0:
            return np.zeros(count)
        # whole blocks only, so a record drawn in pieces is the record drawn at once
        blocks = -(-(count - self.pending.size) // (self.BLOCK * self.DECIMATION))
        if blocks > 0:
            self.pending = np.concatenate([self.pending] + [self.block() for _ in range(blocks)])
        out, self.pending = self.pending[:count], self.pending[count:]
        return out


# MODULATOR

class Modulator:
    """The dsm loop with its measured blocks: stage 1, G1 with trim and test shift, stage 2,
    comparator with offset and dither, input noise and kT/C of each share.

    D[n] is decided on v2[n] + comparator_offset + A*(p[n] - p[n-1]) and first acts on
    v1[n+1] and v2[n+1]; bs = 1 means D = +1.
    """

    def __init__(self, params, seed=None, noise=True):
        self.params = params
        self.noise = noise

        # One stream a source, so a record run in blocks draws exactly what one call draws
        white, flicker, share1, share2 = np.random.SeedSequence(seed).spawn(4)
        self.white = np.random.default_rng(white)
        self.flicker = FlickerNoise(params.flicker, params.ts, np.random.default_rng(flicker))
        self.share1 = np.random.default_rng(share1)
        self.share2 = np.random.default_rng(share2)

        p = params
        self.leak1 = 1 - p.a1 * (1 + p.k1)
        self.leak2 = 1 - p.a2 * (1 + p.k2)

        # white input noise, averaged over a clock
        self.input_sigma = math.sqrt(p.thermal / (2 * p.ts))

        # kT/C at each share: Cf's own sample, then the charge frozen in the Cf-C loop
        kt = BOLTZMANN * (p.temp + KELVIN)
        self.share1_sigma = math.sqrt(kt * p.cf1 / (p.c1 + p.cf1)**2 + kt * p.cf1 / (p.c1 * (p.c1 + p.cf1)))
        self.share2_sigma = math.sqrt(kt * p.cf2 / (p.c2 + p.cf2)**2 + kt * p.cf2 / (p.c2 * (p.c2 + p.cf2)))

        self.v1 = None
        self.v2 = None
        self.start()

    def start(self, v1=0.0, v2=0.0):
        self.state1 = float(v1)
        self.state2 = float(v2)
        self.dither_previous = 0

    def input_noise(self, count):
        """Input-referred noise a clock, white and 1/f, V."""
        return self.white.standard_normal(count) * self.input_sigma + self.flicker.draw(count)

    def run(self, vin, dith, code=128, test=False, states=False):
        p = self.params
        dith = np.asarray(dith)
        if dith.ndim != 1 or not np.isin(dith, (0, 1)).all():
            raise ValueError("dith: a 1-D array of 0/1 dither bits")
        count = dith.size
        if test:
            vin = np.zeros(count)
        else:
            vin = np.asarray(vin, dtype=float)
            if vin.shape != (count,):
                raise ValueError("vin and dith differ in length")
            if not np.all(np.isfinite(vin)):
                raise ValueError("vin: contains NaN or infinity")

        # G1 input shift: offset, trim code and test unit
        shift = p.g1_offset + p.trim_correction(code) + (p.test_shift if test else 0.0)

        # comparator threshold
        present = dith.astype(float)
        previous = np.concatenate(([self.dither_previous], present[:-1]))
        threshold = p.comparator_offset + p.dither * (present - previous)

        # noise
        if self.noise:
            vin = vin + self.input_noise(count)
            kick1 = self.share1.standard_normal(count) * self.share1_sigma
            kick2 = self.share2.standard_normal(count) * self.share2_sigma
        else:
            kick1 = kick2 = np.zeros(count)

        bs, v1_out, v2_out = self._loop(vin.tolist(), threshold.tolist(), kick1.tolist(), kick2.tolist(),
                                        shift, states)
        self.dither_previous = int(dith[-1]) if count else self.dither_previous
        if states:
            self.v1 = np.array(v1_out)
            self.v2 = np.array(v2_out)
        return np.array(bs, dtype=np.int8)

    def _loop(self, vin, threshold, kick1, kick2, shift, states):
        p = self.params
        a1, k1, a2, k2 = p.a1, p.k1, p.a2, p.k2
        leak1, leak2, dvref = self.leak1, self.leak2, p.dvref
        g1, g3 = p.g1, p.g3
        v1, v2 = self.state1, self.state2
        bs = []
        v1_out = [] if states else None
        v2_out = [] if states else None

        for n in range(len(vin)):
            d = 1.0 if v2 + threshold[n] >= 0 else -1.0
            bs.append(d > 0)
            if states:
                v1_out.append(v1)
                v2_out.append(v2)

            v = v1 + shift
            gain = g1 * v + g3 * v * v * v
            v1, v2 = (leak1 * v1 + a1 * (vin[n] - k1 * d * dvref) + kick1[n],
                      leak2 * v2 + a2 * (gain - k2 * d * dvref) + kick2[n])

        self.state1, self.state2 = v1, v2
        return bs, v1_out, v2_out
