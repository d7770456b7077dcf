"""The C sweep: restia's bandwidth and noise against ngspice, with Rf re-tuned for constant bandwidth at each C."""
import dataclasses
import math
import multiprocessing
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from restia import bias, closedloop, loop, noise, openloop, passives, spice
from restia import sizes as sizes_file
from restia.spice import SpiceError, read_corners, run_deck, tia_bench

ROOT = Path(__file__).resolve().parents[1]

# restia's own bisection halves the length range this many times; ngspice's stops sooner once within tolerance
RESTIA_HALVINGS = 40
SPICE_HALVINGS = 16

# ngspice grid: 1 Hz to 10 GHz, so that 1 kHz, 10 kHz and 10 MHz are grid points
START, STOP, PER_DECADE = 1.0, 1e10, 50
BAND = (1e3, 10e6)
REFERENCE = 10e3
FIGURES = ("bandwidth", "band_noise", "thesis_noise")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    sizes: sizes_file.Sizes
    schematic: Path
    limits: Path
    corner: str
    cpd: float
    cload: float
    bandwidth: float
    capacitances: tuple
    lengths: tuple
    tolerance: float = 0.20
    bandwidth_tolerance: float = 0.005


def read_case(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: cannot be read ({error})")

    def number(key, positive=True):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (value <= 0 if positive else value < 0):
            raise SweepError(f"{path}: {key} is {value!r}, not a {'positive' if positive else 'non-negative'} number")
        return float(value)

    for key in ("name", "sizes", "schematic", "limits", "corner"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SweepError(f"{path}: {key} is missing")
    c_start, c_stop, c_step = number("c_start_ff", positive=False), number("c_stop_ff"), number("c_step_ff")
    steps = (c_stop - c_start) / c_step
    if c_stop <= c_start or abs(steps - round(steps)) > 1e-9:
        raise SweepError(f"{path}: C from {c_start:g} to {c_stop:g} fF is no whole number of {c_step:g} fF steps")
    capacitances = tuple((c_start + index * c_step) * 1e-15 for index in range(int(round(steps)) + 1))
    lengths = data.get("rf_length_um")
    if not (isinstance(lengths, list) and len(lengths) == 2 and all(isinstance(v, (int, float)) for v in lengths)
            and 0 < lengths[0] < lengths[1]):
        raise SweepError(f"{path}: rf_length_um is {lengths!r}, not a rising pair of positive lengths")
    return Case(data["name"], sizes_file.read(ROOT / data["sizes"]), ROOT / data["schematic"], ROOT / data["limits"],
                data["corner"], number("cpd"), number("cload"), number("bandwidth"), capacitances,
                tuple(map(float, lengths)),
                number("tolerance") if "tolerance" in data else 0.20,
                number("bandwidth_tolerance") if "bandwidth_tolerance" in data else 0.005)


def corner_of(case):
    try:
        corners = read_corners(case.limits)
    except SpiceError as error:
        raise SweepError(str(error))
    if case.corner not in corners:
        raise SweepError(f"{case.limits} has no corner {case.corner}")
    corner = dict(corners[case.corner])
    corner["params"] = dict(corner.get("params", {}), cpd=case.cpd, cload=case.cload)
    return corner


# rppd segments of any length, from two ngspice runs

@dataclass(frozen=True)
class Segments:
    """Resistance and substrate capacitance of an rppd segment as straight lines in its length."""
    count: int
    width: float
    lengths: tuple
    resistances: tuple
    capacitances: tuple

    def at(self, length):
        (l1, l2), (r1, r2), (c1, c2) = self.lengths, self.resistances, self.capacitances
        share = (length - l1) / (l2 - l1)
        return r1 + share * (r2 - r1), c1 + share * (c2 - c1)


def segments_of(case, corner, folder):
    count, width = case.sizes.rf.segments, case.sizes.rf.w
    try:
        measured = [passives.rppd(width, length, Path(folder) / f"rppd{index}", corner.get("res", "typ"),
                                  corner["temp"]) for index, length in enumerate(case.lengths)]
    except passives.PassiveError as error:
        raise SweepError(str(error))
    return Segments(count, width, case.lengths, tuple(r for r, _ in measured), tuple(c for _, c in measured))


# restia's side

def receiver_at(base, segments, c, length, temperature):
    """The base receiver with C and Rf's segment length changed."""
    resistance, capacitance = segments.at(length)
    feedback = dataclasses.replace(base.feedback, resistance=segments.count * resistance,
                                   chain=segments.count * capacitance, segments=segments.count,
                                   temperature=temperature)
    return dataclasses.replace(base, c=c, feedback=feedback)


def tia_of(receiver):
    feedback = receiver.feedback
    return loop.Tia(receiver.stages, receiver.c,
                    loop.Feedback(feedback.resistance, feedback.capacitance, feedback.chain, feedback.segments),
                    receiver.photodiode, receiver.load, receiver.parasitics)


def restia_bandwidth(receiver):
    frequency = np.logspace(3, 10, 7 * 200 + 1)
    gain = 20 * np.log10(np.abs(loop.transimpedance(2j * np.pi * frequency, tia_of(receiver))))
    return openloop.minus_3db(frequency, gain, REFERENCE)


def restia_figures(receiver):
    figures = {"bandwidth": restia_bandwidth(receiver)}
    for form, suffix in (("complete", ""), ("3.40", "_thesis_form")):
        figures[f"band_noise{suffix}"] = noise.specification_noise(receiver, form).rms
        figures[f"thesis_noise{suffix}"] = noise.thesis_noise(receiver, form).rms
    return figures


def bisect(measure, target, low, high, halvings, tolerance=0.0, what="bandwidth"):
    """Length in [low, high] at which measure(length), falling with length, meets target.

    Stops after halvings steps, or once within tolerance of target when tolerance is given.
    Fails when the target is not between the values at the two ends, or is not reached within tolerance.
    """
    at_low, at_high = measure(low), measure(high)
    if not at_high <= target <= at_low:
        raise SweepError(f"{what} of {target:g} is not between {at_high:g} and {at_low:g}, "
                         f"its values at {high:g} and {low:g} um")
    for _ in range(halvings):
        middle = (low + high) / 2
        found = measure(middle)
        if tolerance and abs(found / target - 1) <= tolerance:
            return middle, found
        if found > target:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    found = measure(middle)
    if tolerance and abs(found / target - 1) > tolerance:
        raise SweepError(f"{what} is {found:g} after {halvings} halvings, "
                         f"not within {tolerance * 100:.4g} % of {target:g}")
    return middle, found


# ngspice's side

def cmim_side(c):
    """Side in um of a square cap_cmim of capacitance c at typ."""
    area, edge = 1.5e-15, bias.CMIM_SIDEWALL
    return (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * c)) / (2 * area)


def netlist_at(text, c, length):
    """The schematic netlist with C, and every rppd segment's length, changed; C = 0 removes XCM."""
    lines, found_c, found_r = [], 0, 0
    for line in text.splitlines():
        if re.match(r"^XCM\s", line):
            found_c += 1
            if c > 0:
                side = cmim_side(c)
                line = re.sub(r"\bw=\S+", f"w={side:.4f}u", re.sub(r"\bl=\S+", f"l={side:.4f}u", line))
            else:
                continue
        elif re.match(r"^XR\d+\s.*\brppd\b", line):
            found_r += 1
            line = re.sub(r"\bl=\S+", f"l={length:.5g}u", line)
        lines.append(line)
    if found_c != 1 or found_r < 1:
        raise SweepError(f"the netlist has {found_c} XCM and {found_r} rppd segments, not one XCM and at least one")
    return "\n".join(lines) + "\n"


def deck(cell, corner, with_noise):
    body = [
        "tia10 in the C sweep",
        tia_bench(cell, corner),
        "iph in vss dc 0 ac 1",
        ".control",
        f"ac dec {PER_DECADE} {START:g} {STOP:g}",
        "wrdata zt.txt mag(v(out))",
    ]
    if with_noise:
        body += [f"noise v(out) iph dec {PER_DECADE} {START:g} {STOP:g}", "setplot noise1",
                 "wrdata onoise.txt onoise_spectrum"]
    return "\n".join(body + [".endc", ".end", ""])


def read_columns(path):
    try:
        return spice.read_columns(path)
    except SpiceError as error:
        raise SweepError(str(error))


def band(frequency, values, low, high):
    """Grid points from low to high, both of which must be grid points to a part in 1e6."""
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    chosen = frequency[inside]
    if not chosen.size or abs(chosen[0] / low - 1) > 1e-6 or abs(chosen[-1] / high - 1) > 1e-6:
        raise SweepError(f"{low:g} Hz or {high:g} Hz is not a point of the grid")
    return chosen, values[inside]


def spice_figures(folder, with_noise):
    frequency, magnitude = read_columns(Path(folder) / "zt.txt")
    if np.any(magnitude <= 0):
        raise SweepError(f"{folder}/zt.txt: the transimpedance has a zero")
    gain = 20 * np.log10(magnitude)
    try:
        figures = {"bandwidth": openloop.minus_3db(frequency, gain, REFERENCE)}
        zt = 10 ** (openloop.gain_at(frequency, gain, REFERENCE) / 20)
    except openloop.OpenLoopError as error:
        raise SweepError(f"{folder}/zt.txt: {error}")
    if with_noise:
        dc = magnitude[0]
        spectrum, density = read_columns(Path(folder) / "onoise.txt")
        power = density**2
        figures["band_noise"] = math.sqrt(noise.integrate(*band(spectrum, power, *BAND))) / zt
        figures["thesis_noise"] = math.sqrt(noise.integrate(spectrum, power)) / dc
    return figures


def simulate(cell, corner, folder, with_noise=True):
    try:
        run_deck(deck(cell, corner, with_noise), folder)
    except SpiceError as error:
        raise SweepError(f"ngspice: {error}")
    return spice_figures(folder, with_noise)


# one step of the sweep

def step(task):
    case, corner, base, segments, netlist, c, index, folder = task
    work = Path(folder) / f"worker{os.getpid()}"
    temperature = corner["temp"]
    row = {"c_ff": c * 1e15}

    # restia re-tunes Rf against its own bandwidth
    length, _ = bisect(lambda l: restia_bandwidth(receiver_at(base, segments, c, l, temperature)),
                       case.bandwidth, *case.lengths, RESTIA_HALVINGS, what="restia's bandwidth")
    receiver = receiver_at(base, segments, c, length, temperature)
    row["restia_length_um"] = length
    row["restia_rf_ohm"] = receiver.feedback.resistance
    row.update({f"restia_{name}": value for name, value in restia_figures(receiver).items()})

    # ngspice at restia's Rf
    row.update({f"spice_{name}": value
                for name, value in simulate(netlist_at(netlist, c, length), corner, work).items()})

    # ngspice with Rf re-tuned against its own bandwidth
    spice_length, _ = bisect(lambda l: simulate(netlist_at(netlist, c, l), corner, work, False)["bandwidth"],
                             case.bandwidth, *case.lengths, SPICE_HALVINGS, case.bandwidth_tolerance,
                             "ngspice's bandwidth")
    row["tuned_length_um"] = spice_length
    row.update({f"tuned_{name}": value
                for name, value in simulate(netlist_at(netlist, c, spice_length), corner, work).items()})
    return index, row


def netlist_of(case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = ROOT / "tools/xschem_netlist.sh"
    result = subprocess.run([script, case.schematic, folder], capture_output=True, text=True, timeout=300)
    path = folder / f"{case.schematic.stem}.spice"
    if result.returncode != 0 or not path.is_file():
        raise SweepError(f"xschem could not netlist {case.schematic}: {result.stderr.strip()[-300:]}")
    return path.read_text()


@dataclass(frozen=True)
class Prepared:
    """What every step of a case starts from: its corner, Rf's segment lines, restia's receiver and the netlist."""
    corner: dict
    segments: Segments
    base: object
    netlist: str


def prepare(case, folder):
    folder = Path(folder)
    corner = corner_of(case)
    segments = segments_of(case, corner, folder / "rppd")
    try:
        _, base, _ = closedloop.tia_of(case.sizes, corner, folder / "base")
    except (closedloop.ClosedLoopError, bias.BiasError) as error:
        raise SweepError(str(error))
    return Prepared(corner, segments, base, netlist_of(case, folder / "schematic"))


def run(case, folder, jobs=None, prepared=None):
    """Every step of a case; rows in order of C."""
    folder = Path(folder)
    prepared = prepared or prepare(case, folder)
    corner, segments, base, netlist = prepared.corner, prepared.segments, prepared.base, prepared.netlist
    tasks = [(case, corner, base, segments, netlist, c, index, str(folder / "runs"))
             for index, c in enumerate(case.capacitances)]
    rows = [None] * len(tasks)
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for index, row in pool.map(step, tasks):
            rows[index] = row
    return rows


# time of restia's steps against ngspice's

@dataclass(frozen=True)
class Timing:
    """Seconds of restia's prediction and of ngspice's first run over every step of a case, in one process."""
    steps: int
    restia_seconds: float
    restia_cpu: float
    restia_first_seconds: float
    spice_seconds: float
    spice_cpu: float
    load: float


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def same(found, recorded, what):
    if not math.isclose(found, recorded, rel_tol=1e-9, abs_tol=0.0):
        raise SweepError(f"the timed pass gives {what} {found:.10g}, the study's step {recorded:.10g}")


def timed_steps(case, prepared, folder, rows):
    """restia's prediction of every step, then ngspice's first run of every step, each serially in this process."""
    corner, segments, base, netlist = prepared.corner, prepared.segments, prepared.base, prepared.netlist
    temperature = corner["temp"]
    if len(rows) != len(case.capacitances):
        raise SweepError(f"{len(rows)} rows for the {len(case.capacitances)} steps of {case.name}")
    load = os.getloadavg()[0]

    # restia
    lengths, predictions, first = [], [], None
    started, cpu = time.perf_counter(), time.process_time()
    for c in case.capacitances:
        length, _ = bisect(lambda l: restia_bandwidth(receiver_at(base, segments, c, l, temperature)),
                           case.bandwidth, *case.lengths, RESTIA_HALVINGS, what="restia's bandwidth")
        predictions.append(restia_figures(receiver_at(base, segments, c, length, temperature)))
        lengths.append(length)
        if first is None:
            first = time.perf_counter() - started
    restia_seconds, restia_cpu = time.perf_counter() - started, time.process_time() - cpu

    # ngspice at restia's Rf
    started, cpu, children = time.perf_counter(), time.process_time(), children_cpu()
    simulations = [simulate(netlist_at(netlist, c, length), corner, folder)
                   for c, length in zip(case.capacitances, lengths)]
    spice_seconds = time.perf_counter() - started
    spice_cpu = time.process_time() - cpu + children_cpu() - children

    # the pass must have timed the study's own steps
    for c, row, length, predicted, simulated in zip(case.capacitances, rows, lengths, predictions, simulations):
        where = f"at {c * 1e15:g} fF"
        same(c * 1e15, row["c_ff"], f"C {where}")
        same(length, row["restia_length_um"], f"restia's length {where}")
        for name, value in predicted.items():
            same(value, row[f"restia_{name}"], f"restia's {name} {where}")
        for name, value in simulated.items():
            same(value, row[f"spice_{name}"], f"ngspice's {name} {where}")
    return Timing(len(case.capacitances), restia_seconds, restia_cpu, first, spice_seconds, spice_cpu, load)


def time_steps(case, prepared, folder, rows):
    """timed_steps in one worker process started for it alone, so that no cache of the study's is warm."""
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(timed_steps, case, prepared, str(folder), rows).result()


# judgement

def within(predicted, simulated, tolerance):
    """predicted lies within tolerance of simulated, as a fraction of simulated.

    The difference is held against tolerance times simulated, not the ratio against tolerance, so that a
    value exactly at the limit (120 against 100 at 20 %) counts as within it.
    """
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise SweepError(f"cannot compare {predicted!r} with {simulated!r}")
    return abs(predicted - simulated) <= tolerance * abs(simulated)


def argmin(values):
    """Index of the least value, the first of equal ones."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SweepError(f"no least value among {values!r}")
    return values.index(min(values))


def depth(values):
    """How far a curve falls below its highest point, as a fraction of the highest."""
    return 1 - min(values) / max(values)


def judge(case, rows, suffix=""):
    """Verdicts of one form: each figure at each step against ngspice's first run, and each noise minimum."""
    steps = [c * 1e15 for c in case.capacitances]
    found = [row.get("c_ff") for row in rows]
    if len(found) != len(steps) or not all(isinstance(value, (int, float))
                                           and math.isclose(value, step, rel_tol=1e-9, abs_tol=1e-9)
                                           for value, step in zip(found, steps)):
        raise SweepError(f"the rows are at C = {found} fF, not at the {len(steps)} steps of {case.name} "
                         f"({steps[0]:g} to {steps[-1]:g} fF)")
    step_ff = (case.capacitances[1] - case.capacitances[0]) * 1e15 if len(case.capacitances) > 1 else 0
    misses = []
    errors = {}
    for name in FIGURES:
        predicted_name = f"restia_{name}{suffix}" if name != "bandwidth" else "restia_bandwidth"
        worst = 0.0
        for row in rows:
            predicted, simulated = row[predicted_name], row[f"spice_{name}"]
            inside = within(predicted, simulated, case.tolerance)
            error = predicted / simulated - 1
            worst = error if abs(error) > abs(worst) else worst
            if not inside:
                misses.append(f"{name} at {row['c_ff']:g} fF: {predicted:.4g} against {simulated:.4g} "
                              f"({error:+.1%})")
        errors[name] = worst
    minima = {}
    for name in FIGURES[1:]:
        predicted_c = rows[argmin(row[f"restia_{name}{suffix}"] for row in rows)]["c_ff"]
        simulated_c = rows[argmin(row[f"tuned_{name}"] for row in rows)]["c_ff"]
        minima[name] = (predicted_c, simulated_c)
        if abs(predicted_c - simulated_c) > step_ff * (1 + 1e-9):
            misses.append(f"least {name} at {predicted_c:g} fF, ngspice's at {simulated_c:g} fF")
    return {"passed": not misses, "misses": misses, "errors": errors, "minima": minima}


# the wider sweep, reported and not judged

def step_deck(cell, corner, current):
    return "\n".join([
        "tia10 step response in the C sweep",
        tia_bench(cell, corner),
        f"iph in vss dc 0 pulse(0 {current:g} 100n 1n 1n 10u 20u)",
        ".control",
        "tran 1n 2u",
        "meas tran before find v(out) at=90n",
        "meas tran final find v(out) at=2u",
        "meas tran tail pp v(out) from=1.5u to=2u",
        "let tail_pct = 100 * tail / abs(final - before)",
        "echo tail_pct = $&tail_pct",
        ".endc",
        ".end",
        "",
    ])


def settles(cell, corner, resistance, folder, swing=0.02, limit=1.0):
    """A step of photocurrent that moves out by about swing settles: the last 500 ns of 2 us move under limit %."""
    try:
        printed = run_deck(step_deck(cell, corner, swing / resistance), folder)
    except SpiceError as error:
        raise SweepError(f"ngspice: {error}")
    tail = parse_tail(printed)
    return tail <= limit, tail


def parse_tail(printed):
    from restia.spice import parse_figures
    try:
        return parse_figures(printed, ("tail_pct",))["tail_pct"]
    except SpiceError as error:
        raise SweepError(f"step run: {error}")


def wide_point(task):
    case, corner, netlist, c, length, resistance, index, folder = task
    work = Path(folder) / f"worker{os.getpid()}"
    cell = netlist_at(netlist, c, length)
    row = {f"spice_{name}": value for name, value in simulate(cell, corner, work).items()}
    stable, tail = settles(cell, corner, resistance, work)
    row.update(step_stable=stable, step_tail_pct=tail)
    return index, row


def wide(case, folder, steps=40, jobs=None, prepared=None):
    """C on from the end of the sweep, Rf re-tuned by restia, until restia finds Z unstable, cannot hold the
    bandwidth, or steps run out. Each point gets restia's figures, ngspice's at restia's Rf and a step run."""
    folder = Path(folder)
    prepared = prepared or prepare(case, folder)
    corner, segments, base, netlist = prepared.corner, prepared.segments, prepared.base, prepared.netlist
    spacing = case.capacitances[1] - case.capacitances[0]
    rows, end = [], f"the {steps} steps ran out"
    for number in range(1, steps + 1):
        c = case.capacitances[-1] + number * spacing
        try:
            length, _ = bisect(lambda l: restia_bandwidth(receiver_at(base, segments, c, l, corner["temp"])),
                               case.bandwidth, *case.lengths, RESTIA_HALVINGS, what="restia's bandwidth")
        except SweepError as error:
            end = f"restia cannot hold the bandwidth at {c * 1e15:g} fF ({error})"
            break
        receiver = receiver_at(base, segments, c, length, corner["temp"])
        try:
            verdict = loop.nyquist(tia_of(receiver))
        except (loop.NyquistError, ValueError) as error:
            end = f"restia's Nyquist count is undecided at {c * 1e15:g} fF ({error})"
            break
        if not verdict.transimpedance_stable:
            end = f"restia finds Z unstable at {c * 1e15:g} fF, its numerical closed-loop limit along the sweep"
            break
        row = {"c_ff": c * 1e15, "restia_length_um": length, "restia_rf_ohm": receiver.feedback.resistance,
               "restia_loop_gain_stable": verdict.loop_gain_stable}
        row.update({f"restia_{name}": value for name, value in restia_figures(receiver).items()})
        rows.append(row)
    tasks = [(case, corner, netlist, row["c_ff"] * 1e-15, row["restia_length_um"], row["restia_rf_ohm"], index,
              str(folder / "runs")) for index, row in enumerate(rows)]
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for index, found in pool.map(wide_point, tasks):
            rows[index].update(found)
    return rows, end


# report

def write_csv(path, rows):
    names = list(dict.fromkeys(name for row in rows for name in row))
    lines = ["# written by python -m restia sweep (restia/csweep.py); SI units, c_ff in fF, lengths in um", ",".join(names)]
    for row in rows:
        lines.append(",".join(format_value(row.get(name, "")) for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def format_value(value):
    if isinstance(value, (bool, np.bool_)):
        return "1" if value else "0"
    if isinstance(value, (int, float, np.floating)):
        return f"{float(value):.5g}"
    return str(value)


def plot(path, case, rows, wide_rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every = rows + wide_rows
    c = [row["c_ff"] for row in every]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 8.4), sharex=True)
    panels = (("bandwidth", 1e-6, "bandwidth (MHz)"), ("band_noise", 1e9, "noise 1 kHz to 10 MHz (nA)"),
              ("thesis_noise", 1e9, "noise, equation 2.88 (nA)"))
    for axis, (name, scale, label) in zip(axes, panels):
        axis.plot(c, [row[f"restia_{name}"] * scale for row in every], "o-", label="restia, complete")
        if name != "bandwidth":
            axis.plot(c, [row[f"restia_{name}_thesis_form"] * scale for row in every], "s--",
                      label="restia, equation 3.40")
        axis.plot(c, [row[f"spice_{name}"] * scale for row in every], "x-", label="ngspice at restia's Rf")
        if name != "bandwidth":
            axis.plot([row["c_ff"] for row in rows], [row[f"tuned_{name}"] * scale for row in rows], "^:",
                      label="ngspice, Rf tuned by ngspice")
        if wide_rows:
            axis.axvline(rows[-1]["c_ff"], color="0.6", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    axes[-1].set_xlabel("C (fF)")
    figure.suptitle(f"{case.name}: C_PD {case.cpd * 1e12:g} pF, bandwidth held at {case.bandwidth / 1e6:g} MHz")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def percent(value):
    return f"{value * 100:+.1f} %"


def case_report(case, rows, complete, thesis, wide_rows, wide_end, bandwidth_error, timed):
    lines = [f"## {case.name}", ""]
    lines.append(f"C_PD = {case.cpd * 1e12:g} pF, load {case.cload * 1e15:g} fF, corner {case.corner}, bandwidth held "
                 f"at {case.bandwidth / 1e6:g} MHz by Rf's segment length ({case.lengths[0]:g} to {case.lengths[1]:g} "
                 f"um), C from {rows[0]['c_ff']:g} to {rows[-1]['c_ff']:g} fF. ngspice's own bandwidth is held to "
                 f"within {case.bandwidth_tolerance * 100:g} % (the noise minima), and the case passes when every "
                 f"figure is within {case.tolerance * 100:g} % of ngspice's first run.")
    lines.append("")
    verdict = "passes" if complete["passed"] else "fails"
    lines.append(f"The complete model {verdict}. The thesis's form (equation 3.40) "
                 f"{'would pass' if thesis['passed'] else 'would fail'}; it is reported and not judged.")
    lines.append("")
    lines += ["| figure | largest error, complete | largest error, equation 3.40 | least C, restia complete "
              "| least C, restia 3.40 | least C, ngspice tuned | depth, restia | depth, ngspice tuned |",
              "|---|---|---|---|---|---|---|---|"]
    for name in FIGURES:
        if name == "bandwidth":
            lines.append(f"| bandwidth | {percent(complete['errors'][name])} | {percent(thesis['errors'][name])} "
                         f"| | | | | |")
            continue
        restia_depth = depth([row[f"restia_{name}"] for row in rows])
        spice_depth = depth([row[f"tuned_{name}"] for row in rows])
        lines.append(f"| {name.replace('_', ' ')} | {percent(complete['errors'][name])} "
                     f"| {percent(thesis['errors'][name])} | {complete['minima'][name][0]:g} fF "
                     f"| {thesis['minima'][name][0]:g} fF | {complete['minima'][name][1]:g} fF "
                     f"| {restia_depth * 100:.1f} % | {spice_depth * 100:.1f} % |")
    lines.append("")
    lines.append(f"restia's largest bandwidth error is {percent(bandwidth_error)}.")
    for name in FIGURES[1:]:
        values = [row[f"tuned_{name}"] for row in rows]
        spice_depth = depth(values)
        least = rows[argmin(values)]["c_ff"]
        notes = []
        if spice_depth < case.tolerance:
            notes.append(f"is flat within the comparison's tolerance ({spice_depth * 100:.1f} % deep against "
                         f"{case.tolerance * 100:g} %)")
        if least in (rows[0]["c_ff"], rows[-1]["c_ff"]):
            notes.append(f"has its least value at the end of the sweep ({least:g} fF)")
        if notes:
            lines.append(f"ngspice's {name.replace('_', ' ')} curve {' and '.join(notes)}.")
    for form, judged in (("complete", complete), ("equation 3.40", thesis)):
        if judged["misses"]:
            lines.append("")
            lines.append(f"Misses of the {form} form:")
            lines.append("")
            lines += [f"- {miss}" for miss in judged["misses"]]
    lines += ["", *timed, "### Wider sweep", ""]
    if wide_rows:
        unstable_ab = [row["c_ff"] for row in wide_rows if not row["restia_loop_gain_stable"]]
        settled = all(row["step_stable"] for row in wide_rows)
        every = rows + wide_rows
        restia_least = every[argmin(row["restia_thesis_noise"] for row in every)]["c_ff"]
        spice_least = every[argmin(row["spice_thesis_noise"] for row in every)]["c_ff"]
        lines.append(f"From {wide_rows[0]['c_ff']:g} to {wide_rows[-1]['c_ff']:g} fF, Rf re-tuned by restia; the sweep "
                     f"stopped because {wide_end}.")
        if settled:
            lines.append(f"Every point settled in its ngspice step run (largest tail "
                         f"{max(row['step_tail_pct'] for row in wide_rows):.2g} % of the step).")
        else:
            unsettled = [row for row in wide_rows if not row["step_stable"]]
            lines.append(f"{len(unsettled)} of {len(wide_rows)} points did not settle in their ngspice step run, "
                         f"from {unsettled[0]['c_ff']:g} fF on, with tails of {unsettled[0]['step_tail_pct']:.2g} to "
                         f"{max(row['step_tail_pct'] for row in unsettled):.3g} % of the step, although restia finds "
                         f"Z stable there.")
        if unstable_ab:
            lines.append(f"restia finds AB unstable and Z stable from {unstable_ab[0]:g} fF on.")
        lines.append(f"The thesis's noise (equation 2.88) has its least value at {restia_least:g} fF in restia's "
                     f"complete model and at {spice_least:g} fF in ngspice at restia's Rf, over the sweep and this "
                     f"wider one.")
    else:
        lines.append(f"No point beyond the sweep: {wide_end}.")
    lines += ["", f"![{case.name}]({case.name}.png)", ""]
    return lines


def seconds(value, what, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero):
        raise SweepError(f"{what} is {value!r}, not a {'non-negative' if zero else 'positive'} number")
    return float(value)


def time_lines(case, timing):
    if timing is None:
        raise SweepError(f"{case.name} has no time of its steps")
    if timing.steps != len(case.capacitances):
        raise SweepError(f"{case.name} was timed over {timing.steps} steps, not its {len(case.capacitances)}")
    restia = seconds(timing.restia_seconds, "restia's time")
    spice = seconds(timing.spice_seconds, "ngspice's time")
    restia_cpu = seconds(timing.restia_cpu, "restia's CPU time", zero=True)
    spice_cpu = seconds(timing.spice_cpu, "ngspice's CPU time", zero=True)
    first = seconds(timing.restia_first_seconds, "restia's first step")
    load = seconds(timing.load, "the load average", zero=True)
    return ["### Time", "",
            "| | steps | wall time | CPU time |",
            "|---|---|---|---|",
            f"| restia | {timing.steps} | {restia:.3g} s | {restia_cpu:.3g} s |",
            f"| ngspice | {timing.steps} | {spice:.3g} s | {spice_cpu:.3g} s |",
            "",
            f"restia's time over ngspice's is {restia / spice:.3g}, from the wall times. Both were taken serially "
            f"on one worker in this run, with the machine's 1-minute load average at {load:.2f} when the pass "
            f"began. restia's first step took {first:.3g} s of its time, and it includes the one-time derivation "
            f"of the symbolic noise model in the new process.", ""]


def report(results, out, stamp):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# C sweep", "",
             f"Written by `python -m restia sweep` (restia/csweep.py), {stamp}. Each step re-tunes Rf for restia's "
             "bandwidth and runs ngspice at that Rf (the figure-by-figure comparison) and again with Rf re-tuned "
             "against ngspice's own bandwidth to within the case's bandwidth tolerance (the noise minima). The study "
             "passes when, with the complete noise model, every figure is within the case's tolerance of ngspice's "
             "first run at every step and each noise figure's least C is within one step of ngspice's. The CSV "
             "files hold every figure.", "",
             "The study spreads its steps over a pool of workers, so the time of each case is taken in a separate "
             "pass after its steps. One worker process, started for the pass alone, first runs restia's prediction "
             "of every step (the 40 halvings of Rf's length against restia's bandwidth, then the bandwidth and both "
             "forms of both noise figures at the length found) and then ngspice's first run of every step at "
             "restia's Rf (the deck written, .ac and .noise in one ngspice run, the output read). Each side is "
             "timed as a whole with time.perf_counter. CPU time is the worker's own and, for ngspice, that of its "
             "ngspice processes as well. The pass must reproduce each step's length and figures, and the time is "
             "reported and not judged.", ""]
    times = [time_lines(case, timing) for case, _, _, _, timing in results]
    for (case, rows, wide_rows, wide_end, _), timed in zip(results, times):
        complete, thesis = judge(case, rows), judge(case, rows, "_thesis_form")
        write_csv(out / f"{case.name}.csv", rows)
        if wide_rows:
            write_csv(out / f"{case.name}_wide.csv", wide_rows)
        plot(out / f"{case.name}.png", case, rows, wide_rows)
        lines += case_report(case, rows, complete, thesis, wide_rows, wide_end, complete["errors"]["bandwidth"],
                             timed)
    (out / "report.md").write_text("\n".join(lines))
    return out / "report.md"
