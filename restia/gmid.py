"""gm/ID tables of the sg13_lv devices: ngspice sweeps written as CSV, and interpolation in them."""
import gzip
import math
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from numbers import Real
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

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

# the curves bend most near threshold and at the edge of saturation, so the steps are finest there;
# every gate voltage is a point of the 60 mV sweep
GATE_STEP = 0.06
GATE_STEPS = 22
GATE_VOLTAGES = (0.0, 0.12, 0.24, 0.3, 0.36, 0.42, 0.48, 0.54, 0.6, 0.66, 0.72, 0.78, 0.84, 0.9, 0.96,
                 1.08, 1.2, 1.32)
DRAIN_VOLTAGES = (0.06, 0.12, 0.18, 0.24, 0.3, 0.36, 0.42, 0.48, 0.54, 0.6, 0.66, 0.72, 0.84, 0.96, 1.08,
                  1.2, 1.32)
FINGERS = 2

KEYS = ("temp", "l", "w", "vds", "vgs")
COLUMNS = ("id", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cdb", "sid", "sfl")
DERIVED = ("vgs", "gmid")
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd", "sid", "sfl")

# columns that carry the gate-drain overlap once (cgg carries both overlaps), and the drain junction
OVERLAPS = {"cgg": 2, "cgd": 1, "cdg": 1, "cdd": 1}
JUNCTION = "cdb"

# columns are written in uA, uS, fF and (pA)^2/Hz to keep the files small, and read back in SI units
SCALES = np.array([1e6, 1e6, 1e6, 1e15, 1e15, 1e15, 1e15, 1e15, 1e24, 1e24])
UNITS = ("temp C, l um, w um per finger, vds V, vgs V, id uA/um, gm gds uS/um, cgg cgd cdg cdd cdb fF/um, "
         "sid sfl pA^2/Hz/um, every column per um of total width")
HEADER_KEYS = ("generator", "kit", "device", "corner", "units", "temp_c", "l_um", "w_um", "vds_v", "vgs_v")
FINGER_KEYS = ("temp", "l", "w", "vds", "overlap", "junction")
FINGER_UNITS = ("temp C, l um, w um per finger, vds V, overlap fF/um, junction 1; per um of total width at ng fingers, "
                "cgd cdg cdd gain overlap (2/ng - 1) and cgg twice that, and cdb of an odd ng is times "
                "1 + junction/ng")
# the finger-count terms must not move with bias by more than this share of their value
FINGER_SPREAD = 0.01
CHANGELOG_ENTRY = re.compile(r"^## (\[[^\]]+\].*?)\s*$", re.MULTILINE)


class TableError(Exception):
    pass


def gate_voltages(steps=GATE_STEPS):
    return [round(index * GATE_STEP, 6) for index in range(steps + 1)]


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.csv.gz"


def fingers_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}_fingers.csv"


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
    """Two fingers of each width, and one finger of each width beside them for the finger-count terms."""
    # the pmos is swept with its source and bulk at ground, so both voltages go negative
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"* gm/ID sweep of {device}, mos_{corner}, {temp:g} C, L = {length:g} um",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "vd d 0 0",
        "vg g 0 0",
    ]
    count = len(widths)
    for index, width in enumerate(widths):
        lines.append(f"{instance(index)} d g 0 0 {device} w={FINGERS * width:g}u l={length:g}u ng={FINGERS}")
    for index, width in enumerate(widths):
        lines.append(f"{instance(count + index)} d g 0 0 {device} w={width:g}u l={length:g}u ng=1")
    saved = [vector for index in range(2 * count) for vector in vectors(device, instance(index))]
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
                  for finger in range(2 * count)]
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
    """Table columns in SI units per um of the instance's total width, from the PSP operating point.

    PSP reports the overlaps apart, so cgsol and cgdol are added to the gate row, and cgdol to the
    drain row's coupling to the gate and its own capacitance. The drain junction stays apart in cdb.
    """
    value = dict(zip(OPERATING_POINT, op))
    return [
        value["ids"] / width,
        value["gm"] / width,
        value["gds"] / width,
        (value["cgg"] + value["cgsol"] + value["cgdol"]) / width,
        (value["cgd"] + value["cgdol"]) / width,
        (value["cdg"] + value["cgdol"]) / width,
        (value["cdd"] + value["cgdol"]) / width,
        value["cjd"] / width,
        value["sid"] / width,
        value["sfl"] / width,
    ]


