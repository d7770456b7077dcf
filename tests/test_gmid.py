import gzip
import math
import re
import subprocess
import sys
import tomllib
import itertools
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


def text(path):
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as packed:
            return packed.read()
    return path.read_text()


def rows(path, temp, length, width, vds):
    prefix = f"{temp:g},{length:g},{width:g},{vds:g},"
    return [line for line in text(path).splitlines() if line.startswith(prefix)]


def stamp(path):
    return text(path).splitlines()[:2]


# rebuild against the committed tables

def test_rebuild_matches_the_committed_tables(tmp_path):
    command = [sys.executable, "-m", "restia", "tables", "--out", tmp_path / "tables", "--work", tmp_path / "work",
               "--jobs", "2", "--corner", "ff", "--temp", "85", "--length", "0.5", "--width", "2", "--vds", "0.6"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    written = [path for device in DEVICES for path in (gmid.table_path(tmp_path / "tables", device, "ff"),
                                                       gmid.fingers_path(tmp_path / "tables", device, "ff"))]
    assert sorted(result.stdout.splitlines()[:-1]) == sorted(f"wrote {path}" for path in written)
    assert re.fullmatch(r"4 files in \d+\.\d s", result.stdout.splitlines()[-1])
    assert sorted((tmp_path / "tables").iterdir()) == sorted(written)

    # the header names the subset's grid and otherwise reads as the committed one, column names included
    subset = {"temp_c": "85", "l_um": "0.5", "w_um": "2", "vds_v": "0.6"}
    for device in DEVICES:
        for name in (gmid.table_path, gmid.fingers_path):
            built, committed = name(tmp_path / "tables", device, "ff"), name(ROOT / "tables", device, "ff")
            assert stamp(built)[1] == f"# kit: {gmid.kit_version()}"
            lines = text(committed).splitlines()
            header = [line for line in lines if line.startswith("#")]
            expected = [f"# {key}: {subset[key]}" if key in subset else line
                        for line, key in ((line, line[2:].partition(":")[0]) for line in header)]
            expected.append(lines[len(header)])
            assert text(built).splitlines()[:len(expected)] == expected
            assert rows(built, 85, 0.5, 2, 0.6) == rows(committed, 85, 0.5, 2, 0.6)
        assert len(rows(gmid.table_path(tmp_path / "tables", device, "ff"), 85, 0.5, 2, 0.6)) == len(gmid.GATE_VOLTAGES)


def test_committed_tables_reach_the_supply_and_stay_small():
    # vdd's +10 % on the drain axis, and a few MB in all
    for device, corner in itertools.product(DEVICES, gmid.CORNERS):
        table = gmid.load(device, corner)
        assert table.drain_voltages[-1] >= 1.32 and table.gate[-1] >= 1.32
        assert np.max(np.diff(table.drain_voltages[table.drain_voltages <= 0.72])) <= 0.06 + 1e-9
    size = sum(path.stat().st_size for path in (ROOT / "tables").iterdir())
    assert size < 5e6


# capacitances against an ac run (design review R2 and B6)

AC_DECK = """* terminal currents of {fingers} fingers of {device}, {width} um each, at VGS = VDS = {bias} V
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 dc {drain} ac 0
vg g 0 dc {drain} ac 1
xm1 d g 0 0 {device} w={total}u l=0.13u ng={fingers}
.control
op
let rg = @n.xm1.n{device}[rg]
let gm = @n.xm1.n{device}[gm]
print rg gm
ac lin 1 {frequency} {frequency}
let cgg = -imag(i(vg)) / (2 * pi * {frequency})
let cdg = imag(i(vd)) / (2 * pi * {frequency})
print cgg cdg
alter vg ac = 0
alter vd ac = 1
ac lin 1 {frequency} {frequency}
let cgd = imag(i(vg)) / (2 * pi * {frequency})
let cdd = -imag(i(vd)) / (2 * pi * {frequency})
print cgd cdd
.endc
.end
"""


@pytest.mark.parametrize("fingers", [2, 3])
@pytest.mark.parametrize("device", DEVICES)
def test_capacitances_match_an_ac_run(tmp_path, device, fingers):
    # the pmos sits with source and bulk at ground, as in the sweeps; the drain row's own capacitance
    # holds the junction, which the tables keep apart in cdb
    drain = -0.6 if device.endswith("pmos") else 0.6
    deck = AC_DECK.format(device=device, width=2, total=2 * fingers, fingers=fingers, bias=0.6, drain=drain,
                          frequency=FREQUENCY)
    measured = parse_figures(run_deck(deck, tmp_path / "ac"), ("rg", "gm", "cgg", "cgd", "cdg", "cdd"))
    point = dict(l=0.13, w=2, vds=0.6, temp=27, vgs=0.6, fingers=fingers)
    table = {column: lookup(device, "tt", column, **point) * 2 * fingers for column in gmid.COLUMNS}
    table["cdd"] += table["cdb"]
    # the kit's gate resistance delays the gate, and the lagging gm current reads as gm rg cgg more cdg
    table["cdg"] += measured["gm"] * measured["rg"] * table["cgg"]
    for column in ("cgg", "cgd", "cdg", "cdd"):
        assert measured[column] > 0
        assert table[column] == pytest.approx(measured[column], rel=0.02, abs=0), column
    # the drain row is not reciprocal by far more than the bound, so a table with cdg = cgd fails here
    assert measured["cdg"] > 1.1 * measured["cgd"]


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


# the lookup against ngspice off the grid, at tia10's operating points (design review R36 to R38)

POINTS = tomllib.loads((CASE / "points.toml").read_text())["point"]
# about three times the largest error of a run at these points, so that a finger-count term 0.5 % off fails
# on cdd or on an odd count's cdb
BOUNDS = {"id": 0.0012, "gm": 0.0012, "gds": 0.003, "cgg": 0.004, "cgd": 0.0013, "cdg": 0.004, "cdd": 0.0009,
          "cdb": 0.0006}
ODD_CDB = 0.0009


def operating_points(group, corner, temp, folder):
    """Each point's table columns from ngspice's operating point of one instance at that bias."""
    lines = [f"* off-grid points at mos_{corner}, {temp:g} C", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp:g}"]
    for index, point in enumerate(group):
        sign = -1 if point["device"].endswith("pmos") else 1
        lines += [f"vg{index} g{index} 0 {sign * point['vgs']:g}", f"vd{index} d{index} 0 {sign * point['vds']:g}",
                  f"xm{index} d{index} g{index} 0 0 {point['device']} w={point['w'] * point['fingers']:g}u "
                  f"l={point['l']:g}u ng={point['fingers']}"]
    lines += [".control", "op"]
    names = []
    for index, point in enumerate(group):
        for value in gmid.OPERATING_POINT:
            names.append(f"p{index}_{value}")
            lines += [f"let {names[-1]} = @n.xm{index}.n{point['device']}[{value}]", f"echo {names[-1]} = $&{names[-1]}"]
    figures = parse_figures(run_deck("\n".join(lines + [".endc", ".end", ""]), folder), names)
    return [dict(zip(gmid.COLUMNS, gmid.table_rows([figures[f"p{index}_{value}"] for value in gmid.OPERATING_POINT],
                                                   point["w"] * point["fingers"])))
            for index, point in enumerate(group)]


def test_points_cover_what_the_tables_must_hold():
    assert {point["l"] for point in POINTS} == {0.5, 1.0, 2.0}
    assert {point["fingers"] % 2 for point in POINTS} == {0, 1}
    assert all(point["vds"] not in gmid.DRAIN_VOLTAGES for point in POINTS)


def test_lookup_holds_ngspice_off_the_grid(tmp_path):
    key = lambda point: (point["corner"], point["temp"])
    errors = []
    for (corner, temp), group in itertools.groupby(sorted(POINTS, key=key), key=key):
        group = list(group)
        for point, simulated in zip(group, operating_points(group, corner, temp, tmp_path / f"{corner}{temp}")):
            for column, bound in BOUNDS.items():
                if column == "cdb" and point["fingers"] % 2:
                    bound = ODD_CDB
                found = lookup(point["device"], corner, column, l=point["l"], w=point["w"], vds=point["vds"],
                               temp=temp, vgs=point["vgs"], fingers=point["fingers"])
                error = abs(found / simulated[column] - 1)
                if error > bound:
                    errors.append(f"{point['name']}: {column} {found:.4g} against {simulated[column]:.4g}, "
                                  f"{100 * error:.3f} % over {100 * bound:g} %")
    assert not errors


# interpolation on the closed-form case

sys.path.insert(0, str(CASE))
import make_case  # noqa: E402


def exact(column, temp=27, l=0.13, w=1, vds=0.3, vgs=0.2):
    return make_case.value(column, temp, l, w, vds, vgs)


@pytest.mark.parametrize("column", gmid.COLUMNS)
def test_a_grid_point_reads_back_in_si_units(column):
    point = dict(temp=85, l=0.5, w=4, vds=0.7, vgs=0.3)
    assert case(column, **point) == pytest.approx(exact(column, **point), rel=1e-9, abs=0)


@pytest.mark.parametrize("column", gmid.COLUMNS)
@pytest.mark.parametrize("vds, vgs", [(0.61, 0.237), (0.3, 0.05), (0.89, 0.399), (0.42, 0.4)])
def test_between_grid_points_the_logarithm_is_bicubic(column, vds, vgs):
    # the case's logarithms are cubics in both voltages, which the spline holds exactly
    point = dict(temp=27, l=0.13, w=4, vds=vds, vgs=vgs)
    assert case(column, **point) == pytest.approx(exact(column, **point), rel=1e-9, abs=0)


def test_the_lookup_is_not_the_bilinear_mean():
    # sfl bends most in the case: at the middle of four grid points their mean lies 0.5 % off the curve
    corners = [exact("sfl", vds=vds, vgs=vgs) for vds in (0.3, 0.5) for vgs in (0.2, 0.3)]
    middle = case("sfl", temp=27, l=0.13, w=1, vds=0.4, vgs=0.25)
    assert middle == pytest.approx(exact("sfl", vds=0.4, vgs=0.25), rel=1e-9, abs=0)
    assert abs(sum(corners) / 4 / middle - 1) > 0.004


@pytest.mark.parametrize("temp", [40, 84])
def test_linear_between_two_temperatures(temp):
    share = (temp - 27) / 58
    expected = (1 - share) * exact("cgg", temp=27) + share * exact("cgg", temp=85)
    assert case("cgg", temp=temp, l=0.13, w=1, vds=0.3, vgs=0.2) == pytest.approx(expected, rel=1e-9, abs=0)
    assert exact("cgg", temp=27) < case("cgg", temp=temp, l=0.13, w=1, vds=0.3, vgs=0.2) < exact("cgg", temp=85)


@pytest.mark.parametrize("ratio", [19.9, 12.5, 8, 7.4])
def test_gmid_is_inverted(ratio):
    # gm/ID is 20 exp(-2.5 vgs) in the case
    vgs = math.log(20 / ratio) / 2.5
    assert case("vgs", l=0.5, w=1, vds=0.55, temp=27, gmid=ratio) == pytest.approx(vgs, rel=1e-9, abs=1e-12)
    assert case("gmid", l=0.5, w=1, vds=0.55, temp=27, vgs=vgs) == pytest.approx(ratio, rel=1e-9, abs=0)
    assert case("cdd", l=0.5, w=1, vds=0.55, temp=27, gmid=ratio) == pytest.approx(
        exact("cdd", l=0.5, vds=0.55, vgs=vgs), rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio", [20.01, 7.35])
def test_gmid_outside_the_curve(ratio):
    with pytest.raises(TableError, match=rf"gm/ID = {ratio:g} /V is outside the table at L = 0.13 um, w = 1 um, "
                                         rf"VDS = 0.3 V, 27 C \(7.358 to 20 /V\)"):
        case("cgg", l=0.13, w=1, vds=0.3, temp=27, gmid=ratio)


# finger counts (design review R37, R38)

def term(column, fingers, temp, vds=0.55, l=0.5):
    overlap = make_case.overlap(temp, l, 1, vds)
    junction = make_case.junction(temp, l, 1, vds)
    base = exact(column, temp=temp, l=l, vds=vds)
    if column in ("cgd", "cdg", "cdd"):
        return base + overlap * (2 / fingers - 1)
    if column == "cgg":
        return base + 2 * overlap * (2 / fingers - 1)
    if column == "cdb" and fingers % 2:
        return base * (1 + junction / fingers)
    return base


@pytest.mark.parametrize("temp", [27, 85, 70])
@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 20, 21])
@pytest.mark.parametrize("column", gmid.COLUMNS)
def test_finger_counts(column, fingers, temp):
    # the case's overlap and junction rise with temperature, and between 27 and 85 C the lookup is
    # linear in the finger terms as in the rest
    share = (temp - 27) / 58
    expected = (1 - share) * term(column, fingers, 27) + share * term(column, fingers, 85)
    found = case(column, l=0.5, w=1, vds=0.55, temp=temp, vgs=0.2, fingers=fingers)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("temp, junction", [(27, 0.8275), (85, 0.8855)])
