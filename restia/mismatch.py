"""Mismatch of a unit finger from the kit's mismatch models, and the offset of out against ref that it gives."""
import csv
import io
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from restia import bias, gmid, sizes
from restia.spice import SpiceError, parse_figures, run_deck

TABLE = gmid.TABLES / "mismatch.csv"
WORK = gmid.ROOT / "build" / "mismatch"
GENERATOR = "restia mismatch (restia/mismatch.py)"

DEVICES = gmid.DEVICES
LENGTHS = gmid.LENGTHS
WIDTHS = gmid.WIDTHS
SAMPLES = 1000
SEED = 2801
TEMPERATURE = 27

# two gate voltages in strong inversion, and the drain voltage, all as magnitudes
GATE_VOLTAGES = (0.7, 1.0)
DRAIN_VOLTAGE = 0.6
CHUNK = 40

METHOD = (f"drain current of every sample against the nominal finger at |VGS| = {GATE_VOLTAGES[0]:g} and "
          f"{GATE_VOLTAGES[1]:g} V, |VDS| = {DRAIN_VOLTAGE:g} V; ln(I/I0) = ln(1 + dbeta) - (gm/I0) dVT at "
          f"both points solved for dVT and dbeta")
HEADER_KEYS = ("generator", "kit", "corner", "seed", "samples", "method", "units")
UNITS = "l um, w um per finger (ng = 1), sigma_vt mV, sigma_beta % of the current factor"
COLUMNS = ("device", "l", "w", "sigma_vt", "sigma_beta")

# out - ref is held to 3 sigma
SIGMAS = 3


class MismatchError(Exception):
    pass


# unit finger Monte Carlo

def instance(width, index):
    return f"xw{WIDTHS.index(width)}s{index}" if index is not None else f"xw{WIDTHS.index(width)}n"


def current(device, name):
    return f"@n.{name}.n{device}[ids]"


def sample_deck(device, length, widths, samples, seed):
    """Every sample is its own finger in the same deck, since each instance draws its own mismatch.

    The nominal finger of each width has mm_ok = 0, which turns its draws off.
    """
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"* unit finger mismatch of {device}, L = {length:g} um, seed {seed}",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        f".option seed={seed}",
        f".temp {TEMPERATURE}",
        f"vd d 0 {sign * DRAIN_VOLTAGE:g}",
        "vg g 0 0",
    ]
    names = []
    for width in widths:
        lines.append(f"{instance(width, None)} d g 0 0 {device} w={width:g}u l={length:g}u ng=1 mm_ok=0")
        names.append(instance(width, None))
        for index in range(samples):
            lines.append(f"{instance(width, index)} d g 0 0 {device} w={width:g}u l={length:g}u ng=1")
            names.append(instance(width, index))
    lines += sweep_control(device, names, [instance(width, None) for width in widths])
    return "\n".join(lines)


def sweep_control(device, names, nominal):
    sign = -1 if device.endswith("pmos") else 1
    low, high = GATE_VOLTAGES
    vectors = [current(device, name) for name in names]
    vectors += [f"@n.{name}.n{device}[gm]" for name in nominal]
    # long save and wrdata lines come out garbled (constant columns, names without values), so both go
    # in chunks
    chunks = [vectors[start:start + CHUNK] for start in range(0, len(vectors), CHUNK)]
    lines = [".control"] + [f"save {' '.join(chunk)}" for chunk in chunks]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"dc vg {sign * low:g} {sign * high:g} {sign * (high - low):g}"]
    lines += [f"wrdata currents{index}.txt {' '.join(chunk)}" for index, chunk in enumerate(chunks)]
    return lines + [".endc", ".end", ""]


