import csv
import subprocess
import sys
import tomllib
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/crossings"
RANGES = product(("tt", "ss", "ff", "sf", "fs"), (1.08, 1.32), (-40, 85), ("typ", "wcs", "bcs"))
PRODUCT = {(process, vdd, temp, passives, passives) for process, vdd, temp, passives in RANGES}


def crossings(*arguments):
    command = [sys.executable, str(ROOT / "tools" / "crossings.py"), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def corners(*paths):
    found = []
    for path in paths:
        found += tomllib.loads((ROOT / path).read_text()).get("corner", [])
    return found


def key(corner):
    return (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"), corner.get("cap", "typ"))


def table(tmp_path, config, values):
    markdown, sheet = tmp_path / "table.md", tmp_path / "table.csv"
    result = crossings("table", f"{CASES}/{config}", f"{CASES}/{values}", markdown, "--csv", sheet)
    assert result.returncode == 0, result.stderr
    with open(sheet, newline="") as file:
        lines = {(line["point"], line["row"]): line for line in csv.DictReader(file)}
    return result, markdown.read_text(), lines


# config

def test_config_of_the_locked_corners(tmp_path):
    out = tmp_path / "limits.toml"
    assert crossings("config", "signoff/tia10.limits.toml", out).returncode == 0
    added = corners(out)
    assert len(added) == 56
    assert {key(corner) for corner in added} == PRODUCT - {key(corner) for corner in corners("signoff/tia10.limits.toml")}


def test_config_of_the_project_passes_validate(tmp_path):
    out = tmp_path / "tia10.toml"
    result = crossings("config", "signoff/tia10.toml", out)
    assert result.returncode == 0, result.stderr

    config = tomllib.loads(out.read_text())
    assert config["include"] == "signoff/tia10.toml"
    assert config["name"] == "tia10-crossings"
    held = {key(corner) for corner in corners("signoff/tia10.limits.toml", "signoff/tia10.toml")}
    added = {corner["name"]: corner for corner in config["corner"]}
    assert {key(corner) for corner in added.values()} == PRODUCT - held
    assert len(added) == len(PRODUCT - held)
    assert added["x_fs_132_m40_bcs"] == {"name": "x_fs_132_m40_bcs", "process": "fs", "vdd": 1.32, "temp": -40,
                                         "res": "bcs", "cap": "bcs", "params": {"cpd": 50e-12, "cload": 100e-15}}

    validate = subprocess.run(["signoff", "validate", str(out)], cwd=ROOT, capture_output=True, text=True,
                              timeout=120)
    assert validate.returncode == 0, validate.stdout + validate.stderr


def test_config_skips_a_held_point(tmp_path):
    out = tmp_path / "held.toml"
    assert crossings("config", f"{CASES}/held_corner.toml", out).returncode == 0
    names = {corner["name"] for corner in corners(out)}
    assert len(names) == 55
    assert "x_sf_108_t85_wcs" not in names
    assert "x_sf_108_t85_bcs" in names


@pytest.mark.parametrize("config, says", [
    ("absent.toml", "absent.toml: cannot be read"),
    ("garbled.toml", "garbled.toml: not valid TOML"),
    ("lost_include.toml", "absent.limits.toml, included by"),
    ("no_tt.toml", "no_tt.toml: no corner named tt"),
])
def test_config_bad_input(tmp_path, config, says):
    out = tmp_path / "out.toml"
    result = crossings("config", f"{CASES}/{config}", out)
    assert result.returncode == 1
    assert says in result.stderr
    assert not out.exists()


# table

def test_table_marks(tmp_path):
    result, markdown, lines = table(tmp_path, "marks.toml", "marks.csv")
    expected = {
        "peaking": {"tt": "", "slow": "miss", "fast": "near", "sf": "", "fs": "", "cold": "", "hot": ""},
        "bandwidth": {"tt": "", "slow": "", "fast": "miss", "sf": "near", "fs": "", "cold": "", "hot": ""},
        "offset": {"tt": "near", "slow": "", "fast": "", "sf": "miss", "fs": "near", "cold": "miss", "hot": ""},
    }
    for row, marks in expected.items():
        assert {point: lines[point, row]["mark"] for point in marks} == marks, row

    # a missed stretch row keeps no point
    assert lines["hot", "peaking_stretch"]["mark"] == "miss"
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["tt", "slow", "fast", "sf", "fs", "cold"]
    assert "slow  peaking 1.01 dB misses max 1" in result.stdout
    assert "tt  offset -18.1 mV lies within 10 % of min -20" in result.stdout
    assert "| slow | ss | 1.08 | 85 | wcs | 1.01 (miss) | 15 | 18 |" in markdown
    assert "| peaking_stretch | at most 0.5 | 1.01 | dB | slow | miss |" in markdown
    assert "offset_samples is left out" in markdown
    assert "offset_samples is left out" in result.stderr


@pytest.mark.parametrize("values, where", [("worst_first.csv", "tt"), ("worst_last.csv", "slow")])
def test_table_worst(tmp_path, values, where):
    _, markdown, lines = table(tmp_path, "pair.toml", values)
    assert f"| peaking | at most 1 | 0.4 | dB | {where} |" in markdown
    assert f"| bandwidth | at least 10 | 12 | MHz | {where} |" in markdown
    assert f"| offset | at least -20, at most 20 | -5 | mV | {where} |" in markdown
    for row in ("peaking", "bandwidth", "offset"):
        assert [point for point, name in lines if name == row and lines[point, name]["worst"] == "yes"] == [where]


@pytest.mark.parametrize("config, values, says", [
    ("pair.toml", "absent.csv", "absent.csv: cannot be read"),
    ("absent.toml", "worst_first.csv", "absent.toml: cannot be read"),
    ("pair.toml", "garbled.csv", "garbled.csv, line 3: 3 fields"),
    ("pair.toml", "not_a_number.csv", "bandwidth at slow is '12 MHz', not a number"),
    ("pair.toml", "nan.csv", "bandwidth at slow is 'nan', not a number"),
    ("pair.toml", "lacking_row.csv", "row bandwidth has no figure at corner slow"),
    ("pair.toml", "unknown_row.csv", "row gain is not a [[spec]] row"),
])
def test_table_bad_input(tmp_path, config, values, says):
    markdown, sheet = tmp_path / "table.md", tmp_path / "table.csv"
    result = crossings("table", f"{CASES}/{config}", f"{CASES}/{values}", markdown, "--csv", sheet)
    assert result.returncode == 1
    assert says in result.stderr
    assert not markdown.exists() and not sheet.exists()
    assert result.stdout == ""
