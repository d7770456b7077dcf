"""Loop gain AB of a TIA netlist in ngspice by the four copies of Negative capacitances in TIA applications, Figure A.3,
and the phase count of 1 + AB of its Appendix A.2."""
import math
import re
from dataclasses import dataclass
from numbers import Integral
from pathlib import Path

import numpy as np

from restia import loop
from restia import twoport as tp
from restia.spice import SpiceError, header, run_deck

START, STOP, PER_DECADE = 1e3, 1e10, 100

# the coupling capacitors and the choke are taken out again from the node voltages and the choke's current, so
# they need not be ideal. 1 F, the thesis's value, is not used: its admittance of up to 6e10 S swamps the
# circuit's currents in ngspice's arithmetic, and AB of tia10 at 1 GHz came out 46 % away from a run with 1 nF.
COUPLING = 1e-6
CHOKE = 100.0

# the break in the feedback path: the feedback network's out-side node, brought out as a sixth port
BREAK = "out_fb"

# phase count limits: largest phase step of 1 + AB, least |1 + AB|, largest distance from a whole count
STEP = math.pi / 8
DISTANCE = 1e-3
WHOLE = 0.05

# largest condition number of the node voltages of copies 3 and 4 that the currents are solved from
CONDITION = 1e6

# largest relative difference between v_out / i_in of copy 1 and that rebuilt from copies 2 to 4
AGREEMENT = 1e-3

OUTPUT = "ab.txt"
VECTORS = ("iout3", "ifb3", "iout4", "ifb4", "vout3", "vfb3", "vout4", "vfb4", "ichoke3", "ichoke4",
           "isc", "vsc", "zt")


class AbDeckError(Exception):
    pass


# the cell with its feedback path broken

def _terminals(line):
    return [token.lower() for token in line.split()[1:3]]