def read_currents(folder, names):
    """Columns of the wrdata files of a run by vector name, two rows each, as magnitudes."""
    columns = {}
    for path in sorted(Path(folder).glob("currents*.txt")):
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise SpiceError(f"{path}: cannot be read ({error})")
        if len(lines) != 3:
            raise SpiceError(f"{path}: {len(lines) - 1} rows, not 2")
        header = lines[0].split()
        try:
            rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
        except ValueError:
            raise SpiceError(f"{path}: a row is not a row of numbers")
        if rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
            raise SpiceError(f"{path}: rows do not match the header or hold values that are not finite")
        columns.update(zip(header[1:], np.abs(rows[:, 1:].T)))
    missing = [name for name in names if name not in columns]
    if missing:
        raise SpiceError(f"{folder}: {missing[0]} was not written")
    return {name: columns[name] for name in names}


def extract(nominal_current, nominal_gm, sample_current):
    """Threshold shift (V) and relative current-factor shift of samples against the nominal finger.

    Currents and gm are magnitudes at the two gate voltages (last axis). A positive threshold shift
    lowers the current of either device.
    """
    nominal_current = np.asarray(nominal_current, dtype=float)
    ratio = np.log(np.asarray(sample_current, dtype=float) / nominal_current)
    slope = np.asarray(nominal_gm, dtype=float) / nominal_current
    if not slope[0] > slope[1] > 0:
        raise MismatchError(f"gm/ID does not fall from {GATE_VOLTAGES[0]} to {GATE_VOLTAGES[1]} V "
                            f"({slope[0]:.4g}, {slope[1]:.4g} /V): the points are not in strong inversion")
    threshold = (ratio[..., 1] - ratio[..., 0]) / (slope[0] - slope[1])
    factor = np.expm1(ratio[..., 0] + slope[0] * threshold)
    return threshold, factor


def simulate(task):
    device, length, widths, samples, seed, work = task
    folder = Path(work) / f"{device}_l{length:g}"
    run_deck(sample_deck(device, length, widths, samples, seed), folder, timeout=600)
    rows = []
    for width in widths:
        names = [instance(width, index) for index in range(samples)]
        nominal = instance(width, None)
        currents = read_currents(folder,
                                 [current(device, name) for name in [nominal] + names]
                                 + [f"@n.{nominal}.n{device}[gm]"])
        threshold, factor = extract(currents[current(device, nominal)], currents[f"@n.{nominal}.n{device}[gm]"],
                                    np.array([currents[current(device, name)] for name in names]))
        rows.append((device, length, width, np.std(threshold, ddof=1) * 1e3, np.std(factor, ddof=1) * 100))
    return rows


def tasks(samples, seed, work, devices=DEVICES, lengths=LENGTHS, widths=WIDTHS):
    """One deck per device and length, each with a seed of its own counted up from seed."""
    pairs = [(device, length) for device in devices for length in lengths]
    return [(device, length, tuple(widths), samples, seed + index, work)
            for index, (device, length) in enumerate(pairs)]