def test_odd_and_even_finger_counts_differ_in_the_junction_only(temp, junction):
    three, four = (case("cdb", l=0.5, w=1, vds=0.55, temp=temp, vgs=0.2, fingers=count) for count in (3, 4))
    assert four == pytest.approx(exact("cdb", temp=temp, l=0.5, vds=0.55), rel=1e-9, abs=0)
    assert three / four == pytest.approx(1 + junction / 3, rel=1e-9, abs=0)
    assert case("cgd", l=0.5, w=1, vds=0.55, temp=temp, vgs=0.2, fingers=20) < exact("cgd", temp=temp, l=0.5,
                                                                                      vds=0.55)


@pytest.mark.parametrize("fingers", [0, -2, 2.0, True, None])
def test_finger_count_must_be_whole(fingers):
    with pytest.raises(TableError, match="finger count of"):
        case("cgg", l=0.5, w=1, vds=0.55, temp=27, vgs=0.2, fingers=fingers)


# the finger-count terms of a sweep

def columns(**values):
    row = np.ones((3, len(gmid.COLUMNS)))
    for column, column_values in values.items():
        row[:, gmid.COLUMNS.index(column)] = column_values
    return row


# a stand-in sweep of three gate voltages whose one finger has 0.1 more overlap and a junction ratio of 0.8
TWO = dict(cgg=[2, 3, 4], cgd=[1, 2, 3], cdg=[1, 1.5, 2], cdd=[1, 2, 2], cdb=[1, 1, 1])
ONE = dict(cgg=[2.2, 3.2, 4.2], cgd=[1.1, 2.1, 3.1], cdg=[1.1, 1.6, 2.1], cdd=[1.1, 2.1, 2.1], cdb=[1.8, 1.8, 1.8])


