"""Supply-step records with a known current excursion"""

import numpy as np

from tests.cases.p1db_case import write_transient

PERIOD = 1 / 24.125e9
SETTLED_MA = {"ia1": 5.8, "ia2": 6.4, "ib1": 5.8, "ib2": 6.4}
RIPPLE_MA = 3.0


def carrier(settled_ma, dip, level_ma, collector_peak):
    """Stage currents with carrier ripple, a dip of share dip after 2 ns, settling at level_ma."""
    step = PERIOD / 40
    time = np.arange(0, 10e-9 + step / 2, step)
    after = time >= 2e-9
    vectors = {"time": time}
    for name, settled in settled_ma.items():
        ripple = RIPPLE_MA * np.sin(2 * np.pi * time / PERIOD)
        shape = np.where(after, np.exp(-(time - 2e-9) / 1e-9), 0.0)
        final = level_ma[name]
        mean = np.where(after, final - dip * final * shape, settled)
        vectors[name] = 1e-3 * (mean + ripple)
    for index, name in enumerate(("a1c", "a2c", "b1c", "b2c")):
        vectors[f"xdut.{name}"] = collector_peak - 0.01 * index + 0.05 * np.sin(2 * np.pi * time / PERIOD) - 0.05
    return vectors


def quiet(settled_ma, dip, level_ma):
    time = np.linspace(0, 1e-6, 2001)
    after = time >= 2e-9
    vectors = {"time": time}
    for name, settled in settled_ma.items():
        shape = np.where(after, np.exp(-(time - 2e-9) / 20e-9), 0.0)
        final = level_ma[name]
        vectors[name] = 1e-3 * np.where(after, final - dip * final * shape, settled)
    return vectors


def write(folder, dip=0.2, level_share=1.02, collector_peak=1.4):
    """Write the four records of one bench run; the step away raises every current by level_share."""
    away = {name: value * level_share for name, value in SETTLED_MA.items()}
    write_transient(folder / "away_rf.raw", carrier(SETTLED_MA, dip, away, collector_peak), "step away")
    write_transient(folder / "back_rf.raw", carrier(away, 0.0, SETTLED_MA, collector_peak - 0.1), "step back")
    write_transient(folder / "away_dc.raw", quiet(SETTLED_MA, dip, away), "step away, quiet")
    write_transient(folder / "back_dc.raw", quiet(away, 0.0, SETTLED_MA), "step back, quiet")
