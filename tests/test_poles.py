import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from restia import bias, fit, limits, poles, sizes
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


def test_read_case_reads_the_sizes(tmp_path):
    case = poles.read_case(CASE)
    assert case.sizes == sizes.read(ROOT / "design/tia10/sizes.toml")
    path = write_case(tmp_path, lambda text: text.replace('"design/tia10/sizes.toml"', f'"{tmp_path / "none.toml"}"'))
    with pytest.raises(sizes.SizesError, match="none.toml: cannot read the sizes file"):
        poles.read_case(path)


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

    # 41 points from 5 % of the window's span above AB's limit to 5 % below Z's last stable C
    span = closed.stable - gain.unstable
    assert len(grid) == 41
    assert grid[0] == pytest.approx(gain.unstable + 0.05 * span, rel=1e-12, abs=0)
    assert grid[-1] == pytest.approx(closed.stable - 0.05 * span, rel=1e-12, abs=0)
    assert grid[1] - grid[0] == pytest.approx(0.9 * span / 40, rel=1e-9, abs=0)


@dataclasses.dataclass(frozen=True)
class Gain:
    gm: float


@dataclasses.dataclass(frozen=True)
class Amplifier:
    stages: tuple


@pytest.mark.parametrize("power", [3, -2])
def test_sensitivity_by_one_percent_of_gm1(monkeypatch, power):
    # a decay of gm1 ** power, by central differences 1 % either way around gm1 = 1
    monkeypatch.setattr(poles, "dominant", lambda tia: (tia.stages[0].gm ** power, 1.0))
    expected = (1.01 ** power - 0.99 ** power) / 0.02
    found = poles.sensitivity(Amplifier((Gain(1.0), Gain(5.0))))
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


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


# the report and window.csv

def report_result(table=True, reciprocal=True, poles_count=2, encirclements=2, count=2, restia_count=2):
    """A pole study's result whose every figure differs from the others: restia at 77.25 MHz and 1.25e7 /s, the
    step at 80.34 MHz (1.04 times) and 1.1e7 /s (0.88 times)."""
    found = poles.Prediction(limits.Limit(150.1e-15, 153.8e-15), limits.Limit(169.4e-15, 171.2e-15), 158.3e-15,
                             1.25e7, 2 * math.pi * 77.25e6, -3.21, poles_count, encirclements,
                             [(154e-15, 1.2e7, 2 * math.pi * 77e6, -12.4), (158.3e-15, 1.25e7, 2 * math.pi * 77.25e6,
                                                                             -3.21),
                              (162e-15, 1.31e7, 2 * math.pi * 77.5e6, 5.6)])
    fitted = fit.Fit(110e-9, 0.61, 8e-4, 1.1e7, 2 * math.pi * 80.34e6, 0.2, 0.0034, 223.6)
    time = np.arange(0, 3e-6, 1e-9)
    value = 0.61 - 8e-4 * np.exp(-1.1e7 * np.clip(time - 110e-9, 0, None)) * np.cos(2 * math.pi * 80.34e6 * time)
    frequency = np.logspace(3, 10, 50)
    loop_gain = 3 / (1 + 1j * frequency / 1e7) ** 3
    tabled = poles.Prediction(limits.Limit(160e-15, 161.2e-15), limits.Limit(191.5e-15, 192.16e-15), 158.3e-15,
                              2.904e7, 2 * math.pi * 73.883e6, 0.5, 0, 0, [])
    checks = {"damped frequency within 20 %": True, "decay rate within 20 %": True, "restia: AB unstable": True,
              "restia: Z stable": poles_count == encirclements,
              "simulated AB unstable, as restia finds": count == restia_count}
    return {"case": poles.read_case(CASE), "found": found,
            "table": tabled if table else "AB is stable up to 600 fF",
            "reciprocal": (3.425e7, 2 * math.pi * 78.464e6) if reciprocal else "Z has no complex pole pair",
            "fit": fitted, "waveform": (time, value), "simulated": SimpleNamespace(loop_gain=loop_gain),
            "broken": SimpleNamespace(loop_gain=0.9 * loop_gain), "count": count, "restia_count": restia_count,
            "checks": checks, "passed": all(checks.values())}


def paragraphs(path):
    return path.read_text().split("\n\n")


