import importlib.util
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "tools" / "kit_lvs.py"
CASES = ROOT / "tests" / "cases" / "kit_lvs"
GDS = ROOT / "build" / "tia10.gds"
CDL = ROOT / "build" / "tia10.cdl"

# make builds into the repository's build/ and .venv, so every test that runs it shares one xdist worker
pytestmark = pytest.mark.xdist_group("make")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit_lvs = load("kit_lvs")
tia10_views = load("tia10_views")


def start(gds, netlist, run_dir, *options, top_cell="tia10"):
    command = [PYTHON_EXE, CHECKER, gds, netlist, "--top-cell", top_cell, "--run-dir", run_dir, *options]
    return subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finish(process):
    output, _ = process.communicate(timeout=300)
    return process.returncode, output.splitlines()


def altered(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


@pytest.fixture(scope="module")
def runs():
    return {}


@pytest.fixture
def deck(make, runs, tmp_path_factory):
    # make builds the block and runs kit-lvs on it once, then the altered netlists run side by side
    if not runs:
        result = make("kit-lvs")
        runs["block"] = result.returncode, result.stdout.splitlines(), result.stderr

        folder = tmp_path_factory.mktemp("kit_lvs")
        text = CDL.read_text()
        netlists = {
            "dropped": altered(text, r"^RR3 .*\n", ""),
            "swapped": altered(text, r"^(MMN2) (\S+) (\S+) ", r"\1 \3 \2 "),
            "renamed": altered(text, r"^\.subckt tia10 ", ".subckt nocell "),
        }
        processes = {}
        for name, netlist in netlists.items():
            path = folder / f"{name}.cdl"
            path.write_text(netlist)
            top_cell = "nocell" if name == "renamed" else "tia10"
            processes[name] = start(GDS, path, folder / f"run_{name}", top_cell=top_cell)
        processes["slow"] = start(GDS, CDL, folder / "run_slow", "--time-limit", "1")
        runs.update({name: finish(process) for name, process in processes.items()})
    return runs


# the built block and altered copies of its netlist
def test_built_block_passes(deck):
    status, lines, errors = deck["block"]
    assert status == 0, lines + [errors]
    verdicts = [line for line in lines if line.startswith("KIT LVS")]
    assert len(verdicts) == 1, lines
    assert re.fullmatch(r"KIT LVS PASS tia10 matches build/tia10\.cdl \(deck \d+\.\d s\)", verdicts[0])


@pytest.mark.parametrize("name", ["dropped", "swapped"])
def test_altered_netlist_fails(deck, name):
    status, lines = deck[name]
    assert status == 1, lines
    assert lines[-1].startswith("KIT LVS FAIL: tia10 against TIA10: nomatch (unmatched nets "), lines


def test_runner_error_fails(deck):
    # the layout has no cell nocell, so klayout stops before any comparison
    status, lines = deck["renamed"]
    assert status == 2
    assert lines[-1].startswith("KIT LVS FAIL: run_lvs.py exited with 1 (")
    assert "Cell name nocell not found in input layout" in lines[-1]


def test_run_past_the_time_limit_fails(deck):
    status, lines = deck["slow"]
    assert status == 2
    assert lines[-1].startswith("KIT LVS FAIL: run_lvs.py did not finish within 1 s")


def test_rppd_value_is_the_kit_formula():
    # the value template of the kit's rppd symbol at w = 0.5 um, l = 20 um, b = 0, m = 1
    symbol = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/sg13g2_pr/rppd.sym"
    template = re.search(r'value=\\\\"expr_eng\((.*)\)\\\\"', symbol.read_text()).group(1)
    for name, value in [("@w", "0.5e-6"), ("@l", "20e-6"), ("@b", "0"), ("@m", "1")]:
        template = template.replace(name, value)
    assert tia10_views.rppd_ohms(0.5, 20.0) == pytest.approx(eval(template, {"__builtins__": {}}), rel=1e-12)


# inputs
@pytest.mark.parametrize("gds, netlist, message", [
    (None, "expr_eng.cdl", "no GDS at "),
    (b"", "expr_eng.cdl", "tia10.gds is empty"),
    (b"gds", None, "no netlist at "),
    (b"gds", "", "tia10.cdl is empty"),
    (b"gds", "* no subcircuit\nMM1 d g s b sg13_lv_nmos w=1u l=1u\n", "has no .subckt tia10"),
    (b"gds", ".subckt tia10x in out\n.ends\n", "has no .subckt tia10"),
    (b"gds", "expr_eng.cdl", r"RR1 has 'expr_eng\(' where the deck needs a number of ohms"),
    (b"gds", ".subckt tia10 a b\nRR1 a b $SUB=b $[rppd] w=1u l=1u\n.ends\n", r"RR1 has '\$SUB=b' where"),
])
def test_bad_input_fails(tmp_path, gds, netlist, message):
    gds_path = tmp_path / "tia10.gds"
    netlist_path = tmp_path / "tia10.cdl"
    if gds is not None:
        gds_path.write_bytes(gds)
    if netlist == "expr_eng.cdl":
        shutil.copy(CASES / netlist, netlist_path)
    elif netlist is not None:
        netlist_path.write_text(netlist)
    with pytest.raises(kit_lvs.CheckError, match=message):
        kit_lvs.check_inputs(gds_path, netlist_path, "tia10")


# the kit's reader folds a resistor's model to lower case, with or without brackets
@pytest.mark.parametrize("model", ["rppd", "RPPD", "Rppd", "rsil", "RSIL", "rhigh", "RHigh"])
@pytest.mark.parametrize("form", ["$[{}]", "${}"])
def test_poly_resistor_of_any_case_needs_a_number(model, form):
    text = f".subckt tia10 a b\nRR1 a b expr_eng(1) $SUB=b {form.format(model)} w=1u l=1u\n.ends\n"
    with pytest.raises(kit_lvs.CheckError, match=r"^netlist: RR1 has 'expr_eng\(1\)' where the deck needs a number of ohms$"):
        kit_lvs.check_netlist(text, "tia10")


@pytest.mark.parametrize("card, message", [
    ("rr1 a b expr_eng(1) $SUB=b $[rppd] w=1u l=1u", r"rr1 has 'expr_eng\(1\)' where"),
    ("RR1 a $[rppd]", "RR1 has 'nothing' where"),
    ("RR1 a b $[rppd] w=1u l=1u", r"RR1 has '\$\[rppd\]' where"),
    ("RR1 a b\n+ expr_eng(1)\n+ $SUB=b $[rppd] w=1u l=1u", r"RR1 has 'expr_eng\(1\)' where"),
    *[(f"RR1 a b {value} $SUB=b $[rppd] w=1u l=1u", f"RR1 has {re.escape(repr(value))} where")
      for value in ["{10.4k}", "'10.4k'", "k10", "1.0.4k", "10.4k)", "e4", "-"]],
])
def test_poly_resistor_card_without_a_number_fails(card, message):
    with pytest.raises(kit_lvs.CheckError, match=message):
        kit_lvs.check_netlist(f".subckt tia10 a b\n{card}\n.ends\n", "tia10")


@pytest.mark.parametrize("value", ["10400", "10.4k", "10.4K", "1.04e4", "1.04E+4", ".5k", "+10.4k", "10.", "1e4meg"])
def test_poly_resistor_value_as_a_number_passes(value):
    kit_lvs.check_netlist(f".subckt tia10 a b\nRR1 a b\n+ {value} $SUB=b $[rppd] w=1u l=1u\n.ends\n", "tia10")


def test_netlist_with_numbers_and_upper_case_passes():
    text = (CASES / "expr_eng.cdl").read_text().replace(".subckt tia10", ".SUBCKT TIA10")
    text = re.sub(r"expr_eng\([^$]*\$SUB", "10.4k $SUB", text.replace("\n+", " "))
    kit_lvs.check_netlist(text, "tia10")


def test_bad_input_fails_on_the_command_line(tmp_path):
    status, lines = finish(start(tmp_path / "tia10.gds", CASES / "expr_eng.cdl", tmp_path / "run"))
    assert status == 2
    assert lines == [f"KIT LVS FAIL: no GDS at {tmp_path / 'tia10.gds'}"]


# runs that leave no verdict, with a stub in place of the kit's runner
@pytest.fixture
def stub(tmp_path, monkeypatch):
    runner = tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    runner.parent.mkdir(parents=True)
    shutil.copy(CASES / "run_lvs.py", runner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "tia10.gds").write_bytes(b"gds")

    def run(mode, time_limit=60):
        monkeypatch.setenv("STUB_RUN", mode)
        return kit_lvs.run_deck(tmp_path / "tia10.gds", CASES / "expr_eng.cdl", "tia10", tmp_path / "run", time_limit)
    return run


@pytest.mark.parametrize("mode, time_limit, message", [
    ("no verdict", 60, r"tia10\.log: log holds no verdict"),
    ("crash", 60, r"run_lvs\.py exited with 3 \(RuntimeError: stub crash in Executable::execute\), see "),
    ("silent", 60, r"run_lvs\.py wrote no .*tia10\.log, see "),
    ("sleep", 0.5, r"run_lvs\.py did not finish within 0\.5 s"),
    ("disagree", 60, r"tia10\.log says the netlists match, but .*tia10\.lvsdb says tia10 against TIA10: nomatch$"),
    ("differ", 60, r"tia10\.log says the netlists differ, but .*tia10\.lvsdb says they match$"),
])
def test_stub_run_fails(stub, mode, time_limit, message):
    with pytest.raises(kit_lvs.CheckError, match=message):
        stub(mode, time_limit)


def test_report_of_an_earlier_run_is_not_read(stub, tmp_path):
    old = tmp_path / "run" / "tia10.lvsdb"
    old.parent.mkdir()
    old.write_text(lvsdb([("tia10", "TIA10", "1")]))
    with pytest.raises(kit_lvs.CheckError, match=r"run_lvs\.py wrote no .*tia10\.lvsdb"):
        stub("no report")


def test_log_of_an_earlier_run_is_not_read(stub, tmp_path):
    old = tmp_path / "run" / "tia10.log"
    old.parent.mkdir()
    old.write_text("INFO : Congratulations! Netlists match.\n")
    with pytest.raises(kit_lvs.CheckError, match=r"run_lvs\.py wrote no .*tia10\.log"):
        stub("silent")


@pytest.fixture
def stub_command(tmp_path):
    runner = tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    runner.parent.mkdir(parents=True)
    shutil.copy(CASES / "run_lvs.py", runner)
    gds = tmp_path / "tia10.gds"
    gds.write_bytes(b"gds")
    netlist = tmp_path / "tia10.cdl"
    text = (CASES / "expr_eng.cdl").read_text().replace("\n+", " ")
    netlist.write_text(re.sub(r"expr_eng\([^$]*\$SUB", "10.4k $SUB", text))

    def run(mode):
        environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), STUB_RUN=mode)
        command = [PYTHON_EXE, CHECKER, gds, netlist, "--top-cell", "tia10", "--run-dir", tmp_path / "run"]
        start = time.monotonic()
        process = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                 env=environment, timeout=60)
        return process.returncode, process.stdout.splitlines(), time.monotonic() - start, netlist, tmp_path / "run"
    return run


