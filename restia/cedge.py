"""Peaking against C at one crossing, on the extracted netlist: the 1 dB edge in C of every light state."""
import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from restia import bias
from restia import sizes as sizes_file
from restia.parasitics import net_of
from restia.spice import SpiceError, read_corners, run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/ac.sp"

POINT = "x_ss_108_m40_bcs"
STATES = ("dark", "drawn_0u5", "drawn_1u0", "drawn_1u5", "drawn_2u0",
          "pushed_0u5", "pushed_1u0", "pushed_1u5", "pushed_2u0")
GRID_FF = tuple(float(c) for c in range(0, 161, 20))
ROWS = ("peaking", "peaking_lit")

# the ac bench reads 99 dB for a state whose kick does not die away
UNSTABLE_DB = 99.0


class EdgeError(Exception):
    pass


# the configuration

def corner_of(config, point=POINT):
    try:
        corners = read_corners(config)
    except SpiceError as error:
        raise EdgeError(str(error))
    if point not in corners:
        raise EdgeError(f"{config} has no corner {point}")
    corner = corners[point]
    missing = [name for name in ("cpd", "cload") if name not in corner.get("params", {})]
    if missing:
        raise EdgeError(f"corner {point} of {config} has no {' or '.join(missing)}")
    return corner


def limits_of(config):
    """The max of the peaking rows, from the configuration's [[spec]] tables and those of its include."""
    config = Path(config)
    specs, paths, read = [], [config], set()
    while paths:
        path = paths.pop()
        if path.resolve() in read:
            raise EdgeError(f"{path} is included twice")
        read.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise EdgeError(f"{path}: cannot be read ({error})")
        specs += data.get("spec", [])
        if "include" in data:
            included = Path(data["include"])
            paths.append(included if included.is_absolute() else ROOT / included)
    limits = {}
    for row in ROWS:
        found = [spec.get("max") for spec in specs if spec.get("name") == row]
        if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
            raise EdgeError(f"{config}: the row {row} has no single max ({found!r})")
        limits[row] = float(found[0])
    return limits


# the netlist

def square_side(c, cap):
    """Side in um of a square cap_cmim of capacitance c at the cornerCAP.lib corner cap."""
    if not (math.isfinite(c) and c > 0):
        raise EdgeError(f"a cap_cmim of {c!r} F has no side")
    edge = bias.CMIM_SIDEWALL
    area = bias.cmim(1, 1, cap) - 4 * edge
    return (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * c)) / (2 * area)


def _is_c(line):
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return False
    end = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if end < 2 or fields[end - 1].lower() != "cap_cmim":
        return False
    return sorted(net_of(node) for node in fields[1:end - 1]) == ["in", "n2"]


def c_line(text):
    """Index and text of the one cap_cmim between in and n2; a netlist with none or two stops."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if _is_c(line)]
    if len(found) != 1:
        where = ", ".join(str(index + 1) for index in found)
        raise EdgeError(f"the netlist has {len(found)} cap_cmim between in and n2, not one"
                        + (f" (lines {where})" if found else ""))
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise EdgeError(f"line {index + 1}, C's card, goes on to the next line, which this edit does not follow")
    return index, lines[index]


def c_size(text):
    """w and l in um of C in the netlist."""
    index, line = c_line(text)
    sides = []
    for name in ("w", "l"):
        values = re.findall(rf"(?<=\s){name}=(\S+)", line)
        match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)u", values[0], re.IGNORECASE) if len(values) == 1 else None
        if not match:
            raise EdgeError(f"line {index + 1} gives no single {name} in um: {line.strip()!r}")
        sides.append(float(match.group(1)))
    return tuple(sides)


def with_c(text, w, l):
    """The netlist with C's w and l in um changed and all else as it was; w = None removes C."""
    index, line = c_line(text)
    lines = text.splitlines()
    if w is None:
        del lines[index]
    else:
        c_size(text)
        for name, value in (("w", w), ("l", l)):
            line = re.sub(rf"(?<=\s){name}=\S+", f"{name}={value:.4f}u", line)
        lines[index] = line
    return "\n".join(lines) + "\n"


def sized(text, c, cap):
    """The netlist with C a square plate of c in F at the corner cap; 0 removes it."""
    if c == 0:
        return with_c(text, None, None)
    side = square_side(c, cap)
    return with_c(text, side, side)


