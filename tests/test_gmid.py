import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from restia import gmid
from restia.cli import main
from restia.gmid import TableError, lookup
from restia.spice import SpiceError, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/gmid"
NMOS = "sg13_lv_nmos"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
FREQUENCY = 1e6


def case(column, **point):
    return lookup(NMOS, "tt", column, folder=CASE, **point)


def rows(path, temp, length, width, vds):
    prefix = f"{temp:g},{length:g},{width:g},{vds:g},"
    return [line for line in Path(path).read_text().splitlines() if line.startswith(prefix)]


def stamp(path):
    return Path(path).read_text().splitlines()[:2]


# rebuild against the committed tables

def test_rebuild_matches_the_committed_tables(tmp_path):
    command = [sys.executable, "-m", "restia", "tables", "--out", tmp_path / "tables", "--work", tmp_path / "work",
               "--jobs", "2", "--corner", "ff", "--temp", "85", "--length", "0.5", "--width", "2", "--vds", "0.9"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    written = [tmp_path / f"tables/{device}_ff.csv" for device in DEVICES]
    assert sorted(result.stdout.splitlines()[:-1]) == [f"wrote {path}" for path in written]
    assert re.fullmatch(r"2 tables in \d+\.\d s", result.stdout.splitlines()[-1])
    assert sorted((tmp_path / "tables").iterdir()) == written

    # the header names the subset's grid and otherwise reads as the committed one, column names included
    subset = {"temp_c": "85", "l_um": "0.5", "w_um": "2", "vds_v": "0.9"}
    for device in DEVICES:
        built, committed = tmp_path / f"tables/{device}_ff.csv", ROOT / f"tables/{device}_ff.csv"
        assert stamp(built)[1] == f"# kit: {gmid.kit_version()}"
        lines = committed.read_text().splitlines()
        header = [line for line in lines if line.startswith("#")]
        expected = [f"# {key}: {subset[key]}" if key in subset else line
                    for line, key in ((line, line[2:].partition(":")[0]) for line in header)]
        expected.append(lines[len(header)])
        assert built.read_text().splitlines()[:len(expected)] == expected
        assert len(rows(built, 85, 0.5, 2, 0.9)) == len(gmid.gate_voltages())
        assert rows(built, 85, 0.5, 2, 0.9) == rows(committed, 85, 0.5, 2, 0.9)


# gate capacitances against an ac run (design review R2)

AC_DECK = """* gate currents of two {width} um fingers of {device} at VGS = VDS = {bias} V
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 dc {drain} ac 0
vg g 0 dc {drain} ac 1
xm1 d g 0 0 {device} w={total}u l=0.13u ng=2
.control
ac lin 1 {frequency} {frequency}
let cgg = -imag(i(vg)) / (2 * pi * {frequency})
print cgg
alter vg ac = 0
alter vd ac = 1
ac lin 1 {frequency} {frequency}
let cgd = imag(i(vg)) / (2 * pi * {frequency})
print cgd
.endc
.end
"""


@pytest.mark.parametrize("device", DEVICES)
def test_gate_capacitances_match_an_ac_run(tmp_path, device):
    # the pmos sits with source and bulk at ground, as in the sweeps
    drain = -0.6 if device.endswith("pmos") else 0.6
    deck = AC_DECK.format(device=device, width=2, total=4, bias=0.6, drain=drain, frequency=FREQUENCY)
    measured = parse_figures(run_deck(deck, tmp_path / "ac"), ("cgg", "cgd"))
    for column in ("cgg", "cgd"):
        table = lookup(device, "tt", column, l=0.13, w=2, vds=0.6, temp=27, vgs=0.6)
        assert measured[column] > 0
        assert table * 4 == pytest.approx(measured[column], rel=0.05, abs=0), column


NOISE_DECK = """* drain noise of two 2 um fingers of sg13_lv_nmos at VGS = VDS = 0.6 V
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 0.6
vg g 0 dc 0.6 ac 1
xm1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
hd out 0 vd 1
.control
noise v(out) vg dec 1 1 1meg
setplot noise1
let at_1hz = onoise_spectrum[0]^2
let at_1meg = onoise_spectrum[6]^2
print at_1hz at_1meg
.endc
.end
"""


def test_noise_columns_match_a_noise_run(tmp_path):
    # the drain current noise is sfl / f + sid, so sfl is the flicker noise at 1 Hz
    measured = parse_figures(run_deck(NOISE_DECK, tmp_path / "noise"), ("at_1hz", "at_1meg"))
    sid, sfl = (4 * lookup(NMOS, "tt", column, l=0.13, w=2, vds=0.6, temp=27, vgs=0.6)
                for column in ("sid", "sfl"))
    assert sfl + sid == pytest.approx(measured["at_1hz"], rel=0.01, abs=0)
    assert sfl / 1e6 + sid == pytest.approx(measured["at_1meg"], rel=0.01, abs=0)


# interpolation on the closed-form case

def test_a_grid_point_reads_back_exactly():
    assert case("id", l=0.5, w=1, vds=0.9, temp=85, vgs=0.4) == pytest.approx(1.1e-5, rel=1e-6, abs=0)
    assert case("gmid", l=0.5, w=1, vds=0.9, temp=85, vgs=0.4) == pytest.approx(4.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("column, value", [
    ("id", 9.35e-6), ("gm", 4.488e-5), ("gds", 0.55e-6), ("cgg", 2.725e-15), ("sid", 1.4e-24), ("sfl", 1.4e-17),
])
def test_columns_read_back_in_si_units(column, value):
    assert case(column, l=0.5, w=4, vds=0.9, temp=85, vgs=0.4) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("column, low, high", [("id", 9e-6, 16e-6), ("gmid", 20 / 3, 5)])
def test_vgs_between_two_points(column, low, high):
    # id rises and gm/ID falls from 0.2 to 0.3 V
    value = case(column, l=0.13, w=1, vds=0.3, temp=27, vgs=0.23)
    assert value == pytest.approx(0.7 * low + 0.3 * high, rel=1e-6, abs=0)
    assert min(low, high) < value < max(low, high)


def cgg(l, w, vds, temp, vgs):
    return 1e-15 * (0.95 + 2 * l + vgs + 0.001 * temp + 0.1 * vds + 0.05 * w)


def gds(l, w, vds, temp, vgs):
    return 1e-6 * (4.1 - 2 * l - vgs - 0.01 * temp - vds - 0.1 * w)


@pytest.mark.parametrize("name, low, high", [("l", 0.13, 0.5), ("w", 1, 4), ("vds", 0.3, 0.9), ("temp", 27, 85)])
@pytest.mark.parametrize("column, form", [("cgg", cgg), ("gds", gds)])
def test_between_two_neighbours(name, low, high, column, form):
    # cgg rises and gds falls in every coordinate, and 30 % of the way tells the neighbours apart
    point = dict(l=0.13, w=1, vds=0.3, temp=27, vgs=0.2)
    point[name] = low + 0.3 * (high - low)
    value = case(column, **point)
    ends = [form(**(point | {name: end})) for end in (low, high)]
    assert value == pytest.approx(0.7 * ends[0] + 0.3 * ends[1], rel=1e-6, abs=0)
    assert min(ends) < value < max(ends)


def test_gmid_is_inverted_on_each_neighbour():
    # gm/ID = 8 lies at 0.16 V for L = 0.13 um and at 0.2 V for 0.5 um
    assert case("vgs", l=0.13, w=1, vds=0.3, temp=27, gmid=8) == pytest.approx(0.16, rel=1e-6, abs=0)
    assert case("vgs", l=0.5, w=1, vds=0.3, temp=27, gmid=8) == pytest.approx(0.2, rel=1e-6, abs=0)
    value = case("cgg", l=0.241, w=1, vds=0.3, temp=27, gmid=8)
    expected = 0.7 * cgg(0.13, 1, 0.3, 27, 0.16) + 0.3 * cgg(0.5, 1, 0.3, 27, 0.2)
    assert value == pytest.approx(expected, rel=1e-6, abs=0)


def test_gmid_and_vgs_agree():
    vgs = case("vgs", l=0.13, w=2.5, vds=0.9, temp=85, gmid=12.5)
    assert case("gmid", l=0.13, w=2.5, vds=0.9, temp=85, vgs=vgs) == pytest.approx(12.5, rel=1e-6, abs=0)


# bad input

@pytest.mark.parametrize("point, named", [
    (dict(l=0.5001), "L = 0.5001"),
    (dict(l=0.1299), "L = 0.1299"),
    (dict(w=4.001), "finger width w = 4.001"),
    (dict(w=0.999), "finger width w = 0.999"),
    (dict(vds=0.9001), "VDS = 0.9001"),
    (dict(vds=0.2999), "VDS = 0.2999"),
    (dict(temp=26.9), "temperature = 26.9"),
    (dict(temp=85.1), "temperature = 85.1"),
    (dict(l=0.5 + 1e-8), "L = 0.5 um is outside"),
    (dict(l=0.13 - 1e-8), "L = 0.13 um is outside"),
    (dict(vgs=0.4001), "VGS = 0.4001"),
    (dict(vgs=-0.0001), "VGS = -0.0001"),
    (dict(gmid=20.001), "gm/ID = 20.001"),
    (dict(gmid=3.999), "gm/ID = 3.999"),
    (dict(l=float("nan")), "L = nan"),
    (dict(w=float("nan")), "finger width w = nan"),
])
def test_outside_the_table(point, named):
    point = dict(l=0.13, w=1, vds=0.3, temp=27) | point
    if "vgs" not in point:
        point.setdefault("gmid", 10)
    with pytest.raises(TableError, match=named):
        case("cgg", **point)


def test_limits_of_the_table_are_inside():
    assert case("cgg", l=0.5, w=4, vds=0.9, temp=85, vgs=0.4) == pytest.approx(cgg(0.5, 4, 0.9, 85, 0.4), rel=1e-6, abs=0)
    assert case("cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0) == pytest.approx(cgg(0.13, 1, 0.3, 27, 0), rel=1e-6, abs=0)
    assert case("vgs", l=0.13, w=1, vds=0.3, temp=27, gmid=20) == pytest.approx(0)
    assert case("vgs", l=0.13, w=1, vds=0.3, temp=27, gmid=4) == pytest.approx(0.4, rel=1e-6, abs=0)


@pytest.mark.parametrize("l", [0.5 + 1e-10, 0.13 - 1e-10])
def test_a_part_in_a_billion_past_the_grid_is_on_it(l):
    # a coordinate within 1e-9 of the grid's span of its end reads the end
    end = 0.5 if l > 0.3 else 0.13
    assert case("cgg", l=l, w=1, vds=0.3, temp=27, vgs=0.2) == pytest.approx(cgg(end, 1, 0.3, 27, 0.2), rel=1e-9, abs=0)


def curve_of(ratios):
    # id of 1 and gm equal to the wanted gm/ID, in the table's columns
    curve = np.zeros((len(ratios), len(gmid.COLUMNS)))
    curve[:, gmid.COLUMNS.index("id")] = 1.0
    curve[:, gmid.COLUMNS.index("gm")] = ratios
    return curve


def inverse(ratios, value):
    table = gmid.Table("nokit.csv", {}, None, None, None, None, np.arange(len(ratios)) * 0.1, None)
    return table.inverse(curve_of(ratios), value, "the stand-in")


@pytest.mark.parametrize("ratios, value, weights", [
    # gm/ID rises in weak inversion to 20 /V, then falls; 13 /V also lies on the rising part
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 13.0, [(3, 1 / 6), (4, 5 / 6)]),
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 12.0, [(4, 1.0)]),
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 20.0, [(2, 1.0)]),
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 8.0, [(5, 1.0)]),
    # a flat step ends the rise; only the strictly falling tail is searched
    ([20.0, 18.0, 18.0, 14.0, 8.0], 16.0, [(2, 0.5), (3, 0.5)]),
])
def test_gmid_is_inverted_on_the_falling_tail(ratios, value, weights):
    found = inverse(ratios, value)
    assert [index for index, _ in found] == [index for index, _ in weights]
    assert [weight for _, weight in found] == pytest.approx([weight for _, weight in weights], rel=1e-12, abs=0)


