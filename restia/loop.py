"""Loop gain, transimpedance, poles and Nyquist count, Negative capacitances in TIA applications, section 2.4 and Appendix A."""
import math
from dataclasses import dataclass, replace
from functools import cache, reduce
from numbers import Integral

import numpy as np
import sympy as sp
from numpy.polynomial import polynomial as poly

from restia import derive
from restia import twoport as tp

# polynomials are kept in x = s / SCALE; in s itself a chain of eight segments
# gives coefficients near 1e-290, at the edge of double precision
SCALE = 1e9

# a root this close to the imaginary axis, relative to its magnitude, counts as on it
AXIS = 1e-9

# the grid reaches this factor beyond the smallest and largest root, so that the
# phase left outside it is below a thousandth of a radian per root
MARGIN = 1e4

# largest phase step of 1 + AB between neighbouring points before the step is split
STEP = math.pi / 8


class NyquistError(ValueError):
    pass


@dataclass(frozen=True)
class Feedback:
    """Rf with Cf in parallel, from out to in.

    segments = 0 makes Rf an ideal series element. From one segment up, Rf is the
    RC chain of twoport.rc_chain, with c_r its total capacitance.
    """
    rf: float
    cf: float
    c_r: float = 0.0
    segments: int = 0

    def __post_init__(self):
        tp._number("Rf", self.rf, positive=True)
        tp._number("Cf", self.cf)
        tp._number("C_R", self.c_r)
        if isinstance(self.segments, bool) or not isinstance(self.segments, Integral) or self.segments < 0:
            raise ValueError(f"segments must be a whole number of at least 0, got {self.segments!r}")
        if self.segments == 0 and self.c_r != 0:
            raise ValueError(f"an ideal Rf (segments = 0) has no C_R, got {self.c_r!r}")


@dataclass(frozen=True)
class Tia:
    """The closed loop: three stages, C from in to stage two's output, the feedback, the photodiode and the load.

    parasitics holds the wiring of an extraction. The two-ports and polynomials below take the
    elements with it added (amplifier_stages, amplifier_c, wired_feedback and the source and load
    capacitances), while stages, c and feedback stay as drawn.
    """
    stages: tuple
    c: float
    feedback: Feedback
    c_pd: float
    c_load: float
    parasitics: tp.Parasitics = tp.NO_PARASITICS

    def __post_init__(self):
        object.__setattr__(self, "stages", tp._stages(self.stages))
        tp._number("C", self.c)
        tp._number("C_PD", self.c_pd)
        tp._number("C_load", self.c_load)
        if not isinstance(self.feedback, Feedback):
            raise ValueError(f"feedback must be a Feedback, got {self.feedback!r}")
        if not isinstance(self.parasitics, tp.Parasitics):
            raise ValueError(f"parasitics must be a Parasitics, got {self.parasitics!r}")

    @property
    def amplifier_stages(self):
        return self.parasitics.stages(self.stages)

    @property
    def amplifier_c(self):
        return self.c + self.parasitics.in_n2

    @property
    def wired_feedback(self):
        """Rf and Cf with in to out added to Cf and, on an RC chain, Rf's inner wiring added to C_R."""
        wiring = self.parasitics
        if self.feedback.segments == 0:
            return replace(self.feedback, cf=self.feedback.cf + wiring.in_out)
        return replace(self.feedback, cf=self.feedback.cf + wiring.in_out, c_r=self.feedback.c_r + wiring.rf_chain)

    # an ideal Rf has no chain, so its inner wiring is split between its two ends
    def _ideal_share(self):
        return self.parasitics.rf_chain / 2 if self.feedback.segments == 0 else 0.0

    @property
    def source_capacitance(self):
        """Photodiode, stage one's gate-source capacitance and the wiring of in to ground."""
        return self.c_pd + self.stages[0].c_gs + self.parasitics.in_ground + self._ideal_share()

    @property
    def load_capacitance(self):
        return self.c_load + self.parasitics.out_ground + self._ideal_share()


# two-ports on a frequency grid