@pytest.mark.parametrize("mode, status, verdict", [
    ("match", 0, "KIT LVS PASS tia10 matches {netlist}"),
    ("warning", 0, "KIT LVS PASS tia10 matches {netlist} with warnings"),
    ("mismatch", 1, "KIT LVS FAIL: tia10 against TIA10: nomatch (unmatched nets 1), see {run}/tia10.lvsdb"),
])
def test_verdict_line_names_the_run_and_its_time(stub_command, mode, status, verdict):
    # the stub takes 0.5 s, so the deck's time lies between that and the whole command's; the verdict
    # rounds it to 0.1 s, which can lift it up to 0.05 s past the command's own time
    returncode, lines, seconds, netlist, run = stub_command(mode)
    assert returncode == status, lines
    assert len(lines) == 1, lines
    line = verdict.format(netlist=netlist, run=run)
    assert lines[0].startswith(line + " (deck "), lines
    deck = re.fullmatch(r" \(deck (\d+\.\d) s\)", lines[0][len(line):])
    assert deck, lines
    assert 0.5 <= float(deck.group(1)) <= seconds + 0.05


def test_time_limit_is_300_s_unless_given(monkeypatch, tmp_path):
    limits = []

    def run_deck(gds, netlist, top_cell, run_dir, time_limit):
        limits.append(time_limit)
        return True, "", run_dir / "tia10.lvsdb", 1.0

    monkeypatch.setattr(kit_lvs, "check_inputs", lambda *arguments: None)
    monkeypatch.setattr(kit_lvs, "run_deck", run_deck)
    for options, limit in [([], 300), (["--time-limit", "2.5"], 2.5)]:
        monkeypatch.setattr("sys.argv", ["kit_lvs.py", "a.gds", "a.cdl", "--top-cell", "tia10",
                                         "--run-dir", str(tmp_path), *options])
        assert kit_lvs.main() == 0
        assert limits.pop() == limit


