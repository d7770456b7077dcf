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


def test_generator_draws_the_design(views, tmp_path):
    params(tmp_path, good_params(views, tmp_path))
    result = draw(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build/tia10/magic/tia10.gds").stat().st_size > 0


@pytest.mark.parametrize("change", [
    None,
    ("fingers 20", "fingers 0"),
    ("fingers 20", "fingers 2.5"),
    ("segments 8", ""),
    ("set cf {w 5.54", "set cf {w -5.54"),
    ("set c {w 6.32 l 6.32}", "set c {w 6.32 l 30}"),
])
def test_generator_refuses_bad_params(views, tmp_path, change):
    if change is not None:
        text = good_params(views, tmp_path)
        assert change[0] in text
        params(tmp_path, text.replace(*change, 1))
    result = draw(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "build/tia10/magic/tia10.gds").exists()
