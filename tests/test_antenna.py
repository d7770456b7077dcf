import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "tools" / "check_antenna.py"

spec = importlib.util.spec_from_file_location("check_antenna", CHECKER)
check_antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_antenna)


def start(gds, run_dir, *options, top_cell="gate", environment=None):
    command = [PYTHON_EXE, CHECKER, gds, "--top-cell", top_cell, "--run-dir", run_dir, *options]
    return subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=environment)


def finish(process):
    output, _ = process.communicate(timeout=300)
    return process.returncode, output.splitlines()


def check(gds, run_dir, *options, top_cell="gate", environment=None):
    return finish(start(gds, run_dir, *options, top_cell=top_cell, environment=environment))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    subprocess.run([PYTHON_EXE, ROOT / "tests/cases/antenna/draw.py", folder], check=True, timeout=60)
    return folder


@pytest.fixture(scope="module")
def gate_runs(cases):
    # one deck run per case, all started at once to save time
    names = ["long", "over", "under", "short"]
    processes = {name: start(cases / f"{name}.gds", cases / f"run_{name}") for name in names}
    return {name: finish(process) for name, process in processes.items()}


# Metal1 over gate area of 500, 205, 195 and 10 against the kit's 200
@pytest.mark.parametrize("name", ["long", "over"])
def test_long_wire_on_a_gate_fails(gate_runs, name):
    status, lines = gate_runs[name]
    assert status == 1, lines
    assert lines[-1] == "ANTENNA FAIL 7 violations of 7 rules"
    assert lines[0].split()[:2] == ["Ant.b_Metal1", "1"]


@pytest.mark.parametrize("name", ["under", "short"])
def test_wire_within_the_ratio_passes(gate_runs, name):
    status, lines = gate_runs[name]
    assert status == 0, lines
    assert lines == ["ANTENNA PASS 0 violations of 31 rules"]


@pytest.mark.parametrize("content, message", [
    (None, "no GDS at {gds}"), (b"", "{gds} is empty"),
    (b"not a gds file\n" * 10, "KLayout cannot read {gds} "),
])
def test_bad_gds_fails(tmp_path, content, message):
    gds = tmp_path / "gate.gds"
    if content is not None:
        gds.write_bytes(content)
    status, lines = check(gds, tmp_path / "run")
    assert status == 2
    assert lines[-1].startswith("ANTENNA FAIL: " + message.format(gds=gds)), lines


def test_missing_top_cell_fails(cases, tmp_path):
    status, lines = check(cases / "short.gds", tmp_path, top_cell="nocell")
    assert status == 2
    assert lines[-1].endswith("has no top cell nocell (top cells: gate)")


def test_run_past_the_time_limit_fails(cases, tmp_path):
    status, lines = check(cases / "short.gds", tmp_path, "--time-limit", "1")
    assert status == 2
    assert lines[-1].startswith("ANTENNA FAIL: run_drc.py did not finish within 1 s")


def test_runner_error_fails_despite_an_old_report(cases, tmp_path):
    # run_drc.py refuses a layout without a GDS or OASIS suffix before it writes a report
    layout = tmp_path / "short.bin"
    shutil.copy(cases / "short.gds", layout)
    old = tmp_path / "run" / "short_gate_antenna.lyrdb"
    old.parent.mkdir()
    old.write_text(report([]))

    status, lines = check(layout, old.parent)
    assert status == 2
    assert lines[-1].startswith("ANTENNA FAIL: run_drc.py exited with 1 and wrote no ")


