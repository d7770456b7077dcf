import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from restia import closedloop
from restia.spice import read_corners

ROOT = Path(__file__).resolve().parents[1]

# the netlist and the ngspice runs are made once a module, on one xdist worker
pytestmark = pytest.mark.xdist_group("closedloop")


@pytest.fixture(scope="module")
def tt():
    return read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]


def spectrum(path, rows):
    path.write_text("".join(f" {frequency:.8e}  {density:.8e} \n" for frequency, density in rows))
    return path


def test_density_between_two_points_is_log_log(tmp_path):
    # a density falling as 1/sqrt(f) is a power falling as 1/f, which log-log interpolation keeps exactly
    rows = [(1e3, 1e-6), (1e5, 1e-7)]
    frequency, density = closedloop.read_spectrum(spectrum(tmp_path / "onoise.txt", rows))
    assert closedloop.density_at(frequency, density, 1e4) == pytest.approx(1e-12 / 10, rel=1e-9, abs=0)


@pytest.mark.parametrize("rows", [[(1e3, 2e-7), (1e6, 1e-7)], [(1e3, 1e-7), (1e6, 2e-7)]])
def test_density_at_a_grid_point_in_either_slope(tmp_path, rows):
    frequency, density = closedloop.read_spectrum(spectrum(tmp_path / "onoise.txt", rows))
    assert closedloop.density_at(frequency, density, 1e6) == pytest.approx(rows[1][1] ** 2, rel=1e-9, abs=0)
    assert closedloop.density_at(frequency, density, 1e3) == pytest.approx(rows[0][1] ** 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", r"fewer than two rows of data \(0\)"),
    (" 1e3 1e-7\n", r"fewer than two rows of data \(1\)"),
    (" 1e3 1e-7\n 1e4 x\n", "line 2 is not two numbers"),
    (" 1e3 1e-7 3\n 1e4 1e-7 3\n", "line 1 has 3 columns, not 2"),
    (" 1e3 1e-7\n 1e4 1e-7 3\n", "line 2 has 3 columns, not 2"),
    (" 1e4 1e-7\n 1e3 1e-7\n", "line 2 has a frequency that does not rise"),
    (" 1e3 1e-7\n 1e3 1e-7\n", "line 2 has a frequency that does not rise"),
    (" 1e3 1e-7\n 1e4 nan\n", "line 2 holds a value that is not finite"),
    (" 1e3 1e-7\n 1e4 -1e-7\n", "line 2 holds a negative value"),
])
def test_bad_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "onoise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(closedloop.ClosedLoopError, match=f"onoise.txt: {message}"):
        closedloop.read_spectrum(path)


@pytest.mark.parametrize("at", [1e3 * (1 - 1e-9), 1e5 * (1 + 1e-9), 1e6])
def test_frequency_outside_the_spectrum_fails(at):
    with pytest.raises(closedloop.ClosedLoopError, match=re.escape(f"{at:g} Hz is outside the spectrum")):
        closedloop.density_at(np.array([1e3, 1e5]), np.array([1e-7, 1e-7]), at)


def test_zero_density_fails():
    frequency, density = np.array([1e3, 1e4, 1e5]), np.array([1e-7, 0.0, 1e-7])
    with pytest.raises(closedloop.ClosedLoopError, match="the spectrum holds a zero"):
        closedloop.density_at(frequency, density, 2e3)


def test_netlist_without_the_cell_fails(tmp_path, tt):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(closedloop.ClosedLoopError, match="has no subcircuit tia10"):
        closedloop.simulate(path, tt, tmp_path / "run")


def test_corner_without_photodiode_fails(netlist, tt, tmp_path):
    corner = dict(tt, params={"cload": 100e-15})
    with pytest.raises(closedloop.ClosedLoopError, match="has no cpd"):
        closedloop.simulate(netlist, corner, tmp_path / "run")


# restia against ngspice on the drawn schematic at tt

@pytest.fixture(scope="module")
def compared(netlist, tt, tmp_path_factory):
    folder = tmp_path_factory.mktemp("closedloop")
    return closedloop.predict(ROOT / "design/tia10/sizes.toml", tt, folder / "restia"), \
        closedloop.simulate(netlist, tt, folder / "ngspice")


def test_transimpedance_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert predicted.zt_ohm == pytest.approx(simulated.zt_ohm, rel=0.03, abs=0), (predicted, simulated)


def test_bandwidth_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert predicted.f3_hz == pytest.approx(simulated.f3_hz, rel=0.03, abs=0), (predicted, simulated)


def test_output_noise_agrees_with_ngspice(compared):
    predicted, simulated = compared
    assert predicted.noise_v2_hz == pytest.approx(simulated.noise_v2_hz, rel=0.03, abs=0), (predicted, simulated)


def test_command_line_names_an_unknown_corner(netlist, tmp_path):
    result = subprocess.run([sys.executable, "-m", "restia", "closedloop", ROOT / "design/tia10/sizes.toml", netlist,
                             "--corner", "nocorner", "--work", tmp_path], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1
    assert result.stderr.strip() == "restia closedloop: signoff/tia10.limits.toml has no corner nocorner"