def finger_terms(two, one, where):
    """Overlap per um that one finger has beyond two, and its drain junction's excess ratio.

    two and one are arrays of table columns over the gate voltages of one drain voltage. The overlap
    must hold at every bias and the junction, which sees only the drain, at every gate voltage, or a
    finger count other than two cannot be read from the tables.
    """
    two, one = np.asarray(two, dtype=float), np.asarray(one, dtype=float)
    if not (np.all(np.isfinite(two)) and np.all(np.isfinite(one))):
        raise TableError(f"{where}: a column of the finger sweep is not a finite number")
    shares = np.concatenate([(one[:, COLUMNS.index(column)] - two[:, COLUMNS.index(column)]) / sides
                             for column, sides in OVERLAPS.items()])
    overlap = float(np.median(shares))
    bottoms = two[:, COLUMNS.index(JUNCTION)]
    if not np.all(bottoms > 0):
        raise TableError(f"{where}: two fingers have no drain junction ({JUNCTION} {np.min(bottoms):.4g} F "
                         f"at its least over the gate)")
    ratios = one[:, COLUMNS.index(JUNCTION)] / bottoms - 1
    junction = float(np.median(ratios))
    if not overlap > 0:
        raise TableError(f"{where}: one finger has no overlap beyond two ({overlap:.4g} F/um, "
                         f"{np.min(shares):.4g} to {np.max(shares):.4g} F/um over the bias)")
    if np.max(np.abs(shares - overlap)) > FINGER_SPREAD * overlap:
        raise TableError(f"{where}: the overlap of one finger beyond two moves with bias "
                         f"({np.min(shares):.4g} to {np.max(shares):.4g} F/um)")
    if not junction > 0:
        raise TableError(f"{where}: the drain junction of one finger is not larger than two's "
                         f"(ratio less one {junction:.4g}, {np.min(ratios):.4g} to {np.max(ratios):.4g} "
                         f"over the gate)")
    if np.max(np.abs(ratios - junction)) > FINGER_SPREAD * junction:
        raise TableError(f"{where}: the drain junction of one finger against two moves with the gate "
                         f"({np.min(ratios):.4g} to {np.max(ratios):.4g})")
    return overlap, junction


def simulate(task):
    device, corner, temp, length, widths, drain_voltages, work = task
    folder = Path(work) / f"worker{os.getpid()}"
    run_deck(sweep_deck(device, corner, temp, length, widths, drain_voltages), folder, timeout=300)
    wanted = set(GATE_VOLTAGES)
    rows, terms = [], []
    for (finger, width), (index, vds) in product(enumerate(widths), enumerate(drain_voltages)):
        two, one = [], []
        pairs = zip(read_sweep(folder / f"sweep{index}_{finger}.txt", device, instance(finger)),
                    read_sweep(folder / f"sweep{index}_{len(widths) + finger}.txt", device,
                               instance(len(widths) + finger)))
        for (vgs, op), (_, single) in pairs:
            values = table_rows(op, FINGERS * width)
            two.append(values)
            one.append(table_rows(single, width))
            if vgs in wanted:
                rows.append((temp, length, width, vds, vgs, *values))
        where = f"{device}, mos_{corner}, {temp:g} C, L = {length:g} um, w = {width:g} um, VDS = {vds:g} V"
        terms.append((temp, length, width, vds, *finger_terms(two, one, where)))
    return device, corner, rows, terms


def chosen(name, values, grid):
    values = list(grid if values is None else values)
    unknown = [value for value in values if value not in grid]
    if unknown or not values:
        raise TableError(f"{name} {', '.join(map(str, unknown)) or '(none)'} not among "
                         f"{', '.join(map(str, grid))}")
    return sorted(set(values), key=list(grid).index)


def write_gzip(path, text):
    """gzip without a time stamp or a name, so that the same table gives the same bytes."""
    partial = path.with_name(path.name + ".tmp")
    with open(partial, "wb") as raw, gzip.GzipFile(filename="", mode="wb", fileobj=raw, mtime=0,
                                                    compresslevel=9) as packed:
        packed.write(text.encode())
    partial.replace(path)


