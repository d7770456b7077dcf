import datetime
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from restia import cli, closedloop, csweep, gmid, openloop, poles
from restia.cli import main

ROOT = Path(__file__).resolve().parents[1]
SWEEP_CASE = ROOT / "tests/cases/c_sweep/tia10_7pf.toml"


def printed(capsys):
    out, err = capsys.readouterr()
    return out.splitlines(), err


def columns(line):
    return line.split()


# tables

def test_tables_prints_each_file_and_their_count(monkeypatch, capsys, tmp_path):
    written = [tmp_path / "sg13_lv_nmos_tt.csv.gz", tmp_path / "sg13_lv_nmos_tt_fingers.csv", tmp_path / "sg13_lv_nmos_ff.csv.gz"]
    monkeypatch.setattr(gmid, "build", lambda **options: written)
    assert main(["tables", "--out", str(tmp_path), "--jobs", "1"]) == 0
    out, err = printed(capsys)
    assert out[:3] == [f"wrote {path}" for path in written]
    assert re.fullmatch(r"3 files in \d+\.\d s", out[3])
    assert len(out) == 4 and err == ""


# openloop

def test_openloop_prints_both_sides_and_their_ratios(monkeypatch, capsys, tmp_path):
    # restia 40 dB against 38 dB is a gain ratio of 10 ** 0.1
    calls = []

    def compare(sizes, work, corner):
        calls.append((sizes, work, corner))
        return (openloop.Result(40.0, 3.2e6, (0.6012, 0.61, 0.59, 0.6)),
                openloop.Result(38.0, 3.0e6, (0.5987, 0.6, 0.6, 0.6)))

    monkeypatch.setattr(openloop, "compare", compare)
    assert main(["openloop", "sizes.toml", "--corner", "ff", "--temp", "85", "--vdd", "1.32", "--cap", "bcs",
                 "--load", "50e-15", "--work", str(tmp_path)]) == 0
    assert calls == [(Path("sizes.toml"), tmp_path, openloop.Corner("ff", 85.0, 1.32, "bcs", 50e-15))]
    out, _ = printed(capsys)
    assert columns(out[0]) == ["gain", "dB", "f3", "MHz", "in", "V"]
    assert columns(out[1]) == ["restia", "40.000", "3.200", "0.6012"]
    assert columns(out[2]) == ["ngspice", "38.000", "3.000", "0.5987"]
    assert columns(out[3]) == ["ratio", f"{10 ** 0.1:.3f}", "1.067"]


def test_openloop_corner_defaults(monkeypatch, capsys, tmp_path):
    calls = []

    def compare(sizes, work, corner):
        calls.append(corner)
        return openloop.Result(40.0, 3.2e6, (0.6, 0.6, 0.6, 0.6)), openloop.Result(40.0, 3.2e6, (0.6, 0.6, 0.6, 0.6))

    monkeypatch.setattr(openloop, "compare", compare)
    assert main(["openloop", "sizes.toml", "--work", str(tmp_path)]) == 0
    assert calls == [openloop.Corner("tt", 27.0, 1.2, "typ", 100e-15)]


# closedloop

def test_closedloop_prints_both_sides_and_their_ratios(monkeypatch, capsys, tmp_path):
    # 31 against 25 nV/rtHz is a power ratio of 1.5376
    corner = {"temp": 27.0}
    monkeypatch.setattr(cli, "read_corners", lambda path: {"tt": corner})
    monkeypatch.setattr(closedloop, "predict", lambda sizes, given, work: SimpleNamespace(
        zt_ohm=52e3, f3_hz=14.2e6, noise_v2_hz=31e-9 ** 2) if given is corner else None)
    monkeypatch.setattr(closedloop, "simulate", lambda netlist, given, work: SimpleNamespace(
        zt_ohm=50e3, f3_hz=15e6, noise_v2_hz=25e-9 ** 2) if given is corner else None)
    assert main(["closedloop", "sizes.toml", "tia10.spice", "--work", str(tmp_path)]) == 0
    out, _ = printed(capsys)
    assert columns(out[0]) == ["Zt", "kohm", "f3", "MHz", "noise", "nV/rtHz"]
    assert columns(out[1]) == ["restia", "52.000", "14.200", "31.000"]
    assert columns(out[2]) == ["ngspice", "50.000", "15.000", "25.000"]
    assert columns(out[3]) == ["ratio", "1.040", "0.947", "1.538"]
    assert out[4] == "noise is the output density at 1 MHz; its ratio is of power"


