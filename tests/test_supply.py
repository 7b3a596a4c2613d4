"""Supply-step figures from known records"""

import numpy as np
import pytest

from goodmatch import supply
from goodmatch.rf import DataError
from tests.cases import supply_case


def test_moving_average_removes_the_carrier():
    period = supply_case.PERIOD
    time = np.arange(0, 2e-9, period / 40)
    values = 5e-3 + 3e-3 * np.sin(2 * np.pi * time / period)
    _, averaged = supply.moving_average(time, values, period)
    assert np.max(np.abs(averaged - 5e-3)) < 1e-6


def test_moving_average_needs_an_even_grid():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(DataError):
        supply.moving_average(time, np.ones(4), supply_case.PERIOD)


def test_known_dip_and_peak(tmp_path):
    supply_case.write(tmp_path, dip=0.2, level_share=1.0, collector_peak=1.4)
    figures = supply.step_figures(tmp_path)
    assert figures["step_current_error"] == pytest.approx(0.2, abs=0.01)
    assert figures["step_recovery_error"] == pytest.approx(0.2, abs=0.01)
    assert figures["vc_step_peak_v"] == pytest.approx(1.4, abs=1e-3)


def test_level_change_counts_against_the_other_level(tmp_path):
    supply_case.write(tmp_path, dip=0.0, level_share=1.05)
    figures = supply.step_figures(tmp_path)
    assert figures["step_level_change"] == pytest.approx(0.05, rel=1e-3)
    assert figures["step_current_error"] == pytest.approx(0.05, rel=0.02)


def test_missing_record_fails(tmp_path):
    supply_case.write(tmp_path)
    (tmp_path / "back_dc.raw").unlink()
    with pytest.raises(DataError):
        supply.step_figures(tmp_path)
