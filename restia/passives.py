"""Resistance and substrate capacitance of rppd segments, from one short ngspice run of the kit's model."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def read_rf(path):
    """Segment count, width and length in um of [rf] in a sizes file."""
    try:
        rf = tomllib.loads(Path(path).read_text())["rf"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PassiveError(f"{path}: no [rf] can be read ({error})")
    segments = rf.get("segments")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise PassiveError(f"{path}: [rf] segments is {segments!r}, not a whole number of at least 1")
    for key in ("w", "l"):
        value = rf.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PassiveError(f"{path}: [rf] {key} is {value!r}, not a positive number")
    return segments, float(rf["w"]), float(rf["l"])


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
    segments, w, l = read_rf(sizes)
    resistance, capacitance = rppd(w, l, folder, res, temp)
    return Resistor(segments, segments * resistance, segments * capacitance)
