import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from restia import bias, openloop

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


def test_just_short_of_3db_is_not_a_crossing():
    frequency = openloop.frequencies()
    gain = np.where(frequency > 1e6, -2.99, 0.0)
    with pytest.raises(openloop.OpenLoopError, match="does not fall 3 dB"):
        openloop.minus_3db(frequency, gain)
    gain = np.where(frequency > 1e6, -3.01, 0.0)
    assert openloop.minus_3db(frequency, gain) == pytest.approx(1e6, rel=0.02, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda f, g: (f[:1], g[:1]), "at least two frequencies"),
    (lambda f, g: (f, g[:-1]), "one value each"),
    (lambda f, g: (f, np.where(f > 1e8, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g), "positive and rising"),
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


def test_operating_point_agrees_with_ngspice(compared):
    predicted, simulated = compared
    for tabled, measured in zip(predicted.nodes, simulated.nodes):
        assert tabled == pytest.approx(measured, abs=0.01)


def test_gain_agrees_with_ngspice(compared):
    predicted, simulated = compared
    ratio = 10 ** ((predicted.gain_db - simulated.gain_db) / 20)
    assert ratio == pytest.approx(1, abs=0.10), (predicted, simulated)


def test_bandwidth_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert predicted.f3_hz == pytest.approx(simulated.f3_hz, rel=0.10, abs=0), (predicted, simulated)


# bad input

def test_missing_sizes_fail(tmp_path):
    with pytest.raises(bias.BiasError, match="cannot be read"):
        openloop.predict(tmp_path / "sizes.toml")


@pytest.mark.parametrize("change, message", [
    (("[stage2]", "[second]"), r"\[stage2\] is missing"),
    (("fingers = 3", "fingers = 2.5"), "not a whole number"),
    (("nmos_w = 2.0", "nmos_w = -2.0"), "not a positive number"),
    (("[c]", "[cap]"), r"\[c\] needs a positive w and l"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    text = SIZES.read_text()
    assert change[0] in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(*change, 1))
    with pytest.raises(bias.BiasError, match=message):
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
    assert result.stderr.startswith(f"restia openloop: {tmp_path / 'sizes.toml'}: cannot be read")
