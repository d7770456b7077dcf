import csv
from decimal import Decimal
from pathlib import Path

import pytest

from restia import against

CASES = Path(__file__).resolve().parent / "cases" / "against"
CONFIG = CASES / "config.toml"


def compare(rows="rows.csv", predicted_states="predicted_states.csv", values="values.csv", states="states_zt.csv"):
    paths = [CASES / name if isinstance(name, str) else name for name in (rows, predicted_states, values, states)]
    return against.compare(*paths, CONFIG)


def edited(tmp_path, name, changes):
    """A copy of a case file with some fields replaced; changes lists (key fields, column, new text)."""
    with open(CASES / name, newline="") as file:
        lines = list(csv.reader(file))
    header = lines[0]
    for key, column, value in changes:
        matches = [fields for fields in lines[1:] if all(fields[header.index(field)] == text
                                                           for field, text in key.items())]
        assert len(matches) == 1, (name, key)
        matches[0][header.index(column)] = value
    path = tmp_path / f"{len(list(tmp_path.iterdir()))}_{name}"
    with open(path, "w", newline="") as file:
        csv.writer(file, lineterminator="\n").writerows(lines)
    return path


def row_figure(row, point, value):
    return [({"row": row, "where": point}, "value", value)]


def found(comparison, figure, point, state=""):
    return next(item for item in comparison.figures
                if item.figure == figure and item.point == point and item.state == state)


def worst(comparison, figure, state=""):
    return next(test for test in comparison.worst if test.figure == figure and test.state == state)


def test_the_case_passes():
    comparison = compare()
    assert comparison.passed
    assert comparison.points == ["tt", "slow", "fast"]
    assert len([figure for figure in comparison.figures if not figure.state]) == 12 * 3 + 1
    assert len([figure for figure in comparison.figures if figure.state]) == 3 * 9 * 3
    assert found(comparison, "offset", "tt").simulated == Decimal("3.6")
    assert any("area" in note and "not predicted" in note for note in comparison.notes)


# tolerances: (row, point, signoff's figure or None to keep it, restia's figure, within)
TOLERANCE_CASES = [
    ("bandwidth", "slow", None, "27.5", True),
    ("bandwidth", "slow", None, "27.51", False),
    ("bandwidth", "slow", None, "22.5", True),
    ("bandwidth", "slow", None, "22.49", False),
    ("bandwidth_lit", "fast", None, "13.2", True),
    ("bandwidth_lit", "fast", None, "13.21", False),
    ("noise", "slow", None, "19.8", True),
    ("noise", "slow", None, "19.81", False),
    ("noise_input", "tt", None, "15.4", True),
    ("noise_input", "tt", None, "15.41", False),
    ("supply_current", "fast", None, "1.463", True),
    ("supply_current", "fast", None, "1.4631", False),
    ("transimpedance", "slow", None, "94.2", True),
    ("transimpedance", "slow", None, "94.21", False),
    ("transimpedance", "slow", None, "93.2", True),
    ("transimpedance", "slow", None, "93.19", False),
    ("peaking_lit", "slow", None, "0.88", True),
    ("peaking_lit", "slow", None, "0.8801", False),
    ("offset_corners", "fast", None, "-0.62", True),
    ("offset_corners", "fast", None, "-0.6201", False),
    ("offset_corners", "fast", None, "0.38", True),
    ("offset_corners", "fast", None, "0.3801", False),
    ("offset", "tt", None, "4.5", True),
    ("offset", "tt", None, "4.5001", False),
    ("offset", "tt", None, "2.7", True),
    ("offset", "tt", None, "2.6999", False),
    # both figures at or below 0.1 dB, so the peaking is not held, and either figure above it
    ("peaking", "slow", None, "0.1", None),
    ("peaking", "slow", None, "0.1001", True),
    ("peaking", "slow", "0.1001", "0.05", True),
    # restia's figure alone above 0.1 dB
    ("peaking", "slow", None, "0.25", True),
    ("peaking", "slow", None, "0.2501", False),
    # signoff's figure alone above 0.1 dB
    ("peaking", "tt", "0.3", "0.1", True),
    ("peaking", "tt", "0.3", "0.0999", False),
]


@pytest.mark.parametrize("row, point, simulated, predicted, within", TOLERANCE_CASES)
def test_a_row_just_inside_or_past_its_tolerance(tmp_path, row, point, simulated, predicted, within):
    rows = edited(tmp_path, "rows.csv", row_figure(row, point, predicted))
    values = "values.csv"
    if simulated is not None:
        values = edited(tmp_path, "values.csv", row_figure(row, point, simulated))
    comparison = compare(rows=rows, values=values)
    assert found(comparison, row, point).within is within
    assert comparison.passed is (within is not False)


