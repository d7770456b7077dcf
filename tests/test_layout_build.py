import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def finish(source, target):
    return subprocess.run([PYTHON_EXE, ROOT / "layout/tia10/finish_gds.py", source, target],
                          capture_output=True, text=True)


def draw(folder):
    """Runs the generator in a folder of its own, as the Makefile does from the root."""
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, ROOT / "layout/tia10/tia10.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("content", [None, b"", b"not a gds file\n" * 10])
def test_finish_refuses_bad_input(tmp_path, content):
    source = tmp_path / "in.gds"
    if content is not None:
        source.write_bytes(content)
    target = tmp_path / "out.gds"
    target.write_bytes(b"earlier")
    result = finish(source, target)
    assert result.returncode != 0
    assert "nothing written" in result.stderr
    assert target.read_bytes() == b"earlier"


def params(folder, text):
    path = folder / "build/tia10/params.tcl"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def good_params(views, folder):
    path = folder / "good_params.tcl"
    assert views("params", ROOT / "design/tia10/sizes.toml", path).returncode == 0
    return path.read_text()


def write_lef(folder):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, ROOT / "layout/tia10/write_lef.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def test_generator_draws_the_design(views, tmp_path):
    params(tmp_path, good_params(views, tmp_path))
    result = draw(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build/tia10/magic/tia10.gds").stat().st_size > 0

    # the abstract of what was drawn
    result = finish(tmp_path / "build/tia10/magic/tia10.gds", tmp_path / "build/tia10.gds")
    assert result.returncode == 0, result.stderr
    result = write_lef(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (tmp_path / "build/lef/tia10.lef").read_text().splitlines()
    assert lines[0].startswith("# tia10 abstract, written by layout/tia10/write_lef.tcl")
    pins = sorted(line.split()[1] for line in lines if line.strip().startswith("PIN "))
    assert pins == ["in", "out", "ref", "vdd", "vss"]
    assert "  OBS" in lines


def gds_without_labels(path, cell):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "top = layout.create_cell(sys.argv[2])\n"
              "top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 2))\n"
              "layout.write(sys.argv[1])\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([PYTHON_EXE, "-c", script, path, cell], check=True, timeout=60)


@pytest.mark.parametrize("case, message", [
    ("missing", "build/tia10.gds is missing"),
    ("other cell", "build/tia10.gds has no cell tia10"),
    ("no labels", "build/tia10.gds has no label for port in in cell tia10"),
])
def test_lef_writer_refuses_bad_input(tmp_path, case, message):
    gds = tmp_path / "build/tia10.gds"
    if case == "other cell":
        gds_without_labels(gds, "other")
    elif case == "no labels":
        gds_without_labels(gds, "tia10")
    result = write_lef(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build/lef/tia10.lef").exists()


@pytest.mark.parametrize("change", [
    None,
    ("fingers 20", "fingers 0"),
    ("fingers 20", "fingers 2.5"),
    ("segments 8", ""),
    ("set cf {w 7.16", "set cf {w -7.16"),
    ("set c {w 4.42 l 4.42}", "set c {w 4.42 l 30}"),
])
def test_generator_refuses_bad_params(views, tmp_path, change):
    if change is not None:
        text = good_params(views, tmp_path)
        assert change[0] in text
        params(tmp_path, text.replace(*change, 1))
    result = draw(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "build/tia10/magic/tia10.gds").exists()
