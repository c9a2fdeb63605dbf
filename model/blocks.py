import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tools.measure import integrate_noise, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"
JOBS = 3

NOISE_LOW = 1.0
NOISE_HIGH = 4e3
NOISE_FIT_TOLERANCE = 0.03  # of the rms in band
DITHER_ASYMMETRY = 0.25  # of A
TRIM_NAMES = tuple(f"trim_weight_{bit}" for bit in range(8))
SHARE_POINTS = 4
SHARE_NAMES = tuple(f"share_{kind}_{point}" for kind in ("decision", "level1", "level2", "charge1", "charge2")
                    for point in range(SHARE_POINTS))
SHARE_FIT_TOLERANCE = 0.01  # of the charge of one share, cf*dvref

# The switches add a few fF to each plate. An effective Cf outside this band of the ac value
# means a switch that never closes or a decision wired the wrong way.
SHARE_RATIO = (0.9, 1.25)

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|fatal|abort|timestep too small|singular matrix|stepping failed|"
                     r"no such|undefined|unable to|not a valid|too (few|many) parameters", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


# DECKS

@dataclass
class Deck:
    name: str  # run folder and label
    file: str  # under bench/model
    prints: tuple  # names the deck must echo
    params: dict = field(default_factory=dict)
    after: tuple = ()  # decks whose values feed params

    def text(self, header, netlist, values):
        text = (DECKS / self.file).read_text()
        text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
        params = {name: (value(values) if callable(value) else value) for name, value in self.params.items()}
        lines = text.rstrip().splitlines()
        if lines[-1].strip().lower() != ".end":
            raise BlockError(f"{self.file}: the deck does not close with .end")
        overrides = [f".param {name}={value!r}" for name, value in params.items()]
        return "\n".join(lines[:-1] + overrides + [".end"]) + "\n"


COMPARATOR_PRINTS = ("threshold_below", "threshold_above", "at_window_edge")


def decks():
    return [
        Deck("filter", "filter.sp", ("r2x", "c1", "cf1", "c2", "cf2", "comparator_cin")),
        Deck("g1", "g1.sp", ("r1", "rl", "g1_small", "test_shift") + TRIM_NAMES),
        Deck("share", "share.sp", SHARE_NAMES),
        Deck("noise", "noise.sp", (), after=("filter",),
             params={"cf1": lambda v: v["filter"]["cf1"], "cf2": lambda v: v["filter"]["cf2"]}),
        # threshold at int2 for (p[n-1], p[n]) = (0, 0), (0, 1) and (1, 0); window at int2
        Deck("offset", "comparator.sp", COMPARATOR_PRINTS,
             params={"previous": 0, "present": 0, "low": -1.5e-3, "high": 1.5e-3, "steps": 8}),
        Deck("rise", "comparator.sp", COMPARATOR_PRINTS,
             params={"previous": 0, "present": 1, "low": -2.5e-3, "high": 2.5e-3, "steps": 9}),
        Deck("fall", "comparator.sp", COMPARATOR_PRINTS,
             params={"previous": 1, "present": 0, "low": -2.5e-3, "high": 2.5e-3, "steps": 9}),
    ]


# RUNS

