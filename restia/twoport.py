"""Amplifier and feedback-resistor two-ports of Negative capacitances in TIA applications, chapters 2 and 3."""
import math
from dataclasses import dataclass, fields, replace
from numbers import Integral, Real

import numpy as np

EPSILON_0 = 8.8541878128e-12
EPSILON_SIO2 = 3.9


@dataclass(frozen=True)
class Stage:
    """Small-signal values of one inverter stage at its operating point, in S and F.

    gm, c_gs and c_gd are NMOS plus PMOS. g_out and c_out hold everything at the stage
    output except the next stage's gate, diode load included. Stage one's c_gs is not
    part of the amplifier two-port and belongs with the photodiode at the input.

    c_gd couples the output into the gate row and also sits on the output's diagonal.
    c_dg couples the input into the output's row, and None makes it equal to c_gd as in
    the thesis. c_out holds whatever the output's diagonal has beyond c_gd.
    """
    gm: float
    g_out: float
    c_gs: float
    c_gd: float
    c_out: float
    c_dg: float | None = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "c_dg" and value is None:
                continue
            _number(field.name, value)
        if self.g_out == 0:
            raise ValueError("g_out must be positive, got 0")

    @property
    def drain_coupling(self):
        """The drain-row coupling to the gate, c_dg or else c_gd."""
        return self.c_gd if self.c_dg is None else self.c_dg


def inverter(gm, gds, gm_diode, gds_diode, cj, cj_diode, cgs, cgs_diode, cgd, cgd_diode):
    """Stage from the device values of Table 4.1, Negative capacitances in TIA applications, equations 2.26 to 2.34."""
    parts = dict(gm=gm, gds=gds, gm_diode=gm_diode, gds_diode=gds_diode, cj=cj, cj_diode=cj_diode,
                 cgs=cgs, cgs_diode=cgs_diode, cgd=cgd, cgd_diode=cgd_diode)
    for name, value in parts.items():
        _number(name, value)

    # Negative capacitances in TIA applications, equation 2.34, counts the diode's
    # gate-drain capacitance although its gate and drain share the output node. It is
    # kept, because Table 4.1 gives the thesis's 4.59 GHz with it and 4.61 GHz without.
    c_diode = cj_diode + cgs_diode + cgd_diode
    return Stage(gm=gm, g_out=gm_diode + gds_diode + gds, c_gs=cgs, c_gd=cgd, c_out=cj + c_diode)


# input checks

def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return float(value)


def _grid(s):
    s = np.asarray(s)
    if s.size == 0:
        raise ValueError("the frequency grid s is empty")
    if not np.issubdtype(s.dtype, np.number):
        raise ValueError(f"the frequency grid s is not numeric ({s.dtype})")
    if not np.all(np.isfinite(s)):
        raise ValueError("the frequency grid s has a value that is not finite")
    return s.astype(complex)


def _stages(stages):
    stages = tuple(stages)
    if len(stages) > 3:
        raise ValueError(f"three stages are expected, got {len(stages)}")
    for number in range(1, 4):
        if number > len(stages) or stages[number - 1] is None:
            raise ValueError(f"stage {number} is missing")
        if not isinstance(stages[number - 1], Stage):
            raise ValueError(f"stage {number} is not a Stage: {stages[number - 1]!r}")
    return stages


def _matrix(y11, y12, y21, y22):
    y11, y12, y21, y22 = np.broadcast_arrays(y11, y12, y21, y22)
    return np.stack([np.stack([y11, y12], axis=-1), np.stack([y21, y22], axis=-1)], axis=-2).astype(complex)


