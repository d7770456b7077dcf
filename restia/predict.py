"""Every figure that signoff judges, predicted from the tables at every point of the ranges and every light state."""
import csv
import importlib.util
import math
import os
import tempfile
import time
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import numpy as np

from restia import bias, gmid, loop, mismatch, noise, openloop, passives
from restia import parasitics as wiring
from restia import sizes as sizes_file
from restia import twoport as tp

CONFIG = Path("signoff/tia10.toml")
PARASITICS = Path("design/tia10/parasitics.toml")
WORK = gmid.ROOT / "build" / "predict"
CROSSINGS = gmid.ROOT / "tools" / "crossings.py"

# photocurrent drawn out of in, as the ac bench alters iph
STATES = (("dark", 0.0), ("drawn_0u5", 0.5e-6), ("drawn_1u0", 1e-6), ("drawn_1u5", 1.5e-6), ("drawn_2u0", 2e-6),
          ("pushed_0u5", -0.5e-6), ("pushed_1u0", -1e-6), ("pushed_1u5", -1.5e-6), ("pushed_2u0", -2e-6))
LIT = tuple(name for name, current in STATES if current)
SPECIFIED = ("dark", "drawn_1u0")
STEPPED = ("drawn_1u0", "drawn_2u0", "pushed_1u0", "pushed_2u0")

# the ac bench: 100 points a decade from 1 kHz to 1 GHz, read against 10 kHz
START, STOP, PER_DECADE = 1e3, 1e9, 100
REFERENCE = 10e3
INPUT_PER_DECADE = 200

# the ac bench's kick: 1 ns edges at 20 and 26 ns, read on its 2 ns step; a state whose ringing from 0.5 to
# 0.6 us is above a tenth of its first swing is unstable
KICK_EDGES = ((20e-9, 1), (21e-9, -1), (26e-9, -1), (27e-9, 1))
KICK_FIRST = (20e-9, 220e-9)
KICK_LATE = (0.5e-6, 0.6e-6)
GROWTH = 0.1
UNSTABLE = 99.0
KICK_STEP = 2e-9

# the step bench: the step at 100 ns, read on ngspice's 1 ns step
STEP_AT = 100e-9
TAIL = (1.5e-6, 2e-6)
FINAL = (1.9e-6, 2e-6)
TIME_STEP = 1e-9

# Newton on the node voltages stops once no node moves by more than SETTLED; a step is cut to
# LARGEST so that the first steps from the stages' own trip points cannot leave the curves' bend
ITERATIONS = 60
SETTLED = 1e-12
LARGEST = 0.1

STATE_FIGURES = {
    "ac.zt_dbohm": ("zt_dbohm", SPECIFIED, min),
    "ac.bw_mhz": ("bw_mhz", SPECIFIED, min),
    "ac.peaking_db": ("peaking_db", SPECIFIED, max),
    "ac.bw_lit_mhz": ("bw_mhz", LIT, min),
    "ac.peaking_lit_db": ("peaking_db", LIT, max),
}
POINT_FIGURES = {
    "noise.irn_na": "irn_na",
    "noise.irn_input_na": "irn_input_na",
    "op.offset_mv": "offset_mv",
    "op.idd_ma": "idd_ma",
    "op.swing_mv": "swing_mv",
    "step.tail_pct": "tail_pct",
}
SAMPLED_FIGURES = {"op.offset_mv": ("offset_3sigma_mv", "tt")}
UNITS = {"irn_na": "nA", "irn_input_na": "nA", "offset_mv": "mV", "idd_ma": "mA", "swing_mv": "mV", "tail_pct": "%",
         "offset_3sigma_mv": "mV"}
STATE_COLUMNS = ("point", "state", "zt_dbohm", "bw_mhz", "peaking_db")
ROW_COLUMNS = ("row", "where", "value", "unit")


class PredictError(Exception):
    pass


# points

@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    cpd: float
    cload: float


@cache
def crossings():
    """tools/crossings.py, which makes the points of `make crossings` and reads the configuration's rows."""
    spec = importlib.util.spec_from_file_location("crossings", CROSSINGS)
    tool = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(tool)
    except OSError as error:
        raise PredictError(f"{CROSSINGS}: cannot be read ({error.strerror})")
    return tool


