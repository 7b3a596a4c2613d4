"""ba24 behavioural model and its fit"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from goodmatch.rf import DataError, db20, read_raw, step_amplitudes, tone_amplitude
from goodmatch.values import F0_HZ, W0, Z0_OHM

PROJECT = Path(__file__).resolve().parent.parent
OSDI = PROJECT / "build" / "model" / "branch.osdi"
SOURCE = PROJECT / "model" / "branch.va"
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

BRANCHES = ("a", "b")
BAND_HZ = (24.0e9, 24.25e9)
BAND_POINTS = 11

# Interstage normalisation, the default of r_mid in model/branch.va
R_MID_OHM = 100.0

# Drive sweep of branch A: the first step is small-signal, the rest compress
DRIVE_FIRST_DBM = -44.0
DRIVE_INCREMENT_DB = 3.0
DRIVE_STEPS = 8
DRIVE_DWELL_S = 1e-9
DRIVE_SETTLE_S = 0.5e-9
DRIVE_PERIODS = 8

# Frequencies closer than this are taken as the same point
FREQUENCY_TOLERANCE_HZ = 1e3

TANK_NAMES = ("g", "c", "l")


# Checks on inputs

def _finite_array(name, values, dtype=float):
    if values is None:
        raise DataError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise DataError(f"{name} is not numeric") from None
    if array.size == 0:
        raise DataError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise DataError(f"{name} has values that are not finite")
    return array


def _center_index(frequency, center=F0_HZ):
    at = np.flatnonzero(np.abs(frequency - center) <= FREQUENCY_TOLERANCE_HZ)
    if at.size == 0:
        raise DataError(f"no point at {center / 1e9:g} GHz")
    return int(at[0])


# Linear fits

def fit_susceptance(frequency, susceptance, center=F0_HZ):
    """Capacitance and inductance of a parallel LC with this susceptance.

    The fit passes exactly through the centre point, and the slope comes from
    a least-squares fit of 1/L over the rest of the band.
    """
    frequency = _finite_array("frequency", frequency)
    susceptance = _finite_array("susceptance", susceptance)
    if frequency.shape != susceptance.shape:
        raise DataError("frequency and susceptance differ in length")
    if frequency.size < 3:
        raise DataError("a tank fit needs three points or more")
    at = _center_index(frequency, center)
    omega = 2 * np.pi * frequency
    omega0 = 2 * np.pi * frequency[at]
    b0 = susceptance[at]

    # B = w C - k / w with w0 C - k / w0 = b0, so only k = 1/L is free
    basis = omega / omega0 ** 2 - 1 / omega
    rest = susceptance - b0 * omega / omega0
    inverse_l = float(np.dot(basis, rest) / np.dot(basis, basis))
    if inverse_l == 0:
        raise DataError("the susceptance has no inductive part")
    capacitance = (b0 + inverse_l / omega0) / omega0
    return capacitance, 1 / inverse_l


def fit_tank(frequency, admittance, center=F0_HZ):
    """Parallel G, C and L of a shunt admittance, exact at the centre."""
    admittance = _finite_array("admittance", admittance, complex)
    frequency = _finite_array("frequency", frequency)
    capacitance, inductance = fit_susceptance(frequency, admittance.imag, center)
    conductance = float(admittance.real[_center_index(frequency, center)])
    return {"g": conductance, "c": capacitance, "l": inductance}


def fit_transfer(frequency, y21, r_mid=R_MID_OHM, center=F0_HZ):
    """Output transconductance and interstage tank from the forward admittance.

    The model's forward admittance is -gm / (1 + j r_mid B_mid), so
    -1/y21 = (1 + j r_mid B_mid) / gm.
    """
    # A resonant interstage node rather than a quadrature term, because it is
    # the physical two-stage cascade: it gives y21 its phase and slope, and the
    # tanh limit then acts on the second stage, which compresses first.
    y21 = _finite_array("y21", y21, complex)
    frequency = _finite_array("frequency", frequency)
    if np.any(y21 == 0):
        raise DataError("y21 is zero")
    inverse = -1 / y21
    at = _center_index(frequency, center)
    gm = 1 / float(inverse.real[at])
    capacitance, inductance = fit_susceptance(frequency, gm * inverse.imag / r_mid, center)
    return {"gm": gm, "c_mid": capacitance, "l_mid": inductance}


def fit_branch(frequency, y_on, y_off, r_mid=R_MID_OHM, center=F0_HZ):
    """Small-signal parameters of one branch from its Y-parameters.

    y_on and y_off have the shape (points, 2, 2), with the branch enabled and
    disabled. The feedback is the pi element that -y12 gives at the centre.
    The disabled branch has no feedback, so its tanks take y11 and y22 whole.
    """
    frequency = _finite_array("frequency", frequency)
    y_on = _finite_array("enabled Y-parameters", y_on, complex)
    y_off = _finite_array("disabled Y-parameters", y_off, complex)
    for name, y in (("enabled", y_on), ("disabled", y_off)):
        if y.shape != (frequency.size, 2, 2):
            raise DataError(f"{name} Y-parameters have shape {y.shape}, not ({frequency.size}, 2, 2)")
    at = _center_index(frequency, center)

    feedback = -y_on[:, 0, 1]
    parameters = {
        "g_fb": float(feedback.real[at]),
        "c_fb": float(feedback.imag[at] / (2 * np.pi * frequency[at])),
    }
    for port, admittance, off in (("in", y_on[:, 0, 0] - feedback, y_off[:, 0, 0]), ("out", y_on[:, 1, 1] - feedback, y_off[:, 1, 1])):
        for name, value in fit_tank(frequency, admittance, center).items():
            parameters[f"{name}_{port}"] = value
        for name, value in fit_tank(frequency, off, center).items():
            parameters[f"{name}_{port}_off"] = value
    parameters.update(fit_transfer(frequency, y_on[:, 1, 0] + feedback, r_mid, center))

    # Refuse a tank with a negative element, because it would ring up in a transient
    negative = [name for name, value in parameters.items() if name[0] in "cl" and name != "c_fb" and value <= 0]
    if negative:
        raise DataError(f"the fit gives tank elements that are not positive: {', '.join(negative)}")
    return parameters


def branch_y(parameters, frequency, enable=True, gm_scale=1.0, r_mid=R_MID_OHM):
    """Y-parameters of the model branch, shape (points, 2, 2)."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    suffix = "" if enable else "_off"

    def tank(port):
        p = {name: parameters[f"{name}_{port}{suffix}"] for name in TANK_NAMES}
        return p["g"] + 1j * omega * p["c"] + 1 / (1j * omega * p["l"])

    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = tank("in")
    y[:, 1, 1] = tank("out")
    if enable:
        feedback = parameters["g_fb"] + 1j * omega * parameters["c_fb"]
        mid = 1 + 1j * r_mid * (omega * parameters["c_mid"] - 1 / (omega * parameters["l_mid"]))
        y[:, 0, 0] += feedback
        y[:, 1, 1] += feedback
        y[:, 0, 1] = -feedback
        y[:, 1, 0] = -gm_scale * parameters["gm"] / mid - feedback
    return y