def feedback_two_port(s, feedback):
    """Y matrix of Rf (ideal or RC chain) with Cf in parallel."""
    s = tp._grid(s)
    if feedback.segments == 0:
        g = np.full(s.shape, 1 / feedback.rf, dtype=complex)
        resistor = tp._matrix(g, -g, -g, g)
    else:
        resistor = tp.rc_chain(s, feedback.rf, feedback.c_r, feedback.segments)
    shunt = s * feedback.cf
    return resistor + tp._matrix(shunt, -shunt, -shunt, shunt)


@cache
def _nodal_two_port():
    return derive.numeric(derive.two_port())


def nodal_amplifier(s, stages, c, n1_out=0.0):
    """The amplifier two-port of restia.derive, equal to three_inverter and alone in carrying n1 to out."""
    return _nodal_two_port()(tp._grid(s), tp._stages(stages), tp._number("C", c), tp._number("n1 to out", n1_out))


def amplifier_two_port(s, tia, amplifier=tp.three_inverter):
    """The amplifier form with the tia's parasitics; a coupling from n1 to out takes the nodal form."""
    if tia.parasitics.n1_out == 0:
        return amplifier(s, tia.amplifier_stages, tia.amplifier_c)
    if amplifier not in (tp.three_inverter, nodal_amplifier):
        raise ValueError(f"{amplifier.__name__} has no element from n1 to out, and the parasitics put "
                         f"{tia.parasitics.n1_out * 1e15:.4g} fF there")
    return nodal_amplifier(s, tia.amplifier_stages, tia.amplifier_c, tia.parasitics.n1_out)


def source_admittance(s, tia):
    """Photodiode, stage one's gate-source capacitance and in's wiring, which the amplifier two-port leaves out."""
    return tp._grid(s) * tia.source_capacitance


def load_admittance(s, tia):
    return tp._grid(s) * tia.load_capacitance


def port_admittances(s, tia, amplifier=tp.three_inverter):
    """Nodal matrix of in and out, Negative capacitances in TIA applications, equation A.13."""
    s = tp._grid(s)
    total = amplifier_two_port(s, tia, amplifier) + feedback_two_port(s, tia.wired_feedback)
    total[..., 0, 0] += source_admittance(s, tia)
    total[..., 1, 1] += load_admittance(s, tia)
    return total


def port_impedances(s, tia, amplifier=tp.three_inverter):
    """Closed-loop Z matrix of in and out; entry [1, 0] is v_out / i_in."""
    return np.linalg.inv(port_admittances(s, tia, amplifier))


@dataclass(frozen=True)
class ZMethod:
    z_in: np.ndarray
    z_out: np.ndarray
    loop_gain: np.ndarray
    transimpedance: np.ndarray


def z_method(s, tia, amplifier=tp.three_inverter):
    """Z_in, Z_out, AB and Z = v_out / i_in, Negative capacitances in TIA applications, equations 2.69 to 2.72.

    i_in is injected into in, so Z is about -Rf at low frequency.
    """
    s = tp._grid(s)
    a = amplifier_two_port(s, tia, amplifier)
    f = feedback_two_port(s, tia.wired_feedback)
    forward = a[..., 1, 0] + f[..., 1, 0]
    backward = a[..., 0, 1] + f[..., 0, 1]
    z_in = 1 / (a[..., 0, 0] + f[..., 0, 0] + source_admittance(s, tia))
    z_out = 1 / (a[..., 1, 1] + f[..., 1, 1] + load_admittance(s, tia))
    loop_gain = -z_in * z_out * forward * backward
    return ZMethod(z_in, z_out, loop_gain, -z_in * z_out * forward / (1 + loop_gain))


def loop_gain(s, tia, amplifier=tp.three_inverter):
    return z_method(s, tia, amplifier).loop_gain


def transimpedance(s, tia, amplifier=tp.three_inverter):
    return z_method(s, tia, amplifier).transimpedance


# polynomials in x = s / SCALE, ascending powers

def _add(*terms):
    return reduce(poly.polyadd, terms)


def _multiply(*factors):
    return reduce(poly.polymul, factors)


def _determinant(matrix):
    if len(matrix) == 1:
        return matrix[0][0]
    total = np.zeros(1)
    for column, entry in enumerate(matrix[0]):
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = poly.polymul(entry, _determinant(minor))
        total = poly.polyadd(total, term) if column % 2 == 0 else poly.polysub(total, term)
    return total


