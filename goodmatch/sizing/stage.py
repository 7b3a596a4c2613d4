"""Stage resonance sizing"""

import math

from goodmatch.values import F0_HZ, angular, positive

# Loaded Q held at every resonant node, Miller image included
Q_TARGET = 3.0


def resonant_inductance(capacitance, f0=F0_HZ):
    """Inductance that resonates a node capacitance at f0."""
    capacitance = positive("capacitance", capacitance)
    return 1 / (angular(f0) ** 2 * capacitance)


def miller_capacitance(l_bc, c_bc, c_block, f0=F0_HZ):
    """C_M that L_bc in series with its DC-block capacitor resonates together with Cbc.

    The block capacitor takes reactance off L_bc, so the branch needs a little
    more capacitance than L_bc alone would.
    """
    l_bc = positive("l_bc", l_bc)
    c_bc = positive("c_bc", c_bc)
    c_block = positive("c_block", c_block)
    w0 = angular(f0)
    reactance = w0 * l_bc - 1 / (w0 * c_block)
    if reactance <= 0:
        raise ValueError(f"c_block of {c_block:.3g} F cancels l_bc of {l_bc:.3g} H at f0")
    c_miller = 1 / (w0 * reactance) - c_bc
    if c_miller <= 0:
        raise ValueError(f"l_bc of {l_bc:.3g} H resonates c_bc of {c_bc:.3g} F without C_M")
    return c_miller


def slope_capacitance(c_node, gain, c_feedback):
    """Slope capacitance of a base node: its own capacitance plus the Miller image.

    c_feedback is C_M + Cbc, and gain the magnitude of the stage's voltage gain.
    """
    c_node = positive("c_node", c_node)
    gain = positive("gain", gain)
    c_feedback = positive("c_feedback", c_feedback)
    return c_node + (1 + gain) * c_feedback


def loaded_q(resistance, c_slope, f0=F0_HZ):
    """Loaded Q of a parallel node from its resistance and slope capacitance."""
    resistance = positive("resistance", resistance)
    c_slope = positive("c_slope", c_slope)
    return angular(f0) * resistance * c_slope


def deq_resistor(r_node, c_slope, q=Q_TARGET, f0=F0_HZ):
    """Parallel resistor that brings a node of resistance r_node to loaded Q q.

    Returns infinity when the node already sits at or below q.
    """
    r_node = positive("r_node", r_node)
    r_target = positive("q", q) / (angular(f0) * positive("c_slope", c_slope))
    if r_node <= r_target:
        return math.inf
    return 1 / (1 / r_target - 1 / r_node)
