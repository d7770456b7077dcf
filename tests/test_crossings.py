import csv
import importlib.util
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

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)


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


def test_config_reads_back_every_field(tmp_path):
    # tt's params differ from those of the other corners, and ss_mixed holds no point because its res and cap differ
    out = tmp_path / "params.toml"
    result = crossings("config", f"{CASES}/params.toml", out)
    assert result.returncode == 0, result.stderr
    assert result.stderr == f"crossings: 59 points written to {out}\n"
    text = out.read_text()
    assert text.splitlines()[:3] == [f"# written by tools/crossings.py from {CASES}/params.toml",
                                     f'include = "{CASES}/params.toml"', 'name = "params-crossings"']

    config = tomllib.loads(text)
    added = config["corner"]
    expected = [(process, vdd, temp, passives) for process, vdd, temp, passives
                in product(("tt", "ss", "ff", "sf", "fs"), (1.08, 1.32), (-40, 85), ("typ", "wcs", "bcs"))
                if (process, vdd, temp, passives) != ("ff", 1.32, -40, "bcs")]
    assert len(added) == 59
    for corner, (process, vdd, temp, passives) in zip(added, expected):
        name = f"x_{process}_{round(vdd * 100)}_{'m' if temp < 0 else 't'}{abs(temp)}_{passives}"
        written = {"name": name, "process": process, "vdd": vdd, "temp": temp,
                   "params": {"cpd": 40e-12, "cload": 80e-15}}
        if passives != "typ":
            written.update(res=passives, cap=passives)
        assert corner == written
    assert {"x_ss_108_t85_wcs", "x_ss_108_t85_bcs"} <= {corner["name"] for corner in added}


