import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from restia import bias, closedloop, gmid, loop, mismatch, noise, predict
from restia import sizes as sizes_file
from restia.spice import read_corners

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/tia10/sizes.toml"
PARASITICS = ROOT / "design/tia10/parasitics.toml"
CASES = "tests/cases/predict"
POINTS = ["tt", "x_ss_108_m40_bcs", "ff_hot"]

# the tables and the symbolic models are loaded once, on one xdist worker
together = pytest.mark.xdist_group("predict")


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.read(SIZES)


@pytest.fixture(scope="module")
def prediction(sizes, tmp_path_factory):
    return predict.evaluate(sizes, points=POINTS, folder=tmp_path_factory.mktemp("predict"))


def figure(prediction, point, name):
    return next(entry["value"] for entry in prediction.figures if (entry["point"], entry["figure"]) == (point, name))


def state(prediction, point, name):
    return next(entry for entry in prediction.states if (entry["point"], entry["state"]) == (point, name))


# array lookup

@pytest.mark.parametrize("column, fingers, temp", [("id", 2, 27), ("gds", 3, -40), ("cdb", 3, 85), ("cgg", 20, 0.0)])
def test_array_lookup_equals_the_scalar_one(column, fingers, temp):
    table = gmid.load("sg13_lv_pmos", "ss")
    generator = np.random.default_rng(19)
    vds, vgs = generator.uniform(0.06, 1.32, 5), generator.uniform(0.0, 1.32, 5)
    found = table.values(column, l=1.0, w=4.0, vds=vds, vgs=vgs, temp=temp, fingers=fingers)
    for index in range(5):
        expected = table.value(column, l=1.0, w=4.0, vds=float(vds[index]), vgs=float(vgs[index]), temp=temp,
                               fingers=fingers)
        assert found[index] == pytest.approx(expected, rel=1e-13, abs=0)


def test_array_lookup_stops_at_the_first_drain_voltage_outside():
    table = gmid.load("sg13_lv_nmos", "tt")
    with pytest.raises(gmid.TableError, match=r"VDS = 1\.4 V is outside the table"):
        table.values("gm", l=1.0, w=2.0, vds=np.array([0.6, 1.4, 0.01]), vgs=np.array([0.5, 0.5, 0.5]), temp=27)


# operating point

def bisected(corner, stages, drawn, rf):
    """bias.closed_loop with the photocurrent drawn out of in: stage three sources it, and out - in = drawn Rf."""
    low, high = corner.window()

    def output(stage, vin, load):
        bottom, top = low, high
        for _ in range(bias.HALVINGS):
            middle = (bottom + top) / 2
            if bias._current(corner, stage, vin, middle) - load > 0:
                bottom = middle
            else:
                top = middle
        return (bottom + top) / 2

    def chain(vin):
        n1 = output(stages[0], vin, 0.0)
        n2 = output(stages[1], n1, 0.0)
        return [vin, n1, n2, output(stages[2], n2, drawn)]

    bottom, top = low, high
    for _ in range(bias.HALVINGS):
        middle = (bottom + top) / 2
        if chain(middle)[3] - middle - drawn * rf > 0:
            bottom = middle
        else:
            top = middle
    return chain((bottom + top) / 2)


@together
@pytest.mark.parametrize("point, state, drawn", [("tt", "dark", 0.0), ("x_ss_108_m40_bcs", "drawn_2u0", 2e-6),
                                                 ("ff_hot", "pushed_1u5", -1.5e-6)])
def test_nodes_equal_the_scalar_bisection(prediction, sizes, point, state, drawn):
    held = next(entry for entry in prediction.points if entry.name == point)
    corner = bias.Corner(held.process, held.temp, held.vdd)
    if drawn == 0:
        expected = bias.closed_loop(corner, sizes.stages)
    else:
        expected = bisected(corner, sizes.stages, drawn, prediction.tias[point, state].feedback.rf)
    assert prediction.nodes[point, state] == pytest.approx(expected, rel=0, abs=1e-6)
    assert prediction.refs[point] == pytest.approx(mismatch.replica_point(corner, sizes.replica), rel=0, abs=1e-6)


# figures

@together
def test_tt_equals_closedloop_predict(prediction, sizes, tmp_path):
    tt = read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]
    scalar = closedloop.predict(sizes, tt, tmp_path, parasitics=PARASITICS)
    dark = state(prediction, "tt", "dark")
    assert 10 ** (dark["zt_dbohm"] / 20) == pytest.approx(scalar.zt_ohm, rel=1e-6, abs=0)
    assert dark["bw_mhz"] * 1e6 == pytest.approx(scalar.f3_hz, rel=1e-4, abs=0)
    density = noise.spectrum(prediction.receivers["tt"], np.array([closedloop.NOISE_AT])).output[0]
    assert density == pytest.approx(scalar.noise_v2_hz, rel=1e-6, abs=0)
    assert figure(prediction, "tt", "irn_na") == pytest.approx(
        noise.specification_noise(prediction.receivers["tt"]).rms * 1e9, rel=1e-9, abs=0)


