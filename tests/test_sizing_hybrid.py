"""Hybrid sizing tests"""

import cmath
import math

import numpy as np
import pytest

from goodmatch.sizing import hybrid
from goodmatch.values import F0_HZ


def test_ideal_values():
    values = hybrid.ideal_values(35.4, 50.0, 24.125e9)
    print("ideal values:", values)
    assert values["l_r"] == pytest.approx(0.233e-9, rel=5e-3)
    assert values["l_p"] == pytest.approx(0.330e-9, rel=5e-3)
    assert values["c"] == pytest.approx(0.318e-12, rel=5e-3)


def test_lossless_hybrid_splits_in_quadrature():
    # Use Z0 / sqrt(2) exactly, because 35.4 ohm leaves a 0.02 dB tilt
    values = hybrid.ideal_values(50 / math.sqrt(2), 50.0)
    s = hybrid.s_matrix(values["l_r"], values["l_p"], values["c"], lossy=False)
    print("lossless S21, S31:", s[1, 0], s[2, 0])

    # Check the split and the port phases
    assert abs(s[1, 0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(s[2, 0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(cmath.phase(s[1, 0])) == pytest.approx(-90, abs=1e-4)
    assert abs(math.degrees(cmath.phase(s[2, 0]))) == pytest.approx(180, abs=1e-4)

    # Check match and isolation
    assert abs(s[0, 0]) < 1e-6
    assert abs(s[3, 0]) < 1e-6
    assert abs(s[2, 1]) < 1e-6


@pytest.mark.parametrize("inductance", [0.1e-9, 0.3e-9, 1.2e-9])
def test_inductor_q(inductance):
    q = hybrid.inductor_q(inductance, F0_HZ)
    print(f"Q of {inductance * 1e9:.1f} nH at f0: {q:.4f}")
    assert q == pytest.approx(12, rel=5e-3)


def test_inductor_q_falls_off_f0():
    at_f0 = hybrid.inductor_q(0.3e-9, F0_HZ)
    print("Q at f0/2, f0, 2 f0:", [hybrid.inductor_q(0.3e-9, F0_HZ * k) for k in (0.5, 1, 2)])
    assert hybrid.inductor_q(0.3e-9, F0_HZ / 2) < at_f0
    assert hybrid.inductor_q(0.3e-9, F0_HZ * 2) < at_f0


def test_retune_restores_balance_and_match():
    result = hybrid.retune()
    before, after = result["unretuned"], result["figures"]
    print("unretuned:", before)
    print("retuned:", after)
    assert abs(after["balance_db"]) < abs(before["balance_db"])
    assert abs(after["phase_error_deg"]) < abs(before["phase_error_deg"])
    assert after["s11_db"] < before["s11_db"]

    # Loss stays near one pi section's worth a path
    assert 1.5 < after["loss_db"] < 1.75


def test_cmim_side_round_trip():
    capacitance = 1.5e-15 * 10 * 10 + 40e-18 * 40
    side = hybrid.cmim_side(capacitance)
    print(f"side for {capacitance * 1e15:.1f} fF: {side:.4f} um")
    assert side == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("bad", [0, -35.4, float("nan"), float("inf"), None, "fifty"])
def test_bad_impedance(bad):
    with pytest.raises(ValueError, match="z_series"):
        hybrid.ideal_values(z_series=bad)
    with pytest.raises(ValueError, match="z_shunt"):
        hybrid.retune(z_shunt=bad)


@pytest.mark.parametrize("bad", [0, -1e-9, float("nan"), None])
def test_bad_component(bad):
    with pytest.raises(ValueError, match="l"):
        hybrid.inductor_q(bad)
    with pytest.raises(ValueError, match="c"):
        hybrid.cmim_side(bad)
    with pytest.raises(ValueError, match="f0"):
        hybrid.ideal_values(f0=bad)


def test_arm_matrix_with_equal_values_is_the_symmetric_one():
    symmetric = hybrid.s_matrix(0.264e-9, 0.365e-9, 0.29e-12)
    arms = hybrid.s_matrix_arms((0.264e-9,) * 2, (0.365e-9,) * 2, (0.29e-12,) * 4)
    assert np.allclose(arms, symmetric, atol=1e-12)

    # Check that each corner lands on its own node
    shifted = hybrid.s_matrix_arms((0.264e-9,) * 2, (0.365e-9,) * 2, (0.29e-12, 0.29e-12, 0.35e-12, 0.29e-12))
    print("S33 with and without the larger p3 corner:", abs(shifted[2, 2]), abs(symmetric[2, 2]))
    assert abs(shifted[2, 2]) > abs(symmetric[2, 2]) + 0.05
    assert abs(shifted[0, 0] - symmetric[0, 0]) < abs(shifted[2, 2] - symmetric[2, 2])


def test_combiner_retune_isolates_and_matches_the_branch_ports():
    result = hybrid.retune_combiner()
    before, after = result["balanced"], result["figures"]
    print("balanced retune:", before)
    print("combiner retune:", after)
    assert before["isolation_db"] > -20
    assert after["isolation_db"] < -28
    assert after["s22_db"] < -25
    assert after["s33_db"] < -25

    # Balance is given up, but the output stays matched and no arm collapses
    assert after["s11_db"] < -15
    for value in result["series"] + result["shunt"]:
        assert 0.1e-9 < value < 1.2e-9


@pytest.mark.parametrize("series, shunt, corners", [
    ((0.26e-9,), (0.36e-9,) * 2, (0.29e-12,) * 4),
    ((0.26e-9,) * 2, (0.36e-9,) * 2, (0.29e-12,) * 3),
    ((0.26e-9, -0.26e-9), (0.36e-9,) * 2, (0.29e-12,) * 4),
    ((0.26e-9,) * 2, (0.36e-9, float("nan")), (0.29e-12,) * 4),
    (None, (0.36e-9,) * 2, (0.29e-12,) * 4),
])
def test_arm_matrix_rejects_bad_values(series, shunt, corners):
    with pytest.raises(ValueError):
        hybrid.s_matrix_arms(series, shunt, corners)