def split_feedback(text):
    """The netlist with the subcircuit tia10 given a sixth port, out_fb, at the out side of Rf and Cf.

    Rf's segment on out (an XR line) and Cf (XCF) have out replaced by out_fb. The
    amplifier and the load stay on out and the feedback network moves to out_fb, which
    is the break between TIA and FB of Figure A.3.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^\s*\.subckt\s+tia10\b", line, re.I)]
    if len(starts) != 1:
        raise AbDeckError(f"the netlist has {len(starts)} subcircuits tia10, not one")
    start = starts[0]
    ports = lines[start].split()[2:]
    if [port.lower() for port in ports] != ["in", "out", "ref", "vdd", "vss"]:
        raise AbDeckError(f"tia10 has the ports {' '.join(ports)}, not in out ref vdd vss")
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise AbDeckError("the subcircuit tia10 has no .ends")
    end = ends[0]
    body = lines[start + 1:end]
    if any(BREAK in line.lower().split() for line in body):
        raise AbDeckError(f"tia10 already has a node {BREAK}")

    resistors, capacitors = [], []
    for index in range(start + 1, end):
        line = lines[index]
        name = line.split()[0].lower() if line.split() else ""
        if "out" not in _terminals(line):
            continue
        if re.fullmatch(r"xr\d+", name):
            resistors.append(index)
        elif name == "xcf":
            capacitors.append(index)
    if len(resistors) != 1 or len(capacitors) != 1:
        raise AbDeckError(f"tia10 has {len(resistors)} Rf segments and {len(capacitors)} XCF on out, "
                          "not one of each")
    for index in resistors + capacitors:
        tokens = lines[index].split()
        for position in (1, 2):
            if tokens[position].lower() == "out":
                tokens[position] = BREAK
        lines[index] = " ".join(tokens)
    lines[start] = lines[start].rstrip() + f" {BREAK}"
    return "\n".join(lines) + "\n"


# the deck

def _copy(number, feedback_node):
    index = str(number)
    return [
        f"x{index} in{index} out{index} ref{index} vdd vss {feedback_node} tia10",
        f"cpd{index} in{index} vss {{cpd}}",
        f"cout{index} out{index} vss {{cload}}",
        f"cref{index} ref{index} vss {{cload}}",
    ]


def _driven(number, at_out, at_feedback, coupling, choke):
    index = str(number)
    return _copy(number, f"fb{index}") + [
        f"lchoke{index} out{index} fb{index} {choke:g}",
        f"vsrc_out{index} pout{index} 0 dc 0 ac {at_out}",
        f"ccpl_out{index} pout{index} out{index} {coupling:g}",
        f"vsrc_fb{index} pfb{index} 0 dc 0 ac {at_feedback}",
        f"ccpl_fb{index} pfb{index} fb{index} {coupling:g}",
    ]


def deck(cell, corner, start=START, stop=STOP, per_decade=PER_DECADE, coupling=COUPLING, choke=CHOKE):
    """Four copies of tia10 after Figure A.3, each with the corner's photodiode and load.

    Copy 1 is the reference, with an ac current injected into in. Copy 2 is the same
    with out shorted for ac by the coupling capacitor. Copies 3 and 4 have the choke
    between out and out_fb and a source coupled to each side, driving out in copy 3
    and out_fb in copy 4. Every source current is written as flowing into the circuit.
    cell is the netlist text holding the subcircuit tia10.
    """
    for name, value in (("start", start), ("stop", stop), ("coupling", coupling), ("choke", choke)):
        tp._number(name, value, positive=True)
    if stop <= start:
        raise AbDeckError(f"the sweep must rise, got {start:g} to {stop:g} Hz")
    per_decade = loop._whole("per_decade", per_decade, 1)
    split = split_feedback(cell)
    lines = [
        "tia10 loop gain by four copies",
        header(corner).rstrip(),
        split.rstrip(),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "* reference",
        *_copy(1, "out1"),
        "iin1 vss in1 dc 0 ac 1",
        "* output shorted for ac",
        *_copy(2, "out2"),
        "iin2 vss in2 dc 0 ac 1",
        "vsc2 out2 sc2 dc 0",
        f"csc2 sc2 vss {coupling:g}",
        "* loop broken, driven at out",
        *_driven(3, 1, 0, coupling, choke),
        "* loop broken, driven at out_fb",
        *_driven(4, 0, 1, coupling, choke),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {per_decade} {start:g} {stop:g}",
    ]
    for index in ("3", "4"):
        lines += [f"let iout{index} = -i(vsrc_out{index})", f"let ifb{index} = -i(vsrc_fb{index})",
                  f"let vout{index} = v(out{index})", f"let vfb{index} = v(fb{index})",
                  f"let ichoke{index} = i(lchoke{index})"]
    lines += [
        "let isc = i(vsc2)",
        "let vsc = v(out2)",
        "let zt = v(out1)",
        f"wrdata {OUTPUT} {' '.join(VECTORS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# reading and results

@dataclass(frozen=True)
class Currents:
    """Currents into the circuit at out and out_fb, in A per V, with the loop broken between them.

    i11 and i21 flow at out and at out_fb with 1 V at out and out_fb held at 0, i12
    and i22 the same with 1 V at out_fb and out held at 0.
    """
    frequency: np.ndarray
    i11: np.ndarray
    i21: np.ndarray
    i12: np.ndarray
    i22: np.ndarray

    @property
    def z_out(self):
        """Negative capacitances in TIA applications, equation A.18."""
        return 1 / (self.i11 + self.i22)

    @property
    def loop_gain(self):
        """Negative capacitances in TIA applications, equation A.19."""
        return (self.i12 + self.i21) / (self.i11 + self.i22)

    @property
    def driving_point(self):
        """Admittance at out with the loop closed, equation 2.68."""
        return self.i11 + self.i12 + self.i21 + self.i22


@dataclass(frozen=True)
class Simulated(Currents):
    """Currents of copies 3 and 4, with i_sc of copy 2 and v_out / i_in of copy 1."""
    short_circuit: np.ndarray
    transimpedance: np.ndarray

    @property
    def rebuilt_transimpedance(self):
        """v_out / i_in from copies 2 to 4, equation A.6, to hold against copy 1."""
        return self.short_circuit / self.driving_point


def read_output(path):
    """Frequency and the complex vectors of a wrdata file written by the deck."""
    path = Path(path)
    try:
        lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
                 if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise AbDeckError(f"{path}: cannot be read ({error})")
    expected = ["frequency"] + [name for name in VECTORS for _ in range(2)]
    if not lines or [name.lower() for name in lines[0][1]] != expected:
        raise AbDeckError(f"{path}: the first line is not the header {' '.join(expected)}")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(expected):
            raise AbDeckError(f"{path}: line {number} has {len(fields)} columns, not {len(expected)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise AbDeckError(f"{path}: line {number} is not a row of numbers")
    if len(rows) < 2:
        raise AbDeckError(f"{path}: fewer than two rows of data ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise AbDeckError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise AbDeckError(f"{path}: the first frequency is {frequency[0]:g} Hz, not positive")
    if np.any(np.diff(frequency) <= 0):
        raise AbDeckError(f"{path}: frequencies do not rise")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(VECTORS)}
    return frequency, vectors


def currents(frequency, vectors):
    """Simulated from the vectors of the deck.

    The circuit's admittance matrix at out and out_fb is solved from the two driven
    copies, with the choke's current taken off at both nodes and the node voltages in
    place of the sources'. The coupling capacitors and the choke then drop out. i_sc
    is corrected the same way for the voltage left on out in copy 2.
    """
    into_out = np.stack([vectors["iout3"] - vectors["ichoke3"], vectors["iout4"] - vectors["ichoke4"]], -1)
    into_fb = np.stack([vectors["ifb3"] + vectors["ichoke3"], vectors["ifb4"] + vectors["ichoke4"]], -1)
    voltages = np.stack([np.stack([vectors["vout3"], vectors["vout4"]], -1),
                         np.stack([vectors["vfb3"], vectors["vfb4"]], -1)], -2)
    condition = np.linalg.cond(voltages)
    worst = int(np.argmax(condition))
    if not condition[worst] <= CONDITION:
        raise AbDeckError(f"the node voltages of copies 3 and 4 have a condition number of {condition[worst]:.3g} at "
                          f"{frequency[worst]:.6g} Hz, above {CONDITION:g}, so the currents cannot be solved from "
                          "them: change the coupling capacitors or the choke")
    admittance = np.stack([into_out, into_fb], -2) @ np.linalg.inv(voltages)
    driving_point = admittance.sum(axis=(-2, -1))
    return Simulated(frequency=frequency, i11=admittance[:, 0, 0], i21=admittance[:, 1, 0],
                     i12=admittance[:, 0, 1], i22=admittance[:, 1, 1],
                     short_circuit=vectors["isc"] + driving_point * vectors["vsc"], transimpedance=vectors["zt"])


def simulate(cell, corner, folder, start=START, stop=STOP, per_decade=PER_DECADE, coupling=COUPLING, choke=CHOKE):
    """Runs the deck in folder; corner is a [[corner]] table of the configuration with cpd and cload."""
    params = corner.get("params", {})
    missing = [name for name in ("cpd", "cload") if name not in params]
    if missing:
        raise AbDeckError(f"corner {corner.get('name', '?')} has no {' or '.join(missing)}")
    text = deck(cell, corner, start, stop, per_decade, coupling, choke)
    try:
        run_deck(text, folder)
    except SpiceError as error:
        raise AbDeckError(f"ngspice: {error}")
    frequency, vectors = read_output(Path(folder) / OUTPUT)
    points = round(math.log10(stop / start) * per_decade) + 1
    if len(frequency) != points or abs(frequency[0] / start - 1) > 1e-6 or abs(frequency[-1] / stop - 1) > 1e-6:
        raise AbDeckError(f"{folder}/{OUTPUT}: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not {points} from {start:g} to {stop:g} Hz")
    return agreed(currents(frequency, vectors))


def agreed(simulated):
    """simulated, once copy 1's transimpedance and that rebuilt from the other three agree within AGREEMENT."""
    with np.errstate(divide="ignore", invalid="ignore"):
        mismatch = np.abs(simulated.rebuilt_transimpedance / simulated.transimpedance - 1)
    mismatch = np.where(np.isfinite(mismatch), mismatch, np.inf)
    worst = int(np.argmax(mismatch))
    if mismatch[worst] > AGREEMENT:
        raise AbDeckError(f"v_out / i_in of copy 1 and that rebuilt from copies 2 to 4 differ by {mismatch[worst]:.3g} "
                          f"at {simulated.frequency[worst]:.6g} Hz, more than {AGREEMENT:g}")
    return simulated


