import csv
import re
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


@pytest.mark.parametrize("key, value, held", [
    ("vdd", 1.0804, True), ("vdd", 1.0806, False), ("temp", 85.0004, True), ("temp", 85.0006, False),
])
def test_config_holds_a_point_to_the_mv_and_the_mk(tmp_path, key, value, held):
    text = (ROOT / CASES / "held_corner.toml").read_text()
    old = {"vdd": "vdd = 1.08\n", "temp": "temp = 85\n"}[key]
    assert old in text
    config = tmp_path / "near.toml"
    config.write_text(text.replace(old, f"{key} = {value!r}\n"))
    out = tmp_path / "out.toml"
    result = crossings("config", config, out)
    assert result.returncode == 0, result.stderr
    names = {corner["name"] for corner in corners(out)}
    assert len(names) == (55 if held else 56)
    assert ("x_sf_108_t85_wcs" in names) is not held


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
    assert "sf  bandwidth 10.9 MHz lies within 10 % of min 10; offset -20.01 mV misses min -20" in result.stdout
    assert "fs  offset 18.1 mV lies within 10 % of max 20" in result.stdout
    assert "cold  offset 20.01 mV misses max 20" in result.stdout
    assert "| slow | ss | 1.08 | 85 | wcs | 1.01 (miss) | 15 | 18 |" in markdown
    assert "| peaking_stretch | at most 0.5 | 1.01 | dB | slow | miss |" in markdown
    assert "offset_samples is left out" in markdown
    assert "offset_samples is left out" in result.stderr


def test_table_marks_at_the_limits(tmp_path):
    # a figure exactly at its limit is near, not a miss
    result, markdown, lines = table(tmp_path, "pair.toml", "at_limits.csv")
    marks = {(point, row): line["mark"] for (point, row), line in lines.items()}
    assert marks == {("tt", "peaking"): "near", ("slow", "peaking"): "",
                     ("tt", "bandwidth"): "", ("slow", "bandwidth"): "near",
                     ("tt", "offset"): "near", ("slow", "offset"): "near"}
    assert result.stdout.splitlines() == [
        "tt  peaking 1 dB lies within 10 % of max 1; offset -20 mV lies within 10 % of min -20",
        "slow  bandwidth 10 MHz lies within 10 % of min 10; offset 20 mV lies within 10 % of max 20",
    ]
    assert "| tt | tt | 1.2 | 27 | typ | 1 (near) | 15 | -20 (near) |" in markdown
    assert "| slow | ss | 1.08 | 85 | typ | 0.5 | 10 (near) | 20 (near) |" in markdown


def test_table_first_of_equal_figures_wins(tmp_path):
    # tie.csv lists slow ahead of tt, and offset ties at -5 and 5 on opposite limits
    _, markdown, lines = table(tmp_path, "pair.toml", "tie.csv")
    assert "| peaking | at most 1 | 0.4 | dB | tt |" in markdown
    assert "| bandwidth | at least 10 | 12 | MHz | tt |" in markdown
    assert "| offset | at least -20, at most 20 | 5 | mV | tt |" in markdown
    for row in ("peaking", "bandwidth", "offset"):
        assert [point for point, name in lines if name == row and lines[point, name]["worst"] == "yes"] == ["tt"]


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
    ("pair.toml", "unknown_corner.csv", "line 4: 'fast' is not a corner of"),
    ("pair.toml", "twice.csv", "line 8: a second figure of peaking at slow"),
    ("tt_bandwidth.toml", "worst_first.csv", "line 5: row bandwidth is not run at slow"),
])
def test_table_bad_input(tmp_path, config, values, says):
    markdown, sheet = tmp_path / "table.md", tmp_path / "table.csv"
    result = crossings("table", f"{CASES}/{config}", f"{CASES}/{values}", markdown, "--csv", sheet)
    assert result.returncode == 1
    assert says in result.stderr
    assert not markdown.exists() and not sheet.exists()
    assert result.stdout == ""


# light states of the ac bench

STATE_LOGS = ROOT / CASES / "states"


def state_logs(tmp_path, change=None):
    runs = tmp_path / "ac"
    for corner in ("tt", "slow", "fast"):
        (runs / corner).mkdir(parents=True)
        text = (STATE_LOGS / corner / "run.log").read_text()
        if change:
            text = change(corner, text)
        if text is not None:
            (runs / corner / "run.log").write_text(text)
    return runs


def states(tmp_path, runs):
    markdown, sheet = tmp_path / "states.md", tmp_path / "states.csv"
    result = crossings("states", f"{CASES}/states.toml", runs, markdown, "--csv", sheet)
    return result, markdown, sheet