# the runs

def expected():
    names = [f"{figure}_{state}_{unit}" for state in STATES
             for figure, unit in (("zt", "dbohm"), ("bw", "mhz"), ("peaking", "db"))]
    return names + ["peaking_db", "peaking_lit_db"]


def rows_of(peakings):
    """The peaking rows as the ac bench forms them from its states' peaking."""
    try:
        return {"peaking": max(peakings["dark"], peakings["drawn_1u0"]),
                "peaking_lit": max(peakings[state] for state in STATES[1:])}
    except KeyError as error:
        raise EdgeError(f"no peaking for the state {error.args[0]}")


def run(text, corner, folder, name):
    """One ac bench run of a netlist: per state its peaking in dB, bandwidth in MHz and transimpedance in dBohm."""
    folder = Path(folder)
    netlist = folder / "netlists" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    try:
        figures = run_bench(BENCH, netlist, corner, folder / "runs" / name, expected())
    except SpiceError as error:
        raise EdgeError(f"{name}: {error}")
    states = {state: {"peaking_db": figures[f"peaking_{state}_db"], "bw_mhz": figures[f"bw_{state}_mhz"],
                      "zt_dbohm": figures[f"zt_{state}_dbohm"]} for state in STATES}
    formed = rows_of({state: values["peaking_db"] for state, values in states.items()})
    printed = {"peaking": figures["peaking_db"], "peaking_lit": figures["peaking_lit_db"]}
    for row in ROWS:
        # the bench passes its figures through text, so a difference in the last printed digit is allowed
        if abs(formed[row] - printed[row]) > 1e-6 * max(1.0, abs(printed[row])):
            raise EdgeError(f"{name}: the bench prints {row} {printed[row]:g} dB, its states give {formed[row]:g} dB")
    return states, printed


@dataclass(frozen=True)
class Sweep:
    """ngspice's figures along the grid (by C in fF, then state) and at the drawn C and twice it."""
    point: str
    corner: dict
    grid: dict
    drawn: dict
    double: dict
    drawn_ff: float
    double_ff: float
    drawn_size: tuple
    seconds: float
    jobs: int


def sweep(netlist, sizes, config, folder, point=POINT, jobs=2, grid_ff=GRID_FF):
    """ac bench runs of the netlist at each C of the grid, at the drawn C and at twice the drawn C."""
    corner = corner_of(config, point)
    sizes = sizes_file.of(sizes)
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EdgeError(f"{netlist}: cannot be read ({error})")
    drawn_size = (sizes.c.w, sizes.c.l)
    found = c_size(text)
    if any(abs(a - b) > 1e-9 for a, b in zip(found, drawn_size)):
        raise EdgeError(f"{netlist}: C is {found[0]:g} x {found[1]:g} um, not {sizes.c.w:g} x {sizes.c.l:g} um "
                        f"as {sizes.path} draws it")
    cap = corner.get("cap", "typ")
    drawn_c = bias.cmim(sizes.c.w, sizes.c.l, cap)

    tasks = [(f"c_{c:05.1f}fF", sized(text, c * 1e-15, cap)) for c in grid_ff]
    tasks += [("drawn", text), ("double", sized(text, 2 * drawn_c, cap))]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run(task[1], corner, folder, task[0]), tasks))
    seconds = time.monotonic() - started

    grid = {c: states for c, (states, _) in zip(grid_ff, results)}
    (drawn, drawn_rows), (double, double_rows) = results[-2:]
    return Sweep(point, corner, grid, {"states": drawn, "rows": drawn_rows},
                 {"states": double, "rows": double_rows}, drawn_c * 1e15, 2 * drawn_c * 1e15, drawn_size,
                 seconds, jobs)


# edges

@dataclass(frozen=True)
class Edge:
    """Where peaking first rises past the limit along C.

    status is "inside" (c_ff interpolated between two grid points), "below" (past the limit at the first C),
    "above" (never past it), or "unstable" (the first C past it reads the bench's 99 dB, so the edge lies
    somewhere between c_ff and the next C and is not interpolated).
    """
    c_ff: float
    status: str


