import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from restia import bias, openloop
from restia.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/tia10/sizes.toml"


def pole(frequency, *poles):
    response = np.ones_like(frequency, dtype=complex)
    for corner in poles:
        response /= 1 + 1j * frequency / corner
    return 20 * np.log10(np.abs(response))


# -3 dB frequency

def test_one_pole():
    # 3 dB exactly, not 3.01 dB, lies at sqrt(10^0.3 - 1) of the pole
    frequency = openloop.frequencies()
    expected = 1e6 * np.sqrt(10**0.3 - 1)
    assert openloop.minus_3db(frequency, pole(frequency, 1e6)) == pytest.approx(expected, rel=1e-4, abs=0)


@pytest.mark.parametrize("poles", [(2e6, 30e6), (30e6, 2e6)])
def test_two_poles_in_either_order(poles):
    frequency = openloop.frequencies()
    expected = brentq(lambda f: pole(np.array([f]), *poles)[0] + 3, 1e5, 1e8)
    assert openloop.minus_3db(frequency, pole(frequency, *poles)) == pytest.approx(expected, rel=1e-4, abs=0)


def test_first_crossing_is_taken():
    # a notch at 1 MHz reaches 6 dB down and recovers before the pole at 100 MHz
    frequency = openloop.frequencies()
    gain = pole(frequency, 100e6) - 6 * np.exp(-np.log10(frequency / 1e6) ** 2 / 0.01)
    found = openloop.minus_3db(frequency, gain)
    assert 0.5e6 < found < 1e6


@pytest.mark.parametrize("step", [-2.99, -3.0])
def test_3db_or_less_is_not_a_crossing(step):
    frequency = openloop.frequencies()
    gain = np.where(frequency > 1e6, step, 0.0)
    with pytest.raises(openloop.OpenLoopError, match="does not fall 3 dB"):
        openloop.minus_3db(frequency, gain)


def test_just_past_3db_is_a_crossing():
    frequency = openloop.frequencies()
    gain = np.where(frequency > 1e6, -3.01, 0.0)
    assert openloop.minus_3db(frequency, gain) == pytest.approx(1e6, rel=0.02, abs=0)


def test_crossing_next_to_the_reference_needs_a_grid_point_between():
    # the interval of the crossing may start at 1 kHz but not below it
    gain = np.array([0.0, 0.0, -10.0])
    assert openloop.minus_3db(np.array([1e2, 1e3, 1e4]), gain) == pytest.approx(10 ** 3.3, rel=1e-12, abs=0)
    with pytest.raises(openloop.OpenLoopError, match="3 dB down at once above 1000 Hz"):
        openloop.minus_3db(np.array([1e2, 0.999e3, 1e4]), gain)