def _roots(coefficients):
    coefficients = poly.polytrim(np.asarray(coefficients, dtype=float))
    if len(coefficients) < 2:
        return np.zeros(0, dtype=complex)
    return poly.polyroots(coefficients).astype(complex) * SCALE


@cache
def _amplifier_pencil_functions():
    matrix = derive.nodal_matrix()
    arguments = (derive.C, derive.c_ac, *derive.PARAMETERS)
    return (sp.lambdify(arguments, matrix.subs(derive.s, 0), "numpy"),
            sp.lambdify(arguments, matrix.diff(derive.s), "numpy"))


def amplifier_pencil(stages, c, n1_out=0.0):
    """G and C of the amplifier's nodal matrix G + sC (nodes in, a, b, out), from restia.derive, c_dg included.

    n1_out is a capacitance from stage one's output to out.
    """
    stages = tp._stages(stages)
    c = tp._number("C", c)
    n1_out = tp._number("n1 to out", n1_out)
    constant, slope = _amplifier_pencil_functions()
    values = derive.stage_values(stages)
    return (np.array(constant(c, n1_out, *values), dtype=float),
            np.array(slope(c, n1_out, *values), dtype=float))


def chain_polynomials(feedback):
    """A, B, C and D of the transmission matrix of Rf without Cf, with AD - BC = 1."""
    if feedback.segments == 0:
        return np.array([1.0]), np.array([feedback.rf]), np.array([0.0]), np.array([1.0])

    # R/2N, then N times a shunt C_R/N followed by R/N, the last one R/2N
    count = feedback.segments
    shunt = np.array([0.0, SCALE * feedback.c_r / count])
    a, b, c, d = np.array([1.0]), np.array([feedback.rf / (2 * count)]), np.array([0.0]), np.array([1.0])
    for node in range(count):
        a, c = _add(a, _multiply(b, shunt)), _add(c, _multiply(d, shunt))
        series = feedback.rf / count if node < count - 1 else feedback.rf / (2 * count)
        b, d = _add(b, a * series), _add(d, c * series)
    return a, b, c, d


@dataclass(frozen=True)
class LoopPolynomials:
    """1 + AB in the rational form of Negative capacitances in TIA applications, equation A.10.

    Coefficients are in ascending powers of x = s / SCALE. Every entry of the summed
    two-port (amplifier, feedback, source and load) is p_ij / shared, so that
    AB = -p12 p21 / (p11 p22) and 1 + AB = shared * characteristic / (p11 p22),
    with characteristic the determinant of the whole circuit's nodal matrix and
    Z = -p21 / characteristic.

    shared is the amplifier's own denominator times the chain's B. Its roots are
    zeros of 1 + AB that cancel in Z, and they lie in the left half-plane for any
    non-negative element values, so the right-half-plane zeros of 1 + AB are
    the right-half-plane poles of Z.
    """
    p11: np.ndarray
    p12: np.ndarray
    p21: np.ndarray
    p22: np.ndarray
    shared: np.ndarray
    characteristic: np.ndarray

    @property
    def numerator(self):
        return poly.polymul(self.shared, self.characteristic)

    @property
    def denominator(self):
        return poly.polymul(self.p11, self.p22)

    @property
    def loop_gain_numerator(self):
        return -poly.polymul(self.p12, self.p21)

    def transimpedance_poles(self):
        """Poles of Z in rad/s."""
        return _roots(self.characteristic)

    def loop_gain_poles(self):
        """Poles of AB in rad/s."""
        return np.concatenate([_roots(self.p11), _roots(self.p22)])

    def zeros(self):
        """Zeros of 1 + AB in rad/s: the poles of Z and the roots of shared."""
        return np.concatenate([_roots(self.shared), _roots(self.characteristic)])