# Compression

def tanh_gain(x, points=256):
    """Fundamental of tanh(x sin t) over x, the gain of a tanh limiter at peak drive x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    sine = np.sin(phase)
    gain = np.ones_like(x)
    large = np.abs(x) > 1e-9
    fundamental = 2 * np.mean(np.tanh(x[large, None] * sine) * sine, axis=1)
    gain[large] = fundamental / x[large]
    return gain


def _drive_response(parameters, source_volts, i_max, r_mid=R_MID_OHM, iterations=60):
    """Output amplitude between 50-ohm ports at f0 for each source amplitude, by describing function."""
    source_volts = np.asarray(source_volts, dtype=float)
    passive = branch_y(parameters, F0_HZ, gm_scale=0.0, r_mid=r_mid)[0] + np.eye(2) / Z0_OHM
    forward = branch_y(parameters, F0_HZ, r_mid=r_mid)[0, 1, 0] - passive[1, 0]
    mid_gain = -1 / (1 + 1j * r_mid * (W0 * parameters["c_mid"] - 1 / (W0 * parameters["l_mid"])))

    # Solve the two nodes for every step at once, damping the gain update
    scale = np.ones_like(source_volts)
    for _ in range(iterations):
        y21 = passive[1, 0] + scale * forward
        determinant = passive[0, 0] * passive[1, 1] - passive[0, 1] * y21
        v_in = passive[1, 1] * source_volts / Z0_OHM / determinant
        v_out = -y21 * source_volts / Z0_OHM / determinant
        x = np.abs(parameters["gm"] * mid_gain * v_in) / i_max
        scale = 0.5 * scale + 0.5 * tanh_gain(x)
    return np.abs(v_out)


def compression_db(parameters, source_volts, i_max, r_mid=R_MID_OHM):
    """Gain drop of the model from its small-signal gain at each source amplitude."""
    source_volts = np.asarray(source_volts, dtype=float)
    small = abs(np.linalg.solve(branch_y(parameters, F0_HZ, r_mid=r_mid)[0] + np.eye(2) / Z0_OHM, [1 / Z0_OHM, 0])[1])
    return -db20(_drive_response(parameters, source_volts, i_max, r_mid) / (small * source_volts))


def fit_limit(parameters, source_volts, output_volts, r_mid=R_MID_OHM):
    """Current limit i_max that best fits the measured gain compression.

    The measured compression is taken against the lowest step, and so is
    the model's, so the lowest step must be nearly small-signal.
    """
    source_volts = _finite_array("source amplitudes", source_volts)
    output_volts = _finite_array("output amplitudes", output_volts)
    if source_volts.size < 3 or source_volts.size != output_volts.size:
        raise DataError("a limit fit needs three steps or more, each with an output")
    if np.any(np.diff(source_volts) <= 0) or np.any(source_volts <= 0) or np.any(output_volts <= 0):
        raise DataError("source amplitudes must be positive and rise, and outputs positive")
    gain = output_volts / source_volts
    measured = db20(gain[0] / gain)
    if measured.max() < 0.5:
        raise DataError(f"the gain fell only {measured.max():.2f} dB over the sweep")

    def error(log_limit):
        model = compression_db(parameters, source_volts, 10 ** log_limit, r_mid)
        return float(np.sum(((model - model[0]) - measured) ** 2))

    # Scan decades, then narrow by golden section
    grid = np.linspace(-7, 0, 71)
    best = int(np.argmin([error(value) for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    i_max = 10 ** (0.5 * (low + high))
    model = compression_db(parameters, source_volts, i_max, r_mid)
    residual = float(np.max(np.abs((model - model[0]) - measured)))
    return i_max, measured, residual


# Block-run output

def read_ports(path, ports):
    """S-parameters of the named ports, shape (points, n, n), from an ASCII raw file."""
    vectors = read_raw(path)
    if "frequency" not in vectors:
        raise DataError(f"{path}: missing vector frequency")
    size = len(ports)
    s = np.zeros((vectors["frequency"].size, size, size), dtype=complex)
    for row, first in enumerate(ports):
        for column, second in enumerate(ports):
            name = f"s_{first}_{second}"
            if name not in vectors:
                raise DataError(f"{path}: missing vector {name}")
            s[:, row, column] = vectors[name]
    return np.real(vectors["frequency"]), s


def branch_admittance(path, ports):
    """Y-parameters of one branch from the S-parameters of its two ports, the others terminated in 50 ohm."""
    frequency, s = read_ports(path, ports)
    return frequency, skrf.network.s2y(s, Z0_OHM)


def s21_at_center(path, ports=(1, 2)):
    frequency, s = read_ports(path, ports)
    return float(db20(s[_center_index(frequency), 1, 0]))


# Parameter file

def parameter_lines(fitted, i_max):
    lines = []
    for branch in BRANCHES:
        lines += [f".param {branch}_{name}={value:.9e}" for name, value in fitted[branch].items()]
    lines.append(f".param model_i_max={i_max:.9e}")
    return lines


def write_parameters(path, fitted, i_max, corner):
    text = [f"* ba24 model parameters, fitted at corner {corner}"] + parameter_lines(fitted, i_max)
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)


# Decks

BENCH_GROUND = ""

# The model's top level puts the drawn ground back under the hybrids and
# both branches, so the block runs measure each branch from the core's VSS.
BLOCK_GROUND = ".param lground=0"

def osdi_path():
    if not OSDI.is_file():
        raise DataError(f"{OSDI} is missing, run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise DataError(f"{OSDI} is older than {SOURCE}, run make model")
    return OSDI


def write_spiceinit(folder):
    """Write the .spiceinit that every model deck needs into folder."""
    if not os.environ.get("PDK_ROOT"):
        raise DataError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in KIT_OSDI:
        path = kit / f"{name}.osdi"
        if not path.is_file():
            raise DataError(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"osdi {osdi_path()}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{PROJECT}' )")
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def include_lines(header, netlist, parameters=None):
    """Include lines of a model deck: the corner, the cells and, if given, the fitted parameters and the model.

    The hybrids take the lumped inductor, so it comes with the model.
    """
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    if parameters is not None:
        lines += [
            f".include {Path(parameters).resolve()}",
            ".include netlist/inductor.sp",
            ".include netlist/ba24_model.sp",
        ]
    return "\n".join(lines)


# Supply lead, IREF, enable drivers and drawn ground of the RF benches
SUPPLY = ".include benches/supply.inc"

BRANCH_DECK = """\
* ba24 model block runs, both branches between 50-ohm ports
{includes}
.include netlist/inductor.sp
.include netlist/tanks.sp
{supply}
{ground}
.include benches/core.inc

