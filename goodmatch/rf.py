"""RF figures from ngspice output"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from goodmatch.values import F0_HZ, T0_K, Z0_OHM, positive

BOLTZMANN = 1.380649e-23
BAND_HZ = (24.0e9, 24.25e9)
STABILITY_HZ = (0.1e9, 60e9)

# Frequencies closer than this are taken as the same point
FREQUENCY_TOLERANCE_HZ = 1e3


class DataError(ValueError):
    """Simulator output that is missing, garbled or not what a figure needs."""


# Reading simulator output

def read_raw(path):
    """Read an ASCII raw file that ngspice wrote with `write` after `set filetype=ascii`.

    Returns a dict from lower-case vector name to a numpy array, real or complex.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = _header_int(header, "No. Variables", path)
            for _ in range(count):
                if index >= len(lines):
                    raise DataError(f"{path}: the variable list is cut short")
                fields = lines[index].split()
                index += 1
                if len(fields) < 3:
                    raise DataError(f"{path}: garbled variable line {lines[index - 1]!r}")
                names.append(_vector_name(fields[1]))
            continue
        if line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise DataError(f"{path}: no Values section")
    if not names:
        raise DataError(f"{path}: no variables")

    points = _header_int(header, "No. Points", path)
    is_complex = "complex" in header.get("Flags", "").lower()
    numbers = []
    for line in lines[index:]:
        fields = line.split()
        if not fields:
            continue
        # The first line of each point starts with the point's index
        if len(numbers) % len(names) == 0:
            if len(fields) != 2:
                raise DataError(f"{path}: garbled point line {line!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise DataError(f"{path}: garbled value line {line!r}")
        numbers.append(_parse_value(fields[0], is_complex, path))
    if len(numbers) != points * len(names):
        raise DataError(f"{path}: {len(numbers)} values where {points} points of {len(names)} vectors need {points * len(names)}")

    table = np.array(numbers).reshape(points, len(names))
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: values that are not finite")
    vectors = {}
    for column, name in enumerate(names):
        values = table[:, column]
        vectors[name] = values if is_complex and name not in ("frequency", "time") else values.real
    return vectors


def _vector_name(text):
    # ngspice writes a let vector of voltage type as v(name)
    name = text.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise DataError(f"{path}: no valid '{key}' line") from None


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise DataError(f"{path}: garbled number {text!r}") from None


def network_from_raw(path):
    """Two-port network from the S_i_j vectors of an ASCII raw file."""
    vectors = read_raw(path)
    missing = [name for name in ("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2") if name not in vectors]
    if missing:
        raise DataError(f"{path}: missing vectors {', '.join(missing)}")
    s = np.stack([
        np.stack([vectors["s_1_1"], vectors["s_1_2"]], axis=-1),
        np.stack([vectors["s_2_1"], vectors["s_2_2"]], axis=-1),
    ], axis=-2)
    frequency = skrf.Frequency.from_f(np.real(vectors["frequency"]), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0_OHM)


def read_touchstone(path):
    """Two-port network from a Touchstone file that ngspice wrote with wrs2p."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise DataError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) == 0:
        raise DataError(f"{path}: expected a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise DataError(f"{path}: values that are not finite")
    return network


# Two-port figures

def rollett_k(s):
    """Rollett stability factor K for S-parameters of shape (points, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2
    return numerator / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))


