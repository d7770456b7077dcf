"""restia's open-loop and closed-loop figures against ngspice at every corner of the specification."""
import csv
import math
import os
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from restia import bias, closedloop, openloop
from restia import sizes as sizes_file
from restia.spice import SpiceError, parse_figures, read_corners, run_deck, tia_bench

TOLERANCE = 0.03
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")
CORNER_KEYS = ("process", "vdd", "temp")
CORNER_PARAMS = ("cpd", "cload")
GDS_CORNER = "ff_hot"


class ModelsError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    unit: str
    scale: float


# gain is compared in dB and its ratio taken as 10^(difference/20); the noise as a density in V/sqrt(Hz)
FIGURES = (
    Figure("gain_db", "open-loop gain at 1 kHz", "dB", 1.0),
    Figure("open_f3_hz", "open-loop -3 dB frequency", "MHz", 1e-6),
    Figure("zt_ohm", "transimpedance at 10 kHz", "kohm", 1e-3),
    Figure("closed_f3_hz", "closed-loop -3 dB frequency", "MHz", 1e-6),
    Figure("noise_v_rthz", "output noise density at 1 MHz", "nV/rtHz", 1e9),
)
NAMES = tuple(figure.name for figure in FIGURES)


@dataclass(frozen=True)
class Pair:
    sizes: Path
    netlist: Path


@dataclass(frozen=True)
class Row:
    """One figure of one sizes file at one corner; a side that could not be computed is None with a note."""
    sizes: str
    corner: str
    figure: str
    restia: float | None
    spice: float | None
    note: str = ""

    @property
    def ratio(self):
        return ratio(self.figure, self.restia, self.spice)

    @property
    def passed(self):
        return within(self.ratio)


# judgement

def ratio(figure, restia, spice):
    """restia over ngspice, or None where either side is missing or the ratio has no meaning."""
    if figure not in NAMES:
        raise ModelsError(f"unknown figure {figure!r}")
    if restia is None or spice is None or not (math.isfinite(restia) and math.isfinite(spice)):
        return None
    if figure == "gain_db":
        return 10 ** ((restia - spice) / 20)
    if not spice > 0:
        return None
    return restia / spice


def within(value):
    """A ratio inside 0.97 to 1.03, the ends included; a missing or non-finite ratio is outside."""
    if value is None or not math.isfinite(value):
        return False
    return 1 - TOLERANCE <= value <= 1 + TOLERANCE


def error(row):
    """How far a row's ratio lies from 1; a row without a ratio is the worst there can be."""
    value = row.ratio
    return math.inf if value is None else abs(value - 1)


def worst(rows):
    rows = list(rows)
    if not rows:
        raise ModelsError("no figures to judge")
    return max(rows, key=error)


def judge(rows):
    """Misses at 3 %, the worst figure, and whether every figure passed."""
    rows = list(rows)
    misses = [row for row in rows if not row.passed]
    return {"rows": len(rows), "misses": misses, "worst": worst(rows), "passed": not misses}


# inputs