def read_log(path, names):
    """The echoed values of a deck's log; any ngspice complaint or missing value raises."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise BlockError(f"{path}:{number}: {match.group(1)} is not finite")
            if match.group(1) in found:
                raise BlockError(f"{path}:{number}: {match.group(1)} printed twice")
            found[match.group(1)] = value
        elif TROUBLE.search(line):
            raise BlockError(f"{path}:{number}: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{path}: no value for {', '.join(missing)}")
    return found


def run_decks(workdir, header, netlist, jobs=JOBS, slots=None, stop=None):
    """Run every deck in its own folder under workdir, at most jobs at once; values by deck.

    slots, a semaphore, caps the processes that these decks share with other runs. When the
    event stop is set, the running decks are killed and BlockError is raised.
    """
    workdir = Path(workdir)
    waiting = decks()
    running = {}
    values = {}
    try:
        while waiting or running:
            if stop is not None and stop.is_set():
                raise BlockError(f"{workdir}: stopped, another simulation of the run failed")
            for deck in list(waiting):
                if len(running) >= jobs:
                    break
                if all(name in values for name in deck.after):
                    if slots is not None and not slots.acquire(blocking=False):
                        break
                    folder = workdir / deck.name
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "deck.sp").write_text(deck.text(header, netlist, values))
                    log = open(folder / "run.log", "w")
                    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                    running[deck.name] = (deck, process, log)
                    waiting.remove(deck)

            time.sleep(0.05)
            for name, (deck, process, log) in list(running.items()):
                if process.poll() is None:
                    continue
                log.close()
                del running[name]
                if slots is not None:
                    slots.release()
                if process.returncode != 0:
                    raise BlockError(f"{workdir / name}/run.log: ngspice exited with {process.returncode}")
                values[name] = read_log(workdir / name / "run.log", deck.prints)
    finally:
        for deck, process, log in running.values():
            process.kill()
            process.wait()
            log.close()
            if slots is not None:
                slots.release()
    return values


# FITS

def g1_fit(differential, transfer):
    """G1's offset, gain and cubic term from its DC transfer: out = g1*v + g3*v**3, v = x + offset.

    A cubic polynomial is fitted; its even term, from mismatch, is left out of the model.
    """
    x = np.asarray(differential, dtype=float)
    y = np.asarray(transfer, dtype=float)
    if x.size < 8 or x.shape != y.shape:
        raise BlockError("G1 transfer: too few points")
    scale = np.max(np.abs(x))
    c3, _, c1, c0 = np.polyfit(x / scale, y, 3)
    c3 /= scale**3
    c1 /= scale

    g3 = c3
    offset = c0 / c1
    for _ in range(20):
        g1 = c1 - 3 * g3 * offset**2
        offset = (c0 - g3 * offset**3) / g1
    g1 = c1 - 3 * g3 * offset**2
    if not g1 > 0:
        raise BlockError(f"G1 transfer: gain {g1:g} is not positive")
    residual = y - (g1 * (x + offset) + g3 * (x + offset)**3)
    return g1, g3, offset, float(np.max(np.abs(residual)))


def noise_fit(frequency, density, low=NOISE_LOW, high=NOISE_HIGH):
    """thermal + flicker/f fitted to an input noise density (V/rtHz) from low to high.

    Each point's relative error is weighted by its share of the band's power, so the
    white floor that carries most of it is held closely.
    Returns thermal (V^2/Hz), flicker (V^2) and the fit's rms in band against the spectrum's.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 10:
        raise BlockError("noise: fewer than 10 points in band")
    f = frequency[inside]
    power = density[inside]**2
    if np.any(power <= 0):
        raise BlockError("noise: a density in band is not positive")

    weight = np.sqrt(f / power)
    basis = np.column_stack((np.ones_like(f), 1 / f)) * weight[:, None]
    thermal, flicker = np.linalg.lstsq(basis, power * weight, rcond=None)[0]
    if thermal < 0 or flicker < 0:
        raise BlockError(f"noise: fit gives thermal {thermal:g}, flicker {flicker:g}")

    spectrum = integrate_noise(frequency, density, low, high)
    fitted = math.sqrt(thermal * (high - low) + flicker * math.log(high / low))
    return float(thermal), float(flicker), fitted / spectrum - 1


def comparator_threshold(run):
    """Threshold at int2 and its resolution from one search's closest decisions either side.

    threshold_below and threshold_above are int2 at the strobe in the closest points decided
    low and high.
    """
    if run["at_window_edge"] != 0:
        raise BlockError("comparator threshold at the edge of its search window")
    below = run["threshold_below"]
    above = run["threshold_above"]
    if not above > below:
        raise BlockError(f"comparator: decided high at {above * 1e6:+.2f} uV but low at {below * 1e6:+.2f} uV at int2")
    return (below + above) / 2, above - below


def share_fit(decisions, levels, charges, dvref):
    """Effective Cf of one integrator from the charge a share delivers with its node held.

    The charge is fitted as -cf*d*dvref - cf_level*v + offset, d = +1 or -1 and v the
    integrator's differential voltage, as the loop equations use Cf. Returns cf, cf_level,
    offset (C) and the largest residual against cf*dvref.
    """
    d = np.asarray(decisions, dtype=float)
    v = np.asarray(levels, dtype=float)
    q = np.asarray(charges, dtype=float)
    if d.ndim != 1 or d.shape != v.shape or d.shape != q.shape or d.size < 4:
        raise BlockError("share: fewer than 4 points, or lists of unequal length")
    if not np.all(np.isin(d, (-1.0, 1.0))):
        raise BlockError("share: a decision is not +1 or -1")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(q)):
        raise BlockError("share: a level or charge is not finite")

    basis = np.column_stack((-d * dvref, -v, np.ones_like(d)))
    if np.linalg.matrix_rank(basis) < 3:
        raise BlockError("share: the points do not hold D and the level apart")
    fit = np.linalg.lstsq(basis, q, rcond=None)[0]
    cf, cf_level, offset = (float(value) for value in fit)
    if not cf > 0:
        raise BlockError(f"share: the effective Cf {cf:g} F is not positive")
    residual = float(np.max(np.abs(q - basis @ fit))) / (cf * dvref)
    return cf, cf_level, offset, residual