STATE_CASES = [
    ("bw_mhz", "slow", "drawn_2u0", "36.3", True),
    ("bw_mhz", "slow", "drawn_2u0", "36.31", False),
    ("bw_mhz", "fast", "pushed_2u0", "10.8", True),
    ("bw_mhz", "fast", "pushed_2u0", "10.79", False),
    ("zt_dbohm", "fast", "pushed_2u0", "96.0", True),
    ("zt_dbohm", "fast", "pushed_2u0", "96.01", False),
    ("peaking_db", "slow", "drawn_2u0", "0.88", True),
    ("peaking_db", "slow", "drawn_2u0", "0.8801", False),
    ("peaking_db", "tt", "dark", "0.1", None),
    ("peaking_db", "tt", "dark", "0.2001", False),
]


@pytest.mark.parametrize("figure, point, state, predicted, within", STATE_CASES)
def test_a_light_state_just_inside_or_past_its_tolerance(tmp_path, figure, point, state, predicted, within):
    states = edited(tmp_path, "predicted_states.csv", [({"point": point, "state": state}, figure, predicted)])
    comparison = compare(predicted_states=states)
    assert found(comparison, figure, point, state).within is within
    assert comparison.passed is (within is not False)


def test_states_without_transimpedance_stop():
    with pytest.raises(against.AgainstError, match=r"states.csv: the first line is not "
                                                   r"point,state,peaking_db,bw_mhz,zt_dbohm, as tools/crossings.py"):
        compare(states="states.csv")


# worst points

@pytest.mark.parametrize("row, value, expected", [
    ("noise", None, "slow"),
    ("noise", "19", "tt"),
    ("bandwidth", None, "fast"),
    ("bandwidth", "13", "tt"),
    ("offset_corners", None, "fast"),
    ("offset_corners", "0.13", "tt"),
])
def test_the_worst_point_of_a_row_in_either_order(tmp_path, row, value, expected):
    rows, values = "rows.csv", "values.csv"
    if value is not None:
        rows = edited(tmp_path, "rows.csv", row_figure(row, "tt", value))
        values = edited(tmp_path, "values.csv", row_figure(row, "tt", value))
    test = worst(compare(rows=rows, values=values), row)
    assert (test.predicted_where, test.simulated_where) == (expected, expected)
    assert test.holds


def test_the_worst_points_apart_on_the_two_sides(tmp_path):
    rows = edited(tmp_path, "rows.csv", row_figure("noise", "tt", "19"))
    values = edited(tmp_path, "values.csv", row_figure("noise", "fast", "18.5"))
    test = worst(compare(rows=rows, values=values), "noise")
    assert (test.predicted_where, test.simulated_where) == ("tt", "fast")
    assert float(test.simulated_at_predicted) == 13


@pytest.mark.parametrize("figure, point, state, value, expected", [
    ("bw_mhz", None, None, None, "fast, pushed_2u0"),
    ("bw_mhz", "fast", "dark", "11", "fast, dark"),
    ("peaking_db", None, None, None, "slow, drawn_2u0"),
    ("peaking_db", "tt", "dark", "0.9", "tt, dark"),
])
def test_the_worst_light_state_lit_or_dark(tmp_path, figure, point, state, value, expected):
    predicted_states, states = "predicted_states.csv", "states_zt.csv"
    if value is not None:
        change = [({"point": point, "state": state}, figure, value)]
        predicted_states = edited(tmp_path, "predicted_states.csv", change)
        states = edited(tmp_path, "states_zt.csv", change)
    test = worst(compare(predicted_states=predicted_states, states=states), figure, against.EVERY_LEVEL)
    assert (test.predicted_where, test.simulated_where) == (expected, expected)


