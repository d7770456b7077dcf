#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from itertools import product
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)
PASSIVES = ("typ", "wcs", "bcs")
BAND = Decimal("0.1")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["point", "process", "vdd", "temp", "passives", "row", "stretch", "value", "unit",
                "limit", "mark", "worst", "keep"]


class CrossingsError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: Decimal | None
    high: Decimal | None
    kind: str
    corners: list | None
    samples: int | None = None


@dataclass
class Figure:
    row: str
    where: str
    value: Decimal
    text: str
    unit: str


# reading the configuration

def read_toml(path, included_by=None):
    source = f"{path}, included by {included_by}" if included_by else str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"{source}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise CrossingsError(f"{source}: not text")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{source}: not valid TOML ({error})")


def read_config(path, chain=(), included_by=None):
    # includes come ahead of the file itself, so locked corners and rows lead
    config = read_toml(path, included_by)
    include = config.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise CrossingsError(f"{path}: include must be a path or a list of paths")
    files = []
    for name in include:
        if name in chain or name == str(path):
            raise CrossingsError(f"{path}: includes {name}, which includes {path} again")
        files += read_config(name, chain + (str(path),), path)
    return files + [(str(path), config)]


def entries(path, config, key):
    table = config.get(key, [])
    if not isinstance(table, list) or not all(isinstance(entry, dict) for entry in table):
        raise CrossingsError(f"{path}: {key} must be written as [[{key}]] tables")
    return table


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_corners(files):
    corners = {}
    for path, config in files:
        for corner in entries(path, config, "corner"):
            name = corner.get("name")
            if not isinstance(name, str) or not name:
                raise CrossingsError(f"{path}: a [[corner]] has no name")
            if name in corners:
                raise CrossingsError(f"{path}: corner {name} is defined twice")
            if not isinstance(corner.get("process"), str):
                raise CrossingsError(f"{path}: corner {name} has no process")
            for key in ("vdd", "temp"):
                if not is_number(corner.get(key)):
                    raise CrossingsError(f"{path}: corner {name} has no number for {key}")
            for key in ("res", "cap"):
                if not isinstance(corner.get(key, "typ"), str):
                    raise CrossingsError(f"{path}: corner {name} has {key} = {corner[key]!r}, not a name")
            if not isinstance(corner.get("params", {}), dict):
                raise CrossingsError(f"{path}: corner {name} has params that are not a table")
            corners[name] = corner
    return corners


def corner_key(process, vdd, temp, res="typ", cap="typ"):
    # supplies compare to the mV and temperatures to the mK
    return (process, round(vdd * 1000), round(temp * 1000), res, cap)


def key_of(corner):
    return corner_key(corner["process"], corner["vdd"], corner["temp"],
                      corner.get("res", "typ"), corner.get("cap", "typ"))


def passives_of(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return res if res == cap else f"res {res}, cap {cap}"


# writing the configuration of the crossings

def point_name(process, vdd, temp, passives):
    side = "m" if temp < 0 else "t"
    return f"x_{process}_{round(vdd * 100)}_{side}{abs(temp)}_{passives}"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n").replace("\t", "\\t")
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingsError(f"cannot write {value!r} as TOML")


def new_points(config_path):
    """The configuration's corners, and each point of the product of the ranges that none of them holds."""
    files = read_config(config_path)
    corners = read_corners(files)
    if "tt" not in corners:
        raise CrossingsError(f"{config_path}: no corner named tt among {', '.join(corners) or 'none'}")
    held = {key_of(corner) for corner in corners.values()}

    points = []
    for process, vdd, temp, passives in product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES):
        if corner_key(process, vdd, temp, passives, passives) in held:
            continue
        name = point_name(process, vdd, temp, passives)
        if name in corners:
            raise CrossingsError(f"{config_path}: corner {name} exists but is not the point it names")
        points.append((name, process, vdd, temp, passives))
    return corners, points


def crossings_config(config_path):
    corners, points = new_points(config_path)
    params = corners["tt"].get("params", {})

    lines = [f"# written by tools/crossings.py from {config_path}",
             f"include = {toml_value(str(config_path))}",
             f"name = {toml_value(Path(config_path).stem + '-crossings')}"]
    for name, process, vdd, temp, passives in points:
        lines += ["", "[[corner]]", f"name = {toml_value(name)}", f"process = {toml_value(process)}",
                  f"vdd = {toml_value(vdd)}", f"temp = {toml_value(temp)}"]
        if passives != "typ":
            lines += [f"res = {toml_value(passives)}", f"cap = {toml_value(passives)}"]
        if params:
            lines.append(f"params = {toml_value(params)}")
    return "\n".join(lines) + "\n", len(points)