vport1 ain_x 0 dc 0 ac 1 portnum 1 z0 50
vport2 aout_x 0 dc 0 ac 0 portnum 2 z0 50
vport3 bin_x 0 dc 0 ac 0 portnum 3 z0 50
vport4 bout_x 0 dc 0 ac 0 portnum 4 z0 50
.csparam Rbase=50

.control
set filetype=ascii
let enabled = @vena[dc]

* Both branches on
sp lin {points} {low} {high}
write on.raw {vectors}

* Each enable low in turn
alter vena dc = 0
sp lin {points} {low} {high}
write ena_low.raw {vectors}
alter vena dc = enabled
alter venb dc = 0
sp lin {points} {low} {high}
write enb_low.raw {vectors}
.endc
.end
"""

DRIVE_DECK = """\
* ba24 model block runs, drive sweep of branch A
{includes}
.include netlist/inductor.sp
.include netlist/tanks.sp
{supply}
{ground}
.include benches/core.inc

* Terminate branch B, still biased, in 50 ohm
rterminate_in bin_x 0 50
rterminate_out bout_x 0 50

* Step the available input power after a short settling time
.param f0={f0} settle={settle} dwell={dwell} first={first} increment={increment}
.csparam settle={settle} dwell={dwell}
bdrive drive 0 v = time < settle ? 0 :
+ sqrt(8*50*1e-3*pow(10, (first + increment*floor((time - settle)/dwell))/10))
+ * sin(2*3.141592653589793*f0*time)
rsource drive ain_x 50
rload aout_x 0 50