def test_missing_runner_fails(cases, tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    status, lines = check(cases / "short.gds", tmp_path / "run", environment=environment)
    assert status == 2
    assert lines[-1].startswith("ANTENNA FAIL: no antenna runner at ")


# exit status against the report, with a stub in place of the kit's runner
@pytest.fixture
def stub(tmp_path, monkeypatch):
    runner = tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    runner.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/antenna/run_drc.py", runner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "gate.gds").write_bytes(b"gds")

    def run(status, text=None):
        monkeypatch.setenv("STUB_STATUS", str(status))
        if text is None:
            monkeypatch.delenv("STUB_REPORT", raising=False)
        else:
            (tmp_path / "stub.lyrdb").write_text(text)
            monkeypatch.setenv("STUB_REPORT", str(tmp_path / "stub.lyrdb"))
        return check_antenna.run_deck(tmp_path / "gate.gds", "gate", tmp_path / "run", 60)
    return run


def test_stub_run_with_a_clean_report_passes(stub):
    counts, _ = stub(0, report([]))
    assert list(counts) == check_antenna.RULES
    assert not any(counts.values())


def test_runner_error_with_a_clean_report_fails(stub):
    with pytest.raises(check_antenna.CheckError, match=r"run_drc\.py exited with 1 but its report holds no violation"):
        stub(1, report([]))


def test_runner_error_with_violations_keeps_them(stub):
    counts, _ = stub(1, report(["Ant.a"]))
    assert {rule: count for rule, count in counts.items() if count} == {"Ant.a": 1}


def test_stub_run_without_a_report_fails(stub):
    with pytest.raises(check_antenna.CheckError, match=r"run_drc\.py exited with 0 and wrote no .*gate_gate_antenna"):
        stub(0)


# report parser
def report(violations, rules=check_antenna.RULES, top_cell="gate", multiplicity="1"):
    categories = "".join(f"<category><name>{rule}</name><description>{rule} limit</description>"
                         "<categories/></category>" for rule in rules)
    items = "".join(f"<item><tags/><category>'{rule}'</category><cell>{top_cell}</cell>"
                    f"<multiplicity>{multiplicity}</multiplicity><values/></item>" for rule in violations)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>{top_cell}</top-cell>"
            f"<categories>{categories}</categories><cells/><items>{items}</items></report-database>")


def test_clean_report_has_every_rule_at_zero():
    counts, _ = check_antenna.read_report(report([]), "gate")
    assert list(counts) == check_antenna.RULES
    assert not any(counts.values())


def test_two_rules_count_the_same_in_either_order():
    violations = ["Ant.a", "Ant.b_Metal1", "Ant.a"]
    forward, _ = check_antenna.read_report(report(violations), "gate")
    backward, _ = check_antenna.read_report(report(violations[::-1]), "gate")
    assert forward == backward
    assert {rule: count for rule, count in forward.items() if count} == {"Ant.a": 2, "Ant.b_Metal1": 1}


@pytest.mark.parametrize("multiplicity, count", [("1", 1), ("2", 2), ("17", 17)])
def test_multiplicity_counts(multiplicity, count):
    counts, _ = check_antenna.read_report(report(["Ant.b_Metal1"], multiplicity=multiplicity), "gate")
    assert {rule: value for rule, value in counts.items() if value} == {"Ant.b_Metal1": count}


@pytest.mark.parametrize("text, message", [
    (report(["Ant.a"])[:-40], "report is not readable XML"),
    ("", "report is not readable XML"),
    ("<report-database><top-cell>gate</top-cell><items/></report-database>", "has no <categories> or no <items>"),
    (report([], rules=[]), "report lacks 31 of the deck's rules"),
    (report([], rules=check_antenna.RULES[1:]), r"report lacks 1 of the deck's rules \(Ant\.a "),
    (report([], rules=check_antenna.RULES[:-1]), r"report lacks 1 of the deck's rules \(Ant\.i "),
    (report(["Ant.z"]), "violation of unknown rule 'Ant.z'"),
    (report(["Ant.a"], multiplicity="one"), "multiplicity of 'one' on Ant.a"),
    (report(["Ant.a"], multiplicity="0"), "multiplicity of '0' on Ant.a"),
    (report(["Ant.a"], multiplicity=""), "multiplicity of '' on Ant.a"),
    (report(["Ant.a"], multiplicity="-1"), "multiplicity of '-1' on Ant.a"),
    (report([], top_cell="nocell"), "report is for top cell 'nocell', not 'gate'"),
    (report([]).replace("report-database", "drc-report"), "report starts with <drc-report>"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(check_antenna.CheckError, match=message):
        check_antenna.read_report(text, "gate")