def test_missing_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_lvs.CheckError, match="no LVS runner at "):
        kit_lvs.run_deck(tmp_path / "tia10.gds", CASES / "expr_eng.cdl", "tia10", tmp_path / "run", 60)


# log parser
@pytest.mark.parametrize("text, matched", [
    ("INFO : Congratulations! Netlists match.\nLVS Total Run time 1.2 seconds\n", True),
    ("ERROR : Netlists don't match\nLVS Total Run time 1.2 seconds\n", False),
])
def test_log_verdict(text, matched):
    assert kit_lvs.read_log(text) is matched


@pytest.mark.parametrize("text, message", [
    ("Starting SG13G2 LVS Comparison in strict port mode.\n", "log holds no verdict"),
    ("", "log holds no verdict"),
    ("ERROR : Netlists don't match\nINFO : Congratulations! Netlists match.\n", "both"),
])
def test_log_without_one_verdict_fails(text, message):
    with pytest.raises(kit_lvs.CheckError, match=message):
        kit_lvs.read_log(text)


# lvsdb parser
def lvsdb(pairs, items="", xref="Z", circuit="X"):
    body = "".join(f" {circuit}({layout} {reference} {status}\n  Z(\n{items}  )\n )\n"
                   for layout, reference, status in pairs)
    return f"#%lvsdb-klayout\nJ(\n W(tia10)\n)\nH(\n X(TIA10 N(1 I(IN)))\n)\n{xref}(\n{body})\n"


