import re
import tomllib
from pathlib import Path

import pytest

from restia import bias, cedge

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cedge"
CONFIG = ROOT / "signoff/tia10.toml"
SIZES = ROOT / "design/tia10/sizes.toml"
CURVES = tomllib.loads((CASES / "curves.toml").read_text())


def exact(expected, rel=1e-12):
    return pytest.approx(expected, rel=rel, abs=0)


# the netlist edit

def test_c_changes_and_nothing_else():
    text = (CASES / "rc.spice").read_text()
    edited = cedge.sized(text, 40e-15, "bcs")
    before, after = text.splitlines(), edited.splitlines()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after) and [before[index] for index in changed] == ["X7 n2__c in__d cap_cmim l=4.42u w=4.42u"]
    w, l = cedge.c_size(edited)
    assert w == l
    assert bias.cmim(w, l, "bcs") == pytest.approx(40e-15, rel=1e-4, abs=0)
    assert re.fullmatch(r"X7 n2__c in__d cap_cmim l=\S+ w=\S+", after[changed[0]])


def test_square_side_meets_the_capacitance_at_the_corner():
    for cap in ("typ", "bcs", "wcs"):
        side = cedge.square_side(60e-15, cap)
        assert bias.cmim(side, side, cap) == exact(60e-15, 1e-9)
    assert cedge.square_side(60e-15, "bcs") > cedge.square_side(60e-15, "wcs")


def test_zero_removes_c():
    text = (CASES / "rc.spice").read_text()
    edited = cedge.sized(text, 0.0, "bcs")
    assert edited.splitlines() == [line for line in text.splitlines() if not line.startswith("X7 ")]
    assert "C1 n2__c in__d 0.21f" in edited


@pytest.mark.parametrize("case, message", [
    ("no_c", "the netlist has 0 cap_cmim between in and n2, not one"),
    ("two_c", "the netlist has 2 cap_cmim between in and n2, not one (lines 10, 11)"),
])
def test_c_missing_or_twice_stops(case, message):
    text = (CASES / f"{case}.spice").read_text()
    for c in (0.0, 40e-15):
        with pytest.raises(cedge.EdgeError, match=re.escape(message)):
            cedge.sized(text, c, "bcs")


def test_c_without_a_width_stops():
    text = (CASES / "rc.spice").read_text().replace("l=4.42u w=4.42u", "l=4.42u")
    with pytest.raises(cedge.EdgeError, match=re.escape("line 10 gives no single w in um")):
        cedge.sized(text, 40e-15, "bcs")


def test_sweep_of_a_netlist_not_drawn_so_stops(tmp_path):
    netlist = tmp_path / "tia10.spice"
    netlist.write_text((CASES / "rc.spice").read_text().replace("l=4.42u w=4.42u", "l=5u w=5u"))
    with pytest.raises(cedge.EdgeError, match=re.escape("C is 5 x 5 um, not 4.42 x 4.42 um")):
        cedge.sweep(netlist, SIZES, CONFIG, tmp_path / "work")


def test_point_missing_from_the_config_stops():
    with pytest.raises(cedge.EdgeError, match="tia10.toml has no corner x_nokit"):
        cedge.corner_of(CONFIG, "x_nokit")


# edges

@pytest.mark.parametrize("name", sorted(CURVES))
def test_edge(name):
    curve = CURVES[name]
    found = cedge.edge(cedge.GRID_FF, curve["peaking_db"], 1.0)
    assert found.status == curve["status"]
    assert found.c_ff == exact(curve["edge_ff"])


def test_edge_just_past_the_limit():
    peakings = [0.0] * 5 + [1.0 + 1e-9] + [2.0] * 3
    found = cedge.edge(cedge.GRID_FF, peakings, 1.0)
    assert found.status == "inside" and 99.99 < found.c_ff < 100.0
    assert cedge.edge(cedge.GRID_FF, [1.0] * 9, 1.0).status == "above"