@pytest.mark.parametrize("change", [
    {},
    # 0.95 % off at one gate voltage, either way
    dict(cgd=[1.10095, 2.1, 3.1]),
    dict(cdd=[1.1, 2.09905, 2.1]),
    dict(cdb=[1.8, 1.8076, 1.8]),
    dict(cdb=[1.8, 1.8, 1.7924]),
])
def test_finger_terms_of_a_sweep(change):
    overlap, junction = gmid.finger_terms(columns(**TWO), columns(**(ONE | change)), "the stand-in")
    assert overlap == pytest.approx(0.1, rel=1e-12, abs=0)
    assert junction == pytest.approx(0.8, rel=1e-12, abs=0)


@pytest.mark.parametrize("change, named", [
    # 1.05 % and 2 % off at one gate voltage, either way
    (dict(cgd=[1.10105, 2.1, 3.1]), "overlap of one finger beyond two moves with bias"),
    (dict(cdd=[1.1, 2.09895, 2.1]), "overlap of one finger beyond two moves with bias"),
    (dict(cgd=[1.102, 2.1, 3.1]), "overlap of one finger beyond two moves with bias"),
    (dict(cdd=[1.1, 2.098, 2.1]), "overlap of one finger beyond two moves with bias"),
    (dict(cdb=[1.8, 1.8084, 1.8]), "drain junction of one finger against two moves with the gate"),
    (dict(cdb=[1.8, 1.8, 1.7916]), "drain junction of one finger against two moves with the gate"),
    (dict(cdb=[1.8, 1.82, 1.8]), "drain junction of one finger against two moves with the gate"),
    (dict(cdb=[1.8, 1.8, 1.78]), "drain junction of one finger against two moves with the gate"),
    (dict(cgg=[2.0, 3.0, 4.0]), "overlap of one finger beyond two moves with bias"),
])
def test_finger_terms_that_move_with_bias_fail(change, named):
    with pytest.raises(TableError, match=f"the stand-in: the {named}"):
        gmid.finger_terms(columns(**TWO), columns(**(ONE | change)), "the stand-in")


