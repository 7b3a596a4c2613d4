"""Datasheet readers"""

import math
import sys
from pathlib import Path

import pytest

from goodmatch import datasheet, rf
from tests.cases import p1db_case

CASES = Path(__file__).parent / "cases"


# Noise curve

def test_noise_curve_of_a_known_record():
    frequency, figure = datasheet.noise_curve(CASES / "noise_band.raw")
    assert frequency == pytest.approx([20.0, 24.125, 28.0])
    assert figure == pytest.approx([0.0, 10 * math.log10(2), 10 * math.log10(4)], abs=1e-6)


def test_noise_curve_needs_more_than_one_frequency():
    with pytest.raises(rf.DataError, match="two frequencies"):
        datasheet.noise_curve(CASES / "noise.raw")


def test_noise_curve_without_input_noise_fails():
    with pytest.raises(rf.DataError, match="missing vector"):
        datasheet.noise_curve(CASES / "twoport_wide.raw")


# Compression curve

def test_compression_curve_of_a_known_record(tmp_path):
    p1db_case.write(tmp_path / "p1db.raw")
    input_dbm, output_dbm = rf.step_powers(tmp_path / "p1db.raw")
    assert input_dbm == pytest.approx(p1db_case.INPUT_DBM, abs=0.01)
    expected = [p1db_case.output_dbm(value) for value in p1db_case.INPUT_DBM]
    assert output_dbm == pytest.approx(expected, abs=0.01)


def test_compression_curve_gives_the_bench_p1db(tmp_path):
    p1db_case.write(tmp_path / "p1db.raw")
    point = rf.compression_point(*rf.step_powers(tmp_path / "p1db.raw"))
    assert point["ip1db_dbm"] == pytest.approx(-27.5, abs=0.01)
    assert point["op1db_dbm"] == pytest.approx(-8.5, abs=0.01)


def test_compression_curve_without_the_drive_fails():
    with pytest.raises(rf.DataError, match="missing vector"):
        rf.step_powers(CASES / "noise_band.raw")


# Run folders and sweeps

def test_missing_corner_fails(tmp_path):
    (tmp_path / "spec" / "sp" / "typ").mkdir(parents=True)
    assert datasheet.corner_folder(tmp_path, "sp", "typ") == tmp_path / "spec" / "sp" / "typ"
    with pytest.raises(rf.DataError, match="no run of bench sp at corner fast_cold"):
        datasheet.corner_folder(tmp_path, "sp", "fast_cold")


def test_sweep_keeps_the_asked_span():
    frequency, s = datasheet.sweep(CASES / "twoport_wide.raw", 60, 150)
    assert frequency == pytest.approx([60.0, 100.0, 150.0])
    assert s[-1, 1, 0] == pytest.approx(2.0)
    assert s[-1, 0, 1] == pytest.approx(0.3)


def test_sweep_short_of_the_span_fails():
    with pytest.raises(rf.DataError, match="does not cover"):
        datasheet.sweep(CASES / "twoport_wide.raw", 0.1, 200)


def test_garbled_sweep_fails():
    with pytest.raises(rf.DataError, match="garbled"):
        datasheet.sweep(CASES / "twoport_garbled.raw", 0.1, 60)


# Command line

def test_plots_fail_clearly_without_matplotlib(monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(rf.DataError, match="need matplotlib"):
        datasheet._pyplot()


def test_command_line_fails_on_an_empty_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "no run of bench sp" in capsys.readouterr().err
