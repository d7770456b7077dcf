"""Noise of the three-inverter TIA: stage and feedback sources, the thesis's forms of Negative capacitances in
TIA applications, section 3.3, and a complete two-port noise model."""
import math
from dataclasses import dataclass, replace
from functools import lru_cache
from numbers import Integral, Real

import numpy as np
import sympy as sp

from restia import bias, derive
from restia import twoport as tp
from restia.twoport import _number, _stages

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
STAGE_NAMES = ("stage1", "stage2", "stage3")
FORMS = ("complete", "3.40", "3.47", "3.50")

# the specification's row and the thesis's section 4.3
BAND = (1e3, 10e6)
BAND_REFERENCE = 10e3
WIDE = (1.0, 10e9)
PER_DECADE = 100
TAIL = 1e-3


def _kelvin(temperature):
    if isinstance(temperature, bool) or not isinstance(temperature, Real) or not math.isfinite(temperature):
        raise ValueError(f"temperature must be a finite number in C, got {temperature!r}")
    if temperature <= -ZERO_CELSIUS:
        raise ValueError(f"temperature of {temperature} C is below absolute zero")
    return temperature + ZERO_CELSIUS


def _frequencies(frequency, zero=False):
    frequency = np.asarray(frequency)
    if frequency.size == 0:
        raise ValueError("the frequency grid is empty")
    if not np.issubdtype(frequency.dtype, np.number) or np.iscomplexobj(frequency):
        raise ValueError(f"the frequency grid must be real numbers in Hz, got {frequency.dtype}")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("the frequency grid has a value that is not finite")
    if np.any(frequency < 0) or (not zero and np.any(frequency == 0)):
        raise ValueError(f"the frequency grid must be {'non-negative' if zero else 'positive'}, "
                         f"got {frequency.min():g} Hz")
    return frequency.astype(float)


# noise sources

@dataclass(frozen=True)
class StageNoise:
    """Drain noise current of one stage into its output node, nmos, pmos and diode load together.

    thermal is white, in A^2/Hz. flicker is the 1/f part at 1 Hz, in A^2/Hz. The kit's PSP
    models have a flicker exponent (efo) of 1.0, so the tables' value at 1 Hz fixes the whole curve.
    """
    thermal: float
    flicker: float = 0.0

    def __post_init__(self):
        _number("thermal noise", self.thermal)
        _number("flicker noise", self.flicker)

    def psd(self, frequency):
        return self.thermal + self.flicker / _frequencies(frequency)


def thesis_stage_noise(stage, temperature=27.0, flicker=0.0):
    """S_ik of a stage from its conductances, Negative capacitances in TIA applications, equations 3.33 to 3.36.

    g_k = g_m + g_out, since g_out holds g_ds of both devices and g_m and g_ds of the diode.
    flicker is K_k I_k^a_k / (C_ox L^2) at 1 Hz, with b_k = 1.
    """
    if not isinstance(stage, tp.Stage):
        raise ValueError(f"stage is not a Stage: {stage!r}")
    kelvin = _kelvin(temperature)
    return StageNoise(thermal=4 * BOLTZMANN * kelvin * 2 / 3 * (stage.gm + stage.g_out), flicker=flicker)


def resistor_noise(resistance, temperature=27.0):
    """4kT/R, Negative capacitances in TIA applications, equation 3.37."""
    _number("resistance", resistance, positive=True)
    return 4 * BOLTZMANN * _kelvin(temperature) / resistance


def from_tables(corner, stages, load=0.0):
    """Node voltages, Stages and StageNoises of the amplifier at the closed-loop operating point of bias.py."""
    nodes, values = bias.amplifier(corner, stages, load)
    noises = [StageNoise(*bias.drain_noise(corner, stage, vin, vout))
              for stage, vin, vout in zip(stages, nodes, nodes[1:])]
    return nodes, values, noises


def _noises(noises):
    noises = tuple(noises)
    if len(noises) > 3:
        raise ValueError(f"three stage noises are expected, got {len(noises)}")
    for number in range(1, 4):
        if number > len(noises) or noises[number - 1] is None:
            raise ValueError(f"noise of stage {number} is missing")
        if not isinstance(noises[number - 1], StageNoise):
            raise ValueError(f"noise of stage {number} is not a StageNoise: {noises[number - 1]!r}")
    return noises


# feedback network