@pytest.mark.parametrize("change, named", [
    # one finger equal to two on cgg, cgd, cdg and cdd at every gate voltage
    ({key: TWO[key] for key in gmid.OVERLAPS}, r"one finger has no overlap beyond two \(0 F/um, 0 to 0 F/um"),
    (dict(cdb=TWO["cdb"]), r"the drain junction of one finger is not larger than two's \(ratio less one 0, 0 to 0"),
])
def test_finger_terms_that_vanish_fail(change, named):
    with pytest.raises(TableError, match=f"the stand-in: {named}"):
        gmid.finger_terms(columns(**TWO), columns(**(ONE | change)), "the stand-in")


@pytest.mark.parametrize("two, one, named", [
    (TWO | dict(cdb=[1, 0, 1]), ONE, r"two fingers have no drain junction \(cdb 0 F"),
    (TWO | dict(cdb=[1, -1, 1]), ONE, r"two fingers have no drain junction \(cdb -1 F"),
    (TWO, ONE | dict(cgd=[1.1, float("inf"), 3.1]), "a column of the finger sweep is not a finite number"),
    (TWO | dict(cdg=[1, float("nan"), 2]), ONE, "a column of the finger sweep is not a finite number"),
])
def test_finger_terms_of_a_sweep_that_cannot_be_divided_fail(two, one, named):
    with pytest.raises(TableError, match=f"the stand-in: {named}"):
        gmid.finger_terms(columns(**two), columns(**one), "the stand-in")


