import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from restia import bias, csweep, passives, sizes
from restia.csweep import SweepError
from restia.spice import read_corners

ROOT = Path(__file__).resolve().parents[1]
CASE = """name = "sweep"
sizes = "design/tia10/sizes.toml"
schematic = "design/tia10/tia10.sch"
limits = "signoff/tia10.limits.toml"
corner = "tt"
cpd = 50e-12
cload = 100e-15
bandwidth = 15e6
c_start_ff = 0
c_stop_ff = 160
c_step_ff = 20
rf_length_um = [4.0, 60.0]
"""
BOLTZMANN = 1.380649e-23
NOISE_FIGURES = ("band_noise", "thesis_noise")

NETLIST = """** sch_path: tia10.sch
.subckt tia10 in out ref vdd vss
XMN1 n1 in vss vss sg13_lv_nmos w=40u l=1u ng=20 m=1
XR1 out rf1 vss rppd w=0.5u l=20u m=1 b=0
XR2 rf1 rf2 vss rppd w=0.5u l=20u m=1 b=0
XR3 rf2 in vss rppd w=0.5u l=20u m=1 b=0
XCF out in cap_cmim w=5.54u l=5.54u m=1
XCM n2 in cap_cmim w=6.32u l=6.32u m=1
.ends
"""


# within

@pytest.mark.parametrize("predicted, inside", [(120.1, False), (119.9, True), (79.9, False), (80.1, True),
                                               (120.0, True), (80.0, True), (120.0001, False), (79.9999, False)])
def test_within_twenty_percent(predicted, inside):
    assert csweep.within(predicted, 100.0, 0.20) is inside


@pytest.mark.parametrize("predicted, simulated, inside", [(-120.0, -100.0, True), (-120.0001, -100.0, False),
                                                          (100.0, -100.0, False)])
def test_within_negative_values(predicted, simulated, inside):
    assert csweep.within(predicted, simulated, 0.20) is inside


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 100.0), (100.0, math.nan), (math.inf, 100.0), (100.0, -math.inf), (100.0, 0.0),
])
def test_within_fails_on_values_it_cannot_compare(predicted, simulated):
    with pytest.raises(SweepError, match="cannot compare"):
        csweep.within(predicted, simulated, 0.20)


def test_within_zero_prediction_is_a_miss():
    assert csweep.within(0.0, 100.0, 0.20) is False


# argmin

@pytest.mark.parametrize("values, index", [
    ([5.0, 2.0, 7.0, 2.0], 1),
    ([2.0, 7.0, 2.0, 5.0], 0),
    ([3.0, 1.0], 1),
    ([1.0, 3.0], 0),
])
def test_argmin(values, index):
    assert csweep.argmin(values) == index


@pytest.mark.parametrize("values", [[], [1.0, math.nan, 2.0], [math.inf, 1.0], [1.0, -math.inf]])
def test_argmin_fails_without_a_finite_least(values):
    with pytest.raises(SweepError, match="no least value"):
        csweep.argmin(values)


# bisect

def counted(function):
    calls = []

    def measure(length):
        calls.append(length)
        return function(length)
    return measure, calls


def test_bisect_finds_the_root_of_a_falling_function():
    length, found = csweep.bisect(lambda length: 1000.0 / length, 40.0, 1.0, 100.0, 40)
    assert length == pytest.approx(25.0, rel=1e-9, abs=0)
    assert found == pytest.approx(40.0, rel=1e-9, abs=0)


def test_bisect_stops_after_the_halvings():
    measure, calls = counted(lambda length: 1000.0 / length)
    csweep.bisect(measure, 40.0, 1.0, 100.0, 6)
    assert len(calls) == 2 + 6 + 1


def test_bisect_stops_once_within_tolerance():
    measure, calls = counted(lambda length: 100.0 - length)
    length, found = csweep.bisect(measure, 50.0, 0.0, 100.0, 16, tolerance=0.01)
    assert (length, found) == (50.0, 50.0)
    assert len(calls) == 3


@pytest.mark.parametrize("target", [2000.0, 5.0])
def test_bisect_fails_outside_the_bracket(target):
    measure, calls = counted(lambda length: 1000.0 / length)
    with pytest.raises(SweepError, match="is not between 10 and 1000"):
        csweep.bisect(measure, target, 1.0, 100.0, 16)
    assert len(calls) == 2


def test_bisect_fails_when_the_tolerance_is_not_reached():
    with pytest.raises(SweepError, match="after 3 halvings, not within 0.0001 % of 40"):
        csweep.bisect(lambda length: 1000.0 / length, 40.0, 1.0, 100.0, 3, tolerance=1e-6)


@pytest.mark.parametrize("target, length", [(1000.0, 1.0), (10.0, 100.0)])
def test_bisect_takes_a_target_at_either_end(target, length):
    found, value = csweep.bisect(lambda length: 1000.0 / length, target, 1.0, 100.0, 40)
    assert found == pytest.approx(length, rel=1e-9, abs=0)
    assert value == pytest.approx(target, rel=1e-9, abs=0)


@pytest.mark.parametrize("target", [1000.001, 9.99999])
def test_bisect_fails_just_past_either_end(target):
    with pytest.raises(SweepError, match=f"of {target:g} is not between 10 and 1000"):
        csweep.bisect(lambda length: 1000.0 / length, target, 1.0, 100.0, 40)


@pytest.mark.parametrize("tolerance, calls", [(0.25, 3), (0.2499, 5)])
def test_bisect_stops_at_its_tolerance(tolerance, calls):
    # the first middle, 50 um, gives 50 against a target of 40: 25 % off
    measure, made = counted(lambda length: 100.0 - length)
    csweep.bisect(measure, 40.0, 0.0, 100.0, 16, tolerance=tolerance)
    assert len(made) == calls


