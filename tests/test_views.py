import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "sizes"

BAD_SIZES = [
    ("absent.toml", None),
    ("garbled.toml", None),
    ("missing_key.toml", "stage2.pmos_w"),
    ("negative_width.toml", "stage1.nmos_w"),
    ("zero_fingers.toml", "replica.fingers"),
    ("float_fingers.toml", "stage3.fingers"),
    ("unknown_key.toml", "rf.width"),
    ("unknown_table.toml", "stage4"),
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
    if key:
        assert key in result.stderr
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
