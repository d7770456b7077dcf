"""restia's prediction held to signoff's figures of a crossings run, row by row and light state by light state."""
import csv
import datetime
import re
import subprocess
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from restia import predict

STATES = tuple(name for name, _ in predict.STATES)
ROWS_HEADER = ["row", "where", "value", "unit"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATES_HEADER = ["point", "state", "zt_dbohm", "bw_mhz", "peaking_db"]

# each state figure, its unit and the figures of the rows that bound it in the dark and when lit
STATE_FIGURES = {"zt_dbohm": ("dBOhm", "ac.zt_dbohm", "ac.zt_dbohm"),
                 "bw_mhz": ("MHz", "ac.bw_mhz", "ac.bw_lit_mhz"),
                 "peaking_db": ("dB", "ac.peaking_db", "ac.peaking_lit_db")}

# figures are printed as the crossings table prints them
short = predict.crossings().short

WORST_SHARE = Decimal("0.02")
EVERY_LEVEL = "every light level"


class AgainstError(ValueError):
    pass


@dataclass(frozen=True)
class Tolerance:
    amount: Decimal
    relative: bool
    gate: Decimal | None = None

    def text(self, unit):
        unit = "dB" if unit.startswith("dB") else unit
        if self.relative:
            return f"{float(self.amount) * 100:g} %"
        text = f"{float(self.amount):g} {unit}"
        return f"{text} above {float(self.gate):g} {unit}" if self.gate is not None else text

    def holds(self, predicted, simulated):
        # peaking is held only where either figure rises above the gate
        if self.gate is not None and predicted <= self.gate and simulated <= self.gate:
            return None
        room = self.amount * abs(simulated) if self.relative else self.amount
        return abs(predicted - simulated) <= room


TEN_PERCENT = Tolerance(Decimal("0.10"), True)
HALF_DB = Tolerance(Decimal("0.5"), False)
PEAKING = Tolerance(Decimal("0.2"), False, Decimal("0.1"))
TOLERANCES = {"transimpedance": HALF_DB, "bandwidth": TEN_PERCENT, "bandwidth_lit": TEN_PERCENT,
              "peaking": PEAKING, "peaking_lit": PEAKING, "noise": TEN_PERCENT, "noise_input": TEN_PERCENT,
              "supply_current": TEN_PERCENT, "offset_corners": Tolerance(Decimal("0.5"), False),
              "offset": Tolerance(Decimal("0.25"), True)}
STATE_TOLERANCES = {"zt_dbohm": HALF_DB, "bw_mhz": TEN_PERCENT, "peaking_db": PEAKING}


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: Decimal | None
    high: Decimal | None
    kind: str
    corners: list | None
    statistic: str | None = None

    @property
    def stretch(self):
        return self.kind == "stretch"

    def margin(self, value):
        return predict.crossings().margin(self, value)

    def reach(self, value):
        # with both bounds, how far the figure lies from their middle, so that the least margin is the largest reach
        if self.low is not None and self.high is not None:
            return abs(value - (self.low + self.high) / 2)
        return value

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {float(self.low):g}")
        if self.high is not None:
            parts.append(f"at most {float(self.high):g}")
        return ", ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass
class Figure:
    figure: str
    point: str
    state: str
    unit: str
    predicted: Decimal
    simulated: Decimal
    error: float
    error_unit: str
    tolerance: str
    within: bool | None

    @property
    def where(self):
        return f"{self.point}, {self.state}" if self.state else self.point


@dataclass
class Worst:
    figure: str
    state: str
    unit: str
    predicted_where: str
    predicted: Decimal
    simulated_where: str
    simulated: Decimal
    simulated_at_predicted: Decimal
    holds: bool
    gates: bool


@dataclass
class Comparison:
    config: str
    rows_file: str
    states_file: str
    values_file: str
    simulated_states_file: str
    points: list
    rows: list
    figures: list
    worst: list
    notes: list

    @property
    def misses(self):
        return [figure for figure in self.figures if figure.within is False]

    @property
    def worst_misses(self):
        return [test for test in self.worst if test.gates and not test.holds]

    @property
    def passed(self):
        return not self.misses and not self.worst_misses


# the configuration's corners and rows

def read_config(path):
    """The corners and the rows with a bound of a configuration, read as tools/crossings.py reads them."""
    tool = predict.crossings()
    try:
        files = tool.read_config(path)
        corners = tool.read_corners(files)
        found = tool.read_rows(files, corners)
    except tool.CrossingsError as error:
        raise AgainstError(str(error))
    if not corners:
        raise AgainstError(f"{path}: no [[corner]]")
    statistics = {entry.get("name"): entry.get("statistic")
                  for source, config in files for entry in tool.entries(source, config, "spec")}
    benches = {bench.get("name") for source, config in files for bench in tool.entries(source, config, "bench")}
    rows = {}
    for row in found.values():
        # a stretch row measured on the layout, such as the area, is not predicted
        kind = "layout" if row.figure.split(".")[0] not in benches else row.kind
        rows[row.name] = Row(row.name, row.figure, row.unit, row.low, row.high, kind, row.corners,
                             statistics.get(row.name))
    return list(corners), rows


# the two sides' files

def read_csv(path, header):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file, strict=True))
    except OSError as error:
        raise AgainstError(f"{path}: cannot be read ({error.strerror})")
    except (csv.Error, UnicodeDecodeError) as error:
        raise AgainstError(f"{path}: not a readable CSV file ({error})")
    if not lines or lines[0] != header:
        raise AgainstError(f"{path}: the first line is not {','.join(header)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise AgainstError(f"{path}, line {number}: {len(fields)} fields, not {len(header)}")
    return list(enumerate(lines[1:], start=2))


def number(text, place):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise AgainstError(f"{place} is {text!r}, not a number")
    return value


@dataclass
class Line:
    number: int
    row: Row
    where: str
    point: str
    value: Decimal


def read_figures(path, header, corners, rows, config):
    lines = []
    for count, fields in read_csv(path, header):
        name, where, text, unit = fields[:4]
        row = rows.get(name)
        if row is None:
            raise AgainstError(f"{path}, line {count}: row {name} is not a [[spec]] row with a bound in {config}")
        point = where.split(",")[0].strip() if row.kind == "sampled" else where
        value = number(text, f"{path}, line {count}: {name} at {where}")
        if row.unit and unit != row.unit:
            raise AgainstError(f"{path}, line {count}: {name} at {where} is in {unit or 'no unit'}, "
                               f"but in {row.unit} in {config}")
        if row.kind != "layout":
            if point not in corners:
                raise AgainstError(f"{path}, line {count}: point {point} is not a corner of {config}")
            if row.corners is not None and point not in row.corners:
                raise AgainstError(f"{path}, line {count}: row {name} is not run at point {point}")
        lines.append(Line(count, row, where, point, value))
    return lines


def gather(path, lines, sampled_pairs):
    found, layout = {}, []
    for line in lines:
        if line.row.kind == "layout":
            layout.append(line)
            continue
        key = (line.row.name, line.point)
        if sampled_pairs and line.row.kind == "sampled":
            found.setdefault(key, []).append(line)
            continue
        if key in found:
            raise AgainstError(f"{path}, line {line.number}: a second figure of {line.row.name} at point {line.point}")
        found[key] = line
    if sampled_pairs:
        # signoff gives a sampled row as its two ends, mean - 3 sigma and mean + 3 sigma
        for key, value in list(found.items()):
            if not isinstance(value, list):
                continue
            row = value[0].row
            if row.statistic != "3sigma":
                raise AgainstError(f"{path}: row {row.name} is judged on {row.statistic!r}, not on 3sigma")
            if len(value) != 2:
                count = "one figure" if len(value) == 1 else f"{len(value)} figures"
                raise AgainstError(f"{path}, line {value[0].number}: row {row.name} has {count} at "
                                   f"{value[0].where!r}, not the two ends of mean +- 3 sigma")
            low, high = sorted(line.value for line in value)
            found[key] = Line(value[0].number, row, value[0].where, value[0].point, (high - low) / 2)
    return found, layout


def read_states(path, points, header, required):
    found = {}
    for count, fields in read_csv(path, header):
        line = dict(zip(header, fields))
        point, state = line["point"], line["state"]
        if point not in points:
            raise AgainstError(f"{path}, line {count}: point {point} is not a point of the crossings run")
        if state not in STATES:
            raise AgainstError(f"{path}, line {count}: {state!r} at point {point} is not a light state")
        if (point, state) in found:
            raise AgainstError(f"{path}, line {count}: a second line of {state} at point {point}")
        found[point, state] = {name: (number(line[name], f"{path}, line {count}: {name} of {state} at point {point}"),
                                      count) for name in required if name in line}
    for point in points:
        lacking = [state for state in STATES if (point, state) not in found]
        if len(lacking) == len(STATES):
            raise AgainstError(f"{path}: no light state at point {point}")
        if lacking:
            raise AgainstError(f"{path}: point {point} has no line of {', '.join(lacking)}")
    return found


def read_simulated_states(path, points):
    try:
        with open(path, newline="") as file:
            first = next(csv.reader(file), [])
    except OSError as error:
        raise AgainstError(f"{path}: cannot be read ({error.strerror})")
    except (csv.Error, UnicodeDecodeError) as error:
        raise AgainstError(f"{path}: not a readable CSV file ({error})")
    # the columns of tools/crossings.py's states table, or those of restia's own
    written = ["point", "state", "peaking_db", "bw_mhz", "zt_dbohm"]
    if first not in (written, STATES_HEADER):
        raise AgainstError(f"{path}: the first line is not {','.join(written)}, as tools/crossings.py states "
                           "writes it")
    return read_states(path, points, first, STATE_FIGURES)


# comparing

def relative_error(predicted, simulated):
    if simulated == 0:
        return 0.0 if predicted == 0 else float("inf") if predicted > simulated else float("-inf")
    return float((predicted - simulated) / abs(simulated) * 100)


def judged(name, point, state, unit, predicted, simulated, tolerance):
    # a row held only at its worst point still shows its error, relative unless it is in dB
    decibels = unit.startswith("dB")
    relative = tolerance.relative if tolerance else not decibels
    error = relative_error(predicted, simulated) if relative else float(predicted - simulated)
    error_unit = "%" if relative else "dB" if decibels else unit
    if tolerance is None:
        return Figure(name, point, state, unit, predicted, simulated, error, error_unit, "", None)
    return Figure(name, point, state, unit, predicted, simulated, error, error_unit, tolerance.text(unit),
                  tolerance.holds(predicted, simulated))


def worst_test(name, state, candidates, unit, gates=True):
    # candidates: (where, row, predicted, simulated) in the order of the corners; the first of equal figures wins
    predicted = min(candidates, key=lambda item: item[1].margin(item[2]))
    simulated = min(candidates, key=lambda item: item[1].margin(item[3]))
    at_predicted = predicted[3]
    if predicted[0] == simulated[0]:
        holds = True
    else:
        reach, worst = predicted[1].reach(at_predicted), simulated[1].reach(simulated[3])
        holds = abs(reach - worst) <= WORST_SHARE * abs(worst)
    return Worst(name, state, unit, predicted[0], predicted[2],
                 simulated[0], simulated[3], at_predicted, holds, gates)


def state_rows(rows, config):
    found = {}
    for name, (_, dark, lit) in STATE_FIGURES.items():
        for figure in (dark, lit):
            bounding = [row for row in rows.values() if row.figure == figure and row.kind == "corner"]
            if not bounding:
                raise AgainstError(f"{config}: no [[spec]] row with a bound judges {figure}")
            found[name, figure] = bounding[0]
    return {(name, state): found[name, STATE_FIGURES[name][1 if state == "dark" else 2]]
            for name in STATE_FIGURES for state in STATES}


def compare(predicted_rows, predicted_states, values, states, config):
    corners, rows = read_config(config)
    for name in TOLERANCES:
        if name not in rows:
            raise AgainstError(f"{config}: no [[spec]] row {name}, whose tolerance the comparison holds")
    bounding = state_rows(rows, config)

    predicted_lines = read_figures(predicted_rows, ROWS_HEADER, corners, rows, config)
    simulated_lines = read_figures(values, VALUES_HEADER, corners, rows, config)
    predicted, predicted_layout = gather(predicted_rows, predicted_lines, sampled_pairs=False)
    simulated, simulated_layout = gather(values, simulated_lines, sampled_pairs=True)

    # the points of the run are those of the values file, in the order of the corners
    judged_rows = [row for row in rows.values() if row.kind in ("corner", "stretch")]
    seen = {line.point for line in simulated_lines if line.row in judged_rows}
    points = [corner for corner in corners if corner in seen]
    if not points:
        raise AgainstError(f"{values}: no figure at any corner of {config}")
    first_line = {}
    for line in predicted_lines:
        if line.row in judged_rows:
            if line.point not in seen:
                raise AgainstError(f"{predicted_rows}, line {line.number}: point {line.point} is not in {values}")
            first_line.setdefault(line.point, line.number)
    for line in simulated_lines:
        if line.row in judged_rows and line.point not in first_line:
            raise AgainstError(f"{predicted_rows}: no figure at point {line.point}, which {values} gives "
                               f"on line {line.number}")

    # every row at every point, on both sides
    for row in rows.values():
        if row.kind == "layout":
            continue
        wanted = [point for point in points if row.corners is None or point in row.corners]
        if row.kind == "sampled":
            wanted = sorted({line.point for line in simulated_lines + predicted_lines if line.row is row})
            if not wanted:
                raise AgainstError(f"{values}: no figure of row {row.name}")
        for point in wanted:
            for path, side, other, other_path in ((predicted_rows, predicted, simulated, values),
                                                  (values, simulated, predicted, predicted_rows)):
                if (row.name, point) not in side:
                    given = other.get((row.name, point))
                    also = f", which {other_path} gives on line {given.number}" if given else ""
                    raise AgainstError(f"{path}: row {row.name} has no figure at point {point}{also}")

    predicted_state_figures = read_states(predicted_states, points, STATES_HEADER, STATE_FIGURES)
    simulated_state_figures = read_simulated_states(states, points)

    # every figure at every point
    figures, worst, notes = [], [], []
    for row in rows.values():
        if row.kind == "layout":
            continue
        keys = [key for key in predicted if key[0] == row.name]
        keys.sort(key=lambda key: corners.index(key[1]))
        for name, point in keys:
            figures.append(judged(name, point, "", row.unit, predicted[name, point].value,
                                  simulated[name, point].value, TOLERANCES.get(name)))
        candidates = [(point, row, predicted[name, point].value, simulated[name, point].value) for name, point in keys]
        worst.append(worst_test(row.name, "", candidates, row.unit))

    compared = list(STATE_FIGURES)
    for name in compared:
        unit = STATE_FIGURES[name][0]
        for state in STATES:
            candidates = []
            for point in points:
                guess, _ = predicted_state_figures[point, state][name]
                value, _ = simulated_state_figures[point, state][name]
                figures.append(judged(name, point, state, unit, guess, value, STATE_TOLERANCES[name]))
                candidates.append((point, bounding[name, state], guess, value))
            worst.append(worst_test(name, state, candidates, unit, gates=False))
        candidates = [(f"{point}, {state}", bounding[name, state], predicted_state_figures[point, state][name][0],
                       simulated_state_figures[point, state][name][0]) for point in points for state in STATES]
        worst.append(worst_test(name, EVERY_LEVEL, candidates, unit))

    for line in simulated_layout:
        notes.append(f"{line.row.name} ({short(line.value)} {line.row.unit} at {line.where}) is measured on the layout "
                     "and not predicted, so it is not compared.")
    for line in predicted_layout:
        notes.append(f"restia's {line.row.name} of {short(line.value)} {line.row.unit} ({predicted_rows}, line "
                     f"{line.number}) is left out, because signoff measures it on the layout.")
    return Comparison(str(config), str(predicted_rows), str(predicted_states), str(values), str(states), points,
                      list(rows.values()), figures, worst, notes)


# report and table

def error_text(figure):
    if figure.error_unit == "%":
        return f"{figure.error:+.2f} %"
    return f"{figure.error:+.4g} {figure.error_unit}"


def largest(figures):
    return max(figures, key=lambda figure: abs(figure.error)) if figures else None


def result(figures, test):
    held = [figure.within for figure in figures if figure.within is not None]
    if any(within is False for within in held) or (test is not None and test.gates and not test.holds):
        return "miss"
    return "pass"


def worst_cells(test):
    if test is None:
        return ["", "", "", ""]
    unit = f" {test.unit}" if test.unit else ""
    return [f"{test.predicted_where} ({short(test.predicted)}{unit})",
            f"{test.simulated_where} ({short(test.simulated)}{unit})",
            f"{short(test.simulated_at_predicted)}{unit}",
            "same point" if test.predicted_where == test.simulated_where
            else "within 2 %" if test.holds else "beyond 2 %"]


def row_lines(comparison):
    lines = ["| Row | Limit | Tolerance | Largest error | Where | Worst, restia | Worst, signoff "
             "| signoff at restia's worst | Worst point | Result |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in comparison.rows:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if row.kind == "layout":
            lines.append(f"| {name} | {row.limit()} | | not predicted | | | | | | |")
            continue
        figures = [figure for figure in comparison.figures if figure.figure == row.name and not figure.state]
        test = next((test for test in comparison.worst if test.figure == row.name and not test.state), None)
        tolerance = TOLERANCES.get(row.name)
        top = largest(figures)
        lines.append(f"| {name} | {row.limit()} | {tolerance.text(row.unit) if tolerance else 'none'} "
                     f"| {error_text(top) if top else ''} | {top.where if top else ''} | "
                     + " | ".join(worst_cells(test)) + f" | {result(figures, test)} |")
    return lines


def state_lines(comparison):
    lines = ["| Figure | State | Tolerance | Largest error | Where | Worst, restia | Worst, signoff "
             "| signoff at restia's worst | Worst point | Result |", "|---|---|---|---|---|---|---|---|---|---|"]
    for test in comparison.worst:
        if test.figure not in STATE_FIGURES:
            continue
        if test.state == EVERY_LEVEL:
            figures = [figure for figure in comparison.figures if figure.figure == test.figure and figure.state]
        else:
            figures = [figure for figure in comparison.figures
                       if figure.figure == test.figure and figure.state == test.state]
        top = largest(figures)
        lines.append(f"| {test.figure} | {test.state} | {STATE_TOLERANCES[test.figure].text(test.unit)} "
                     f"| {error_text(top)} | {top.where} | " + " | ".join(worst_cells(test))
                     + f" | {result(figures, test)} |")
    return lines


def miss_lines(comparison):
    lines = []
    for figure in comparison.misses:
        unit = f" {figure.unit}" if figure.unit else ""
        lines.append(f"- {figure.figure} at {figure.where}: restia {short(figure.predicted)}{unit}, signoff "
                     f"{short(figure.simulated)}{unit}, {error_text(figure)} against {figure.tolerance}")
    for test in comparison.worst_misses:
        unit = f" {test.unit}" if test.unit else ""
        what = f"{test.figure}, {test.state}" if test.state else test.figure
        lines.append(f"- worst point of {what}: restia's is {test.predicted_where}, where signoff gives "
                     f"{short(test.simulated_at_predicted)}{unit}, and signoff's is {test.simulated_where} at "
                     f"{short(test.simulated)}{unit}, more than 2 % apart")
    return lines


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return f"{datetime.date.today().isoformat()}, at commit {commit.stdout.strip() or 'unknown'}"


def report_text(comparison, design, run, command, when, sections):
    held = ", ".join(f"{name} within {tolerance.text(rows_unit(comparison, name))}"
                     for name, tolerance in TOLERANCES.items())
    alone = [row.name for row in comparison.rows if row.kind != "layout" and row.name not in TOLERANCES]
    alone = ", ".join(alone[:-1]) + f" and {alone[-1]}" if len(alone) > 1 else "".join(alone)
    if alone:
        alone = (f" {alone} are held at their worst point alone, and their error is shown as a percentage unless "
                 "they are in dB.")
    sources = (f"restia's figures are read from {comparison.rows_file} and {comparison.states_file}. signoff's "
               f"figures come from {run}, at the {len(comparison.points)} points of {comparison.config}, and are read "
               f"from {comparison.values_file} and {comparison.simulated_states_file}.")
    verdict = "pass" if comparison.passed else "miss"
    held_worst = len([test for test in comparison.worst if test.gates])
    lines = ["# restia's prediction against signoff", "",
             f"Written by `{command}` (restia/against.py), {when}. This file is generated, and every figure "
             "it compares is in compared.csv beside it.", "",
             (f"The design is {design}. " if design else "") + sources, "",
             f"The comparison holds {held}, every one at every point. The figures of each light state are held in "
             "the same way, the transimpedance within 0.5 dB, the bandwidth within 10 % and the peaking within "
             "0.2 dB where either figure is above 0.1 dB. The offset is held by its 3 sigma, which signoff gives as "
             f"half the span from mean - 3 sigma to mean + 3 sigma. A percentage is of signoff's figure.{alone}", "",
             "Each row's worst point is the point of least margin to its bounds, found apart on each side, and the "
             "first of equal figures wins in the order of the corners. A row with both bounds is worst where it lies "
             "farthest from their middle. The worst points pass when they are the same, or when signoff's figure at "
             "restia's worst point is within 2 % of signoff's worst. The light states are also searched as one set "
             f"of points and states ({EVERY_LEVEL}), the dark bounded by the rows bandwidth and peaking and the lit "
             "states by bandwidth_lit and peaking_lit, and held in the same way. The worst point of each single "
             "state is shown and not held.", "",
             f"Verdict: {verdict}. {len(comparison.misses)} of {len(comparison.figures)} figures lie outside their "
             f"tolerance, and {len(comparison.worst_misses)} of {held_worst} worst points lie apart.", "",
             "## Rows", ""] + row_lines(comparison)
    lines += ["", "## Light states", ""] + state_lines(comparison)
    if comparison.notes:
        lines += ["", "## Not compared", ""] + [f"- {note}" for note in comparison.notes]
    lines += ["", "## Misses", ""]
    lines += miss_lines(comparison) or ["Every figure is within its tolerance and every worst point holds."]
    for title in ("Time", "Peaking against C at the worst lit crossing"):
        lines += ["", f"## {title}", "", sections.get(title, "Not measured in this comparison.")]
    return "\n".join(lines) + "\n"


def rows_unit(comparison, name):
    return next(row.unit for row in comparison.rows if row.name == name)


def table(comparison):
    lines = [["figure", "point", "state", "unit", "predicted", "simulated", "error", "error_unit", "tolerance",
              "within"]]
    for figure in comparison.figures:
        within = "" if figure.within is None else "yes" if figure.within else "no"
        lines.append([figure.figure, figure.point, figure.state, figure.unit, str(figure.predicted),
                      str(figure.simulated), f"{figure.error:.6g}", figure.error_unit, figure.tolerance, within])
    return lines


def run_against(predicted_rows_csv, predicted_states_csv, values_csv, states_csv, config, out_dir, *,
                design=None, run=None, command="restia predict --against", sections=None):
    """Compare, write report.md and compared.csv into out_dir, and return 0 on a pass, 1 on a miss."""
    comparison = compare(predicted_rows_csv, predicted_states_csv, values_csv, states_csv, config)
    if run is None:
        run = "a crossings run (`make crossings`) whose date and commit were not given"
    text = report_text(comparison, design, run, command, stamp(), sections or {})
    out = Path(out_dir)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "report.md").write_text(text)
        with open(out / "compared.csv", "w", newline="") as file:
            csv.writer(file, lineterminator="\n").writerows(table(comparison))
    except OSError as error:
        raise AgainstError(f"{error.filename or out}: cannot be written ({error.strerror})")
    return 0 if comparison.passed else 1