# bad input

@pytest.mark.parametrize("point, named", [
    (dict(l=0.3), "L = 0.3 um is not among the tables' 0.13 0.5 um"),
    (dict(l=0.5001), "L = 0.5001 um is not among"),
    (dict(w=2), "finger width w = 2 um is not among the tables' 1 4 um"),
    (dict(w=0.999), "finger width w = 0.999 um is not among"),
    (dict(vds=0.9001), "VDS = 0.9001 V is outside the table"),
    (dict(vds=0.2999), "VDS = 0.2999 V is outside the table"),
    (dict(temp=26.9), "temperature = 26.9"),
    (dict(temp=85.1), "temperature = 85.1"),
    (dict(vgs=0.4001), "VGS = 0.4001"),
    (dict(vgs=-0.0001), "VGS = -0.0001"),
    (dict(l=float("nan")), "L = nan"),
    (dict(w=float("nan")), "finger width w = nan"),
    (dict(vds=float("inf")), "VDS = inf"),
    (dict(gmid=float("nan")), "gm/ID = nan"),
])
def test_outside_the_table(point, named):
    point = dict(l=0.13, w=1, vds=0.3, temp=27) | point
    if "gmid" not in point:
        point.setdefault("vgs", 0.2)
    with pytest.raises(TableError, match=named):
        case("cgg", **point)


