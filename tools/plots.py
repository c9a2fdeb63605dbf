import json
import math
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.model_sndr import BANDWIDTH, NOISE_SEED, RECORD, SETTLE, TONE_AMPLITUDE, TONE_FREQUENCY
from model.loop import lfsr_bits
from model.modulator import Modulator
from model.params import TRIM_BITS, params_from_values
from tools.measure import sndr_db

CONFIG = "signoff/dsm.toml"
BENCH = "model_sndr"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"

FULL_SCALE = 0.6  # V differential, peak
LEVELS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10,
          20 * math.log10(TONE_AMPLITUDE / FULL_SCALE), -3, -1, 0)  # dBFS
SPECTRUM_LOW = 10.0  # Hz
SIZE = (7.0, 4.5)  # inches at 100 dpi
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# PARAMETERS

def read_params(path):
    """The model's Params from the params.json that model_sndr writes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        values = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    try:
        return params_from_values(values)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def bench_figure(log, name):
    """A figure that the bench printed as NAME = VALUE."""
    for line in Path(log).read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise ValueError(f"{log}: no {name}")


def core_view(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    extracted = any(line.startswith("* core, extracted") for line in cells.read_text().splitlines())
    return "extracted core" if extracted else "core schematic"


def run_corner(corner):
    """Run model_sndr at one corner through signoff; its run folder."""
    out = RUNS / corner
    log = RUNS / f"{corner}.log"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return out / "spec" / BENCH / corner


# MODEL RUNS

def tone_bits(params, amplitude):
    """The model's bitstream after settling for the 1 kHz tone, as model_sndr runs it."""
    clocks = SETTLE + RECORD
    vin = amplitude * np.sin(2 * np.pi * TONE_FREQUENCY * np.arange(clocks) * params.ts)
    modulator = Modulator(params, seed=NOISE_SEED, noise=True)
    return modulator.run(vin, lfsr_bits(clocks))[SETTLE:]


def sndr_sweep(params, levels):
    """SNDR in the band (dB) of the tone at each level (dBFS)."""
    out = []
    for level in levels:
        if not math.isfinite(level) or level > 0:
            raise ValueError(f"level {level!r} dBFS: must be finite and at most 0")
        bits = tone_bits(params, FULL_SCALE * 10 ** (level / 20))
        out.append(sndr_db(bits, 1 / params.ts, TONE_FREQUENCY, BANDWIDTH))
    return np.array(out)