@pytest.mark.parametrize("tolerance, passes", [(0.25, True), (0.2499, False)])
def test_bisect_without_halvings_holds_its_tolerance(tolerance, passes):
    if passes:
        assert csweep.bisect(lambda length: 100.0 - length, 40.0, 0.0, 100.0, 0, tolerance) == (50.0, 50.0)
    else:
        with pytest.raises(SweepError, match="is 50 after 0 halvings, not within 24.99 % of 40"):
            csweep.bisect(lambda length: 100.0 - length, 40.0, 0.0, 100.0, 0, tolerance)


# ngspice output

def one_pole(frequency, pole=1e6, resistance=1e4):
    return resistance / np.sqrt(1 + (frequency / pole) ** 2)


def write_output(folder, frequency=None):
    if frequency is None:
        frequency = np.logspace(0, 10, 10 * 50 + 1)
    folder.mkdir(parents=True, exist_ok=True)
    for name, values in (("zt.txt", one_pole(frequency)), ("onoise.txt", 1e-6 * one_pole(frequency))):
        (folder / name).write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in zip(frequency, values)))
    return folder


def test_spice_figures_of_a_one_pole_output(tmp_path):
    figures = csweep.spice_figures(write_output(tmp_path), True)
    frequency = np.logspace(0, 10, 100001)
    power = (1e-6 * one_pole(frequency)) ** 2
    inside = (frequency >= 1e3) & (frequency <= 1e7)
    band = np.trapezoid(power[inside], frequency[inside])
    assert figures["bandwidth"] == pytest.approx(1e6, rel=0.005, abs=0)
    assert figures["band_noise"] == pytest.approx(math.sqrt(band) / 1e4, rel=0.005, abs=0)
    assert figures["thesis_noise"] == pytest.approx(math.sqrt(np.trapezoid(power, frequency)) / 1e4, rel=0.005, abs=0)


def without_file(path):
    path.unlink()


def rewrite(change):
    def apply(path):
        path.write_text(change(path.read_text().splitlines(keepends=True)))
    return apply


def set_value(lines, index, value):
    frequency = lines[index].split()[0]
    lines[index] = f" {frequency}  {value} \n"
    return "".join(lines)


# each garble with the message of the check it must reach; line 301 is the garbled one
GARBLED = {
    "missing": (without_file, "cannot be read"),
    "empty": (rewrite(lambda lines: ""), r"fewer than two rows of data \(0\)"),
    "one row": (rewrite(lambda lines: lines[0]), r"fewer than two rows of data \(1\)"),
    "word": (rewrite(lambda lines: set_value(lines, 300, "overflow")), "line 301 is not two numbers"),
    "three columns": (rewrite(lambda lines: "".join(line.rstrip() + "  1.0e+00\n" for line in lines)),
                      "line 1 has 3 columns, not 2"),
    "one row of three": (rewrite(lambda lines: set_value(lines, 300, "1.0e-01  2.0e-01")),
                         "line 301 has 3 columns, not 2"),
    "falling": (rewrite(lambda lines: "".join(lines[:300] + [lines[301], lines[300]] + lines[302:])),
                "line 302 has a frequency that does not rise"),
    "repeated frequency": (rewrite(lambda lines: "".join(lines[:300] + [lines[299]] + lines[301:])),
                           "line 301 has a frequency that does not rise"),
    "nan": (rewrite(lambda lines: set_value(lines, 300, "nan")), "line 301 holds a value that is not finite"),
    "inf": (rewrite(lambda lines: set_value(lines, 300, "inf")), "line 301 holds a value that is not finite"),
    "negative": (rewrite(lambda lines: set_value(lines, 300, "-1.0e-06")), "line 301 holds a negative value"),
}