def edge(capacitances, peakings, limit):
    c = np.asarray(capacitances, dtype=float)
    p = np.asarray(peakings, dtype=float)
    if c.ndim != 1 or c.shape != p.shape or c.size < 2:
        raise EdgeError(f"{c.size} capacitances and {p.size} peakings, not two or more of each")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(p))):
        raise EdgeError("a capacitance or peaking is not finite")
    if np.any(np.diff(c) <= 0):
        raise EdgeError("the capacitances do not rise")
    if np.any(p < 0):
        raise EdgeError("a peaking is negative")
    past = np.flatnonzero(p > limit)
    if not past.size:
        return Edge(float(c[-1]), "above")
    first = int(past[0])
    if first == 0:
        return Edge(float(c[0]), "below")
    if p[first] >= UNSTABLE_DB:
        return Edge(float(c[first - 1]), "unstable")
    share = (limit - p[first - 1]) / (p[first] - p[first - 1])
    return Edge(float(c[first - 1] + share * (c[first] - c[first - 1])), "inside")


def spice_edges(grid, limit):
    """Every state's edge from ngspice's figures by C in fF, then state, as Sweep.grid or read_csv give them."""
    capacitances = sorted(grid)
    return {state: edge(capacitances, [grid[c][state]["peaking_db"] for c in capacitances], limit)
            for state in STATES}


def breaks(rows, limits):
    """The rows past their max."""
    return [row for row in ROWS if rows[row] > limits[row]]


# restia's side

@dataclass(frozen=True)
class RestiaEdges:
    capacitances: tuple
    peakings: dict
    edges: dict
    errors: dict


def restia_peakings(evaluate, sizes, c, point=POINT):
    """restia's peaking of every state at one point with C of c in F, from evaluate(sizes, points=, c=)."""
    prediction = evaluate(sizes, points=[point], c=c)
    found = {}
    for row in prediction.states:
        if row.get("point") == point:
            if row.get("state") in found:
                raise EdgeError(f"restia gives the state {row['state']} twice at {point}, C = {c * 1e15:g} fF")
            found[row.get("state")] = row.get("peaking_db")
    missing = [state for state in STATES if state not in found]
    if missing:
        raise EdgeError(f"restia gives no peaking for {', '.join(missing)} at {point}, C = {c * 1e15:g} fF")
    for state in STATES:
        value = found[state]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EdgeError(f"restia's peaking of {state} at {point}, C = {c * 1e15:g} fF, is {value!r}")
    return {state: float(found[state]) for state in STATES}


def restia_edges(evaluate, sizes, spice, limit, point=POINT, step_ff=2.0, stop_ff=GRID_FF[-1]):
    """restia's edge of every state on a grid of step_ff from 0 to stop_ff, and its error against spice's edges.

    The error in fF is restia's edge less ngspice's, given only where both lie inside the range.
    """
    steps = stop_ff / step_ff
    if not (step_ff > 0 and abs(steps - round(steps)) < 1e-9):
        raise EdgeError(f"0 to {stop_ff:g} fF is no whole number of {step_ff:g} fF steps")
    capacitances = tuple(index * step_ff for index in range(int(round(steps)) + 1))
    found = [restia_peakings(evaluate, sizes, c * 1e-15, point) for c in capacitances]
    peakings = {state: tuple(values[state] for values in found) for state in STATES}
    edges = {state: edge(capacitances, peakings[state], limit) for state in STATES}
    missing = [state for state in STATES if state not in spice]
    if missing:
        raise EdgeError(f"ngspice gives no edge for {', '.join(missing)}")
    errors = {state: edges[state].c_ff - spice[state].c_ff
              if edges[state].status == spice[state].status == "inside" else None for state in STATES}
    return RestiaEdges(capacitances, peakings, edges, errors)


# report

