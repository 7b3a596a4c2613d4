"""Two-tone intercepts and compression sweeps"""

import numpy as np
import pytest

from goodmatch import linearity
from goodmatch.rf import DataError, dbm
from tests.cases import p1db_case, two_tone_case

SPACING = two_tone_case.SPACING_HZ


def figures_of(tmp_path, vectors, name="two_tone.raw"):
    path = tmp_path / name
    two_tone_case.write(path, vectors)
    return linearity.two_tone_figures(path, spacing=SPACING)


# Known cubic

def test_cubic_intercept_is_recovered(tmp_path):
    figures = figures_of(tmp_path, two_tone_case.cubic(-30))
    print(f"IIP3 {figures['iip3_dbm']:.3f} dBm against {two_tone_case.IIP3_DBM:.3f} dBm")
    assert figures["iip3_dbm"] == pytest.approx(two_tone_case.IIP3_DBM, abs=0.2)
    assert figures["oip3_dbm"] == pytest.approx(two_tone_case.IIP3_DBM, abs=0.2)
    assert figures["tone_in_dbm"] == pytest.approx(-30, abs=0.01)

    # Each tone is compressed by 3/4 (V / V3)^2 through the other tone and itself
    ratio = two_tone_case.peak_volts(-30) / two_tone_case.CUBIC_V3
    assert figures["gain_db"] == pytest.approx(20 * np.log10(1 - 0.75 * ratio ** 2), abs=0.005)


def test_twice_the_cubic_term_lowers_the_intercept_3_db(tmp_path):
    # A factor of 2 in the product, or in the input voltage, moves IIP3 by 3 or 6 dB
    weak = figures_of(tmp_path, two_tone_case.cubic(-30), "weak.raw")
    strong = figures_of(tmp_path, two_tone_case.cubic(-30, v3=two_tone_case.CUBIC_V3 / np.sqrt(2)), "strong.raw")
    assert weak["iip3_dbm"] - strong["iip3_dbm"] == pytest.approx(3.0, abs=0.1)


def test_products_fall_two_db_per_db_below_the_tones(tmp_path):
    lower = figures_of(tmp_path, two_tone_case.cubic(-40), "lower.raw")
    upper = figures_of(tmp_path, two_tone_case.cubic(-30), "upper.raw")
    assert lower["im3_dbc"] - upper["im3_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert linearity.im3_slope([upper, lower]) == pytest.approx(3.0, abs=0.05)


# Unequal products, in both orders

@pytest.mark.parametrize("low_volts, high_volts", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_each_product_is_read_at_its_own_frequency(tmp_path, low_volts, high_volts):
    figures = figures_of(tmp_path, two_tone_case.spectrum(0.1, low_volts, high_volts))
    assert figures["im3_low_dbm"] == pytest.approx(dbm(low_volts), abs=0.01)
    assert figures["im3_high_dbm"] == pytest.approx(dbm(high_volts), abs=0.01)

    # The stronger product sets the intercept
    assert figures["im3_dbc"] == pytest.approx(dbm(2e-4) - dbm(0.1), abs=0.01)
    assert figures["oip3_dbm"] == pytest.approx(dbm(0.1) + (dbm(0.1) - dbm(2e-4)) / 2, abs=0.01)


def test_intercept_of_known_levels():
    figures = linearity.intercept(-40.0, [-15.0, -15.2], [-75.0, -74.0])
    assert figures["gain_db"] == pytest.approx(24.8)
    assert figures["im3_dbc"] == pytest.approx(-58.8)
    assert figures["oip3_dbm"] == pytest.approx(-15.2 + 29.4)
    assert figures["iip3_dbm"] == pytest.approx(-15.2 + 29.4 - 24.8)


# Slope check

def test_a_flat_product_fails_the_slope_check(tmp_path):
    # A numerical floor stays put as the tones rise
    lower = figures_of(tmp_path, two_tone_case.spectrum(0.1, 1e-4, 1e-4, tone_in_volts=0.01), "lower.raw")
    upper = figures_of(tmp_path, two_tone_case.spectrum(0.2, 1e-4, 1e-4, tone_in_volts=0.02), "upper.raw")
    figures = linearity.intercept_from_sweep([upper, lower])
    assert figures["tone_in_dbm"] == pytest.approx(lower["tone_in_dbm"])
    assert figures["im3_slope"] == pytest.approx(0.0, abs=0.01)
    with pytest.raises(DataError, match="not 3"):
        linearity.check_slope(figures)


def test_cubic_passes_the_slope_check(tmp_path):
    levels = [figures_of(tmp_path, two_tone_case.cubic(level), f"{-level}.raw") for level in (-35, -40)]
    linearity.check_slope(linearity.intercept_from_sweep(levels))


def test_slope_needs_two_separate_levels():
    level = linearity.intercept(-40.0, [-15.0, -15.0], [-75.0, -75.0])
    with pytest.raises(DataError):
        linearity.im3_slope([level])
    with pytest.raises(DataError):
        linearity.im3_slope([level, dict(level)])


# Bad records

def test_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        linearity.two_tone_figures(tmp_path / "two_tone.raw")


def test_missing_vector_fails(tmp_path):
    vectors = two_tone_case.cubic(-30)
    del vectors["drive"]
    with pytest.raises(DataError, match="missing vector drive"):
        figures_of(tmp_path, vectors)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "two_tone.raw"
    two_tone_case.write(path, two_tone_case.cubic(-30))
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(DataError, match="garbled"):
        linearity.two_tone_figures(path, spacing=SPACING)


def test_record_short_of_a_beat_period_fails(tmp_path):
    vectors = {name: values[: values.size // 2] for name, values in two_tone_case.cubic(-30).items()}
    with pytest.raises(DataError, match="short of"):
        figures_of(tmp_path, vectors)


def test_uneven_sampling_gives_the_same_intercept(tmp_path):
    # The simulator's own time points are read as they are, without interpolation
    time = two_tone_case.sample_times()
    jitter = np.random.default_rng(7).uniform(-0.3, 0.3, time.size) * (time[1] - time[0])
    jitter[[0, -1]] = 0
    uneven = two_tone_case.cubic(-30, time=time + jitter)
    figures = figures_of(tmp_path, uneven)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_case.IIP3_DBM, abs=0.2)


def test_coarse_sampling_fails(tmp_path):
    vectors = {name: values[::4] for name, values in two_tone_case.cubic(-30).items()}
    with pytest.raises(DataError, match="too coarse"):
        figures_of(tmp_path, vectors)


def test_falling_time_fails(tmp_path):
    vectors = two_tone_case.cubic(-30)
    vectors["time"] = vectors["time"].copy()
    vectors["time"][10] = vectors["time"][9]
    with pytest.raises(DataError, match="do not rise"):
        figures_of(tmp_path, vectors)


def test_unequal_input_tones_fail():
    time = two_tone_case.sample_times()
    low, high = two_tone_case.F0_HZ - SPACING / 2, two_tone_case.F0_HZ + SPACING / 2
    drive = two_tone_case.tones(time, [0.02, 0.01], [low, high])
    with pytest.raises(DataError, match="unequal"):
        linearity.two_tone_levels(time, drive, drive, spacing=SPACING)


def test_command_line_fails_on_missing_output(tmp_path, capsys):
    assert linearity.main(["two-tone", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# Compression sweep without collectors

def test_stepped_sweep_of_a_known_record(tmp_path):
    path = tmp_path / "p1db.raw"
    p1db_case.write(path)
    figures = linearity.sweep_figures(path)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(-8.5, abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(-27.5, abs=0.05)
