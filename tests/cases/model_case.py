"""Branch model parameters and a drive-sweep record with known answers

The parameters are round numbers of the size that one ba24 branch shows at
24.125 GHz. write_drive() writes an ASCII raw file in the form the model's
drive sweep writes, whose output follows the model with i_max of LIMIT_A.
"""

import numpy as np

from goodmatch import model
from tests.cases import p1db_case

F0_HZ = 24.125e9
SAMPLES_PER_PERIOD = 16
PERIODS_PER_STEP = 10
SOURCE_VOLTS = 2e-3 * 10 ** (np.arange(0, 8) * 3 / 20)
LIMIT_A = 4e-3

PARAMETERS = {
    "g_fb": 0.2e-3, "c_fb": 1.5e-15,
    "g_in": 8e-3, "c_in": 180e-15, "l_in": 0.35e-9,
    "g_in_off": 5e-3, "c_in_off": 150e-15, "l_in_off": 0.45e-9,
    "g_out": 6e-3, "c_out": 130e-15, "l_out": 0.42e-9,
    "g_out_off": 2e-3, "c_out_off": 110e-15, "l_out_off": 0.5e-9,
    "gm": 0.45, "c_mid": 300e-15, "l_mid": 0.16e-9,
}


def frequency():
    return np.linspace(24.0e9, 24.25e9, 11)


def write_drive(path, parameters=PARAMETERS, limit=LIMIT_A):
    output = model.compression_db(parameters, SOURCE_VOLTS, limit)
    small = abs(np.linalg.solve(model.branch_y(parameters, F0_HZ)[0] + np.eye(2) / 50, [1 / 50, 0])[1])
    output_volts = small * SOURCE_VOLTS * 10 ** (-output / 20)

    step_samples = SAMPLES_PER_PERIOD * PERIODS_PER_STEP
    time = np.arange(step_samples * SOURCE_VOLTS.size) / (SAMPLES_PER_PERIOD * F0_HZ)
    phase = 2 * np.pi * F0_HZ * time
    step = np.repeat(np.arange(SOURCE_VOLTS.size), step_samples)
    vectors = {
        "time": time,
        "stepindex": step,
        "drive": SOURCE_VOLTS[step] * np.sin(phase),
        "out": output_volts[step] * np.sin(phase + 2.0) + 0.01,
    }
    p1db_case.write_transient(path, vectors, "known drive sweep")