def pairs(paths):
    """Sizes files, each followed by its schematic netlist."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise ModelsError("no sizes file given")
    if len(paths) % 2:
        raise ModelsError(f"the sizes file {paths[-1]} has no netlist after it")
    found = [Pair(sizes, netlist) for sizes, netlist in zip(paths[::2], paths[1::2])]
    for pair in found:
        for path, what in ((pair.sizes, "sizes file"), (pair.netlist, "netlist")):
            if not path.is_file():
                raise ModelsError(f"the {what} {path} does not exist")
        sizes_file.read(pair.sizes)
    return found


def corners_of(limits, names=CORNERS):
    """The [[corner]] tables of the named corners, each with a process, vdd, temp, cpd and cload."""
    try:
        corners = read_corners(limits)
    except (SpiceError, KeyError, TypeError) as problem:
        raise ModelsError(f"{limits}: no corners can be read ({problem})")
    missing = [name for name in names if name not in corners]
    if missing:
        raise ModelsError(f"{limits} has no corner {', '.join(missing)}")
    for name in names:
        corner = corners[name]
        params = corner.get("params", {})
        lacking = [key for key in CORNER_KEYS if key not in corner]
        lacking += [key for key in CORNER_PARAMS if not isinstance(params, dict) or key not in params]
        if lacking:
            raise ModelsError(f"{limits}: corner {name} has no {' or '.join(lacking)}")
    return [corners[name] for name in names]


def open_corner(corner):
    """The open-loop Corner of a [[corner]] table, its cload as the load."""
    return openloop.Corner(corner["process"], float(corner["temp"]), float(corner["vdd"]), corner.get("cap", "typ"),
                           float(corner["params"]["cload"]))


# runs

FAILURES = (openloop.OpenLoopError, closedloop.ClosedLoopError, bias.BiasError, sizes_file.SizesError, SpiceError,
            ValueError)


def attempt(side, work):
    try:
        return work(), ""
    except FAILURES as problem:
        return None, f"{side}: {problem}"


def compare_corner(task):
    """Both comparisons of one sizes file at one corner, in the run folder of its own."""
    pair, corner, folder = task
    folder = Path(folder)
    opened = open_corner(corner)
    notes = []

    predicted_open, note = attempt("restia open loop", lambda: openloop.predict(pair.sizes, opened))
    notes.append(note)
    simulated_open, note = attempt("ngspice open loop",
                                   lambda: openloop.simulate(pair.sizes, folder / "openloop", opened))
    notes.append(note)
    predicted, note = attempt("restia closed loop",
                              lambda: closedloop.predict(pair.sizes, corner, folder / "restia"))
    notes.append(note)
    simulated, note = attempt("ngspice closed loop",
                              lambda: closedloop.simulate(pair.netlist, corner, folder / "ngspice"))
    notes.append(note)

    def pick(result, field, transform=None):
        if result is None:
            return None
        value = getattr(result, field)
        return transform(value) if transform else value

    sides = {
        "gain_db": (pick(predicted_open, "gain_db"), pick(simulated_open, "gain_db"), notes[:2]),
        "open_f3_hz": (pick(predicted_open, "f3_hz"), pick(simulated_open, "f3_hz"), notes[:2]),
        "zt_ohm": (pick(predicted, "zt_ohm"), pick(simulated, "zt_ohm"), notes[2:]),
        "closed_f3_hz": (pick(predicted, "f3_hz"), pick(simulated, "f3_hz"), notes[2:]),
        "noise_v_rthz": (pick(predicted, "noise_v2_hz", math.sqrt), pick(simulated, "noise_v2_hz", math.sqrt),
                         notes[2:]),
    }
    return [Row(str(pair.sizes), corner["name"], name, restia, spice, "; ".join(note for note in noted if note))
            for name, (restia, spice, noted) in sides.items()]


def run(found, corners, work, jobs=None):
    """Rows of every pair at every corner, in the order given."""
    work = Path(work)
    tasks = [(pair, corner, str(work / f"{index}_{pair.sizes.stem}" / corner["name"]))
             for index, pair in enumerate(found, start=1) for corner in corners]
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return [row for rows in pool.map(compare_corner, tasks) for row in rows]


# stage one's nmos gds

@dataclass(frozen=True)
class Gds:
    sizes: str
    corner: str
    table: float
    table_nodes: tuple
    spice: float
    spice_nodes: tuple
    table_at_spice: float


def gds_deck(netlist, corner):
    try:
        cell = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ModelsError(f"{netlist}: cannot be read ({problem})")
    return "\n".join([
        "stage one nmos operating point",
        tia_bench(cell, corner),
        ".control",
        "op",
        "let gds = @n.xdut.xmn1.nsg13_lv_nmos[gds]",
        "let in_v = v(in)",
        "let n1_v = v(xdut.n1)",
        "echo gds = $&gds",
        "echo in_v = $&in_v",
        "echo n1_v = $&n1_v",
        ".endc",
        ".end",
        "",
    ])


def stage_one_gds(pair, corner, folder):
    """gds of stage one's nmos from the tables at restia's operating point and from ngspice's .op."""
    sizes = sizes_file.read(pair.sizes)
    stage = sizes.stage1
    tabled = bias.Corner(corner["process"], float(corner["temp"]), float(corner["vdd"]))
    nodes = bias.closed_loop(tabled, sizes.stages)

    def table(vin, vout):
        return tabled.value(bias.NMOS, "gds", stage.nmos_w, stage.fingers, stage.l, vin, vout)

    try:
        figures = parse_figures(run_deck(gds_deck(pair.netlist, corner), folder), ("gds", "in_v", "n1_v"))
    except SpiceError as problem:
        raise ModelsError(f"ngspice operating point: {problem}")
    spice_nodes = (figures["in_v"], figures["n1_v"])
    return Gds(str(pair.sizes), corner["name"], table(nodes[0], nodes[1]), (nodes[0], nodes[1]), figures["gds"],
               spice_nodes, table(*spice_nodes))


# report

def tables_commit():
    """The last commit that changed tables/, or 'unknown'."""
    found = subprocess.run(["git", "log", "-1", "--format=%h", "--", "tables"], capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def shown(figure, value):
    if value is None:
        return "n/a"
    return f"{value * figure.scale:.3f}" if figure.unit != "dB" else f"{value:.2f}"


def write_csv(path, rows, stamp, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command} (restia/models.py), {stamp}\n")
        handle.write("# SI units: gain in dB, frequencies in Hz, transimpedance in ohm, noise in V/sqrt(Hz); "
                     "gain ratio 10^(difference/20)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sizes", "corner", "figure", "restia", "ngspice", "ratio", "within_3pct", "note"])
        for row in rows:
            writer.writerow([row.sizes, row.corner, row.figure,
                             "" if row.restia is None else f"{row.restia:.6g}",
                             "" if row.spice is None else f"{row.spice:.6g}",
                             "" if row.ratio is None else f"{row.ratio:.5f}",
                             "yes" if row.passed else "no", row.note])