@dataclass(frozen=True)
class Parasitics:
    """Wiring capacitances of the amplifier's nets from an extraction, in F.

    The *_ground values are each net's capacitance to ac ground (the supplies, the
    substrate and ref, which the replica holds at a low impedance). The couplings are
    between two nets. rf_chain is the capacitance of Rf's inner nodes to ground, which
    joins the RC chain's own. n1_out has no element in the thesis's forms and is carried
    by the nodal two-port of restia.derive alone.
    """
    in_ground: float = 0.0
    n1_ground: float = 0.0
    n2_ground: float = 0.0
    out_ground: float = 0.0
    in_n1: float = 0.0
    n1_n2: float = 0.0
    n2_out: float = 0.0
    in_n2: float = 0.0
    in_out: float = 0.0
    n1_out: float = 0.0
    rf_chain: float = 0.0
    estimate: bool = False

    def __post_init__(self):
        for field in fields(self):
            if field.name != "estimate":
                _number(field.name, getattr(self, field.name))

    def stages(self, stages):
        """The stages with n1 and n2 to ground in c_out and each gate-drain coupling in both c_gd and c_dg."""
        couplings = (self.in_n1, self.n1_n2, self.n2_out)
        grounds = (self.n1_ground, self.n2_ground, 0.0)
        carried = []
        for stage, coupling, ground in zip(_stages(stages), couplings, grounds):
            c_dg = None if stage.c_dg is None else stage.c_dg + coupling
            carried.append(replace(stage, c_gd=stage.c_gd + coupling, c_dg=c_dg, c_out=stage.c_out + ground))
        return tuple(carried)


NO_PARASITICS = Parasitics()


# stage admittances

def stage_admittances(s, stages):
    """Y1, Y2 and Y3, Negative capacitances in TIA applications, equations 2.26 to 2.28."""
    s = _grid(s)
    one, two, three = _stages(stages)
    y1 = one.g_out + s * (one.c_out + two.c_gs)
    y2 = two.g_out + s * (two.c_out + three.c_gs)
    y3 = three.g_out + s * three.c_out
    return y1, y2, y3


def driving_point_admittances(s, stages, c):
    """Y_DPI1 to Y_DPI3, Negative capacitances in TIA applications, equations 2.38 to 2.40."""
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)
    return (y1 + s * one.c_gd + s * two.c_gd,
            y2 + s * c + s * two.c_gd + s * three.c_gd,
            y3 + s * three.c_gd)


# first- and second-order models

def first_order(s, stages, c):
    """Resistively loaded three-stage amplifier, Negative capacitances in TIA applications, equations 2.18 to 2.21."""
    c = _number("C", c)
    s = _grid(s)
    stages = _stages(stages)
    _, r2, r3 = (1 / stage.g_out for stage in stages)
    a1, a2, a3 = (-stage.gm / stage.g_out for stage in stages)

    y11 = s * c * (1 - a1 * a2) / (1 + s * r2 * c)
    y12 = 0
    y21 = -a3 / r3 * (a1 * a2 + s * r2 * c) / (1 + s * r2 * c)
    y22 = 1 / r3
    return _matrix(y11, y12, y21, y22)


def second_order(s, stages, c):
    """Three-stage amplifier with loads Y_k, Negative capacitances in TIA applications, equations 2.22 to 2.25."""
    c = _number("C", c)
    s = _grid(s)
    stages = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)
    a1, a2, a3 = (-stage.gm / y for stage, y in zip(stages, (y1, y2, y3)))

    y11 = s * c * y2 * (1 - a1 * a2) / (y2 + s * c)
    y12 = 0
    y21 = -a3 * y3 * (a1 * a2 * y2 + s * c) / (y2 + s * c)
    y22 = y3
    return _matrix(y11, y12, y21, y22)


# three-inverter amplifier

def _forward(s, stages):
    # the drain rows' s C_dg,k - g_m,k
    return tuple(s * stage.drain_coupling - stage.gm for stage in stages)


def three_inverter(s, stages, c):
    """Three-inverter amplifier with C and the gate-drain capacitances, Negative capacitances in TIA applications, equations 2.41 to 2.44.

    The forward terms sC_gd,k - g_m,k are drain rows and take c_dg, while every other C_gd
    is a gate row and keeps c_gd. With c_dg = c_gd these are the thesis's forms.
    """
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    dpi1, dpi2, dpi3 = driving_point_admittances(s, stages, c)
    cgd1, cgd2, cgd3 = one.c_gd, two.c_gd, three.c_gd
    forward1, forward2, forward3 = _forward(s, stages)
    delta = dpi1 * dpi2 - s * cgd2 * forward2

    # the last term is subtracted, as in the nodal solution and in the special case 2.49,
    # although the text of Negative capacitances in TIA applications, equation 2.43, adds it
    y11 = (s * (cgd1 + c)
           - s * cgd1 * forward1 * dpi2 / delta
           - s * c * (s**2 * cgd1 * cgd2 + s * c * dpi1 + forward1 * forward2) / delta)
    y12 = -s**2 * cgd3 * (s * cgd1 * cgd2 + c * dpi1) / delta
    y21 = -forward3 * (forward1 * forward2 + s * c * dpi1) / delta
    y22 = dpi3 - dpi1 * s * cgd3 * forward3 / delta
    return _matrix(y11, y12, y21, y22)


