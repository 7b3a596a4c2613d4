"""Behavioural model fit"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from goodmatch import model, rf
from goodmatch.rf import DataError, read_raw
from tests.cases import model_case

CASES = Path(__file__).parent / "cases"
PARAMETERS = model_case.PARAMETERS


def known_y():
    frequency = model_case.frequency()
    return frequency, model.branch_y(PARAMETERS, frequency), model.branch_y(PARAMETERS, frequency, enable=False)


# Small-signal fit

def test_branch_parameters_are_recovered():
    print("fitting a synthetic branch with known parameters")
    fitted = model.fit_branch(*known_y())
    assert set(fitted) == set(PARAMETERS)
    for name, value in PARAMETERS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_tank_fit_uses_angular_frequency():
    frequency = model_case.frequency()
    omega = 2 * np.pi * frequency
    admittance = 1e-3 + 1j * omega * 100e-15 + 1 / (1j * omega * 0.4e-9)
    tank = model.fit_tank(frequency, admittance)
    assert tank["c"] == pytest.approx(100e-15, rel=1e-6)
    assert tank["l"] == pytest.approx(0.4e-9, rel=1e-6)


def test_swapped_ports_give_another_branch():
    frequency, y_on, y_off = known_y()
    swapped = model.fit_branch(frequency, y_on[:, ::-1, ::-1], y_off[:, ::-1, ::-1])
    assert swapped["g_in_off"] == pytest.approx(PARAMETERS["g_out_off"], rel=1e-6)
    for name in ("gm", "g_fb", "g_in"):
        assert abs(swapped[name] / PARAMETERS[name] - 1) > 0.5, name


def test_fit_is_exact_at_the_centre():
    frequency, y_on, y_off = known_y()
    y_on[:, 1, 0] *= 1 + 0.05 * np.linspace(-1, 1, frequency.size)
    y_on[:, 0, 0] += 1e-3 * np.linspace(-1, 1, frequency.size) ** 2
    fitted = model.fit_branch(frequency, y_on, y_off)
    refit = model.branch_y(fitted, model_case.F0_HZ)[0]
    assert np.allclose(refit, y_on[5], rtol=1e-9, atol=0)


def test_fit_refuses_a_tank_that_is_not_passive():
    frequency, y_on, y_off = known_y()
    omega = 2 * np.pi * frequency
    y_off[:, 0, 0] = 5e-3 + 1j * omega * 100e-15 - 1 / (1j * omega * 0.4e-9)
    with pytest.raises(DataError, match="l_in_off"):
        model.fit_branch(frequency, y_on, y_off)


def test_fit_needs_the_centre_point():
    frequency, y_on, y_off = known_y()
    with pytest.raises(DataError, match="24.125"):
        model.fit_branch(frequency + 1e6, y_on, y_off)


def test_fit_refuses_values_that_are_not_finite():
    frequency, y_on, y_off = known_y()
    y_on[3, 0, 0] = np.nan
    with pytest.raises(DataError, match="finite"):
        model.fit_branch(frequency, y_on, y_off)


def test_fit_refuses_a_missing_sweep():
    frequency, y_on, _ = known_y()
    with pytest.raises(DataError, match="missing"):
        model.fit_branch(frequency, y_on, None)


def test_fit_refuses_a_sweep_of_the_wrong_shape():
    frequency, y_on, y_off = known_y()
    with pytest.raises(DataError, match="shape"):
        model.fit_branch(frequency, y_on[:5], y_off)


# Compression

def test_tanh_gain_at_small_and_large_drive():
    assert model.tanh_gain(1e-4)[0] == pytest.approx(1.0, abs=1e-8)
    # The fundamental of a square wave of unit height is 4/pi
    assert model.tanh_gain(1e3)[0] == pytest.approx(4 / (math.pi * 1e3), rel=1e-3)


def test_tanh_gain_at_one_volt_drive():
    # The Taylor series of tanh, taken term by term to x^13, gives 0.8117
    assert model.tanh_gain(1.0)[0] == pytest.approx(0.8117, abs=5e-4)


def test_limit_is_recovered_from_a_drive_sweep(tmp_path):
    path = tmp_path / "drive.raw"
    print("writing a drive sweep with a known limit")
    model_case.write_drive(path)
    source, output = rf.step_amplitudes(path)
    assert source == pytest.approx(model_case.SOURCE_VOLTS, rel=1e-9)
    limit, measured, residual = model.fit_limit(PARAMETERS, source, output)
    print(f"i_max = {limit * 1e3:.4f} mA, largest drop {measured.max():.2f} dB")
    assert limit == pytest.approx(model_case.LIMIT_A, rel=1e-3)
    assert residual < 1e-3


def test_limit_fit_needs_compression():
    source = model_case.SOURCE_VOLTS
    with pytest.raises(DataError, match="fell only"):
        model.fit_limit(PARAMETERS, source, 3 * source)


def test_limit_fit_refuses_a_garbled_sweep():
    source = model_case.SOURCE_VOLTS
    with pytest.raises(DataError):
        model.fit_limit(PARAMETERS, source[::-1], source)
    with pytest.raises(DataError):
        model.fit_limit(PARAMETERS, source, None)


def test_drive_sweep_refuses_missing_and_garbled_files():
    with pytest.raises(DataError, match="no such file"):
        rf.step_amplitudes(CASES / "no_such_drive.raw")
    with pytest.raises(DataError, match="missing vector"):
        rf.step_amplitudes(CASES / "twoport.raw")


def test_port_reader_refuses_a_garbled_file():
    with pytest.raises(DataError):
        model.read_ports(CASES / "twoport_garbled.raw", (1, 2))
    with pytest.raises(DataError, match="s_1_3"):
        model.read_ports(CASES / "twoport.raw", (1, 3))


# The compiled model in ngspice

def _model_card():
    values = " ".join(f"{name}={value:.9e}" for name, value in PARAMETERS.items() if not name.startswith("i_"))
    return f".model known ba24_branch {values} i_max={model_case.LIMIT_A:.9e}"


def _run(folder, text):
    model.write_spiceinit(folder)
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_compiled_model_matches_its_equations(tmp_path):
    print("running the compiled model in an sp analysis")
    _run(tmp_path, f"""* compiled branch model, sp
{_model_card()}
non p1 p2 0 known enable=1
noff p3 p4 0 known enable=0
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
vport3 p3 0 dc 0 ac 0 portnum 3 z0 50
vport4 p4 0 dc 0 ac 0 portnum 4 z0 50
.csparam Rbase=50
.control
sp lin 11 24.0g 24.25g
set filetype=ascii
write sp.raw y_1_1 y_1_2 y_2_1 y_2_2 y_3_3 y_3_4 y_4_3 y_4_4
.endc
.end
""")
    vectors = read_raw(tmp_path / "sp.raw")
    frequency = np.real(vectors["frequency"])
    for enable, ports in ((True, (1, 2)), (False, (3, 4))):
        expected = model.branch_y(PARAMETERS, frequency, enable=enable)
        for row, first in enumerate(ports):
            for column, second in enumerate(ports):
                simulated = vectors[f"y_{first}_{second}"]
                assert np.allclose(simulated, expected[:, row, column], rtol=1e-6, atol=1e-9), (enable, first, second)


def test_compiled_model_in_an_ac_analysis(tmp_path):
    print("running the compiled model in an ac analysis, output shorted")
    _run(tmp_path, f"""* compiled branch model, ac
{_model_card()}
non p1 p2 0 known
vin p1 0 dc 0 ac 1
vout p2 0 dc 0 ac 0
.ac lin 11 24.0g 24.25g
.control
run
set filetype=ascii
write ac.raw i(vin) i(vout)
.endc
.end
""")
    vectors = read_raw(tmp_path / "ac.raw")
    expected = model.branch_y(PARAMETERS, np.real(vectors["frequency"]))
    # A source's current flows into its positive node, so it is -Y times the drive
    assert np.allclose(-vectors["i(vin)"], expected[:, 0, 0], rtol=1e-6)
    assert np.allclose(-vectors["i(vout)"], expected[:, 1, 0], rtol=1e-6)


def test_compiled_model_compresses_as_fitted(tmp_path):
    print("running the compiled model in a transient at two drive levels")
    low, high = model_case.SOURCE_VOLTS[0], model_case.SOURCE_VOLTS[-1]
    _run(tmp_path, f"""* compiled branch model, transient
{_model_card()}
nlow p1 p2 0 known
vlow s1 0 sin(0 {low:.6e} 24.125g)
rs1 s1 p1 50
rl1 p2 0 50
nhigh p3 p4 0 known
vhigh s3 0 sin(0 {high:.6e} 24.125g)
rs3 s3 p3 50
rl3 p4 0 50
.tran 1.03627p 3n 0 1.03627p
.control
run
linearize
set filetype=ascii
write tran.raw v(p2) v(p4)
.endc
.end
""")
    vectors = read_raw(tmp_path / "tran.raw")
    keep = vectors["time"] > 2e-9
    amplitudes = [model.tone_amplitude(vectors["time"][keep], vectors[name][keep]) for name in ("p2", "p4")]
    simulated = 20 * math.log10((amplitudes[0] / low) / (amplitudes[1] / high))
    expected = model.compression_db(PARAMETERS, [low, high], model_case.LIMIT_A)
    print(f"compression {simulated:.3f} dB in ngspice, {expected[1] - expected[0]:.3f} dB by describing function")
    assert simulated > 3
    assert simulated == pytest.approx(expected[1] - expected[0], abs=0.1)


# Command line

def test_command_fails_without_the_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_fails_on_a_missing_header(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "inductor_q.sp"))
    assert model.main(["fit"]) == 1
    assert "no such file" in capsys.readouterr().err
