"""Open-loop gain of the three-inverter amplifier, predicted from the tables and simulated in ngspice."""
from dataclasses import dataclass

import numpy as np

from restia import bias, twoport
from restia import sizes as sizes_file
from restia.spice import SpiceError, run_deck, parse_figures

# gain is read at 1 kHz, and the grid runs from 100 Hz to 10 GHz
REFERENCE = 1e3
START, STOP, PER_DECADE = 1e2, 1e10, 200
NODE_FIGURES = ("in_v", "n1_v", "n2_v", "out_v")


class OpenLoopError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    temp: float = 27.0
    vdd: float = 1.2
    cap: str = "typ"
    load: float = 100e-15


@dataclass(frozen=True)
class Result:
    """Gain at 1 kHz in dB, its -3 dB frequency in Hz, and the operating point [in, n1, n2, out] where known."""
    gain_db: float
    f3_hz: float
    nodes: tuple = ()


def frequencies():
    decades = np.log10(STOP / START)
    return np.logspace(np.log10(START), np.log10(STOP), int(round(decades * PER_DECADE)) + 1)


def gain_at(frequency, gain_db, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise OpenLoopError(f"{at:g} Hz is outside the grid ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(np.log10(at), np.log10(frequency), gain_db))


def minus_3db(frequency, gain_db, reference=REFERENCE):
    """First frequency above the reference where the gain has fallen 3 dB below its value there.

    The crossing is interpolated linearly in log frequency between the two grid points around it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise OpenLoopError(f"the gain needs a grid of at least two frequencies, got {frequency.size}")
    if gain_db.shape != frequency.shape:
        raise OpenLoopError(f"the gain has {gain_db.size} values for {frequency.size} frequencies, not one each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise OpenLoopError("the gain or its grid holds a value that is not finite")
    if frequency[0] <= 0:
        raise OpenLoopError(f"the frequency grid must be positive, got {frequency[0]:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise OpenLoopError("the frequency grid must rise")
    level = gain_at(frequency, gain_db, reference) - 3
    above = frequency >= reference
    below = np.nonzero(above & (gain_db < level))[0]
    if not below.size:
        raise OpenLoopError(f"the gain does not fall 3 dB below its {reference:g} Hz value by {frequency[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1
    if frequency[lower] < reference:
        raise OpenLoopError(f"the gain is 3 dB down at once above {reference:g} Hz; the grid is too coarse")
    share = (gain_db[lower] - level) / (gain_db[lower] - gain_db[upper])
    logs = np.log10(frequency[[lower, upper]])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def predict(sizes, corner=Corner(), tables=None):
    """Equation 3.2 of Negative capacitances in TIA applications on the stages' table values.

    sizes is a Sizes record or the path of a sizes file, as for deck, simulate and compare.
    """
    sizes = sizes_file.of(sizes)
    stages = sizes.stages
    c = bias.cmim(sizes.c.w, sizes.c.l, corner.cap)
    options = {} if tables is None else {"folder": tables}
    tabled = bias.Corner(corner.process, corner.temp, corner.vdd, **options)
    nodes, values = bias.amplifier(tabled, stages, load=corner.load)
    frequency = frequencies()
    gain = 20 * np.log10(np.abs(twoport.open_loop_gain(2j * np.pi * frequency, values, c)))
    return Result(gain_at(frequency, gain, REFERENCE), minus_3db(frequency, gain), tuple(nodes))


def deck(sizes, corner=Corner()):
    """ngspice deck of the amplifier with C, biased at out = in through an inductor that opens above DC."""
    sizes = sizes_file.of(sizes)
    stages, w, l = sizes.stages, sizes.c.w, sizes.c.l
    nodes = ["in", "n1", "n2", "out"]
    lines = [
        "open-loop gain of the three-inverter amplifier",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ]
    for number, (stage, vin, vout) in enumerate(zip(stages, nodes, nodes[1:]), start=1):
        count = stage.fingers
        common = f"l={stage.l:g}u ng={count} m=1"
        lines += [
            f"xmp{number} {vout} {vin} vdd vdd sg13_lv_pmos w={stage.pmos_w * count:g}u {common}",
            f"xmd{number} {vout} {vout} vdd vdd sg13_lv_pmos w={stage.diode_w * count:g}u {common}",
            f"xmn{number} {vout} {vin} 0 0 sg13_lv_nmos w={stage.nmos_w * count:g}u {common}",
        ]
    lines += [
        f"xc n2 in cap_cmim w={w:g}u l={l:g}u m=1",
        f"cload out 0 {corner.load:g}",
        "lbias out in 1e9",
        "cdrive drive in 1e3",
        "vdrive drive 0 dc 0 ac 1",
        f"vdd vdd 0 {corner.vdd:g}",
        ".control",
        "op",
        *[f"let {node}_v = v({node})" for node in nodes],
        *[f"echo {node}_v = $&{node}_v" for node in nodes],
        f"ac dec {PER_DECADE} {START:g} {STOP:g}",
        "let gain = db(v(out))",
        f"meas ac gain_db find gain at={REFERENCE:g}",
        "let level = gain_db - 3",
        "meas ac f3_hz when gain=level fall=1",
        "echo gain_db = $&gain_db",
        "echo f3_hz = $&f3_hz",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(sizes, folder, corner=Corner()):
    try:
        figures = parse_figures(run_deck(deck(sizes, corner), folder), ("gain_db", "f3_hz", *NODE_FIGURES))
    except SpiceError as error:
        raise OpenLoopError(f"ngspice: {error}")
    return Result(figures["gain_db"], figures["f3_hz"], tuple(figures[name] for name in NODE_FIGURES))


def compare(sizes, folder, corner=Corner(), tables=None):
    sizes = sizes_file.of(sizes)
    predicted = predict(sizes, corner, tables)
    simulated = simulate(sizes, folder, corner)
    return predicted, simulated
