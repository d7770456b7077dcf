import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "tools" / "check_antenna.py"

# the drawn cases and their deck runs are made once a module, on one xdist worker
pytestmark = pytest.mark.xdist_group("antenna")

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
    names = ["long", "over", "past", "at", "inside", "under", "short"]
    processes = {name: start(cases / f"{name}.gds", cases / f"run_{name}") for name in names}
    return {name: finish(process) for name, process in processes.items()}


# Metal1 over gate area of 500, 205, 200.005, 200, 199.995, 195 and 10 against the kit's 200, which the deck
# flags at or above (Ant.b selects value >= 200), so a wire of exactly 200 fails and one 1 nm shorter passes
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


@pytest.mark.parametrize("name", ["long", "over", "past", "at"])
def test_long_wire_on_a_gate_fails(gate_runs, name):
    status, lines = gate_runs[name]
    assert status == 1, lines
    assert lines == [f"Ant.b_{metal:<10}     1  7.1 Ant.b_{metal}: Max. ratio of cumulative {metal} area to connected"
                     f" Gate area (without protection diode) = 200.0." for metal in METALS] + [
        "ANTENNA FAIL 7 violations of 7 rules"]


@pytest.mark.parametrize("name", ["inside", "under", "short"])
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


def test_python_without_klayout_fails(cases, tmp_path):
    package = tmp_path / "klayout"
    package.mkdir()
    (package / "__init__.py").write_text("raise ImportError('no klayout here')\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    status, lines = check(cases / "short.gds", tmp_path / "run", environment=environment)
    assert status == 2
    assert lines == [f"ANTENNA FAIL: {PYTHON_EXE} has no klayout module, run this under $PYTHON_EXE"]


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


@pytest.fixture
def stub_command(cases, tmp_path):
    runner = tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    runner.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/antenna/run_drc.py", runner)

    def run(status, text):
        (tmp_path / "stub.lyrdb").write_text(text)
        environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), STUB_STATUS=str(status),
                           STUB_REPORT=str(tmp_path / "stub.lyrdb"))
        return check(cases / "short.gds", tmp_path / "run", environment=environment)
    return run


@pytest.mark.parametrize("rules", [check_antenna.RULES, check_antenna.RULES[::-1]])
def test_summary_counts_violations_and_rules_apart(stub_command, rules):
    # three violations of two rules, listed in the report's order of its rules
    text = report(["Ant.b_Metal1"], rules=rules).replace(
        "</items>", "<item><category>'Ant.a'</category><multiplicity>2</multiplicity></item></items>")
    status, lines = stub_command(0, text)
    assert status == 1, lines
    rows = ["Ant.a                2  Ant.a limit", "Ant.b_Metal1         1  Ant.b_Metal1 limit"]
    assert lines == (rows if rules[0] == "Ant.a" else rows[::-1]) + ["ANTENNA FAIL 3 violations of 2 rules"]


def test_clean_report_passes_on_the_command_line(stub_command):
    status, lines = stub_command(0, report([]))
    assert status == 0, lines
    assert lines == ["ANTENNA PASS 0 violations of 31 rules"]


def test_time_limit_is_1800_s_unless_given(monkeypatch, tmp_path):
    limits = []

    def run_deck(gds, top_cell, run_dir, time_limit):
        limits.append(time_limit)
        return {"Ant.a": 0}, {"Ant.a": ""}

    monkeypatch.setattr(check_antenna, "check_layout", lambda *arguments: None)
    monkeypatch.setattr(check_antenna, "run_deck", run_deck)
    for options, limit in [([], 1800), (["--time-limit", "2.5"], 2.5)]:
        monkeypatch.setattr("sys.argv", ["check_antenna.py", "a.gds", "--top-cell", "gate", "--run-dir",
                                         str(tmp_path), *options])
        assert check_antenna.main() == 0
        assert limits.pop() == limit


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


def test_items_count_with_the_name_bare_or_quoted_and_without_a_multiplicity():
    text = report(["Ant.a"]).replace("</items>", "<item><category>Ant.a</category></item>"
                                     "<item><category>Ant.c</category><multiplicity>3</multiplicity></item></items>")
    counts, _ = check_antenna.read_report(text, "gate")
    assert {rule: count for rule, count in counts.items() if count} == {"Ant.a": 2, "Ant.c": 3}


@pytest.mark.parametrize("multiplicity, count", [("1", 1), ("2", 2), ("17", 17)])
def test_multiplicity_counts(multiplicity, count):
    counts, _ = check_antenna.read_report(report(["Ant.b_Metal1"], multiplicity=multiplicity), "gate")
    assert {rule: value for rule, value in counts.items() if value} == {"Ant.b_Metal1": count}


@pytest.mark.parametrize("text, message", [
    (report(["Ant.a"])[:-40], "report is not readable XML"),
    ("", "report is not readable XML"),
    ("<report-database><top-cell>gate</top-cell><items/></report-database>", "has no <categories> or no <items>"),
    (report([], rules=[]), r"report lacks 31 of the deck's rules \(Ant\.a, Ant\.c, Ant\.b_Metal1, Ant\.e_Metal1 \.\.\.\)$"),
    (report([], rules=check_antenna.RULES[1:]), r"report lacks 1 of the deck's rules \(Ant\.a "),
    (report([], rules=check_antenna.RULES[:-1]), r"report lacks 1 of the deck's rules \(Ant\.i "),
    (report(["Ant.z"]), "violation of unknown rule 'Ant.z'"),
    (report(["Ant.a"]).replace("'Ant.a'", "'Ant.a"), """violation of unknown rule "'Ant.a"$"""),
    (report(["Ant.a"], multiplicity="one"), "multiplicity of 'one' on Ant.a"),
    (report(["Ant.a"], multiplicity="0"), "multiplicity of '0' on Ant.a"),
    (report(["Ant.a"], multiplicity=""), "multiplicity of '' on Ant.a"),
    (report(["Ant.a"], multiplicity="-1"), "multiplicity of '-1' on Ant.a"),
    (report([], top_cell="nocell"), "report is for top cell 'nocell', not 'gate'"),
    (report([]).replace("report-database", "drc-report"), "report starts with <drc-report>"),
    (report([]).replace("<top-cell>gate</top-cell>", ""), "report is for top cell None, not 'gate'"),
    (report([]).replace("<name>Ant.c</name>", "<name> </name>"), r"category entry without a name \(<category>\)"),
    (report([]).replace("<categories>", "<categories><rule><name>Ant.x</name></rule>"),
     r"category entry without a name \(<rule>\)"),
    (report(["Ant.a"]).replace("<item>", "<marker>").replace("</item>", "</marker>"),
     "report has <marker> among its items"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(check_antenna.CheckError, match=message):
        check_antenna.read_report(text, "gate")