def _both_ports(y):
    y = np.asarray(y, dtype=complex)
    return np.stack([np.stack([y, -y], axis=-1), np.stack([-y, y], axis=-1)], axis=-2)


@dataclass(frozen=True)
class Feedback:
    """Rf from out to in with Cf across it.

    segments = 0 is an ideal Rf. Otherwise Rf is the RC chain of twoport.rc_chain, N segments
    with a total chain capacitance to ground, and each of its N + 1 resistors is a noise source.
    Temperature is in C.
    """
    resistance: float
    capacitance: float = 0.0
    chain: float = 0.0
    segments: int = 0
    temperature: float = 27.0

    def __post_init__(self):
        _number("Rf", self.resistance, positive=True)
        _number("Cf", self.capacitance)
        _number("chain capacitance", self.chain)
        if isinstance(self.segments, bool) or not isinstance(self.segments, Integral) or self.segments < 0:
            raise ValueError(f"segments must be a whole number of at least 0, got {self.segments!r}")
        if self.chain > 0 and self.segments == 0:
            raise ValueError("a chain capacitance needs at least one segment")
        _kelvin(self.temperature)

    def admittance(self, s):
        s = np.asarray(s, dtype=complex)
        capacitor = _both_ports(s * self.capacitance)
        if self.segments == 0:
            return _both_ports(np.full(s.shape, 1 / self.resistance)) + capacitor
        return tp.rc_chain(s, self.resistance, self.chain, self.segments) + capacitor

    def sources(self, s):
        """Short-circuit noise currents at (in, out) per unit source current, shape (..., 2, sources), and PSDs."""
        s = np.asarray(s, dtype=complex)
        kelvin = _kelvin(self.temperature)
        if self.segments == 0:
            vector = np.broadcast_to(np.array([[-1.0], [1.0]], dtype=complex), s.shape + (2, 1))
            return vector, np.array([4 * BOLTZMANN * kelvin / self.resistance])

        # nodes 0 (in), 1 to N inside and N + 1 (out), resistor k from node k to node k + 1
        count = self.segments
        resistors = np.full(count + 1, self.resistance / count)
        resistors[[0, -1]] /= 2
        conductance = 1 / resistors
        inner = np.zeros(s.shape + (count, count), dtype=complex)
        index = np.arange(count)
        inner[..., index, index] = conductance[:-1] + conductance[1:] + s[..., np.newaxis] * self.chain / count
        inner[..., index[:-1], index[1:]] = -conductance[1:-1]
        inner[..., index[1:], index[:-1]] = -conductance[1:-1]

        # a source of unit current through resistor k leaves node k and enters node k + 1
        injected = np.zeros((count + 2, count + 1))
        injected[np.arange(count + 1), np.arange(count + 1)] = -1
        injected[np.arange(1, count + 2), np.arange(count + 1)] = 1
        reached = np.linalg.solve(inner, np.broadcast_to(injected[1:-1], s.shape + (count, count + 1)))
        vector = np.empty(s.shape + (2, count + 1), dtype=complex)
        vector[..., 0, :] = injected[0] + conductance[0] * reached[..., 0, :]
        vector[..., 1, :] = injected[-1] + conductance[-1] * reached[..., -1, :]
        return vector, 4 * BOLTZMANN * kelvin / resistors


# amplifier

@lru_cache(maxsize=None)
def _amplifier():
    """The amplifier two-port and the short-circuit currents at (in, out) per unit current into a and into b."""
    matrix = derive.nodal_matrix()
    across = matrix.extract(derive.PORTS, derive.INNER)
    inner = matrix.extract(derive.INNER, derive.INNER)
    reach = (-across * inner.inv()).applyfunc(sp.cancel)
    return derive.numeric(derive.two_port()), [[derive.numeric(reach[port, node]) for port in range(2)]
                                                for node in range(2)]


def amplifier_sources(s, stages, c, n1_out=0.0):
    """Short-circuit noise currents at (in, out) per unit drain noise current of each stage, shape (..., 2, 3)."""
    s = np.asarray(s, dtype=complex)
    _, reach = _amplifier()
    vector = np.zeros(s.shape + (2, 3), dtype=complex)
    for node in range(2):
        for port in range(2):
            vector[..., port, node] = reach[node][port](s, stages, c, n1_out)
    vector[..., 1, 2] = 1.0
    return vector