# reading the rows and the figures

def bound(path, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if not is_number(value) or not math.isfinite(value):
        raise CrossingsError(f"{path}: row {entry['name']} has {key} = {value!r}, not a number")
    return Decimal(repr(value))


def read_rows(files, corners):
    benches = {bench.get("name") for path, config in files for bench in entries(path, config, "bench")}
    rows = {}
    for path, config in files:
        for entry in entries(path, config, "spec"):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise CrossingsError(f"{path}: a [[spec]] row has no name")
            if name in rows:
                raise CrossingsError(f"{path}: row {name} is defined twice")
            figure = entry.get("figure")
            if not isinstance(figure, str) or "." not in figure:
                raise CrossingsError(f"{path}: row {name} has no figure of the form BENCH.NAME")
            low, high = bound(path, entry, "min"), bound(path, entry, "max")
            if low is None and high is None:
                raise CrossingsError(f"{path}: row {name} has neither min nor max")
            only = entry.get("corners")
            if only is not None:
                if not isinstance(only, list) or any(corner not in corners for corner in only):
                    raise CrossingsError(f"{path}: row {name} has corners {only!r}, not a list of its corners")

            if entry.get("samples"):
                kind = "sampled"
            elif entry.get("stretch") is True:
                kind = "stretch"
            elif figure.split(".")[0] not in benches:
                kind = "layout"
            elif "at" in entry:
                raise CrossingsError(f"{path}: row {name} sweeps 'at', whose figures have no single corner")
            else:
                kind = "corner"
            rows[name] = Row(name, figure, str(entry.get("unit", "")), low, high, kind, only,
                             entry.get("samples"))
    return rows


def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file, strict=True))
    except OSError as error:
        raise CrossingsError(f"{path}: cannot be read ({error.strerror})")
    except (csv.Error, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path}: not a readable CSV file ({error})")
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = Decimal(text)
        except InvalidOperation:
            value = None
        if value is None or not value.is_finite():
            raise CrossingsError(f"{path}, line {number}: {row} at {where} is {text!r}, not a number")
        figures.append((number, Figure(row, where, value, text.strip(), unit)))
    return figures


# judging

def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low}")
    if row.high is not None:
        parts.append(f"at most {row.high}")
    return ", ".join(parts)


def mark(row, value):
    # a limit of 0 has no band, so a figure exactly at any limit is near
    marks = []
    if row.low is not None:
        if value < row.low:
            marks.append("miss")
        elif value == row.low or value < row.low + abs(row.low) * BAND:
            marks.append("near")
    if row.high is not None:
        if value > row.high:
            marks.append("miss")
        elif value == row.high or value > row.high - abs(row.high) * BAND:
            marks.append("near")
    return "miss" if "miss" in marks else "near" if marks else ""


def bounds(row, value):
    pairs = []
    if row.low is not None:
        pairs.append((value - row.low, f"min {row.low}"))
    if row.high is not None:
        pairs.append((row.high - value, f"max {row.high}"))
    return pairs


def margin(row, value):
    return min(room for room, _ in bounds(row, value))


def worst_of(row, figures):
    # the first of equal figures wins, in the order of the corners
    if not figures:
        return None
    return min(figures, key=lambda figure: margin(row, figure.value))


def short(value):
    return f"{float(value):.5g}"


def number_text(value):
    return f"{value:g}" if is_number(value) else str(value)


def reason(row, figure, status):
    unit = f" {row.unit}" if row.unit else ""
    verb = "misses" if status == "miss" else "lies within 10 % of"
    bound = min(bounds(row, figure.value), key=lambda pair: pair[0])[1]
    return f"{row.name} {short(figure.value)}{unit} {verb} {bound}"