@pytest.mark.parametrize("point", [dict(vds=0.9 + 1e-10), dict(vds=0.3 - 1e-10), dict(vgs=0.4 + 1e-10),
                                   dict(l=0.5 + 1e-10), dict(w=1 - 1e-10)])
def test_a_part_in_a_billion_past_the_grid_is_on_it(point):
    point = dict(l=0.13, w=1, vds=0.3, temp=27, vgs=0.2) | point
    ends = {key: round(value, 6) for key, value in point.items()}
    assert case("cgg", **point) == pytest.approx(exact("cgg", **ends), rel=1e-8, abs=0)


@pytest.mark.parametrize("point, named", [
    # 1e-7 lies past the tolerance of every axis, 1e-9 of its span and at least 1e-9
    (dict(vds=0.9 + 1e-7), r"VDS = 0.9000001 V is outside the table \(0.3 to 0.9 V\)"),
    (dict(vds=0.3 - 1e-7), r"VDS = 0.2999999 V is outside the table \(0.3 to 0.9 V\)"),
    (dict(l=0.5 + 1e-7), "L = 0.5000001 um is not among the tables' 0.13 0.5 um"),
    (dict(l=0.13 - 1e-7), "L = 0.1299999 um is not among the tables' 0.13 0.5 um"),
    (dict(w=4 + 1e-7), "finger width w = 4.0000001 um is not among the tables' 1 4 um"),
    (dict(vgs=0.4 + 1e-7), r"VGS = 0.4000001 V is outside the table \(0 to 0.4 V\)"),
    (dict(temp=85 + 1e-7), r"temperature = 85.0000001 C is outside the table \(27 to 85 C\)"),
])
def test_a_ten_millionth_past_the_grid_is_off_it(point, named):
    point = dict(l=0.13, w=1, vds=0.3, temp=27, vgs=0.2) | point
    with pytest.raises(TableError, match=named):
        case("cgg", **point)


@pytest.mark.parametrize("device, corner, column, named", [
    ("sg13_lv_nmos", "typical", "cgg", "corner 'typical'"),
    ("sg13_hv_nmos", "tt", "cgg", "device 'sg13_hv_nmos'"),
    ("sg13_lv_nmos", "tt", "cgs", "column 'cgs'"),
])
def test_unknown_names(device, corner, column, named):
    with pytest.raises(TableError, match=named):
        lookup(device, corner, column, l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=CASE)


