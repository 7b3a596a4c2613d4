"""Design frequency and input checks"""

import math

F0_HZ = 24.125e9
W0 = 2 * math.pi * F0_HZ
Z0_OHM = 50.0

# Reference temperature of the noise figure
T0_K = 290.0


def positive(name, value):
    """Return value as a float, or raise ValueError if it is missing, NaN, zero or negative."""
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if math.isnan(number) or math.isinf(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def angular(f0):
    """Angular frequency of the design frequency f0 in Hz."""
    return 2 * math.pi * positive("f0", f0)
