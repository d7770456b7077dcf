import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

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
    ("c_range_ff = [0, 600]", "c_range_ff = [600, 600]", r"c_range_ff is \[600, 600\], not a rising pair"),
    ("c_range_ff = [0, 600]", "c_range_ff = [-1, 600]", r"c_range_ff is \[-1, 600\], not a rising pair"),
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


@pytest.mark.parametrize("gain, closed", [
    (limits.Limit(1.8e-13, 1.81e-13), limits.Limit(1.7e-13, 1.71e-13)),
    # AB unstable from exactly where Z is last found stable leaves no C between
    (limits.Limit(1.6e-13, 1.7e-13), limits.Limit(1.7e-13, 1.71e-13)),
])
def test_window_without_room_fails(monkeypatch, gain, closed):
    monkeypatch.setattr(poles.limits, "numerical_loop_gain_limit", lambda *a: gain)
    monkeypatch.setattr(poles.limits, "numerical_closed_loop_limit", lambda *a: closed)
    with pytest.raises(PoleError, match="no C with AB unstable and Z stable"):
        poles.window(None, 0, 6e-13)


def test_window_with_the_least_room(monkeypatch):
    gain, closed = limits.Limit(1.6e-13, 1.7e-13), limits.Limit(1.7e-13 * (1 + 1e-9), 1.71e-13)
    monkeypatch.setattr(poles.limits, "numerical_loop_gain_limit", lambda *a: gain)
    monkeypatch.setattr(poles.limits, "numerical_closed_loop_limit", lambda *a: closed)
    assert poles.window(None, 0, 6e-13) == (gain, closed)


@pytest.mark.parametrize("imaginary, dominant", [(2e-6, (1e6, 2.0)), (0.5e-6, (1e7, 4e8))])
def test_nearly_real_pair_is_not_a_pair(monkeypatch, imaginary, dominant):
    # a pair whose imaginary part is under a millionth of its magnitude counts as two real poles
    near = -1e6 + imaginary * 1e6j
    monkeypatch.setattr(poles.loop, "polynomials",
                        lambda tia: FakePolynomials([near, near.conjugate(), -1e7 + 4e8j, -1e7 - 4e8j]))
    found = poles.dominant(type("Tia", (), {"c": 1e-13})())
    assert found == (pytest.approx(dominant[0], rel=1e-9, abs=0), pytest.approx(dominant[1], rel=1e-6, abs=0))


# the comparison of the step with restia: 20 % of restia's figure, either way

LIMIT = {"inside": 1 - 1e-6, "at": 1.0, "past": 1 + 1e-6}


@pytest.mark.parametrize("side", ["restia low", "restia high"])
@pytest.mark.parametrize("where, inside", [("inside", True), ("at", True), ("past", False)])
def test_within_twenty_percent_of_restia(side, where, inside):
    # restia's 5 against a step of 6 (restia low) or 4 (restia high) is exactly 20 % off
    sign = 1 if side == "restia low" else -1
    measured = 5.0 + sign * 1.0 * LIMIT[where]
    assert poles.within(measured, 5.0) is inside


@pytest.mark.parametrize("measured, predicted", [(math.nan, 5.0), (5.0, math.inf), (5.0, 0.0)])
def test_within_fails_on_values_it_cannot_compare(measured, predicted):
    with pytest.raises(PoleError, match="cannot compare"):
        poles.within(measured, predicted)


def found_and_fitted(omega=5.0, decay=5.0):
    # restia's figures of 5, in rad/s and 1/s, and the step's
    return SimpleNamespace(omega=5.0, decay=5.0, poles=2, encirclements=2), SimpleNamespace(omega=omega, decay=decay)


@pytest.mark.parametrize("figure", ["omega", "decay"])
@pytest.mark.parametrize("side", ["restia low", "restia high"])
@pytest.mark.parametrize("where, passed", [("inside", True), ("at", True), ("past", False)])
def test_verdict_on_each_figure(figure, side, where, passed):
    # the step's figure is moved to 6 or 4, 20 % above or below restia's, just inside, at and just past it
    sign = 1 if side == "restia low" else -1
    found, fitted = found_and_fitted(**{figure: 5.0 + sign * LIMIT[where]})
    checks = poles.verdicts(found, fitted, 2, 2)
    name = {"omega": "damped frequency within 20 %", "decay": "decay rate within 20 %"}[figure]
    other = {"omega": "decay rate within 20 %", "decay": "damped frequency within 20 %"}[figure]
    assert checks[name] is passed
    assert checks[other] is True
    assert all(passed for key, passed in checks.items() if key not in (name, other))


def test_verdicts_name_every_check():
    assert list(poles.verdicts(*found_and_fitted(), 2, 2)) == [
        "damped frequency within 20 %", "decay rate within 20 %", "restia: AB unstable", "restia: Z stable",
        "simulated AB unstable, as restia finds"]


@pytest.mark.parametrize("change, failed", [
    (dict(poles=0, encirclements=0), ("restia: AB unstable",)),
    (dict(encirclements=1), ("restia: Z stable",)),
    (dict(count=0, restia_count=0), ("simulated AB unstable, as restia finds",)),
    (dict(count=2, restia_count=0), ("simulated AB unstable, as restia finds",)),
    (dict(count=0, restia_count=2), ("simulated AB unstable, as restia finds",)),
    (dict(fitted_decay=-5.0), ("decay rate within 20 %", "simulated AB unstable, as restia finds")),
])
def test_verdicts_on_the_counts(change, failed):
    found, fitted = found_and_fitted()
    for key in ("poles", "encirclements"):
        if key in change:
            setattr(found, key, change[key])
    if "fitted_decay" in change:
        fitted.decay = change["fitted_decay"]
    checks = poles.verdicts(found, fitted, change.get("count", 2), change.get("restia_count", 2))
    assert [name for name, passed in checks.items() if not passed] == list(failed)