def _config(config):
    tool = crossings()
    try:
        files = tool.read_config(config)
        corners = tool.read_corners(files)
        return corners, tool.read_rows(files, corners)
    except tool.CrossingsError as error:
        raise PredictError(str(error))


def _point(corner, config):
    name = corner["name"]
    params = corner.get("params", {})
    numbers = {}
    for key in ("cpd", "cload"):
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise PredictError(f"{config}: corner {name} has cpd and cload among its params, not {key} = {value!r}")
        numbers[key] = float(value)
    return Point(name, corner["process"], float(corner["vdd"]), float(corner["temp"]), corner.get("res", "typ"),
                 corner.get("cap", "typ"), **numbers)


def check_tables(point, tables=gmid.TABLES):
    """The tables of the point's process, which must span its temperature and leave a drain window at its vdd."""
    loaded = []
    for device in (bias.NMOS, bias.PMOS):
        try:
            loaded.append(gmid.load(device, point.process, tables))
        except gmid.TableError as error:
            raise PredictError(f"point {point.name}: process {point.process}: {error}")
    for table in loaded:
        low, high = table.temperatures[0], table.temperatures[-1]
        if not low <= point.temp <= high:
            raise PredictError(f"point {point.name}: {point.temp:g} C is outside the tables of {point.process} "
                               f"({low:g} to {high:g} C)")
    edge = max(table.drain_voltages[0] for table in loaded)
    if not edge < point.vdd - edge:
        raise PredictError(f"point {point.name}: vdd of {point.vdd:g} V leaves no drain window in the tables")
    return tuple(loaded)


def points(config=CONFIG, tables=gmid.TABLES):
    """The points of `make crossings`: the configuration's [[corner]] tables, then each point of the product of
    the ranges that none of them holds, with tt's params, named as tools/crossings.py names them."""
    tool = crossings()
    try:
        corners, new = tool.new_points(config)
    except tool.CrossingsError as error:
        raise PredictError(str(error))
    params = corners["tt"].get("params", {})
    listed = list(corners.values())
    listed += [dict(name=name, process=process, vdd=vdd, temp=temp, res=passives_corner, cap=passives_corner,
                    params=params) for name, process, vdd, temp, passives_corner in new]
    found = [_point(corner, config) for corner in listed]
    for point in found:
        check_tables(point, tables)
    return found


# evaluate() takes a list of names as points
every_point = points


# operating point

def stage_current(tables, stage, vdd, temp, vin, vout):
    """Current into a stage's output (pmos and diode up, nmos down), its slopes in vin and vout, and the
    current drawn from vdd."""
    nmos, pmos = tables
    common = dict(l=stage.l, temp=temp)
    up, up_drain, up_gate = pmos.drain_current(w=stage.pmos_w, vds=vdd - vout, vgs=vdd - vin, **common)
    diode, diode_drain, diode_gate = pmos.drain_current(w=stage.diode_w, vds=vdd - vout, vgs=vdd - vout, **common)
    down, down_drain, down_gate = nmos.drain_current(w=stage.nmos_w, vds=vout, vgs=vin, **common)
    n, p, d = (width * stage.fingers for width in (stage.nmos_w, stage.pmos_w, stage.diode_w))
    supply = up * p + diode * d
    by_input = -up_gate * p - down_gate * n
    by_output = -up_drain * p - (diode_drain + diode_gate) * d - down_drain * n
    return supply - down * n, by_input, by_output, supply


def window(vdd, edge_low, edge_high):
    return np.maximum(edge_low, vdd - edge_high), np.minimum(edge_high, vdd - edge_low)