@pytest.mark.parametrize("name", ["zt.txt", "onoise.txt"])
@pytest.mark.parametrize("garble, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_output_fails(tmp_path, name, garble, message):
    folder = write_output(tmp_path)
    garble(folder / name)
    with pytest.raises(SweepError, match=f"{re.escape(str(folder / name))}: {message}"):
        csweep.spice_figures(folder, True)


def test_zero_noise_density_is_not_negative(tmp_path):
    folder = write_output(tmp_path)
    rewrite(lambda lines: set_value(lines, 300, "0.0"))(folder / "onoise.txt")
    assert csweep.read_columns(folder / "onoise.txt")[1][300] == 0.0
    assert csweep.spice_figures(folder, True)["band_noise"] > 0


def test_zero_transimpedance_fails(tmp_path):
    folder = write_output(tmp_path)
    rewrite(lambda lines: set_value(lines, 0, "0.0"))(folder / "zt.txt")
    with pytest.raises(SweepError, match="has a zero"):
        csweep.spice_figures(folder, True)


def test_read_columns(tmp_path):
    frequency, values = csweep.read_columns(write_output(tmp_path) / "zt.txt")
    assert frequency.size == values.size == 501
    assert (frequency[0], frequency[-1]) == (1.0, 1e10)


@pytest.mark.parametrize("point", [None, 150, 350])
@pytest.mark.parametrize("shift, inside", [(0.5e-6, True), (-0.5e-6, True), (2e-6, False), (-2e-6, False)])
def test_band_ends_within_a_part_in_a_million(shift, inside, point):
    # the whole grid shifted, or only its point at 1 kHz (150) or at 10 MHz (350)
    frequency = np.logspace(0, 10, 501)
    if point is None:
        frequency *= 1 + shift
    else:
        frequency[point] *= 1 + shift
    if inside:
        assert csweep.band(frequency, frequency, 1e3, 1e7)[0].size == 4 * 50 + 1
    else:
        with pytest.raises(SweepError, match="1000 Hz or 1e\\+07 Hz is not a point of the grid"):
            csweep.band(frequency, frequency, 1e3, 1e7)


def test_band_ends_on_grid_points():
    frequency = np.logspace(0, 10, 501)
    chosen, values = csweep.band(frequency, frequency * 2, 1e3, 1e7)
    assert chosen[0] == pytest.approx(1e3, rel=1e-9, abs=0)
    assert chosen[-1] == pytest.approx(1e7, rel=1e-9, abs=0)
    assert chosen.size == 4 * 50 + 1
    assert np.array_equal(values, chosen * 2)


@pytest.mark.parametrize("frequency", [
    np.logspace(0.01, 10.01, 501),
    np.geomspace(1, 1e10, 457),
    np.logspace(3.5, 10, 326),
    np.logspace(0, 6.5, 326),
])
def test_band_fails_off_the_grid(frequency):
    with pytest.raises(SweepError, match="is not a point of the grid"):
        csweep.band(frequency, frequency, 1e3, 1e7)


def test_missing_noise_band_point_fails(tmp_path):
    folder = write_output(tmp_path, np.geomspace(1, 1e10, 457))
    with pytest.raises(SweepError, match="is not a point of the grid"):
        csweep.spice_figures(folder, True)


@pytest.mark.parametrize("with_noise", [True, False])
def test_deck_runs_on_fifty_points_a_decade_from_1_hz_to_10_ghz(tt, with_noise):
    lines = csweep.deck(".subckt tia10 in out ref vdd vss\n.ends", tt, with_noise).splitlines()
    assert "ac dec 50 1 1e+10" in lines
    assert "wrdata zt.txt mag(v(out))" in lines
    assert ("noise v(out) iph dec 50 1 1e+10" in lines) is with_noise
    assert ("wrdata onoise.txt onoise_spectrum" in lines) is with_noise


def test_deck_in_ngspice(tmp_path):
    # a 10 kohm input resistor behind cpd is a single pole whose noise integrates to kT/C
    cell = "\n".join([
        ".subckt tia10 in out ref vdd vss",
        "rin in vss 10k",
        "eout out vss in vss 1",
        "rref ref vss 1k",
        ".ends",
    ])
    corner = read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]
    figures = csweep.simulate(cell, corner, tmp_path / "run")
    resistance, capacitance, kelvin = 1e4, corner["params"]["cpd"], corner["temp"] + 273.15
    pole = 1 / (2 * math.pi * resistance * capacitance)
    band = 4 * BOLTZMANN * kelvin * resistance * pole * (math.atan(1e7 / pole) - math.atan(1e3 / pole))
    assert figures["bandwidth"] == pytest.approx(pole, rel=0.005, abs=0)
    assert figures["band_noise"] == pytest.approx(math.sqrt(band) / resistance, rel=0.005, abs=0)
    assert figures["thesis_noise"] == pytest.approx(math.sqrt(BOLTZMANN * kelvin / capacitance) / resistance,
                                                    rel=0.005, abs=0)


# netlist_at

def parameters(line):
    return dict(token.split("=", 1) for token in line.split() if "=" in token)


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def device(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) <= 1
    return lines[0] if lines else None


@pytest.mark.parametrize("c", [1e-15, 20e-15, 61e-15, 160e-15])
def test_netlist_at_sets_c_as_a_square_cmim(c):
    values = parameters(device(csweep.netlist_at(NETLIST, c, 20.0), "XCM"))
    w, l = microns(values["w"]), microns(values["l"])
    assert w == l
    assert bias.cmim(w, l) == pytest.approx(c, rel=1e-4, abs=0)


def test_netlist_at_zero_c_removes_xcm():
    text = csweep.netlist_at(NETLIST, 0.0, 20.0)
    assert device(text, "XCM") is None
    assert device(text, "XCF") == device(NETLIST, "XCF")
    assert len(text.splitlines()) == len(NETLIST.splitlines()) - 1


def test_netlist_at_sets_every_segment_length():
    text = csweep.netlist_at(NETLIST, 40e-15, 12.5)
    for name in ("XR1", "XR2", "XR3"):
        values = parameters(device(text, name))
        assert microns(values["l"]) == 12.5
        assert values["w"] == "0.5u"
    assert device(text, "XMN1") == device(NETLIST, "XMN1")
    assert device(text, "XCF") == device(NETLIST, "XCF")


@pytest.mark.parametrize("pattern", [r"^XCM .*\n", r"^XR\d .*\n", r"^X(CM|R\d) .*\n"])
def test_netlist_at_fails_without_xcm_or_rppd(pattern):
    text = re.sub(pattern, "", NETLIST, flags=re.MULTILINE)
    for c in (0.0, 40e-15):
        with pytest.raises(SweepError, match="not one XCM and at least one"):
            csweep.netlist_at(text, c, 20.0)


def test_netlist_at_fails_with_two_xcm():
    text = NETLIST.replace(".ends", "XCM n2 in cap_cmim w=6.32u l=6.32u m=1\n.ends")
    with pytest.raises(SweepError, match="has 2 XCM"):
        csweep.netlist_at(text, 40e-15, 20.0)


# read_case

def case_file(tmp_path, change=lambda text: text):
    path = tmp_path / "case.toml"
    path.write_text(change(CASE))
    return path


def test_read_case(tmp_path):
    case = csweep.read_case(case_file(tmp_path))
    assert case.name == "sweep"
    assert case.sizes == sizes.read(ROOT / "design/tia10/sizes.toml")
    assert case.sizes.path == ROOT / "design/tia10/sizes.toml"
    assert len(case.capacitances) == 9
    assert case.capacitances[0] == 0
    assert case.capacitances[-1] == pytest.approx(160e-15, rel=1e-12, abs=0)
    assert case.lengths == (4.0, 60.0)
    assert (case.tolerance, case.bandwidth_tolerance) == (0.20, 0.005)