# the same currents from restia's two-ports

def two_port_currents(frequency, amplifier, feedback, source, load):
    """Currents of Figure A.3 from the Y matrices of the amplifier and the feedback network, and the source and
    load admittances, with the loop broken between the amplifier's out and the feedback network's."""
    y_in = source + amplifier[..., 0, 0] + feedback[..., 0, 0]
    return Currents(frequency=np.asarray(frequency),
                    i11=amplifier[..., 1, 1] + load - amplifier[..., 1, 0] * amplifier[..., 0, 1] / y_in,
                    i21=-feedback[..., 1, 0] * amplifier[..., 0, 1] / y_in,
                    i12=-amplifier[..., 1, 0] * feedback[..., 0, 1] / y_in,
                    i22=feedback[..., 1, 1] - feedback[..., 1, 0] * feedback[..., 0, 1] / y_in)


def predicted(frequency, tia):
    """restia's currents of Figure A.3 for a loop.Tia, from the full amplifier model and the RC chain."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return two_port_currents(frequency, loop.amplifier_two_port(s, tia),
                             loop.feedback_two_port(s, tia.wired_feedback), loop.source_admittance(s, tia),
                             loop.load_admittance(s, tia))


# phase count, Negative capacitances in TIA applications, equation A.20

def phase_count(frequency, loop_gain, distance=DISTANCE):
    """Continuous phase change of 1 + AB from w = 0 to the grid's end, in units of pi, counter-clockwise positive.

    AB is taken as real at w = 0, with no pole there, and 1 + AB as turning by less
    than STEP between 0 and the first point. The phase at 0 is then the multiple of pi
    nearest the first point's. The grid must reach far enough that 1 + AB has stopped
    turning, which the check of a whole count tests.
    """
    tp._number("distance", distance, positive=True)
    try:
        frequency = np.asarray(frequency, dtype=float)
        values = 1 + np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError):
        raise AbDeckError("frequency and AB must be arrays of numbers")
    if frequency.ndim != 1 or values.shape != frequency.shape or frequency.size < 2:
        raise AbDeckError(f"frequency and AB must be two equal rows of at least two points, "
                          f"got {frequency.shape} and {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise AbDeckError("frequency and AB must be finite")
    if frequency[0] <= 0:
        raise AbDeckError(f"the first frequency is {frequency[0]:g} Hz, not positive")
    if np.any(np.diff(frequency) <= 0):
        raise AbDeckError("frequencies do not rise")

    closest = int(np.argmin(np.abs(values)))
    if abs(values[closest]) < distance:
        raise AbDeckError(f"1 + AB comes within {abs(values[closest]):.3g} of 0 at {frequency[closest]:.6g} Hz, "
                          f"closer than the set distance {distance:g}, so the count cannot be decided")

    first = float(np.angle(values[0]))
    below = first - round(first / math.pi) * math.pi
    if abs(below) > STEP:
        raise AbDeckError(f"1 + AB at the first point ({frequency[0]:.6g} Hz) is {abs(below):.3g} rad off the real "
                          f"axis, more than {STEP:.3g}: the grid must start lower, where AB is nearly real")
    steps = np.angle(values[1:] / values[:-1])
    worst = int(np.argmax(np.abs(steps)))
    if abs(steps[worst]) > STEP:
        raise AbDeckError(f"1 + AB turns by {abs(steps[worst]):.3g} rad between {frequency[worst]:.6g} and "
                          f"{frequency[worst + 1]:.6g} Hz, more than {STEP:.3g}: the grid must be finer")

    turns = (below + float(np.sum(steps))) / math.pi
    count = round(turns)
    if abs(turns - count) > WHOLE:
        raise AbDeckError(f"1 + AB turns by {turns:.4f} pi up to {frequency[-1]:.6g} Hz, not within {WHOLE:g} of a "
                          "whole multiple of pi: the grid must reach higher")
    return int(count)


@dataclass(frozen=True)
class Verdict:
    """P right-half-plane poles of AB, the count (P - N) and N right-half-plane poles of Z, equation A.20 with no pole
    on the imaginary axis."""
    poles: int
    count: int

    @property
    def closed_loop_poles(self):
        return self.poles - self.count

    @property
    def stable(self):
        return self.closed_loop_poles == 0


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise AbDeckError(f"{name} must be a whole number, got {value!r}")
    return int(value)


def verdict(count, p):
    """Z is stable if and only if N = P - count is 0 (equation A.21)."""
    count, p = _integer("the count", count), _integer("P", p)
    if p < 0:
        raise AbDeckError(f"P must not be negative, got {p}")
    if p < count:
        raise AbDeckError(f"the count {count} exceeds P = {p}, which would leave Z {p - count} right-half-plane "
                          "poles: P is wrong or the count is")
    return Verdict(p, count)


def inferred_p(count):
    """P of a loop gain whose Z is known to be stable, for example from a transient: N = 0, so P = count."""
    count = _integer("the count", count)
    if count < 0:
        raise AbDeckError(f"a count of {count} leaves Z unstable for every P of at least 0")
    return count