def crossings_table(config_path, values_path):
    files = read_config(config_path)
    corners = read_corners(files)
    rows = read_rows(files, corners)
    figures = read_values(values_path)

    found = {}
    for line, figure in figures:
        row = rows.get(figure.row)
        if row is None:
            raise CrossingsError(f"{values_path}, line {line}: row {figure.row} is not a [[spec]] row of {config_path}")
        if row.unit and figure.unit and figure.unit != row.unit:
            raise CrossingsError(f"{values_path}, line {line}: row {row.name} is in {figure.unit}, "
                                 f"but in {row.unit} in {config_path}")
        if row.kind in ("sampled", "layout"):
            continue
        if row.kind == "corner":
            if figure.where not in corners:
                raise CrossingsError(f"{values_path}, line {line}: {figure.where!r} is not a corner of {config_path}")
            if row.corners is not None and figure.where not in row.corners:
                raise CrossingsError(f"{values_path}, line {line}: row {row.name} is not run at {figure.where}")
        if (row.name, figure.where) in found:
            raise CrossingsError(f"{values_path}, line {line}: a second figure of {row.name} at {figure.where}")
        found[row.name, figure.where] = figure

    table_rows = [row for row in rows.values() if row.kind == "corner"]
    if not table_rows:
        raise CrossingsError(f"{config_path}: no [[spec]] row is judged at every corner")
    run = [name for name in corners if any((row.name, name) in found for row in table_rows)]
    if not run:
        raise CrossingsError(f"{values_path}: no figure at any corner of {config_path}")
    for row in table_rows:
        for corner in run:
            if (row.corners is None or corner in row.corners) and (row.name, corner) not in found:
                raise CrossingsError(f"{values_path}: row {row.name} has no figure at corner {corner}")

    # marks and worst figures
    marks, reasons, worst = {}, {corner: [] for corner in run}, {}
    for row in rows.values():
        if row.kind not in ("corner", "stretch"):
            continue
        present = [figure for (name, _), figure in found.items() if name == row.name]
        if row.kind == "corner":
            present.sort(key=lambda figure: run.index(figure.where))
        worst[row.name] = worst_of(row, present)
        for figure in present:
            status = mark(row, figure.value)
            marks[row.name, figure.where] = status
            if status and row.kind == "corner":
                reasons[figure.where].append(reason(row, figure, status))
    keep = [corner for corner in run if reasons[corner]]
    stretch_rows = [row for row in rows.values() if row.kind == "stretch"]
    left_out = [row for row in rows.values() if row.kind in ("sampled", "layout")]

    # markdown
    lines = [f"# Crossings of {config_path}", "",
             f"Written by tools/crossings.py from {values_path}, which holds {len(run)} corners. A figure marked (miss) "
             "is past its limit, and one marked (near) lies within 10 % of it.", ""]
    header = ["Point", "Process", "VDD (V)", "Temp (°C)", "Passives"]
    header += [f"{row.name} ({row.unit})" if row.unit else row.name for row in table_rows]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name in run:
        corner = corners[name]
        cells = [name, corner["process"], number_text(corner["vdd"]), number_text(corner["temp"]),
                 passives_of(corner)]
        for row in table_rows:
            figure = found.get((row.name, name))
            if figure is None:
                cells.append("")
                continue
            status = marks[row.name, name]
            cells.append(short(figure.value) + (f" ({status})" if status else ""))
        lines.append("| " + " | ".join(cells) + " |")

    def worst_table(selected):
        table = ["| Row | Limit | Worst | Unit | Where | Mark |", "|---|---|---|---|---|---|"]
        for row in selected:
            figure = worst[row.name]
            if figure is None:
                table.append(f"| {row.name} | {limit_text(row)} | no figure | {row.unit} |  |  |")
                continue
            status = marks[row.name, figure.where]
            table.append(f"| {row.name} | {limit_text(row)} | {short(figure.value)} | {row.unit} "
                         f"| {figure.where} | {status} |")
        return table

    lines += ["", "## Worst figures", ""] + worst_table(table_rows)
    lines += ["", "## Points to keep", ""]
    if keep:
        lines += [f"- {corner}: {'; '.join(reasons[corner])}" for corner in keep]
    else:
        lines.append("No point misses a row or lies within 10 % of a limit.")
    if stretch_rows:
        lines += ["", "## Stretch rows", "",
                  "Stretch rows gate nothing, so their marks keep no point.", ""] + worst_table(stretch_rows)
    notes = []
    for row in left_out:
        if row.kind == "sampled":
            notes.append(f"{row.name} is left out because it runs {row.samples} mismatch samples "
                         "at the typical corner only.")
        else:
            notes.append(f"{row.name} is left out because {row.figure} is measured once on the layout.")
    if notes:
        lines += ["", "## Rows left out", ""] + [f"- {note}" for note in notes]
    markdown = "\n".join(lines) + "\n"

    # csv, one line for each figure
    table = [TABLE_HEADER]
    for row in table_rows + stretch_rows:
        present = [found[row.name, name] for name in run if (row.name, name) in found]
        present += [figure for (name, where), figure in found.items() if name == row.name and where not in run]
        for figure in present:
            corner = corners.get(figure.where)
            place = [corner["process"], number_text(corner["vdd"]), number_text(corner["temp"]),
                     passives_of(corner)] if corner else ["", "", "", ""]
            kept = "" if figure.where not in run else "yes" if figure.where in keep else "no"
            table.append([figure.where, *place, row.name, "yes" if row.kind == "stretch" else "no",
                          figure.text, row.unit or figure.unit, limit_text(row), marks[row.name, figure.where],
                          "yes" if worst[row.name] is figure else "no", kept])

    return markdown, table, [(corner, reasons[corner]) for corner in keep], notes