@pytest.mark.parametrize("capacitances, peakings, message", [
    (cedge.GRID_FF, [0.1] * 8, "9 capacitances and 8 peakings"),
    (cedge.GRID_FF, [0.1] * 8 + [float("nan")], "not finite"),
    (cedge.GRID_FF[::-1], [0.1] * 9, "do not rise"),
    (cedge.GRID_FF, [0.1] * 8 + [-0.5], "negative"),
])
def test_garbled_curve_stops(capacitances, peakings, message):
    with pytest.raises(cedge.EdgeError, match=message):
        cedge.edge(capacitances, peakings, 1.0)


# rows

@pytest.mark.parametrize("dark, lit, row", [(0.4, 0.3, 0.4), (0.3, 0.4, 0.4)])
def test_peaking_row_is_the_greater_of_dark_and_1u0(dark, lit, row):
    peakings = dict.fromkeys(cedge.STATES, 0.1) | {"dark": dark, "drawn_1u0": lit, "pushed_2u0": 0.35}
    assert cedge.rows_of(peakings) == {"peaking": row, "peaking_lit": max(lit, 0.35)}


def test_lit_row_leaves_out_the_dark():
    peakings = dict.fromkeys(cedge.STATES, 0.2) | {"dark": 1.4, "drawn_2u0": 0.9}
    assert cedge.rows_of(peakings)["peaking_lit"] == 0.9


def test_breaks_just_past_the_limit():
    limits = cedge.limits_of(CONFIG)
    assert limits == {"peaking": 1.0, "peaking_lit": 1.0}
    assert cedge.breaks({"peaking": 1.0, "peaking_lit": 1.0 + 1e-9}, limits) == ["peaking_lit"]
    assert cedge.breaks({"peaking": 1.0 + 1e-9, "peaking_lit": 0.99}, limits) == ["peaking"]


def test_config_without_the_lit_row_stops(tmp_path):
    config = tmp_path / "tia10.toml"
    config.write_text('include = "signoff/tia10.limits.toml"\n')
    with pytest.raises(cedge.EdgeError, match=r"the row peaking_lit has no single max \(\[\]\)"):
        cedge.limits_of(config)


def bench(peakings, peaking_db=None, peaking_lit_db=None):
    figures = {}
    for state, value in peakings.items():
        figures |= {f"peaking_{state}_db": value, f"bw_{state}_mhz": 12.0, f"zt_{state}_dbohm": 96.0}
    rows = cedge.rows_of(peakings)
    return figures | {"peaking_db": rows["peaking"] if peaking_db is None else peaking_db,
                      "peaking_lit_db": rows["peaking_lit"] if peaking_lit_db is None else peaking_lit_db}


def test_run_reads_every_state(monkeypatch, tmp_path):
    peakings = {state: index / 10 for index, state in enumerate(cedge.STATES)}
    monkeypatch.setattr(cedge, "run_bench", lambda *arguments: bench(peakings))
    states, rows = cedge.run("* cell\n", {}, tmp_path, "c_040.0fF")
    assert {state: values["peaking_db"] for state, values in states.items()} == peakings
    assert rows == {"peaking": 0.2, "peaking_lit": 0.8}
    assert (tmp_path / "netlists/c_040.0fF.spice").read_text() == "* cell\n"


def test_run_whose_rows_disagree_with_its_states_stops(monkeypatch, tmp_path):
    peakings = dict.fromkeys(cedge.STATES, 0.5)
    monkeypatch.setattr(cedge, "run_bench", lambda *arguments: bench(peakings, peaking_lit_db=0.7))
    with pytest.raises(cedge.EdgeError, match="c_040.0fF: the bench prints peaking_lit 0.7 dB, its states give 0.5 dB"):
        cedge.run("* cell\n", {}, tmp_path, "c_040.0fF")


