"""Pole study: restia's dominant transimpedance poles against a transient step, where AB is unstable and Z stable."""
import dataclasses
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from restia import bias, csweep, limits, loop, passives
from restia import sizes as sizes_file
from restia.spice import SpiceError, parse_figures, run_deck, tia_bench
from restia.twoport import Stage

ROOT = Path(__file__).resolve().parents[1]
DEVICES = {"stage1": ("xmn1", "xmp1", "xmd1"), "stage2": ("xmn2", "xmp2", "xmd2"), "stage3": ("xmn3", "xmp3", "xmd3")}
VALUES = ("gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd")

# the window of C is scanned in this many points, its ends left out
POINTS = 41
MARGIN = 0.05
NUDGE = 0.01


class PoleError(Exception):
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
    cf: float
    c_range: tuple
    step: float
    stop: float


def read_case(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PoleError(f"{path}: cannot be read ({error})")
    for key in ("name", "sizes", "schematic", "limits", "corner"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise PoleError(f"{path}: {key} is missing")
    numbers = {}
    for key in ("cpd", "cload", "cf_ff", "step_a", "stop_s"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PoleError(f"{path}: {key} is {value!r}, not a positive number")
        numbers[key] = float(value)
    window = data.get("c_range_ff")
    if not (isinstance(window, list) and len(window) == 2 and all(isinstance(v, (int, float)) for v in window)
            and 0 <= window[0] < window[1]):
        raise PoleError(f"{path}: c_range_ff is {window!r}, not a rising pair of capacitances")
    return Case(data["name"], sizes_file.read(ROOT / data["sizes"]), ROOT / data["schematic"], ROOT / data["limits"],
                data["corner"], numbers["cpd"], numbers["cload"], numbers["cf_ff"] * 1e-15,
                (window[0] * 1e-15, window[1] * 1e-15), numbers["step_a"], numbers["stop_s"])


def corner_of(case):
    try:
        return csweep.corner_of(case)
    except csweep.SweepError as error:
        raise PoleError(str(error))


# netlists

def netlist_at(text, c, cf):
    """The schematic netlist with C and Cf as square cmim capacitors of the given capacitances."""
    lines, found = [], {"XCM": 0, "XCF": 0}
    for line in text.splitlines():
        for name, value in (("XCM", c), ("XCF", cf)):
            if re.match(rf"^{name}\s", line):
                found[name] += 1
                side = csweep.cmim_side(value)
                line = re.sub(r"\bw=\S+", f"w={side:.4f}u", re.sub(r"\bl=\S+", f"l={side:.4f}u", line))
        lines.append(line)
    if found != {"XCM": 1, "XCF": 1}:
        raise PoleError(f"the netlist has {found['XCM']} XCM and {found['XCF']} XCF lines, not one of each")
    return "\n".join(lines) + "\n"


# small-signal values from ngspice's operating point

def op_deck(cell, corner):
    names = [f"@n.xdut.{device}.n{model}[{value}]"
             for devices in DEVICES.values() for device, model in zip(devices, ("sg13_lv_nmos",) + ("sg13_lv_pmos",) * 2)
             for value in VALUES]
    lines = ["tia10 operating point for the pole study", tia_bench(cell, corner), "iph in vss dc 0", ".control", "op"]
    for index, name in enumerate(names):
        lines += [f"let value{index} = {name}", f"echo value{index} = $&value{index}"]
    return "\n".join(lines + [".endc", ".end", ""]), names


def spice_stages(cell, corner, folder):
    """Stages from the PSP operating point of each device.

    PSP's capacitances are charge-based and not reciprocal: the gate row couples to the drain by
    cgd and the drain row to the gate by cdg, and the drain's own is cdd. Overlaps add to all three.
    The diode's gate and drain share its output, so it adds cgg - cgd + cdd - cdg there.
    """
    text, names = op_deck(cell, corner)
    try:
        figures = parse_figures(run_deck(text, folder), [f"value{index}" for index in range(len(names))])
    except SpiceError as error:
        raise PoleError(f"ngspice: {error}")
    values = iter(figures[f"value{index}"] for index in range(len(names)))
    stages = []
    for devices in DEVICES.values():
        device = {name: {value: next(values) for value in VALUES} for name in devices}
        nmos, pmos, diode = (device[name] for name in devices)

        def gate_drain(part):
            return part["cgd"] + part["cgdol"]

        def drain_gate(part):
            return part["cdg"] + part["cgdol"]

        def drain_drain(part):
            return part["cdd"] + part["cgdol"]

        def gate_ground(part):
            return part["cgg"] + part["cgsol"] + part["cgdol"] - gate_drain(part)

        c_gd = gate_drain(nmos) + gate_drain(pmos)
        drain = drain_drain(nmos) + drain_drain(pmos) + nmos["cjd"] + pmos["cjd"] + diode["cjd"]
        drain += gate_ground(diode) + drain_drain(diode) - drain_gate(diode)
        stages.append(Stage(gm=nmos["gm"] + pmos["gm"],
                            g_out=nmos["gds"] + pmos["gds"] + diode["gm"] + diode["gds"],
                            c_gs=gate_ground(nmos) + gate_ground(pmos),
                            c_gd=c_gd,
                            c_dg=drain_gate(nmos) + drain_gate(pmos),
                            c_out=drain - c_gd))
    return tuple(stages)


def table_stages(case, corner):
    tabled = bias.Corner(corner["process"], corner["temp"], corner["vdd"])
    _, values = bias.amplifier(tabled, case.sizes.stages)
    return tuple(values)


def tia_of(case, corner, stages, folder):
    try:
        rf = passives.feedback_resistor(case.sizes.rf, Path(folder) / "rppd", corner.get("res", "typ"),
                                        corner["temp"])
    except passives.PassiveError as error:
        raise PoleError(str(error))
    feedback = loop.Feedback(rf.resistance, case.cf, rf.capacitance, rf.segments)
    return loop.Tia(tuple(stages), case.c_range[0], feedback, case.cpd, case.cload)


# poles

def dominant(tia):
    """(decay in 1/s, damped frequency in rad/s) of the complex pole pair of Z nearest the imaginary axis."""
    poles = loop.polynomials(tia).transimpedance_poles()
    pairs = [pole for pole in poles if pole.imag > 1e-6 * abs(pole)]
    if not pairs:
        raise PoleError(f"Z has no complex pole pair at C = {tia.c * 1e15:.4g} fF")
    pole = max(pairs, key=lambda pole: pole.real)
    return -pole.real, pole.imag


def sensitivity(tia):
    """d ln(decay) / d ln(gm1), by 1 % steps of stage one's gm either way."""
    one = tia.stages[0]
    decays = []
    for factor in (1 - NUDGE, 1 + NUDGE):
        stages = (dataclasses.replace(one, gm=one.gm * factor),) + tuple(tia.stages[1:])
        decays.append(dominant(dataclasses.replace(tia, stages=stages))[0])
    decay = dominant(tia)[0]
    return (decays[1] - decays[0]) / (2 * NUDGE * decay)


def window(tia, low, high):
    """C from the loop-gain limit to the closed-loop limit, where AB is unstable and Z stable."""
    try:
        gain = limits.numerical_loop_gain_limit(tia, low, high)
        closed = limits.numerical_closed_loop_limit(tia, low, high)
    except limits.LimitError as error:
        raise PoleError(str(error))
    if not gain.unstable < closed.stable:
        raise PoleError(f"no C with AB unstable and Z stable: AB turns unstable at {gain.unstable * 1e15:.4g} fF, "
                        f"Z at {closed.unstable * 1e15:.4g} fF")
    return gain, closed


def choose(tia, gain, closed):
    """The C inside the window, ends left out, where the decay is least sensitive to gm1, and every point scanned."""
    span = closed.stable - gain.unstable
    grid = np.linspace(gain.unstable + MARGIN * span, closed.stable - MARGIN * span, POINTS)
    scanned = []
    for c in grid:
        at = dataclasses.replace(tia, c=float(c))
        decay, omega = dominant(at)
        scanned.append((float(c), decay, omega, sensitivity(at)))
    best = min(scanned, key=lambda row: abs(row[3]))
    return best, scanned


# the step in ngspice

def step_deck(cell, corner, case, edge=100e-9):
    return "\n".join([
        "tia10 photocurrent step for the pole study",
        tia_bench(cell, corner),
        f"iph in vss dc 0 pwl(0 0 {edge:g} 0 {edge + 1e-10:g} {case.step:g})",
        ".control",
        f"tran 0.05n {case.stop:g} 0 0.05n",
        "wrdata step.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def simulate_step(cell, corner, case, folder):
    try:
        run_deck(step_deck(cell, corner, case), folder)
    except SpiceError as error:
        raise PoleError(f"ngspice: {error}")
    return Path(folder) / "step.txt"


# the study

PASS_TOLERANCE = 0.20

# the locus of AB turns fast near the ringing, so its grid is finer than abdeck's own
AB_PER_DECADE = 1000


def within(measured, predicted, tolerance=PASS_TOLERANCE):
    """measured lies within tolerance of restia's predicted value, as a fraction of the prediction."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise PoleError(f"cannot compare {measured!r} with {predicted!r}")
    return abs(measured - predicted) <= tolerance * abs(predicted)


def verdicts(found, fitted, count, restia_count):
    """The study's checks: the step's pole pair against restia's, restia's Nyquist verdicts, and the simulated count."""
    share = f"{PASS_TOLERANCE * 100:g} %"
    return {
        f"damped frequency within {share}": within(fitted.omega, found.omega),
        f"decay rate within {share}": within(fitted.decay, found.decay),
        "restia: AB unstable": found.poles > 0,
        "restia: Z stable": found.poles - found.encirclements == 0,
        # the phase change of 1 + AB from w = 0 up, over pi, is restia's count of encirclements over the whole axis;
        # with Z stable (the step settles) it is the number of AB's right-half-plane poles
        "simulated AB unstable, as restia finds": fitted.decay > 0 and count == restia_count and count > 0,
    }


@dataclass(frozen=True)
class Prediction:
    """restia's window of C, the chosen C, and the dominant pole pair and Nyquist numbers there."""
    gain_limit: object
    closed_limit: object
    c: float
    decay: float
    omega: float
    sensitivity: float
    poles: int
    encirclements: int
    scanned: list


def prediction(tia, low, high, c=None):
    """The window of C and, at the given C or at the least sensitive one, restia's poles and verdicts."""
    gain, closed = window(tia, low, high)
    best, scanned = choose(tia, gain, closed)
    chosen = best[0] if c is None else c
    at = dataclasses.replace(tia, c=chosen)
    decay, omega = dominant(at)
    verdict = loop.nyquist(at)
    return Prediction(gain, closed, chosen, decay, omega, sensitivity(at), verdict.poles, verdict.encirclements,
                      scanned)


def netlist_of(case, folder):
    return csweep.netlist_of(csweep.Case(case.name, case.sizes, case.schematic, case.limits, case.corner, case.cpd,
                                         case.cload, 1.0, (0.0,), (1.0, 2.0)), folder)


def study(case, folder):
    """Every part of the pole study; returns a dict of figures and verdicts."""
    from restia import abdeck, fit

    folder = Path(folder)
    corner = corner_of(case)
    text = netlist_of(case, folder / "schematic")
    spice = spice_stages(netlist_at(text, case.c_range[0] or 1e-15, case.cf), corner, folder / "op")
    tabled = table_stages(case, corner)
    tia = tia_of(case, corner, spice, folder)
    found = prediction(tia, *case.c_range)
    try:
        table_found = prediction(dataclasses.replace(tia, stages=tabled), *case.c_range, c=found.c)
    except (PoleError, loop.NyquistError, ValueError) as error:
        table_found = str(error)

    reciprocal = tuple(dataclasses.replace(stage, c_dg=None) for stage in spice)
    try:
        thesis_pair = dominant(dataclasses.replace(tia, stages=reciprocal, c=found.c))
    except PoleError as error:
        thesis_pair = str(error)

    cell = netlist_at(text, found.c, case.cf)
    waveform = simulate_step(cell, corner, case, folder / "step")
    time, value = fit.read_waveform(waveform)
    edge = 100e-9
    fitted = fit.fit_step(time, value, edge + math.pi / found.omega, guess=(found.decay, found.omega))

    # the loop is broken after thesis Figure A.3, whose AB shares the zeros of 1 + AB with equation 2.71
    # but not its poles, so restia's AB for the same break is counted beside it
    simulated = abdeck.simulate(cell, corner, folder / "loop_gain", per_decade=AB_PER_DECADE)
    count = abdeck.phase_count(simulated.frequency, simulated.loop_gain)
    broken = abdeck.predicted(simulated.frequency, dataclasses.replace(tia, c=found.c))
    restia_count = abdeck.phase_count(simulated.frequency, broken.loop_gain)

    checks = verdicts(found, fitted, count, restia_count)
    return {"case": case, "found": found, "table": table_found, "reciprocal": thesis_pair, "spice_stages": spice, "table_stages": tabled,
            "fit": fitted, "waveform": (time, value), "simulated": simulated, "count": count,
            "broken": broken, "restia_count": restia_count,
            "checks": checks, "passed": all(checks.values())}


# report

def write_report(result, out, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from restia import fit as fitting

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    case, found, fitted = result["case"], result["found"], result["fit"]

    # scan of the window
    lines = ["# written by python -m restia poles (restia/poles.py); C in fF, decay in 1/s, frequency in Hz",
             "c_ff,decay,damped_frequency,sensitivity_to_gm1"]
    lines += [f"{c * 1e15:.5g},{decay:.5g},{omega / (2 * math.pi):.5g},{slope:.5g}"
              for c, decay, omega, slope in found.scanned]
    (out / "window.csv").write_text("\n".join(lines) + "\n")

    # step response and its fit
    time, value = result["waveform"]
    shown = (time > 50e-9) & (time < 600e-9)
    low, high = fitting.envelope(fitted, time[shown])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time[shown] * 1e9, value[shown] * 1e3, linewidth=0.8, label="ngspice, v(out)")
    after = time[shown] >= fitted.start
    axis.plot(time[shown][after] * 1e9, low[after] * 1e3, "--", color="C3", linewidth=0.8, label="fitted envelope")
    axis.plot(time[shown][after] * 1e9, high[after] * 1e3, "--", color="C3", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (mV)")
    axis.set_title(f"{case.name}: step of {case.step * 1e9:g} nA at C = {found.c * 1e15:.1f} fF")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=80)
    plt.close(figure)

    # Nyquist plot of AB near -1
    simulated, broken = result["simulated"], result["broken"]
    figure, axis = plt.subplots(figsize=(5.2, 5.2))
    for name, gain, style in (("ngspice, Figure A.3", simulated.loop_gain, "-"),
                              ("restia, same break", broken.loop_gain, "--")):
        axis.plot(gain.real, gain.imag, style, linewidth=0.9, label=name)
        axis.plot(gain.real, -gain.imag, style, linewidth=0.5, color=axis.lines[-1].get_color(), alpha=0.5)
    axis.plot([-1], [0], "kx")
    axis.set_xlim(-4, 2)
    axis.set_ylim(-3, 3)
    axis.set_aspect("equal")
    axis.set_xlabel("Re AB")
    axis.set_ylabel("Im AB")
    axis.set_title(f"AB at C = {found.c * 1e15:.1f} fF, near -1")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "nyquist.png", dpi=80)
    plt.close(figure)

    table = result["table"]
    rows = [
        "| | restia, ngspice's operating point | ngspice step | ratio |",
        "|---|---|---|---|",
        f"| damped frequency | {found.omega / (2 * math.pi) / 1e6:.3f} MHz | {fitted.frequency / 1e6:.3f} MHz "
        f"| {fitted.omega / found.omega:.4f} |",
        f"| decay rate | {found.decay:.4g} /s | {fitted.decay:.4g} /s | {fitted.decay / found.decay:.4f} |",
    ]
    judged = [f"- {name}: {'yes' if passed else 'no'}" for name, passed in result["checks"].items()]
    if found.poles == found.encirclements:
        z_verdict = "so Z is stable"
    else:
        z_verdict = f"so Z is not stable (P - N = {found.poles - found.encirclements})"
    if result["count"] == result["restia_count"]:
        count_verdict = f"as restia's AB for the same break does ({result['restia_count']} pi)"
        if result["count"] > 0 and fitted.decay > 0 and found.poles == found.encirclements:
            count_verdict += (". With Z stable, as the step shows, that is the number of AB's right-half-plane "
                              "poles, so the simulation also finds AB unstable")
    else:
        count_verdict = (f"where restia's AB for the same break turns it by {result['restia_count']} pi, so the "
                         "simulation and restia disagree on AB")
    text = [
        "# Pole study", "",
        f"Written by `python -m restia poles` (restia/poles.py), {stamp}.", "",
        f"tia10's amplifier and Rf behind {case.cpd * 1e12:g} pF with Cf of {case.cf * 1e15:g} fF, at {case.corner}. "
        "restia takes each stage's small-signal values from ngspice's operating point of the same netlist, with "
        "PSP's non-reciprocal cdg in the drain rows, so that the comparison tests the model and not the tables.", "",
        f"restia's Nyquist count finds AB unstable from {found.gain_limit.unstable * 1e15:.2f} fF and Z unstable "
        f"from {found.closed_limit.unstable * 1e15:.2f} fF. Over the window, its ends left out by 5 %, the decay "
        f"rate is least sensitive to gm1 at C = {found.c * 1e15:.2f} fF, where d ln(decay)/d ln(gm1) = "
        f"{found.sensitivity:.2f} (window.csv). There AB has P = {found.poles} right-half-plane poles and "
        f"encircles -1 {found.encirclements} times counter-clockwise over the whole axis, {z_verdict}.", "",
        *rows, "",
        f"The fit starts half a period after the step and spans {fitted.periods:.0f} periods, with a residual of "
        f"{fitted.residual * 100:.2f} % of the ringing (step.png).", "",
        f"The loop gain simulated after thesis Figure A.3 turns 1 + AB by {result['count']} pi from 1 kHz to 10 GHz, "
        f"{count_verdict} (nyquist.png).",
        "",
    ]
    reciprocal = result["reciprocal"]
    if not isinstance(reciprocal, str):
        text += [f"With the same operating point but reciprocal stages, cdg set equal to cgd as in the thesis's "
                 f"model, restia's pair at this C has a decay rate of {reciprocal[0]:.4g} /s "
                 f"({reciprocal[0] / fitted.decay:.3f} times the step's) and {reciprocal[1] / (2 * math.pi) / 1e6:.3f} "
                 "MHz. This run is reported and not judged.", ""]
    if isinstance(table, str):
        text += [f"With the tables' values in place of the operating point, restia finds no window: {table}.", ""]
    else:
        text += [f"With the tables' values, their cdg and cdd in the drain rows, restia's window is "
                 f"{table.gain_limit.unstable * 1e15:.2f} to {table.closed_limit.unstable * 1e15:.2f} fF, and at "
                 f"C = {found.c * 1e15:.2f} fF it predicts a decay rate of {table.decay:.4g} /s "
                 f"({table.decay / fitted.decay:.3f} times the step's) and "
                 f"{table.omega / (2 * math.pi) / 1e6:.3f} MHz, with P = {table.poles}. This run is reported and "
                 "not judged.", ""]
    text += [f"The study passes when both figures are within {PASS_TOLERANCE * 100:g} % and the verdicts below "
             "hold:", "", *judged, "",
             f"Verdict: {'pass' if result['passed'] else 'fail'}.", ""]
    (out / "report.md").write_text("\n".join(text))
    return out / "report.md"