@pytest.mark.parametrize("change, message", [
    (lambda f, g: (f[:1], g[:1]), "at least two frequencies, got 1"),
    (lambda f, g: (f, g[:-1]), "1600 values for 1601 frequencies"),
    (lambda f, g: (f, np.where(f > 1e8, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g), "the frequency grid must rise"),
    (lambda f, g: (np.concatenate([[0.0], f[1:]]), g), "must be positive, got 0 Hz"),
    (lambda f, g: (f[f > 2e3], g[f > 2e3]), "outside the grid"),
])
def test_bad_gain_fails(change, message):
    frequency = openloop.frequencies()
    with pytest.raises(openloop.OpenLoopError, match=message):
        openloop.minus_3db(*change(frequency, pole(frequency, 1e6)))


# against ngspice

@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    return openloop.compare(SIZES, tmp_path_factory.mktemp("openloop") / "run")


# the tests of compared share one xdist worker, so that it runs once
@pytest.mark.xdist_group("openloop_compared")
def test_operating_point_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert len(predicted.nodes) == len(simulated.nodes) == 4
    for tabled, measured in zip(predicted.nodes, simulated.nodes):
        assert tabled == pytest.approx(measured, abs=0.002)


@pytest.mark.xdist_group("openloop_compared")
def test_gain_agrees_with_ngspice(compared):
    predicted, simulated = compared
    ratio = 10 ** ((predicted.gain_db - simulated.gain_db) / 20)
    assert ratio == pytest.approx(1, abs=0.03), (predicted, simulated)


@pytest.mark.xdist_group("openloop_compared")
def test_bandwidth_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert predicted.f3_hz == pytest.approx(simulated.f3_hz, rel=0.03, abs=0), (predicted, simulated)


def test_node_figures_are_read_as_in_n1_n2_out(tmp_path, monkeypatch):
    # the drawn stages are alike, so every node of the real run sits at the same voltage and cannot show the order
    decks = []

    def printed(text, folder):
        decks.append(text.splitlines())
        return "gain_db = 52.5\nf3_hz = 4.85e7\nn2_v = 0.43\nout_v = 0.54\nin_v = 0.51\nn1_v = 0.62\n"

    monkeypatch.setattr(openloop, "run_deck", printed)
    assert openloop.simulate(SIZES, tmp_path / "run") == openloop.Result(52.5, 4.85e7, (0.51, 0.62, 0.43, 0.54))
    for node in ("in", "n1", "n2", "out"):
        assert f"let {node}_v = v({node})" in decks[0]
        assert f"echo {node}_v = $&{node}_v" in decks[0]


# bad input

def test_missing_sizes_fail(tmp_path):
    with pytest.raises(SizesError, match="cannot read the sizes file"):
        openloop.predict(tmp_path / "sizes.toml")


# the reader's faults are tested in test_sizes.py; these show that they reach openloop's callers
@pytest.mark.parametrize("change, message", [
    (("[stage2]", "[second]"), r"table \[stage2\] is missing"),
    (("fingers = 3", "fingers = 2.5"), "stage2.fingers must be a whole number"),
    (("nmos_w = 2.0", "nmos_w = -2.0"), "stage1.nmos_w must be a positive number"),
    (("[c]", "[cap]"), r"table \[c\] is missing"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    text = SIZES.read_text()
    assert change[0] in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(*change, 1))
    with pytest.raises(SizesError, match=message):
        openloop.predict(path)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(bias.BiasError, match="no section cap_nocorner"):
        bias.cmim(6.32, 6.32, "nocorner")


def test_cmim_against_its_model():
    # cap_carea of 1.5 fF/um2 and a sidewall of 40 aF/um at typ
    assert bias.cmim(6.32, 6.32) == pytest.approx(1.5e-15 * 6.32**2 + 40e-18 * 4 * 6.32, rel=1e-9, abs=0)
    assert bias.cmim(10, 10, "bcs") == pytest.approx(0.9 * 150e-15 + 1.6e-15, rel=1e-9, abs=0)


def test_command_line_names_a_missing_sizes_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "restia", "openloop", tmp_path / "sizes.toml",
                             "--work", tmp_path / "run"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr == (f"restia openloop: {tmp_path / 'sizes.toml'}: "
                             "cannot read the sizes file (No such file or directory)\n")


# operating point: clamps, bisections and windows of bias.py on stand-ins for the tables

class Window:
    def window(self):
        return 0.3, 0.9


@pytest.mark.parametrize("target, expected", [
    (0.6, 0.6), (0.3 + 1e-6, 0.3 + 1e-6), (0.9 - 1e-6, 0.9 - 1e-6),
    (0.3, 0.3), (0.9, 0.9), (0.3 - 1e-6, 0.3), (0.9 + 1e-6, 0.9),
])
def test_stage_output_is_clamped_to_the_window(monkeypatch, target, expected):
    # the current into the output falls as the output rises and is zero at target
    monkeypatch.setattr(bias, "_current", lambda corner, stage, vin, vout: target - vout)
    assert bias.output(Window(), None, 0.5) == pytest.approx(expected, rel=0, abs=1e-12)


def chained(target, n1=0.5, n2=0.5):
    # out - in falls through zero at in = target
    return lambda corner, stages, vin: [vin, n1, n2, 2 * target - vin]


@pytest.mark.parametrize("target", [0.6, 0.3 + 1e-6, 0.9 - 1e-6])
def test_closed_loop_finds_out_equal_to_in(monkeypatch, target):
    monkeypatch.setattr(bias, "chain", chained(target))
    nodes = bias.closed_loop(Window(), [None] * 3)
    assert nodes[0] == pytest.approx(target, rel=0, abs=1e-12)
    assert nodes[3] == pytest.approx(target, rel=0, abs=1e-12)


@pytest.mark.parametrize("target", [0.3, 0.9, 0.3 - 1e-6, 0.9 + 1e-6])
def test_closed_loop_without_a_solution_in_the_window_fails(monkeypatch, target):
    monkeypatch.setattr(bias, "chain", chained(target))
    with pytest.raises(bias.BiasError, match=r"out = in has no solution for in between 0.3 and 0.9 V"):
        bias.closed_loop(Window(), [None] * 3)


@pytest.mark.parametrize("n1, n2, message", [
    (0.3, 0.5, "n1 sits at 0.300 V, at the edge"), (0.5, 0.9, "n2 sits at 0.900 V, at the edge"),
    (0.3 + 1e-6, 0.9 - 1e-6, None),
])
def test_closed_loop_node_at_the_edge_of_the_window_fails(monkeypatch, n1, n2, message):
    monkeypatch.setattr(bias, "chain", chained(0.6, n1, n2))
    if message is None:
        assert bias.closed_loop(Window(), [None] * 3)[1:3] == [n1, n2]
    else:
        with pytest.raises(bias.BiasError, match=message):
            bias.closed_loop(Window(), [None] * 3)


class Drains:
    def __init__(self, *drain_voltages):
        self.drain_voltages = drain_voltages


@pytest.mark.parametrize("nmos, pmos", [((0.3, 1.2), (0.2, 1.1)), ((0.2, 1.1), (0.3, 1.2))])
def test_drain_window_is_the_narrower_of_the_two_tables(monkeypatch, nmos, pmos):
    windows = {bias.NMOS: Drains(*nmos), bias.PMOS: Drains(*pmos)}
    monkeypatch.setattr(bias.gmid, "load", lambda device, process, folder: windows[device])
    corner = bias.Corner("tt", 27, 1.2)
    assert (corner.low, corner.high) == (0.3, 1.1)
    assert corner.window() == (0.3, pytest.approx(0.9, rel=1e-12, abs=0))


@pytest.mark.parametrize("vdd, fails", [(0.6, True), (0.6 - 1e-9, True), (0.6 + 1e-9, False)])
def test_supply_must_leave_a_drain_window(monkeypatch, vdd, fails):
    monkeypatch.setattr(bias.gmid, "load", lambda device, process, folder: Drains(0.3, 1.2))
    if fails:
        with pytest.raises(bias.BiasError, match=f"vdd of {vdd} V leaves no drain window"):
            bias.Corner("tt", 27, vdd)
    else:
        assert bias.Corner("tt", 27, vdd).window() == (0.3, pytest.approx(0.3, rel=1e-6, abs=0))
