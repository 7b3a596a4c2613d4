"""RF figures from simulator output"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from goodmatch import rf
from tests.cases import p1db_case

CASES = Path(__file__).parent / "cases"

# Known two-port: S11 = 0.3 + 0.4j, S21 = 3, S12 = 0.05, S22 = 0.6.
# Delta = 0.03 + 0.24j, so |Delta|^2 = 0.0585, K = 0.4485 / 0.3 and B1 = 0.8315.
KNOWN_K = 0.4485 / 0.3
KNOWN_B1 = 0.8315

# Second point: S11 = 0.9, S21 = 4, S12 = 0.2, S22 = 0.8, Delta = -0.08
UNSTABLE_K = (1 - 0.81 - 0.64 + 0.0064) / 1.6
UNSTABLE_B1 = 1 + 0.81 - 0.64 - 0.0064


def known_s():
    return np.array([[[0.3 + 0.4j, 0.05], [3.0, 0.6]]])


# Stability factors

def test_rollett_k_of_a_known_two_port():
    assert rf.rollett_k(known_s())[0] == pytest.approx(KNOWN_K, rel=1e-9)


def test_b1_of_a_known_two_port():
    assert rf.stability_b1(known_s())[0] == pytest.approx(KNOWN_B1, rel=1e-9)


def test_k_sign_of_delta_term_is_caught():
    # A minus sign on |Delta|^2 would give 0.3315 / 0.3
    assert rf.rollett_k(known_s())[0] - (0.3315 / 0.3) > 0.3


def test_k_agrees_with_scikit_rf():
    network = rf.network_from_raw(CASES / "twoport.raw")
    assert np.allclose(rf.rollett_k(network.s), network.stability)


def test_raw_file_gives_each_point_in_order():
    network = rf.network_from_raw(CASES / "twoport.raw")
    assert network.f.tolist() == [1e8, 3e10, 6e10]
    assert network.s[0, 1, 0] == 3.0
    assert network.s[0, 0, 1] == 0.05
    assert network.s[1, 0, 0] == 0.9


def test_stability_figures_pick_the_worst_point():
    figures = rf.stability_figures(rf.network_from_raw(CASES / "twoport.raw"))
    assert figures["k_min"] == pytest.approx(UNSTABLE_K, rel=1e-9)
    assert figures["k_min_ghz"] == pytest.approx(30.0)
    assert figures["b1_min"] == pytest.approx(KNOWN_B1, rel=1e-9)
    assert figures["b1_min_ghz"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_low_in_both_orders(order):
    values = np.array([2.0, 1.0])[order]
    frequency = np.array([1e9, 2e9])[order]
    assert rf.worst_low(frequency, values) == (1.0, 2e9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_high_in_both_orders(order):
    values = np.array([-20.0, -12.0])[order]
    frequency = np.array([1e9, 2e9])[order]
    assert rf.worst_high(frequency, values) == (-12.0, 2e9)


def test_stability_span_must_be_reached():
    network = rf.network_from_raw(CASES / "twoport.raw")
    with pytest.raises(rf.DataError):
        rf.stability_figures(network, span=(0.1e9, 70e9))


# Band figures

def test_band_figures_of_a_known_sweep():
    figures = rf.band_figures(rf.read_touchstone(CASES / "band.s2p"))
    assert figures["s21_db"] == pytest.approx(20.5, abs=1e-4)
    assert figures["s21_flat_db"] == pytest.approx(1.0, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(-10.0, abs=1e-4)
    assert figures["s11_worst_ghz"] == pytest.approx(24.0)
    assert figures["s22_db"] == pytest.approx(-12.0, abs=1e-4)
    assert figures["s22_worst_ghz"] == pytest.approx(24.25)


def test_gain_is_in_voltage_db():
    # |S21| of 10 is 20 dB; power dB would read 10 dB
    assert rf.db20(10.0) == pytest.approx(20.0)


def test_band_sweep_without_the_centre_fails():
    with pytest.raises(rf.DataError, match="24.125"):
        rf.band_figures(rf.read_touchstone(CASES / "band_no_center.s2p"))


# Noise figure

def test_noise_figure_of_twice_the_source_noise_is_3_db():
    figures = rf.noise_figures(CASES / "noise.raw")
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_reference_is_290_kelvin():
    # A source at 300 K would read 2.86 dB for this input noise
    source_at_290 = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(source_at_290) == pytest.approx(0.0, abs=1e-9)
    source_at_300 = math.sqrt(4 * rf.BOLTZMANN * 300 * 50)
    assert rf.noise_figure_db(source_at_300) == pytest.approx(10 * math.log10(300 / 290), abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), None])
def test_noise_figure_rejects_bad_input(value):
    with pytest.raises(ValueError):
        rf.noise_figure_db(value)


# Compression

def test_tone_amplitude_of_a_known_sine():
    time = np.arange(400) / (40 * rf.F0_HZ)
    values = 0.3 + 0.25 * np.sin(2 * np.pi * rf.F0_HZ * time + 0.7)
    assert rf.tone_amplitude(time, values) == pytest.approx(0.25, rel=1e-9)


def test_dbm_of_a_known_sine():
    # 1 V peak into 50 ohm is 10 mW
    assert rf.dbm(1.0) == pytest.approx(10.0)


def test_compression_point_interpolates_between_steps():
    input_dbm = [-40.0, -35.0, -30.0, -25.0]
    output_dbm = [-10.0, -5.0, -0.5, 3.0]
    figures = rf.compression_point(input_dbm, output_dbm)
    # Gain 30, 30, 29.5, 28 dB: the 1 dB drop lies a third of the way from -30 to -25 dBm
    assert figures["gain_db"] == pytest.approx(30.0)
    assert figures["ip1db_dbm"] == pytest.approx(-30.0 + 5.0 / 3.0)
    assert figures["op1db_dbm"] == pytest.approx(-0.5 + 3.5 / 3.0)


def test_compression_point_outside_the_sweep_fails():
    with pytest.raises(rf.DataError, match="above it"):
        rf.compression_point([-40.0, -35.0, -30.0], [-10.0, -5.0, -0.2])


def test_compression_figures_from_a_known_record(tmp_path):
    p1db_case.write(tmp_path / "p1db.raw")
    figures = rf.compression_figures(tmp_path / "p1db.raw")
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(-8.5, abs=0.05)
    assert figures["vc_peak_v"] == pytest.approx(1.35, abs=0.005)

    # The default record never reaches 1.5 V, so the highest output is given
    assert figures["vc_limit_reached"] == 0
    assert figures["vc_limit_dbm"] == pytest.approx(-4.0, abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_collector_limit_level_from_a_known_record(tmp_path, swap):
    p1db_case.write(tmp_path / "p1db.raw", peak_at_minus_6=1.46, slope=0.05, swap=swap)
    figures = rf.compression_figures(tmp_path / "p1db.raw")
    print("collector limit:", figures["vc_limit_dbm"], "dBm out, peak at -6 dBm:", figures["vc_peak_v"])
    assert figures["vc_limit_reached"] == 1
    assert figures["vc_limit_dbm"] == pytest.approx(-5.2, abs=0.05)
    assert figures["vc_peak_v"] == pytest.approx(1.46, abs=0.005)


def test_threshold_level_interpolates_between_steps():
    level, reached = rf.threshold_level([-10.0, -8.0, -6.0], [1.30, 1.40, 1.60], 1.5)
    assert reached
    assert level == pytest.approx(-7.0)

    # A falling peak must not be read as a crossing
    level, reached = rf.threshold_level([-10.0, -8.0, -6.0], [1.45, 1.40, 1.35], 1.5)
    assert not reached
    assert level == pytest.approx(-6.0)


@pytest.mark.parametrize("levels, peaks", [
    ([-10.0, -8.0], [1.55, 1.60]),
    ([-10.0], [1.2]),
    ([-10.0, -8.0], [1.2]),
    ([-10.0, float("nan")], [1.2, 1.3]),
])
def test_threshold_level_rejects_bad_input(levels, peaks):
    with pytest.raises(rf.DataError):
        rf.threshold_level(levels, peaks, 1.5)


# Missing or garbled data

def test_missing_file_fails():
    with pytest.raises(rf.DataError, match="no such file"):
        rf.read_raw(CASES / "absent.raw")


def test_truncated_raw_file_fails():
    with pytest.raises(rf.DataError):
        rf.network_from_raw(CASES / "twoport_truncated.raw")


def test_garbled_raw_file_fails():
    with pytest.raises(rf.DataError, match="garbled"):
        rf.network_from_raw(CASES / "twoport_garbled.raw")


def test_missing_vector_fails():
    with pytest.raises(rf.DataError, match="missing"):
        rf.network_from_raw(CASES / "noise.raw")


def test_command_line_fails_on_missing_output(tmp_path, capsys):
    assert rf.main(["sp", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# Widened stability span

# Last point of twoport_wide.raw, at 150 GHz: S11 = 0.5, S21 = 2, S12 = 0.3,
# S22 = 0.9, Delta = -0.15
WIDE_K = (1 - 0.25 - 0.81 + 0.0225) / 1.2
WIDE_B1 = 1 + 0.25 - 0.81 - 0.0225


def run_on_wide_case(folder, capsys, *options):
    shutil.copy(CASES / "band.s2p", folder / "band.s2p")
    shutil.copy(CASES / "twoport_wide.raw", folder / "wide.raw")
    status = rf.main(["sp", "--dir", str(folder), *options])
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}, output.err


def test_widened_span_finds_the_worst_point_above_60_ghz(tmp_path, capsys):
    status, printed, _ = run_on_wide_case(tmp_path, capsys, "--stability-ghz", "0.1", "150")
    assert status == 0
    assert printed["k_min"] == pytest.approx(WIDE_K, rel=1e-5)
    assert printed["k_min_ghz"] == pytest.approx(150.0)
    assert printed["b1_min"] == pytest.approx(WIDE_B1, rel=1e-5)
    assert printed["b1_min_ghz"] == pytest.approx(150.0)


def test_default_span_stops_at_60_ghz(tmp_path, capsys):
    status, printed, _ = run_on_wide_case(tmp_path, capsys)
    assert status == 0
    assert printed["k_min"] == pytest.approx(KNOWN_K, rel=1e-5)
    assert printed["b1_min"] == pytest.approx(KNOWN_B1, rel=1e-5)
    assert printed["b1_min_ghz"] == pytest.approx(0.1)


def test_span_beyond_the_sweep_fails(tmp_path, capsys):
    status, _, error = run_on_wide_case(tmp_path, capsys, "--stability-ghz", "0.1", "200")
    assert status == 1
    assert "does not reach" in error


@pytest.mark.parametrize("span", [["150", "0.1"], ["60", "60"], ["-1", "60"], ["nan", "60"], ["0.1"]])
def test_garbled_span_fails(tmp_path, capsys, span):
    with pytest.raises(SystemExit) as stop:
        run_on_wide_case(tmp_path, capsys, "--stability-ghz", *span)
    assert stop.value.code == 2