@pytest.mark.parametrize("ratios, value, bounds", [
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 20.001, "8 to 20"),
    ([10.0, 15.0, 20.0, 18.0, 12.0, 8.0], 7.999, "8 to 20"),
    # 19 /V lies on the first fall, but a rise follows it, so the tail starts at 13 /V
    ([20.0, 18.0, 12.0, 13.0, 9.0], 19.0, "9 to 13"),
    # a flat step ends the rise too, so the tail starts after it
    ([20.0, 18.0, 18.0, 14.0, 8.0], 19.0, "8 to 18"),
])
def test_gmid_off_the_falling_tail_fails(ratios, value, bounds):
    named = re.escape(f"gm/ID = {value:g} /V is outside the table at the stand-in ({bounds} /V)")
    with pytest.raises(TableError, match=named):
        inverse(ratios, value)


def test_gmid_outside_one_neighbour_only():
    # 22 /V is within L = 0.5 um but above the top of L = 0.13 um
    with pytest.raises(TableError, match=r"gm/ID = 22 .*L = 0.13 um, w = 1 um"):
        case("cgg", l=0.3, w=1, vds=0.3, temp=27, gmid=22)


@pytest.mark.parametrize("device, corner, column, named", [
    ("sg13_lv_nmos", "typical", "cgg", "corner 'typical'"),
    ("sg13_hv_nmos", "tt", "cgg", "device 'sg13_hv_nmos'"),
    ("sg13_lv_nmos", "tt", "cgb", "column 'cgb'"),
])
def test_unknown_names(device, corner, column, named):
    with pytest.raises(TableError, match=named):
        lookup(device, corner, column, l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=CASE)