def build(out=TABLES, work=WORK, jobs=None, devices=None, corners=None, temperatures=None,
          lengths=None, widths=None, drain_voltages=None):
    """Sweeps every chosen device, corner, temperature, length and finger width and writes, per device and
    corner, the table and its finger-count terms."""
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
    found = {(device, corner): ([], []) for device, corner in product(devices, corners)}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for device, corner, rows, terms in pool.map(simulate, tasks):
            found[device, corner][0].extend(rows)
            found[device, corner][1].extend(terms)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for (device, corner), (rows, terms) in found.items():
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
            "vgs_v": " ".join(f"{value:g}" for value in GATE_VOLTAGES),
            "notes": "cgg and cgd include the overlaps (cgsol, cgdol), cdg and cdd are the drain row's "
                     "coupling to the gate and its own capacitance with cgdol added, cdb is the drain "
                     "junction (cjd), sid is the thermal drain noise, sfl the flicker noise at 1 Hz; "
                     f"other finger counts follow from {fingers_path('', device, corner).name}",
        }
        if device.endswith("pmos"):
            header["pmos"] = "vgs and vds are VSG and VSD, id flows from source to drain"
        lines = [f"# {key}: {value}" for key, value in header.items()]
        lines.append(",".join(KEYS + COLUMNS))
        for row in sorted(rows):
            keys, values = row[:len(KEYS)], row[len(KEYS):]
            lines.append(",".join([f"{key:g}" for key in keys] +
                                  [f"{value:.4g}" for value in np.array(values) * SCALES]))
        path = table_path(out, device, corner)
        write_gzip(path, "\n".join(lines) + "\n")
        written.append(path)

        header = {
            "generator": GENERATOR,
            "kit": kit,
            "device": f"{device}, one finger of width w against two, kit defaults otherwise",
            "corner": f"mos_{corner} of cornerMOSlv.lib",
            "units": FINGER_UNITS,
        }
        lines = [f"# {key}: {value}" for key, value in header.items()]
        lines.append(",".join(FINGER_KEYS))
        for temp, length, width, vds, overlap, junction in sorted(terms):
            lines.append(f"{temp:g},{length:g},{width:g},{vds:g},{overlap * 1e15:.4g},{junction:.4g}")
        path = fingers_path(out, device, corner)
        partial = path.with_name(path.name + ".tmp")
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


def tolerance(grid):
    return max(grid[-1] - grid[0], 1.0) * 1e-9


def inside(grid, value, name, unit, path):
    if not isinstance(value, Real) or not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not a number")
    span = tolerance(grid)
    if value < grid[0] - span or value > grid[-1] + span:
        raise TableError(f"{name} = {value:.12g} {unit} is outside the table ({grid[0]:g} to {grid[-1]:g} {unit}) "
                         f"of {path}")
    return float(min(max(value, grid[0]), grid[-1]))


def inside_all(grid, values, name, unit, path):
    """inside() over an array: the first value that is not a number or lies outside stops the lookup."""
    values = np.asarray(values, dtype=float)
    span = tolerance(grid)
    bad = ~np.isfinite(values) | (values < grid[0] - span) | (values > grid[-1] + span)
    if bad.any():
        inside(grid, float(values.flat[int(np.argmax(bad.ravel()))]), name, unit, path)
    return np.clip(values, grid[0], grid[-1])


def bracket(grid, value, name, unit, path):
    """Neighbouring grid points of value and their weights; value must lie within the grid."""
    value = inside(grid, value, name, unit, path)
    span = tolerance(grid)
    upper = int(np.searchsorted(grid, value - span))
    if abs(grid[upper] - value) <= span:
        return [(upper, 1.0)]
    lower = upper - 1
    weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


def on_grid(grid, value, name, unit, path):
    """Index of a grid point; lengths and finger widths are read only where they were swept."""
    if not isinstance(value, Real) or not math.isfinite(value):
        raise TableError(f"{name} = {value!r} is not a number")
    found = np.nonzero(np.abs(grid - value) <= tolerance(grid))[0]
    if not len(found):
        raise TableError(f"{name} = {value:.12g} {unit} is not among the tables' "
                         f"{' '.join(f'{point:g}' for point in grid)} {unit} of {path}")
    return int(found[0])


def read_lines(path, device, corner, what):
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as packed:
                return packed.read().splitlines()
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"no {what} of {device} at corner {corner}: {path} is missing") from None
    except (OSError, EOFError, UnicodeDecodeError, gzip.BadGzipFile) as error:
        raise TableError(f"{path}: cannot be read ({error})")