def stability_b1(s):
    """Stability measure B1 for S-parameters of shape (points, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(delta) ** 2


def db20(value):
    """Magnitude of a voltage ratio in dB."""
    return 20 * np.log10(np.abs(value))


def worst_low(frequency, values):
    """Lowest value and its frequency."""
    at = int(np.argmin(values))
    return float(values[at]), float(frequency[at])


def worst_high(frequency, values):
    """Highest value and its frequency."""
    at = int(np.argmax(values))
    return float(values[at]), float(frequency[at])


def _within(network, low, high):
    frequency = network.f
    keep = (frequency >= low - FREQUENCY_TOLERANCE_HZ) & (frequency <= high + FREQUENCY_TOLERANCE_HZ)
    if not np.any(keep):
        raise DataError(f"no points between {low / 1e9:g} and {high / 1e9:g} GHz")
    if frequency[keep][0] > low + FREQUENCY_TOLERANCE_HZ or frequency[keep][-1] < high - FREQUENCY_TOLERANCE_HZ:
        raise DataError(f"the sweep does not reach both {low / 1e9:g} and {high / 1e9:g} GHz")
    return frequency[keep], network.s[keep]


def stability_figures(network, span=STABILITY_HZ):
    """Least K and least B1 over the span, with the frequencies where they fall."""
    frequency, s = _within(network, *span)
    k_min, k_at = worst_low(frequency, rollett_k(s))
    b1_min, b1_at = worst_low(frequency, stability_b1(s))
    return {"k_min": k_min, "k_min_ghz": k_at / 1e9, "b1_min": b1_min, "b1_min_ghz": b1_at / 1e9}


def band_figures(network, band=BAND_HZ, center=F0_HZ):
    """Gain at the centre, its flatness and the worst match across the band."""
    frequency, s = _within(network, *band)
    at = np.flatnonzero(np.abs(frequency - center) <= FREQUENCY_TOLERANCE_HZ)
    if at.size == 0:
        raise DataError(f"the band sweep has no point at {center / 1e9:g} GHz")
    s21_db = db20(s[:, 1, 0])
    s11_db, s11_at = worst_high(frequency, db20(s[:, 0, 0]))
    s22_db, s22_at = worst_high(frequency, db20(s[:, 1, 1]))
    return {
        "s21_db": float(s21_db[at[0]]),
        "s21_flat_db": float(np.max(s21_db) - np.min(s21_db)),
        "s11_db": s11_db,
        "s11_worst_ghz": s11_at / 1e9,
        "s22_db": s22_db,
        "s22_worst_ghz": s22_at / 1e9,
    }


# Noise

def noise_figure_db(input_noise, source_ohm=Z0_OHM):
    """Noise figure from ngspice's input-referred noise in V/sqrt(Hz).

    ngspice refers the output noise to the source in series with source_ohm.
    The reference is that resistor's noise at 290 K, whatever the corner's
    temperature, so the bench must hold the source resistor at 290 K too.
    """
    input_noise = positive("input noise", input_noise)
    source_ohm = positive("source resistance", source_ohm)
    reference = 4 * BOLTZMANN * T0_K * source_ohm
    return 10 * math.log10(input_noise ** 2 / reference)


def noise_figures(path, center=F0_HZ, source_ohm=Z0_OHM):
    vectors = read_raw(path)
    for name in ("frequency", "inoise_spectrum"):
        if name not in vectors:
            raise DataError(f"{path}: missing vector {name}")
    frequency = np.real(vectors["frequency"])
    at = np.flatnonzero(np.abs(frequency - center) <= FREQUENCY_TOLERANCE_HZ)
    if at.size == 0:
        raise DataError(f"{path}: no noise point at {center / 1e9:g} GHz")
    return {"nf_db": noise_figure_db(float(np.real(vectors["inoise_spectrum"][at[0]])), source_ohm)}


# Large signal

def tone_amplitude(time, values, frequency=F0_HZ):
    """Peak amplitude of the tone at frequency, fitted over whole periods of a uniform record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 8 or time.size != values.size:
        raise DataError("too few samples for a tone fit")
    basis = np.column_stack([
        np.cos(2 * np.pi * frequency * time),
        np.sin(2 * np.pi * frequency * time),
        np.ones_like(time),
    ])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(cosine, sine))


def dbm(peak_volts, load_ohm=Z0_OHM):
    """Power in dBm of a sine of this peak voltage into load_ohm."""
    power = peak_volts ** 2 / (2 * load_ohm)
    if power <= 0:
        raise DataError("a step carries no signal")
    return 10 * math.log10(power / 1e-3)


def compression_point(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the gain of the lowest input step. Between steps
    the output and the gain are interpolated linearly in dB.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size < 3 or input_dbm.size != output_dbm.size:
        raise DataError("a compression sweep needs three steps or more")
    if np.any(np.diff(input_dbm) <= 0):
        raise DataError("input steps must rise")
    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    above = np.flatnonzero(drop >= 1.0)
    if above.size == 0:
        raise DataError(f"gain fell only {drop.max():.2f} dB over the sweep, so P1dB lies above it")
    step = int(above[0])
    if step == 0:
        raise DataError("gain is compressed at the lowest step")
    share = (1.0 - drop[step - 1]) / (drop[step] - drop[step - 1])
    return {
        "gain_db": float(gain[0]),
        "op1db_dbm": float(output_dbm[step - 1] + share * (output_dbm[step] - output_dbm[step - 1])),
        "ip1db_dbm": float(input_dbm[step - 1] + share * (input_dbm[step] - input_dbm[step - 1])),
    }


def value_at(level, levels, values):
    """Interpolate values where the rising list levels reaches level."""
    levels = np.asarray(levels, dtype=float)
    if np.any(np.diff(levels) <= 0):
        raise DataError("levels must rise to interpolate")
    if level < levels[0] or level > levels[-1]:
        raise DataError(f"{level:g} lies outside the sweep, {levels[0]:.2f} to {levels[-1]:.2f}")
    return float(np.interp(level, levels, values))


def threshold_level(levels, peaks, threshold):
    """Level at which peaks first reach threshold, interpolated between steps.

    levels and peaks are in step order. Returns the level and whether the
    threshold was reached; when it was not, the level is the highest swept.
    """
    levels = np.asarray(levels, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if levels.size < 2 or levels.size != peaks.size:
        raise DataError("a threshold search needs two steps or more, each with a peak")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(peaks))):
        raise DataError("levels and peaks must be finite")
    if peaks[0] >= threshold:
        raise DataError(f"the peak is already {peaks[0]:.3f} V at the lowest step, at or above {threshold:g} V")
    above = np.flatnonzero(peaks >= threshold)
    if above.size == 0:
        return float(np.max(levels)), False
    step = int(above[0])
    share = (threshold - peaks[step - 1]) / (peaks[step] - peaks[step - 1])
    return float(levels[step - 1] + share * (levels[step] - levels[step - 1])), True