@pytest.mark.parametrize("estimate, words", [(False, "as extracted"), (True, "scaled from other sizes")])
def test_closedloop_names_the_parasitics_it_carries(monkeypatch, capsys, tmp_path, estimate, words):
    corner = {"temp": 27.0}
    monkeypatch.setattr(cli, "read_corners", lambda path: {"tt": corner})
    monkeypatch.setattr(closedloop, "predict", lambda sizes, given, work, parasitics: SimpleNamespace(
        zt_ohm=52e3, f3_hz=14.2e6, noise_v2_hz=31e-9 ** 2, tia=SimpleNamespace(
            parasitics=SimpleNamespace(estimate=estimate))) if parasitics == Path("wiring.toml") else None)
    monkeypatch.setattr(closedloop, "simulate", lambda netlist, given, work: SimpleNamespace(
        zt_ohm=50e3, f3_hz=15e6, noise_v2_hz=25e-9 ** 2))
    assert main(["closedloop", "sizes.toml", "tia10.spice", "--work", str(tmp_path),
                 "--parasitics", "wiring.toml"]) == 0
    out, _ = printed(capsys)
    assert out[0] == f"restia carries wiring.toml, {words}"
    assert columns(out[2]) == ["restia", "52.000", "14.200", "31.000"]


def test_closedloop_without_the_corner_fails(monkeypatch, capsys):
    monkeypatch.setattr(cli, "read_corners", lambda path: {"tt": {}})
    assert main(["closedloop", "sizes.toml", "tia10.spice", "--corner", "ss", "--limits", "limits.toml"]) == 1
    out, err = printed(capsys)
    assert out == []
    assert err == "restia closedloop: limits.toml has no corner ss\n"



@pytest.mark.parametrize("command", [["openloop"], ["closedloop", "--limits", str(ROOT / "signoff/tia10.limits.toml")]])
def test_a_bad_sizes_file_fails_in_one_line(monkeypatch, capsys, tmp_path, command):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "design/tia10/sizes.toml").read_text().replace("fingers = 20", "fingers = 0"))
    name, options = command[0], command[1:]
    netlist = ["tia10.spice"] if name == "closedloop" else []
    assert main([name, str(path), *netlist, "--work", str(tmp_path / "run"), *options]) == 1
    out, err = printed(capsys)
    assert out == []
    assert err == f"restia {name}: {path}: stage1.fingers must be a whole number of at least 1, not 0\n"


# sweep

def sweep_timing():
    return csweep.Timing(9, 1.23, 1.2, 0.6, 4.56, 4.5, 2.0)


def recorder(calls, name, value):
    def record(*arguments):
        calls[name] = arguments[1:]
        return value
    return record