@together
def test_pencil_holds_the_poles_and_transimpedance_of_loop(prediction):
    tia = prediction.tias["x_ss_108_m40_bcs", "drawn_1u0"]
    poles, weights = predict.modes(*(matrix[np.newaxis] for matrix in predict.pencil(tia)))
    expected = loop.polynomials(tia).transimpedance_poles()
    assert np.sort_complex(poles[0]) == pytest.approx(np.sort_complex(expected), rel=1e-8)
    s = 2j * np.pi * np.array([1e4, 1e6, 2e7, 3e8])
    modal = (weights[0] / (s[:, np.newaxis] - poles[0])).sum(axis=1)
    assert modal == pytest.approx(loop.transimpedance(s, tia), rel=1e-9)


@pytest.fixture(scope="module")
def ringing(sizes, tmp_path_factory):
    # C of 1 pF leaves tt stable with a slow pair of poles, 1.3 pF puts them in the right half-plane
    folder = tmp_path_factory.mktemp("ringing")
    return {c: predict.evaluate(sizes, points=["tt"], c=c, folder=folder) for c in (1.0e-12, 1.3e-12)}


def simulated(tia, times, current):
    conductance, capacitance = predict.pencil(tia)
    unit = np.eye(len(conductance))
    system = (-np.linalg.solve(capacitance, conductance), np.linalg.solve(capacitance, unit[:, [0]]), unit[[3]],
              np.zeros((1, 1)))
    return signal.lsim(system, current, times)[1]


def window(times, values, span, step):
    on_step = np.abs(times / step - np.round(times / step)) < 1e-6
    chosen = (times >= span[0] - 1e-15) & (times <= span[1] + 1e-15) & on_step
    return values[chosen]


@together
def test_kick_and_tail_equal_a_time_step_simulation(ringing):
    tia = ringing[1.0e-12].tias["tt", "dark"]
    poles, weights = predict.modes(*(matrix[np.newaxis] for matrix in predict.pencil(tia)))
    times = np.arange(0, 2.0e-6 + 1e-12, 0.05e-9)

    pulse = np.interp(times, [0, 20e-9, 21e-9, 26e-9, 27e-9, 1], [0, 0, 1, 1, 0, 0])
    kick = simulated(tia, times, pulse)
    growth = np.ptp(window(times, kick, predict.KICK_LATE, predict.KICK_STEP)) / np.ptp(
        window(times, kick, predict.KICK_FIRST, predict.KICK_STEP))
    assert 0.01 < growth < predict.GROWTH
    assert predict.kick_growths(poles, weights)[0] == pytest.approx(growth, rel=1e-6)

    step = simulated(tia, times, (times >= predict.STEP_AT).astype(float))
    tail = np.ptp(window(times, step, predict.TAIL, 1e-9)) / abs(window(times, step, predict.FINAL, 1e-9).mean()) * 100
    assert predict.step_tails(poles, weights)[0] == pytest.approx(tail, rel=1e-2)


@together
def test_a_ringing_state_reads_as_the_ac_bench_reads_it(ringing):
    stable, unstable = ringing[1.0e-12], ringing[1.3e-12]
    assert all(entry["peaking_db"] < predict.UNSTABLE for entry in stable.states)
    assert all(entry["peaking_db"] == predict.UNSTABLE for entry in unstable.states)
    assert figure(unstable, "tt", "tail_pct") > 100


# rows and the worst point

def states_of(values):
    """States of tt and slow, every figure 20 unless values {(point, state): (bw, peaking)} say otherwise."""
    found = []
    for point in ("tt", "slow"):
        for name, _ in predict.STATES:
            bandwidth, peaking = values.get((point, name), (20.0, 0.0))
            found.append(dict(point=point, state=name, zt_dbohm=94.0, bw_mhz=bandwidth, peaking_db=peaking))
    return found


def offsets(tt, slow):
    return [dict(point=point, figure="offset_mv", value=value, unit="mV")
            for point, value in (("tt", tt), ("slow", slow))]


def judged(states, figures):
    config = f"{CASES}/rows.toml"
    return {entry["row"]: entry for entry in predict.worst(predict.form_rows(states, figures, config), config)}


@pytest.mark.parametrize("first, second, where", [(0.5, 0.8, "slow"), (0.8, 0.5, "tt")])
def test_worst_of_a_max_row_is_the_largest(first, second, where):
    found = judged(states_of({("tt", "dark"): (20.0, first), ("slow", "dark"): (20.0, second)}), offsets(0, 0))
    assert found["peaking"]["where"] == where
    assert found["peaking"]["value"] == 0.8
    assert found["peaking"]["margin"] == pytest.approx(0.2)
    assert found["peaking"]["margin_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, second, where", [(15.0, 12.0, "slow"), (12.0, 15.0, "tt")])
