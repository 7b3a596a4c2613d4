"""Branch-line hybrid sizing"""

import math

import numpy as np

from goodmatch.values import F0_HZ, Z0_OHM, angular, positive

Z_SERIES_OHM = 35.4
Z_SHUNT_OHM = 50.0

# Each inductor resistor alone is a Q of 24 at f0, so together they give 12
HALF_Q = 24.0

CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_SERIES_OHM = 0.055

BALANCE_WEIGHT = 10.0
LOSS_WEIGHT = 1.5
ISOLATION_WEIGHT = 3.0
OUTPUT_MATCH_WEIGHT = 0.5
QUADRATURE_WEIGHT = 1.0
TIE_WEIGHT = 0.05

# Estimated wire load on every corner node, taken off the cap_cmim
WIRE_LOAD_F = 5e-15

# Ports p1..p4 are nodes 0..3
SERIES_ARMS = ((0, 1), (3, 2))
SHUNT_ARMS = ((0, 3), (1, 2))


def ideal_values(z_series=Z_SERIES_OHM, z_shunt=Z_SHUNT_OHM, f0=F0_HZ):
    """Lossless pi-section values: L_r, L_p and the corner capacitance."""
    z_series = positive("z_series", z_series)
    z_shunt = positive("z_shunt", z_shunt)
    w0 = angular(f0)
    return {
        "l_r": z_series / w0,
        "l_p": z_shunt / w0,
        "c": (1 / z_series + 1 / z_shunt) / w0,
    }


def inductor_impedance(l, f, f0=F0_HZ):
    """Impedance of the project's lumped inductor (R_s in series, R_p across) at f."""
    l = positive("l", l)
    f = positive("f", f)
    reactance_f0 = angular(f0) * l
    series = reactance_f0 / HALF_Q + 2j * math.pi * f * l
    parallel = HALF_Q * reactance_f0
    return series * parallel / (series + parallel)


def inductor_q(l, f=F0_HZ, f0=F0_HZ):
    """Quality factor of the lumped inductor at f."""
    z = inductor_impedance(l, f, f0)
    return z.imag / z.real


def _arm_impedance(l, f, lossy):
    if lossy:
        return inductor_impedance(l, f)
    return 2j * math.pi * f * l


def s_matrix(l_r, l_p, c, f=F0_HZ, lossy=True, z0=Z0_OHM):
    """Four-port S matrix of the symmetric hybrid by nodal analysis, every port at z0."""
    l_r = positive("l_r", l_r)
    l_p = positive("l_p", l_p)
    c = positive("c", c)
    return s_matrix_arms((l_r, l_r), (l_p, l_p), (c, c, c, c), f, lossy, z0)


def s_matrix_arms(series, shunt, corners, f=F0_HZ, lossy=True, z0=Z0_OHM):
    """Four-port S matrix with its own value on every arm and corner.

    series holds L_r of the arms p1-p2 and p4-p3, shunt L_p of p1-p4 and
    p2-p3, and corners the capacitance at p1 to p4.
    """
    series = [positive("series inductance", value) for value in _four(series, 2, "series")]
    shunt = [positive("shunt inductance", value) for value in _four(shunt, 2, "shunt")]
    corners = [positive("corner capacitance", value) for value in _four(corners, 4, "corners")]
    f = positive("f", f)
    z0 = positive("z0", z0)

    # Stamp arms and corner capacitors
    y = np.zeros((4, 4), dtype=complex)
    for arms, values in ((SERIES_ARMS, series), (SHUNT_ARMS, shunt)):
        for (a, b), l in zip(arms, values):
            admittance = 1 / _arm_impedance(l, f, lossy)
            y[a, a] += admittance
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance
    for node, c in enumerate(corners):
        corner = 1 / (2j * math.pi * f * c)
        if lossy:
            corner += CMIM_SERIES_OHM
        y[node, node] += 1 / corner

    # Convert to S
    identity = np.eye(4)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def _four(values, count, name):
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must hold {count} values, got {values!r}") from None
    if len(values) != count:
        raise ValueError(f"{name} must hold {count} values, got {len(values)}")
    return values


def _db(value):
    return 20 * math.log10(max(abs(value), 1e-30))


def figures(s):
    """Excess loss, balance, phase, match and isolation from a four-port S matrix."""
    s21, s31 = s[1, 0], s[2, 0]
    phase = math.degrees(np.angle(s31) - np.angle(s21))
    phase = (phase + 180) % 360 - 180
    return {
        "loss_db": -10 * math.log10(abs(s21) ** 2 + abs(s31) ** 2),
        "balance_db": _db(s21) - _db(s31),
        "phase_deg": phase,
        "phase_error_deg": phase + 90,
        "s11_db": _db(s[0, 0]),
        "isolation_db": _db(s[2, 1]),
        "s41_db": _db(s[3, 0]),
    }


def _residuals(values, f0):
    # Fit the quadrature error, the match at p1 and the lost power together.
    # S21^2 + S31^2 is zero only for equal amplitudes 90 degrees apart, and it
    # scales the branch reflections that reach p1. Pure balance costs about
    # 0.02 dB of loss and 5 dB of isolation, so the lost power is weighted in.
    s = s_matrix(*values, f=f0)
    quadrature = BALANCE_WEIGHT * (s[1, 0] ** 2 + s[2, 0] ** 2)
    lost = math.sqrt(max(1 - abs(s[1, 0]) ** 2 - abs(s[2, 0]) ** 2, 0.0))
    return np.array([
        s[0, 0].real,
        s[0, 0].imag,
        quadrature.real,
        quadrature.imag,
        LOSS_WEIGHT * lost,
    ])