UNMATCHED = "   N(() 8 0)\n   N(6 6 1)\n   N(4 1 0)\n   P(2 0 1)\n   D(() 19 0)\n   D(107 () 0)\n   D(2 3 1)\n"


@pytest.mark.parametrize("text, verdict", [
    (lvsdb([("tia10", "TIA10", "1")]), (True, "")),
    (lvsdb([("tia10", "TIA10", "W")]), (True, "with warnings")),
    (lvsdb([("tia10", "TIA10", "match")], xref="xref", circuit="circuit"), (True, "")),
    (lvsdb([("tia10", "TIA10", "X")]), (False, "tia10 against TIA10: nomatch")),
    (lvsdb([("tia10", "TIA10", "0")]), (False, "tia10 against TIA10: mismatch")),
    (lvsdb([("tia10", "TIA10", "S")]), (False, "tia10 against TIA10: skipped")),
    (lvsdb([("tia10", "TIA10", "nomatch")], xref="xref", circuit="circuit"), (False, "tia10 against TIA10: nomatch")),
    (lvsdb([("tia10", "TIA10", "warning")], xref="xref", circuit="circuit"), (True, "with warnings")),
    (lvsdb([("tia10", "TIA10", "mismatch")], xref="xref", circuit="circuit"), (False, "tia10 against TIA10: mismatch")),
    (lvsdb([("tia10", "TIA10", "skipped")], xref="xref", circuit="circuit"), (False, "tia10 against TIA10: skipped")),
    (lvsdb([("tia10", "TIA10", "X")], UNMATCHED), (False, "tia10 against TIA10: nomatch (unmatched nets 2, devices 2)")),
])
def test_lvsdb_verdict(text, verdict):
    assert kit_lvs.read_lvsdb(text, "tia10") == verdict


# unequal counts of each kind, so that no two kinds can stand for each other
UNMATCHED_ALL = ("   N(() 8 0)\n   N(1 1 1)\n   P(2 () 0)\n   P(() 3 0)\n   P(1 1 1)\n"
                 "   D(1 () 0)\n   D(() 2 0)\n   D(3 4 0)\n   D(5 5 1)\n"
                 "   X(1 () 0)\n   X(() 2 0)\n   X(3 () 0)\n   X(4 () X)\n   X(6 6 1)\n")
UNMATCHED_LONG = ("#%lvsdb-klayout\nxref(\n circuit(tia10 TIA10 nomatch\n  xref(\n"
                  "   net(() 8 mismatch)\n   pin(2 () nomatch)\n   pin(() 3 nomatch)\n   pin(1 1 match)\n"
                  "   device(1 () nomatch)\n   device(() 2 nomatch)\n   device(3 4 mismatch)\n"
                  "   circuit(1 () nomatch)\n   circuit(() 2 nomatch)\n   circuit(3 () nomatch)\n"
                  "   circuit(4 () skipped)\n   circuit(5 5 warning)\n  )\n )\n)\n")


