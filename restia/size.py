"""Every size of tia10 from the photodiode capacitance, the bandwidth and the current budget."""
import math
import os
import tempfile
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from functools import partial
from itertools import product
from pathlib import Path

import numpy as np

from restia import bias, gmid, predict
from restia import sizes as sizes_file

SPEC = Path("design/tia10/spec.toml")
WORK = gmid.ROOT / "build" / "size"
SPEC_KEYS = ("config", "cpd_pf", "cload_ff", "bandwidth_mhz", "budget_ma", "vdd_v", "temp_c", "photocurrent_ua")

# largest error of each row of restia predict against signoff's crossings run at 5d93ac2, as the comparison
# gives it (restia's prediction against signoff, table Rows); % is of signoff's figure
ERRORS = {
    "transimpedance": (0.0331181, "dB"),
    "bandwidth": (0.559156, "%"),
    "bandwidth_lit": (0.511188, "%"),
    "peaking": (0.0506051, "dB"),
    "peaking_lit": (0.103675, "dB"),
    "noise": (4.27174, "%"),
    "noise_input": (4.37532, "%"),
    "offset": (1.10697, "%"),
    "offset_corners": (0.126188, "mV"),
    "supply_current": (2.02578, "%"),
    "decision_swing": (0.382381, "%"),
    # the comparison gives 100 % of a tail of 1.7e-7 %; the margin is that difference in the row's unit
    "stability": (1.74573e-7, "abs"),
}

# restia's 1 dB edge of lit peaking in C lies at most 6.2 fF below ngspice's at the worst lit crossing
# (restia's prediction against signoff, Peaking against C at the worst lit crossing)
C_EDGE_ERROR_FF = 6.2

BANDWIDTH_FIGURES = ("ac.bw_mhz", "ac.bw_lit_mhz")
PEAKING_FIGURES = ("ac.peaking_db", "ac.peaking_lit_db", "step.tail_pct")
LIT_PEAKING = "ac.peaking_lit_db"
SUPPLY_FIGURE = "op.idd_ma"
NOISE_ROW = "noise_input"

# the screen's first points: where the rows of the drawn sizes bind (restia predict), and tt for the offset
SCREEN = ("x_ss_108_t85_bcs", "ff_cold", "x_ff_108_t85_wcs", "x_ss_108_m40_bcs", "x_ff_132_t85_wcs", "tt")

# cap_cmim and rppd sides that the kit's Magic generators draw
CMIM_SIDES = (2.0, 30.0)
# C is placed under stage two's n2 strap, which a side above 16 um reaches with the least arrays, and rppd
# segments were drawn clean from 2 to 60 um (Layout ranges report)
C_SIDES = (2.0, 16.0)
RPPD_LENGTHS = (2.0, 40.0)
SIDE_STEP = 0.05
LENGTH_STEP = 0.25
PASSES = 2


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """The discrete variables; lengths and widths None take the tables' own."""
    lengths: tuple = None
    widths: tuple = None
    # (l, nmos_w, pmos_w, diode_w) in place of the product of lengths and widths
    units: tuple = None
    stage1: tuple = tuple(range(4, 41, 2))
    replica: tuple = (1, 2, 3)
    stage2: tuple = (1, 2, 3, 4, 5)
    stage3: tuple = (1, 2, 3, 4, 5)
    rf_widths: tuple = (0.5, 1.0)
    rf_segments: tuple = (8, 4, 12)
    # stage-one counts screened at and below the largest that the budget allows
    fewer: int = 3
    # pairs of unit and stage one solved after the noise screen, splits of the other stages a pair, designs
    # solved again with every rppd width and segment count, and groups of L and stage one confirmed
    solved: int = 10
    splits: int = 4
    rf_tried: int = 3
    confirmed: int = 3


FULL = Grid()
REDUCED = Grid(lengths=(1.0,), stage1=(16, 18, 20), replica=(2,), stage2=(3,), stage3=(3,),
               rf_widths=(0.5,), rf_segments=(8,), fewer=2, solved=4, splits=1, rf_tried=0, confirmed=2)


@dataclass(frozen=True)
class Spec:
    path: Path
    config: Path
    cpd: float
    cload: float
    bandwidth_mhz: float
    budget_ma: float
    vdd: tuple
    temp: tuple
    photocurrent: float


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    unit: str
    low: float
    high: float
    needed: float


