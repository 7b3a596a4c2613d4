"""Two-tone intermodulation and compression sweeps"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from goodmatch.rf import DataError, compression_point, dbm, read_raw, step_powers, tone_amplitude
from goodmatch.values import F0_HZ

SPACING_HZ = 10e6

# IM3 must rise this close to 3 dB per dB where the intercept is read
SLOPE_TOLERANCE_DB = 0.3

# Largest gap between samples, as a share of a period of the highest fitted tone
GAP_TOLERANCE = 0.1


# Tone fit

def tone_amplitudes(time, values, frequencies):
    """Peak amplitude of each tone, fitted jointly with a DC term by least squares."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if time.size != values.size:
        raise DataError("time and values differ in length")
    if time.size < 2 * frequencies.size + 2:
        raise DataError("too few samples for a tone fit")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError("samples that are not finite")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def last_beat_periods(time, spacing=SPACING_HZ, highest=F0_HZ + SPACING_HZ, periods=1):
    """Indices of the samples within the last whole beat periods of a record.

    The tones and every intermodulation product complete whole cycles there,
    so a fit at their exact frequencies sees little of the other products.
    The record is taken as the simulator's own time points, which need not
    be uniform, so nothing is interpolated. highest is the highest frequency
    that will be fitted, which bounds the gap between samples.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 3:
        raise DataError("the record holds too few samples")
    if np.any(np.diff(time) <= 0):
        raise DataError("the sample times do not rise")
    window = periods / spacing

    # Allow for the simulator's first step, which starts a little after tstart
    if time[-1] - time[0] < window - 2 * np.median(np.diff(time)):
        raise DataError(f"the record spans {(time[-1] - time[0]) * 1e9:.3g} ns, short of {periods} beat period(s) of {1e9 * window:.3g} ns")
    inside = np.flatnonzero(time >= time[-1] - window * (1 + 1e-9))
    gap = np.max(np.diff(time[inside]))
    if gap > GAP_TOLERANCE / highest:
        raise DataError(f"a gap of {gap * 1e12:.3g} ps between samples is too coarse for {highest / 1e9:.4g} GHz")
    return inside


# Two-tone figures

def intercept(tone_in_dbm, tones_out_dbm, products_out_dbm):
    """Third-order intercepts from one two-tone level.

    tone_in_dbm is the available power of each input tone, tones_out_dbm the
    two output tones and products_out_dbm the two third-order products
    (2 f1 - f2 and 2 f2 - f1). The weaker tone and the stronger product are
    taken, so an unequal pair reads low.
    """
    tones = min(tones_out_dbm)
    product = max(products_out_dbm)
    suppression = tones - product
    if suppression <= 0:
        raise DataError(f"the third-order product is {-suppression:.1f} dB above the tones")
    oip3 = tones + suppression / 2
    gain = tones - tone_in_dbm
    return {
        "tone_in_dbm": float(tone_in_dbm),
        "tone_out_dbm": float(tones),
        "gain_db": float(gain),
        "im3_dbc": float(-suppression),
        "oip3_dbm": float(oip3),
        "iip3_dbm": float(oip3 - gain),
    }


def two_tone_levels(time, drive, out, center=F0_HZ, spacing=SPACING_HZ):
    """Input tone, output tones and output products in dBm from one record.

    drive is the source's open voltage (available power is drive^2 / 8 Z0)
    and out the voltage on the 50-ohm load.
    """
    low, high = center - spacing / 2, center + spacing / 2

    # Fit the fifth-order products as well, so that they cannot lean on the third
    frequencies = [low, high, 2 * low - high, 2 * high - low, 3 * low - 2 * high, 3 * high - 2 * low]
    window = last_beat_periods(time, spacing, max(frequencies))
    time = np.asarray(time, dtype=float)[window]
    source = tone_amplitudes(time, np.asarray(drive, dtype=float)[window], frequencies[:2])
    load = tone_amplitudes(time, np.asarray(out, dtype=float)[window], frequencies)
    if abs(source[0] - source[1]) > 0.01 * max(source):
        raise DataError(f"the input tones are unequal, {source[0]:.4g} and {source[1]:.4g} V")
    if np.any(load[:4] == 0):
        raise DataError("an output tone or product is exactly zero")
    tone_in = dbm(float(np.mean(source)) / 2)
    return tone_in, [dbm(value) for value in load[:2]], [dbm(value) for value in load[2:4]]


def two_tone_figures(path, center=F0_HZ, spacing=SPACING_HZ):
    """IIP3 and OIP3 from a two-tone record with time, drive and out."""
    vectors = read_raw(path)
    for name in ("time", "drive", "out"):
        if name not in vectors:
            raise DataError(f"{path}: missing vector {name}")
    try:
        tone_in, tones, products = two_tone_levels(vectors["time"], vectors["drive"], vectors["out"], center, spacing)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    figures = intercept(tone_in, tones, products)
    figures["im3_low_dbm"], figures["im3_high_dbm"] = products
    return figures


def im3_slope(levels):
    """Rise of the third-order product per dB of input between the two lowest levels.

    levels holds the figures of intercept() at two input levels or more.
    """
    if len(levels) < 2:
        raise DataError("a slope needs two input levels")
    ordered = sorted(levels, key=lambda figures: figures["tone_in_dbm"])
    lower, upper = ordered[0], ordered[1]
    rise = upper["tone_in_dbm"] - lower["tone_in_dbm"]
    if rise < 0.5:
        raise DataError("the two lowest input levels are less than 0.5 dB apart")
    product = lambda figures: figures["tone_out_dbm"] + figures["im3_dbc"]
    return (product(upper) - product(lower)) / rise


def intercept_from_sweep(levels):
    """Intercepts read at the lowest level, with IM3's slope to the next one."""
    figures = dict(min(levels, key=lambda figures: figures["tone_in_dbm"]))
    figures["im3_slope"] = im3_slope(levels)
    return figures