# figures of each light state, read from the ac bench's run logs

STATE_FIGURE = re.compile(r"^(peaking|bw|zt)_(dark|(?:drawn|pushed)_\du\d)_(db|mhz|dbohm) = (\S*)\s*$")
STATE_KINDS = {"peaking": ("db", "ac.peaking_lit_db", "largest"), "bw": ("mhz", "ac.bw_lit_mhz", "least")}
# the transimpedance of each state goes into the table but is judged by no row of its own
STATE_UNITS = {"peaking": "db", "bw": "mhz", "zt": "dbohm"}


def read_state_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise CrossingsError(f"{path}: not text")
    figures = {}
    for line in text.splitlines():
        match = STATE_FIGURE.match(line.strip())
        if not match:
            continue
        kind, state, unit, text = match.groups()
        if unit != STATE_UNITS[kind]:
            raise CrossingsError(f"{path}: {kind}_{state}_{unit} is not in {STATE_UNITS[kind]}")
        try:
            value = Decimal(text)
        except InvalidOperation:
            value = None
        if value is None or not value.is_finite():
            raise CrossingsError(f"{path}: {kind}_{state}_{unit} is {text!r}, not a number")
        if (kind, state) in figures:
            raise CrossingsError(f"{path}: {kind}_{state}_{unit} is printed twice")
        figures[kind, state] = Figure(f"{kind}_{state}", "", value, text, unit)
    return figures


def state_order(state):
    if state == "dark":
        return (0, "")
    sense, level = state.split("_")
    return (1 if sense == "drawn" else 2, level)


