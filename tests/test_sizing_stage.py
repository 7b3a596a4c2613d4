"""Stage sizing tests"""

import math

import pytest

from goodmatch.sizing import stage

# 2 pi f0 typed in, so the tests do not share the module's arithmetic
W0 = 151.5818455e9


def test_resonant_inductance():
    # 100 fF resonates with 0.4352 nH at 24.125 GHz
    inductance = stage.resonant_inductance(100e-15)
    print("L for 100 fF:", inductance)
    assert inductance == pytest.approx(0.4352e-9, rel=5e-3, abs=0)


def test_resonant_inductance_at_another_frequency():
    inductance = stage.resonant_inductance(1e-12, f0=1e9)
    print("L for 1 pF at 1 GHz:", inductance)
    assert inductance == pytest.approx(25.33e-9, rel=5e-3, abs=0)


def test_miller_capacitance():
    # 1.2 nH less the 1 pF block is 175.3 ohm, which resonates 37.63 fF
    c_miller = stage.miller_capacitance(1.2e-9, 10.8e-15, 1e-12)
    print("C_M:", c_miller)
    assert c_miller == pytest.approx(26.83e-15, rel=5e-3, abs=0)


def test_miller_capacitance_without_block_limit():
    c_miller = stage.miller_capacitance(1.2e-9, 10e-15, 1.0)
    print("C_M with a huge block:", c_miller)
    assert c_miller + 10e-15 == pytest.approx(1 / (W0**2 * 1.2e-9), rel=5e-3, abs=0)


def test_miller_capacitance_swapped_arguments():
    # Cbc given as the block and the block as Cbc cancels L_bc
    with pytest.raises(ValueError):
        stage.miller_capacitance(1.2e-9, 1e-12, 10.8e-15)


def test_miller_capacitance_needs_room():
    # 1.2 nH with 1 pF resonates only 37.6 fF, less than this Cbc
    with pytest.raises(ValueError):
        stage.miller_capacitance(1.2e-9, 50e-15, 1e-12)


def test_slope_capacitance():
    c_slope = stage.slope_capacitance(40e-15, 4.5, 37.6e-15)
    print("slope capacitance:", c_slope)
    assert c_slope == pytest.approx(246.8e-15, rel=5e-3, abs=0)


def test_slope_capacitance_swapped_gain_and_capacitance():
    right = stage.slope_capacitance(40e-15, 4.5, 37.6e-15)
    swapped = stage.slope_capacitance(37.6e-15, 4.5, 40e-15)
    print("right, swapped:", right, swapped)
    assert swapped != pytest.approx(right, rel=5e-3, abs=0)


def test_loaded_q():
    q = stage.loaded_q(50.0, 400e-15)
    print("Q of 50 ohm and 400 fF:", q)
    assert q == pytest.approx(3.032, rel=5e-3, abs=0)


def test_deq_resistor_reaches_target():
    c_slope = 400e-15
    resistor = stage.deq_resistor(500.0, c_slope)
    combined = 1 / (1 / resistor + 1 / 500.0)
    print("de-Q resistor:", resistor, "node:", combined)
    assert resistor == pytest.approx(54.91, rel=5e-3, abs=0)
    assert stage.loaded_q(combined, c_slope) == pytest.approx(3.0, rel=5e-3, abs=0)


def test_deq_resistor_not_needed():
    assert math.isinf(stage.deq_resistor(20.0, 400e-15))


def test_deq_resistor_swapped_arguments():
    swapped = stage.deq_resistor(400e-15, 500.0)
    print("swapped de-Q resistor:", swapped)
    assert swapped != pytest.approx(54.91, rel=5e-3, abs=0)


@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, None, "1p"])
def test_bad_inputs(bad):
    calls = [
        lambda: stage.resonant_inductance(bad),
        lambda: stage.miller_capacitance(bad, 10e-15, 1e-12),
        lambda: stage.miller_capacitance(1.2e-9, bad, 1e-12),
        lambda: stage.miller_capacitance(1.2e-9, 10e-15, bad),
        lambda: stage.slope_capacitance(bad, 4.0, 40e-15),
        lambda: stage.slope_capacitance(40e-15, bad, 40e-15),
        lambda: stage.slope_capacitance(40e-15, 4.0, bad),
        lambda: stage.loaded_q(bad, 400e-15),
        lambda: stage.loaded_q(50.0, bad),
        lambda: stage.deq_resistor(bad, 400e-15),
        lambda: stage.deq_resistor(500.0, bad),
        lambda: stage.deq_resistor(500.0, 400e-15, q=bad),
        lambda: stage.resonant_inductance(100e-15, f0=bad),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()