@dataclass
class Design:
    """One candidate: the discrete choice and its solved passives."""
    l: float
    nmos_w: float
    pmos_w: float
    diode_w: float
    stage1: int
    replica: int
    stage2: int
    stage3: int
    rf_w: float
    segments: int
    rf_l: float = 10.0
    c_side: float = CMIM_SIDES[0]
    cf_side: float = CMIM_SIDES[0]
    rows: list = field(default=None, repr=False)
    c_margin_ff: float = None
    c_ff: float = None
    lit_point: str = None
    points: int = 0
    evaluations: int = 0
    confirm_evaluations: int = 0
    failure: str = None

    @property
    def unit(self):
        return self.l, self.nmos_w, self.pmos_w, self.diode_w

    def sizes(self, path=Path("candidate")):
        def stage(name, fingers):
            return sizes_file.Inverter(name, self.l, self.nmos_w, self.pmos_w, self.diode_w, fingers)
        return sizes_file.Sizes(Path(path), stage("stage1", self.stage1), stage("replica", self.replica),
                                stage("stage2", self.stage2), stage("stage3", self.stage3),
                                sizes_file.Rf(self.segments, self.rf_w, self.rf_l),
                                sizes_file.Cmim(self.c_side, self.c_side), sizes_file.Cmim(self.cf_side, self.cf_side))

    @property
    def label(self):
        return (f"L {self.l:g}, {self.nmos_w:g}/{self.pmos_w:g}/{self.diode_w:g} um, fingers {self.stage1}, "
                f"{self.replica}, {self.stage2}, {self.stage3}")

    def row(self, name):
        return next((entry for entry in self.rows or () if entry["row"] == name), None)

    @property
    def noise(self):
        entry = self.row(NOISE_ROW)
        return math.inf if entry is None else entry["value"]

    @property
    def met(self):
        return self.rows is not None and self.failure is None and all(entry["margin"] >= 0 for entry in self.rows)


# inputs

def _positive(path, data, key):
    value = data.get(key)
    if value is None:
        raise SizeError(f"{path}: {key} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{path}: {key} must be a positive number, not {value!r}")
    return float(value)


def _range(path, data, key):
    value = data.get(key)
    if value is None:
        raise SizeError(f"{path}: {key} is missing")
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(end, bool) or not isinstance(end, (int, float)) for end in value)
            or not value[0] < value[1]):
        raise SizeError(f"{path}: {key} must be [least, greatest], not {value!r}")
    return float(value[0]), float(value[1])


