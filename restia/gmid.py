"""gm/ID tables of the sg13_lv devices: ngspice sweeps written as CSV, and interpolation in them."""
import math
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from numbers import Real
from pathlib import Path

import numpy as np

from restia.spice import KIT, SpiceError, kit_root, run_deck

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
WORK = ROOT / "build" / "tables"
GENERATOR = "restia tables (restia/gmid.py)"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTHS = (1.0, 2.0, 4.0)
DRAIN_VOLTAGES = (0.3, 0.6, 0.9, 1.2)
GATE_STEP = 0.024
GATE_STEPS = 55
FINGERS = 2

KEYS = ("temp", "l", "w", "vds", "vgs")
COLUMNS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdb", "sid", "sfl")
DERIVED = ("vgs", "gmid")
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "sid", "sfl")

# columns are written in uA, uS, fF and (pA)^2/Hz to keep the files small, and read back in SI units
SCALES = np.array([1e6, 1e6, 1e6, 1e15, 1e15, 1e15, 1e15, 1e24, 1e24])
UNITS = ("temp C, l um, w um per finger, vds V, vgs V, id uA/um, gm gds uS/um, cgg cgs cgd cdb fF/um, "
         "sid sfl pA^2/Hz/um, every column per um of total width")
HEADER_KEYS = ("generator", "kit", "device", "corner", "units", "temp_c", "l_um", "w_um", "vds_v", "vgs_v")
CHANGELOG_ENTRY = re.compile(r"^## (\[[^\]]+\].*?)\s*$", re.MULTILINE)


class TableError(Exception):
    pass


def gate_voltages(steps=GATE_STEPS):
    return [round(index * GATE_STEP, 6) for index in range(steps + 1)]


def kit_version():
    changelog = kit_root() / "CHANGELOG.md"
    try:
        text = changelog.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"the kit's version cannot be read from {changelog} ({error})")
    match = CHANGELOG_ENTRY.search(text)
    if not match:
        raise TableError(f"the kit's version cannot be read from {changelog} (no '## [version]' entry)")
    return f"{KIT} {match.group(1)}"


# sweeps

def instance(index):
    return f"xm{index + 1}"


def vectors(device, name):
    return [f"@n.{name}.n{device}[{value}]" for value in OPERATING_POINT]


def sweep_deck(device, corner, temp, length, widths, drain_voltages):
    # the pmos is swept with its source and bulk at ground, so both voltages go negative
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"* gm/ID sweep of {device}, mos_{corner}, {temp:g} C, L = {length:g} um",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "vd d 0 0",
        "vg g 0 0",
    ]
    for index, width in enumerate(widths):
        lines.append(f"{instance(index)} d g 0 0 {device} w={FINGERS * width:g}u l={length:g}u ng={FINGERS}")
    saved = [vector for index in range(len(widths)) for vector in vectors(device, instance(index))]
    lines += [
        ".control",
        f"save {' '.join(saved)}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vds in enumerate(drain_voltages):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"dc vg 0 {sign * GATE_STEP * GATE_STEPS:g} {sign * GATE_STEP:g}",
        ]
        lines += [f"wrdata sweep{index}_{finger}.txt {' '.join(vectors(device, instance(finger)))}"
                  for finger in range(len(widths))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, device, name="xm1"):
    """The rows of one wrdata file, as (|vgs|, operating-point values) in the order of OPERATING_POINT."""
    names = ["v-sweep"] + vectors(device, name)
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot be read ({error})")
    if not lines or lines[0].split() != names:
        raise SpiceError(f"{path}: the first line does not name the swept vectors")
    expected = gate_voltages()
    if len(lines) - 1 != len(expected):
        raise SpiceError(f"{path}: {len(lines) - 1} points, not {len(expected)}")
    rows = []
    for number_of_line, (line, vgs) in enumerate(zip(lines[1:], expected), start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}: line {number_of_line} is not a row of numbers")
        if len(values) != len(names):
            raise SpiceError(f"{path}: line {number_of_line} has {len(values)} values, not {len(names)}")
        if not all(map(math.isfinite, values)):
            raise SpiceError(f"{path}: line {number_of_line} holds a value that is not finite")
        if abs(abs(values[0]) - vgs) > 1e-9:
            raise SpiceError(f"{path}: line {number_of_line} is at {values[0]} V, not {vgs} V")
        rows.append((vgs, values[1:]))
    return rows