def verdict(judged, what):
    count = len(judged["misses"])
    worst_row = judged["worst"]
    titles = {figure.name: figure.title for figure in FIGURES}
    where = f"the {titles[worst_row.figure]} at {worst_row.corner}"
    if worst_row.ratio is None:
        where += " (not computed)"
    else:
        where += f" (ratio {worst_row.ratio:.4f})"
    if judged["passed"]:
        return f"Verdict for {what}: pass, every figure is within 3 % of ngspice; the worst is {where}."
    return f"Verdict for {what}: fail, {count} of {judged['rows']} figures miss 3 %; the worst is {where}."


def sizes_lines(sizes, rows, corners):
    figures = {figure.name: figure for figure in FIGURES}
    lines = [f"## {sizes}", "",
             "Ratios of restia over ngspice (the gain's as 10^(difference/20)); a figure outside 0.97 to 1.03 "
             "is marked.", "",
             "| corner | " + " | ".join(figure.title for figure in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for corner in corners:
        cells = []
        for name in NAMES:
            row = next(row for row in rows if row.corner == corner and row.figure == name)
            text = "n/a" if row.ratio is None else f"{row.ratio:.4f}"
            cells.append(text if row.passed else f"**{text}** miss")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | figure | unit | restia | ngspice | ratio | within 3 % |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        figure = figures[row.figure]
        lines.append(f"| {row.corner} | {figure.title} | {figure.unit} | {shown(figure, row.restia)} | "
                     f"{shown(figure, row.spice)} | {'n/a' if row.ratio is None else f'{row.ratio:.4f}'} | "
                     f"{'yes' if row.passed else 'no'} |")
    notes = [row for row in rows if row.note]
    if notes:
        lines += ["", "Figures that could not be computed:", ""]
        lines += [f"- {row.corner}, {figures[row.figure].title}: {row.note}" for row in notes]
    lines += ["", verdict(judge(rows), sizes), ""]
    return lines


def gds_line(gds):
    if isinstance(gds, str):
        return f"Stage one's nmos gds could not be compared: {gds}"
    return (f"Stage one's nmos gds for {gds.sizes} at {gds.corner}: the tables give {gds.table * 1e6:.2f} uS at "
            f"restia's operating point (in {gds.table_nodes[0]:.4f} V, n1 {gds.table_nodes[1]:.4f} V), ngspice's "
            f".op gives {gds.spice * 1e6:.2f} uS (xdut.xmn1, in {gds.spice_nodes[0]:.4f} V, n1 "
            f"{gds.spice_nodes[1]:.4f} V), a ratio of {gds.table / gds.spice:.4f}. The tables at ngspice's voltages "
            f"give {gds.table_at_spice * 1e6:.2f} uS.")


def report(rows, gds, out, stamp, command, seconds, jobs):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corners = list(dict.fromkeys(row.corner for row in rows))
    groups = list(dict.fromkeys(row.sizes for row in rows))
    judged = judge(rows)
    lines = ["# Models against ngspice", "",
             f"Written by `{command}` (restia/models.py), {stamp}. restia's figures come from the gm/ID tables at "
             f"that commit (tables/ last changed at {tables_commit()}).", "",
             "Each sizes file is run at every corner of the specification's [[corner]] tables. The open loop is "
             "restia's equation 3.2 on the table values (restia.openloop.predict) against ngspice .ac of the same "
             "three-inverter amplifier with C (restia.openloop.simulate), loaded by the corner's cload. The closed "
             "loop is restia's Z-method and complete two-port noise model (restia.closedloop.predict) against "
             "ngspice .ac and .noise of the schematic netlist in the ac bench's setting (restia.closedloop.simulate). "
             "A figure passes when restia over ngspice lies within 0.97 to 1.03. The gain's ratio is "
             "10^(difference in dB/20), and the noise is compared as a density in V/sqrt(Hz), so its power ratio "
             "is the square. The study reports and is not a gate.", "",
             f"The study took {seconds:.0f} s with {jobs} workers, one ngspice run folder each. Every figure is in "
             "models.csv.", "",
             gds_line(gds), ""]
    for sizes in groups:
        lines += sizes_lines(sizes, [row for row in rows if row.sizes == sizes], corners)
    lines += [verdict(judged, "the study"), ""]
    (out / "report.md").write_text("\n".join(lines))
    write_csv(out / "models.csv", rows, stamp, command)
    return out / "report.md"
