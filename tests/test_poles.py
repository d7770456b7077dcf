import dataclasses
from pathlib import Path

import numpy as np
import pytest

from restia import bias, limits, poles
from restia.poles import PoleError
from restia.twoport import Stage

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/poles/tia10_7pf.toml"
NETLIST = """.subckt tia10 in out ref vdd vss
XCF out in cap_cmim w=5.54u l=5.54u m=1
XCM n2 in cap_cmim w=6.32u l=6.32u m=1
XR1 out in vss rppd w=0.5u l=20u m=1 b=0
.ends
"""


def write_case(tmp_path, change=lambda text: text):
    path = tmp_path / "case.toml"
    path.write_text(change(CASE.read_text()))
    return path


def test_read_case():
    case = poles.read_case(CASE)
    assert case.cf == pytest.approx(45e-15, rel=1e-9, abs=0)
    assert case.c_range == (0.0, pytest.approx(600e-15, rel=1e-9, abs=0))


@pytest.mark.parametrize("old, new, message", [
    ('name = "tia10_7pf_cf45"\n', "", "name is missing"),
    ("cpd = 7e-12", "cpd = -7e-12", "cpd is -7e-12"),
    ("cf_ff = 45", "cf_ff = 0", "cf_ff is 0"),
    ("c_range_ff = [0, 600]", "c_range_ff = [600, 0]", "c_range_ff is"),
    ("c_range_ff = [0, 600]", "c_range_ff = [0]", "c_range_ff is"),
])
def test_bad_case_fails(tmp_path, old, new, message):
    assert old in CASE.read_text()
    with pytest.raises(PoleError, match=message):
        poles.read_case(write_case(tmp_path, lambda text: text.replace(old, new, 1)))


def test_missing_case_fails(tmp_path):
    with pytest.raises(PoleError, match="cannot be read"):
        poles.read_case(tmp_path / "none.toml")


def test_netlist_sets_both_capacitors():
    text = poles.netlist_at(NETLIST, 150e-15, 30e-15)
    for name, value in (("XCM", 150e-15), ("XCF", 30e-15)):
        line = next(line for line in text.splitlines() if line.startswith(name))
        side = float(line.split("w=")[1].split("u")[0])
        assert bias.cmim(side, side) == pytest.approx(value, rel=1e-4, abs=0)


@pytest.mark.parametrize("drop", ["XCF", "XCM"])
def test_netlist_without_a_capacitor_fails(drop):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(drop))
    with pytest.raises(PoleError, match="not one of each"):
        poles.netlist_at(text, 150e-15, 30e-15)


class FakePolynomials:
    def __init__(self, found):
        self.found = np.array(found)

    def transimpedance_poles(self):
        return self.found


@pytest.mark.parametrize("found", [
    [-1e7 + 4e8j, -1e7 - 4e8j, -5e7 + 1e8j, -5e7 - 1e8j, -6e8],
    [-5e7 + 1e8j, -5e7 - 1e8j, -1e7 + 4e8j, -1e7 - 4e8j, -6e8],
])
def test_dominant_is_the_pair_nearest_the_axis(monkeypatch, found):
    monkeypatch.setattr(poles.loop, "polynomials", lambda tia: FakePolynomials(found))
    tia = type("Tia", (), {"c": 1e-13})()
    assert poles.dominant(tia) == (pytest.approx(1e7, rel=1e-12, abs=0), pytest.approx(4e8, rel=1e-12, abs=0))


def test_dominant_without_a_complex_pair_fails(monkeypatch):
    monkeypatch.setattr(poles.loop, "polynomials", lambda tia: FakePolynomials([-1e7, -6e8]))
    with pytest.raises(PoleError, match="no complex pole pair"):
        poles.dominant(type("Tia", (), {"c": 1e-13})())


@pytest.mark.parametrize("least", [0.15e-12, 0.17e-12])
def test_choose_takes_the_least_sensitive_c(monkeypatch, least):
    # |sensitivity| falls to zero at least, and the scan must find the grid point nearest it
    monkeypatch.setattr(poles, "dominant", lambda tia: (1e7, 4e8))
    monkeypatch.setattr(poles, "sensitivity", lambda tia: (tia.c - least) * 1e14)
    tia = type("Tia", (), {"c": 0.0})
    monkeypatch.setattr(poles.dataclasses, "replace", lambda tia, c: type("At", (), {"c": c})())
    gain, closed = limits.Limit(0.139e-12, 0.14e-12), limits.Limit(0.18e-12, 0.181e-12)
    best, scanned = poles.choose(tia, gain, closed)
    grid = [row[0] for row in scanned]
    assert best[0] == min(grid, key=lambda c: abs(c - least))
    assert grid[0] > gain.unstable and grid[-1] < closed.stable


def test_window_without_room_fails(monkeypatch):
    monkeypatch.setattr(poles.limits, "numerical_loop_gain_limit", lambda *a: limits.Limit(1.8e-13, 1.81e-13))
    monkeypatch.setattr(poles.limits, "numerical_closed_loop_limit", lambda *a: limits.Limit(1.7e-13, 1.71e-13))
    with pytest.raises(PoleError, match="no C with AB unstable and Z stable"):
        poles.window(None, 0, 6e-13)
