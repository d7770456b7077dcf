import subprocess
from pathlib import Path

import pytest

from restia import ranges
from restia import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/layout_ranges"
SIZES = ROOT / "design/tia10/sizes.toml"


@pytest.fixture
def base():
    return ranges.read_base(SIZES)


def moved(case, base):
    return {(group, key) for group, table in case.data.items() for key, value in table.items()
            if base[group][key] != value}


# the cases

def test_each_case_moves_one_variable_and_leaves_today_alone(base):
    kept = {group: dict(table) for group, table in base.items()}
    found = ranges.cases(base)
    assert found[0].name == "base" and found[0].data == base
    for case in found[1:]:
        if case.variable == "joint":
            continue
        places, _ = ranges.VARIABLES[case.variable]
        assert moved(case, base) == set(places), case.name
        assert all(case.data[group][key] == case.value for group, key in places)
    assert base == kept


def test_length_and_unit_widths_move_in_every_stage(base):
    by_name = {case.name: case for case in ranges.cases(base)}
    assert moved(by_name["l_0_13"], base) == {(stage, "l") for stage in sizes_file.STAGES}
    assert moved(by_name["diode_w_4"], base) == {(stage, "diode_w") for stage in sizes_file.STAGES}


def test_today_value_is_no_case_of_its_own(base):
    names = [case.name for case in ranges.cases(base)]
    assert "l_1" not in names and "stage1_fingers_20" not in names and "rf_w_0_5" not in names
    assert "l_0_13" in names and "stage1_fingers_8" in names and "rf_w_1" in names
    assert len(names) == len(set(names))


def test_a_value_today_in_one_stage_only_is_still_a_case(base):
    base["stage2"]["l"] = 2.0
    names = [case.name for case in ranges.cases(base, joint={})]
    assert "l_2" in names and "l_1" in names


def test_joint_case_moves_every_variable_it_names(base):
    found = ranges.cases(base, variables=ranges.VARIABLES,
                         joint={"short rf, Cf 20": {"rf.l": 2.0, "cf side": 20.0}})
    case = found[-1]
    assert case.name == "short_rf_cf_20" and case.variable == "joint" and case.value == "rf.l 2, cf side 20"
    assert moved(case, base) == {("rf", "l"), ("cf", "w"), ("cf", "l")}


def test_sizes_text_reads_back_equal(base, tmp_path):
    for case in ranges.cases(base)[:8]:
        path = tmp_path / f"{case.name}.toml"
        path.write_text(ranges.toml_text(case.data))
        read = sizes_file.read(path)
        assert read.stage1.l == case.data["stage1"]["l"] and read.rf.segments == case.data["rf"]["segments"]
        assert isinstance(read.stage1.fingers, int) and isinstance(read.c.w, float)


def test_sizes_py_refusal_is_kept_as_the_reason(base, tmp_path):
    good = ranges.Case("good", "stage1.fingers", 2, base)
    assert ranges.refusal(good, tmp_path / "good") == ""
    data = {group: dict(table) for group, table in base.items()}
    data["stage1"]["fingers"] = 0
    refused = ranges.Case("zero", "stage1.fingers", 0, data)
    assert "stage1.fingers must be a whole number" in ranges.refusal(refused, tmp_path / "zero")


def test_garbled_or_missing_base_fails(tmp_path):
    with pytest.raises(ranges.RangesError, match="missing.toml"):
        ranges.read_base(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZES.read_text().replace("fingers = 20", "fingers = twenty"))
    with pytest.raises(ranges.RangesError, match="garbled.toml"):
        ranges.read_base(garbled)


# make's and signoff's word on a case

def test_make_error_gives_the_generator_and_make_lines():
    said = ranges.make_error((CASES / "make_stopped.txt").read_text())
    assert said == ("tia10.tcl: C of 20.0 x 20.0 um reaches above stage two's n2 strap / "
                    "make: *** [Makefile:75: build/tia10.gds] Error 1")


