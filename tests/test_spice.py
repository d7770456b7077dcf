import os
import re
import subprocess
from pathlib import Path

import pytest

from restia import spice
from restia.spice import SpiceError, header, kit_root, run_bench, run_deck, tia_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = "calls\nV1 a 0 1\nR1 a 0 1\n.end\n"
BENCHES = ("ac", "noise", "op", "step")
CELL_LINES = [
    "xdut in out ref vdd vss tia10",
    "vdd vdd 0 {vdd}",
    "vss vss 0 0",
    "cpd in vss {cpd}",
    "cout out vss {cload}",
    "cref ref vss {cload}",
]


def recorded_run(monkeypatch, returncode=0):
    calls = []

    def run(*arguments, **options):
        calls.append((arguments, options))
        return subprocess.CompletedProcess(arguments[0], returncode, stdout="printed\n", stderr="warned\n")
    monkeypatch.setattr(spice.subprocess, "run", run)
    return calls


# ngspice under pytest already gets /dev/null on stdin, so the arguments are read as passed
@pytest.mark.parametrize("timeout", [None, 60])
def test_ngspice_call(tmp_path, monkeypatch, timeout):
    calls = recorded_run(monkeypatch)
    folder = tmp_path / "run"
    printed = run_deck(DECK, folder) if timeout is None else run_deck(DECK, folder, timeout)
    assert printed == "printed\n"
    assert len(calls) == 1
    arguments, options = calls[0]
    assert arguments == (["ngspice", "-b", "deck.sp"],)
    assert Path(options.pop("cwd")) == folder
    assert options.pop("env") == dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    assert options == {"stdin": subprocess.DEVNULL, "capture_output": True, "text": True,
                       "timeout": 600 if timeout is None else 60}


def test_run_folder_contents(tmp_path, monkeypatch):
    recorded_run(monkeypatch)
    folder = tmp_path / "deep" / "run"
    folder.mkdir(parents=True)
    (folder / "stale.txt").write_text("from an earlier run\n")
    run_deck(DECK, folder)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp", "ngspice.out"]
    assert (folder / "deck.sp").read_text() == DECK
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert (folder / ".spiceinit").read_text() == kit.read_text().rstrip("\n") + "\nset num_threads=1\n"
    assert (folder / "ngspice.out").read_text() == "printed\nwarned\n"


def test_ngspice_exit_fails(tmp_path, monkeypatch):
    recorded_run(monkeypatch, returncode=3)
    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(f"ngspice exited 3 in {folder}")):
        run_deck(DECK, folder)
    assert (folder / "ngspice.out").read_text() == "printed\nwarned\n"


def test_ngspice_time_out_fails(tmp_path, monkeypatch):
    def run(*arguments, **options):
        raise subprocess.TimeoutExpired(arguments[0], options["timeout"])
    monkeypatch.setattr(spice.subprocess, "run", run)
    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(f"ngspice took longer than 60 s in {folder}")):
        run_deck(DECK, folder, 60)


def test_ngspice_off_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_deck(DECK, tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    calls = recorded_run(monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match=re.escape("PDK_ROOT (None) has no ihp-sg13g2")):
        kit_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match=re.escape(f"PDK_ROOT ({str(tmp_path)!r}) has no ihp-sg13g2")):
        run_deck(DECK, tmp_path / "run")
    assert calls == []


def test_header_of_a_corner():
    corner = {"name": "cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "bcs",
              "params": {"cpd": 50e-12, "cload": 100e-15}}
    assert header(corner) == (".lib cornerMOSlv.lib mos_ss\n"
                              ".lib cornerRES.lib res_wcs\n"
                              ".lib cornerCAP.lib cap_bcs\n"
                              ".temp -40\n"
                              ".param vdd=1.08\n"
                              ".param cpd=5e-11\n"
                              ".param cload=1e-13\n")


def test_header_defaults(tt):
    assert tt["process"] == "tt" and "res" not in tt and "cap" not in tt
    assert header({"process": "ff", "vdd": 1.32, "temp": 27}) == (".lib cornerMOSlv.lib mos_ff\n"
                                                                  ".lib cornerRES.lib res_typ\n"
                                                                  ".lib cornerCAP.lib cap_typ\n"
                                                                  ".temp 27\n"
                                                                  ".param vdd=1.32\n")


def test_tia_bench(tt):
    cell = ".subckt tia10 in out ref vdd vss\n.ends\n"
    assert tia_bench(cell, tt) == header(tt) + cell + "\n".join(CELL_LINES)


# every bench and tia_bench wire the cell, its photodiode, load and supplies alike
@pytest.mark.parametrize("name", BENCHES)
def test_bench_wires_the_cell(name):
    lines = [line.lower() for line in (ROOT / f"benches/{name}.sp").read_text().splitlines()]
    for line in CELL_LINES:
        assert lines.count(line) == 1


def test_run_bench_deck(tmp_path, monkeypatch, tt):
    decks = []
    monkeypatch.setattr(spice, "run_deck", lambda text, folder: decks.append((text, folder)) or "figure = 1\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("title line\nbody line\n.end\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt tia10\n.ends")
    assert run_bench(bench, cell, tt, tmp_path / "run", ("figure",)) == {"figure": 1.0}
    assert decks == [("title line\n" + header(tt) + ".subckt tia10\n.ends\nbody line\n.end\n", tmp_path / "run")]


def test_bench_of_one_line_fails(tmp_path, tt):
    bench = tmp_path / "bench.sp"
    bench.write_text("title line only")
    with pytest.raises(SpiceError, match="cannot read the bench or the netlist"):
        run_bench(bench, ROOT / "tests/cases/ideal_tia10.spice", tt, tmp_path / "run")
