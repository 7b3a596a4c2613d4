"""Lumped inductor model in ngspice"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
W0 = 2 * math.pi * 24.125e9


@pytest.fixture(scope="module")
def figures():
    print("running ngspice on tests/cases/inductor_q.sp")
    result = subprocess.run(
        ["ngspice", "-b", "tests/cases/inductor_q.sp"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    for name in ("q_small", "q_large", "l_small", "r_dc_large"):
        assert name in values, f"ngspice printed no {name}:\n{result.stdout}"
    return {name: float(value) for name, value in values.items()}


def test_q_is_12_at_both_ends_of_the_range(figures):
    assert figures["q_small"] == pytest.approx(12, rel=0.005)
    assert figures["q_large"] == pytest.approx(12, rel=0.005)


def test_reactance_is_the_nominal_inductance(figures):
    assert figures["l_small"] == pytest.approx(0.1e-9, rel=0.01)


def test_dc_resistance_is_the_series_loss(figures):
    # R_s = w0 L / 24 in parallel with R_p = 24 w0 L, about 7.6 ohm for 1.2 nH
    series = W0 * 1.2e-9 / 24
    parallel = 24 * W0 * 1.2e-9
    assert figures["r_dc_large"] == pytest.approx(series * parallel / (series + parallel), rel=1e-3)