def step_windows(vectors, path, periods=8, frequency=F0_HZ):
    """Sample indices of the last whole periods of each step of a stepped-power record.

    vectors holds time, stepindex (negative before the first step), drive
    (the source's open voltage, so the available power is drive^2 / 8 Z0) and
    out (the voltage on the 50-ohm load).
    """
    for name in ("time", "stepindex", "drive", "out"):
        if name not in vectors:
            raise DataError(f"{path}: missing vector {name}")
    time = vectors["time"]
    step = np.rint(vectors["stepindex"]).astype(int)
    window = periods / frequency
    windows = []
    for index in np.unique(step[step >= 0]):
        inside = np.flatnonzero(step == index)
        end = time[inside[-1]]
        if time[inside[0]] > end - window:
            raise DataError(f"{path}: step {index} is shorter than {periods} periods")
        windows.append(inside[time[inside] >= end - window])
    if len(windows) < 3:
        raise DataError(f"{path}: {len(windows)} steps, a stepped sweep needs three or more")
    return windows


def step_amplitudes(path, periods=8, frequency=F0_HZ):
    """Peak amplitudes of the source and of the output tone, one per step."""
    vectors = read_raw(path)
    source, output = [], []
    for last in step_windows(vectors, path, periods, frequency):
        source.append(tone_amplitude(vectors["time"][last], vectors["drive"][last], frequency))
        output.append(tone_amplitude(vectors["time"][last], vectors["out"][last], frequency))
    return np.array(source), np.array(output)


def step_powers(path, periods=8, frequency=F0_HZ):
    """Available input power and output power in dBm, one per step."""
    source, output = step_amplitudes(path, periods, frequency)
    return np.array([dbm(value / 2) for value in source]), np.array([dbm(value) for value in output])


def compression_figures(path, periods=8, frequency=F0_HZ, vc_at_dbm=-6.0, vc_limit_v=1.5):
    """P1dB and collector peaks from a stepped-power transient.

    Besides the vectors that step_windows reads, the raw file holds one
    vector per collector whose name starts with vc_.
    """
    vectors = read_raw(path)
    collectors = sorted(name for name in vectors if name.startswith("vc_"))
    if not collectors:
        raise DataError(f"{path}: no collector vectors (vc_*)")
    time = vectors["time"]

    input_dbm, output_dbm, peaks = [], [], []
    for last in step_windows(vectors, path, periods, frequency):
        input_dbm.append(dbm(tone_amplitude(time[last], vectors["drive"][last], frequency) / 2))
        output_dbm.append(dbm(tone_amplitude(time[last], vectors["out"][last], frequency)))
        peaks.append(max(float(np.max(vectors[name][last])) for name in collectors))

    figures = compression_point(input_dbm, output_dbm)

    # Read collector peaks only while the output still rises
    falls = np.flatnonzero(np.diff(output_dbm) <= 0)
    rising = falls[0] + 1 if falls.size else len(output_dbm)
    figures["vc_peak_v"] = value_at(vc_at_dbm, output_dbm[:rising], peaks[:rising])

    # Find the output level where any collector first reaches the limit
    level, reached = threshold_level(output_dbm, peaks, vc_limit_v)
    figures["vc_limit_dbm"] = level
    figures["vc_limit_reached"] = 1.0 if reached else 0.0
    return figures


# Command line

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.rf", description="Print RF figures from a bench's output.")
    parser.add_argument("bench", choices=["sp", "branch", "noise", "p1db"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    parser.add_argument(
        "--stability-ghz", nargs=2, type=float, metavar=("LOW", "HIGH"),
        default=[STABILITY_HZ[0] / 1e9, STABILITY_HZ[1] / 1e9],
        help="span for the least K and B1 (default 0.1 to 60)",
    )
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir)
    low, high = arguments.stability_ghz
    if not 0 <= low < high:
        parser.error(f"--stability-ghz needs 0 <= LOW < HIGH, not {low:g} {high:g}")
    span = (low * 1e9, high * 1e9)

    try:
        if arguments.bench == "sp":
            _print(band_figures(read_touchstone(folder / "band.s2p")))
            _print(stability_figures(network_from_raw(folder / "wide.raw"), span))
        elif arguments.bench == "branch":
            _print({"branch_" + name: value for name, value in band_figures(read_touchstone(folder / "band.s2p")).items()})
            _print(stability_figures(network_from_raw(folder / "wide.raw"), span))
        elif arguments.bench == "noise":
            _print(noise_figures(folder / "noise.raw"))
        else:
            _print(compression_figures(folder / "p1db.raw"))
    except DataError as error:
        print(f"goodmatch.rf {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