def three_inverter_without_c(s, stages):
    """Three-inverter amplifier without C, Negative capacitances in TIA applications, equations 2.45 to 2.48.

    c_dg takes the place of C_gd in the forward terms, as in three_inverter, so with
    c_dg = c_gd these are the thesis's forms.
    """
    s = _grid(s)
    one, two, three = _stages(stages)
    dpi1, dpi2, dpi3 = driving_point_admittances(s, stages, 0.0)
    cgd1, cgd2, cgd3 = one.c_gd, two.c_gd, three.c_gd
    forward1, forward2, forward3 = _forward(s, stages)
    delta = dpi1 * dpi2 - s * cgd2 * forward2

    y11 = s * cgd1 - s * cgd1 * forward1 * dpi2 / delta
    y12 = -s**3 * cgd3 * cgd1 * cgd2 / delta
    y21 = -forward1 * forward2 * forward3 / delta
    y22 = dpi3 - dpi1 * s * cgd3 * forward3 / delta
    return _matrix(y11, y12, y21, y22)


def simplified(s, stages, c):
    """Three-inverter amplifier with C, no gate-drain capacitances, Negative capacitances in TIA applications, equations 2.49 to 2.52.

    c_gd and c_dg are both left out.
    """
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)

    y11 = s * c * (y1 * y2 - one.gm * two.gm) / (y1 * (y2 + s * c))
    y12 = 0
    y21 = three.gm * (one.gm * two.gm + s * c * y1) / (y1 * (y2 + s * c))
    y22 = y3
    return _matrix(y11, y12, y21, y22)


def simplified_without_c(s, stages):
    """Three-inverter amplifier without C or gate-drain capacitances, Negative capacitances in TIA applications, equations 2.53 to 2.56."""
    s = _grid(s)
    one, two, three = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)
    return _matrix(0, 0, one.gm * two.gm * three.gm / (y1 * y2), y3)


# open-loop gains

def open_loop_gain(s, stages, c):
    """A_v of the full model, Negative capacitances in TIA applications, equation 3.2.

    c_dg is in the forward terms, as in three_inverter, and with c_dg = c_gd this is the thesis's form.
    """
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    dpi1, dpi2, dpi3 = driving_point_admittances(s, stages, c)
    forward1, forward2, forward3 = _forward(s, stages)
    delta = dpi1 * dpi2 - s * two.c_gd * forward2
    return forward3 * (forward1 * forward2 + s * c * dpi1) / (delta * dpi3 - dpi1 * s * three.c_gd * forward3)


def open_loop_gain_without_c(s, stages):
    """A_v of the full model without C, Negative capacitances in TIA applications, equation 3.3.

    c_dg is in the forward terms, as in three_inverter, and with c_dg = c_gd this is the thesis's form.
    """
    s = _grid(s)
    one, two, three = _stages(stages)
    dpi1, dpi2, dpi3 = driving_point_admittances(s, stages, 0.0)
    forward1, forward2, forward3 = _forward(s, stages)
    delta = dpi1 * dpi2 - s * two.c_gd * forward2
    return forward1 * forward2 * forward3 / (delta * dpi3 - dpi1 * s * three.c_gd * forward3)


def simplified_open_loop_gain(s, stages, c):
    """A_v of the simplified model, Negative capacitances in TIA applications, equation 3.4."""
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)
    return -three.gm * (one.gm * two.gm + s * c * y1) / (y1 * (y2 + s * c) * y3)


def simplified_open_loop_gain_without_c(s, stages):
    """A_v of the simplified model without C, Negative capacitances in TIA applications, equation 3.5."""
    s = _grid(s)
    one, two, three = _stages(stages)
    y1, y2, y3 = stage_admittances(s, stages)
    return -one.gm * two.gm * three.gm / (y1 * y2 * y3)