@pytest.mark.parametrize("text", [lvsdb([("tia10", "TIA10", "X")], UNMATCHED_ALL), UNMATCHED_LONG])
def test_lvsdb_counts_each_kind_of_unmatched_item(text):
    summary = "tia10 against TIA10: nomatch (unmatched nets 1, pins 2, devices 3, subcircuits 4)"
    assert kit_lvs.read_lvsdb(text, "tia10") == (False, summary)


def test_lvsdb_counts_the_other_failed_circuits():
    pairs = [("tia10", "TIA10", "1"), ("inv", "INV", "X"), ("buf", "BUF", "S"), ("nand", "NAND", "0")]
    assert kit_lvs.read_lvsdb(lvsdb(pairs), "tia10") == (False, "inv against INV: nomatch, and 2 more circuits")


@pytest.mark.parametrize("pairs", [
    [("inv", "INV", "X"), ("tia10", "TIA10", "1")],
    [("tia10", "TIA10", "1"), ("inv", "INV", "X")],
])
def test_lvsdb_fails_on_any_circuit_in_either_order(pairs):
    assert kit_lvs.read_lvsdb(lvsdb(pairs), "tia10") == (False, "inv against INV: nomatch")


@pytest.mark.parametrize("pairs, summary", [
    ([("inv", "INV", "X"), ("tia10", "TIA10", "0")], "inv against INV: nomatch, and 1 more circuits"),
    ([("tia10", "TIA10", "0"), ("inv", "INV", "X")], "tia10 against TIA10: mismatch, and 1 more circuits"),
    ([("inv", "INV", "X"), ("tia10", "TIA10", "1"), ("buf", "BUF", "S")],
     "inv against INV: nomatch, and 1 more circuits"),
])
def test_lvsdb_names_the_first_of_several_failed_circuits(pairs, summary):
    assert kit_lvs.read_lvsdb(lvsdb(pairs), "tia10") == (False, summary)


@pytest.mark.parametrize("pairs", [
    [("inv", "INV", "W"), ("tia10", "TIA10", "1")],
    [("tia10", "TIA10", "1"), ("inv", "INV", "W")],
])
def test_lvsdb_warns_on_any_circuit_in_either_order(pairs):
    assert kit_lvs.read_lvsdb(lvsdb(pairs), "tia10") == (True, "with warnings")


def test_lvsdb_of_an_unpaired_circuit_fails():
    text = lvsdb([("tia10", "TIA10", "1"), ("()", "INV", "X")])
    assert kit_lvs.read_lvsdb(text, "tia10") == (False, "() against INV: nomatch")


@pytest.mark.parametrize("text, message", [
    ("", "does not start with #%lvsdb-klayout"),
    (lvsdb([("tia10", "TIA10", "1")])[1:], "does not start with #%lvsdb-klayout"),
    (lvsdb([("tia10", "TIA10", "1")])[:-12], r"ends inside X\(, so it is cut short"),
    (lvsdb([("tia10", "TIA10", "1")]).split(" W(")[0], r"ends inside J\(, so it is cut short"),
    (lvsdb([("tia10", "TIA10", "1")]) + ")\n", "closes a bracket it never opened"),
    (lvsdb([("tia10", "TIA10", "1")]).replace("Z(\n X", "Y(\n X"), "has no cross-reference section"),
    (lvsdb([]), "cross-references no circuits"),
    (lvsdb([("tia10", "TIA10", "")]), "gives no status for tia10 against TIA10"),
    (lvsdb([("tia10", "TIA10", "M")]), "gives no status for tia10 against TIA10"),
    (lvsdb([("other", "OTHER", "1")]), "has no circuit pair for tia10"),
    (lvsdb([("tia10", "", "")]).replace("X(tia10  \n", "X(tia10\n"), "fewer than two names"),
    (lvsdb([("tia10", "TIA10", "1")]).replace("W(tia10)", "W(tia10) 'open"), "unreadable token"),
])
def test_garbled_lvsdb_fails(text, message):
    with pytest.raises(kit_lvs.CheckError, match=message):
        kit_lvs.read_lvsdb(text, "tia10")