@pytest.mark.parametrize("key", [
    "name", "sizes", "schematic", "limits", "corner", "cpd", "cload", "bandwidth",
    "c_start_ff", "c_stop_ff", "c_step_ff", "rf_length_um",
])
def test_read_case_fails_without_a_key(tmp_path, key):
    path = case_file(tmp_path, lambda text: re.sub(rf"^{key} = .*\n", "", text, flags=re.MULTILINE))
    assert f"{key} =" not in path.read_text()
    with pytest.raises(SweepError, match=rf"case.toml: {key} is (missing|None, not a)"):
        csweep.read_case(path)


@pytest.mark.parametrize("old, new, message", [
    ("cpd = 50e-12", "cpd = -50e-12", "cpd is -5e-11, not a positive number"),
    ("c_stop_ff = 160", "c_stop_ff = 150", "C from 0 to 150 fF is no whole number of 20 fF steps"),
    ("rf_length_um = [4.0, 60.0]", "rf_length_um = [60.0, 4.0]", r"rf_length_um is \[60.0, 4.0\]"),
])
def test_read_case_fails_on_a_bad_value(tmp_path, old, new, message):
    path = case_file(tmp_path, lambda text: text.replace(old, new))
    assert new in path.read_text()
    with pytest.raises(SweepError, match=message):
        csweep.read_case(path)


def test_read_case_reads_the_sizes(tmp_path):
    path = case_file(tmp_path, lambda text: text.replace('"design/tia10/sizes.toml"', f'"{tmp_path / "none.toml"}"'))
    with pytest.raises(sizes.SizesError, match="none.toml: cannot read the sizes file"):
        csweep.read_case(path)


def test_read_case_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SweepError, match="cannot be read"):
        csweep.read_case(tmp_path / "none.toml")


# judge

@pytest.fixture
def case(tmp_path):
    return csweep.read_case(case_file(tmp_path))


def curve(count, least):
    return [1e-9 * (1 + 0.01 * (index - least) ** 2) for index in range(count)]


def rows_of(case, restia_least=4, tuned_least=4):
    rows = []
    for index, c in enumerate(case.capacitances):
        row = {"c_ff": c * 1e15, "restia_bandwidth": 15e6, "spice_bandwidth": 15e6}
        for name in NOISE_FIGURES:
            predicted = curve(len(case.capacitances), restia_least)[index]
            row[f"restia_{name}"] = row[f"restia_{name}_thesis_form"] = row[f"spice_{name}"] = predicted
            row[f"tuned_{name}"] = curve(len(case.capacitances), tuned_least)[index]
        rows.append(row)
    return rows


def test_judge_passes_matching_rows(case):
    verdict = csweep.judge(case, rows_of(case))
    assert verdict["passed"], verdict["misses"]
    assert verdict["minima"] == {name: (pytest.approx(80), pytest.approx(80)) for name in NOISE_FIGURES}


@pytest.mark.parametrize("name", ["bandwidth", *NOISE_FIGURES])
@pytest.mark.parametrize("ratio, passed", [(1.21, False), (0.79, False), (1.19, True), (0.81, True)])
def test_judge_figure_off_at_one_step(case, name, ratio, passed):
    # ngspice's value is moved so that restia's noise minimum stays where it is
    rows = rows_of(case)
    rows[2][f"spice_{name}"] = rows[2][f"restia_{name}"] / ratio
    verdict = csweep.judge(case, rows)
    assert verdict["passed"] is passed
    assert verdict["errors"][name] == pytest.approx(ratio - 1, rel=1e-9, abs=0)
    if not passed:
        assert verdict["misses"] == [f"{name} at 40 fF: {rows[2][f'restia_{name}']:.4g} against "
                                     f"{rows[2][f'spice_{name}']:.4g} ({ratio - 1:+.1%})"]


@pytest.mark.parametrize("restia_least, tuned_least, passed", [
    (3, 4, True), (4, 3, True), (3, 5, False), (5, 3, False),
])
def test_judge_noise_minima(case, restia_least, tuned_least, passed):
    verdict = csweep.judge(case, rows_of(case, restia_least, tuned_least))
    assert verdict["passed"] is passed
    assert verdict["minima"]["band_noise"] == (pytest.approx(20 * restia_least), pytest.approx(20 * tuned_least))
    if not passed:
        assert verdict["misses"] == [
            f"least {name} at {20 * restia_least} fF, ngspice's at {20 * tuned_least} fF"
            for name in NOISE_FIGURES
        ]


def test_judge_reads_the_form_it_is_given(case):
    rows = rows_of(case)
    rows[6]["restia_band_noise_thesis_form"] *= 1.21
    assert csweep.judge(case, rows)["passed"]
    verdict = csweep.judge(case, rows, "_thesis_form")
    assert not verdict["passed"]
    assert verdict["misses"][0].startswith("band_noise at 120 fF")


def test_judge_fails_without_rows(case):
    with pytest.raises(SweepError, match=r"the rows are at C = \[\] fF, not at the 9 steps of sweep"):
        csweep.judge(case, [])


@pytest.mark.parametrize("change", [
    lambda rows: rows[:-1],
    lambda rows: rows[1:],
    lambda rows: rows[:4] + rows[5:] + [dict(rows[4], c_ff=180.0)],
    lambda rows: [rows[1], rows[0]] + rows[2:],
    lambda rows: rows + [rows[-1]],
])
def test_judge_fails_on_rows_that_miss_a_step(case, change):
    with pytest.raises(SweepError, match="not at the 9 steps of sweep"):
        csweep.judge(case, change(rows_of(case)))


@pytest.mark.parametrize("errors", [((2, 1.1), (5, 0.85)), ((2, 0.85), (5, 1.1)), ((2, 1.15), (5, 0.9)),
                                    ((2, 0.9), (5, 1.15))])
def test_judge_reports_the_largest_error_in_either_order(case, errors):
    rows = rows_of(case)
    for index, ratio in errors:
        rows[index]["spice_band_noise"] = rows[index]["restia_band_noise"] / ratio
    largest = max((ratio for _, ratio in errors), key=lambda ratio: abs(ratio - 1))
    verdict = csweep.judge(case, rows)
    assert verdict["passed"]
    assert verdict["errors"]["band_noise"] == pytest.approx(largest - 1, rel=1e-9, abs=0)