# restia's worst point is not signoff's, and signoff's figure at tt lies 2 % from its worst or just past it
@pytest.mark.parametrize("row, worst_point, other, restia, signoff, holds", [
    ("bandwidth", "fast", "tt", {"tt": "14.28", "fast": "14.3"}, "14.28", True),
    ("bandwidth", "fast", "tt", {"tt": "14.28", "fast": "14.3"}, "14.2801", False),
    ("noise", "slow", "tt", {"tt": "18.2", "slow": "18.1"}, "17.64", True),
    ("noise", "slow", "tt", {"tt": "18.2", "slow": "18.1"}, "17.6399", False),
    ("offset_corners", "tt", "fast", {"tt": "0.11", "fast": "-0.12"}, "0.1224", True),
    ("offset_corners", "tt", "fast", {"tt": "0.11", "fast": "-0.12"}, "0.1225", False),
])
def test_the_two_percent_rule(tmp_path, row, worst_point, other, restia, signoff, holds):
    changes = [change for point, value in restia.items() for change in row_figure(row, point, value)]
    rows = edited(tmp_path, "rows.csv", changes)
    values = edited(tmp_path, "values.csv", row_figure(row, "tt", signoff))
    comparison = compare(rows=rows, values=values)
    test = worst(comparison, row)
    assert test.predicted_where == other
    assert test.simulated_where == worst_point
    assert test.holds is holds
    assert not comparison.misses
    assert comparison.passed is holds


# inputs that stop the comparison
@pytest.mark.parametrize("files, message", [
    ({"values": "values_missing_point.csv"}, "rows.csv, line 4: point fast is not in"),
    ({"rows": "rows_missing_point.csv"}, "rows_missing_point.csv: no figure at point fast, which"),
    ({"values": "values_missing_figure.csv"},
     "values_missing_figure.csv: row bandwidth has no figure at point fast, which"),
    ({"values": "values_garbled.csv"}, "values_garbled.csv, line 6: bandwidth at slow is '2o', not a number"),
    ({"values": "values_unknown_row.csv"}, "values_unknown_row.csv, line 8: row gain is not a [[spec]] row"),
    ({"values": "values_other_unit.csv"}, "values_other_unit.csv, line 5: bandwidth at tt is in kHz, but in MHz"),
    ({"values": "values_one_end.csv"}, "values_one_end.csv, line 20: row offset has one figure at"),
    ({"predicted_states": "predicted_states_missing.csv"},
     "predicted_states_missing.csv: point slow has no line of pushed_1u5"),
    ({"states": "states_missing.csv"}, "states_missing.csv: point fast has no line of drawn_2u0"),
    ({"predicted_states": "predicted_states_unknown.csv"},
     "predicted_states_unknown.csv, line 8: 'pushed_1u1' at point tt is not a light state"),
    ({"states": "no_such_states.csv"}, "no_such_states.csv: cannot be read"),
])
def test_a_missing_or_garbled_input_stops(files, message):
    with pytest.raises(against.AgainstError) as error:
        compare(**files)
    assert message in str(error.value)


# report and table

def test_a_pass_is_written(tmp_path):
    status = against.run_against(CASES / "rows.csv", CASES / "predicted_states.csv", CASES / "values.csv",
                                 CASES / "states_zt.csv", CONFIG, tmp_path, design="the case's design",
                                 sections={"Time": "restia took 1 s."})
    assert status == 0
    report = (tmp_path / "report.md").read_text()
    assert "`restia predict --against`" in report.splitlines()[2]
    assert "generated" in report.splitlines()[2]
    assert "Verdict: pass" in report
    assert "## Time\n\nrestia took 1 s." in report
    assert "## Peaking against C at the worst lit crossing" in report
    with open(tmp_path / "compared.csv", newline="") as file:
        lines = list(csv.DictReader(file))
    assert len(lines) == 12 * 3 + 1 + 3 * 9 * 3
    assert {line["within"] for line in lines} == {"yes", ""}


def test_a_miss_is_written(tmp_path):
    rows = edited(tmp_path, "rows.csv", row_figure("bandwidth", "slow", "27.51"))
    out = tmp_path / "out"
    status = against.run_against(rows, CASES / "predicted_states.csv", CASES / "values.csv",
                                 CASES / "states_zt.csv", CONFIG, out)
    assert status == 1
    report = (out / "report.md").read_text()
    assert "Verdict: miss. 1 of 118 figures lie outside" in report
    assert "- bandwidth at slow: restia 27.51 MHz, signoff 25 MHz, +10.04 % against 10 %" in report
    with open(out / "compared.csv", newline="") as file:
        missed = [line for line in csv.DictReader(file) if line["within"] == "no"]
    assert [(line["figure"], line["point"]) for line in missed] == [("bandwidth", "slow")]


def test_nothing_is_written_on_a_garbled_input(tmp_path):
    with pytest.raises(against.AgainstError, match="values_garbled.csv, line"):
        against.run_against(CASES / "rows.csv", CASES / "predicted_states.csv", CASES / "values_garbled.csv",
                            CASES / "states_zt.csv", CONFIG, tmp_path / "out")
    assert not (tmp_path / "out").exists()
