"""Hybrid and stage sizing at 24.125 GHz"""

from goodmatch.sizing.hybrid import (
    cmim_side,
    ideal_values,
    inductor_impedance,
    inductor_q,
    retune,
    s_matrix,
)
from goodmatch.sizing.stage import (
    deq_resistor,
    loaded_q,
    miller_capacitance,
    resonant_inductance,
    slope_capacitance,
)