def test_csv_reads_back_as_written(tmp_path):
    grid = {c: {state: {"peaking_db": round(c / 100 + index / 10, 4), "bw_mhz": 20.0 + index, "zt_dbohm": 93.5}
                for index, state in enumerate(cedge.STATES)} for c in (0.0, 20.0, 40.0)}
    result = cedge.Sweep(cedge.POINT, {}, grid, {}, {}, 27.08, 54.16, (4.42, 4.42), 1.0, 2)
    cedge.write_csv(tmp_path / "c_edge.csv", result, "heading")
    assert cedge.read_csv(tmp_path / "c_edge.csv") == grid
    assert cedge.spice_edges(grid, 0.45)["drawn_2u0"] == cedge.Edge(pytest.approx(5.0, rel=1e-9, abs=0), "inside")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "0 fF has no drawn_1u5"),
    (lambda lines: lines + [lines[3]], "line 30 gives 'drawn_0u5' at 0 fF, which is there twice"),
    (lambda lines: lines[:3] + [lines[3].replace("0.1000", "0.1O00")] + lines[4:], "line 4 is not a C, a state"),
    (lambda lines: lines[:3] + [lines[3].replace("drawn_0u5", "drawn_nokit")] + lines[4:], "which is no state"),
])
def test_garbled_csv_stops(tmp_path, change, message):
    grid = {c: {state: {"peaking_db": 0.1, "bw_mhz": 20.0, "zt_dbohm": 93.5} for state in cedge.STATES}
            for c in (0.0, 20.0, 40.0)}
    cedge.write_csv(tmp_path / "c_edge.csv", cedge.Sweep(cedge.POINT, {}, grid, {}, {}, 0, 0, (1, 1), 1.0, 2), "heading")
    lines = (tmp_path / "c_edge.csv").read_text().splitlines()
    (tmp_path / "c_edge.csv").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(cedge.EdgeError, match=message):
        cedge.read_csv(tmp_path / "c_edge.csv")


def test_committed_csv_gives_the_edges_of_the_report():
    grid = cedge.read_csv(ROOT / "studies/predict/c_edge.csv")
    assert sorted(grid) == list(cedge.GRID_FF)
    report = (ROOT / "studies/predict/c_edge.md").read_text()
    for state, found in cedge.spice_edges(grid, 1.0).items():
        assert f"| {state} |" in report and f"| {cedge.edge_text(found, 160.0)} |" in report


# restia's side, on a stand-in for restia.predict.evaluate

class Prediction:
    def __init__(self, states):
        self.states = states


def stand_in(slopes, calls, leave_out=()):
    """Peaking rising by slopes[state] dB a fF from 0 at 0 fF."""
    def evaluate(sizes, points=None, c=None):
        calls.append((sizes, tuple(points), c))
        return Prediction([{"point": point, "state": state, "zt_dbohm": 96.0, "bw_mhz": 12.0,
                            "peaking_db": slopes[state] * c * 1e15}
                           for point in ("x_ff_132_t85_wcs", *points) for state in cedge.STATES
                           if state not in leave_out])
    return evaluate


def test_restia_edges_and_their_errors():
    slopes = dict.fromkeys(cedge.STATES, 1 / 80) | {"dark": 1 / 500, "drawn_2u0": 1 / 50}
    spice = dict.fromkeys(cedge.STATES, cedge.Edge(83.5, "inside")) | {"dark": cedge.Edge(160.0, "above"),
                                                                       "drawn_2u0": cedge.Edge(47.0, "inside")}
    calls = []
    found = cedge.restia_edges(stand_in(slopes, calls), "sizes", spice, 1.0)
    assert len(calls) == 81 and calls[0] == ("sizes", (cedge.POINT,), 0.0)
    assert calls[-1][2] == exact(160e-15)
    assert found.capacitances[:3] == (0.0, 2.0, 4.0) and found.capacitances[-1] == 160.0
    assert found.edges["drawn_2u0"] == cedge.Edge(pytest.approx(50.0, rel=1e-9, abs=0), "inside")
    assert found.edges["dark"].status == "above"
    assert found.errors["drawn_2u0"] == exact(3.0, 1e-9)
    assert found.errors["pushed_1u0"] == exact(-3.5, 1e-9)
    assert found.errors["dark"] is None


def test_restia_without_a_state_stops():
    slopes = dict.fromkeys(cedge.STATES, 1 / 80)
    spice = dict.fromkeys(cedge.STATES, cedge.Edge(80.0, "inside"))
    with pytest.raises(cedge.EdgeError, match="restia gives no peaking for pushed_1u5 at x_ss_108_m40_bcs, C = 0 fF"):
        cedge.restia_edges(stand_in(slopes, [], leave_out=("pushed_1u5",)), "sizes", spice, 1.0)


