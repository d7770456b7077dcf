"""Transimpedance and output noise of a TIA netlist in ngspice, for comparison with restia's models."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from restia import bias, loop, noise, openloop, passives
from restia import parasitics as wiring
from restia import sizes as sizes_file
from restia import twoport as tp
from restia.spice import SpiceError, parse_figures, read_columns, run_deck, tia_bench

REFERENCE = 10e3
NOISE_AT = 1e6
START, STOP, PER_DECADE = 1e3, 1e9, 100


class ClosedLoopError(Exception):
    pass


@dataclass(frozen=True)
class Simulated:
    """Transimpedance at 10 kHz in ohm, its -3 dB frequency in Hz, and the output noise PSD at 1 MHz in V^2/Hz."""
    zt_ohm: float
    f3_hz: float
    noise_v2_hz: float


def deck(netlist, corner):
    """The cell tia10 with its photodiode, load and an ac photocurrent, in the manner of the ac bench."""
    try:
        cell = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ClosedLoopError(f"{netlist}: cannot be read ({error})")
    if ".subckt tia10 " not in cell.lower():
        raise ClosedLoopError(f"{netlist}: has no subcircuit tia10")
    return "\n".join([
        "tia10 transimpedance and output noise",
        tia_bench(cell, corner),
        "iph in vss dc 0 ac 1",
        ".control",
        f"ac dec {PER_DECADE} {START:g} {STOP:g}",
        f"meas ac zt find vdb(out) at={REFERENCE:g}",
        "let level = zt - 3",
        "meas ac f3 when vdb(out)=level fall=1",
        "let zt_ohm = 10^(zt / 20)",
        "echo zt_ohm = $&zt_ohm",
        "echo f3_hz = $&f3",
        f"noise v(out) iph dec {PER_DECADE} {START:g} {STOP:g}",
        "setplot noise1",
        "wrdata onoise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def read_spectrum(path):
    """Frequencies and the output noise density in V/sqrt(Hz) of a wrdata file."""
    try:
        return read_columns(path)
    except SpiceError as error:
        raise ClosedLoopError(str(error))


def density_at(frequency, density, at):
    """Power density at one frequency, interpolated linearly in log frequency and log power."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ClosedLoopError(f"{at:g} Hz is outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    power = np.asarray(density) ** 2
    if np.any(power <= 0):
        raise ClosedLoopError("the spectrum holds a zero, which has no logarithm")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(power)))


def simulate(netlist, corner, folder):
    """corner is a [[corner]] table of the configuration, with cpd and cload among its params."""
    params = corner.get("params", {})
    missing = [name for name in ("cpd", "cload") if name not in params]
    if missing:
        raise ClosedLoopError(f"corner {corner.get('name', '?')} has no {' or '.join(missing)}")
    try:
        printed = run_deck(deck(netlist, corner), folder)
        figures = parse_figures(printed, ("zt_ohm", "f3_hz"))
    except SpiceError as error:
        raise ClosedLoopError(f"ngspice: {error}")
    frequency, density = read_spectrum(Path(folder) / "onoise.txt")
    return Simulated(figures["zt_ohm"], figures["f3_hz"], density_at(frequency, density, NOISE_AT))


@dataclass(frozen=True)
class Predicted:
    zt_ohm: float
    f3_hz: float
    noise_v2_hz: float
    tia: object
    receiver: object
    nodes: tuple


def tia_of(sizes, corner, folder, tables=None, parasitics=None):
    """restia's closed loop at a corner: stages from the tables, C and Cf from the kit's cmim, Rf from ngspice.

    sizes is a Sizes record or the path of a sizes file. parasitics is a parasitics file, carried at
    those sizes (scaled where they differ from the extracted ones).
    """
    params = corner.get("params", {})
    missing = [name for name in ("cpd", "cload") if name not in params]
    if missing:
        raise ClosedLoopError(f"corner {corner.get('name', '?')} has no {' or '.join(missing)}")
    sizes = sizes_file.of(sizes)
    cap, res = corner.get("cap", "typ"), corner.get("res", "typ")
    options = {} if tables is None else {"folder": tables}
    tabled = bias.Corner(corner["process"], corner["temp"], corner["vdd"], **options)
    nodes, values, noises = noise.from_tables(tabled, sizes.stages)
    try:
        rf = passives.feedback_resistor(sizes, Path(folder) / "rppd", res, corner["temp"])
    except passives.PassiveError as error:
        raise ClosedLoopError(str(error))
    try:
        extracted = tp.NO_PARASITICS if parasitics is None else wiring.load(parasitics, sizes)
    except wiring.ParasiticsError as error:
        raise ClosedLoopError(str(error))
    c, cf = bias.cmim(sizes.c.w, sizes.c.l, cap), bias.cmim(sizes.cf.w, sizes.cf.l, cap)
    feedback = loop.Feedback(rf.resistance, cf, rf.capacitance, rf.segments)
    tia = loop.Tia(tuple(values), c, feedback, params["cpd"], params["cload"], extracted)
    noisy = noise.Feedback(rf.resistance, cf, rf.capacitance, rf.segments, corner["temp"])
    receiver = noise.Receiver(tuple(values), tuple(noises), c, noisy, params["cpd"], params["cload"], extracted)
    return tia, receiver, tuple(nodes)


def predict(sizes, corner, folder, tables=None, parasitics=None):
    """Transimpedance by the Z-method and output noise by the complete two-port noise model."""
    tia, receiver, nodes = tia_of(sizes, corner, folder, tables, parasitics)
    frequency = np.logspace(math.log10(START), math.log10(STOP), int(round(math.log10(STOP / START) * PER_DECADE)) + 1)
    z = np.abs(loop.transimpedance(2j * np.pi * frequency, tia))
    gain_db = 20 * np.log10(z)
    zt = 10 ** (openloop.gain_at(frequency, gain_db, REFERENCE) / 20)
    density = float(noise.spectrum(receiver, np.array([NOISE_AT])).output[0])
    return Predicted(zt, openloop.minus_3db(frequency, gain_db, REFERENCE), density, tia, receiver, nodes)