def test_report_reads_back_every_figure(tmp_path):
    path = poles.write_report(report_result(), tmp_path, "today")
    text = paragraphs(path)
    assert text[:2] == ["# Pole study", "Written by `python -m restia poles` (restia/poles.py), today."]
    assert text[2].startswith("tia10's amplifier and Rf behind 7 pF with Cf of 45 fF, at tt. ")
    assert text[3] == (
        "restia's Nyquist count finds AB unstable from 153.80 fF and Z unstable from 171.20 fF. Over the window, its "
        "ends left out by 5 %, the decay rate is least sensitive to gm1 at C = 158.30 fF, where d ln(decay)/d ln(gm1) "
        "= -3.21 (window.csv). There AB has P = 2 right-half-plane poles and encircles -1 2 times counter-clockwise "
        "over the whole axis, so Z is stable.")
    assert text[4].splitlines() == [
        "| | restia, ngspice's operating point | ngspice step | ratio |",
        "|---|---|---|---|",
        "| damped frequency | 77.250 MHz | 80.340 MHz | 1.0400 |",
        "| decay rate | 1.25e+07 /s | 1.1e+07 /s | 0.8800 |"]
    assert text[5] == ("The fit starts half a period after the step and spans 224 periods, with a residual of 0.34 % "
                       "of the ringing (step.png).")
    assert text[6].startswith("The loop gain simulated after thesis Figure A.3 turns 1 + AB by 2 pi from 1 kHz to "
                              "10 GHz, as restia's AB for the same break does (2 pi). ")
    assert text[7] == (
        "With the same operating point but reciprocal stages, cdg set equal to cgd as in the thesis's model, "
        "restia's pair at this C has a decay rate of 3.425e+07 /s (3.114 times the step's) and 78.464 MHz. This run "
        "is reported and not judged.")
    assert text[8] == (
        "With the tables' values, their cdg and cdd in the drain rows, restia's window is 161.20 to 192.16 fF, and "
        "at C = 158.30 fF it predicts a decay rate of 2.904e+07 /s (2.640 times the step's) and 73.883 MHz, with "
        "P = 0. This run is reported and not judged.")
    assert text[9] == "The study passes when both figures are within 20 % and the verdicts below hold:"
    assert text[10].splitlines() == [
        "- damped frequency within 20 %: yes", "- decay rate within 20 %: yes", "- restia: AB unstable: yes",
        "- restia: Z stable: yes", "- simulated AB unstable, as restia finds: yes"]
    assert text[11] == "Verdict: pass.\n"
    assert (tmp_path / "step.png").stat().st_size > 0 and (tmp_path / "nyquist.png").stat().st_size > 0

    # window.csv: C in fF, the decay in 1/s, the damped frequency in Hz and the sensitivity
    lines = (tmp_path / "window.csv").read_text().splitlines()
    assert lines[:2] == ["# written by python -m restia poles (restia/poles.py); C in fF, decay in 1/s, frequency in Hz",
                         "c_ff,decay,damped_frequency,sensitivity_to_gm1"]
    assert [[float(value) for value in line.split(",")] for line in lines[2:]] == [
        [154.0, 1.2e7, 77e6, -12.4], [158.3, 1.25e7, 77.25e6, -3.21], [162.0, 1.31e7, 77.5e6, 5.6]]


def test_report_of_a_failing_study_without_its_side_runs(tmp_path):
    result = report_result(table=False, reciprocal=False)
    result["checks"]["decay rate within 20 %"] = False
    result["passed"] = False
    text = paragraphs(poles.write_report(result, tmp_path, "today"))
    assert not any("reciprocal stages" in paragraph for paragraph in text)
    assert text[7] == "With the tables' values in place of the operating point, restia finds no window: AB is stable " \
                      "up to 600 fF."
    assert text[9].splitlines()[1] == "- decay rate within 20 %: no"
    assert text[10] == "Verdict: fail.\n"


@pytest.mark.parametrize("change, claim, said", [
    (dict(poles_count=3, encirclements=2), "so Z is stable", "so Z is not stable (P - N = 1)."),
    (dict(count=2, restia_count=4), "as restia's AB for the same break does",
     "where restia's AB for the same break turns it by 4 pi, so the simulation and restia disagree on AB"),
])
def test_report_claims_only_what_its_checks_find(tmp_path, change, claim, said):
    result = report_result(**change)
    assert not result["passed"]
    text = poles.write_report(result, tmp_path, "today").read_text()
    assert claim not in text
    assert said in text
    assert "so the simulation also finds AB unstable" not in text


# counts that agree at zero turns say nothing of AB's right-half-plane poles
def test_report_of_counts_agreeing_at_zero(tmp_path):
    text = poles.write_report(report_result(count=0, restia_count=0), tmp_path, "today").read_text()
    assert "as restia's AB for the same break does (0 pi) (nyquist.png)." in text
    assert "so the simulation also finds AB unstable" not in text


# a step that grows shows no stable Z, so equal counts say nothing of AB's poles either
def test_report_of_a_growing_step(tmp_path):
    result = report_result()
    result["fit"] = dataclasses.replace(result["fit"], decay=-1.1e7)
    text = poles.write_report(result, tmp_path, "today").read_text()
    assert "as restia's AB for the same break does (2 pi) (nyquist.png)." in text
    assert "so the simulation also finds AB unstable" not in text