def states_table(config_path, runs):
    files = read_config(config_path)
    corners = read_corners(files)
    rows = read_rows(files, corners)
    judged = {}
    for kind, (_, figure, _) in STATE_KINDS.items():
        found = [row for row in rows.values() if row.figure == figure]
        if not found:
            raise CrossingsError(f"{config_path}: no [[spec]] row judges {figure}")
        judged[kind] = found[0]

    found, states = {}, None
    for name in corners:
        figures = read_state_log(Path(runs) / name / "run.log")
        if not figures:
            raise CrossingsError(f"{Path(runs) / name / 'run.log'}: no figure of any light state")
        here = {state for _, state in figures}
        for kind in STATE_UNITS:
            lacking = sorted(state for state in here if (kind, state) not in figures)
            if lacking:
                raise CrossingsError(f"{Path(runs) / name / 'run.log'}: no {kind} figure of {', '.join(lacking)}")
        if states is None:
            states, first = here, name
        elif here != states:
            raise CrossingsError(f"{Path(runs) / name / 'run.log'}: light states {', '.join(sorted(here))} "
                                 f"differ from those at {first}")
        for (kind, state), figure in figures.items():
            figure.where = name
            found[kind, state, name] = figure
    states = sorted(states, key=state_order)

    # the first of equal figures wins, in the order of the corners
    worst = {}
    for kind in STATE_KINDS:
        row = judged[kind]
        for state in states:
            worst[kind, state] = worst_of(row, [found[kind, state, name] for name in corners])
        lit = [worst[kind, state] for state in states if state != "dark"]
        worst[kind, "lit"] = worst_of(row, lit) if lit else None

    def cell(kind, figure):
        status = mark(judged[kind], figure.value)
        return short(figure.value) + (f" ({status})" if status else "")

    lines = [f"# Light states of {config_path}", "",
             f"Written by tools/crossings.py from the ac bench's run logs under {runs}, at {len(corners)} corners. "
             f"Peaking is judged against the row {judged['peaking'].name} ({limit_text(judged['peaking'])} "
             f"{judged['peaking'].unit}) and bandwidth against {judged['bw'].name} "
             f"({limit_text(judged['bw'])} {judged['bw'].unit}). drawn states draw the photocurrent out of in "
             "and raise out, pushed states push it into in and lower out.", "",
             "| State | Peaking, largest (dB) | Where | Bandwidth, least (MHz) | Where |", "|---|---|---|---|---|"]
    for state in states:
        peaking, bandwidth = worst["peaking", state], worst["bw", state]
        lines.append(f"| {state} | {cell('peaking', peaking)} | {peaking.where} "
                     f"| {cell('bw', bandwidth)} | {bandwidth.where} |")
    for kind, title in (("peaking", "largest lit peaking"), ("bw", "least lit bandwidth")):
        figure = worst[kind, "lit"]
        if figure is None:
            continue
        lines += ["", f"## Every state at {figure.where}, the point of the {title}", "",
                  "| State | Peaking (dB) | Bandwidth (MHz) |", "|---|---|---|"]
        for state in states:
            lines.append(f"| {state} | {cell('peaking', found['peaking', state, figure.where])} "
                         f"| {cell('bw', found['bw', state, figure.where])} |")
    markdown = "\n".join(lines) + "\n"

    table = [["point", "state", "peaking_db", "bw_mhz", "zt_dbohm"]]
    for name in corners:
        for state in states:
            table.append([name, state, found["peaking", state, name].text, found["bw", state, name].text,
                          found["zt", state, name].text])
    return markdown, table, worst


# output

def write_files(contents):
    # every file goes to a temporary name first, so a failure leaves none of them behind
    staged = []
    try:
        for path, write in contents:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append((temporary, path))
            with os.fdopen(handle, "w", newline="") as file:
                write(file)
    except OSError as error:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
        raise CrossingsError(f"{error.filename or path}: cannot be written ({error.strerror})")
    for temporary, path in staged:
        os.replace(temporary, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write a configuration with a corner at each new point")
    config.add_argument("config")
    config.add_argument("out")
    table = commands.add_parser("table", help="mark the figures of a run of those corners")
    table.add_argument("config")
    table.add_argument("values")
    table.add_argument("markdown")
    table.add_argument("--csv")
    states = commands.add_parser("states", help="tabulate the light states of the ac bench at every corner")
    states.add_argument("config")
    states.add_argument("runs", help="the ac bench's folder of a signoff run, with CORNER/run.log")
    states.add_argument("markdown")
    states.add_argument("--csv")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.command == "config":
            text, count = crossings_config(arguments.config)
            write_files([(arguments.out, lambda file: file.write(text))])
            print(f"crossings: {count} points written to {arguments.out}", file=sys.stderr)
            return 0

        if arguments.command == "states":
            markdown, table, worst = states_table(arguments.config, arguments.runs)
            outputs = [(arguments.markdown, lambda file: file.write(markdown))]
            if arguments.csv:
                outputs.append((arguments.csv, lambda file: csv.writer(file, lineterminator="\n").writerows(table)))
            write_files(outputs)
            for kind in STATE_KINDS:
                figure = worst[kind, "lit"]
                if figure is not None:
                    print(f"{figure.row} {short(figure.value)} at {figure.where}")
            print(f"crossings: light states in {arguments.markdown}", file=sys.stderr)
            return 0

        markdown, table, keep, notes = crossings_table(arguments.config, arguments.values)
        outputs = [(arguments.markdown, lambda file: file.write(markdown))]
        if arguments.csv:
            outputs.append((arguments.csv, lambda file: csv.writer(file, lineterminator="\n").writerows(table)))
        write_files(outputs)
    except CrossingsError as error:
        print(f"crossings: {error}; nothing written", file=sys.stderr)
        return 1

    for note in notes:
        print(f"crossings: {note}", file=sys.stderr)
    for corner, reasons in keep:
        print(f"{corner}  {'; '.join(reasons)}")
    print(f"crossings: points to keep: {len(keep)}, table in {arguments.markdown}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