@dataclass(frozen=True)
class Receiver:
    """The closed loop: amplifier stages and their noise, C, the feedback network, the photodiode and a load.

    Capacitances are in F. Stage one's c_gs joins the photodiode at the input, and load adds to
    stage three's c_out at the output. parasitics is carried as in loop.Tia: every model below
    takes amplifier_stages, amplifier_c, wired_feedback and the source and load capacitances.
    """
    stages: tuple
    noises: tuple
    c: float
    feedback: Feedback
    photodiode: float
    load: float = 0.0
    parasitics: tp.Parasitics = tp.NO_PARASITICS

    def __post_init__(self):
        object.__setattr__(self, "stages", _stages(self.stages))
        object.__setattr__(self, "noises", _noises(self.noises))
        _number("C", self.c)
        _number("photodiode capacitance", self.photodiode)
        _number("load capacitance", self.load)
        if not isinstance(self.feedback, Feedback):
            raise ValueError(f"feedback is not a Feedback: {self.feedback!r}")
        if not isinstance(self.parasitics, tp.Parasitics):
            raise ValueError(f"parasitics is not a Parasitics: {self.parasitics!r}")

    @property
    def amplifier_stages(self):
        return self.parasitics.stages(self.stages)

    @property
    def amplifier_c(self):
        return self.c + self.parasitics.in_n2

    @property
    def wired_feedback(self):
        wiring = self.parasitics
        if self.feedback.segments == 0:
            return replace(self.feedback, capacitance=self.feedback.capacitance + wiring.in_out)
        return replace(self.feedback, capacitance=self.feedback.capacitance + wiring.in_out,
                       chain=self.feedback.chain + wiring.rf_chain)

    # an ideal Rf has no chain, so its inner wiring is split between its two ends
    def _ideal_share(self):
        return self.parasitics.rf_chain / 2 if self.feedback.segments == 0 else 0.0

    @property
    def source_capacitance(self):
        """The photodiode and the wiring of in to ground; stage one's c_gs is apart."""
        return self.photodiode + self.parasitics.in_ground + self._ideal_share()

    @property
    def load_capacitance(self):
        return self.load + self.parasitics.out_ground + self._ideal_share()

    def matrices(self, s):
        """The amplifier's two-port and the sum of amplifier, feedback, source and load admittances."""
        s = np.asarray(s, dtype=complex)
        two_port, _ = _amplifier()
        amplifier = two_port(s, self.amplifier_stages, self.amplifier_c, self.parasitics.n1_out)
        total = amplifier + self.wired_feedback.admittance(s)
        total[..., 0, 0] += s * (self.source_capacitance + self.stages[0].c_gs)
        total[..., 1, 1] += s * self.load_capacitance
        return amplifier, total

    def transimpedance(self, frequency):
        """v_out / i_in at frequencies in Hz, DC allowed, from the inverse of the summed admittances."""
        s = 2j * np.pi * _frequencies(frequency, zero=True)
        _, total = self.matrices(s)
        return np.linalg.inv(total)[..., 1, 0]


# spectra

@dataclass(frozen=True)
class Spectrum:
    """Output noise PSD of each source in V^2/Hz, and the transimpedance, at frequencies in Hz."""
    frequency: np.ndarray
    transimpedance: np.ndarray
    contributions: dict

    @property
    def output(self):
        return sum(self.contributions.values())

    @property
    def input(self):
        """Input-referred noise PSD in A^2/Hz, the output over |Z|^2."""
        return self.output / np.abs(self.transimpedance) ** 2

    @property
    def input_contributions(self):
        return {name: psd / np.abs(self.transimpedance) ** 2 for name, psd in self.contributions.items()}


