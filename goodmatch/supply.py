"""Stage currents and collector peaks from the supply-step bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from goodmatch.rf import DataError, read_raw
from goodmatch.values import F0_HZ

STAGES = ("ia1", "ia2", "ib1", "ib2")
COLLECTORS = ("xdut.a1c", "xdut.a2c", "xdut.b1c", "xdut.b2c")
EDGE_S = 2e-9
SETTLED_PERIODS = 24


def _vectors(path, names):
    # ngspice writes a let vector of current type as i(name)
    vectors = {}
    for name, values in read_raw(path).items():
        if name.startswith("i(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values
    missing = [name for name in ("time",) + tuple(names) if name not in vectors]
    if missing:
        raise DataError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def moving_average(time, values, period):
    """Average over one period ending at each sample, on an even time grid."""
    spacing = np.diff(time)
    if len(spacing) == 0 or not np.allclose(spacing, spacing[0], rtol=1e-3):
        raise DataError("the carrier runs need an even time grid (linearize)")
    count = int(round(period / spacing[0]))
    if count < 8 or count >= len(values):
        raise DataError(f"{count} samples a carrier period")
    integral = np.concatenate(([0.0], np.cumsum(values[1:] + values[:-1]) / 2))
    averaged = (integral[count:] - integral[:-count]) / count
    return time[count:], averaged


def settled(time, values, period):
    """Average over the whole carrier periods just before the edge."""
    start = EDGE_S - SETTLED_PERIODS * period
    kept = (time >= start) & (time <= EDGE_S)
    if kept.sum() < SETTLED_PERIODS:
        raise DataError("too few samples before the edge")
    return float(np.trapezoid(values[kept], time[kept]) / (time[kept][-1] - time[kept][0]))


def carrier_run(path, period):
    vectors = _vectors(path, STAGES + COLLECTORS)
    time = vectors["time"]
    before, after = {}, {}
    for name in STAGES:
        before[name] = settled(time, vectors[name], period)
        ends, averaged = moving_average(time, vectors[name], period)
        after[name] = averaged[ends >= EDGE_S]
    peak = max(float(np.max(vectors[name])) for name in COLLECTORS)
    return before, after, peak


def quiet_run(path):
    vectors = _vectors(path, STAGES)
    time = vectors["time"]
    before, after, final = {}, {}, {}
    for name in STAGES:
        values = vectors[name]
        before[name] = float(np.interp(EDGE_S, time, values))
        after[name] = values[time >= EDGE_S]
        final[name] = float(values[-1])
    return before, after, final


def worst_share(after, reference):
    worst = 0.0
    for name in STAGES:
        if reference[name] <= 0:
            raise DataError(f"{name} settles at {reference[name]:g} A")
        share = np.max(np.abs(after[name] / reference[name] - 1))
        worst = max(worst, float(share))
    return worst


def step_figures(folder, frequency=F0_HZ):
    period = 1 / frequency
    away_before, away_after, away_peak = carrier_run(folder / "away_rf.raw", period)
    back_before, back_after, back_peak = carrier_run(folder / "back_rf.raw", period)
    quiet_away_before, quiet_away_after, quiet_away_final = quiet_run(folder / "away_dc.raw")
    quiet_back_before, quiet_back_after, quiet_back_final = quiet_run(folder / "back_dc.raw")

    # Each run is judged against the other level's settled current
    window = max(worst_share(away_after, back_before), worst_share(back_after, away_before))
    recovery = max(worst_share(quiet_away_after, quiet_back_before), worst_share(quiet_back_after, quiet_away_before))
    final = max(
        worst_share({name: np.array([quiet_away_final[name]]) for name in STAGES}, quiet_back_before),
        worst_share({name: np.array([quiet_back_final[name]]) for name in STAGES}, quiet_away_before),
    )
    level = worst_share({name: np.array([back_before[name]]) for name in STAGES}, away_before)
    return {
        "step_current_error": max(window, recovery),
        "step_window_error": window,
        "step_recovery_error": recovery,
        "step_final_error": final,
        "step_level_change": level,
        "vc_step_peak_v": max(away_peak, back_peak),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodmatch.supply", description="Print the supply-step bench's figures.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    arguments = parser.parse_args(argv)
    try:
        figures = step_figures(Path(arguments.dir))
    except DataError as error:
        print(f"goodmatch.supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