def table_rows(op, width):
    """Table columns in SI units per um of the instance's total width, from the PSP operating point, overlap
    added to the gate capacitances."""
    value = dict(zip(OPERATING_POINT, op))
    return [
        value["ids"] / width,
        value["gm"] / width,
        value["gds"] / width,
        (value["cgg"] + value["cgsol"] + value["cgdol"]) / width,
        (value["cgs"] + value["cgsol"]) / width,
        (value["cgd"] + value["cgdol"]) / width,
        value["cjd"] / width,
        value["sid"] / width,
        value["sfl"] / width,
    ]


def simulate(task):
    device, corner, temp, length, widths, drain_voltages, work = task
    folder = Path(work) / f"worker{os.getpid()}"
    run_deck(sweep_deck(device, corner, temp, length, widths, drain_voltages), folder, timeout=300)
    rows = []
    for (index, vds), (finger, width) in product(enumerate(drain_voltages), enumerate(widths)):
        for vgs, op in read_sweep(folder / f"sweep{index}_{finger}.txt", device, instance(finger)):
            rows.append((temp, length, width, vds, vgs, *table_rows(op, FINGERS * width)))
    return device, corner, rows


def chosen(name, values, grid):
    values = list(grid if values is None else values)
    unknown = [value for value in values if value not in grid]
    if unknown or not values:
        raise TableError(f"{name} {', '.join(map(str, unknown)) or '(none)'} not among "
                         f"{', '.join(map(str, grid))}")
    return sorted(set(values), key=list(grid).index)


def build(out=TABLES, work=WORK, jobs=None, devices=None, corners=None, temperatures=None,
          lengths=None, widths=None, drain_voltages=None):
    """Sweeps every chosen device, corner, temperature, length and finger width and writes one CSV per device
    and corner."""
    devices = chosen("device", devices, DEVICES)
    corners = chosen("corner", corners, CORNERS)
    temperatures = chosen("temperature", temperatures, TEMPERATURES)
    lengths = chosen("L", lengths, LENGTHS)
    widths = chosen("finger width", widths, WIDTHS)
    drain_voltages = chosen("VDS", drain_voltages, DRAIN_VOLTAGES)
    kit = kit_version()
    jobs = jobs or len(os.sched_getaffinity(0))

    for folder in Path(work).glob("worker*"):
        shutil.rmtree(folder)
    tasks = [(device, corner, temp, length, widths, drain_voltages, str(work))
             for device, corner, temp, length in product(devices, corners, temperatures, lengths)]
    found = {(device, corner): [] for device, corner in product(devices, corners)}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for device, corner, rows in pool.map(simulate, tasks):
            found[device, corner] += rows

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for (device, corner), rows in found.items():
        header = {
            "generator": GENERATOR,
            "kit": kit,
            "device": f"{device}, two fingers of width w sharing one drain (ng = {FINGERS}, total width "
                      f"{FINGERS} w), kit defaults otherwise",
            "corner": f"mos_{corner} of cornerMOSlv.lib",
            "units": UNITS,
            "temp_c": " ".join(f"{value:g}" for value in temperatures),
            "l_um": " ".join(f"{value:g}" for value in lengths),
            "w_um": " ".join(f"{value:g}" for value in widths),
            "vds_v": " ".join(f"{value:g}" for value in drain_voltages),
            "vgs_v": " ".join(f"{value:g}" for value in gate_voltages()),
            "notes": "cgg, cgs and cgd include the overlap (cgsol, cgdol), cdb is the drain junction (cjd), "
                     "sid is the thermal drain noise, sfl the flicker noise at 1 Hz",
        }
        if device.endswith("pmos"):
            header["pmos"] = "vgs and vds are VSG and VSD, id flows from source to drain"
        lines = [f"# {key}: {value}" for key, value in header.items()]
        lines.append(",".join(KEYS + COLUMNS))
        for row in sorted(rows):
            keys, values = row[:len(KEYS)], row[len(KEYS):]
            lines.append(",".join([f"{key:g}" for key in keys] +
                                  [f"{value:.4g}" for value in np.array(values) * SCALES]))
        path = out / f"{device}_{corner}.csv"
        partial = path.with_suffix(".tmp")
        partial.write_text("\n".join(lines) + "\n")
        partial.replace(path)
        written.append(path)
    return written