# the section text

def test_report_gives_each_edge_and_what_2c_breaks():
    grid = {c: {state: {"peaking_db": c / 100 * (1 + index / 10), "bw_mhz": 12.0, "zt_dbohm": 96.0}
                for index, state in enumerate(cedge.STATES)} for c in cedge.GRID_FF}
    double = {state: {"peaking_db": 0.3, "bw_mhz": 11.0, "zt_dbohm": 96.0} for state in cedge.STATES}
    double["drawn_2u0"]["peaking_db"] = 1.25
    result = cedge.Sweep(cedge.POINT, cedge.corner_of(CONFIG), grid,
                         {"states": grid[20.0], "rows": cedge.rows_of({s: v["peaking_db"] for s, v in grid[20.0].items()})},
                         {"states": double, "rows": cedge.rows_of({s: v["peaking_db"] for s, v in double.items()})},
                         27.08, 54.16, (4.42, 4.42), 321.0, 2)
    text = "\n".join(cedge.report(result, cedge.limits_of(CONFIG), "python -m restia cedge x.spice", "today"))
    assert "| dark | 0.00 | 0.20 |" in text and "| 100.0 fF |" in text and "| 55.6 fF |" in text
    assert "| peaking_lit | 1 dB | 0.360 dB | 1.250 dB | -0.250 dB |" in text
    assert "2C breaks peaking_lit by 0.250 dB." in text


# restia against the committed sweep

def sweep_csv(path, slopes, grid=(0, 40, 80, 120, 160)):
    lines = ["# a hand-made sweep whose peaking rises by slopes[state] dB a fF", "C_fF,state,peaking_db,bw_mhz,zt_dbohm"]
    lines += [f"{c},{state},{slopes[state] * c:.6f},20,94" for c in grid for state in cedge.STATES]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spice_rows_between_two_steps(tmp_path):
    slopes = dict.fromkeys(cedge.STATES, 0.0) | {"dark": 1 / 200, "drawn_1u0": 1 / 100, "drawn_2u0": 1 / 40}
    grid = cedge.read_csv(sweep_csv(tmp_path / "sweep.csv", slopes))
    assert cedge.spice_rows_at(grid, 54.0) == {"peaking": exact(0.54, 1e-6), "peaking_lit": exact(1.35, 1e-6)}
    with pytest.raises(cedge.EdgeError, match=r"170 fF lies outside the sweep \(0 to 160 fF\)"):
        cedge.spice_rows_at(grid, 170.0)


@pytest.mark.parametrize("restia_lit, same", [(1 / 40, True), (1 / 80, False)])
def test_against_text_gives_the_edges_and_2c(tmp_path, restia_lit, same):
    # ngspice reaches 1 dB at 40 fF on drawn_2u0; twice the drawn C (54.16 fF at bcs) then breaks peaking_lit
    spice_slopes = dict.fromkeys(cedge.STATES, 1 / 400) | {"drawn_2u0": 1 / 40}
    restia_slopes = dict.fromkeys(cedge.STATES, 1 / 400) | {"drawn_2u0": restia_lit}
    text, figures = cedge.against_text(stand_in(restia_slopes, []), SIZES,
                                       sweep_csv(tmp_path / "sweep.csv", spice_slopes), CONFIG, step_ff=4.0)
    assert figures["double_ff"] == exact(2 * bias.cmim(4.42, 4.42, "bcs") * 1e15)
    assert figures["spice_edges"]["drawn_2u0"] == cedge.Edge(exact(40.0, 1e-9), "inside")
    assert figures["spice_rows"]["peaking_lit"] == exact(figures["double_ff"] / 40, 1e-6)
    assert figures["same_break"] is same
    if same:
        assert abs(figures["errors"]["drawn_2u0"]) < 1e-9
        assert "restia predicts that 2C breaks peaking_lit, and ngspice's sweep breaks peaking_lit: the same." in text
    else:
        assert figures["errors"]["drawn_2u0"] == exact(40.0, 1e-9)
        assert "restia predicts that 2C breaks no row, and ngspice's sweep breaks peaking_lit: not the same." in text
    assert "| drawn_2u0 | 40.0 fF |" in text