def spectrum(receiver, frequency, form="complete"):
    """Output noise of a Receiver in one of FORMS.

    complete: both port noise currents of every source carried to the output by the closed loop.
    3.40: the output noise of equations 3.27 to 3.29, whose input-referred value is equation 3.40.
    3.47 and 3.50: those input-referred forms, carried to the output by |Z|^2 of the closed loop.
    """
    if not isinstance(receiver, Receiver):
        raise ValueError(f"receiver is not a Receiver: {receiver!r}")
    if form not in FORMS:
        raise ValueError(f"unknown noise form {form!r}; the forms are {', '.join(FORMS)}")
    frequency = _frequencies(frequency)
    s = 2j * np.pi * frequency
    amplifier, total = receiver.matrices(s)
    inverse = np.linalg.inv(total)
    transimpedance = inverse[..., 1, 0]
    stages, noises, feedback = receiver.amplifier_stages, receiver.noises, receiver.wired_feedback
    stage_psds = [noise.psd(frequency) for noise in noises]

    if form == "complete":
        row = inverse[..., 1, :]
        gains = np.einsum("...p,...pk->...k", row, amplifier_sources(s, stages, receiver.amplifier_c,
                                                                      receiver.parasitics.n1_out))
        contributions = {name: np.abs(gains[..., index]) ** 2 * psd
                         for index, (name, psd) in enumerate(zip(STAGE_NAMES, stage_psds))}
        vector, psds = feedback.sources(s)
        gains = np.einsum("...p,...pk->...k", row, vector)
        contributions["rf"] = np.sum(np.abs(gains) ** 2 * psds, axis=-1)
        return Spectrum(frequency, transimpedance, contributions)

    if form == "3.40":
        return Spectrum(frequency, transimpedance, _thesis_output(s, receiver, total, stage_psds))

    factor = _front_end(s, receiver, form)
    rf = resistor_noise(feedback.resistance, feedback.temperature)
    weight = np.abs(transimpedance) ** 2
    contributions = {"stage1": factor * stage_psds[0] * weight, "rf": np.broadcast_to(rf * weight, s.shape)}
    return Spectrum(frequency, transimpedance, contributions)


def _thesis_output(s, receiver, total, stage_psds):
    """Equations 3.27 to 3.29, Negative capacitances in TIA applications."""
    _, two, three = receiver.amplifier_stages
    dpi1, dpi2, _ = tp.driving_point_admittances(s, receiver.amplifier_stages, receiver.amplifier_c)
    y11, y12, y21, y22 = total[..., 0, 0], total[..., 0, 1], total[..., 1, 0], total[..., 1, 1]
    z_in, z_out = 1 / y11, 1 / y22
    loop = -z_in * z_out * y12 * y21
    common = np.abs(z_out / (1 + loop)) ** 2
    rf = resistor_noise(receiver.feedback.resistance, receiver.feedback.temperature)

    # equation 3.28 prints 1 - Z_in(Y21A + Y21F). The resistor's noise current leaves one port and
    # enters the other, so the nodal solution gives 1 + Z_in(Y21A + Y21F), which is used here.
    return {
        "stage1": np.abs(two.gm * three.gm / (dpi1 * dpi2)) ** 2 * stage_psds[0] * common,
        "stage2": np.abs(three.gm / dpi2) ** 2 * stage_psds[1] * common,
        "stage3": stage_psds[2] * common,
        "rf": rf * np.abs(1 + z_in * y21) ** 2 * common,
    }


def _front_end(s, receiver, form):
    """|Theta|^2 of equation 3.47 (with 3.43 to 3.45) or equation 3.50, Negative capacitances in TIA applications."""
    stages, c = receiver.amplifier_stages, receiver.amplifier_c
    one, two, _ = stages
    feedback = receiver.wired_feedback
    c_t = receiver.source_capacitance + one.c_gs
    if form == "3.47":
        y1, y2, _ = tp.stage_admittances(s, stages)
        gain1 = -one.gm / y1
        gain2 = -two.gm / (y2 + s * c)
        c_tilde = c_t + c * (1 - gain1 * gain2)
        return np.abs(1 + s * feedback.resistance * (feedback.capacitance + c_tilde)) ** 2 / (
            feedback.resistance * one.gm) ** 2
    gain = one.gm * two.gm / (one.g_out * two.g_out)
    c_tilde = c_t + c * (1 - gain)
    return np.abs(s * (feedback.capacitance + c_tilde)) ** 2 / one.gm ** 2


# integrals

@dataclass(frozen=True)
class RmsNoise:
    """RMS noise over a frequency range, referred to the input through |Z| at one frequency.

    rms is in A, output in V, transimpedance in ohm. contributions holds each source's share of
    rms^2 in A^2, and tail the part above the range, extrapolated, over the integral.
    """
    rms: float
    output: float
    transimpedance: float
    contributions: dict
    low: float
    high: float
    points: int
    reference: float
    tail: float

    @property
    def largest(self):
        return max(self.contributions, key=self.contributions.get)