def sweep_figures(levels, sndr):
    """Peak SNDR with its level, and the lowest level at which SNDR reaches 0 dB."""
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or levels.size < 2:
        raise ValueError("levels and sndr: two or more points each, of equal length")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(sndr)):
        raise ValueError("levels and sndr: NaN or infinity")
    order = np.argsort(levels)
    levels, sndr = levels[order], sndr[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("levels: a level appears twice")

    peak = int(np.argmax(sndr))
    if sndr[0] >= 0:
        raise ValueError(f"SNDR is {sndr[0]:.1f} dB at the lowest level, so the sweep misses 0 dB")
    above = int(np.argmax(sndr >= 0))
    if sndr[above] < 0:
        raise ValueError("SNDR never reaches 0 dB")
    low, high = above - 1, above
    crossing = levels[low] - sndr[low] * (levels[high] - levels[low]) / (sndr[high] - sndr[low])
    return {"peak_db": float(sndr[peak]), "peak_dbfs": float(levels[peak]), "crossing_dbfs": float(crossing)}


def spectrum_dbfs(bits, params):
    """Frequency (Hz) and power (dBFS a bin) of a 0/1 bitstream; a full-scale input tone reads 0 dBFS."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 16 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits: a 1-D array of 0/1 bits")
    count = bits.size
    phase = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft((2.0 * bits - 1) * window))**2

    # A tone on a bin center puts (amplitude * sum(window) / 2)**2 into its peak bin.
    full_scale = (params.ideal_mean(FULL_SCALE) * window.sum() / 2)**2
    frequency = np.arange(spectrum.size) / (count * params.ts)
    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(spectrum / full_scale)


def trim_transfer(params):
    """Codes 0 to 255 and the correction (V) that each adds at the modulator input against code 128.

    A shift s at G1's input acts as an input of (1 + k1) * s, because stage 2 holds
    v1 + s at zero on average.
    """
    codes = np.arange(1 << TRIM_BITS)
    return codes, np.array([(1 + params.k1) * params.trim_correction(int(code)) for code in codes])


# FIGURES

def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")


def draw_spectrum(params, view, sndr):
    frequency, power = spectrum_dbfs(tone_bits(params, TONE_AMPLITUDE), params)
    shown = frequency >= SPECTRUM_LOW / 2
    fig, axes = figure(f"model, block parameters at tt, {view}", "Frequency (Hz)",
                       f"Power (dBFS in {frequency[1]:.1f} Hz bins)")
    axes.semilogx(frequency[shown], power[shown], color=COLORS["tt"], linewidth=0.4,
                  label=f"-6 dBFS 1 kHz tone, SNDR {sndr:.1f} dB")
    axes.axvline(BANDWIDTH, color="black", linestyle="--", linewidth=0.8, label="4 kHz band edge")
    axes.set_xlim(SPECTRUM_LOW, frequency[-1])
    axes.set_ylim(-160, 10)
    axes.legend(loc="upper left", fontsize=9)
    save(fig, "spectrum.png")


def draw_sweep(sweeps, view):
    fig, axes = figure(f"model, block parameters at {', '.join(sweeps)}, {view}", "Input amplitude (dBFS)",
                       "SNDR in 4 kHz (dB)")
    for corner, sndr in sweeps.items():
        axes.plot(LEVELS, sndr, marker="o", markersize=3, linewidth=1, color=COLORS[corner], label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(LEVELS[0] - 2, 2)
    axes.legend(loc="upper left", fontsize=9)
    save(fig, "sndr_amplitude.png")


def draw_trim(transfers, view):
    fig, axes = figure(f"model, G1 trim weights at {', '.join(transfers)}, {view}", "Trim code",
                       "Correction at the modulator input (mV)")
    for corner, (codes, correction) in transfers.items():
        axes.plot(codes, correction * 1e3, linewidth=1, color=COLORS[corner],
                  label=f"{corner}: {correction[0] * 1e3:+.2f} to {correction[-1] * 1e3:+.2f} mV")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(0, codes[-1])
    axes.legend(loc="upper left", fontsize=9)
    save(fig, "trim_transfer.png")


# MAIN

def main():
    start = time.time()
    RUNS.mkdir(parents=True, exist_ok=True)

    # signoff runs, one corner at a time
    params = {}
    views = set()
    bench_sndr = {}
    for corner in CORNERS:
        folder = run_corner(corner)
        params[corner] = read_params(folder / "params.json")
        views.add(core_view(folder))
        bench_sndr[corner] = bench_figure(folder / "command.log", "sndr_db")
    if len(views) != 1:
        raise ValueError(f"the corners ran on different views of the core: {', '.join(sorted(views))}")
    view = views.pop()

    # model runs
    sweeps = {corner: sndr_sweep(params[corner], LEVELS) for corner in CORNERS}
    figures = {corner: sweep_figures(LEVELS, sweeps[corner]) for corner in CORNERS}
    transfers = {corner: trim_transfer(params[corner]) for corner in CORNERS}

    # The -6 dBFS point is the bench's own run, so it must repeat the bench's figure.
    middle = LEVELS.index(20 * math.log10(TONE_AMPLITUDE / FULL_SCALE))
    for corner in CORNERS:
        if abs(sweeps[corner][middle] - bench_sndr[corner]) > 1e-3:
            raise ValueError(f"{corner}: the sweep gives {sweeps[corner][middle]:.4f} dB at -6 dBFS, "
                             f"model_sndr printed {bench_sndr[corner]:.4f} dB")

    draw_spectrum(params["tt"], view, sweeps["tt"][middle])
    draw_sweep(sweeps, view)
    draw_trim(transfers, view)

    print(f"{'corner':8} {'-6 dBFS':>8} {'peak':>14} {'0 dB at':>9} {'trim span':>20}")
    for corner in CORNERS:
        summary = figures[corner]
        correction = transfers[corner][1] * 1e3
        print(f"{corner:8} {sweeps[corner][middle]:6.2f}dB {summary['peak_db']:6.2f}dB@{summary['peak_dbfs']:5.1f}"
              f" {summary['crossing_dbfs']:6.1f}dBFS {correction[0]:+8.3f} to {correction[-1]:+7.3f}mV")
    print(f"plots took {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        sys.exit(f"plots: {error}")