def test_one_of_gmid_and_vgs():
    with pytest.raises(TableError, match="exactly one"):
        case("cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, gmid=8)


def garbled(tmp_path, change):
    lines = (CASE / "sg13_lv_nmos_tt.csv").read_text().splitlines()
    (tmp_path / "sg13_lv_nmos_tt.csv").write_text("\n".join(change(lines)) + "\n")
    return tmp_path


def with_field(lines, column, text):
    # line 14 is the row at temp 27, l 0.13, w 1, vds 0.3, vgs 0.1
    fields = lines[13].split(",")
    fields[(gmid.KEYS + gmid.COLUMNS).index(column)] = text
    return lines[:13] + [",".join(fields)] + lines[14:]


def with_header(lines, key, text):
    return [f"# {key}: {text}" if line.startswith(f"# {key}:") else line for line in lines]


@pytest.mark.parametrize("change, named", [
    (lambda lines: with_field(lines, "cgd", "0.3x"), r"line 14: '0.3x' in column cgd"),
    (lambda lines: with_field(lines, "sid", ""), r"line 14: '' in column sid"),
    (lambda lines: with_field(lines, "sid", "inf"), r"line 14: 'inf' in column sid"),
    (lambda lines: with_field(lines, "w", "4"), r"line 14 is not at temp 27, l 0.13, w 1, vds 0.3, vgs 0.1"),
    (lambda lines: [line.rsplit(",", 1)[0] if not line.startswith("#") else line for line in lines],
     "column sfl is missing"),
    (lambda lines: [line.replace(",w,", ",") if line.startswith("temp,") else line for line in lines],
     "column w is missing"),
    (lambda lines: lines[:-4], "76 of 80 rows, the file is truncated"),
    (lambda lines: lines[:-1] + [",".join(lines[-1].split(",")[:5])], r"line 92 has 5 fields"),
    (lambda lines: [line for line in lines if not line.startswith("# l_um")], "header line l_um is missing"),
    (lambda lines: [line for line in lines if not line.startswith("# w_um")], "header line w_um is missing"),
    (lambda lines: with_header(lines, "w_um", "1 x"), "header line w_um is not a list of numbers"),
    (lambda lines: with_header(lines, "w_um", "4 1"), "header line w_um is not a rising list"),
    (lambda lines: with_header(lines, "w_um", "1 2"), r"line 23 is not at temp 27, l 0.13, w 2, vds 0.3, vgs 0"),
    (lambda lines: with_header(lines, "units", "temp C, l um, vds V, vgs V, id A/um"), "header line units is not"),
    (lambda lines: lines[:13] + lines[14:] + [lines[13]],
     r"line 14 is not at temp 27, l 0.13, w 1, vds 0.3, vgs 0.1"),
    (lambda lines: [line.replace("sg13_lv_nmos", "sg13_lv_pmos") for line in lines], "holds 'sg13_lv_pmos'"),
])
def test_garbled_tables(tmp_path, change, named):
    folder = garbled(tmp_path, change)
    with pytest.raises(TableError, match=named) as raised:
        lookup(NMOS, "tt", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=folder)
    assert "sg13_lv_nmos_tt.csv" in str(raised.value)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=r"no table of sg13_lv_nmos at corner ss: .*sg13_lv_nmos_ss.csv is missing"):
        lookup(NMOS, "ss", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=tmp_path)