def test_judge_one_step_case(case):
    single = dataclasses.replace(case, capacitances=(0.0,))
    rows = rows_of(single, 0, 0)
    assert csweep.judge(single, rows)["passed"]


def test_judge_fails_on_a_zero_ngspice_figure(case):
    rows = rows_of(case)
    rows[2]["spice_bandwidth"] = 0.0
    with pytest.raises(SweepError, match="cannot compare"):
        csweep.judge(case, rows)


def test_segment_lines_against_ngspice(tmp_path):
    # resistance and capacitance of a segment are straight lines in its length, read at both ends of the range
    corner = read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]
    case = csweep.read_case(ROOT / "tests/cases/c_sweep/tia10_50pf.toml")
    segments = csweep.segments_of(case, corner, tmp_path / "lines")
    middle = 0.3 * case.lengths[0] + 0.7 * case.lengths[1]
    resistance, capacitance = segments.at(middle)
    measured = passives.rppd(segments.width, middle, tmp_path / "middle")
    assert resistance == pytest.approx(measured[0], rel=1e-3, abs=0)
    assert capacitance == pytest.approx(measured[1], rel=1e-3, abs=0)


# settling of the wider sweep's step runs

@pytest.mark.parametrize("tail, settled", [(0.5, True), (1.0, True), (1.0001, False), (7.3, False)])
def test_step_settles_within_one_percent(tmp_path, monkeypatch, tt, tail, settled):
    monkeypatch.setattr(csweep, "run_deck", lambda text, folder: f"before = 0.1\ntail_pct = {tail!r}\n")
    assert csweep.settles("", tt, 1e5, tmp_path) == (settled, tail)


@pytest.mark.parametrize("printed, message", [("", "figures not printed: tail_pct"),
                                              ("tail_pct = nan\n", "figure tail_pct is not finite")])
def test_step_run_without_a_tail_fails(tmp_path, monkeypatch, tt, printed, message):
    monkeypatch.setattr(csweep, "run_deck", lambda text, folder: printed)
    with pytest.raises(SweepError, match=f"step run: {message}"):
        csweep.settles("", tt, 1e5, tmp_path)


# time of the steps

def timing(restia=2.0, spice=8.0, **changes):
    return dataclasses.replace(csweep.Timing(9, restia, 1.9, 0.6, spice, 7.5, 1.25), **changes)


def test_time_lines_give_the_times_and_their_ratio(case):
    text = "\n".join(csweep.time_lines(case, timing()))
    assert "| restia | 9 | 2 s | 1.9 s |" in text
    assert "| ngspice | 9 | 8 s | 7.5 s |" in text
    assert "restia's time over ngspice's is 0.25," in text
    assert "serially on one worker in this run" in text
    assert "load average at 1.25 " in text
    assert "first step took 0.6 s" in text


@pytest.mark.parametrize("restia, spice, ratio", [(2.0, 8.0, "0.25"), (8.0, 2.0, "4"), (3.0, 7.0, "0.429"),
                                                  (7.0, 3.0, "2.33")])
def test_time_ratio_is_restia_over_ngspice(case, restia, spice, ratio):
    assert f"restia's time over ngspice's is {ratio}," in "\n".join(csweep.time_lines(case, timing(restia, spice)))


@pytest.mark.parametrize("spice", [0.0, -1.0, None, math.nan, math.inf, True])
def test_time_lines_fail_without_an_ngspice_time(case, spice):
    with pytest.raises(SweepError, match=r"ngspice's time is .*, not a positive number"):
        csweep.time_lines(case, timing(spice=spice))


@pytest.mark.parametrize("changes, message", [
    ({"restia_seconds": 0.0}, "restia's time is 0.0, not a positive number"),
    ({"restia_cpu": -0.01}, "restia's CPU time is -0.01, not a non-negative number"),
    ({"spice_cpu": None}, "ngspice's CPU time is None, not a non-negative number"),
    ({"steps": 8}, "timed over 8 steps, not its 9"),
])
def test_time_lines_fail_on_a_bad_figure(case, changes, message):
    with pytest.raises(SweepError, match=message):
        csweep.time_lines(case, timing(**changes))


def test_time_lines_take_zero_cpu_time(case):
    text = "\n".join(csweep.time_lines(case, timing(restia_cpu=0.0, spice_cpu=0.0)))
    assert "| restia | 9 | 2 s | 0 s |" in text


def test_time_lines_fail_without_a_timing(case):
    with pytest.raises(SweepError, match="sweep has no time of its steps"):
        csweep.time_lines(case, None)


def test_report_places_the_time_in_its_case(tmp_path, case):
    path = csweep.report([(case, rows_of(case), [], "no point", timing())], tmp_path, "today")
    text = path.read_text()
    assert text.index("## sweep") < text.index("### Time") < text.index("### Wider sweep")
    assert "restia's time over ngspice's is 0.25," in text


def test_report_fails_before_writing_without_an_ngspice_time(tmp_path, case):
    with pytest.raises(SweepError, match="ngspice's time is 0.0"):
        csweep.report([(case, rows_of(case), [], "no point", timing(spice=0.0))], tmp_path / "out", "today")
    assert not list((tmp_path / "out").glob("*.csv"))


@pytest.mark.parametrize("found, passed", [(1 + 5e-10, True), (1 - 5e-10, True), (1 + 2e-9, False),
                                           (1 - 2e-9, False)])
def test_same_within_a_part_in_a_billion(found, passed):
    if passed:
        csweep.same(found, 1.0, "x")
    else:
        with pytest.raises(SweepError, match="the timed pass gives x"):
            csweep.same(found, 1.0, "x")