def grid(low, high, per_decade=PER_DECADE):
    """Log grid from low to high in Hz with per_decade points a decade, both ends included."""
    for name, value in (("low", low), ("high", high)):
        _number(f"{name} frequency", value, positive=True)
    if not high > low:
        raise ValueError(f"the high frequency {high:g} Hz must lie above the low frequency {low:g} Hz")
    if isinstance(per_decade, bool) or not isinstance(per_decade, Integral) or per_decade < 2:
        raise ValueError(f"points per decade must be a whole number of at least 2, got {per_decade!r}")
    count = max(2, math.ceil(per_decade * math.log10(high / low)) + 1)
    return np.geomspace(low, high, count)


def integrate(frequency, psd):
    """Integral of a PSD over a rising grid in Hz, by the trapezoid rule in log f."""
    frequency = _frequencies(frequency)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError(f"the frequency grid needs at least two points, got {frequency.size}")
    if psd.shape != frequency.shape:
        raise ValueError(f"the PSD has {psd.shape} points, the grid {frequency.shape}")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("the frequency grid must rise")
    if not np.all(np.isfinite(psd)):
        raise ValueError("the PSD has a value that is not finite")
    if np.any(psd < 0):
        raise ValueError(f"the PSD must not be negative, got {psd.min():g}")
    integrand = psd * frequency
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(np.log(frequency))))


def _tail(frequency, psd, integral):
    """The part above the grid, with the PSD extended at the slope of its last two points, over the integral."""
    top, below = psd[-1], psd[-2]
    if top == 0:
        return 0.0
    if below <= 0:
        return math.inf
    slope = -math.log(top / below) / math.log(frequency[-1] / frequency[-2])
    if slope <= 1:
        return math.inf
    return top * frequency[-1] / (slope - 1) / integral if integral > 0 else math.inf


def rms_noise(sources, transimpedance, low, high, reference, per_decade=PER_DECADE, tail=None):
    """Integral of the output noise from low to high over |Z(reference)|.

    sources(frequency) gives a dict of output PSDs in V^2/Hz, transimpedance(frequency) gives Z.
    With tail set, the part of the output noise above high, extrapolated at the slope of the top of
    the grid, must be less than that fraction of the integral.
    """
    frequency = grid(low, high, per_decade)
    _number("reference frequency", reference)
    if tail is not None:
        _number("tail", tail, positive=True)
    psds = {name: np.broadcast_to(np.asarray(psd, dtype=float), frequency.shape)
            for name, psd in sources(frequency).items()}
    if not psds:
        raise ValueError("no noise source is given")
    powers = {name: integrate(frequency, psd) for name, psd in psds.items()}
    output = sum(powers.values())
    total = sum(psds.values())

    found = _tail(frequency, total, output)
    if tail is not None and not found <= tail:
        raise ValueError(f"the output noise has not fallen off at {high:g} Hz: the part above it, extended at "
                         f"the slope of the top of the grid, is {found:.3g} of the integral, more than {tail:g}")

    gain = abs(complex(np.asarray(transimpedance(np.array([float(reference)]))).ravel()[0]))
    if not gain > 0 or not math.isfinite(gain):
        raise ValueError(f"the transimpedance at {reference:g} Hz is {gain!r}, not a positive number")
    contributions = {name: power / gain**2 for name, power in powers.items()}
    return RmsNoise(rms=math.sqrt(output) / gain, output=math.sqrt(output), transimpedance=gain,
                    contributions=contributions, low=float(low), high=float(high), points=frequency.size,
                    reference=float(reference), tail=found)


def specification_noise(receiver, form="complete", per_decade=PER_DECADE):
    """Output noise RMS from 1 kHz to 10 MHz over |Z(10 kHz)|, in A, as the specification's noise row."""
    return rms_noise(lambda frequency: spectrum(receiver, frequency, form).contributions, receiver.transimpedance,
                     *BAND, BAND_REFERENCE, per_decade)


def thesis_noise(receiver, form="complete", high=WIDE[1], per_decade=PER_DECADE, tail=TAIL):
    """Output noise RMS from 1 Hz to high over |Z(0)|, in A, Negative capacitances in TIA applications, equation 2.88.

    The thesis integrates its simulations from 1 Hz to 10 GHz (section 4.3). The lower limit keeps
    the flicker noise finite, and the part above high must be less than tail of the integral.
    """
    return rms_noise(lambda frequency: spectrum(receiver, frequency, form).contributions, receiver.transimpedance,
                     WIDE[0], high, 0.0, per_decade, tail)