def worst_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("State", "---"):
            rows[cells[0]] = cells[1:]
    return rows


def test_states_worst_of_each(tmp_path):
    result, markdown, sheet = states(tmp_path, state_logs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["peaking_drawn_2u0 2.76 at slow", "bw_pushed_2u0 9.5 at fast"]
    rows = worst_rows(markdown.read_text())
    assert list(rows) == ["dark", "drawn_0u5", "drawn_1u0", "drawn_1u5", "drawn_2u0",
                          "pushed_0u5", "pushed_1u0", "pushed_1u5", "pushed_2u0"]
    assert rows["drawn_2u0"] == ["2.76 (miss)", "slow", "18.3", "fast"]
    assert rows["pushed_1u5"] == ["0.95 (near)", "fast", "9.9 (miss)", "fast"]
    assert rows["dark"] == ["0.03", "slow", "12.5", "fast"]
    with open(sheet, newline="") as file:
        lines = list(csv.DictReader(file))
    assert len(lines) == 27
    assert {"point": "slow", "state": "drawn_1u5", "peaking_db": "1.36", "bw_mhz": "23.0"} in lines


def swap(first, second, name):
    def change(corner, text):
        other = {first: second, second: first}.get(corner)
        if other is None:
            return text
        mine = [line for line in text.splitlines() if line.startswith(name + " = ")]
        theirs = [line for line in (STATE_LOGS / other / "run.log").read_text().splitlines()
                  if line.startswith(name + " = ")]
        return text.replace(mine[0], theirs[0])
    return change


@pytest.mark.parametrize("kind, name, moved, place", [
    ("peaking", "peaking_drawn_2u0_db", "2.76 (miss)", 0),
    ("bw", "bw_pushed_2u0_mhz", "9.5 (miss)", 2),
])
def test_states_worst_in_both_orders(tmp_path, kind, name, moved, place):
    # the worst figure moves with its corner when two corners swap values
    runs = state_logs(tmp_path / "swapped", swap("slow", "fast", name) if kind == "peaking"
                      else swap("fast", "tt", name))
    result, markdown, _ = states(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    state = name.split("_", 1)[1].rsplit("_", 1)[0]
    row = worst_rows(markdown.read_text())[state]
    assert row[place] == moved
    assert row[place + 1] == ("fast" if kind == "peaking" else "tt")


def replace_at(where, old, new):
    def change(corner, text):
        if corner != where:
            return text
        assert old in text
        return text.replace(old, new)
    return change


@pytest.mark.parametrize("kind, where, old, new, printed, row", [
    ("peaking", "tt", "peaking_drawn_2u0_db = 0\n", "peaking_drawn_2u0_db = 2.76\n",
     "peaking_drawn_2u0 2.76 at tt", ("drawn_2u0", 0, ["2.76 (miss)", "tt"])),
    ("bw", "tt", "bw_pushed_2u0_mhz = 12.6", "bw_pushed_2u0_mhz = 9.5",
     "bw_pushed_2u0 9.5 at tt", ("pushed_2u0", 2, ["9.5 (miss)", "tt"])),
])
def test_states_first_of_equal_corners_wins(tmp_path, kind, where, old, new, printed, row):
    result, markdown, _ = states(tmp_path, state_logs(tmp_path, replace_at(where, old, new)))
    assert result.returncode == 0, result.stderr
    assert printed in result.stdout.splitlines()
    state, place, cells = row
    assert worst_rows(markdown.read_text())[state][place:place + 2] == cells


@pytest.mark.parametrize("where, old, new, printed", [
    # another lit state is the worst, for each kind
    ("fast", "peaking_pushed_0u5_db = 0.1", "peaking_pushed_0u5_db = 3.5",
     ["peaking_pushed_0u5 3.5 at fast", "bw_pushed_2u0 9.5 at fast"]),
    ("slow", "bw_drawn_0u5_mhz = 16.0", "bw_drawn_0u5_mhz = 9.0",
     ["peaking_drawn_2u0 2.76 at slow", "bw_drawn_0u5 9 at slow"]),
    # equal lit states go to the first in the order of the states
    ("fast", "peaking_pushed_0u5_db = 0.1", "peaking_pushed_0u5_db = 2.76",
     ["peaking_drawn_2u0 2.76 at slow", "bw_pushed_2u0 9.5 at fast"]),
    ("slow", "peaking_drawn_0u5_db = 0.06", "peaking_drawn_0u5_db = 2.76",
     ["peaking_drawn_0u5 2.76 at slow", "bw_pushed_2u0 9.5 at fast"]),
    # the dark state is not lit
    ("slow", "peaking_dark_db = 0.03", "peaking_dark_db = 5",
     ["peaking_drawn_2u0 2.76 at slow", "bw_pushed_2u0 9.5 at fast"]),
    ("tt", "bw_dark_mhz = 16.4", "bw_dark_mhz = 5",
     ["peaking_drawn_2u0 2.76 at slow", "bw_pushed_2u0 9.5 at fast"]),
])
def test_states_worst_lit_state(tmp_path, where, old, new, printed):
    result, markdown, _ = states(tmp_path, state_logs(tmp_path, replace_at(where, old, new)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == printed
    text = markdown.read_text()
    peaking_point, bandwidth_point = (line.split()[-1] for line in printed)
    assert f"## Every state at {peaking_point}, the point of the largest lit peaking" in text
    assert f"## Every state at {bandwidth_point}, the point of the least lit bandwidth" in text


@pytest.mark.parametrize("value, expected", [
    ("1", "1 (near)"), ("1.0001", "1.0001 (miss)"), ("0.9001", "0.9001 (near)"), ("0.9", "0.9"),
])
def test_states_peaking_marks_at_the_limit(tmp_path, value, expected):
    def change(corner, text):
        return text.replace("peaking_drawn_2u0_db = 2.76", f"peaking_drawn_2u0_db = {value}")
    result, markdown, _ = states(tmp_path, state_logs(tmp_path, change))
    assert result.returncode == 0, result.stderr
    assert worst_rows(markdown.read_text())["drawn_2u0"][0] == expected


@pytest.mark.parametrize("value, expected", [
    ("10", "10 (near)"), ("9.9999", "9.9999 (miss)"), ("10.99", "10.99 (near)"), ("11", "11"),
])
def test_states_bandwidth_marks_at_the_limit(tmp_path, value, expected):
    def change(corner, text):
        text = text.replace("bw_pushed_2u0_mhz = 10.8", "bw_pushed_2u0_mhz = 12.8")
        return text.replace("bw_pushed_2u0_mhz = 9.5", f"bw_pushed_2u0_mhz = {value}")
    result, markdown, _ = states(tmp_path, state_logs(tmp_path, change))
    assert result.returncode == 0, result.stderr
    assert worst_rows(markdown.read_text())["pushed_2u0"][2] == expected


@pytest.mark.parametrize("change, message", [
    (lambda corner, text: None if corner == "fast" else text, r"fast/run.log: cannot be read"),
    (lambda corner, text: text.replace("bw_drawn_1u0_mhz = 15.2", "bw_drawn_1u0_mhz = 15.2x"),
     r"bw_drawn_1u0_mhz is '15.2x', not a number"),
    (lambda corner, text: text.replace("peaking_dark_db = 0.03", "peaking_dark_db = nan"),
     r"peaking_dark_db is 'nan', not a number"),
    (lambda corner, text: text.replace("peaking_pushed_1u0_db = 0.01\n", "") if corner == "slow" else text,
     r"slow/run.log: no peaking figure of pushed_1u0"),
    (lambda corner, text: "\n".join(line for line in text.splitlines() if "pushed_2u0" not in line)
     if corner == "tt" else text, r"light states .* differ from those at"),
    (lambda corner, text: "Circuit: tia10 ac\n" if corner == "tt" else text, r"no figure of any light state"),
    (lambda corner, text: text + "bw_dark_mhz = 1\n" if corner == "slow" else text, r"bw_dark_mhz is printed twice"),
    (lambda corner, text: text.replace("bw_dark_mhz", "bw_dark_db") if corner == "slow" else text,
     r"bw_dark_db is not in mhz"),
])
def test_states_bad_logs_fail(tmp_path, change, message):
    result, markdown, sheet = states(tmp_path, state_logs(tmp_path, change))
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert "nothing written" in result.stderr
    assert not markdown.exists() and not sheet.exists()


def test_states_need_their_rows(tmp_path):
    config = tmp_path / "rowless.toml"
    config.write_text((ROOT / CASES / "states.toml").read_text().split("[[spec]]")[0])
    result = crossings("states", config, state_logs(tmp_path), tmp_path / "states.md")
    assert result.returncode == 1
    assert "no [[spec]] row judges ac.bw_lit_mhz" in result.stderr or "no [[spec]] row judges ac.peaking_lit_db" in result.stderr