@pytest.mark.parametrize("passed", [True, False])
def test_sweep_prints_each_case(monkeypatch, capsys, tmp_path, passed):
    calls = {}
    monkeypatch.setattr(csweep, "prepare", recorder(calls, "prepare", "prepared"))
    monkeypatch.setattr(csweep, "run", recorder(calls, "run", [{}] * 9))
    monkeypatch.setattr(csweep, "time_steps", recorder(calls, "time", sweep_timing()))
    monkeypatch.setattr(csweep, "wide", recorder(calls, "wide", ([{}] * 3, "the 3 steps ran out")))
    monkeypatch.setattr(csweep, "judge", lambda case, rows: {"passed": passed})
    monkeypatch.setattr(csweep, "report", lambda results, out, stamp: calls.update(report=(results, out, stamp))
                        or out / "report.md")
    assert main(["sweep", str(SWEEP_CASE), "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"),
                 "--jobs", "1", "--wide-steps", "3"]) == 0
    out, _ = printed(capsys)
    verdict = "passes" if passed else "fails"
    assert re.fullmatch(rf"tia10_7pf: 9 steps and 3 wider ones in \d+ s; complete model {verdict}; restia 1\.23 s, "
                        rf"ngspice 4\.56 s on one worker", out[0])
    assert out[1] == f"wrote {tmp_path / 'out' / 'report.md'}"

    work = tmp_path / "work"
    assert calls["prepare"] == (work / "tia10_7pf",)
    assert calls["run"] == (work / "tia10_7pf", 1, "prepared")
    assert calls["time"] == ("prepared", work / "tia10_7pf" / "timed", [{}] * 9)
    assert calls["wide"] == (work / "tia10_7pf_wide", 3, 1, "prepared")
    results, folder, stamp = calls["report"]
    assert [(case.name, len(rows), len(wide), end, timing) for case, rows, wide, end, timing in results] == [
        ("tia10_7pf", 9, 3, "the 3 steps ran out", sweep_timing())]
    assert folder == tmp_path / "out"
    assert stamp == cli.stamp()


@pytest.mark.parametrize("jobs, code", [("0", 2), ("-1", 2)])
def test_sweep_takes_at_least_one_job(capsys, tmp_path, jobs, code):
    assert main(["sweep", str(SWEEP_CASE), "--work", str(tmp_path), "--jobs", jobs]) == code
    assert printed(capsys) == ([], "restia sweep: --jobs must be at least 1\n")


def test_sweep_of_a_missing_case_fails(capsys, tmp_path):
    assert main(["sweep", str(tmp_path / "none.toml"), "--work", str(tmp_path), "--jobs", "1"]) == 1
    out, err = printed(capsys)
    assert out == []
    assert err.startswith(f"restia sweep: {tmp_path / 'none.toml'}: cannot be read")


# poles

@pytest.mark.parametrize("passed", [True, False])
def test_poles_prints_both_pairs(monkeypatch, capsys, tmp_path, passed):
    # restia at 77.25 MHz and 1.25e7 /s, the step at 80.34 MHz and 1.1e7 /s
    result = {"found": SimpleNamespace(c=158.3e-15, omega=2 * math.pi * 77.25e6, decay=1.25e7),
              "fit": SimpleNamespace(frequency=80.34e6, omega=2 * math.pi * 80.34e6, decay=1.1e7), "passed": passed}
    monkeypatch.setattr(poles, "read_case", lambda path: "case")
    monkeypatch.setattr(poles, "study", lambda case, work: result if (case, work) == ("case", tmp_path) else None)
    monkeypatch.setattr(poles, "write_report", lambda given, out, stamp: out / "report.md" if given is result else None)
    assert main(["poles", "case.toml", "--out", str(tmp_path / "out"), "--work", str(tmp_path)]) == 0
    out, _ = printed(capsys)
    assert out == [f"C = 158.30 fF: restia 77.250 MHz, 1.25e+07 /s; ngspice 80.340 MHz, 1.1e+07 /s; "
                   f"{'passes' if passed else 'fails'}",
                   f"wrote {tmp_path / 'out' / 'report.md'}"]


def test_poles_of_a_missing_case_fails(capsys, tmp_path):
    assert main(["poles", str(tmp_path / "none.toml"), "--work", str(tmp_path)]) == 1
    out, err = printed(capsys)
    assert out == []
    assert err.startswith(f"restia poles: {tmp_path / 'none.toml'}: cannot be read")


# the report's stamp

def test_stamp_gives_the_date_and_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                            check=True).stdout.strip()
    assert cli.stamp() == f"{datetime.date.today().isoformat()}, at commit {commit}"