* Sample 40 points a period
.tran {step} {stop} 0 {step}

.control
run
linearize
let stepindex = floor((time - settle)/dwell)
let out = v(aout_x)
set filetype=ascii
write drive.raw stepindex drive out
.endc
.end
"""

AMPLIFIER_DECK = """\
* ba24 model block runs, whole amplifier on the transistors
{includes}
.include netlist/inductor.sp
.include netlist/tanks.sp
.include netlist/ba24.sp
{supply}
{ground}
xdut rfin rfout iref ena enb vcc vss ba24
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set filetype=ascii
let enabled = @vena[dc]
sp lin {points} {low} {high}
write amplifier_on.raw S_1_1 S_2_1 S_1_2 S_2_2
alter vena dc = 0
sp lin {points} {low} {high}
write amplifier_ena_low.raw S_1_1 S_2_1 S_1_2 S_2_2
alter vena dc = enabled
alter venb dc = 0
sp lin {points} {low} {high}
write amplifier_enb_low.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""

MODEL_DECK = """\
* ba24 model through the hybrids, both branches on and each disabled
{includes}
.include benches/ground.inc

* Each copy returns to the port ground through its own drawn ground
xon rfin_on rfout_on vss ba24_model
xena rfin_ena rfout_ena vss_ena ba24_model ena=0
xenb rfin_enb rfout_enb vss_enb ba24_model enb=0
lground_ena vss_ena ground_ena {{lground}}
rground_ena ground_ena 0 {{rground}}
lground_enb vss_enb ground_enb {{lground}}
rground_enb ground_enb 0 {{rground}}

vport1 rfin_on 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_on 0 dc 0 ac 0 portnum 2 z0 50
vport3 rfin_ena 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfout_ena 0 dc 0 ac 0 portnum 4 z0 50
vport5 rfin_enb 0 dc 0 ac 0 portnum 5 z0 50
vport6 rfout_enb 0 dc 0 ac 0 portnum 6 z0 50
.csparam Rbase=50

.control
set filetype=ascii
sp lin {points} {low} {high}
write model.raw {vectors}
.endc
.end
"""