def check_slope(figures, tolerance=SLOPE_TOLERANCE_DB):
    """Raise DataError unless IM3 rises 3 dB per dB where the intercept was read.

    Any other slope means that the product is not third order there (a
    numerical floor below it, or compression above it).
    """
    slope = figures["im3_slope"]
    if not abs(slope - 3) <= tolerance:
        raise DataError(f"IM3 rises {slope:.2f} dB per dB from {figures['tone_in_dbm']:.1f} dBm, not 3")


# Compression sweeps without collectors

def sweep_figures(path, periods=8, frequency=F0_HZ):
    """Small-signal gain and the 1 dB compression point of a stepped-power record."""
    input_dbm, output_dbm = step_powers(path, periods, frequency)
    return compression_point(input_dbm, output_dbm)


# Command line

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.linearity", description="Print two-tone and compression figures from a bench's output.")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("two-tone", help="intercepts from one two-tone record")
    single.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    sweep = commands.add_parser("sweep", help="intercepts at the lowest level of several two-tone runs, with IM3's slope")
    sweep.add_argument("folders", nargs="+", help="run folders, each with its two_tone.raw")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "two-tone":
            _print(two_tone_figures(Path(arguments.dir) / "two_tone.raw"))
        else:
            levels = []
            for folder in arguments.folders:
                figures = two_tone_figures(Path(folder) / "two_tone.raw")
                print(f"{folder}: tone {figures['tone_in_dbm']:.2f} dBm in, {figures['tone_out_dbm']:.2f} dBm out, "
                      f"IM3 {figures['im3_low_dbm']:.2f} and {figures['im3_high_dbm']:.2f} dBm ({figures['im3_dbc']:.2f} dBc), "
                      f"IIP3 {figures['iip3_dbm']:.2f} dBm, OIP3 {figures['oip3_dbm']:.2f} dBm")
                levels.append(figures)

            # Show the slope between each pair of neighbouring levels
            ordered = sorted(levels, key=lambda figures: figures["tone_in_dbm"])
            for lower, upper in zip(ordered, ordered[1:]):
                print(f"IM3 slope from {lower['tone_in_dbm']:.1f} to {upper['tone_in_dbm']:.1f} dBm: {im3_slope([lower, upper]):.2f} dB per dB")
            figures = intercept_from_sweep(levels)
            _print(figures)
            check_slope(figures)
    except DataError as error:
        print(f"goodmatch.linearity {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