def test_config_without_params_writes_none(tmp_path):
    out = tmp_path / "pair.toml"
    assert crossings("config", f"{CASES}/pair.toml", out).returncode == 0
    added = corners(out)
    assert len(added) == 59
    assert "x_ss_108_t85_typ" not in {corner["name"] for corner in added}
    assert added[0] == {"name": "x_tt_108_m40_typ", "process": "tt", "vdd": 1.08, "temp": -40}
    assert added[-1] == {"name": "x_fs_132_t85_bcs", "process": "fs", "vdd": 1.32, "temp": 85,
                         "res": "bcs", "cap": "bcs"}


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


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nprocess = "tt"\nvdd = 1.2\ntemp = 27', r"^{path}: a \[\[corner\]\] has no name$"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27', r"^{path}: corner tt has no process$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.2"\ntemp = 27', r"^{path}: corner tt has no number for vdd$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = true', r"^{path}: corner tt has no number for temp$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = 3',
     r"^{path}: corner tt has res = 3, not a name$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = 3',
     r"^{path}: corner tt has params that are not a table$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
     '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.08\ntemp = 85', r"^{path}: corner tt is defined twice$"),
    ('corner = "tt"', r"^{path}: corner must be written as \[\[corner\]\] tables$"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
     '[[corner]]\nname = "x_tt_108_m40_typ"\nprocess = "ss"\nvdd = 1.08\ntemp = -40',
     r"^{path}: corner x_tt_108_m40_typ exists but is not the point it names$"),
    ('include = 3', r"^{path}: include must be a path or a list of paths$"),
    ('include = ["{path}"]', r"^{path}: includes {path}, which includes {path} again$"),
])
def test_config_garbled(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(text.replace("{path}", str(path)))
    with pytest.raises(tool.CrossingsError, match=message.replace("{path}", re.escape(str(path)))):
        tool.crossings_config(path)


def test_config_include_loop(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text(f'include = "{second}"\n')
    second.write_text(f'include = "{first}"\n')
    with pytest.raises(tool.CrossingsError,
                       match=f"^{re.escape(str(second))}: includes {re.escape(str(first))}, which includes "
                             f"{re.escape(str(second))} again$"):
        tool.crossings_config(first)


def test_config_not_text(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00name")
    with pytest.raises(tool.CrossingsError, match=f"^{re.escape(str(path))}: not text$"):
        tool.crossings_config(path)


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


def test_table_reads_back_every_column(tmp_path):
    result, markdown, _ = table(tmp_path, "sheet.toml", "sheet.csv")
    assert markdown.splitlines() == [
        f"# Crossings of {CASES}/sheet.toml",
        "",
        f"Written by tools/crossings.py from {CASES}/sheet.csv, which holds 3 corners. A figure marked (miss) "
        "is past its limit, and one marked (near) lies within 10 % of it.",
        "",
        "| Point | Process | VDD (V) | Temp (°C) | Passives | bandwidth (MHz) | gain | offset (mV) |",
        "|---|---|---|---|---|---|---|---|",
        "| tt | tt | 1.2 | 27 | typ | 10.5 (near) | 45.5 | 3.1 |",
        "| slow | ss | 1.08 | 85 | res wcs, cap bcs | 14.2 | 44.1 | -4.4 |",
        "| fast | ff | 1.32 | -40 | bcs | 97.495 | 52.25 | 7.7 |",
        "",
        "## Worst figures",
        "",
        "| Row | Limit | Worst | Unit | Where | Mark |",
        "|---|---|---|---|---|---|",
        "| bandwidth | at least 10 | 10.5 | MHz | tt | near |",
        "| gain | at least 40 | 44.1 |  | slow |  |",
        "| offset | at least -20, at most 20 | 7.7 | mV | fast |  |",
        "",
        "## Points to keep",
        "",
        "- tt: bandwidth 10.5 MHz lies within 10 % of min 10",
        "",
        "## Stretch rows",
        "",
        "Stretch rows gate nothing, so their marks keep no point.",
        "",
        "| Row | Limit | Worst | Unit | Where | Mark |",
        "|---|---|---|---|---|---|",
        "| peaking_stretch | at most 0.5 | 0.62 | dB | slow | miss |",
        "| settling_stretch | at most 5 | no figure | ns |  |  |",
        "| area | at most 20000 | 3373.6 | um2 | the bounding box of dut |  |",
        "",
        "## Rows left out",
        "",
        "- wire_length is left out because route.wire_um is measured once on the layout.",
        "- offset_samples is left out because it runs 30 mismatch samples at the typical corner only.",
    ]

    # the csv keeps the text of each figure, and the unit of the figure where its row has none
    with open(tmp_path / "table.csv", newline="") as file:
        sheet = list(csv.reader(file))
    assert sheet == [
        ["point", "process", "vdd", "temp", "passives", "row", "stretch", "value", "unit", "limit", "mark",
         "worst", "keep"],
        ["tt", "tt", "1.2", "27", "typ", "bandwidth", "no", "10.5", "MHz", "at least 10", "near", "yes", "yes"],
        ["slow", "ss", "1.08", "85", "res wcs, cap bcs", "bandwidth", "no", "14.2", "MHz", "at least 10", "", "no",
         "no"],
        ["fast", "ff", "1.32", "-40", "bcs", "bandwidth", "no", "97.4953", "MHz", "at least 10", "", "no", "no"],
        ["tt", "tt", "1.2", "27", "typ", "gain", "no", "45.5", "dB", "at least 40", "", "no", "yes"],
        ["slow", "ss", "1.08", "85", "res wcs, cap bcs", "gain", "no", "44.1", "dB", "at least 40", "", "yes", "no"],
        ["fast", "ff", "1.32", "-40", "bcs", "gain", "no", "52.25", "dB", "at least 40", "", "no", "no"],
        ["tt", "tt", "1.2", "27", "typ", "offset", "no", "3.1", "mV", "at least -20, at most 20", "", "no", "yes"],
        ["slow", "ss", "1.08", "85", "res wcs, cap bcs", "offset", "no", "-4.4", "mV", "at least -20, at most 20", "",
         "no", "no"],
        ["fast", "ff", "1.32", "-40", "bcs", "offset", "no", "7.7", "mV", "at least -20, at most 20", "", "yes",
         "no"],
        ["tt", "tt", "1.2", "27", "typ", "peaking_stretch", "yes", "0.3", "dB", "at most 0.5", "", "no", "yes"],
        ["slow", "ss", "1.08", "85", "res wcs, cap bcs", "peaking_stretch", "yes", "0.62", "dB", "at most 0.5", "miss",
         "yes", "no"],
        ["fast", "ff", "1.32", "-40", "bcs", "peaking_stretch", "yes", "0.41", "dB", "at most 0.5", "", "no", "no"],
        ["the bounding box of dut", "", "", "", "", "area", "yes", "3373.6", "um2", "at most 20000", "", "yes", ""],
    ]

    assert result.stdout == "tt  bandwidth 10.5 MHz lies within 10 % of min 10\n"
    assert result.stderr.splitlines() == [
        "crossings: wire_length is left out because route.wire_um is measured once on the layout.",
        "crossings: offset_samples is left out because it runs 30 mismatch samples at the typical corner only.",
        f"crossings: points to keep: 1, table in {tmp_path / 'table.md'}",
    ]


def test_table_keeps_only_points_with_a_mark(tmp_path):
    # slow misses only the stretch row, which gates nothing
    _, markdown, lines = table(tmp_path, "sheet.toml", "sheet.csv")
    assert lines["slow", "peaking_stretch"]["mark"] == "miss"
    assert {point: lines[point, row]["keep"] for point in ("tt", "slow", "fast")
            for row in ("bandwidth", "peaking_stretch")} == {"tt": "yes", "slow": "no", "fast": "no"}
    assert [line for line in markdown.splitlines() if line.startswith("- ") and ":" in line] == [
        "- tt: bandwidth 10.5 MHz lies within 10 % of min 10"]


def test_table_without_a_point_to_keep(tmp_path):
    result, markdown, lines = table(tmp_path, "pair.toml", "worst_first.csv")
    assert "## Points to keep\n\nNo point misses a row or lies within 10 % of a limit.\n" in markdown
    assert "## Stretch rows" not in markdown and "## Rows left out" not in markdown
    assert {line["keep"] for line in lines.values()} == {"no"}
    assert result.stdout == ""
    assert result.stderr.endswith(f"crossings: points to keep: 0, table in {tmp_path / 'table.md'}\n")


# a limit of 0 has no band of 10 % around it, so only the figure exactly at it can be near
@pytest.mark.parametrize("point, row, mark", [
    ("tt", "headroom", "near"),
    ("below", "headroom", "miss"),
    ("above", "headroom", ""),
    ("tt", "overshoot", "near"),
    ("below", "overshoot", ""),
    ("above", "overshoot", "miss"),
])
def test_table_marks_at_a_limit_of_zero(tmp_path, point, row, mark):
    result, markdown, lines = table(tmp_path, "zero.toml", "zero.csv")
    assert lines[point, row]["mark"] == mark
    assert "| headroom | at least 0 | -0.001 | mV | below | miss |" in markdown
    assert "| overshoot | at most 0.0 | 0.001 | % | above | miss |" in markdown
    assert "below  headroom -0.001 mV misses min 0" in result.stdout.splitlines()
    assert "above  overshoot 0.001 % misses max 0.0" in result.stdout.splitlines()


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
    ("pair.toml", "other_unit.csv", "line 5: row bandwidth is in kHz, but in MHz in tests/cases/crossings/pair.toml"),
    ("sheet.toml", "other_unit_samples.csv",
     "line 15: row offset_samples is in V, but in mV in tests/cases/crossings/sheet.toml"),
])
def test_table_bad_input(tmp_path, config, values, says):
    markdown, sheet = tmp_path / "table.md", tmp_path / "table.csv"
    result = crossings("table", f"{CASES}/{config}", f"{CASES}/{values}", markdown, "--csv", sheet)
    assert result.returncode == 1
    assert says in result.stderr
    assert not markdown.exists() and not sheet.exists()
    assert result.stdout == ""


@pytest.mark.parametrize("changed", [None, "noise"])
def test_table_of_the_project_in_the_units_of_its_rows(tmp_path, monkeypatch, changed):
    # a figure of every row at tt, in its row's own unit as signoff writes it, or one row in pA
    monkeypatch.chdir(ROOT)
    config = tmp_path / "tia10.toml"
    assert crossings("config", "signoff/tia10.toml", config).returncode == 0
    files = tool.read_config("signoff/tia10.toml")
    rows = tool.read_rows(files, tool.read_corners(files))
    values = tmp_path / "values.csv"
    lines = [",".join(tool.VALUES_HEADER)]
    for row in rows.values():
        where = f'"tt, 3sigma of {row.samples} samples"' if row.kind == "sampled" else "tt"
        lines.append(f"{row.name},{where},1,{'pA' if row.name == changed else row.unit},layout")
    values.write_text("\n".join(lines) + "\n")
    result = crossings("table", config, values, tmp_path / "table.md")
    if changed is None:
        assert result.returncode == 0, result.stderr
        assert "| Point | Process | VDD (V) | Temp (°C) | Passives | transimpedance (dBOhm) | bandwidth (MHz) |" in (
            tmp_path / "table.md").read_text()
    else:
        number = next(index for index, line in enumerate(lines, start=1) if line.startswith("noise,"))
        assert result.returncode == 1
        assert f"line {number}: row noise is in pA, but in nA in {config}; nothing written" in result.stderr
        assert not (tmp_path / "table.md").exists()


@pytest.mark.parametrize("content, message", [
    (b"", r": the first line is not row,where,value,unit,netlist$"),
    (b"row,where,value,unit\npeaking,tt,0.2,dB\n", r": the first line is not row,where,value,unit,netlist$"),
    (b"row,where,value,unit,netlist\npeaking,tt,0.2,dB,layout,extra\n", r", line 2: 6 fields, not 5$"),
    (b'row,where,value,unit,netlist\npeaking,tt,"0.2"x,dB,layout\n', r": not a readable CSV file \("),
    (b"row,where,value,unit,netlist\npeaking,tt,0.\xb5,dB,layout\n", r": not a readable CSV file \("),
    (b"row,where,value,unit,netlist\npeaking,tt,,dB,layout\n", r", line 2: peaking at tt is '', not a number$"),
    (b"row,where,value,unit,netlist\npeaking,tt,-inf,dB,layout\n", r", line 2: peaking at tt is '-inf', not a number$"),
])
def test_values_garbled(tmp_path, content, message):
    path = tmp_path / "values.csv"
    path.write_bytes(content)
    with pytest.raises(tool.CrossingsError, match="^" + re.escape(str(path)) + message):
        tool.read_values(path)


def test_table_needs_a_row_at_every_corner(tmp_path):
    config = tmp_path / "stretch_only.toml"
    config.write_text((ROOT / CASES / "pair.toml").read_text().replace('unit = "', 'stretch = true\nunit = "'))
    with pytest.raises(tool.CrossingsError, match=f"^{re.escape(str(config))}: no \\[\\[spec\\]\\] row is judged "
                                                  "at every corner$"):
        tool.crossings_table(config, ROOT / CASES / "worst_first.csv")


def test_table_needs_a_figure_at_some_corner(tmp_path):
    values = tmp_path / "samples_only.csv"
    values.write_text('row,where,value,unit,netlist\noffset_samples,"tt, 3sigma of 30 samples",-3.4,mV,layout\n')
    with pytest.raises(tool.CrossingsError, match=f"^{re.escape(str(values))}: no figure at any corner of "):
        tool.crossings_table(ROOT / CASES / "marks.toml", values)


def test_table_writes_nothing_when_a_file_cannot_be_written(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    markdown, sheet = tmp_path / "table.md", blocker / "table.csv"
    result = crossings("table", f"{CASES}/pair.toml", f"{CASES}/worst_first.csv", markdown, "--csv", sheet)
    assert result.returncode == 1
    assert re.search(r"file.*: cannot be written \(.+\); nothing written$", result.stderr.strip()), result.stderr
    assert not markdown.exists()
    assert list(tmp_path.iterdir()) == [blocker]


# rows

ROW_BASE = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[bench]]
name = "ac"
deck = "benches/ac.sp"
"""


def rows_of(text, earlier=None):
    config = tomllib.loads(ROW_BASE)
    config.update(tomllib.loads(text))
    files = ([("limits.toml", tomllib.loads(earlier))] if earlier else []) + [("rows.toml", config)]
    return tool.read_rows(files, tool.read_corners(files))


PEAKING = '[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmax = 1\n'


@pytest.mark.parametrize("text, message", [
    ('spec = {name = "peaking", figure = "ac.peaking_db", max = 1}',
     r"^rows\.toml: spec must be written as \[\[spec\]\] tables$"),
    ('bench = "ac"', r"^rows\.toml: bench must be written as \[\[bench\]\] tables$"),
    ('[[spec]]\nfigure = "ac.peaking_db"\nmax = 1', r"^rows\.toml: a \[\[spec\]\] row has no name$"),
    ('[[spec]]\nname = ""\nfigure = "ac.peaking_db"\nmax = 1', r"^rows\.toml: a \[\[spec\]\] row has no name$"),
    ('[[spec]]\nname = 3\nfigure = "ac.peaking_db"\nmax = 1', r"^rows\.toml: a \[\[spec\]\] row has no name$"),
    (PEAKING + PEAKING, r"^rows\.toml: row peaking is defined twice$"),
    ('[[spec]]\nname = "peaking"\nmax = 1',
     r"^rows\.toml: row peaking has no figure of the form BENCH\.NAME$"),
    ('[[spec]]\nname = "peaking"\nfigure = "peaking_db"\nmax = 1',
     r"^rows\.toml: row peaking has no figure of the form BENCH\.NAME$"),
    ('[[spec]]\nname = "peaking"\nfigure = ["ac.peaking_db"]\nmax = 1',
     r"^rows\.toml: row peaking has no figure of the form BENCH\.NAME$"),
    ('[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmax = "1"',
     r"^rows\.toml: row peaking has max = '1', not a number$"),
    ('[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmin = true',
     r"^rows\.toml: row peaking has min = True, not a number$"),
    ('[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nunit = "dB"',
     r"^rows\.toml: row peaking has neither min nor max$"),
    (PEAKING + 'corners = "tt"', r"^rows\.toml: row peaking has corners 'tt', not a list of its corners$"),
    (PEAKING + 'corners = ["tt", "fast"]',
     r"^rows\.toml: row peaking has corners \['tt', 'fast'\], not a list of its corners$"),
    (PEAKING + 'at = [1e-6, 2e-6]', r"^rows\.toml: row peaking sweeps 'at', whose figures have no single corner$"),
    ('[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmax = nan',
     r"^rows\.toml: row peaking has max = nan, not a number$"),
    ('[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmin = -inf',
     r"^rows\.toml: row peaking has min = -inf, not a number$"),
])
def test_rows_bad_input(text, message):
    with pytest.raises(tool.CrossingsError, match=message):
        rows_of(text)


def test_rows_defined_twice_across_files():
    with pytest.raises(tool.CrossingsError, match=r"^rows\.toml: row peaking is defined twice$"):
        rows_of(PEAKING, earlier=PEAKING)


@pytest.mark.parametrize("text, kind", [
    (PEAKING, "corner"),
    (PEAKING + 'corners = ["slow"]', "corner"),
    (PEAKING + "samples = 30\nat = [1e-6, 2e-6]", "sampled"),
    (PEAKING + "stretch = true\nat = [1e-6, 2e-6]", "stretch"),
    (PEAKING + 'stretch = "yes"', "corner"),
    ('[[spec]]\nname = "peaking"\nfigure = "dut.peaking_db"\nmax = 1\nat = [1e-6, 2e-6]', "layout"),
])
def test_rows_kind(text, kind):
    assert rows_of(text)["peaking"].kind == kind


def test_rows_read_back():
    rows = rows_of('[[spec]]\nname = "offset"\nfigure = "ac.offset_mv"\nmin = -20\nmax = 25.5\nunit = "mV"\n'
                   'corners = ["slow"]\n\n[[spec]]\nname = "headroom"\nfigure = "ac.headroom_mv"\nmin = 0\n'
                   'samples = 30')
    offset, headroom = rows["offset"], rows["headroom"]
    assert (offset.name, offset.figure, offset.unit, offset.low, offset.high, offset.kind, offset.corners,
            offset.samples) == ("offset", "ac.offset_mv", "mV", -20, 25.5, "corner", ["slow"], None)
    assert (headroom.low, headroom.high, headroom.unit, headroom.kind, headroom.samples) == (0, None, "", "sampled", 30)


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
    assert {"point": "slow", "state": "drawn_1u5", "peaking_db": "1.36", "bw_mhz": "23.0", "zt_dbohm": "98.31"} in lines


def every_state(text):
    # the three-column tables under each "Every state at" heading
    tables, heading = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:]
            tables[heading] = {}
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if heading and line.startswith("|") and len(cells) == 3 and cells[0] not in ("State", "---"):
            tables[heading][cells[0]] = cells[1:]
    return tables


def test_states_read_back(tmp_path):
    runs = state_logs(tmp_path)
    result, markdown, sheet = states(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    assert result.stderr == f"crossings: light states in {markdown}\n"
    text = markdown.read_text()
    assert text.splitlines()[:3] == [
        f"# Light states of {CASES}/states.toml", "",
        f"Written by tools/crossings.py from the ac bench's run logs under {runs}, at 3 corners. Peaking is judged "
        "against the row peaking_lit (at most 1 dB) and bandwidth against bandwidth_lit (at least 10 MHz). drawn "
        "states draw the photocurrent out of in and raise out, pushed states push it into in and lower out."]
    assert "| State | Peaking, largest (dB) | Where | Bandwidth, least (MHz) | Where |" in text
    assert worst_rows(text) == {
        "dark": ["0.03", "slow", "12.5", "fast"],
        "drawn_0u5": ["0.06", "slow", "13.9", "fast"],
        "drawn_1u0": ["0.46", "slow", "15.2", "fast"],
        "drawn_1u5": ["1.36 (miss)", "slow", "16.8", "fast"],
        "drawn_2u0": ["2.76 (miss)", "slow", "18.3", "fast"],
        "pushed_0u5": ["0.1", "fast", "11.2", "fast"],
        "pushed_1u0": ["0.3", "fast", "10.4 (near)", "fast"],
        "pushed_1u5": ["0.95 (near)", "fast", "9.9 (miss)", "fast"],
        "pushed_2u0": ["0.7", "fast", "9.5 (miss)", "fast"],
    }

    # every state at the point of each worst lit figure, peaking first
    tables = every_state(text)
    assert "| State | Peaking (dB) | Bandwidth (MHz) |" in text
    assert tables["Every state at slow, the point of the largest lit peaking"] == {
        "dark": ["0.03", "14.1"], "drawn_0u5": ["0.06", "16"], "drawn_1u0": ["0.46", "19.5"],
        "drawn_1u5": ["1.36 (miss)", "23"], "drawn_2u0": ["2.76 (miss)", "27.5"], "pushed_0u5": ["0.02", "13"],
        "pushed_1u0": ["0.01", "12.1"], "pushed_1u5": ["0", "11.4"], "pushed_2u0": ["0", "10.8 (near)"],
    }
    assert tables["Every state at fast, the point of the least lit bandwidth"] == {
        "dark": ["0", "12.5"], "drawn_0u5": ["0", "13.9"], "drawn_1u0": ["0.01", "15.2"],
        "drawn_1u5": ["0.02", "16.8"], "drawn_2u0": ["0.04", "18.3"], "pushed_0u5": ["0.1", "11.2"],
        "pushed_1u0": ["0.3", "10.4 (near)"], "pushed_1u5": ["0.95 (near)", "9.9 (miss)"],
        "pushed_2u0": ["0.7", "9.5 (miss)"],
    }

    # the csv keeps the printed text of each figure, point by point in the order of the corners
    with open(sheet, newline="") as file:
        lines = list(csv.reader(file))
    assert lines[0] == ["point", "state", "peaking_db", "bw_mhz", "zt_dbohm"]
    order = ["dark", "drawn_0u5", "drawn_1u0", "drawn_1u5", "drawn_2u0",
             "pushed_0u5", "pushed_1u0", "pushed_1u5", "pushed_2u0"]
    assert [line[:2] for line in lines[1:]] == [[point, state] for point in ("tt", "slow", "fast") for state in order]
    assert [line[:4] for line in lines[10:19]] == [
        ["slow", "dark", "0.03", "14.1"], ["slow", "drawn_0u5", "0.06", "16.0"], ["slow", "drawn_1u0", "0.46", "19.5"],
        ["slow", "drawn_1u5", "1.36", "23.0"], ["slow", "drawn_2u0", "2.76", "27.5"],
        ["slow", "pushed_0u5", "0.02", "13.0"], ["slow", "pushed_1u0", "0.01", "12.1"],
        ["slow", "pushed_1u5", "0", "11.4"], ["slow", "pushed_2u0", "0", "10.8"],
    ]
    assert {line[4] for line in lines[1:]} == {"98.31"}


def test_states_in_the_dark_only(tmp_path):
    # without a lit state there is no lit worst, so neither every-state table nor printed line
    def dark(corner, text):
        return "\n".join(line for line in text.splitlines() if "_dark_" in line) + "\n"
    result, markdown, sheet = states(tmp_path, state_logs(tmp_path, dark))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    text = markdown.read_text()
    assert "## Every state" not in text
    assert worst_rows(text) == {"dark": ["0.03", "slow", "12.5", "fast"]}
    with open(sheet, newline="") as file:
        assert list(csv.reader(file))[1:] == [["tt", "dark", "0", "16.4", "98.31"],
                                              ["slow", "dark", "0.03", "14.1", "98.31"],
                                              ["fast", "dark", "0", "12.5", "98.31"]]


def test_states_keep_each_transimpedance_in_its_own_place(tmp_path):
    def lower(corner, text):
        return text.replace("zt_drawn_1u5_dbohm = 98.31", "zt_drawn_1u5_dbohm = 97.12") if corner == "slow" else text
    result, _, sheet = states(tmp_path, state_logs(tmp_path, lower))
    assert result.returncode == 0, result.stderr
    with open(sheet, newline="") as file:
        lines = list(csv.DictReader(file))
    lowered = [(line["point"], line["state"]) for line in lines if line["zt_dbohm"] == "97.12"]
    assert lowered == [("slow", "drawn_1u5")]


def test_states_without_a_transimpedance_fail(tmp_path):
    def drop(corner, text):
        return text.replace("zt_pushed_1u0_dbohm = 98.31\n", "") if corner == "fast" else text
    result, markdown, sheet = states(tmp_path, state_logs(tmp_path, drop))
    assert result.returncode != 0
    assert "fast/run.log: no zt figure of pushed_1u0" in result.stderr
    assert not markdown.exists() and not sheet.exists()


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


def test_states_log_not_text(tmp_path):
    runs = state_logs(tmp_path)
    (runs / "slow" / "run.log").write_bytes(b"bw_dark_mhz = \xb5\n")
    result, markdown, sheet = states(tmp_path, runs)
    assert result.returncode == 1
    assert result.stderr == f"crossings: {runs / 'slow' / 'run.log'}: not text; nothing written\n"
    assert not markdown.exists() and not sheet.exists()


def test_states_need_their_rows(tmp_path):
    config = tmp_path / "rowless.toml"
    config.write_text((ROOT / CASES / "states.toml").read_text().split("[[spec]]")[0])
    result = crossings("states", config, state_logs(tmp_path), tmp_path / "states.md")
    assert result.returncode == 1
    assert "no [[spec]] row judges ac.bw_lit_mhz" in result.stderr or "no [[spec]] row judges ac.peaking_lit_db" in result.stderr