def _s_vectors(count):
    return " ".join(f"S_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1))


def _sweep():
    return {"points": BAND_POINTS, "low": f"{BAND_HZ[0]:.6g}", "high": f"{BAND_HZ[1]:.6g}"}


def branch_deck(includes):
    return BRANCH_DECK.format(includes=includes, supply=SUPPLY, ground=BLOCK_GROUND, vectors=_s_vectors(4), **_sweep())


def drive_deck(includes):
    stop = DRIVE_SETTLE_S + DRIVE_STEPS * DRIVE_DWELL_S - 5e-12
    step = 1 / (40 * F0_HZ)
    return DRIVE_DECK.format(
        includes=includes, supply=SUPPLY, ground=BLOCK_GROUND, f0=f"{F0_HZ:.6g}", settle=f"{DRIVE_SETTLE_S:.6g}",
        dwell=f"{DRIVE_DWELL_S:.6g}", first=f"{DRIVE_FIRST_DBM:g}", increment=f"{DRIVE_INCREMENT_DB:g}",
        step=f"{step:.6g}", stop=f"{stop:.6g}",
    )


def amplifier_deck(includes):
    return AMPLIFIER_DECK.format(includes=includes, supply=SUPPLY, ground=BENCH_GROUND, **_sweep())


def model_deck(includes):
    return MODEL_DECK.format(includes=includes, vectors=_s_vectors(6), **_sweep())


# Running ngspice

def run_deck(folder, name, text, outputs):
    """Run one deck in batch mode and check that it wrote its outputs."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    print(f"model: {name} ran in {seconds:.0f} s", flush=True)
    if result.returncode != 0:
        raise DataError(f"{deck}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in (folder / f"{name}.log").read_text().splitlines() if line.lower().startswith("error")]
    if errors:
        raise DataError(f"{deck}: {errors[0]}")
    for output in outputs:
        if not (folder / output).is_file():
            raise DataError(f"{deck}: wrote no {output}, see {name}.log")
    return seconds


def _environment(folder, header, netlist):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not header or not netlist:
        raise DataError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise DataError(f"{path}: no such file")
    return folder, Path(header), Path(netlist)


def _fit_outputs(work):
    fitted = {}
    for branch, ports, off_file in (("a", (1, 2), "ena_low.raw"), ("b", (3, 4), "enb_low.raw")):
        frequency, y_on = branch_admittance(work / "on.raw", ports)
        off_frequency, y_off = branch_admittance(work / off_file, ports)
        if not np.allclose(frequency, off_frequency):
            raise DataError(f"{off_file} and on.raw sweep different frequencies")
        fitted[branch] = fit_branch(frequency, y_on, y_off)
    source, output = step_amplitudes(work / "drive.raw", DRIVE_PERIODS)
    i_max, measured, residual = fit_limit(fitted["a"], source, output)
    return fitted, i_max, measured, residual


def fit_corner(folder=None, header=None, netlist=None):
    """Run the block runs at the current corner, fit the model and return the parameter file.

    folder, header and netlist default to SIGNOFF_DIR, SIGNOFF_HEADER and
    SIGNOFF_NETLIST. The runs and fit.param go into folder/model.
    """
    return _run_and_fit(*_environment(folder, header, netlist), amplifier=False)[0]


def _run_and_fit(folder, header, netlist, amplifier):
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    includes = include_lines(header, netlist)

    runs = [
        ("branches", branch_deck(includes), ["on.raw", "ena_low.raw", "enb_low.raw"]),
        ("drive", drive_deck(includes), ["drive.raw"]),
    ]
    if amplifier:
        runs.append(("amplifier", amplifier_deck(includes), ["amplifier_on.raw", "amplifier_ena_low.raw", "amplifier_enb_low.raw"]))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, work, *run) for run in runs]
        for job in jobs:
            job.result()

    fitted, i_max, measured, residual = _fit_outputs(work)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    path = write_parameters(work / "fit.param", fitted, i_max, corner)
    return path, {"fitted": fitted, "i_max": i_max, "measured": measured, "residual": residual}


# The model bench

def bench(folder=None, header=None, netlist=None):
    folder, header, netlist = _environment(folder, header, netlist)
    work = folder / "model"
    parameters, details = _run_and_fit(folder, header, netlist, amplifier=True)

    run_deck(work, "model", model_deck(include_lines(header, netlist, parameters)), ["model.raw"])
    transistors = {
        "on": s21_at_center(work / "amplifier_on.raw"),
        "ena_low": s21_at_center(work / "amplifier_ena_low.raw"),
        "enb_low": s21_at_center(work / "amplifier_enb_low.raw"),
    }
    model = {
        "on": s21_at_center(work / "model.raw", (1, 2)),
        "ena_low": s21_at_center(work / "model.raw", (3, 4)),
        "enb_low": s21_at_center(work / "model.raw", (5, 6)),
    }

    figures = {
        "s21_error_db": abs(model["on"] - transistors["on"]),
        "branch_off_drop_db": max(model["on"] - model["ena_low"], model["on"] - model["enb_low"]),
        "s21_model_db": model["on"],
        "s21_transistor_db": transistors["on"],
        "s21_model_ena_low_db": model["ena_low"],
        "s21_model_enb_low_db": model["enb_low"],
        "s21_transistor_ena_low_db": transistors["ena_low"],
        "s21_transistor_enb_low_db": transistors["enb_low"],
        "branch_off_drop_transistor_db": max(transistors["on"] - transistors["ena_low"], transistors["on"] - transistors["enb_low"]),
        "compression_max_db": float(np.max(details["measured"])),
        "compression_fit_error_db": details["residual"],
        "model_i_max": details["i_max"],
    }
    for branch in BRANCHES:
        for name, value in details["fitted"][branch].items():
            figures[f"{branch}_{name}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.model", description="Fit the ba24 model at the current corner and compare it with the transistors.")
    parser.add_argument("action", choices=["bench", "fit"])
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "bench":
            for name, value in bench().items():
                print(f"{name} = {value:.6g}")
        else:
            print(f"fit_file = {fit_corner()}")
    except (DataError, OSError) as error:
        print(f"goodmatch.model {arguments.action}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
