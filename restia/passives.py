"""Resistance and substrate capacitance of rppd segments, from one short ngspice run of the kit's model."""
from dataclasses import dataclass

from restia import sizes as sizes_file
from restia.spice import SpiceError, parse_figures, run_deck

# the capacitance is read at a frequency where the segment's own RC plays no part
PROBE = 1e3


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    """An Rf of equal rppd segments in series: its total resistance and capacitance to the substrate."""
    segments: int
    resistance: float
    capacitance: float


def deck(w, l, res="typ", temp=27.0):
    return "\n".join([
        f"rppd segment of {w:g} x {l:g} um",
        f".lib cornerRES.lib res_{res}",
        f".temp {temp:g}",
        f"xr a b bn rppd w={w:g}u l={l:g}u m=1 b=0",
        "va a 0 dc 1 ac 1",
        "vb b 0 dc 0 ac 1",
        "vbn bn 0 dc 0",
        ".control",
        "op",
        "let resistance = 1 / abs(i(vb))",
        "echo resistance = $&resistance",
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        f"let capacitance = abs(imag(i(vbn))) / (2 * pi * {PROBE:g})",
        "echo capacitance = $&capacitance",
        ".endc",
        ".end",
        "",
    ])


def rppd(w, l, folder, res="typ", temp=27.0):
    """(R, C to the substrate) of one segment; both ends carry the ac probe so no current flows in the body."""
    if not (w > 0 and l > 0):
        raise PassiveError(f"rppd of {w} x {l} um: both sides must be positive")
    try:
        figures = parse_figures(run_deck(deck(w, l, res, temp), folder), ("resistance", "capacitance"))
    except SpiceError as error:
        raise PassiveError(f"ngspice: {error}")
    if not (figures["resistance"] > 0 and figures["capacitance"] > 0):
        raise PassiveError(f"rppd of {w} x {l} um gave R = {figures['resistance']} and C = {figures['capacitance']}")
    return figures["resistance"], figures["capacitance"]


def feedback_resistor(sizes, folder, res="typ", temp=27.0):
    """The Resistor of an Rf, given as itself, as a Sizes record or as the path of a sizes file."""
    rf = sizes if isinstance(sizes, sizes_file.Rf) else sizes_file.of(sizes).rf
    resistance, capacitance = rppd(rf.w, rf.l, folder, res, temp)
    return Resistor(rf.segments, rf.segments * resistance, rf.segments * capacitance)