# sweeps and the kit's version

def test_kit_version_cannot_be_read(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="version cannot be read"):
        gmid.kit_version()
    (tmp_path / "ihp-sg13g2/CHANGELOG.md").write_text("# Changelog\n\nno entries\n")
    with pytest.raises(TableError, match=r"no '## \[version\]' entry"):
        gmid.kit_version()
    (tmp_path / "ihp-sg13g2/CHANGELOG.md").write_text("# Changelog\n\n## [1.2.3] - 2025-01-02\n")
    assert gmid.kit_version() == "ihp-sg13g2 [1.2.3] - 2025-01-02"


def sweep_file(tmp_path, change=lambda lines: lines):
    names = ["v-sweep"] + [f"@n.xm1.nsg13_lv_nmos[{name}]" for name in gmid.OPERATING_POINT]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:e}" for value in [vgs] + [1e-6] * len(gmid.OPERATING_POINT))
              for vgs in gmid.gate_voltages()]
    path = tmp_path / "sweep0.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, named", [
    (lambda lines: lines[:-1], "55 points, not 56"),
    (lambda lines: lines[:3] + [lines[3].replace("1.000000e-06", "nan", 1)] + lines[4:],
     "line 4 holds a value that is not finite"),
    (lambda lines: lines[:3] + [lines[3].replace("1.000000e-06", "x", 1)] + lines[4:],
     "line 4 is not a row of numbers"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "line 4 has 11 values, not 12"),
    (lambda lines: lines[:3] + [lines[3] + " 1.000000e-06"] + lines[4:], "line 4 has 13 values, not 12"),
    (lambda lines: lines[:3] + [lines[3].replace("4.800000e-02", "5.000000e-02")] + lines[4:], "line 4 is at 0.05"),
    (lambda lines: [lines[0].replace("[sfl]", "[sid]")] + lines[1:], "does not name the swept vectors"),
    (lambda lines: [lines[0].replace("xm1", "xm2")] + lines[1:], "does not name the swept vectors"),
])
def test_garbled_sweeps(tmp_path, change, named):
    assert len(gmid.read_sweep(sweep_file(tmp_path), NMOS)) == len(gmid.gate_voltages())
    with pytest.raises(SpiceError, match=named):
        gmid.read_sweep(sweep_file(tmp_path, change), NMOS)


def test_missing_sweep(tmp_path):
    with pytest.raises(SpiceError, match="sweep0.txt: cannot be read"):
        gmid.read_sweep(tmp_path / "sweep0.txt", NMOS)


@pytest.mark.parametrize("option, named", [("--length", "L 0.3 not among"), ("--width", "finger width 0.3 not among")])
def test_subset_off_the_grid(tmp_path, capsys, option, named):
    assert main(["tables", "--out", str(tmp_path), option, "0.3"]) == 1
    assert named in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