# lookup

def grid_of(text, path, key):
    try:
        values = np.array([float(field) for field in text.split()])
    except ValueError:
        raise TableError(f"{path}: header line {key} is not a list of numbers")
    if not len(values) or np.any(np.diff(values) <= 0):
        raise TableError(f"{path}: header line {key} is not a rising list of numbers")
    return values


def bracket(grid, value, name, unit, path):
    """Neighbouring grid points of value and their weights; value must lie within the grid."""
    if not isinstance(value, Real) or not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not a number")
    span = max(grid[-1] - grid[0], 1.0) * 1e-9
    if value < grid[0] - span or value > grid[-1] + span:
        raise TableError(f"{name} = {value:g} {unit} is outside the table ({grid[0]:g} to {grid[-1]:g} {unit}) "
                         f"of {path}")
    upper = int(np.searchsorted(grid, value - span))
    if abs(grid[upper] - value) <= span:
        return [(upper, 1.0)]
    lower = upper - 1
    weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


class Table:
    def __init__(self, path, header, temperatures, lengths, widths, drain_voltages, gate, data):
        self.path = path
        self.header = header
        self.temperatures = temperatures
        self.lengths = lengths
        self.widths = widths
        self.drain_voltages = drain_voltages
        self.gate = gate
        self.data = data

    @classmethod
    def read(cls, path, device, corner):
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise TableError(f"no table of {device} at corner {corner}: {path} is missing") from None
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: cannot be read ({error})")

        header, index = {}, 0
        while index < len(lines) and lines[index].startswith("#"):
            key, _, value = lines[index][1:].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        for key in HEADER_KEYS:
            if key not in header:
                raise TableError(f"{path}: header line {key} is missing")
        held_device, held_corner = (re.split(r"[,\s]", header[key])[0] for key in ("device", "corner"))
        if held_device != device:
            raise TableError(f"{path}: holds {held_device!r}, not {device}")
        if held_corner != f"mos_{corner}":
            raise TableError(f"{path}: holds corner {held_corner!r}, not mos_{corner}")
        if header["units"] != UNITS:
            raise TableError(f"{path}: header line units is not {UNITS!r}")
        grids = [grid_of(header[key], path, key) for key in ("temp_c", "l_um", "w_um", "vds_v", "vgs_v")]

        names = lines[index].split(",") if index < len(lines) else []
        for name in KEYS + COLUMNS:
            if name not in names:
                raise TableError(f"{path}: column {name} is missing")
        if tuple(names) != KEYS + COLUMNS:
            raise TableError(f"{path}: line {index + 1} must be {','.join(KEYS + COLUMNS)}")

        shape = tuple(map(len, grids))
        points = list(product(*grids))
        body = lines[index + 1:]
        if len(body) < len(points):
            raise TableError(f"{path}: {len(body)} of {len(points)} rows, the file is truncated")
        if len(body) > len(points):
            raise TableError(f"{path}: {len(body)} rows, more than the {len(points)} of its header")
        values = np.empty((len(points), len(COLUMNS)))
        for row, (line, point) in enumerate(zip(body, points)):
            line_number = index + 2 + row
            fields = line.split(",")
            if len(fields) != len(names):
                raise TableError(f"{path}: line {line_number} has {len(fields)} fields, not {len(names)}")
            numbers = []
            for name, field in zip(names, fields):
                try:
                    numbers.append(float(field))
                except ValueError:
                    numbers.append(math.nan)
                if not math.isfinite(numbers[-1]):
                    raise TableError(f"{path}: line {line_number}: {field!r} in column {name} is not a number")
            if any(abs(found - wanted) > 1e-9 for found, wanted in zip(numbers, point)):
                where = ", ".join(f"{key} {value:g}" for key, value in zip(KEYS, point))
                raise TableError(f"{path}: line {line_number} is not at {where}")
            if numbers[len(KEYS)] <= 0:
                raise TableError(f"{path}: line {line_number}: id must be positive")
            values[row] = numbers[len(KEYS):]
        values /= SCALES
        return cls(path, header, *grids, values.reshape(shape + (len(COLUMNS),)))

    def point(self, curve, column, weights):
        if column == "vgs":
            samples = self.gate
        elif column == "gmid":
            samples = curve[:, COLUMNS.index("gm")] / curve[:, COLUMNS.index("id")]
        else:
            samples = curve[:, COLUMNS.index(column)]
        return sum(weight * samples[index] for index, weight in weights)

    def inverse(self, curve, gmid, where):
        """Weights on the gate grid at which the curve's gm/ID equals gmid.

        gm/ID falls with VGS from its peak in weak inversion, so only the tail of the curve over which it
        falls strictly is searched, and linear interpolation of VGS in gm/ID there is unique.
        """
        ratio = curve[:, COLUMNS.index("gm")] / curve[:, COLUMNS.index("id")]
        rising = np.nonzero(np.diff(ratio) >= 0)[0]
        start = int(rising[-1]) + 1 if len(rising) else 0
        top, bottom = ratio[start], ratio[-1]
        if not (bottom <= gmid <= top):
            raise TableError(f"gm/ID = {gmid:g} /V is outside the table at {where} ({bottom:.4g} to {top:.4g} /V) "
                             f"of {self.path}")
        upper = start + int(np.nonzero(ratio[start:] <= gmid)[0][0])
        if upper == start or ratio[upper] == gmid:
            return [(upper, 1.0)]
        weight = (ratio[upper - 1] - gmid) / (ratio[upper - 1] - ratio[upper])
        return [(upper - 1, 1.0 - weight), (upper, weight)]

    def value(self, column, *, l, w, vds, temp, gmid=None, vgs=None):
        if column not in COLUMNS + DERIVED:
            raise TableError(f"unknown column {column!r}; the tables have {', '.join(COLUMNS + DERIVED)}")
        if (gmid is None) == (vgs is None):
            raise TableError("give exactly one of gm/ID and VGS")
        if gmid is not None and (not isinstance(gmid, Real) or not math.isfinite(gmid)):
            raise TableError(f"gm/ID = {gmid!r} is not a number")
        temps = bracket(self.temperatures, temp, "temperature", "C", self.path)
        lengths = bracket(self.lengths, l, "L", "um", self.path)
        widths = bracket(self.widths, w, "finger width w", "um", self.path)
        drains = bracket(self.drain_voltages, vds, "VDS", "V", self.path)
        gate = None if vgs is None else bracket(self.gate, vgs, "VGS", "V", self.path)
        total = 0.0
        for (it, wt), (il, wl), (iw, ww), (iv, wv) in product(temps, lengths, widths, drains):
            curve = self.data[it, il, iw, iv]
            if gate is None:
                where = (f"L = {self.lengths[il]:g} um, w = {self.widths[iw]:g} um, "
                         f"VDS = {self.drain_voltages[iv]:g} V, {self.temperatures[it]:g} C")
                weights = self.inverse(curve, gmid, where)
            else:
                weights = gate
            total += wt * wl * ww * wv * self.point(curve, column, weights)
        return float(total)


_loaded = {}


def load(device, corner, folder=TABLES):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables have {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables have {', '.join(CORNERS)}")
    path = Path(folder) / f"{device}_{corner}.csv"
    try:
        stamp = path.stat()
    except OSError:
        return Table.read(path, device, corner)
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in _loaded:
        _loaded[key] = Table.read(path, device, corner)
    return _loaded[key]


def lookup(device, corner, column, *, l, w, vds, temp, gmid=None, vgs=None, folder=TABLES):
    """One column of the table, in SI units per um of total width, interpolated at gm/ID (or VGS), L and
    finger width w in um, VDS in V and temperature in C.

    Interpolation is linear in VGS along each curve and linear between the table's neighbouring
    temperatures, lengths, finger widths and drain voltages. For the pmos, vgs and vds are VSG and VSD.
    """
    return load(device, corner, folder).value(column, l=l, w=w, vds=vds, temp=temp, gmid=gmid, vgs=vgs)