def test_worst_of_a_min_row_is_the_least(first, second, where):
    found = judged(states_of({("tt", "drawn_1u0"): (first, 0.0), ("slow", "drawn_1u0"): (second, 0.0)}), offsets(0, 0))
    assert found["bandwidth"]["where"] == where
    assert found["bandwidth"]["margin"] == pytest.approx(2.0)
    assert found["bandwidth"]["margin_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("binding", ["dark", "drawn_1u0"])
def test_bandwidth_reads_the_dark_and_1ua_drawn_and_bandwidth_lit_every_lit_state(binding):
    # pushed_2u0 is the least of all, which only the lit row reads
    values = {("slow", binding): (11.0, 0.0), ("slow", "pushed_2u0"): (9.5, 0.0), ("tt", "drawn_0u5"): (10.5, 0.0)}
    found = judged(states_of(values), offsets(0, 0))
    assert (found["bandwidth"]["where"], found["bandwidth"]["value"]) == ("slow", 11.0)
    assert (found["bandwidth_lit"]["where"], found["bandwidth_lit"]["value"]) == ("slow", 9.5)
    assert found["bandwidth_lit"]["margin"] == pytest.approx(-0.5)


@pytest.mark.parametrize("tt, slow, where, margin", [(-15.0, 12.0, "tt", 5.0), (15.0, -12.0, "tt", 5.0),
                                                     (3.0, 20.5, "slow", -0.5), (-20.5, 3.0, "tt", -0.5)])
def test_worst_of_a_row_with_both_bounds_is_the_nearer(tt, slow, where, margin):
    found = judged(states_of({}), offsets(tt, slow))
    assert found["offset_corners"]["where"] == where
    assert found["offset_corners"]["margin"] == pytest.approx(margin)


def test_a_row_restia_does_not_predict_has_no_worst_point():
    found = judged(states_of({}), offsets(0, 0))
    assert found["area"]["where"] is None and found["area"]["stretch"]


# bad input

@pytest.mark.parametrize("config, message", [
    ("nokit.toml", r"point other_kit: process nokit: unknown corner 'nokit'"),
    ("hot.toml", r"point tt_125: 125 C is outside the tables of tt \(-40 to 85 C\)"),
    ("garbled.toml", r"garbled.toml: not valid TOML"),
])
def test_a_point_the_tables_lack_or_a_garbled_config_stops(config, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.points(f"{CASES}/{config}")


def predict_command(*arguments):
    return subprocess.run([sys.executable, "-m", "restia", "predict", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("arguments, message", [
    ((SIZES, "--config", f"{CASES}/nokit.toml"), "point other_kit: process nokit"),
    ((ROOT / "design/tia10/missing.toml",), "missing.toml: cannot read the sizes file"),
    ((SIZES, "--config", f"{CASES}/garbled.toml"), "garbled.toml: not valid TOML"),
])
def test_the_command_stops_on_bad_input_and_writes_nothing(tmp_path, arguments, message):
    result = predict_command(*arguments, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr.startswith(f"restia predict: ") and message in result.stderr
    assert not (tmp_path / "out").exists()


def test_the_command_prints_a_line_per_row(tmp_path):
    result = predict_command(SIZES, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    config = tomllib.loads((ROOT / "signoff/tia10.toml").read_text())
    config |= {"spec": tomllib.loads((ROOT / "signoff/tia10.limits.toml").read_text())["spec"] + config["spec"]}
    rows = [row["name"] for row in config["spec"]]
    assert [line.split()[0] for line in lines[1:1 + len(rows)]] == rows
    timing = r"63 points in 9 light states: \d+\.\d\d s, of which the DC solve \d+\.\d\d s, .*"
    assert re.fullmatch(timing, lines[1 + len(rows)])
    with open(tmp_path / "states.csv", newline="") as file:
        assert len(list(csv.DictReader(file))) == 63 * 9
    with open(tmp_path / "predicted.csv", newline="") as file:
        written = list(csv.reader(file))
    assert written[0] == ["row", "where", "value", "unit"]
    assert ["offset", "tt"] == written[[line[0] for line in written].index("offset")][:2]


@pytest.mark.parametrize("point", POINTS)
def test_swing_is_the_smaller_sense_and_near_rf_times_1ua(prediction, sizes, point):
    out = {state: prediction.nodes[point, state][3] for state in ("dark", "drawn_1u0", "pushed_1u0")}
    rise, fall = out["drawn_1u0"] - out["dark"], out["dark"] - out["pushed_1u0"]
    assert rise != fall
    assert figure(prediction, point, "swing_mv") == pytest.approx(min(rise, fall) * 1e3, rel=1e-12, abs=0)

    # a hand calculation: out moves by 1 uA times Rf, less what the loop's finite gain leaves at in
    rf = prediction.tias[point, "dark"].feedback.rf
    assert figure(prediction, point, "swing_mv") == pytest.approx(1e-6 * rf * 1e3, rel=0.01, abs=0)