def stage_gains(s, stages, c):
    """A_v1, A_v2 and A_v3 with the output open, Negative capacitances in TIA applications, equations 3.8 to 3.11.

    c_dg is in the forward terms, as in three_inverter, and with c_dg = c_gd these are the thesis's forms.
    """
    c = _number("C", c)
    s = _grid(s)
    one, two, three = _stages(stages)
    dpi1, dpi2, _ = driving_point_admittances(s, stages, c)
    gain = open_loop_gain(s, stages, c)
    cgd2, cgd3 = two.c_gd, three.c_gd
    forward1, forward2, _ = _forward(s, stages)
    delta = dpi1 * dpi2 - s * cgd2 * forward2

    # Negative capacitances in TIA applications, equation 3.8, multiplies the C term by
    # Y_DPI1, which is dimensionally wrong and absent from the nodal solution, so it is left out
    gain1 = (dpi2 * forward1 + s**2 * cgd2 * c + s**2 * cgd2 * cgd3 * gain) / delta
    gain12 = (gain1 * forward2 + s * c + s * cgd3 * gain) / dpi2
    return gain1, gain12 / gain1, gain / gain12


def gain_minimum_frequency(stages, c):
    """Frequency of least |g_m1 g_m2 + sCY_1|, the dip of |A_v2|, Negative capacitances in TIA applications, equation 4.1."""
    c = _number("C", c)
    one, two, _ = _stages(stages)
    if c == 0:
        raise ValueError("C must be positive for a gain minimum, got 0")
    r1 = 1 / one.g_out
    c1 = one.c_out + two.c_gs
    square = one.gm * two.gm / (c * c1) - 1 / (2 * (r1 * c1) ** 2)
    if square <= 0:
        raise ValueError("g_m1 g_m2 + sCY_1 has no minimum above DC for these stages and C")
    return math.sqrt(square) / (2 * math.pi)


# polysilicon resistor

def poly_capacitance(length, width, oxide, permittivity=EPSILON_SIO2):
    """C_R of a resistor over field oxide, Negative capacitances in TIA applications, equation 2.57."""
    for name, value in (("length", length), ("width", width), ("oxide", oxide), ("permittivity", permittivity)):
        _number(name, value, positive=True)
    return EPSILON_0 * permittivity * length * width / oxide


def poly_length(resistance, sheet, width):
    """Length of a straight resistor, Negative capacitances in TIA applications, equation 2.58."""
    for name, value in (("resistance", resistance), ("sheet", sheet), ("width", width)):
        _number(name, value, positive=True)
    return resistance / sheet * width


def _chain(s, resistance, capacitance, segments):
    _number("resistance", resistance, positive=True)
    capacitance = _number("capacitance", capacitance)
    if isinstance(segments, bool) or not isinstance(segments, Integral):
        raise ValueError(f"segments must be a whole number, got {segments!r}")
    if segments < 1:
        raise ValueError(f"segments must be at least 1, got {segments}")
    s = _grid(s)

    # walk from the shorted output to the input; each node's current divider
    # (1/sC)/(1/sC + z) is written 1/(1 + sCz) so that s = 0 needs no special case
    c = capacitance / segments
    z = np.full(s.shape, resistance / (2 * segments), dtype=complex)
    through = np.ones(s.shape, dtype=complex)
    for node in range(segments):
        divider = 1 / (1 + s * c * z)
        through = through * divider
        z = z * divider + (resistance / segments if node < segments - 1 else resistance / (2 * segments))
    return z, -through / z


def rc_chain(s, resistance, capacitance, segments):
    """Symmetric Y matrix of the N-segment RC chain, Negative capacitances in TIA applications, equations 2.59 to 2.61.

    capacitance is the total C_R, split into N equal shunt capacitors between
    N + 1 series resistors of R/2N, R/N, ..., R/N, R/2N.
    """
    z11, y12 = _chain(s, resistance, capacitance, segments)
    return _matrix(1 / z11, y12, y12, 1 / z11)


def rc_chain_transfer(s, resistance, capacitance, segments):
    """v_out/v_in of the RC chain with the output open, Negative capacitances in TIA applications, equation 2.62."""
    z11, y12 = _chain(s, resistance, capacitance, segments)
    return -z11 * y12
