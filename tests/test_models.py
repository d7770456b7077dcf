import math
import subprocess
from pathlib import Path

import pytest

from restia import closedloop, models, openloop
from restia import sizes as sizes_file
from restia.cli import main
from restia.models import Row
from restia.sizes import SizesError
from restia.spice import header, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/tia10.limits.toml"
SIZES = ROOT / "design/tia10/sizes.toml"


def row(value, figure="zt_ohm", corner="tt"):
    return Row("sizes.toml", corner, figure, value, 1.0)


def corner_text(name, params="params = {cpd = 50e-12, cload = 100e-15}", process="tt", vdd="vdd = 1.2"):
    return f'[[corner]]\nname = "{name}"\nprocess = "{process}"\n{vdd}\ntemp = 27\n{params}\n\n'


def files(folder, names):
    """Empty netlists, and sizes files holding the drawn sizes."""
    paths = [folder / name for name in names]
    for path in paths:
        path.write_text(SIZES.read_text() if path.suffix == ".toml" else "")
    return paths


def limits(tmp_path, changed=None, **corner):
    text = "".join(corner_text(name, **corner) if name == changed else corner_text(name)
                   for name in models.CORNERS)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# the 3 % band

@pytest.mark.parametrize("ratio, passed", [
    (1.0301, False), (1.0299, True), (1.03, True),
    (0.9699, False), (0.9701, True), (0.97, True),
    (1.0, True), (None, False), (math.nan, False), (math.inf, False),
])
def test_ratio_within_3_percent(ratio, passed):
    assert models.within(ratio) is passed


@pytest.mark.parametrize("ratio, passed", [(1.0301, False), (1.0299, True), (0.9699, False), (0.9701, True)])
def test_gain_ratio_is_taken_from_the_db_difference(ratio, passed):
    gain = Row("sizes.toml", "tt", "gain_db", 50.0 + 20 * math.log10(ratio), 50.0)
    assert gain.ratio == pytest.approx(ratio, rel=1e-12, abs=0)
    assert gain.passed is passed


@pytest.mark.parametrize("restia, spice", [(None, 1.0), (1.0, None), (1.0, 0.0), (1.0, -2.0), (math.nan, 1.0)])
def test_a_figure_without_a_ratio_fails(restia, spice):
    figure = Row("sizes.toml", "tt", "closed_f3_hz", restia, spice)
    assert figure.ratio is None
    assert not figure.passed


def test_an_unknown_figure_is_refused():
    with pytest.raises(models.ModelsError, match="unknown figure 'peaking'"):
        Row("sizes.toml", "tt", "peaking", 1.0, 1.0).ratio


# the worst figure

@pytest.mark.parametrize("ratios, expected", [
    ((0.96, 1.05), 1.05), ((1.05, 0.96), 1.05),
    ((0.95, 1.04), 0.95), ((1.04, 0.95), 0.95),
    ((1.01, 0.995), 1.01), ((0.995, 1.01), 1.01),
])
def test_worst_takes_the_larger_error_in_either_order(ratios, expected):
    rows = [row(value) for value in ratios]
    assert models.worst(rows).restia == expected


@pytest.mark.parametrize("order", [0, 1])
def test_a_figure_not_computed_is_worse_than_any_ratio(order):
    rows = [row(1.5), row(None)]
    if order:
        rows.reverse()
    assert models.worst(rows).restia is None


def test_worst_of_nothing_fails():
    with pytest.raises(models.ModelsError, match="no figures to judge"):
        models.worst([])


def test_judge_counts_the_misses():
    judged = models.judge([row(1.0), row(1.032), row(0.969), row(0.99)])
    assert judged["rows"] == 4
    assert [miss.restia for miss in judged["misses"]] == [1.032, 0.969]
    assert judged["worst"].restia == 1.032
    assert not judged["passed"]
    assert models.judge([row(1.0299), row(0.9701)])["passed"]


# corners

def test_the_seven_corners_of_the_specification():
    corners = models.corners_of(LIMITS)
    assert [corner["name"] for corner in corners] == list(models.CORNERS)
    assert models.open_corner(corners[3]) == openloop.Corner("ff", 85.0, 1.32, "bcs", 100e-15)
    assert models.open_corner(corners[0]) == openloop.Corner("tt", 27.0, 1.2, "typ", 100e-15)


def test_a_missing_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("".join(corner_text(name) for name in models.CORNERS if name != "ff_cold"))
    with pytest.raises(models.ModelsError, match=f"{path} has no corner ff_cold"):
        models.corners_of(path)