def test_one_of_gmid_and_vgs():
    with pytest.raises(TableError, match="exactly one"):
        case("cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, gmid=8)


def case_lines():
    with gzip.open(CASE / "sg13_lv_nmos_tt.csv.gz", "rt") as packed:
        return packed.read().splitlines()


def garbled(tmp_path, change=lambda lines: lines, fingers=lambda lines: lines):
    gmid.write_gzip(tmp_path / "sg13_lv_nmos_tt.csv.gz", "\n".join(change(case_lines())) + "\n")
    companion = (CASE / "sg13_lv_nmos_tt_fingers.csv").read_text().splitlines()
    (tmp_path / "sg13_lv_nmos_tt_fingers.csv").write_text("\n".join(fingers(companion)) + "\n")
    return tmp_path


def with_field(lines, column, text, line=13):
    # line 13 is the row at temp 27, l 0.13, w 1, vds 0.3, vgs 0.1
    fields = lines[line - 1].split(",")
    fields[(gmid.KEYS + gmid.COLUMNS).index(column)] = text
    return lines[:line - 1] + [",".join(fields)] + lines[line:]


def with_header(lines, key, text):
    return [f"# {key}: {text}" if line.startswith(f"# {key}:") else line for line in lines]


@pytest.mark.parametrize("change, named", [
    (lambda lines: with_field(lines, "cgd", "0.3x"), r"line 13: '0.3x' in column cgd"),
    (lambda lines: with_field(lines, "sid", ""), r"line 13: '' in column sid"),
    (lambda lines: with_field(lines, "sid", "inf"), r"line 13: 'inf' in column sid"),
    (lambda lines: with_field(lines, "id", "0"), r"line 13: id must be positive"),
    (lambda lines: with_field(lines, "w", "4"), r"line 13 is not at temp 27, l 0.13, w 1, vds 0.3, vgs 0.1"),
    (lambda lines: [line.rsplit(",", 1)[0] if not line.startswith("#") else line for line in lines],
     "column sfl is missing"),
    (lambda lines: [line.replace(",w,", ",") if line.startswith("temp,") else line for line in lines],
     "column w is missing"),
    (lambda lines: [line.replace("cdg,cdd", "cdd,cdg") if line.startswith("temp,") else line for line in lines],
     "line 11 must be temp,l,w,vds,vgs,id"),
    (lambda lines: lines[:-4], "156 of 160 rows, the file is truncated"),
    (lambda lines: lines + [lines[-1]], "161 rows, more than the 160 of its header"),
    (lambda lines: lines[:-1] + [",".join(lines[-1].split(",")[:5])], r"line 171 has 5 fields"),
    (lambda lines: [line for line in lines if not line.startswith("# l_um")], "header line l_um is missing"),
    (lambda lines: [line for line in lines if not line.startswith("# vds_v")], "header line vds_v is missing"),
    (lambda lines: with_header(lines, "w_um", "1 x"), "header line w_um is not a list of numbers"),
    (lambda lines: with_header(lines, "w_um", "4 1"), "header line w_um is not a rising list"),
    (lambda lines: with_header(lines, "vds_v", "0.3 0.5 0.7"), "at least four drain and four gate voltages"),
    (lambda lines: with_header(lines, "units", "temp C, l um, vds V, vgs V, id A/um"), "header line units is not"),
    (lambda lines: [line.replace("sg13_lv_nmos", "sg13_lv_pmos") for line in lines], "holds 'sg13_lv_pmos'"),
    (lambda lines: with_header(lines, "corner", "mos_ss"), "holds corner 'mos_ss', not mos_tt"),
    # gm may be negative at the lowest gate voltage only, where leakage makes it so
    (lambda lines: with_field(lines, "gm", "-1e-05", line=14), "gm at L = 0.13 um, w = 1 um, VDS = 0.3 V, 27 C "
                                                                 "is not positive above its lowest gate voltages"),
    # gm of 0 or below at VGS 0, 0.1 and 0.2, positive at the last two only
    (lambda lines: with_field(with_field(with_field(lines, "gm", "-1e-07", line=12), "gm", "0", line=13), "gm",
                              "-2e-07", line=14),
     "gm at L = 0.13 um, w = 1 um, VDS = 0.3 V, 27 C is not positive above its lowest gate voltages"),
    (lambda lines: with_field(lines, "cdd", "0", line=15), "cdd at L = 0.13 um"),
])
def test_garbled_tables(tmp_path, change, named):
    folder = garbled(tmp_path, change)
    with pytest.raises(TableError, match=named) as raised:
        lookup(NMOS, "tt", "cdd", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=folder)
    assert "sg13_lv_nmos_tt.csv.gz" in str(raised.value)


def test_gm_of_an_off_device_is_continued_from_above(tmp_path):
    # the second row (vgs 0.1) of one curve negative, and the first left out of the continuation too
    lines = with_field(with_field(case_lines(), "gm", "-1e-07", line=12), "gm", "0", line=13)
    folder = garbled(tmp_path, lambda _: lines)
    on_grid = dict(l=0.13, w=1, vds=0.3, temp=27)
    assert lookup(NMOS, "tt", "gm", vgs=0.2, folder=folder, **on_grid) == pytest.approx(exact("gm"), rel=1e-9, abs=0)
    low = [lookup(NMOS, "tt", "gm", vgs=vgs, folder=folder, **on_grid) for vgs in (0, 0.1, 0.2, 0.3)]
    assert min(low) > 0
    # log-linear below 0.2 V, on the slope from 0.2 to 0.3 V
    assert low[1] / low[2] == pytest.approx(low[2] / low[3], rel=1e-9, abs=0)
    assert low[0] / low[1] == pytest.approx(low[2] / low[3], rel=1e-9, abs=0)


@pytest.mark.parametrize("change, named", [
    (lambda lines: lines[:-1], "31 rows, not the 32 of its table"),
    (lambda lines: lines[:7] + [lines[7].replace(",0.5,", ",0.7,", 1)] + lines[8:],
     "line 8 is not at temp 27, l 0.13, w 1, vds 0.5"),
    (lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0] + ",x"] + lines[8:], "line 8: 'x' in column junction"),
    (lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0] + ",0"] + lines[8:], "line 8: overlap and junction must be positive"),
    (lambda lines: [line for line in lines if not line.startswith("# units")], "header line units is missing"),
    (lambda lines: [line.replace("vds,", "") if line.startswith("temp,") else line for line in lines],
     "line 6 must be temp,l,w,vds,overlap,junction"),
    (lambda lines: [line.replace("mos_tt", "mos_ff") for line in lines], "holds corner 'mos_ff'"),
])
def test_garbled_finger_terms(tmp_path, change, named):
    folder = garbled(tmp_path, fingers=change)
    with pytest.raises(TableError, match=named) as raised:
        lookup(NMOS, "tt", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=folder)
    assert "sg13_lv_nmos_tt_fingers.csv" in str(raised.value)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=r"no table of sg13_lv_nmos at corner ss: .*sg13_lv_nmos_ss.csv.gz is missing"):
        lookup(NMOS, "ss", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=tmp_path)