def self_bias(tables, stage, vdd, temp, low, high, labels):
    """The voltage at which a stage's output equals its input (ref, for the replica), by Newton steps kept
    inside a bisection bracket."""
    low, high = low.copy(), high.copy()
    ends = [stage_current(tables, stage, vdd, temp, end, end)[0] for end in (low, high)]
    lacking = ~((ends[0] > 0) & (ends[1] < 0))
    if lacking.any():
        raise PredictError(f"{labels[int(np.argmax(lacking))]}: {stage.name} has no self-bias point inside the "
                           "tables' window")
    voltage = (low + high) / 2
    for _ in range(ITERATIONS):
        current, by_input, by_output, _ = stage_current(tables, stage, vdd, temp, voltage, voltage)
        above = current > 0
        low, high = np.where(above, voltage, low), np.where(above, high, voltage)
        with np.errstate(divide="ignore", invalid="ignore"):
            guess = voltage - current / (by_input + by_output)
        guess = np.where((guess > low) & (guess < high), guess, (low + high) / 2)
        moved = np.abs(guess - voltage)
        voltage = guess
        if moved.max() < SETTLED:
            return voltage
    raise PredictError(f"{labels[int(np.argmax(moved))]}: {stage.name}'s self-bias point does not settle in "
                       f"{ITERATIONS} steps")


def closed_loop(tables, stages, vdd, temp, drawn, rf, start, bounds, labels):
    """Nodes [in, n1, n2, out] of every member at once, by Newton on the three stages' currents and Rf.

    drawn is the photocurrent drawn out of in, which stage three sources through Rf, so that
    out - in = drawn * Rf.
    """
    nodes = start.copy()
    low, high = bounds
    count = len(nodes)
    jacobian = np.zeros((count, 4, 4))
    jacobian[:, 3, 0], jacobian[:, 3, 3] = -1.0, 1.0
    for _ in range(ITERATIONS):
        residual = np.empty((count, 4))
        for index, stage in enumerate(stages):
            current, by_input, by_output, _ = stage_current(tables, stage, vdd, temp, nodes[:, index],
                                                            nodes[:, index + 1])
            residual[:, index] = current
            jacobian[:, index, index], jacobian[:, index, index + 1] = by_input, by_output
        residual[:, 2] -= drawn
        residual[:, 3] = nodes[:, 3] - nodes[:, 0] - drawn * rf
        step = -np.linalg.solve(jacobian, residual[..., np.newaxis])[..., 0]
        moved = np.abs(step).max(axis=1)
        scale = np.minimum(1.0, LARGEST / np.maximum(moved, SETTLED))
        nodes = np.clip(nodes + step * scale[:, np.newaxis], low[:, np.newaxis], high[:, np.newaxis])
        if moved.max() < SETTLED:
            break
    else:
        raise PredictError(f"{labels[int(np.argmax(moved))]}: the closed loop does not settle in {ITERATIONS} steps")
    inside = (nodes > low[:, np.newaxis]) & (nodes < high[:, np.newaxis])
    if not inside.all():
        member, node = np.argwhere(~inside)[0]
        raise PredictError(f"{labels[member]}: {('in', 'n1', 'n2', 'out')[node]} sits at {nodes[member, node]:.3f} V, "
                           f"at the edge of the tables' window ({low[member]:.3f} to {high[member]:.3f} V)")
    return nodes


def small_signal(tables, stage, vdd, temp, vin, vout):
    """bias.small_signal and bias.drain_noise over arrays: a dict of Stage fields, and thermal and flicker noise."""
    nmos, pmos = tables
    devices = ((nmos, stage.nmos_w, vin, vout), (pmos, stage.pmos_w, vdd - vin, vdd - vout),
               (pmos, stage.diode_w, vdd - vout, vdd - vout))

    def read(index, column):
        table, width, vgs, vds = devices[index]
        unit = table.values(column, l=stage.l, w=width, vds=vds, vgs=vgs, temp=temp, fingers=stage.fingers)
        return unit * width * stage.fingers

    def both(column):
        return read(0, column) + read(1, column)

    def diode(column):
        return read(2, column)

    c_gd = both("cgd")
    drain = both("cdd") + both("cdb")
    drain = drain + (diode("cgg") - diode("cgd") + diode("cdd") - diode("cdg") + diode("cdb"))
    values = dict(gm=both("gm"), g_out=both("gds") + diode("gm") + diode("gds"), c_gs=both("cgg") - c_gd, c_gd=c_gd,
                  c_dg=both("cdg"), c_out=drain - c_gd)
    thermal = read(0, "sid") + read(1, "sid") + read(2, "sid")
    flicker = read(0, "sfl") + read(1, "sfl") + read(2, "sfl")
    return values, thermal, flicker