def test_make_error_of_a_sub_make():
    log = "make[1]: Entering directory '/x'\nmake[1]: *** [Makefile:75: build/tia10.gds] Error 1\n"
    assert ranges.make_error(log) == "make[1]: *** [Makefile:75: build/tia10.gds] Error 1"


def test_make_error_with_nothing_said_is_still_an_error():
    assert ranges.make_error("magic -dnull\n") == "make stopped with no message"


def test_clean_report_gives_every_check_and_the_area():
    statuses, failures, area = ranges.read_report(CASES / "report_clean.json")
    assert statuses == {"drc": "pass", "lvs": "pass", "pex": "pass"}
    assert failures == {} and area == 3204.578


def test_failed_items_are_kept_and_passed_ones_dropped():
    statuses, failures, area = ranges.read_report(CASES / "report_drc_lvs_fail.json")
    assert statuses == {"drc": "fail", "lvs": "fail", "pex": "pass"}
    assert failures == {"drc": ["tia10: 3 violations: M3.b (2), Cmim.a (1)"], "lvs": ["tia10: net n2 is open"]}
    assert area == 3704.9


def test_failed_check_with_no_failed_item_is_named():
    _, failures, area = ranges.read_report(CASES / "report_fail_no_item.json")
    assert failures == {"drc": ["drc is fail with no failed item"]} and area is None


@pytest.mark.parametrize("name, said", [("report_no_lvs.json", "check lvs did not run"),
                                        ("report_cut.json", "no report"),
                                        ("missing.json", "no report")])
def test_report_that_lacks_a_check_or_cannot_be_read_fails(name, said):
    with pytest.raises(ranges.RangesError, match=said):
        ranges.read_report(CASES / name)


# the verdict and the report

def result_of(built=True, drc="pass", lvs="pass", pex="pass", failures=None, variable="c side", value=1.0):
    case = ranges.Case(f"case_{value}", variable, value, {})
    return ranges.Result(case, built=built, checks={"drc": drc, "lvs": lvs, "pex": pex}, failures=failures or {},
                         area_um2=3000.0)


@pytest.mark.parametrize("built, drc, lvs, clean", [(True, "pass", "pass", True), (True, "fail", "pass", False),
                                                    (True, "pass", "fail", False), (True, "error", "pass", False),
                                                    (False, "pass", "pass", False)])
def test_clean_needs_the_build_drc_and_lvs(built, drc, lvs, clean):
    assert result_of(built, drc, lvs).clean is clean


def test_brief_names_the_rules_with_counts_and_lvs_first_clause():
    failures = {"drc": ["tia10/MIM.a: KLayout: 1 of 'Min. MIM width = 1.14' at (36.81, 1.5)",
                        "tia10/MIM.h: KLayout: 2 of 'TopVia1 must be over MIM' at (36.81, 1.5)"],
                "lvs": ["tia10: 8 nets in the layout, 7 in the schematic; unmatched nets of the layout: x"]}
    result = result_of(drc="fail", lvs="fail", failures=failures)
    assert ranges.brief(result) == "DRC MIM.a (1), MIM.h (2); LVS tia10: 8 nets in the layout, 7 in the schematic"


def test_reach_splits_values_in_case_order_both_ways():
    first = [result_of(value=1.0, drc="fail"), result_of(value=2.0)]
    assert ranges.reach(first) == {"c side": (["2"], ["1"])}
    assert ranges.reach(first[::-1]) == {"c side": (["2"], ["1"])}
    second = [result_of(value=2.0, drc="fail"), result_of(value=1.0)]
    assert ranges.reach(second) == {"c side": (["1"], ["2"])}