@pytest.mark.parametrize("found, recorded, passed", [
    (1e9 - 1, 1e9, True), (1e9, 1e9 - 1, True), (1e9 - 1.0000001, 1e9, False), (1e9, 1e9 - 1.0000001, False),
])
def test_same_at_a_part_in_a_billion(found, recorded, passed):
    # the two differ by exactly 1, and 1e-9 of the larger, 1e9, is exactly 1 in binary as well
    if passed:
        csweep.same(found, recorded, "x")
    else:
        with pytest.raises(SweepError, match=f"the timed pass gives x {found:.10g}, the study's step {recorded:.10g}"):
            csweep.same(found, recorded, "x")


def test_timed_steps_fail_on_a_row_count():
    prepared = csweep.Prepared({"temp": 27.0}, None, None, "")
    case = csweep.read_case(ROOT / "tests/cases/c_sweep/tia10_7pf.toml")
    with pytest.raises(SweepError, match="8 rows for the 9 steps of tia10_7pf"):
        csweep.timed_steps(case, prepared, "unused", [{}] * 8)


@pytest.fixture(scope="module")
def study_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study_step")
    case = dataclasses.replace(csweep.read_case(ROOT / "tests/cases/c_sweep/tia10_7pf.toml"), capacitances=(40e-15,))
    prepared = csweep.prepare(case, folder)
    _, row = csweep.step((case, prepared.corner, prepared.base, prepared.segments, prepared.netlist, 40e-15, 0,
                          str(folder / "runs")))
    return case, prepared, row, folder


# the tests of study_step share one xdist worker, so that it runs once
@pytest.mark.xdist_group("study_step")
def test_timed_steps_of_a_study_step(study_step):
    case, prepared, row, folder = study_step
    found = csweep.time_steps(case, prepared, folder / "timed", [row])
    assert found.steps == 1
    assert 0 < found.restia_first_seconds <= found.restia_seconds
    assert found.spice_seconds > 0 and found.spice_cpu > 0 and found.restia_cpu > 0

    # a row that the pass does not reproduce
    for name, message in (("restia_length_um", "restia's length at 40 fF"),
                          ("restia_band_noise_thesis_form", "restia's band_noise_thesis_form at 40 fF"),
                          ("spice_thesis_noise", "ngspice's thesis_noise at 40 fF")):
        changed = dict(row, **{name: row[name] * (1 + 1e-6)})
        with pytest.raises(SweepError, match=message):
            csweep.timed_steps(case, prepared, folder / "again", [changed])


def own_seconds(times):
    return times.user + times.system


def children_seconds(times):
    return times.children_user + times.children_system


@pytest.mark.xdist_group("study_step")
def test_ngspice_cpu_time_holds_its_own_processes(study_step, monkeypatch):
    # ngspice runs as a child, so its CPU time shows only in the children's times; the pass runs in this process
    # here, so that the children's time of each run can be taken around it, beside the one of the whole pass
    case, prepared, row, folder = study_step
    runs = []
    run_deck = csweep.run_deck

    def counted(text, where):
        before = children_seconds(os.times())
        printed = run_deck(text, where)
        runs.append(children_seconds(os.times()) - before)
        return printed

    monkeypatch.setattr(csweep, "run_deck", counted)
    before = os.times()
    found = csweep.timed_steps(case, prepared, str(folder / "in_process"), [row])
    after = os.times()
    assert len(runs) == 1 and runs[0] > 0
    assert runs[0] <= found.spice_cpu <= runs[0] + own_seconds(after) - own_seconds(before)


# the report and its CSV files

STEP_COLUMNS = [
    "c_ff", "restia_length_um", "restia_rf_ohm", "restia_bandwidth", "restia_band_noise", "restia_thesis_noise",
    "restia_band_noise_thesis_form", "restia_thesis_noise_thesis_form", "spice_bandwidth", "spice_band_noise",
    "spice_thesis_noise", "tuned_length_um", "tuned_bandwidth", "tuned_band_noise", "tuned_thesis_noise",
]
WIDE_COLUMNS = [
    "c_ff", "restia_length_um", "restia_rf_ohm", "restia_loop_gain_stable", "restia_bandwidth", "restia_band_noise",
    "restia_thesis_noise", "restia_band_noise_thesis_form", "restia_thesis_noise_thesis_form", "spice_bandwidth",
    "spice_band_noise", "spice_thesis_noise", "step_stable", "step_tail_pct",
]


def study_rows():
    """Nine steps whose every figure differs from the others.

    band noise: restia least at 60 fF, equation 3.40 least at 100 fF (13 % low there), ngspice tuned least at 80 fF;
    restia 7 % high at 40 fF. thesis noise: restia least at 20 fF, 3.40 least at 140 fF (17 % low there), ngspice
    tuned least at 0 fF and 7.4 % deep; restia 11 % low at 120 fF. bandwidth: restia 3 % high at 160 fF."""
    rows = []
    for index in range(9):
        band = 1e-9 * (1 + 0.02 * (index - 3) ** 2)
        thesis = 4e-8 * (1 + 0.005 * (index - 1) ** 2)
        rows.append({
            "c_ff": 20.0 * index,
            "restia_length_um": 10.0 + 0.5 * index,
            "restia_rf_ohm": 5e4 + 1e3 * index,
            "restia_bandwidth": 15e6,
            "restia_band_noise": band,
            "restia_thesis_noise": thesis,
            "restia_band_noise_thesis_form": band * (0.87 if index == 5 else 1),
            "restia_thesis_noise_thesis_form": thesis * (0.83 if index == 7 else 1),
            "spice_bandwidth": 15e6 / (1.03 if index == 8 else 1),
            "spice_band_noise": band / (1.07 if index == 2 else 1),
            "spice_thesis_noise": thesis / (0.89 if index == 6 else 1),
            "tuned_length_um": 11.0 + 0.25 * index,
            "tuned_bandwidth": 14.9e6 + 1e4 * index,
            "tuned_band_noise": 2e-9 * (1 + 0.05 * (index - 4) ** 2),
            "tuned_thesis_noise": 5e-8 * (1 + 0.01 * index),
        })
    return rows