@dataclass
class Solved:
    """Operating points of a group of points at one process and temperature."""
    nodes: np.ndarray
    ref: np.ndarray
    supply: np.ndarray
    stages: list
    noises: list


def solve(tables, sizes, group, resistances):
    """Every point of one process and temperature in every state: nodes (point, state, node), ref and the
    dark supply current by point, and the Stages and StageNoises by point and state."""
    temp = group[0].temp
    count = len(group)
    vdd = np.array([point.vdd for point in group])
    edge_low = max(table.drain_voltages[0] for table in tables)
    edge_high = min(table.drain_voltages[-1] for table in tables)
    low, high = window(vdd, edge_low, edge_high)
    labels = [f"point {point.name}" for point in group]
    ref = self_bias(tables, sizes.replica, vdd, temp, low, high, labels)
    trips = [self_bias(tables, stage, vdd, temp, low, high, labels) for stage in sizes.stages]

    # members run state by state within a point
    states = len(STATES)
    drawn = np.tile([current for _, current in STATES], count)
    rf = np.repeat(resistances, states)
    wide_vdd, wide_low, wide_high = (np.repeat(values, states) for values in (vdd, low, high))
    start = np.stack([np.repeat(trip, states) for trip in trips] + [np.repeat(trips[0], states)], axis=1)
    start[:, 3] += drawn * rf
    start = np.clip(start, wide_low[:, np.newaxis], wide_high[:, np.newaxis])
    member_labels = [f"point {point.name}, {state}" for point in group for state, _ in STATES]
    nodes = closed_loop(tables, sizes.stages, wide_vdd, temp, drawn, rf, start, (wide_low, wide_high), member_labels)

    supply = stage_current(tables, sizes.replica, vdd, temp, ref, ref)[3]
    dark = nodes[::states]
    for index, stage in enumerate(sizes.stages):
        supply = supply + stage_current(tables, stage, vdd, temp, dark[:, index], dark[:, index + 1])[3]

    values, thermal, flicker = zip(*(small_signal(tables, stage, wide_vdd, temp, nodes[:, index], nodes[:, index + 1])
                                     for index, stage in enumerate(sizes.stages)))
    stages = [tuple(tp.Stage(**{name: float(value[name][member]) for name in value}) for value in values)
              for member in range(count * states)]
    noises = [tuple(noise.StageNoise(float(heat[member]), float(slow[member])) for heat, slow in zip(thermal, flicker))
              for member in range(count * states)]
    return Solved(nodes.reshape(count, states, 4), ref, supply, stages, noises)


# figures

def frequencies():
    return np.logspace(math.log10(START), math.log10(STOP), int(round(math.log10(STOP / START) * PER_DECADE)) + 1)


def ac_figures(tia, frequency, label):
    """|Z| at 10 kHz in dB, the -3 dB frequency in MHz and the peaking in dB, read as the ac bench reads them."""
    gain = 20 * np.log10(np.abs(loop.transimpedance(2j * np.pi * frequency, tia)))
    try:
        zt = openloop.gain_at(frequency, gain, REFERENCE)
        bandwidth = openloop.minus_3db(frequency, gain, REFERENCE)
    except openloop.OpenLoopError as error:
        raise PredictError(f"{label}: {error}")
    return zt, bandwidth / 1e6, max(float(gain[frequency >= REFERENCE].max()) - zt, 0.0)