def write_csv(path, result, heading):
    lines = [f"# {heading}", "C_fF,state,peaking_db,bw_mhz,zt_dbohm"]
    for c in sorted(result.grid):
        for state in STATES:
            values = result.grid[c][state]
            lines.append(f"{c:g},{state},{values['peaking_db']:.4f},{values['bw_mhz']:.4f},{values['zt_dbohm']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """ngspice's figures of a c_edge.csv by C in fF, then state; every state at every C, each once."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EdgeError(f"{path}: cannot be read ({error})")
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    names = ("C_fF", "state", "peaking_db", "bw_mhz", "zt_dbohm")
    if not rows or rows[0][1].split(",") != list(names):
        raise EdgeError(f"{path}: the header is not {','.join(names)}")
    grid = {}
    for number, line in rows[1:]:
        fields = line.split(",")
        try:
            if len(fields) != len(names):
                raise ValueError
            c, state = float(fields[0]), fields[1]
            values = {name: float(field) for name, field in zip(names[2:], fields[2:])}
            if not all(math.isfinite(value) for value in (c, *values.values())):
                raise ValueError
        except ValueError:
            raise EdgeError(f"{path}: line {number} is not a C, a state and three numbers: {line!r}") from None
        if state not in STATES or state in grid.get(c, {}):
            raise EdgeError(f"{path}: line {number} gives {state!r} at {c:g} fF, "
                            f"which is {'no state' if state not in STATES else 'there twice'}")
        grid.setdefault(c, {})[state] = values
    for c, states in grid.items():
        missing = [state for state in STATES if state not in states]
        if missing:
            raise EdgeError(f"{path}: {c:g} fF has no {', '.join(missing)}")
    if len(grid) < 2:
        raise EdgeError(f"{path}: fewer than two C")
    return grid


def edge_text(found, top_ff):
    if found.status == "inside":
        return f"{found.c_ff:.1f} fF"
    if found.status == "below":
        return f"below {found.c_ff:g} fF"
    if found.status == "above":
        return f"above {top_ff:g} fF"
    return f"above {found.c_ff:g} fF, unstable at the next step"


def report(result, limits, command, stamp):
    limit = limits["peaking_lit"]
    capacitances = sorted(result.grid)
    edges = spice_edges(result.grid, limit)
    corner = result.corner
    params = corner["params"]
    lines = [f"## Peaking against C at {result.point}", "",
             f"Written by `{command}` (restia/cedge.py), {stamp}. The netlist is signoff's RC extraction of the "
             f"drawn layout, which `make cedge` writes into build/cedge and which is not committed. Only C is "
             f"changed in it, as a square cap_cmim whose capacitance at cap_{corner.get('cap', 'typ')} is the "
             f"point's C, and it is left out at 0 fF. The ac bench runs at {result.point} (mos_{corner['process']}, "
             f"vdd {corner['vdd']:g} V, {corner['temp']:g} °C, res_{corner.get('res', 'typ')}, "
             f"cap_{corner.get('cap', 'typ')}, C_PD {params['cpd'] * 1e12:g} pF, load {params['cload'] * 1e15:g} fF). "
             f"The edge is the C at which a state's peaking first rises past {limit:g} dB, interpolated linearly "
             f"between the {capacitances[1] - capacitances[0]:g} fF steps. Every figure is in c_edge.csv.", ""]

    lines += ["| state | " + " | ".join(f"{c:g} fF" for c in capacitances) + " | 1 dB edge |",
              "|---|" + "---|" * (len(capacitances) + 1)]
    for state in STATES:
        peakings = " | ".join(f"{result.grid[c][state]['peaking_db']:.2f}" for c in capacitances)
        lines.append(f"| {state} | {peakings} | {edge_text(edges[state], capacitances[-1])} |")
    lines += ["", "Peaking in dB of each state along C.", ""]

    drawn_rows, double_rows = result.drawn["rows"], result.double["rows"]
    broken = breaks(double_rows, limits)
    w, l = result.drawn_size
    lines += [f"The drawn C ({w:g} x {l:g} um) is {result.drawn_ff:.2f} fF at cap_{corner.get('cap', 'typ')}. "
              f"Twice that, {result.double_ff:.2f} fF as a square plate, is run beside it.", "",
              "| state | peaking, drawn C | peaking, 2C | bandwidth, drawn C | bandwidth, 2C |",
              "|---|---|---|---|---|"]
    for state in STATES:
        drawn, double = result.drawn["states"][state], result.double["states"][state]
        lines.append(f"| {state} | {drawn['peaking_db']:.3f} dB | {double['peaking_db']:.3f} dB "
                     f"| {drawn['bw_mhz']:.2f} MHz | {double['bw_mhz']:.2f} MHz |")
    lines += ["", "| row | limit | drawn C | 2C | 2C's margin |", "|---|---|---|---|---|"]
    for row in ROWS:
        lines.append(f"| {row} | {limits[row]:g} dB | {drawn_rows[row]:.3f} dB | {double_rows[row]:.3f} dB "
                     f"| {limits[row] - double_rows[row]:+.3f} dB |")
    lines.append("")
    if broken:
        lines.append("At this point 2C breaks "
                     + " and ".join(f"{row} by {double_rows[row] - limits[row]:.3f} dB" for row in broken) + ".")
    else:
        lines.append("At this point 2C breaks neither row.")
    lines += ["", f"The {len(result.grid) + 2} ac bench runs took {result.seconds:.0f} s, "
              f"{result.jobs} at a time with one thread each.", ""]
    return lines


def write(result, limits, out, command, stamp):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "c_edge.csv", result,
              f"written by {command} (restia/cedge.py), {stamp}; ngspice's ac bench at {result.point}, "
              f"C in fF at cap_{result.corner.get('cap', 'typ')}")
    (out / "c_edge.md").write_text("\n".join(report(result, limits, command, stamp)))
    return out / "c_edge.csv", out / "c_edge.md"