def test_missing_finger_terms(tmp_path):
    folder = garbled(tmp_path)
    (folder / "sg13_lv_nmos_tt_fingers.csv").unlink()
    with pytest.raises(TableError, match=r"no finger-count terms of sg13_lv_nmos at corner tt: .*fingers.csv is missing"):
        lookup(NMOS, "tt", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=folder)


def test_a_table_that_is_not_gzip(tmp_path):
    folder = garbled(tmp_path)
    (folder / "sg13_lv_nmos_tt.csv.gz").write_text("temp,l,w\n")
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt.csv.gz: cannot be read"):
        lookup(NMOS, "tt", "cgg", l=0.13, w=1, vds=0.3, temp=27, vgs=0.2, folder=folder)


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
    (lambda lines: lines[:-1], "22 points, not 23"),
    (lambda lines: lines[:3] + [lines[3].replace("1.000000e-06", "nan", 1)] + lines[4:],
     "line 4 holds a value that is not finite"),
    (lambda lines: lines[:3] + [lines[3].replace("1.000000e-06", "x", 1)] + lines[4:],
     "line 4 is not a row of numbers"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "line 4 has 12 values, not 13"),
    (lambda lines: lines[:3] + [lines[3] + " 1.000000e-06"] + lines[4:], "line 4 has 14 values, not 13"),
    (lambda lines: lines[:3] + [lines[3].replace("1.200000e-01", "1.300000e-01")] + lines[4:], "line 4 is at 0.13"),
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
