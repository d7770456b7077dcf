"""Stability limits and noise optimum of C, Negative capacitances in TIA applications, sections 3.2 and 3.3.3."""
import math
from dataclasses import dataclass, replace
from numbers import Integral, Real

import numpy as np

from restia import loop
from restia import twoport as tp

BOLTZMANN = 1.380649e-23


class LimitError(ValueError):
    pass


def _positive(name, value):
    return tp._number(name, value, positive=True)


def _inverting(a0):
    if isinstance(a0, bool) or not isinstance(a0, Real) or not math.isfinite(a0) or a0 >= 0:
        raise ValueError(f"A0 must be a negative number (an inverting amplifier), got {a0!r}")
    return float(a0)


# closed forms

def closed_loop_limit(c_pd, c_i, cf, a0, a_c):
    """Largest C for a stable transimpedance, Negative capacitances in TIA applications, equation 3.15."""
    c_t = tp._number("C_PD", c_pd) + tp._number("C_I", c_i)
    cf = tp._number("Cf", cf)
    a_c = _positive("A_C", a_c)
    return (c_t - cf * _inverting(a0)) / a_c


def loop_gain_limit(c_pd, c_i, cf, a1_a2):
    """Largest C for a stable loop gain, Negative capacitances in TIA applications, equation 3.25."""
    c_t = tp._number("C_PD", c_pd) + tp._number("C_I", c_i)
    return (tp._number("Cf", cf) + c_t) / _positive("A1 A2", a1_a2)


@dataclass(frozen=True)
class Bound:
    """C > value when above is true, C < value otherwise."""
    value: float
    above: bool

    def holds(self, c):
        return c > self.value if self.above else c < self.value


def a2_condition(c_pd, c_i, cf, c_load, a1_a2, r2, r3):
    """Bound on C for a2 > 0 with 1/G_f >> R3, Negative capacitances in TIA applications, equation 3.26."""
    c_t = tp._number("C_PD", c_pd) + tp._number("C_I", c_i)
    cf, c_load = tp._number("Cf", cf), tp._number("C_load", c_load)
    a1_a2, r2, r3 = _positive("A1 A2", a1_a2), _positive("R2", r2), _positive("R3", r3)
    numerator = r3 * (cf + c_t) * (cf + c_load)
    denominator = r3 * a1_a2 * (cf + c_load) - r2 * (cf + c_t)
    if denominator == 0:
        return Bound(-math.inf, above=True)
    return Bound(numerator / denominator, above=denominator < 0)


def noise_coefficients(temperature, gm1, g1, rf0, c_pd, c_i, cf, a0, bw_n, bw_n2):
    """xi_0 and xi_2 of Negative capacitances in TIA applications, equations 3.55 and 3.56.

    g1 is stage one's summed conductance (equation 3.33), rf0 the Rf at C = 0, bw_n
    and bw_n2 the noise bandwidths in Hz, with bw_n2 cubed as in equation 3.55.
    """
    c_t = tp._number("C_PD", c_pd) + tp._number("C_I", c_i)
    cf = tp._number("Cf", cf)
    for name, value in (("temperature", temperature), ("gm1", gm1), ("g1", g1), ("Rf at C = 0", rf0),
                        ("BW_n", bw_n), ("BW_n2", bw_n2)):
        _positive(name, value)
    a0 = _inverting(a0)
    thermal = 4 * BOLTZMANN * temperature
    xi0 = thermal * bw_n / (rf0 * (c_t - a0 * cf))
    xi2 = (2 * math.pi) ** 2 / gm1**2 * thermal * 2 / 9 * g1 * bw_n2**3
    return xi0, xi2


def noise_optimum(c_pd, c_i, cf, a_c, xi0=0.0, xi2=1.0):
    """C of least input noise at constant bandwidth, Negative capacitances in TIA applications, equation 3.57.

    With xi0 = 0 this is equation 3.59, the same value as the loop-gain limit 3.25.
    """
    c_t = tp._number("C_PD", c_pd) + tp._number("C_I", c_i)
    xi0 = tp._number("xi_0", xi0)
    xi2 = _positive("xi_2", xi2)
    a_c = _positive("A_C", a_c)
    return (tp._number("Cf", cf) + c_t) / a_c + xi0 / (2 * xi2 * a_c)


# numerical limits from the poles

@dataclass(frozen=True)
class Limit:
    """The bracket left after bisection: the largest C found stable and the least C found unstable."""
    stable: float
    unstable: float

    @property
    def value(self):
        return (self.stable + self.unstable) / 2


def _unstable_transimpedance(tia):
    return bool(np.any(loop.polynomials(tia).transimpedance_poles().real > 0))


def _unstable_loop_gain(tia):
    return bool(np.any(loop.polynomials(tia).loop_gain_poles().real > 0))


def _bisect(tia, low, high, unstable, what, scan, steps):
    if not isinstance(tia, loop.Tia):
        raise ValueError(f"tia must be a loop.Tia, got {tia!r}")
    low, high = tp._number("low end of C", low), tp._number("high end of C", high)
    if not high > low:
        raise ValueError(f"the range of C must rise, got {low!r} to {high!r}")
    for name, value in (("scan", scan), ("steps", steps)):
        if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
            raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")

    # a scan before the bisection so that the least unstable C is found, not just any
    grid = np.linspace(low, high, scan + 1)
    if unstable(replace(tia, c=float(grid[0]))):
        raise LimitError(f"{what} is unstable already at C = {low * 1e15:.4g} fF, so no limit lies in the range")
    for stable_c, unstable_c in zip(grid[:-1], grid[1:]):
        if unstable(replace(tia, c=float(unstable_c))):
            break
    else:
        raise LimitError(f"{what} stays stable from C = {low * 1e15:.4g} to {high * 1e15:.4g} fF, "
                         "so no limit lies in the range")

    stable_c, unstable_c = float(stable_c), float(unstable_c)
    for _ in range(steps):
        middle = (stable_c + unstable_c) / 2
        if unstable(replace(tia, c=middle)):
            unstable_c = middle
        else:
            stable_c = middle
    return Limit(stable_c, unstable_c)


def numerical_closed_loop_limit(tia, low, high, scan=16, steps=12):
    """Least C in [low, high] at which Z has a right-half-plane pole; tia.c is ignored."""
    return _bisect(tia, low, high, _unstable_transimpedance, "the transimpedance", scan, steps)


def numerical_loop_gain_limit(tia, low, high, scan=16, steps=12):
    """Least C in [low, high] at which AB has a right-half-plane pole; tia.c is ignored."""
    return _bisect(tia, low, high, _unstable_loop_gain, "the loop gain", scan, steps)