def polynomials(tia):
    """LoopPolynomials of the full amplifier model (equations 2.41 to 2.44, with c_dg) in the closed loop."""
    constant, slope = amplifier_pencil(tia.amplifier_stages, tia.amplifier_c, tia.parasitics.n1_out)
    amplifier = [[np.array([constant[row, column], SCALE * slope[row, column]]) for column in range(4)]
                 for row in range(4)]

    # amplifier two-port over its own denominator: ports in and out, inner nodes a and b
    ports, inner = derive.PORTS, derive.INNER
    (m11, m12), (m21, m22) = ([amplifier[row][column] for column in inner] for row in inner)
    amplifier_shared = poly.polysub(poly.polymul(m11, m22), poly.polymul(m12, m21))
    adjugate = ((m22, -m12), (-m21, m11))
    amplifier_numerator = [[None, None], [None, None]]
    for i, row in enumerate(ports):
        for j, column in enumerate(ports):
            eliminated = _add(*(_multiply(amplifier[row][inner[p]], adjugate[p][q], amplifier[inner[q]][column])
                                for p in range(2) for q in range(2)))
            amplifier_numerator[i][j] = poly.polysub(poly.polymul(amplifier_shared, amplifier[row][column]),
                                                     eliminated)
    amplifier_determinant = _determinant(amplifier)

    # feedback over B, with the source and load folded in
    feedback = tia.wired_feedback
    a, b, c, d = chain_polynomials(feedback)
    cf = np.array([0.0, SCALE * feedback.cf])
    source = np.array([0.0, SCALE * tia.source_capacitance])
    load = np.array([0.0, SCALE * tia.load_capacitance])
    across = _add(np.array([1.0]), _multiply(cf, b))
    outer = [[_add(d, _multiply(_add(cf, source), b)), -across],
             [-across, _add(a, _multiply(_add(cf, load), b))]]

    # summed two-port over shared = amplifier_shared * B
    summed = [[_add(_multiply(amplifier_numerator[i][j], b), _multiply(amplifier_shared, outer[i][j]))
               for j in range(2)] for i in range(2)]

    # det(outer) = B * outer_reduced, since AD - BC = 1
    alpha, beta = _add(cf, source), _add(cf, load)
    outer_reduced = _add(c, _multiply(alpha, a), _multiply(beta, d), -2 * cf,
                         _multiply(b, poly.polysub(_multiply(alpha, beta), _multiply(cf, cf))))
    cross = _add(_multiply(amplifier_numerator[0][0], outer[1][1]), _multiply(amplifier_numerator[1][1], outer[0][0]),
                 -_multiply(amplifier_numerator[0][1], outer[1][0]), -_multiply(amplifier_numerator[1][0], outer[0][1]))
    characteristic = _add(_multiply(b, amplifier_determinant), _multiply(amplifier_shared, outer_reduced), cross)

    return LoopPolynomials(p11=summed[0][0], p12=summed[0][1], p21=summed[1][0], p22=summed[1][1],
                           shared=poly.polymul(amplifier_shared, b), characteristic=characteristic)


# Nyquist count