def _fit(residuals, x, iterations):
    """Damped Gauss-Newton fit of log-space values x to zero residuals."""
    damping = 1e-3

    def cost(point):
        r = residuals(np.exp(point))
        return float(r @ r), r

    current, r = cost(x)
    for _ in range(iterations):
        # Estimate the Jacobian by differences
        step = 1e-6
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residuals(np.exp(shifted)) - r) / step

        # Take a damped step, widening the damping on a failed one
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while damping < 1e6:
            scale = np.diag(np.diag(normal)) + 1e-12 * np.eye(x.size)
            delta = -np.linalg.solve(normal + damping * scale, gradient)
            trial, trial_r = cost(x + delta)
            if trial < current:
                x, current, r = x + delta, trial, trial_r
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        else:
            break
        if np.max(np.abs(delta)) < 1e-10:
            break
    return np.exp(x)


def retune(z_series=Z_SERIES_OHM, z_shunt=Z_SHUNT_OHM, f0=F0_HZ, iterations=60):
    """Adjust L_r, L_p and C so that the lossy hybrid is balanced and matched at f0.

    The search is a damped Gauss-Newton fit in log space, starting from the
    lossless values. Loss stays, because no reactance can cancel it.
    """
    f0 = positive("f0", f0)
    start = ideal_values(z_series, z_shunt, f0)
    x = np.log([start["l_r"], start["l_p"], start["c"]])
    l_r, l_p, c = _fit(lambda values: _residuals(values, f0), x, iterations)
    return {
        "l_r": float(l_r),
        "l_p": float(l_p),
        "c": float(c),
        "figures": figures(s_matrix(l_r, l_p, c, f=f0)),
        "unretuned": figures(s_matrix(start["l_r"], start["l_p"], start["c"], f=f0)),
    }


def combiner_figures(s):
    """Figures of a hybrid used as a combiner: inputs at p2 and p3, output at p1."""
    result = figures(s)
    result["s22_db"] = _db(s[1, 1])
    result["s33_db"] = _db(s[2, 2])
    return result


def _combiner_residuals(values, start, f0):
    # Hold p2 and p3 matched and isolated from each other, so that each branch
    # sees z0 whatever the other branch does. Quadrature and balance are kept
    # loosely, and every value is tied to its start so that the fit cannot
    # collapse an arm.
    s = s_matrix_arms(values[0:2], values[2:4], values[4:8], f=f0)
    lost = math.sqrt(max(1 - abs(s[1, 0]) ** 2 - abs(s[2, 0]) ** 2, 0.0))
    quadrature = QUADRATURE_WEIGHT * (s[1, 0] ** 2 + s[2, 0] ** 2)
    terms = [ISOLATION_WEIGHT * s[2, 1], s[1, 1], s[2, 2], OUTPUT_MATCH_WEIGHT * s[0, 0], quadrature]
    tie = TIE_WEIGHT * np.log(np.asarray(values) / start)
    return np.concatenate([[part for term in terms for part in (term.real, term.imag)], [LOSS_WEIGHT * lost], tie])


def retune_combiner(z_series=Z_SERIES_OHM, z_shunt=Z_SHUNT_OHM, f0=F0_HZ, iterations=80):
    """Values of every arm and corner that isolate p2 from p3 and match both.

    The fit starts from the balanced retune and gives each arm and corner its
    own value. Amplitude balance from p1 is given up where isolation needs it.
    """
    f0 = positive("f0", f0)
    start = retune(z_series, z_shunt, f0)
    first = np.array([start["l_r"]] * 2 + [start["l_p"]] * 2 + [start["c"]] * 4)
    values = _fit(lambda point: _combiner_residuals(point, first, f0), np.log(first), iterations)
    return {
        "series": tuple(float(v) for v in values[0:2]),
        "shunt": tuple(float(v) for v in values[2:4]),
        "corners": tuple(float(v) for v in values[4:8]),
        "figures": combiner_figures(s_matrix_arms(values[0:2], values[2:4], values[4:8], f=f0)),
        "balanced": combiner_figures(s_matrix(start["l_r"], start["l_p"], start["c"], f=f0)),
    }


def cmim_side(c):
    """Side in um of the square cap_cmim that gives capacitance c (area and perimeter)."""
    c = positive("c", c)
    a = CMIM_AREA_F_PER_UM2
    b = 4 * CMIM_PERIMETER_F_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


if __name__ == "__main__":
    print("ideal:", {k: f"{v:.4g}" for k, v in ideal_values().items()})
    print(f"inductor Q at f0: {inductor_q(0.3e-9):.4f}")
    result = retune()
    print(f"retuned: l_r = {result['l_r']:.4g} l_p = {result['l_p']:.4g} c = {result['c']:.4g}")
    for label in ("unretuned", "figures"):
        print(label, {k: round(v, 3) for k, v in result[label].items()})
    print(f"cap_cmim side: {cmim_side(result['c'] - WIRE_LOAD_F):.3f} um")
    combiner = retune_combiner()
    print("combiner series", [f"{v:.4g}" for v in combiner["series"]], "shunt", [f"{v:.4g}" for v in combiner["shunt"]])
    print("combiner corners", [f"{v:.4g}" for v in combiner["corners"]])
    print("combiner sides", [f"{cmim_side(v - WIRE_LOAD_F):.3f}" for v in combiner["corners"]])
    for label in ("balanced", "figures"):
        print("combiner", label, {k: round(v, 3) for k, v in combiner[label].items()})
