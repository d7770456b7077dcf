import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "sizes"

# the reader's own faults are tested in test_sizes.py; these show that the tool stops on them
BAD_SIZES = [
    ("absent.toml", "cannot read the sizes file"),
    ("garbled.toml", "not valid TOML"),
    ("missing_key.toml", "stage2.pmos_w is missing"),
    ("zero_fingers.toml", "replica.fingers must be a whole number of at least 1, not 0"),
    ("unknown_table.toml", "unknown table [stage4]"),
]


def read_back(path, sizes):
    # tclsh reads every dict back, so the file is checked as Tcl and not as text
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    script = f"source {{{path}}}\n"
    for group, table in sizes.items():
        for key in table:
            script += f'puts "{group} {key} [dict get ${group} {key}]"\n'
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return [line.split() for line in result.stdout.splitlines()]


def test_params_writes_every_group_as_a_dict(views, tmp_path):
    output = tmp_path / "build" / "params.tcl"
    result = views("params", SIZES / "good.toml", output)
    assert result.returncode == 0, result.stderr

    sizes = tomllib.loads((SIZES / "good.toml").read_text())
    rows = read_back(output, sizes)
    assert len(rows) == sum(len(table) for table in sizes.values())
    for group, key, value in rows:
        expected = sizes[group][key]
        if key in ("fingers", "segments"):
            assert value == str(expected), f"{group}.{key}"
        else:
            assert float(value) == expected, f"{group}.{key}"


def test_least_sizes_pass(views, tmp_path):
    # one finger, one segment and a width of 1 nm sit just inside the bounds
    sizes = tomllib.loads((SIZES / "least.toml").read_text())
    result = views("params", SIZES / "least.toml", tmp_path / "params.tcl")
    assert result.returncode == 0, result.stderr
    rows = read_back(tmp_path / "params.tcl", sizes)
    assert ["stage1", "fingers", "1"] in rows
    assert ["rf", "segments", "1"] in rows
    assert ["cf", "w", "0.001"] in rows

    result = views("schematic", SIZES / "least.toml", tmp_path / "tia10.sch")
    assert result.returncode == 0, result.stderr
    schematic = (tmp_path / "tia10.sch").read_text()
    assert "{name=R1 " in schematic and "{name=R2 " not in schematic


def test_params_accepts_the_design_sizes(views, tmp_path):
    result = views("params", ROOT / "design" / "tia10" / "sizes.toml", tmp_path / "params.tcl")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("mode, suffix", [("params", "tcl"), ("schematic", "sch")])
@pytest.mark.parametrize("name, key", BAD_SIZES)
def test_bad_sizes_write_nothing(views, tmp_path, mode, suffix, name, key):
    sizes = SIZES / name
    output = tmp_path / "build" / f"tia10.{suffix}"
    result = views(mode, sizes, output)
    assert result.returncode != 0
    assert str(sizes) in result.stderr
    assert key in result.stderr, result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("name, key", BAD_SIZES)
def test_bad_sizes_leave_an_existing_output(views, tmp_path, name, key):
    output = tmp_path / "params.tcl"
    output.write_text("set stage1 {fingers 1}\n")
    result = views("params", SIZES / name, output)
    assert result.returncode != 0
    assert output.read_text() == "set stage1 {fingers 1}\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["params.tcl"]


def test_committed_schematic_follows_the_sizes(views, tmp_path):
    # a clean clone gives sizes.toml and tia10.sch the same time, so make may not rewrite it
    output = tmp_path / "tia10.sch"
    result = views("schematic", ROOT / "design" / "tia10" / "sizes.toml", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / "design" / "tia10" / "tia10.sch").read_text()


def test_params_repeat_the_numbers_of_the_file(views, tmp_path):
    # groups and keys in the reader's order, numbers as the file writes them: cf.w = 5 stays 5
    result = views("params", SIZES / "good.toml", tmp_path / "params.tcl")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "params.tcl").read_text() == (
        "# written by tools/tia10_views.py from design/tia10/sizes.toml\n"
        "set stage1 {l 0.5 nmos_w 1.5 pmos_w 3.0 diode_w 0.75 fingers 24}\n"
        "set replica {l 0.5 nmos_w 1.5 pmos_w 3.0 diode_w 0.75 fingers 6}\n"
        "set stage2 {l 0.5 nmos_w 1.5 pmos_w 3.0 diode_w 0.75 fingers 5}\n"
        "set stage3 {l 0.5 nmos_w 1.5 pmos_w 3.0 diode_w 0.75 fingers 3}\n"
        "set rf {segments 10 w 0.6 l 30.0}\n"
        "set c {w 10.0 l 12.5}\n"
        "set cf {w 5 l 5}\n")