@dataclass(frozen=True)
class Nyquist:
    """Nyquist count of AB, Negative capacitances in TIA applications, Appendix A.2.

    poles is P, the right-half-plane poles of AB. encirclements is N, the net
    counter-clockwise encirclements of -1 by AB(jw) as w runs from -inf to +inf,
    so that Z has P - N right-half-plane poles.
    """
    poles: int
    encirclements: int
    closest: float
    points: int

    @property
    def transimpedance_poles(self):
        return self.poles - self.encirclements

    @property
    def loop_gain_stable(self):
        return self.poles == 0

    @property
    def transimpedance_stable(self):
        return self.poles - self.encirclements == 0


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def nyquist_count(loop_gain, poles, zeros, distance=1e-3, per_decade=40, refinements=30):
    """Nyquist count of AB from a function AB(s), its poles and the zeros of 1 + AB, in rad/s.

    The grid runs from w = 0 to MARGIN times the largest root. Every step whose
    phase change of 1 + AB exceeds STEP is halved, at most `refinements` times.
    A count that cannot be decided raises NyquistError: a root on the imaginary
    axis, AB within `distance` of -1, a step that stays too large, a phase change
    that is not a whole multiple of pi, or N that disagrees with the roots.
    """
    tp._number("distance", distance, positive=True)
    per_decade = _whole("per_decade", per_decade, 1)
    refinements = _whole("refinements", refinements, 0)
    poles = np.asarray(poles, dtype=complex).ravel()
    zeros = np.asarray(zeros, dtype=complex).ravel()
    for kind, roots in (("AB has a pole", poles), ("1 + AB has a zero", zeros)):
        if not np.all(np.isfinite(roots)):
            raise NyquistError(f"{kind} that is not finite")
        near = roots[np.abs(roots.real) <= AXIS * np.abs(roots)]
        if near.size:
            raise NyquistError(f"{kind} at {near[0]:.6g} rad/s, on the imaginary axis, so the count cannot be decided")

    magnitudes = np.abs(np.concatenate([poles, zeros]))
    if magnitudes.size:
        low, high = magnitudes.min() / MARGIN, magnitudes.max() * MARGIN
    else:
        low, high = 1.0, 1.0
    points = max(2, math.ceil(math.log10(high / low) * per_decade) + 1)
    omega = np.concatenate([[0.0], np.geomspace(low, high, points)])

    def evaluate(frequencies):
        values = 1 + np.asarray(loop_gain(1j * frequencies), dtype=complex)
        if not np.all(np.isfinite(values)):
            raise NyquistError("AB is not finite on the grid")
        return values

    values = evaluate(omega)
    for attempt in range(refinements + 1):
        coarse = np.flatnonzero(np.abs(np.angle(values[1:] / values[:-1])) > STEP)
        if coarse.size == 0:
            break
        if attempt == refinements:
            where = omega[coarse[0]] / (2 * np.pi)
            raise NyquistError(f"the grid is too coarse: 1 + AB still turns by more than {STEP:.3g} rad "
                               f"in {coarse.size} steps (first near {where:.4g} Hz) after {refinements} refinements")
        left, right = omega[coarse], omega[coarse + 1]
        middle = np.where(left > 0, np.sqrt(left * right), right / 2)
        omega = np.insert(omega, coarse + 1, middle)
        values = np.insert(values, coarse + 1, evaluate(middle))

    closest = int(np.argmin(np.abs(values)))
    if abs(values[closest]) < distance:
        raise NyquistError(f"AB passes within {abs(values[closest]):.3g} of -1 at "
                           f"{omega[closest] / (2 * np.pi):.6g} Hz, closer than the set distance {distance:g}")

    # w from -inf to 0 mirrors 0 to +inf, so the whole turn is twice the half
    turns = np.sum(np.angle(values[1:] / values[:-1])) / math.pi
    encirclements = round(turns)
    if abs(turns - encirclements) > 0.05:
        raise NyquistError(f"1 + AB turns by {turns:.4f} pi from 0 to {high / (2 * np.pi):.4g} Hz, "
                           "not a whole multiple of pi")
    right_poles = int(np.sum(poles.real > 0))
    right_zeros = int(np.sum(zeros.real > 0))
    if encirclements != right_poles - right_zeros:
        raise NyquistError(f"the grid gives N = {encirclements}, but the roots give P - Z = "
                           f"{right_poles} - {right_zeros}")
    return Nyquist(poles=right_poles, encirclements=encirclements, closest=float(abs(values[closest])),
                   points=len(omega))


def nyquist(tia, distance=1e-3, per_decade=40, refinements=30):
    """Nyquist count of the closed loop: AB from the Z-method, the roots from LoopPolynomials."""
    roots = polynomials(tia)
    return nyquist_count(lambda s: loop_gain(s, tia), roots.loop_gain_poles(), roots.zeros(),
                         distance, per_decade, refinements)


def nyquist_rational(numerator, denominator, distance=1e-3, per_decade=40, refinements=30):
    """Nyquist count of AB = numerator / denominator, coefficients in ascending powers of s."""
    numerator = _coefficients("numerator", numerator)
    denominator = _coefficients("denominator", denominator)
    if not np.any(denominator):
        raise ValueError("the denominator of AB is zero")
    if len(numerator) > len(denominator):
        raise ValueError("AB must be proper: the numerator's degree exceeds the denominator's")

    def ratio(s):
        return poly.polyval(s, numerator) / poly.polyval(s, denominator)

    total = poly.polytrim(poly.polyadd(denominator, numerator))
    poles = poly.polyroots(denominator) if len(denominator) > 1 else np.zeros(0)
    zeros = poly.polyroots(total) if len(total) > 1 else np.zeros(0)
    return nyquist_count(ratio, poles, zeros, distance, per_decade, refinements)


def _coefficients(name, values):
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError(f"the {name} of AB must be a list of numbers, got {values!r}") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} of AB must be a list of finite coefficients, got {values!r}")
    return poly.polytrim(values)