def read_spec(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizeError(f"{path}: cannot be read ({error.strerror})")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: not valid TOML ({error})")
    unknown = sorted(set(data) - set(SPEC_KEYS))
    if unknown:
        raise SizeError(f"{path}: unknown key {unknown[0]}")
    config = data.get("config")
    if not isinstance(config, str) or not config:
        raise SizeError(f"{path}: config is missing" if config is None else f"{path}: config must be a path")
    return Spec(path, Path(config), _positive(path, data, "cpd_pf") * 1e-12, _positive(path, data, "cload_ff") * 1e-15,
                _positive(path, data, "bandwidth_mhz"), _positive(path, data, "budget_ma"),
                _range(path, data, "vdd_v"), _range(path, data, "temp_c"),
                _positive(path, data, "photocurrent_ua") * 1e-6)


def check_points(spec, points):
    """The points must carry the spec's photodiode and load and span exactly its ranges."""
    for point in points:
        for key, wanted, unit, scale in (("cpd", spec.cpd, "pF", 1e12), ("cload", spec.cload, "fF", 1e15)):
            found = getattr(point, key)
            if not math.isclose(found, wanted, rel_tol=1e-9):
                raise SizeError(f"{spec.path}: {key}_{unit.lower()} is {wanted * scale:g} {unit}, but point "
                                f"{point.name} of {spec.config} has {key} = {found * scale:g} {unit}")
    for key, wanted, found in (("vdd_v", spec.vdd, [point.vdd for point in points]),
                               ("temp_c", spec.temp, [point.temp for point in points])):
        if not (math.isclose(min(found), wanted[0], abs_tol=1e-9) and math.isclose(max(found), wanted[1], abs_tol=1e-9)):
            raise SizeError(f"{spec.path}: {key} is {wanted[0]:g} to {wanted[1]:g}, but the points of {spec.config} "
                            f"span {min(found):g} to {max(found):g}")
    for sense, sign in (("drawn", 1), ("pushed", -1)):
        reach = max((current * sign for _, current in predict.STATES), default=0.0)
        if spec.photocurrent > reach * (1 + 1e-9):
            raise SizeError(f"{spec.path}: photocurrent_ua of {spec.photocurrent * 1e6:g} uA is beyond the light "
                            f"states, which reach {reach * 1e6:g} uA {sense}")


def read_limits(spec):
    """Each held row's bounds and the margin that it keeps, the bandwidth and supply rows tightened to the spec."""
    tool = predict.crossings()
    try:
        files = tool.read_config(spec.config)
        rows = tool.read_rows(files, tool.read_corners(files))
    except tool.CrossingsError as error:
        raise SizeError(str(error))
    limits = {}
    for row in rows.values():
        if row.kind in ("layout", "stretch"):
            continue
        if row.name not in ERRORS:
            raise SizeError(f"{spec.config}: row {row.name} has no measured error of restia predict to keep as margin")
        low = None if row.low is None else float(row.low)
        high = None if row.high is None else float(row.high)
        if row.figure in BANDWIDTH_FIGURES:
            low = max(spec.bandwidth_mhz, low or 0.0)
        if row.figure == SUPPLY_FIGURE:
            high = spec.budget_ma if high is None else min(spec.budget_ma, high)
        error, unit = ERRORS[row.name]
        bound = max(abs(value) for value in (low, high) if value is not None)
        needed = error / 100 * bound if unit == "%" else error
        limits[row.name] = Limit(row.name, row.figure, row.unit, low, high, needed)
    return limits


# margins

def margins(rows, limits):
    """Each held row's worst point among the rows given: its value, room to the nearer bound, and the room left
    after the row's margin (negative where the row is missed). Rows with no value here are left out."""
    found = []
    for limit in limits.values():
        present = [entry for entry in rows if entry["row"] == limit.name]
        if not present:
            continue

        worst = min(present, key=lambda entry: predict.crossings().margin(limit, entry["value"]))
        space = predict.crossings().margin(limit, worst["value"])
        found.append(dict(row=limit.name, figure=limit.figure, where=worst["where"], value=worst["value"],
                          unit=limit.unit, room=space, needed=limit.needed, margin=space - limit.needed))
    return found


def missed(found, figures=None):
    """The held row with the least margin among those of the figures, if it is negative."""
    chosen = [entry for entry in found if figures is None or entry["figure"] in figures]
    if not chosen:
        return None
    worst = min(chosen, key=lambda entry: entry["margin"] / max(entry["needed"], 1e-30))
    return worst if worst["margin"] < 0 else None


# per finger

def finger_currents(unit, points, tables=gmid.TABLES):
    """Dark supply current in A of one finger of each device of a unit at every point, at its self-bias
    point; every stage of tia10 sits there in the dark, so the block draws the sum of its fingers times it."""
    inverter = sizes_file.Inverter("unit", *unit, 1)
    found = {}
    groups = {}
    for point in points:
        groups.setdefault((point.process, point.temp), []).append(point)
    for (process, temp), group in groups.items():
        loaded = tuple(gmid.load(device, process, tables) for device in (bias.NMOS, bias.PMOS))
        vdd = np.array([point.vdd for point in group])
        edge_low = max(table.drain_voltages[0] for table in loaded)
        edge_high = min(table.drain_voltages[-1] for table in loaded)
        low, high = predict.window(vdd, edge_low, edge_high)
        try:
            trip = predict.self_bias(loaded, inverter, vdd, temp, low, high, [f"point {p.name}" for p in group])
            supply = predict.stage_current(loaded, inverter, vdd, temp, trip, trip)[3]
        except gmid.TableError as error:
            raise predict.PredictError(str(error))
        found.update({point.name: float(value) for point, value in zip(group, supply)})
    return found


# the solve of one discrete choice

def _largest(values, holds):
    """The largest of rising values for which holds(value) is true, holds being true below some value; None if
    it fails at the first."""
    if not holds(values[0]):
        return None
    low, high = 0, len(values) - 1
    if holds(values[high]):
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if holds(values[middle]):
            low = middle
        else:
            high = middle
    return values[low]


def steps(low, high, step):
    return tuple(round(low + index * step, 6) for index in range(int(round((high - low) / step)) + 1))


class Solver:
    """Solves Rf, Cf and C of a design at a list of points through evaluate(sizes, points) and the limits."""

    def __init__(self, evaluate, limits, caps):
        self.evaluate = evaluate
        self.limits = limits
        self.caps = caps

    def check(self, design, points):
        design.evaluations += 1
        design.points += len(points)
        prediction = self.evaluate(design.sizes(), points)
        return margins(prediction.rows, self.limits)

    def holds(self, design, points, figures, **changes):
        trial = replace(design, **changes)
        trial.evaluations = 0
        trial.points = 0
        try:
            found = self.check(trial, points)
        except predict.PredictError:
            found = None
        design.evaluations += trial.evaluations
        design.points += trial.points
        return found is not None and missed(found, figures) is None

    def c_ff(self, side, point):
        return bias.cmim(side, side, self.caps.get(point, "typ")) * 1e15

    def solve(self, design, points):
        """Cf least and Rf longest in turn, then C largest within the peaking margins; sets design.rows."""
        sides = steps(*CMIM_SIDES, SIDE_STEP)
        lengths = steps(*RPPD_LENGTHS, LENGTH_STEP)
        peaking = PEAKING_FIGURES
        for _ in range(PASSES):
            # the falling list, so the least side that holds
            cf = _largest(sides[::-1], lambda side: self.holds(design, points, peaking, cf_side=side, c_side=sides[0]))
            if cf is None:
                return self.fail(design, points, peaking, cf_side=sides[-1], c_side=sides[0])
            design.cf_side = cf
            length = _largest(lengths, lambda value: self.holds(design, points, BANDWIDTH_FIGURES, rf_l=value,
                                                                c_side=sides[0]))
            if length is None:
                return self.fail(design, points, BANDWIDTH_FIGURES, rf_l=lengths[0], c_side=sides[0])
            design.rf_l = length

        # the edge of peaking in C without the rows' margins, then C held the measured edge error below it
        sides = steps(*C_SIDES, SIDE_STEP)
        bare = {name: replace(limit, needed=0.0) for name, limit in self.limits.items()}
        plain = Solver(self.evaluate, bare, self.caps)
        edge = _largest(sides, lambda side: plain.holds(design, points, peaking, c_side=side))
        if edge is None:
            return self.fail(design, points, peaking, c_side=sides[0])
        found = plain.check(replace(design, c_side=edge, evaluations=0, points=0), points)
        design.evaluations += 1
        design.points += len(points)
        lit = next((entry for entry in found if entry["figure"] == LIT_PEAKING), None)
        design.lit_point = lit["where"] if lit else points[0]
        edge_ff = self.c_ff(edge, design.lit_point)
        side = _largest(sides, lambda value: self.c_ff(value, design.lit_point) <= edge_ff - C_EDGE_ERROR_FF
                        and self.holds(design, points, peaking, c_side=value))
        if side is None:
            design.c_side = sides[0]
            design.rows = self.check(design, points)
            design.c_ff = self.c_ff(sides[0], design.lit_point)
            design.c_margin_ff = edge_ff - design.c_ff
            design.failure = (f"C of the least side, {design.c_ff:.1f} fF, is {design.c_margin_ff:.1f} fF from the "
                              f"edge of peaking at {design.lit_point}, less than {C_EDGE_ERROR_FF:g} fF")
            return design
        design.c_side = side
        design.c_ff = self.c_ff(side, design.lit_point)
        design.c_margin_ff = edge_ff - design.c_ff
        design.rows = self.check(design, points)
        return design

    def fail(self, design, points, figures, **changes):
        for key, value in changes.items():
            setattr(design, key, value)
        try:
            design.rows = self.check(design, points)
        except predict.PredictError as error:
            design.failure = str(error)
            return design
        worst = missed(design.rows, figures)
        if worst is not None:
            design.failure = f"{worst['row']} misses by {-worst['margin']:.4g} {worst['unit']} at {worst['where']}"
        else:
            design.failure = "no side of the passives holds " + ", ".join(figures)
        return design


# the pick

def noise_equal(first, second):
    error = ERRORS[NOISE_ROW][0] / 100
    return abs(first - second) < error * min(first, second)


def pick(designs):
    """The design of least noise_input at its worst point, and among those within the noise error of it the
    largest C; then the best of the rest that differs in L or stage-one fingers."""
    met = [design for design in designs if design.met]
    if not met:
        return None, None
    least = min(design.noise for design in met)
    equal = [design for design in met if noise_equal(design.noise, least)]
    chosen = max(equal, key=lambda design: (design.c_ff, -design.noise))
    others = [design for design in met if (design.l, design.stage1) != (chosen.l, chosen.stage1)]
    if not others:
        return chosen, None
    least = min(design.noise for design in others)
    equal = [design for design in others if noise_equal(design.noise, least)]
    return chosen, max(equal, key=lambda design: (design.c_ff, -design.noise))


# the search

@dataclass
class Search:
    spec: Spec
    limits: dict
    units: int = 0
    viable: int = 0
    screened: list = field(default_factory=list)
    solved: list = field(default_factory=list)
    confirmed: list = field(default_factory=list)
    chosen: Design = None
    runner_up: Design = None
    screen_evaluations: int = 0
    confirm_evaluations: int = 0
    point_evaluations: int = 0
    seconds: float = 0.0
    least_current: tuple = None


_solver = None


def _evaluate(config, parasitics, tables, folder, sizes, points):
    return predict.evaluate(sizes, config, parasitics, points=list(points), folder=folder, tables=tables)


def _start(config, parasitics, tables, limits, caps):
    global _solver
    folder = WORK / f"worker{os.getpid()}"
    _solver = Solver(partial(_evaluate, config, parasitics, tables, folder), limits, caps)


def _solve(task):
    design, points = task
    return _solver.solve(design, points)


def _unit_currents(task):
    unit, points, tables = task
    try:
        return unit, finger_currents(unit, points, tables), None
    except predict.PredictError as error:
        return unit, None, str(error)


def search(spec, grid=FULL, parasitics=predict.PARASITICS, tables=gmid.TABLES, jobs=2, say=print):
    started = time.perf_counter()
    limits = read_limits(spec)
    try:
        every = predict.points(spec.config, tables)
    except predict.PredictError as error:
        raise SizeError(str(error))
    check_points(spec, every)
    names = [point.name for point in every]
    screen = [name for name in SCREEN if name in names]
    caps = {point.name: point.cap for point in every}
    supply = next(limit for limit in limits.values() if limit.figure == SUPPLY_FIGURE)
    allowed = (supply.high - supply.needed) * 1e-3

    nmos, pmos = (gmid.load(device, "tt", tables) for device in (bias.NMOS, bias.PMOS))
    lengths = grid.lengths or tuple(value for value in nmos.lengths if value in pmos.lengths)
    widths = grid.widths or tuple(value for value in nmos.widths if value in pmos.widths)
    units = list(grid.units or product(lengths, widths, widths, widths))
    found = Search(spec, limits, units=len(units))

    # per-finger current of every unit at every point
    least_fingers = min(grid.stage1) + min(grid.replica) + min(grid.stage2) + min(grid.stage3)
    pairs = []
    with ProcessPoolExecutor(max_workers=jobs, initializer=_start,
                             initargs=(spec.config, parasitics, tables, limits, caps)) as pool:
        for unit, currents, error in pool.map(_unit_currents, [(unit, every, tables) for unit in units]):
            if currents is None:
                continue
            where = max(currents, key=currents.get)
            per_finger = currents[where]
            least = least_fingers * per_finger
            if found.least_current is None or least < found.least_current[0]:
                found.least_current = (least, where, unit)
            budget = int(allowed // per_finger)
            spare = budget - (min(grid.replica) + min(grid.stage2) + min(grid.stage3))
            counts = sorted((count for count in grid.stage1 if count <= spare), reverse=True)[:grid.fewer]
            if counts:
                found.viable += 1
            pairs += [(unit, count, per_finger, budget) for count in counts]

        # noise screen: stage one against the least of the other stages, with the start's passives
        tasks = []
        for unit, count, per_finger, budget in pairs:
            design = Design(*unit, count, min(grid.replica), min(grid.stage2), min(grid.stage3), grid.rf_widths[0],
                            grid.rf_segments[0])
            tasks.append(design)
        screened = list(pool.map(_screen, [(design, tuple(screen)) for design in tasks]))
        found.screened = screened
        found.screen_evaluations += sum(design.evaluations for design in screened)
        found.point_evaluations += sum(design.points for design in screened)
        ranked = sorted((design for design in screened if design.failure is None), key=lambda design: design.noise)
        say(f"{len(units)} units, {found.viable} within the budget; {len(screened)} pairs of unit and stage one "
            f"screened for noise, {len(ranked)} of them without a fault")

        # solve the best pairs over the splits of the other stages within the budget, with the first rppd
        budgets = {(unit, count): budget for unit, count, _, budget in pairs}
        tasks = []
        for design in ranked[:grid.solved]:
            budget = budgets[design.unit, design.stage1]
            splits = sorted((split for split in product(grid.replica, grid.stage2, grid.stage3)
                             if design.stage1 + sum(split) <= budget), key=lambda split: (sum(split), split))
            tasks += [(Design(*design.unit, design.stage1, *split, grid.rf_widths[0], grid.rf_segments[0],
                              rf_l=design.rf_l), tuple(screen)) for split in splits[:grid.splits]]
        solved = list(pool.map(_solve, tasks))

        # the best few again with every other rppd width and segment count
        best = sorted((design for design in solved if design.met), key=lambda design: design.noise)[:grid.rf_tried]
        tasks = [(replace(design, rf_w=rf_w, segments=segments, rows=None, evaluations=0, points=0), tuple(screen))
                 for design in best for rf_w, segments in product(grid.rf_widths, grid.rf_segments)
                 if (rf_w, segments) != (design.rf_w, design.segments)]
        solved += list(pool.map(_solve, tasks))
        found.solved = solved
        found.screen_evaluations += sum(design.evaluations for design in solved)
        found.point_evaluations += sum(design.points for design in solved)

        # confirm at every point the best designs of the best groups of L and stage one; a design that misses
        # there is solved again with the point that bound added
        groups = {}
        for design in sorted((design for design in solved if design.met), key=lambda design: design.noise):
            groups.setdefault((design.l, design.stage1), []).append(design)
        chosen = [design for group in list(groups.values())[:grid.confirmed] for design in group[:grid.confirmed]]
        before = [(design.evaluations, design.points) for design in chosen]
        confirmed = list(pool.map(_confirm, [(design, tuple(names), tuple(screen)) for design in chosen]))
        found.confirmed = confirmed
        found.confirm_evaluations = sum(design.confirm_evaluations for design in confirmed)
        found.screen_evaluations += sum(design.evaluations - design.confirm_evaluations - before[index][0]
                                        for index, design in enumerate(confirmed))
        found.point_evaluations += sum(design.points - before[index][1] for index, design in enumerate(confirmed))

    found.chosen, found.runner_up = pick(confirmed)
    found.seconds = time.perf_counter() - started
    if found.chosen is None:
        raise SizeError(shortfall(found, allowed))
    return found


def _screen(task):
    design, points = task
    try:
        design.rows = _solver.check(design, points)
    except predict.PredictError as error:
        design.failure = str(error)
    return design


def _confirm(task):
    design, every, screen = task
    points = list(screen)
    for _ in range(3):
        design.rows = _solver.check(design, every)
        design.confirm_evaluations += 1
        worst = missed(design.rows)
        if worst is None:
            return design
        if worst["where"] in points:
            break
        points.append(worst["where"])
        design.failure = None
        _solver.solve(design, points)
        if design.failure is not None:
            return design
    worst = missed(design.rows)
    design.failure = f"{worst['row']} misses by {-worst['margin']:.4g} {worst['unit']} at {worst['where']}"
    return design


def shortfall(found, allowed):
    """Why no design met every row: the supply row when nothing fits the budget, else the row that the nearest
    design missed and by how much."""
    supply = next(limit for limit in found.limits.values() if limit.figure == SUPPLY_FIGURE)
    budget = f"{found.spec.path}: no design meets every row within {found.spec.budget_ma:g} mA"
    if found.viable == 0:
        if found.least_current is None:
            return f"{budget}: no unit of the tables has a self-bias point at every point"
        least, where, unit = found.least_current
        over = least * 1e3 - (supply.high - supply.needed)
        return (f"{budget}: {supply.name} binds, the least design draws {least * 1e3:.4g} mA at {where}, "
                f"{over:.3g} mA over {supply.high:g} mA less its margin of {supply.needed:.3g} mA")
    tried = [design for design in found.confirmed + found.solved if design.rows]
    if not tried:
        return f"{budget}: every candidate stopped ({found.screened[0].failure if found.screened else 'none'})"

    def shortage(design):
        worst = missed(design.rows)
        return 0.0 if worst is None else -worst["margin"] / max(worst["needed"], abs(worst["value"]) * 1e-3)

    nearest = min(tried, key=shortage)
    worst = missed(nearest.rows)
    if worst is None:
        return f"{budget}: the nearest design, {nearest.label}, fails as {nearest.failure}"
    return (f"{budget}: {worst['row']} binds, the nearest design ({nearest.label}) misses it by "
            f"{-worst['margin']:.4g} {worst['unit']} at {worst['where']}")


# the sizes file

def number(value):
    return f"{value:.6g}" if isinstance(value, int) else repr(float(round(value, 6)))


def sizes_text(design, command):
    sizes = design.sizes()
    lines = ["# tia10 sizes: lengths and widths in um",
             f"# generated by: {command}; do not edit",
             "# every stage is built from stage one's unit finger; fingers counts each of nmos, pmos and diode", ""]
    for stage in (sizes.stage1, sizes.replica, sizes.stage2, sizes.stage3):
        lines += [f"[{stage.name}]", f"l = {number(stage.l)}", f"nmos_w = {number(stage.nmos_w)}",
                  f"pmos_w = {number(stage.pmos_w)}", f"diode_w = {number(stage.diode_w)}",
                  f"fingers = {stage.fingers}", ""]
    lines += ["# rppd in equal segments from out to in", "[rf]", f"segments = {sizes.rf.segments}",
              f"w = {number(sizes.rf.w)}", f"l = {number(sizes.rf.l)}", "",
              "# cap_cmim, in to the output of stage two", "[c]", f"w = {number(sizes.c.w)}", f"l = {number(sizes.c.l)}",
              "", "# cap_cmim, out to in", "[cf]", f"w = {number(sizes.cf.w)}", f"l = {number(sizes.cf.l)}", ""]
    return "\n".join(lines)


def write(design, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as file:
            file.write(sizes_text(design, command))
        sizes_file.read(temporary)
        os.replace(temporary, path)
    except (OSError, sizes_file.SizesError):
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def margin_lines(design):
    lines = [f"{'row':16} {'worst point':20} {'value':>12} {'room':>10} {'margin':>10} {'left':>10}"]
    for entry in design.rows:
        lines.append(f"{entry['row']:16} {entry['where']:20} {entry['value']:12.5g} {entry['room']:10.4g} "
                     f"{entry['needed']:10.4g} {entry['margin']:10.4g} {entry['unit']}")
    if design.c_ff is not None:
        lines.append(f"C is {design.c_ff:.1f} fF at {design.lit_point}, {design.c_margin_ff:.1f} fF below restia's "
                     f"1 dB edge of peaking there (margin {C_EDGE_ERROR_FF:g} fF)")
    return lines


def summary(found):
    met = sum(design.met for design in found.solved)
    lines = [f"{found.units} units, {found.viable} within the budget; {len(found.screened)} screened for noise, "
             f"{len(found.solved)} solved ({met} met every row at the screen's points) and {len(found.confirmed)} "
             f"confirmed at every point",
             f"evaluations: {found.screen_evaluations} at the screen's points, {found.confirm_evaluations} at every "
             f"point, {found.point_evaluations} points in all; {found.seconds:.0f} s", "", "confirmed:"]
    for design in sorted(found.confirmed, key=lambda design: design.noise):
        verdict = "meets every row" if design.met else design.failure
        lines.append(f"  {design.label}; rf {design.segments} x {design.rf_w:g} x {design.rf_l:g} um, C "
                     f"{design.c_side:g} um, Cf {design.cf_side:g} um; noise_input {design.noise:.3f} nA, C "
                     f"{design.c_ff:.1f} fF; {verdict}")
    lines += ["", f"pick: {found.chosen.label}",
             f"  rf {found.chosen.segments} x {found.chosen.rf_w:g} x {found.chosen.rf_l:g} um, "
             f"C {found.chosen.c_side:g} um, Cf {found.chosen.cf_side:g} um"]
    lines += ["  " + line for line in margin_lines(found.chosen)]
    if found.runner_up is None:
        lines.append("no design that differs in L or stage-one fingers meets every row")
    else:
        other = found.runner_up
        lines += ["", f"next best: {other.label}",
                  f"  rf {other.segments} x {other.rf_w:g} x {other.rf_l:g} um, C {other.c_side:g} um, "
                  f"Cf {other.cf_side:g} um"]
        lines += ["  " + line for line in margin_lines(other)]
    return lines