def wide_rows_of(settled=True):
    """Five points from 180 fF: AB unstable from 220 fF, restia's thesis noise least at 200 fF and ngspice's at
    240 fF, below every step's. Unsettled, the points at 200, 240 and 260 fF keep tails of 2.5, 12 and 4.1 %."""
    tails = [0.3, 0.05, 0.7, 0.2, 0.1] if settled else [0.3, 2.5, 0.7, 12.0, 4.1]
    rows = []
    for index, tail in enumerate(tails):
        rows.append({
            "c_ff": 180.0 + 20 * index,
            "restia_length_um": 15.0 + index,
            "restia_rf_ohm": 6e4 + 2e3 * index,
            "restia_loop_gain_stable": index < 2,
            "restia_bandwidth": 15e6,
            "restia_band_noise": [1.4, 1.3, 1.2, 1.1, 1.5][index] * 1e-9,
            "restia_thesis_noise": [3.0, 2.5, 2.8, 2.9, 3.1][index] * 1e-8,
            "restia_band_noise_thesis_form": [0.9, 0.8, 0.85, 0.95, 0.7][index] * 1e-9,
            "restia_thesis_noise_thesis_form": [3.5, 3.4, 3.3, 3.2, 2.0][index] * 1e-8,
            "spice_bandwidth": 15.2e6 + 1e4 * index,
            "spice_band_noise": [1.45, 1.35, 1.25, 1.15, 1.05][index] * 1e-9,
            "spice_thesis_noise": [3.3, 3.2, 3.1, 2.9, 3.0][index] * 1e-8,
            "step_stable": tail <= 1.0,
            "step_tail_pct": tail,
        })
    return rows