def read_header(lines, path, keys):
    header, index = {}, 0
    while index < len(lines) and lines[index].startswith("#"):
        key, _, value = lines[index][1:].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    for key in keys:
        if key not in header:
            raise TableError(f"{path}: header line {key} is missing")
    return header, index


def check_names(header, path, device, corner):
    held_device, held_corner = (re.split(r"[,\s]", header[key])[0] for key in ("device", "corner"))
    if held_device != device:
        raise TableError(f"{path}: holds {held_device!r}, not {device}")
    if held_corner != f"mos_{corner}":
        raise TableError(f"{path}: holds corner {held_corner!r}, not mos_{corner}")


def read_numbers(line, line_number, names, path):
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
    return numbers


class Table:
    def __init__(self, path, header, temperatures, lengths, widths, drain_voltages, gate, data, fingers):
        self.path = path
        self.header = header
        self.temperatures = temperatures
        self.lengths = lengths
        self.widths = widths
        self.drain_voltages = drain_voltages
        self.gate = gate
        self.data = data
        # (overlap in F/um, junction) by temperature, length, width and drain voltage index
        self.fingers = fingers
        self.splines = {}

    @classmethod
    def read(cls, path, device, corner, fingers=None):
        path = Path(path)
        lines = read_lines(path, device, corner, "table")
        header, index = read_header(lines, path, HEADER_KEYS)
        check_names(header, path, device, corner)
        if header["units"] != UNITS:
            raise TableError(f"{path}: header line units is not {UNITS!r}")
        grids = [grid_of(header[key], path, key) for key in ("temp_c", "l_um", "w_um", "vds_v", "vgs_v")]
        if len(grids[3]) < 4 or len(grids[4]) < 4:
            raise TableError(f"{path}: a cubic needs at least four drain and four gate voltages")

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
            numbers = read_numbers(line, line_number, names, path)
            if any(abs(found - wanted) > 1e-9 for found, wanted in zip(numbers, point)):
                where = ", ".join(f"{key} {value:g}" for key, value in zip(KEYS, point))
                raise TableError(f"{path}: line {line_number} is not at {where}")
            if numbers[len(KEYS)] <= 0:
                raise TableError(f"{path}: line {line_number}: id must be positive")
            values[row] = numbers[len(KEYS):]
        values /= SCALES

        fingers = fingers_path(path.parent, device, corner) if fingers is None else Path(fingers)
        terms = read_fingers(fingers, device, corner, grids[:4])
        table = cls(path, header, *grids, values.reshape(shape + (len(COLUMNS),)), terms)
        for it, il, iw, iv in product(*map(range, shape[:4])):
            for column in COLUMNS:
                table.logarithms(it, il, iw, iv, column)
        return table

    def spline(self, it, il, iw, column):
        key = (it, il, iw, column)
        if key not in self.splines:
            logs = np.array([self.logarithms(it, il, iw, iv, column) for iv in range(len(self.drain_voltages))])
            self.splines[key] = RectBivariateSpline(self.drain_voltages, self.gate, logs, kx=3, ky=3)
        return self.splines[key]

    def logarithms(self, it, il, iw, iv, column):
        """Logarithm of one curve, in which every column is interpolated.

        Gate-induced drain leakage makes gm negative at the lowest gate voltages of an off device. Such
        leading points are continued from the two above them, where the device conducts, so that the
        spline does not ring; the file keeps the simulated value.
        """
        samples = self.data[it, il, iw, iv, :, COLUMNS.index(column)]
        positive = samples > 0
        first = int(np.argmax(positive))
        if not positive.any() or not positive[first:].all() or first > len(samples) - 3:
            where = (f"{column} at L = {self.lengths[il]:g} um, w = {self.widths[iw]:g} um, "
                     f"VDS = {self.drain_voltages[iv]:g} V, {self.temperatures[it]:g} C")
            raise TableError(f"{self.path}: {where} is not positive above its lowest gate voltages")
        logs = np.log(np.where(positive, samples, 1.0))
        slope = (logs[first + 1] - logs[first]) / (self.gate[first + 1] - self.gate[first])
        for index in range(first):
            logs[index] = logs[first] + slope * (self.gate[index] - self.gate[first])
        return logs

    def curve(self, it, il, iw, column, vds, vgs):
        return float(np.exp(self.spline(it, il, iw, column).ev(vds, vgs)))

    def point(self, it, il, iw, column, vds, vgs, fingers):
        if column == "vgs":
            return vgs
        if column == "gmid":
            return self.curve(it, il, iw, "gm", vds, vgs) / self.curve(it, il, iw, "id", vds, vgs)
        value = self.curve(it, il, iw, column, vds, vgs)
        if fingers == FINGERS:
            return value
        terms = self.fingers[it, il, iw]
        overlap, junction = (float(np.interp(vds, self.drain_voltages, terms[:, part])) for part in (0, 1))
        if column in OVERLAPS:
            value += OVERLAPS[column] * overlap * (FINGERS / fingers - 1)
        if column == JUNCTION and fingers % 2:
            value *= 1 + junction / fingers
        return value

    def inverse(self, it, il, iw, vds, gmid, where):
        """The VGS at which the curve's gm/ID equals gmid.

        gm/ID falls with VGS from its peak in weak inversion, so only the tail of the curve over which it
        falls strictly is searched, and there the root is unique.
        """
        def ratio(vgs):
            return self.point(it, il, iw, "gmid", vds, vgs, FINGERS)

        dense = np.linspace(self.gate[0], self.gate[-1], 1 + 1000 * (len(self.gate) - 1))
        ratios = np.array([ratio(vgs) for vgs in dense])
        rising = np.nonzero(np.diff(ratios) >= 0)[0]
        start = int(rising[-1]) + 1 if len(rising) else 0
        top, bottom = ratios[start], ratios[-1]
        if not (bottom <= gmid <= top):
            raise TableError(f"gm/ID = {gmid:g} /V is outside the table at {where} ({bottom:.4g} to {top:.4g} /V) "
                             f"of {self.path}")
        upper = start + int(np.nonzero(ratios[start:] <= gmid)[0][0])
        if upper == start or ratios[upper] == gmid:
            return float(dense[upper])
        return float(brentq(lambda vgs: ratio(vgs) - gmid, dense[upper - 1], dense[upper], xtol=1e-12))

    def points(self, it, il, iw, column, vds, vgs, fingers):
        """point() over arrays of VDS and VGS."""
        value = np.exp(self.spline(it, il, iw, column).ev(vds, vgs))
        if fingers == FINGERS:
            return value
        terms = self.fingers[it, il, iw]
        overlap, junction = (np.interp(vds, self.drain_voltages, terms[:, part]) for part in (0, 1))
        if column in OVERLAPS:
            value = value + OVERLAPS[column] * overlap * (FINGERS / fingers - 1)
        if column == JUNCTION and fingers % 2:
            value = value * (1 + junction / fingers)
        return value

    def place(self, l, w, temp, fingers):
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"a finger count of {fingers!r} is not a whole number of at least 1")
        temps = bracket(self.temperatures, temp, "temperature", "C", self.path)
        il = on_grid(self.lengths, l, "L", "um", self.path)
        iw = on_grid(self.widths, w, "finger width w", "um", self.path)
        return temps, il, iw

    def values(self, column, *, l, w, vds, vgs, temp, fingers=FINGERS):
        """value() at arrays of VDS and VGS, for one L, finger width, temperature and finger count."""
        if column not in COLUMNS:
            raise TableError(f"unknown column {column!r}; arrays are read of {', '.join(COLUMNS)}")
        temps, il, iw = self.place(l, w, temp, fingers)
        vds = inside_all(self.drain_voltages, vds, "VDS", "V", self.path)
        vgs = inside_all(self.gate, vgs, "VGS", "V", self.path)
        vds, vgs = np.broadcast_arrays(vds, vgs)
        total = np.zeros(vds.shape)
        for it, weight in temps:
            total += weight * self.points(it, il, iw, column, vds, vgs, fingers)
        return total

    def drain_current(self, *, l, w, vds, vgs, temp):
        """id per um at arrays of VDS and VGS, with its slopes in VDS and VGS from the same spline."""
        temps, il, iw = self.place(l, w, temp, FINGERS)
        vds = inside_all(self.drain_voltages, vds, "VDS", "V", self.path)
        vgs = inside_all(self.gate, vgs, "VGS", "V", self.path)
        vds, vgs = np.broadcast_arrays(vds, vgs)
        current, by_drain, by_gate = (np.zeros(vds.shape) for _ in range(3))
        for it, weight in temps:
            spline = self.spline(it, il, iw, "id")
            value = weight * np.exp(spline.ev(vds, vgs))
            current += value
            by_drain += value * spline.ev(vds, vgs, dx=1)
            by_gate += value * spline.ev(vds, vgs, dy=1)
        return current, by_drain, by_gate

    def value(self, column, *, l, w, vds, temp, gmid=None, vgs=None, fingers=FINGERS):
        if column not in COLUMNS + DERIVED:
            raise TableError(f"unknown column {column!r}; the tables have {', '.join(COLUMNS + DERIVED)}")
        if (gmid is None) == (vgs is None):
            raise TableError("give exactly one of gm/ID and VGS")
        if gmid is not None and (not isinstance(gmid, Real) or not math.isfinite(gmid)):
            raise TableError(f"gm/ID = {gmid!r} is not a number")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"a finger count of {fingers!r} is not a whole number of at least 1")
        temps = bracket(self.temperatures, temp, "temperature", "C", self.path)
        il = on_grid(self.lengths, l, "L", "um", self.path)
        iw = on_grid(self.widths, w, "finger width w", "um", self.path)
        vds = inside(self.drain_voltages, vds, "VDS", "V", self.path)
        if vgs is not None:
            vgs = inside(self.gate, vgs, "VGS", "V", self.path)
        total = 0.0
        for it, weight in temps:
            at = vgs
            if at is None:
                where = (f"L = {self.lengths[il]:g} um, w = {self.widths[iw]:g} um, "
                         f"VDS = {vds:g} V, {self.temperatures[it]:g} C")
                at = self.inverse(it, il, iw, vds, gmid, where)
            total += weight * self.point(it, il, iw, column, vds, at, fingers)
        return float(total)