def pencil(tia):
    """G and C of the whole closed loop, (G + sC) v = injected currents, on the nodes in, a, b, out and then Rf's
    inner nodes; the same elements as loop.transimpedance."""
    constant, slope = loop.amplifier_pencil(tia.amplifier_stages, tia.amplifier_c, tia.parasitics.n1_out)
    feedback = tia.wired_feedback
    count = feedback.segments
    conductance, capacitance = np.zeros((2, 4 + count, 4 + count))
    conductance[:4, :4], capacitance[:4, :4] = constant, slope
    capacitance[0, 0] += tia.source_capacitance
    capacitance[3, 3] += tia.load_capacitance

    def between(matrix, first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    between(capacitance, 0, 3, feedback.cf)
    if count == 0:
        between(conductance, 0, 3, 1 / feedback.rf)
        return conductance, capacitance

    # R/2N, then R/N between the N inner nodes, then R/2N, each inner node with C_R/N
    chain = [0, *range(4, 4 + count), 3]
    for index, (first, second) in enumerate(zip(chain, chain[1:])):
        between(conductance, first, second, (2 if index in (0, count) else 1) * count / feedback.rf)
    for node in chain[1:-1]:
        capacitance[node, node] += feedback.c_r / count
    return conductance, capacitance


def modes(conductances, capacitances):
    """Poles p_k in rad/s and weights w_k of out's response to a unit impulse of current into in,
    h(t) = sum_k w_k exp(p_k t), for a stack of pencils."""
    system = -np.linalg.solve(capacitances, conductances)
    drive = np.zeros(conductances.shape[:-1])
    drive[:, 0] = 1.0
    drive = np.linalg.solve(capacitances, drive[..., np.newaxis])[..., 0]
    poles, vectors = np.linalg.eig(system)
    weights = vectors[:, 3, :] * np.linalg.solve(vectors, drive.astype(complex)[..., np.newaxis])[..., 0]
    return poles, weights


def window_times(span, step=TIME_STEP):
    return np.linspace(span[0], span[1], int(round((span[1] - span[0]) / step)) + 1)


def responses(times, poles, terms):
    """sum_k terms_k exp(p_k t) over a stack of states, (state, time), real part."""
    return np.real(np.einsum("mtk,mk->mt", np.exp(times[np.newaxis, :, np.newaxis] * poles[:, np.newaxis, :]), terms))


def step_tails(poles, weights):
    """The step bench's tail_pct of each state: out's peak-to-peak over 1.5 to 2 us after a step at 100 ns,
    over the settled step (its mean over 1.9 to 2 us), times 100.

    The step response is sum_k w_k (exp(p_k t) - 1) / p_k. Its peak-to-peak is taken of the
    exponentials alone, which the settled value would swamp in double precision. A state whose
    response overflows reads infinite.
    """
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        decaying = weights / poles
        tail = responses(window_times(TAIL) - STEP_AT, poles, decaying)
        settled = responses(window_times(FINAL) - STEP_AT, poles, decaying) - np.real(decaying.sum(axis=1))[:, None]
        tails = np.ptp(tail, axis=1) / np.abs(settled.mean(axis=1)) * 100
    return np.where(np.isfinite(tails), tails, math.inf)


def kick_growths(poles, weights):
    """The ac bench's kick of each state: out's peak-to-peak from 0.5 to 0.6 us over that from 20 to 220 ns,
    after a pulse of current with 1 ns edges at 20 and 26 ns.

    Each edge is a ramp, whose response is sum_k w_k ((exp(p_k t) - 1) / p_k^2 - t / p_k). Past the last
    edge the four ramps' polynomial parts cancel, so the late window keeps only the exponentials. A
    state whose response overflows reads infinite.
    """
    first, late = window_times(KICK_FIRST, KICK_STEP), window_times(KICK_LATE, KICK_STEP)
    ramps = np.zeros((len(poles), len(first)))
    rings = np.zeros((len(poles), len(late)))
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        for edge, sign in KICK_EDGES:
            since = np.maximum(first - edge, 0.0)
            ramps += sign * (responses(since, poles, weights / poles ** 2)
                             - np.real((weights / poles ** 2).sum(axis=1))[:, np.newaxis]
                             - np.outer(np.real((weights / poles).sum(axis=1)), since))
            rings += sign * responses(late - edge, poles, weights / poles ** 2)
        growths = np.ptp(rings, axis=1) / np.ptp(ramps, axis=1)
    return np.where(np.isfinite(growths), growths, math.inf)


def noise_figures(receiver):
    """irn and irn_input in A.

    irn is noise.specification_noise: the output noise from 1 kHz to 10 MHz at 100 points a decade
    over |Z(10 kHz)|. irn_input integrates the input-referred density over the same band at 200 points
    a decade, as ngspice's inoise_total in the noise bench. One spectrum at 200 points a decade
    serves both, since every other point of it is the grid of 100.
    """
    frequency = noise.grid(*noise.BAND, INPUT_PER_DECADE)
    spectrum = noise.spectrum(receiver, frequency)
    band = noise.grid(*noise.BAND)
    if not np.allclose(frequency[::2], band, rtol=1e-12, atol=0):
        raise PredictError("the noise grids of 100 and 200 points a decade do not share their points")
    gain = abs(complex(receiver.transimpedance(np.array([noise.BAND_REFERENCE]))[0]))
    output = noise.integrate(band, spectrum.output[::2])
    return math.sqrt(output) / gain, math.sqrt(noise.integrate(frequency, spectrum.input))


# rows

def form_rows(states, figures, config=CONFIG, names=None):
    """Rows in the shape of signoff's spec/values.csv, formed from the state and point figures as the benches and
    the configuration's [[spec]] rows form them. Rows whose figure restia does not predict are left out."""
    _, rows = _config(config)
    by_state = {(entry["point"], entry["state"]): entry for entry in states}
    by_figure = {(entry["point"], entry["figure"]): entry["value"] for entry in figures}
    if names is None:
        names = list(dict.fromkeys(entry["point"] for entry in states))
    formed = []
    for row in rows.values():
        if row.kind == "layout":
            continue
        if row.kind == "sampled":
            if row.figure not in SAMPLED_FIGURES:
                continue
            figure, where = SAMPLED_FIGURES[row.figure]
            if (where, figure) in by_figure:
                formed.append(dict(row=row.name, where=where, value=by_figure[where, figure], unit=row.unit))
            continue
        if row.figure not in STATE_FIGURES and row.figure not in POINT_FIGURES:
            continue
        for name in names:
            if row.corners is not None and name not in row.corners:
                continue
            if row.figure in STATE_FIGURES:
                column, chosen, pick = STATE_FIGURES[row.figure]
                missing = [state for state in chosen if (name, state) not in by_state]
                if missing:
                    raise PredictError(f"point {name} has no state {missing[0]} for row {row.name}")
                value = pick(by_state[name, state][column] for state in chosen)
            else:
                key = (name, POINT_FIGURES[row.figure])
                if key not in by_figure:
                    raise PredictError(f"point {name} has no {key[1]} for row {row.name}")
                value = by_figure[key]
            formed.append(dict(row=row.name, where=name, value=value, unit=row.unit))
    return formed


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"min {low:g}")
    if high is not None:
        parts.append(f"max {high:g}")
    return ", ".join(parts)