# restia against the committed sweep

def spice_rows_at(grid, c_ff):
    """The peaking rows of ngspice's sweep at c_ff, each state's peaking interpolated linearly in C."""
    capacitances = sorted(grid)
    if not capacitances[0] <= c_ff <= capacitances[-1]:
        raise EdgeError(f"{c_ff:g} fF lies outside the sweep ({capacitances[0]:g} to {capacitances[-1]:g} fF)")
    return rows_of({state: float(np.interp(c_ff, capacitances, [grid[c][state]["peaking_db"] for c in capacitances]))
                    for state in STATES})


def against_text(evaluate, sizes, sweep_csv, config, point=POINT, step_ff=2.0):
    """Markdown of restia's edges and 2C's rows against ngspice's sweep in sweep_csv, and the figures behind it."""
    limits = limits_of(config)
    limit = limits["peaking_lit"]
    grid = read_csv(sweep_csv)
    spice = spice_edges(grid, limit)
    top = max(grid)
    found = restia_edges(evaluate, sizes, spice, limit, point, step_ff, top)

    drawn = sizes_file.of(sizes).c
    cap = corner_of(config, point).get("cap", "typ")
    double_ff = 2 * bias.cmim(drawn.w, drawn.l, cap) * 1e15
    restia_rows = rows_of(restia_peakings(evaluate, sizes, double_ff * 1e-15, point))
    spice_rows = spice_rows_at(grid, double_ff)

    lines = [f"restia's peaking of every state at {point} along C from 0 to {top:g} fF in {step_ff:g} fF steps, "
             f"with only C changed, against ngspice's sweep in {sweep_csv} (the ac bench on the RC-extracted "
             f"netlist). The edge is the C at which a state's peaking first rises past {limit:g} dB.", "",
             "| state | ngspice's edge | restia's edge | restia less ngspice |", "|---|---|---|---|"]
    for state in STATES:
        error = found.errors[state]
        lines.append(f"| {state} | {edge_text(spice[state], top)} | {edge_text(found.edges[state], top)} "
                     f"| {'' if error is None else f'{error:+.1f} fF'} |")
    inside = [error for error in found.errors.values() if error is not None]
    if inside:
        largest = max(inside, key=abs)
        lines += ["", f"Where both edges lie in the sweep restia's is {min(inside):+.1f} to {max(inside):+.1f} fF "
                      f"from ngspice's, at most {abs(largest):.1f} fF."]
    restia_broken, spice_broken = breaks(restia_rows, limits), breaks(spice_rows, limits)
    lines += ["", f"Twice the drawn C is {double_ff:.2f} fF at cap_{cap}. ngspice's figures there are interpolated "
                  f"between the sweep's steps.", "",
              "| row | limit | restia at 2C | ngspice at 2C |", "|---|---|---|---|"]
    for row in ROWS:
        lines.append(f"| {row} | {limits[row]:g} dB | {restia_rows[row]:.3f} dB | {spice_rows[row]:.3f} dB |")
    verdict = "the same" if restia_broken == spice_broken else "not the same"
    lines += ["", f"restia predicts that 2C breaks {', '.join(restia_broken) or 'no row'}, and ngspice's sweep "
                  f"breaks {', '.join(spice_broken) or 'no row'}: {verdict}."]
    figures = {"errors": found.errors, "restia_edges": found.edges, "spice_edges": spice,
               "double_ff": double_ff, "restia_rows": restia_rows, "spice_rows": spice_rows,
               "same_break": restia_broken == spice_broken}
    return "\n".join(lines), figures