@pytest.mark.parametrize("corner, message", [
    ({"params": "params = {cpd = 50e-12}"}, "corner sf has no cload"),
    ({"params": "params = {cload = 100e-15}"}, "corner sf has no cpd"),
    ({"params": ""}, "corner sf has no cpd or cload"),
    ({"vdd": ""}, "corner sf has no vdd"),
])
def test_a_corner_without_its_values_fails(tmp_path, corner, message):
    with pytest.raises(models.ModelsError, match=message):
        models.corners_of(limits(tmp_path, "sf", **corner))


@pytest.mark.parametrize("text", [None, "[[corner]\n", '[[corner]]\nprocess = "tt"\n'])
def test_unreadable_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(models.ModelsError, match="no corners can be read"):
        models.corners_of(path)


# sizes and netlists

def test_pairs_follow_the_order_given(tmp_path):
    paths = files(tmp_path, ("a.toml", "a.spice", "b.toml", "b.spice"))
    assert models.pairs(paths) == [models.Pair(paths[0], paths[1]), models.Pair(paths[2], paths[3])]


def test_a_sizes_file_without_a_netlist_fails(tmp_path):
    paths = files(tmp_path, ("a.toml", "a.spice", "b.toml"))
    with pytest.raises(models.ModelsError, match=f"the sizes file {paths[2]} has no netlist after it"):
        models.pairs(paths)


@pytest.mark.parametrize("absent, what", [("a.toml", "sizes file"), ("a.spice", "netlist")])
def test_a_file_that_does_not_exist_fails(tmp_path, absent, what):
    paths = files(tmp_path, ("a.toml", "a.spice"))
    (tmp_path / absent).unlink()
    with pytest.raises(models.ModelsError, match=f"the {what} {tmp_path / absent} does not exist"):
        models.pairs(paths)


def test_a_garbled_sizes_file_fails_before_any_run(tmp_path):
    paths = files(tmp_path, ("a.toml", "a.spice", "b.toml", "b.spice"))
    paths[2].write_text(SIZES.read_text().replace("fingers = 3", "fingers = 3.5", 1))
    with pytest.raises(SizesError, match=f"{paths[2]}: stage2.fingers must be a whole number of at least 1, not 3.5"):
        models.pairs(paths)