def worst(rows, config=CONFIG):
    """Each [[spec]] row's worst point: the value with the least margin to its bound (the largest for a max, the
    least for a min, the nearer bound for both), the first of equal values winning. The margin is in the row's
    unit and in % of that bound; a row with no predicted value has where None."""
    _, spec = _config(config)
    found = []
    for row in spec.values():
        low = None if row.low is None else float(row.low)
        high = None if row.high is None else float(row.high)

        def margin(value):
            rooms = []
            if low is not None:
                rooms.append((value - low, low))
            if high is not None:
                rooms.append((high - value, high))
            return min(rooms, key=lambda pair: pair[0])

        entry = dict(row=row.name, where=None, value=None, unit=row.unit, limit=limit_text(low, high), margin=None,
                     margin_pct=None, stretch=row.kind == "stretch", figure=row.figure)
        present = [candidate for candidate in rows if candidate["row"] == row.name]
        if present:
            pick = min(present, key=lambda candidate: margin(candidate["value"])[0])
            room, bound = margin(pick["value"])
            entry.update(where=pick["where"], value=pick["value"], margin=room,
                         margin_pct=room / abs(bound) * 100 if bound else None)
        found.append(entry)
    return found


# files

def number(value):
    return f"{value:.9g}"


def _write(path, header, lines):
    # a temporary name first, so that a failed write leaves no half file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w", newline="") as file:
            writer = csv.writer(file, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(lines)
        os.replace(temporary, path)
    except OSError:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_csv(prediction, path):
    """The rows in the columns of signoff's values.csv without its netlist column: row,where,value,unit."""
    _write(path, ROW_COLUMNS, [[row["row"], row["where"], number(row["value"]), row["unit"]]
                               for row in prediction.rows])


def write_states_csv(prediction, path):
    _write(path, STATE_COLUMNS, [[entry["point"], entry["state"]] + [number(entry[key]) for key in STATE_COLUMNS[2:]]
                                 for entry in prediction.states])


# the whole evaluation

@dataclass
class Prediction:
    """states, figures and rows are lists of dicts (see STATE_COLUMNS, {point, figure, value, unit} and ROW_COLUMNS).
    nodes holds [in, n1, n2, out] and tias the loop.Tia by (point, state); refs, receivers by point; poles, in
    rad/s, by (point, state); seconds the time of each part."""
    points: list
    states: list
    figures: list
    rows: list
    nodes: dict = field(repr=False)
    refs: dict = field(repr=False)
    tias: dict = field(repr=False)
    receivers: dict = field(repr=False)
    poles: dict = field(repr=False)
    seconds: dict


_segments = {}


def feedback_resistor(rf, res, temp, folder):
    """passives.feedback_resistor, with one ngspice run of a segment per size, res corner and temperature."""
    key = (rf.w, rf.l, res, temp)
    if key not in _segments:
        try:
            _segments[key] = passives.rppd(rf.w, rf.l, Path(folder) / f"rppd_{res}_{temp:g}", res, temp)
        except passives.PassiveError as error:
            raise PredictError(f"rppd at res_{res}, {temp:g} C: {error}")
    resistance, capacitance = _segments[key]
    return passives.Resistor(rf.segments, rf.segments * resistance, rf.segments * capacitance)


def cmim(sizes, corner, c):
    try:
        drawn = bias.cmim(sizes.c.w, sizes.c.l, corner) if c is None else c
        return drawn, bias.cmim(sizes.cf.w, sizes.cf.l, corner)
    except bias.BiasError as error:
        raise PredictError(f"cap corner {corner}: {error}")


def evaluate(sizes, config=CONFIG, parasitics=PARASITICS, points=None, c=None, folder=None, tables=gmid.TABLES):
    """Every figure of every state at every point of `make crossings`, or at the named points among them.

    c, in F, takes the place of C's capacitance at every point. Rf is the rppd chain at the point's res
    corner and temperature, C and Cf the cmim at its cap corner, cpd and cload its params, and the
    wiring that of the parasitics file carried to these sizes.
    """
    clock = time.perf_counter()
    started = clock
    seconds = dict(tables=0.0, passives=0.0, dc=0.0, small_signal=0.0, ac=0.0, poles=0.0, noise=0.0, offset=0.0)

    def lap(part):
        nonlocal clock
        now = time.perf_counter()
        seconds[part] += now - clock
        clock = now

    # each process runs its rppd decks in a folder of its own, so that two evaluations never share one
    folder = WORK / f"worker{os.getpid()}" if folder is None else folder
    sizes = sizes_file.of(sizes)
    if c is not None and (isinstance(c, bool) or not isinstance(c, (int, float)) or not math.isfinite(c) or c < 0):
        raise PredictError(f"C of {c!r} is not a capacitance in F")
    every = every_point(config, tables)
    if points is not None:
        known = {point.name: point for point in every}
        unknown = [name for name in points if name not in known]
        if unknown:
            raise PredictError(f"{config}: no point named {unknown[0]}")
        every = [point for point in every if point.name in set(points)]
    if not every:
        raise PredictError("no point to predict")
    try:
        extracted = tp.NO_PARASITICS if parasitics is None else wiring.load(parasitics, sizes)
    except wiring.ParasiticsError as error:
        raise PredictError(str(error))
    lap("tables")

    resistors = {point.name: feedback_resistor(sizes.rf, point.res, point.temp, folder) for point in every}
    capacitors = {point.name: cmim(sizes, point.cap, c) for point in every}
    lap("passives")

    groups = {}
    for point in every:
        groups.setdefault((point.process, point.temp), []).append(point)
    solved = {}
    for (process, temp), group in groups.items():
        tables_of = tuple(gmid.load(device, process, tables) for device in (bias.NMOS, bias.PMOS))
        lap("tables")
        try:
            result = solve(tables_of, sizes, group, np.array([resistors[point.name].resistance for point in group]))
        except gmid.TableError as error:
            raise PredictError(f"{sizes.path} at {process}, {temp:g} C: {error}")
        for index, point in enumerate(group):
            solved[point.name] = (result, index)
        lap("dc")

    frequency = frequencies()
    states, figures = [], []
    nodes, refs, tias, receivers, poles = {}, {}, {}, {}, {}
    pencils = []
    for point in every:
        result, index = solved[point.name]
        rf = resistors[point.name]
        capacitance, cf = capacitors[point.name]
        refs[point.name] = float(result.ref[index])
        for number_of_state, (state, _) in enumerate(STATES):
            member = index * len(STATES) + number_of_state
            nodes[point.name, state] = tuple(float(value) for value in result.nodes[index, number_of_state])
            tia = loop.Tia(result.stages[member], capacitance, loop.Feedback(rf.resistance, cf, rf.capacitance,
                                                                             rf.segments),
                           point.cpd, point.cload, extracted)
            tias[point.name, state] = tia
            lap("small_signal")
            zt, bandwidth, peaking = ac_figures(tia, frequency, f"point {point.name}, {state}")
            states.append(dict(point=point.name, state=state, zt_dbohm=zt, bw_mhz=bandwidth, peaking_db=peaking))
            lap("ac")
            pencils.append(pencil(tia))
            lap("poles")
        dark = result.stages[index * len(STATES)], result.noises[index * len(STATES)]
        receivers[point.name] = noise.Receiver(dark[0], dark[1], capacitance,
                                               noise.Feedback(rf.resistance, cf, rf.capacitance, rf.segments,
                                                              point.temp),
                                               point.cpd, point.cload, extracted)
        lap("small_signal")

    # poles and weights of every state at once; a state whose kick still rings reads as the ac bench reads it
    found_poles, found_weights = modes(np.array([conductance for conductance, _ in pencils]),
                                       np.array([capacitance for _, capacitance in pencils]))
    stepped = [index for index, entry in enumerate(states) if entry["state"] in STEPPED]
    tails = dict(zip(((states[index]["point"], states[index]["state"]) for index in stepped),
                     map(float, step_tails(found_poles[stepped], found_weights[stepped]))))
    for entry, pole, growth in zip(states, found_poles, kick_growths(found_poles, found_weights)):
        poles[entry["point"], entry["state"]] = pole
        if growth > GROWTH:
            entry["peaking_db"] = UNSTABLE
    lap("poles")

    for point in every:
        receiver = receivers[point.name]
        try:
            irn, irn_input = noise_figures(receiver)
        except ValueError as error:
            raise PredictError(f"point {point.name}: {error}")
        lap("noise")
        out = {state: nodes[point.name, state][3] for state in ("dark", "drawn_1u0", "pushed_1u0")}
        result, index = solved[point.name]
        values = dict(irn_na=irn * 1e9, irn_input_na=irn_input * 1e9,
                      offset_mv=(out["dark"] - refs[point.name]) * 1e3, idd_ma=float(result.supply[index]) * 1e3,
                      swing_mv=min(out["drawn_1u0"] - out["dark"], out["dark"] - out["pushed_1u0"]) * 1e3,
                      tail_pct=max(tails[point.name, state] for state in STEPPED))
        figures += [dict(point=point.name, figure=name, value=value, unit=UNITS[name])
                    for name, value in values.items()]

    if "tt" in solved:
        figures.append(dict(point="tt", figure="offset_3sigma_mv", value=offset_sigma(sizes, every, nodes, refs, tables)
                            * 1e3, unit=UNITS["offset_3sigma_mv"]))
    lap("offset")

    rows = form_rows(states, figures, config, [point.name for point in every])
    seconds["total"] = time.perf_counter() - started
    return Prediction(every, states, figures, rows, nodes, refs, tias, receivers, poles, seconds)


def offset_sigma(sizes, every, nodes, refs, tables):
    """3 sigma of out - ref at tt, in V, from mismatch.predict_offset at the operating point solved here."""
    point = next(point for point in every if point.name == "tt")
    try:
        corner = bias.Corner(point.process, point.temp, point.vdd, folder=tables)
        result = mismatch.predict_offset(sizes, corner, mismatch.Table.read(Path(tables) / "mismatch.csv"),
                                         nodes=nodes["tt", "dark"], ref=refs["tt"])
    except (bias.BiasError, mismatch.MismatchError) as error:
        raise PredictError(f"offset at tt: {error}")
    return result.three_sigma
