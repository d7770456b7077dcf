"""The sizes file of a TIA, e.g. design/tia10/sizes.toml, read and checked in one place.

Lengths and widths are in um. Numbers keep the type they have in the file (an int where the file
writes 5, a float where it writes 5.0), so that the views written from them repeat the file.
"""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

STAGES = ("stage1", "replica", "stage2", "stage3")
STAGE_KEYS = ("l", "nmos_w", "pmos_w", "diode_w", "fingers")
PASSIVE_KEYS = {"rf": ("segments", "w", "l"), "c": ("w", "l"), "cf": ("w", "l")}
GROUPS = {name: STAGE_KEYS for name in STAGES} | PASSIVE_KEYS
COUNTS = ("fingers", "segments")


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Inverter:
    """One stage: nmos and pmos with a common gate, and a diode-connected pmos load.

    Widths are finger widths in um, and each device has the same number of fingers.
    """
    name: str
    l: float
    nmos_w: float
    pmos_w: float
    diode_w: float
    fingers: int


@dataclass(frozen=True)
class Rf:
    """The feedback resistor: equal rppd segments in series, each w x l um."""
    segments: int
    w: float
    l: float


@dataclass(frozen=True)
class Cmim:
    """A cap_cmim of w x l um."""
    w: float
    l: float


@dataclass(frozen=True)
class Sizes:
    """Every group of a sizes file, and the file it came from."""
    path: Path
    stage1: Inverter
    replica: Inverter
    stage2: Inverter
    stage3: Inverter
    rf: Rf
    c: Cmim
    cf: Cmim

    @property
    def stages(self):
        """The three stages of the amplifier, in signal order; the replica is not one of them."""
        return self.stage1, self.stage2, self.stage3


def _value(path, group, key, value):
    where = f"{path}: {group}.{key}"
    if value is None:
        raise SizesError(f"{where} is missing")
    if key in COUNTS:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizesError(f"{where} must be a whole number of at least 1, not {value!r}")
    elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SizesError(f"{where} must be a positive number of um, not {value!r}")
    return value


def read(path):
    """The Sizes of a file; SizesError names the file, and the group and key, of the first fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})")
    except UnicodeDecodeError as error:
        raise SizesError(f"{path}: cannot read the sizes file (not UTF-8: {error.reason} at byte {error.start})")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})")

    groups = {}
    for group, keys in GROUPS.items():
        table = data.get(group)
        if table is None:
            raise SizesError(f"{path}: table [{group}] is missing")
        if not isinstance(table, dict):
            raise SizesError(f"{path}: {group} must be a table [{group}], not {table!r}")
        groups[group] = {key: _value(path, group, key, table.get(key)) for key in keys}
        extra = set(table) - set(keys)
        if extra:
            raise SizesError(f"{path}: unknown key {group}.{sorted(extra)[0]}")
    extra = set(data) - set(GROUPS)
    if extra:
        raise SizesError(f"{path}: unknown table [{sorted(extra)[0]}]")

    stages = {name: Inverter(name, **groups[name]) for name in STAGES}
    return Sizes(path, **stages, rf=Rf(**groups["rf"]), c=Cmim(**groups["c"]), cf=Cmim(**groups["cf"]))


def of(sizes):
    """A Sizes record as it is, or the Sizes read from a path."""
    return sizes if isinstance(sizes, Sizes) else read(sizes)