def test_the_command_stops_on_a_sizes_file_without_a_netlist(capsys, tmp_path):
    assert main(["models", str(SIZES), "--work", str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"restia models: the sizes file {SIZES} has no netlist after it\n"
    assert not (tmp_path / "out").exists()


# one corner's rows

def stand_ins(monkeypatch, failing=None):
    def raiser(error):
        def fail(*arguments):
            raise error("the DC solve found no operating point")
        return fail

    monkeypatch.setattr(openloop, "predict", lambda sizes, corner: openloop.Result(50.0, 40e6))
    monkeypatch.setattr(openloop, "simulate", lambda sizes, folder, corner: openloop.Result(50.5, 41e6))
    monkeypatch.setattr(closedloop, "predict",
                        lambda sizes, corner, folder: closedloop.Predicted(5e4, 20e6, 4e-15, None, None, ()))
    monkeypatch.setattr(closedloop, "simulate", lambda netlist, corner, folder: closedloop.Simulated(5e4, 21e6, 1e-14))
    if failing == "restia":
        monkeypatch.setattr(closedloop, "predict", raiser(closedloop.ClosedLoopError))
    if failing == "ngspice":
        monkeypatch.setattr(openloop, "simulate", raiser(openloop.OpenLoopError))


def test_a_corner_gives_the_five_figures(monkeypatch, tmp_path):
    stand_ins(monkeypatch)
    corner = models.corners_of(LIMITS)[0]
    rows = models.compare_corner((models.Pair(Path("s.toml"), Path("n.spice")), corner, str(tmp_path)))
    assert [(figure.figure, figure.restia, figure.spice) for figure in rows] == [
        ("gain_db", 50.0, 50.5), ("open_f3_hz", 40e6, 41e6), ("zt_ohm", 5e4, 5e4), ("closed_f3_hz", 20e6, 21e6),
        ("noise_v_rthz", pytest.approx(math.sqrt(4e-15), rel=1e-6, abs=0), pytest.approx(1e-7, rel=1e-6, abs=0))]
    assert rows[4].ratio == pytest.approx(math.sqrt(0.4))
    assert all(figure.corner == "tt" and figure.sizes == "s.toml" and figure.note == "" for figure in rows)


@pytest.mark.parametrize("failing, figures", [
    ("restia", ("zt_ohm", "closed_f3_hz", "noise_v_rthz")),
    ("ngspice", ("gain_db", "open_f3_hz")),
])
def test_a_side_that_cannot_run_fails_its_figures(monkeypatch, tmp_path, failing, figures):
    stand_ins(monkeypatch, failing)
    corner = models.corners_of(LIMITS)[3]
    rows = models.compare_corner((models.Pair(Path("s.toml"), Path("n.spice")), corner, str(tmp_path)))
    failed = [figure for figure in rows if figure.figure in figures]
    assert len(failed) == len(figures)
    side = "restia closed loop" if failing == "restia" else "ngspice open loop"
    for figure in failed:
        assert not figure.passed and figure.ratio is None
        assert figure.note == f"{side}: the DC solve found no operating point"
    judged = models.judge(rows)
    assert judged["worst"].ratio is None and not judged["passed"]


# report

def gds():
    return models.Gds("design/tia10/sizes.toml", "ff_hot", 1.9e-4, (0.573, 0.573), 1.5e-4, (0.5728, 0.5729), 1.91e-4)


def test_the_report_names_the_run_and_every_figure(tmp_path):
    rows = [Row("a.toml", corner, figure, 1.0, 1.0) for corner in ("tt", "ff_hot") for figure in models.NAMES]
    rows[6] = Row("a.toml", "ff_hot", "open_f3_hz", 1.05, 1.0)
    rows[7] = Row("a.toml", "ff_hot", "zt_ohm", None, 1.0, "restia closed loop: no operating point")
    path = models.report(rows, gds(), tmp_path, "2026-12-22, at commit abc1234", "python -m restia models a b", 12.3,
                         2)
    text = path.read_text()
    assert "Written by `python -m restia models a b` (restia/models.py), 2026-12-22, at commit abc1234." in text
    assert "The study took 12 s with 2 workers" in text
    assert "| ff_hot | open-loop -3 dB frequency | MHz | 0.000 | 0.000 | 1.0500 | no |" in text
    assert "| ff_hot | 1.0000 | **1.0500** miss | **n/a** miss | 1.0000 | 1.0000 |" in text
    assert "- ff_hot, transimpedance at 10 kHz: restia closed loop: no operating point" in text
    assert ("Verdict for a.toml: fail, 2 of 10 figures miss 3 %; the worst is the transimpedance at 10 kHz at "
            "ff_hot (not computed).") in text
    assert "the tables give 190.00 uS" in text and "ngspice's .op gives 150.00 uS" in text
    assert "a ratio of 1.2667" in text

    lines = (tmp_path / "models.csv").read_text().splitlines()
    assert lines[0] == "# written by python -m restia models a b (restia/models.py), 2026-12-22, at commit abc1234"
    assert lines[2] == "sizes,corner,figure,restia,ngspice,ratio,within_3pct,note"
    assert lines[3] == "a.toml,tt,gain_db,1,1,1.00000,yes,"
    assert lines[10] == "a.toml,ff_hot,zt_ohm,,1,,no,restia closed loop: no operating point"
    assert len(lines) == 13


def test_a_passing_study_says_so(tmp_path):
    rows = [Row("a.toml", "tt", figure, 1.0299, 1.0) for figure in models.NAMES[1:]]
    rows.insert(0, Row("a.toml", "tt", "gain_db", 0.0, 0.0))
    text = models.report(rows, "ngspice operating point: figures not printed: gds", tmp_path, "stamp", "command",
                         1.0, 1).read_text()
    assert "Verdict for the study: pass, every figure is within 3 % of ngspice" in text
    assert "Stage one's nmos gds could not be compared: ngspice operating point: figures not printed: gds" in text


# ngspice on the schematic netlist

@pytest.mark.xdist_group("models")
def test_stage_one_gds_on_the_schematic_netlist(tmp_path):
    subprocess.run([ROOT / "tools/xschem_netlist.sh", ROOT / "design/tia10/tia10.sch", tmp_path], check=True,
                   capture_output=True, timeout=120)
    corner = models.corners_of(LIMITS)[models.CORNERS.index("ff_hot")]
    found = models.stage_one_gds(models.Pair(SIZES, tmp_path / "tia10.spice"), corner, tmp_path / "gds")
    assert found.corner == "ff_hot"
    assert found.table > 0 and found.spice > 0 and found.table_at_spice > 0
    # out = in through Rf in the dark, so both see n1 near in
    for nodes in (found.table_nodes, found.spice_nodes):
        assert 0.3 < nodes[0] < 1.0 and abs(nodes[1] - nodes[0]) < 0.01


def lone_gds(corner, stage, points, folder):
    """gds of a stage's nmos alone, from ngspice's .op at each (in, n1) of points."""
    lines = [f"* {stage.name} nmos alone at {len(points)} operating points", header(corner).rstrip()]
    for index, (vin, vout) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {float(vin):.9g}", f"vd{index} d{index} 0 {float(vout):.9g}",
                  f"xm{index} d{index} g{index} 0 0 sg13_lv_nmos w={stage.nmos_w * stage.fingers:g}u "
                  f"l={stage.l:g}u ng={stage.fingers}"]
    lines += [".control", "op"]
    for index in range(len(points)):
        lines += [f"let gds{index} = @n.xm{index}.nsg13_lv_nmos[gds]", f"echo gds{index} = $&gds{index}"]
    names = [f"gds{index}" for index in range(len(points))]
    figures = parse_figures(run_deck("\n".join(lines + [".endc", ".end", ""]), folder), names)
    return [figures[name] for name in names]


@pytest.mark.xdist_group("models")
def test_stage_one_gds_where_in_and_n1_lie_apart(tmp_path, views):
    # stage one's nmos fingers at 4 um in place of 2 um put in at 0.48 V and n1 at 0.57 V at ff_hot. The
    # tables gave gds within 0.007 % of the lone device's at both points, and 1.73 times it with in and n1
    # swapped, so the bound sits at 0.03 %
    case = ROOT / "tests/cases/sizes/wide_stage_one_nmos.toml"
    assert views("schematic", case, tmp_path / "tia10.sch").returncode == 0
    subprocess.run([ROOT / "tools/xschem_netlist.sh", tmp_path / "tia10.sch", tmp_path], check=True,
                   capture_output=True, timeout=120)
    corner = models.corners_of(LIMITS)[models.CORNERS.index("ff_hot")]
    found = models.stage_one_gds(models.Pair(case, tmp_path / "tia10.spice"), corner, tmp_path / "gds")
    for vin, vout in (found.table_nodes, found.spice_nodes):
        assert vout - vin > 0.08

    stage = sizes_file.read(case).stage1
    at_table, at_spice = lone_gds(corner, stage, (found.table_nodes, found.spice_nodes), tmp_path / "lone")
    assert found.table == pytest.approx(at_table, rel=3e-4, abs=0)
    assert found.table_at_spice == pytest.approx(at_spice, rel=3e-4, abs=0)
    # the cell's device and the lone one at the same printed voltages
    assert found.spice == pytest.approx(at_spice, rel=1e-4, abs=0)


def test_the_gds_deck_needs_a_readable_netlist(tmp_path):
    with pytest.raises(models.ModelsError, match="cannot be read"):
        models.gds_deck(tmp_path / "none.spice", models.corners_of(LIMITS)[0])


def test_the_command_prints_each_sizes_file_and_writes_the_report(monkeypatch, capsys, tmp_path):
    calls = {}

    def run(found, corners, work, jobs):
        calls["run"] = (found, [corner["name"] for corner in corners], work, jobs)
        return [Row(str(pair.sizes), corner["name"], figure, 1.0 if pair is found[0] else 2.0, 1.0)
                for pair in found for corner in corners for figure in models.NAMES]

    def stage_one_gds(pair, corner, folder):
        calls["gds"] = (pair, corner["name"], folder)
        raise models.ModelsError("ngspice operating point: figures not printed: gds")

    monkeypatch.setattr(models, "run", run)
    monkeypatch.setattr(models, "stage_one_gds", stage_one_gds)
    paths = files(tmp_path, ("a.toml", "a.spice", "b.toml", "b.spice"))
    out_folder = tmp_path / "out"
    assert main(["models", *map(str, paths), "--work", str(tmp_path / "work"), "--out", str(out_folder),
                 "--jobs", "2"]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[0] == f"{paths[0]}: 35 of 35 figures within 3 %"
    assert lines[1] == f"{paths[2]}: 0 of 35 figures within 3 %"
    assert lines[2].startswith("70 figures in ") and lines[3] == f"wrote {out_folder / 'report.md'}"
    assert err == ""

    pairs = [models.Pair(paths[0], paths[1]), models.Pair(paths[2], paths[3])]
    assert calls["run"] == (pairs, list(models.CORNERS), tmp_path / "work", 2)
    assert calls["gds"] == (pairs[0], "ff_hot", tmp_path / "work" / "gds")
    text = (out_folder / "report.md").read_text()
    command = f"python -m restia models {' '.join(map(str, paths))} --limits signoff/tia10.limits.toml --jobs 2"
    assert f"Written by `{command}` (restia/models.py)" in text
    assert "Stage one's nmos gds could not be compared: ngspice operating point: figures not printed: gds" in text
