import dataclasses
import re
from pathlib import Path

import pytest

from restia import bias, sizes
from restia.sizes import Cmim, Inverter, Rf, SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
DESIGN = ROOT / "design" / "tia10" / "sizes.toml"

# files of tests/cases/sizes and the fault each names
BAD_CASES = [
    ("absent.toml", "cannot read the sizes file (No such file or directory)"),
    ("garbled.toml", "not valid TOML (Expected ']' at the end of a table declaration (at line 21, column 6))"),
    ("missing_key.toml", "stage2.pmos_w is missing"),
    ("negative_width.toml", "stage1.nmos_w must be a positive number of um, not -1.5"),
    ("zero_width.toml", "stage2.diode_w must be a positive number of um, not 0"),
    ("zero_fingers.toml", "replica.fingers must be a whole number of at least 1, not 0"),
    ("zero_segments.toml", "rf.segments must be a whole number of at least 1, not 0"),
    ("float_fingers.toml", "stage3.fingers must be a whole number of at least 1, not 3.0"),
    ("bool_fingers.toml", "stage1.fingers must be a whole number of at least 1, not True"),
    ("unknown_key.toml", "unknown key rf.width"),
    ("unknown_table.toml", "unknown table [stage4]"),
]


def test_design_sizes():
    read = sizes.read(DESIGN)
    assert read.path == DESIGN
    assert read.stage1 == Inverter("stage1", 1.0, 2.0, 4.0, 1.0, 20)
    assert read.replica == Inverter("replica", 1.0, 2.0, 4.0, 1.0, 2)
    assert read.stages == (read.stage1, read.stage2, read.stage3)
    assert [stage.name for stage in read.stages] == ["stage1", "stage2", "stage3"]
    assert read.rf == Rf(8, 0.5, 13.0)
    assert read.c == Cmim(4.42, 4.42)
    assert read.cf == Cmim(7.16, 7.16)
    assert isinstance(read.rf.segments, int) and isinstance(read.stage1.fingers, int)


def test_numbers_keep_their_type():
    # the views repeat the file, so cf.w = 5 stays 5 and not 5.0
    read = sizes.read(CASES / "good.toml")
    assert read.cf == Cmim(5, 5) and type(read.cf.w) is int
    assert type(read.c.w) is float


def test_least_sizes_pass():
    read = sizes.read(CASES / "least.toml")
    assert read.stage1.fingers == 1
    assert read.rf.segments == 1
    assert read.cf.w == 0.001


def test_a_record_is_taken_as_it_is():
    read = sizes.read(DESIGN)
    assert sizes.of(read) is read
    assert sizes.of(DESIGN) == read
    assert sizes.of(str(DESIGN)) == read


def test_records_are_frozen():
    read = sizes.read(DESIGN)
    with pytest.raises(dataclasses.FrozenInstanceError, match=r"^cannot assign to field 'segments'$"):
        read.rf.segments = 2
    with pytest.raises(dataclasses.FrozenInstanceError, match=r"^cannot assign to field 'fingers'$"):
        read.stage1.fingers = 2
    with pytest.raises(dataclasses.FrozenInstanceError, match=r"^cannot assign to field 'cf'$"):
        read.cf = read.c


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_cases(name, message):
    path = CASES / name
    with pytest.raises(SizesError) as caught:
        sizes.read(path)
    assert str(caught.value) == f"{path}: {message}"


# faults made from the design's file, one change at a time

def changed(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def without(tmp_path, group):
    # the table and its keys, up to the next blank line
    text = DESIGN.read_text()
    start = text.index(f"[{group}]\n")
    end = text.find("\n\n", start)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + (text[end + 2:] if end >= 0 else ""))
    return path


@pytest.mark.parametrize("group", ["stage1", "replica", "stage2", "stage3", "rf", "c", "cf"])
def test_each_missing_group(tmp_path, group):
    path = without(tmp_path, group)
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: table \[{group}\] is missing$"):
        sizes.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("fingers = 20", "", "stage1.fingers is missing"),
    ("segments = 8", "", "rf.segments is missing"),
    ("l = 13.0", "", "rf.l is missing"),
    ("nmos_w = 2.0", "nmos_w = \"2.0\"", "stage1.nmos_w must be a positive number of um, not '2.0'"),
    ("w = 0.5", "w = [0.5]", "rf.w must be a positive number of um, not [0.5]"),
    ("l = 1.0", "l = true", "stage1.l must be a positive number of um, not True"),
    ("segments = 8", "segments = false", "rf.segments must be a whole number of at least 1, not False"),
    ("w = 0.5", "w = 0.0", "rf.w must be a positive number of um, not 0.0"),
    ("w = 4.42", "w = 0", "c.w must be a positive number of um, not 0"),
    ("l = 13.0", "l = -13.0", "rf.l must be a positive number of um, not -13.0"),
    ("fingers = 20", "fingers = -20", "stage1.fingers must be a whole number of at least 1, not -20"),
    ("fingers = 20", "fingers = 20.0", "stage1.fingers must be a whole number of at least 1, not 20.0"),
    ("segments = 8", "segments = 2.5", "rf.segments must be a whole number of at least 1, not 2.5"),
    ("w = 7.16", "w = nan", "cf.w must be a positive number of um, not nan"),
    ("w = 7.16", "w = inf", "cf.w must be a positive number of um, not inf"),
    ("diode_w = 1.0", "diode_w = 1.0\nwidth = 1.0", "unknown key stage1.width"),
    ("[cf]", "[stage4]\nl = 1.0\n\n[cf]", "unknown table [stage4]"),
])
def test_bad_values(tmp_path, old, new, message):
    path = changed(tmp_path, old, new)
    with pytest.raises(SizesError) as caught:
        sizes.read(path)
    assert str(caught.value) == f"{path}: {message}"


def test_a_group_that_is_no_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("cf = 7.16\n" + DESIGN.read_text().replace("[cf]", "[other]"))
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: cf must be a table \[cf\], not 7.16$"):
        sizes.read(path)


def test_unknown_top_level_key(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("units = \"um\"\n" + DESIGN.read_text())
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: unknown table \[units\]$"):
        sizes.read(path)


def test_missing_file(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(SizesError) as caught:
        sizes.read(path)
    assert str(caught.value) == f"{path}: cannot read the sizes file (No such file or directory)"


def test_a_folder_is_no_file(tmp_path):
    with pytest.raises(SizesError) as caught:
        sizes.read(tmp_path)
    assert str(caught.value) == f"{tmp_path}: cannot read the sizes file (Is a directory)"


def test_garbled_toml(tmp_path):
    path = changed(tmp_path, "[rf]", "[rf")
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: not valid TOML \("):
        sizes.read(path)


def test_not_utf8(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"[stage1]\nl = 1.0 # \xff\n")
    with pytest.raises(SizesError, match=rf"^{re.escape(str(path))}: cannot read the sizes file \(not UTF-8"):
        sizes.read(path)



def test_bias_keeps_its_inverter():
    assert bias.Inverter is Inverter