def read_back(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by python -m restia sweep (restia/csweep.py); SI units, c_ff in fF, lengths in um"
    names = lines[1].split(",")
    return names, [dict(zip(names, line.split(","), strict=True)) for line in lines[2:]]


def assert_read_back(path, columns, rows):
    names, read = read_back(path)
    assert names == columns
    assert len(read) == len(rows)
    for written, row in zip(read, rows):
        for name in columns:
            if isinstance(row[name], bool):
                assert written[name] == ("1" if row[name] else "0"), name
            else:
                assert float(written[name]) == pytest.approx(row[name], rel=5e-5, abs=0), name


def section(text, name):
    start = text.index(f"## {name}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_report_reads_back_every_figure(tmp_path, case):
    path = csweep.report([(case, study_rows(), wide_rows_of(), "the 5 steps ran out", timing())], tmp_path, "today")
    text = path.read_text()
    lines = text.splitlines()

    assert "Written by `python -m restia sweep` (restia/csweep.py), today." in text
    assert ("C_PD = 50 pF, load 100 fF, corner tt, bandwidth held at 15 MHz by Rf's segment length (4 to 60 um), "
            "C from 0 to 160 fF. ngspice's own bandwidth is held to within 0.5 % (the noise minima), and the case "
            "passes when every figure is within 20 % of ngspice's first run.") in lines
    assert "The complete model passes. The thesis's form (equation 3.40) would fail; it is reported and not judged." \
        in lines

    # the table, column by column
    assert "| bandwidth | +3.0 % | +3.0 % | | | | | |" in lines
    assert "| band noise | +7.0 % | -13.0 % | 60 fF | 100 fF | 80 fF | 33.3 % | 44.4 % |" in lines
    assert "| thesis noise | -11.0 % | -17.0 % | 20 fF | 140 fF | 0 fF | 19.7 % | 7.4 % |" in lines
    assert "restia's largest bandwidth error is +3.0 %." in lines

    # ngspice's band noise is 44.4 % deep with its least inside the sweep, so it has no note
    assert [line for line in lines if line.startswith("ngspice's ")] == [
        "ngspice's thesis noise curve is flat within the comparison's tolerance (7.4 % deep against 20 %) and has "
        "its least value at the end of the sweep (0 fF)."]
    assert "Misses of the complete form:" not in text
    assert text.split("Misses of the equation 3.40 form:\n\n")[1].split("\n\n")[0] == \
        "- least thesis_noise at 140 fF, ngspice's at 0 fF"

    # the wider sweep
    wide = text.split("### Wider sweep\n\n")[1].split("\n\n")[0].splitlines()
    assert wide == [
        "From 180 to 260 fF, Rf re-tuned by restia; the sweep stopped because the 5 steps ran out.",
        "Every point settled in its ngspice step run (largest tail 0.7 % of the step).",
        "restia finds AB unstable and Z stable from 220 fF on.",
        "The thesis's noise (equation 2.88) has its least value at 200 fF in restia's complete model and at 240 fF "
        "in ngspice at restia's Rf, over the sweep and this wider one.",
    ]
    assert "![sweep](sweep.png)" in lines
    assert (tmp_path / "sweep.png").stat().st_size > 0

    # both CSV files, each from its own rows
    assert_read_back(tmp_path / "sweep.csv", STEP_COLUMNS, study_rows())
    assert_read_back(tmp_path / "sweep_wide.csv", WIDE_COLUMNS, wide_rows_of())


def test_report_of_a_failing_case_with_unsettled_points(tmp_path, case, monkeypatch):
    # ngspice's bandwidth at 160 fF 25 % under restia's is a miss of both forms
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    rows = study_rows()
    rows[8]["spice_bandwidth"] = 12e6
    path = csweep.report([(case, rows, wide_rows_of(settled=False), "restia finds Z unstable at 280 fF", timing())],
                         tmp_path, "today")
    text = path.read_text()
    lines = text.splitlines()
    assert "The complete model fails. The thesis's form (equation 3.40) would fail; it is reported and not judged." \
        in lines
    assert "| bandwidth | +25.0 % | +25.0 % | | | | | |" in lines
    assert "restia's largest bandwidth error is +25.0 %." in lines
    assert text.split("Misses of the complete form:\n\n")[1].split("\n\n")[0] == \
        "- bandwidth at 160 fF: 1.5e+07 against 1.2e+07 (+25.0%)"
    assert text.split("Misses of the equation 3.40 form:\n\n")[1].split("\n\n")[0].splitlines() == [
        "- bandwidth at 160 fF: 1.5e+07 against 1.2e+07 (+25.0%)",
        "- least thesis_noise at 140 fF, ngspice's at 0 fF"]
    wide = text.split("### Wider sweep\n\n")[1].split("\n\n")[0].splitlines()
    assert wide[:2] == [
        "From 180 to 260 fF, Rf re-tuned by restia; the sweep stopped because restia finds Z unstable at 280 fF.",
        "3 of 5 points did not settle in their ngspice step run, from 200 fF on, with tails of 2.5 to 12 % of the "
        "step, although restia finds Z stable there."]
    assert_read_back(tmp_path / "sweep_wide.csv", WIDE_COLUMNS, wide_rows_of(settled=False))


def test_report_without_a_wider_sweep(tmp_path, case, monkeypatch):
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    path = csweep.report([(case, study_rows(), [], "restia cannot hold the bandwidth at 180 fF", timing())],
                         tmp_path, "today")
    assert text_after(path.read_text(), "### Wider sweep") == \
        "No point beyond the sweep: restia cannot hold the bandwidth at 180 fF."
    assert not (tmp_path / "sweep_wide.csv").exists()
    assert_read_back(tmp_path / "sweep.csv", STEP_COLUMNS, study_rows())


def text_after(text, heading):
    return text.split(f"{heading}\n\n")[1].split("\n\n")[0]


def test_report_note_takes_the_case_tolerance(tmp_path, case, monkeypatch):
    # at 50 % tolerance ngspice's band noise, 44.4 % deep, is flat as well
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    loose = dataclasses.replace(case, tolerance=0.5)
    text = csweep.report([(loose, study_rows(), [], "none", timing())], tmp_path, "today").read_text()
    assert [line for line in text.splitlines() if line.startswith("ngspice's ")] == [
        "ngspice's band noise curve is flat within the comparison's tolerance (44.4 % deep against 50 %).",
        "ngspice's thesis noise curve is flat within the comparison's tolerance (7.4 % deep against 50 %) and has "
        "its least value at the end of the sweep (0 fF)."]


@pytest.mark.parametrize("least, flat", [(3.0, False), (3.0 + 1e-6, True), (3.0 - 1e-6, False)])
def test_report_flat_note_at_the_tolerance(tmp_path, case, monkeypatch, least, flat):
    # ngspice's thesis noise falls from 4 to least at 80 fF, in units of 2 ** -25 so that 1 - 3 / 4 is exactly 0.25
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    rows = study_rows()
    for index, row in enumerate(rows):
        row["tuned_thesis_noise"] = (least if index == 4 else 4.0 - 0.1 * min(index, 8 - index)) * 2 ** -25
    text = csweep.report([(dataclasses.replace(case, tolerance=0.25), rows, [], "none", timing())], tmp_path,
                         "today").read_text()
    notes = [line for line in text.splitlines() if line.startswith("ngspice's ")]
    if flat:
        assert notes == ["ngspice's thesis noise curve is flat within the comparison's tolerance (25.0 % deep "
                         "against 25 %)."]
    else:
        assert notes == []


def test_report_places_each_time_in_its_own_case(tmp_path, case, monkeypatch):
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    other = dataclasses.replace(case, name="other")
    results = [(case, study_rows(), [], "none", timing(2.0, 8.0)), (other, study_rows(), [], "none", timing(7.0, 3.0))]
    text = csweep.report(results, tmp_path, "today").read_text()
    assert "restia's time over ngspice's is 0.25," in section(text, "sweep")
    assert "restia's time over ngspice's is 2.33," in section(text, "other")
    assert_read_back(tmp_path / "other.csv", STEP_COLUMNS, study_rows())


def test_report_states_the_study_numbers(tmp_path, case, monkeypatch):
    # restia's bisection takes 40 halvings and ngspice's stops within 0.5 %, as the report says
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    text = csweep.report([(case, study_rows(), [], "none", timing())], tmp_path, "today").read_text()
    assert "to within 0.5 % (the noise minima)" in text
    assert "every figure is within 20 % of ngspice's first run" in text
    assert "(the 40 halvings of Rf's length against restia's bandwidth" in text
    assert (csweep.RESTIA_HALVINGS, case.tolerance, case.bandwidth_tolerance) == (40, 0.20, 0.005)


def test_report_states_the_case_tolerances(tmp_path, case, monkeypatch):
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    loose = dataclasses.replace(case, tolerance=0.25, bandwidth_tolerance=0.01)
    text = csweep.report([(loose, study_rows(), [], "none", timing())], tmp_path, "today").read_text()
    assert "within 25 %" in text and "within 1 %" in text


def test_report_least_thesis_noise_over_both_sweeps(tmp_path, case, monkeypatch):
    # every wider point's thesis noise above every step's, so both least values lie in the sweep, at 20 fF
    monkeypatch.setattr(csweep, "plot", lambda *args: None)
    wide = wide_rows_of()
    for row in wide:
        row["restia_thesis_noise"] *= 2
        row["spice_thesis_noise"] *= 2
    text = csweep.report([(case, study_rows(), wide, "none", timing())], tmp_path, "today").read_text()
    assert ("has its least value at 20 fF in restia's complete model and at 20 fF in ngspice at restia's Rf, over "
            "the sweep and this wider one.") in text