# PARAMETERS

class Corner(NamedTuple):
    header: Path  # models, seed, .temp and .param vdd
    netlist: Path
    temp: float  # C, as the header's .temp
    dvref: float  # V


def signoff_corner():
    """The corner, seed and netlist that signoff gives a command bench, from its environment."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DVREF"):
        values[name] = os.environ.get(name)
        if not values[name]:
            raise BlockError(f"${name} is not set; run under signoff")
    return Corner(Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]),
                  float(values["SIGNOFF_TEMP"]), float(values["SIGNOFF_DVREF"]))


def measure_values(workdir, corner, jobs=JOBS, slots=None, stop=None):
    """Every model parameter, by the names params_from_values reads, at the given corner."""
    header, netlist = Path(corner.header), Path(corner.netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")

    raw = run_decks(workdir, header.resolve(), netlist.resolve(), jobs, slots, stop)
    workdir = Path(workdir)
    return parameters(raw, workdir / "g1" / "g1_transfer.txt", workdir / "noise" / "input_noise.txt",
                      float(corner.temp), float(corner.dvref))


def parameters(raw, g1_transfer, input_noise, temp, dvref):
    """Model parameters from the decks' values (by deck name) and their two data files."""

    # comparator
    threshold = {}
    resolutions = []
    for name in ("offset", "rise", "fall"):
        try:
            threshold[name], resolution = comparator_threshold(raw[name])
        except BlockError as error:
            raise BlockError(f"{name}: {error}") from None
        resolutions.append(resolution)
    comparator_offset = -threshold["offset"]
    dither = (threshold["fall"] - threshold["rise"]) / 2

    # The model's dither steps the threshold by the same A either way about the offset.
    resolution = max(resolutions)
    asymmetry = (threshold["fall"] + threshold["rise"]) / 2 - threshold["offset"]
    if abs(asymmetry) > DITHER_ASYMMETRY * abs(dither) + 2 * resolution:
        raise BlockError(f"comparator: the dither steps are off centre by {asymmetry * 1e6:+.1f} uV "
                         f"against A = {dither * 1e6:+.1f} uV")

    # G1
    sweep, (transfer,) = read_wrdata(g1_transfer, 1)
    g1, g3, g1_offset, g1_residual = g1_fit(2 * sweep, transfer)

    # noise
    frequency, (density,) = read_wrdata(input_noise, 1)
    thermal, flicker, fit_error = noise_fit(frequency, density)
    if abs(fit_error) > NOISE_FIT_TOLERANCE:
        raise BlockError(f"noise: the fit's rms in band is {fit_error:+.1%} off the spectrum's")

    values = dict(temp=temp, dvref=dvref, g1=g1, g3=g3, g1_offset=g1_offset,
                  comparator_offset=comparator_offset, dither=dither, thermal=thermal, flicker=flicker)
    values.update({name: raw["g1"][name] for name in ("r1", "rl", "test_shift") + TRIM_NAMES})
    values.update({name: raw["filter"][name] for name in ("r2x", "c1", "c2")})

    # effective Cf1 and Cf2
    share = raw["share"]
    decisions = [share[f"share_decision_{point}"] for point in range(SHARE_POINTS)]
    residuals = []
    for stage in (1, 2):
        levels = [share[f"share_level{stage}_{point}"] for point in range(SHARE_POINTS)]
        charges = [share[f"share_charge{stage}_{point}"] for point in range(SHARE_POINTS)]
        cf, cf_level, offset, residual = share_fit(decisions, levels, charges, dvref)
        if residual > SHARE_FIT_TOLERANCE:
            raise BlockError(f"share: Cf{stage}'s charge leaves the fit by {residual:.1%} of a share")
        ratio = cf / raw["filter"][f"cf{stage}"]
        if not SHARE_RATIO[0] <= ratio <= SHARE_RATIO[1]:
            raise BlockError(f"share: the effective Cf{stage} is {ratio:.3f} times the ac value")
        values[f"cf{stage}"] = cf
        values[f"cf{stage}_ac"] = raw["filter"][f"cf{stage}"]
        values[f"cf{stage}_level"] = cf_level
        values[f"share{stage}_offset"] = offset
        residuals.append(residual)

    # checks beside the parameters
    values["g1_small"] = raw["g1"]["g1_small"]
    values["g1_fit_residual"] = g1_residual
    values["comparator_cin"] = raw["filter"]["comparator_cin"]
    values["noise_fit_error"] = fit_error
    values["comparator_resolution"] = resolution
    values["dither_asymmetry"] = asymmetry
    values["share_fit_residual"] = max(residuals)
    return values