def test_report_and_csv_name_the_generator_and_every_case(tmp_path):
    results = [result_of(value=1.0, drc="fail", failures={"drc": ["tia10/MIM.a: KLayout: 1 of 'x'"]}),
               result_of(value=2.0), ranges.Result(ranges.Case("odd", "stage1.fingers", 0, {}, refused="no"))]
    report, table = ranges.write(results, tmp_path, "python -m restia layout-ranges", "2026-12-22, at commit abc",
                                 60.0, 2, "design/tia10/sizes.toml")
    text = report.read_text()
    assert "restia/ranges.py" in text and "abc" in text and "1 of 3 cases are clean" in text
    assert "| case_1.0 | 1 | yes | no | yes | 3000.0 | DRC MIM.a (1) |" in text
    rows = table.read_text().splitlines()
    assert rows[0].startswith("# written by python -m restia layout-ranges") and len(rows) == 5
    assert rows[4].startswith("odd,stage1.fingers,0,refused by sizes.py,no,-,-,-,")


# the copy of the tree

def test_copy_without_an_environment_fails(tmp_path):
    root = tmp_path / "root"
    root.mkdir()
    (root / "requirements.txt").write_text("numpy\n")
    for command in (["init", "-q"], ["add", "requirements.txt"],
                    ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one"]):
        subprocess.run(["git", "-C", str(root), *command], check=True, capture_output=True)
    with pytest.raises(ranges.RangesError, match="make setup"):
        ranges.copy_tree(root, tmp_path / "case")


def test_copy_links_every_entry_and_ages_the_requirements(tmp_path):
    root = tmp_path / "root"
    (root / ".venv/bin").mkdir(parents=True)
    (root / ".venv/requirements.txt").write_text("numpy\n")
    (root / "requirements.txt").write_text("numpy\n")
    for command in (["init", "-q"], ["add", "requirements.txt"],
                    ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one"]):
        subprocess.run(["git", "-C", str(root), *command], check=True, capture_output=True)
    folder = tmp_path / "case"
    ranges.copy_tree(root, folder)
    assert (folder / ".venv").is_dir() and not (folder / ".venv").is_symlink()
    assert sorted(entry.name for entry in (folder / ".venv").iterdir()) == ["bin", "requirements.txt"]
    assert all(entry.is_symlink() for entry in (folder / ".venv").iterdir())
    assert (folder / "requirements.txt").stat().st_mtime < (root / ".venv/requirements.txt").stat().st_mtime


def test_copy_outside_a_repository_fails(tmp_path):
    (tmp_path / "root/.venv").mkdir(parents=True)
    with pytest.raises(ranges.RangesError, match="git archive HEAD"):
        ranges.copy_tree(tmp_path / "root", tmp_path / "case")


# the command

def test_unknown_case_stops_before_anything_runs(capsys, tmp_path, monkeypatch):
    from restia import cli
    monkeypatch.setattr(ranges, "run", lambda *arguments: pytest.fail("a case ran"))
    code = cli.main(["layout-ranges", str(SIZES), "--case", "l_9", "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no case l_9; the cases are base, l_0_13" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_sizes_stop_the_command(capsys, tmp_path):
    from restia import cli
    code = cli.main(["layout-ranges", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")])
    assert code == 1 and "none.toml" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_joint_cases_are_reached_by_name_and_listed_apart(tmp_path):
    joint = ranges.Result(ranges.Case("least_arrays_c_18", "joint", "l 0.13, c side 18", {}), built=False,
                          make_error="tia10.tcl: C of 18.0 x 18.0 um reaches above stage two's n2 strap")
    results = [result_of(value=2.0), joint]
    assert ranges.reach(results) == {"c side": (["2"], []), "joint": ([], ["least_arrays_c_18"])}
    report, _ = ranges.write(results, tmp_path, "command", "stamp", 1.0, 2, "sizes.toml")
    text = report.read_text()
    assert "| least_arrays_c_18 | joint | no | - | - | - | tia10.tcl: C of 18.0 x 18.0 um" in text
    assert "| least_arrays_c_18 | l 0.13, c side 18 |" in text