def measure(out=TABLE, work=WORK, jobs=2, samples=SAMPLES, seed=SEED):
    if samples < 2:
        raise MismatchError(f"{samples} samples cannot give a sigma")
    jobs = max(1, min(jobs, len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(jobs) as pool:
        rows = [row for result in pool.map(simulate, tasks(samples, seed, work)) for row in result]
    write_table(out, rows, samples, seed)
    return out, rows


def write_table(path, rows, samples, seed):
    header = {"generator": GENERATOR, "kit": gmid.kit_version(), "corner": f"mos_tt_mismatch, {TEMPERATURE} C",
              "seed": f"{seed} for the first deck, one more for each further device and length",
              "samples": str(samples), "method": METHOD, "units": UNITS}
    text = io.StringIO()
    for key in HEADER_KEYS:
        text.write(f"# {key}: {header[key]}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for device, length, width, sigma_vt, sigma_beta in rows:
        writer.writerow([device, f"{length:g}", f"{width:g}", f"{sigma_vt:.4f}", f"{sigma_beta:.4f}"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text.getvalue())


# the table

@dataclass(frozen=True)
class Sigma:
    """One sigma of a unit finger: threshold in V, current factor as a fraction."""
    threshold: float
    factor: float


class Table:
    def __init__(self, path, header, sigmas):
        self.path = path
        self.header = header
        self.sigmas = sigmas

    @classmethod
    def read(cls, path=TABLE):
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise MismatchError(f"{path} is missing; `restia mismatch` writes it") from None
        except (OSError, UnicodeDecodeError) as error:
            raise MismatchError(f"{path}: cannot be read ({error})")
        lines = text.splitlines()
        header = {}
        while lines and lines[0].startswith("#"):
            key, _, value = lines.pop(0)[1:].partition(":")
            header[key.strip()] = value.strip()
        for key in HEADER_KEYS:
            if not header.get(key):
                raise MismatchError(f"{path}: header line {key} is missing")
        if header["units"] != UNITS:
            raise MismatchError(f"{path}: header line units is not {UNITS!r}")
        if not lines or lines[0].split(",") != list(COLUMNS):
            raise MismatchError(f"{path}: the column line must be {','.join(COLUMNS)}")

        sigmas = {}
        for number, line in enumerate(lines[1:], start=len(header) + 2):
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise MismatchError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
            device = fields[0]
            if device not in DEVICES:
                raise MismatchError(f"{path}: line {number}: unknown device {device!r}")
            values = []
            for name, field in zip(COLUMNS[1:], fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise MismatchError(f"{path}: line {number}: {field!r} in column {name} is not a number")
                if not (math.isfinite(value) and value > 0):
                    raise MismatchError(f"{path}: line {number}: {name} is {field}, not a positive number")
                values.append(value)
            length, width, sigma_vt, sigma_beta = values
            sigmas[device, length, width] = Sigma(sigma_vt * 1e-3, sigma_beta * 1e-2)

        for device in DEVICES:
            for length in LENGTHS:
                for width in WIDTHS:
                    if (device, length, width) not in sigmas:
                        raise MismatchError(f"{path}: no row for {device} at L = {length:g} um, W = {width:g} um")
        return cls(path, header, sigmas)

    def unit(self, device, length, width):
        key = (device, float(length), float(width))
        if key not in self.sigmas:
            lengths = sorted({held for name, held, _ in self.sigmas if name == device})
            widths = sorted({held for name, _, held in self.sigmas if name == device})
            if float(length) not in lengths:
                raise MismatchError(f"{self.path} has no L = {length:g} um for {device} "
                                    f"(lengths {', '.join(f'{held:g}' for held in lengths)})")
            raise MismatchError(f"{self.path} has no finger width W = {width:g} um for {device} "
                                f"(widths {', '.join(f'{held:g}' for held in widths)})")
        return self.sigmas[key]


# offset of out against ref

@dataclass(frozen=True)
class Contribution:
    """One device of one stage: its share of out - ref at one sigma, in V."""
    stage: str
    device: str
    threshold: float
    factor: float

    @property
    def sigma(self):
        return math.hypot(self.threshold, self.factor)

    @property
    def name(self):
        return f"{self.stage} {self.device}"


@dataclass(frozen=True)
class Offset:
    systematic: float
    contributions: tuple
    gains: tuple

    @property
    def sigma(self):
        return math.sqrt(sum(part.sigma ** 2 for part in self.contributions))

    @property
    def three_sigma(self):
        return SIGMAS * self.sigma

    @property
    def dominant(self):
        return dominant(self.contributions)


def dominant(contributions):
    if not contributions:
        raise MismatchError("no contributions to compare")
    return max(contributions, key=lambda part: part.sigma)


def replica_point(corner, replica):
    """ref: the replica's output with its input tied to it."""
    low, high = corner.window()
    for _ in range(bias.HALVINGS):
        middle = (low + high) / 2
        if bias.output(corner, replica, middle) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def device_parts(corner, table, stage, vin, vout, weight):
    """Each device's current error at one sigma, over the stage's input gm and times weight, in V.

    A device of n fingers has the unit finger's sigma over sqrt(n).
    """
    vdd = corner.vdd
    devices = (("nmos", bias.NMOS, stage.nmos_w, vin, vout),
               ("pmos", bias.PMOS, stage.pmos_w, vdd - vin, vdd - vout),
               ("diode", bias.PMOS, stage.diode_w, vdd - vout, vdd - vout))
    values = {}
    for name, device, width, vgs, vds in devices:
        common = dict(device=device, width=width, fingers=stage.fingers, l=stage.l, vgs=vgs, vds=vds)
        values[name] = (corner.value(column="gm", **common), corner.value(column="id", **common),
                        table.unit(device, stage.l, width))
    gm = values["nmos"][0] + values["pmos"][0]
    parts = []
    scale = abs(weight) / gm / math.sqrt(stage.fingers)
    for name, (device_gm, device_id, unit) in values.items():
        parts.append(Contribution(stage.name, name, scale * device_gm * unit.threshold,
                                  scale * device_id * unit.factor))
    return parts


def predict_offset(design, corner, table=None, nodes=None, ref=None):
    """out - ref from the mismatch of every device, with each device's share.

    A stage's current error e (over its input gm) moves the closed loop's out by
    e1 A/(1 + A), e2 A2 A3/(1 + A) and e3 A3/(1 + A), where A = A1 A2 A3, and ref by
    eR AR/(1 + AR) of the diode-connected replica. nodes [in, n1, n2, out] and ref, when
    given, are taken as the operating point instead of solving it again.
    """
    record = sizes.of(design)
    stages, replica = record.stages, record.replica
    table = table if table is not None else Table.read()
    for stage in (*stages, replica):
        for device, width in ((bias.NMOS, stage.nmos_w), (bias.PMOS, stage.pmos_w), (bias.PMOS, stage.diode_w)):
            table.unit(device, stage.l, width)

    nodes = bias.closed_loop(corner, stages) if nodes is None else list(nodes)
    ref = replica_point(corner, replica) if ref is None else ref

    gains = [small.gm / small.g_out for small in (bias.small_signal(corner, stage, vin, vout)
                                                   for stage, vin, vout in zip(stages, nodes, nodes[1:]))]
    loop = math.prod(gains)
    replica_small = bias.small_signal(corner, replica, ref, ref)
    replica_gain = replica_small.gm / replica_small.g_out
    weights = (loop / (1 + loop), gains[1] * gains[2] / (1 + loop), gains[2] / (1 + loop),
               replica_gain / (1 + replica_gain))

    parts = []
    for stage, vin, vout, weight in zip(stages, nodes, nodes[1:], weights):
        parts += device_parts(corner, table, stage, vin, vout, weight)
    parts += device_parts(corner, table, replica, ref, ref, weights[3])
    return Offset(nodes[3] - ref, tuple(parts), tuple(gains) + (replica_gain,))


# Monte Carlo of the block

def block_deck(netlist, corner, samples, seed):
    """samples copies of the cell on one supply, each drawing its own mismatch, at the corner's process."""
    try:
        cell = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{netlist}: cannot be read ({error})")
    lines = [
        f"* out - ref of {samples} mismatch samples, seed {seed}",
        f".lib cornerMOSlv.lib mos_{corner['process']}_mismatch",
        f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        cell.rstrip(),
        f"vdd vdd 0 {corner['vdd']}",
        "vss vss 0 0",
    ]
    lines += [f"xdut{index} in{index} out{index} ref{index} vdd vss tia10" for index in range(samples)]
    lines += [".control", "op"]
    for index in range(samples):
        lines += [f"let offset{index} = v(out{index}) - v(ref{index})", f"echo \"offset{index} = $&offset{index}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_block(task):
    netlist, corner, samples, seed, work = task
    printed = run_deck(block_deck(netlist, corner, samples, seed), Path(work) / f"seed{seed}", timeout=600)
    figures = parse_figures(printed, [f"offset{index}" for index in range(samples)])
    return seed, np.array([figures[f"offset{index}"] for index in range(samples)])


def block_offsets(netlist, corner, samples, seeds, work=WORK / "block", jobs=2):
    """out - ref in V of every sample, one run per seed."""
    jobs = max(1, min(jobs, len(seeds), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(jobs) as pool:
        return dict(pool.map(run_block, [(netlist, corner, samples, seed, work) for seed in seeds]))