def read_fingers(path, device, corner, grids):
    """Finger-count terms of a table, by temperature, length, width and drain voltage index."""
    lines = read_lines(Path(path), device, corner, "finger-count terms")
    header, index = read_header(lines, path, ("generator", "kit", "device", "corner", "units"))
    check_names(header, path, device, corner)
    if header["units"] != FINGER_UNITS:
        raise TableError(f"{path}: header line units is not {FINGER_UNITS!r}")
    if index >= len(lines) or tuple(lines[index].split(",")) != FINGER_KEYS:
        raise TableError(f"{path}: line {index + 1} must be {','.join(FINGER_KEYS)}")
    points = list(product(*grids))
    body = lines[index + 1:]
    if len(body) != len(points):
        raise TableError(f"{path}: {len(body)} rows, not the {len(points)} of its table")
    terms = np.empty((len(points), 2))
    for row, (line, point) in enumerate(zip(body, points)):
        line_number = index + 2 + row
        numbers = read_numbers(line, line_number, FINGER_KEYS, path)
        if any(abs(found - wanted) > 1e-9 for found, wanted in zip(numbers, point)):
            where = ", ".join(f"{key} {value:g}" for key, value in zip(FINGER_KEYS, point))
            raise TableError(f"{path}: line {line_number} is not at {where}")
        if not (numbers[4] > 0 and numbers[5] > 0):
            raise TableError(f"{path}: line {line_number}: overlap and junction must be positive")
        terms[row] = (numbers[4] * 1e-15, numbers[5])
    return terms.reshape(tuple(map(len, grids)) + (2,))


_loaded = {}


def load(device, corner, folder=TABLES):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables have {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables have {', '.join(CORNERS)}")
    path = table_path(folder, device, corner)
    companion = fingers_path(folder, device, corner)
    try:
        stamps = [(str(file.resolve()), file.stat().st_mtime_ns, file.stat().st_size) for file in (path, companion)]
    except OSError:
        return Table.read(path, device, corner)
    key = tuple(stamps)
    if key not in _loaded:
        _loaded[key] = Table.read(path, device, corner)
    return _loaded[key]


def lookup(device, corner, column, *, l, w, vds, temp, gmid=None, vgs=None, fingers=FINGERS, folder=TABLES):
    """One column of the table, in SI units per um of total width, at gm/ID (or VGS), L and finger width w
    in um, VDS in V, temperature in C and a finger count.

    Each column is a bicubic spline of its logarithm over VDS and VGS, and linear between the table's
    neighbouring temperatures. L and w must be among the table's own. For the pmos, vgs and vds are VSG
    and VSD.
    """
    return load(device, corner, folder).value(column, l=l, w=w, vds=vds, temp=temp, gmid=gmid, vgs=vgs,
                                              fingers=fingers)
