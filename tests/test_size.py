import csv
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from restia import bias, cli, predict, size
from restia import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "design/tia10/spec.toml"
CONFIG = ROOT / "signoff/tia10.toml"
COMPARED = ROOT / "studies/predict/compared.csv"

# one unit of the tables and two stage-one counts, so that a search takes seconds
UNIT = (1.0, 4.0, 2.0, 1.0)
TINY = size.Grid(units=(UNIT,), stage1=(18, 20), replica=(2,), stage2=(3,), stage3=(3,), rf_widths=(0.5,),
                 rf_segments=(8,), fewer=2, solved=2, splits=1, rf_tried=0, confirmed=2)

together = pytest.mark.xdist_group("predict")


def spec_text(**changes):
    values = dict(config=f'"{CONFIG}"', cpd_pf="50.0", cload_ff="100.0", bandwidth_mhz="10.0", budget_ma="1.5",
                  vdd_v="[1.08, 1.32]", temp_c="[-40.0, 85.0]", photocurrent_ua="2.0")
    values.update(changes)
    return "\n".join(f"{key} = {value}" for key, value in values.items() if value is not None) + "\n"


def write_spec(folder, **changes):
    path = folder / "spec.toml"
    path.write_text(spec_text(**changes))
    return path


# the margins

def test_the_margins_are_the_largest_errors_of_the_comparison():
    largest = {}
    with COMPARED.open() as file:
        for entry in csv.DictReader(file):
            largest[entry["figure"]] = max(largest.get(entry["figure"], 0.0), abs(float(entry["error"])))
    for row, (error, unit) in size.ERRORS.items():
        if unit == "abs":
            continue
        assert error == pytest.approx(largest[row], rel=1e-5), row


def test_the_committed_spec_reads_and_agrees_with_the_configuration():
    spec = size.read_spec(SPEC)
    assert (spec.cpd, spec.bandwidth_mhz, spec.budget_ma) == (50e-12, 10.0, 1.5)
    size.check_points(spec, predict.points(ROOT / spec.config))
    limits = size.read_limits(spec)
    assert limits["supply_current"].needed == pytest.approx(1.5 * 0.0202578)
    assert "noise_stretch" not in limits and "area" not in limits


# the pick

def candidate(noise, c_ff, l=1.0, stage1=20):
    design = size.Design(l, 4.0, 2.0, 1.0, stage1, 2, 3, 3, 0.5, 8)
    design.rows = [dict(row="noise_input", figure="noise.irn_input_na", where="p", value=noise, unit="nA", room=1.0,
                        needed=0.5, margin=0.5)]
    design.c_ff = c_ff
    return design


@pytest.mark.parametrize("flip", [False, True])
def test_within_the_noise_error_the_larger_c_is_picked(flip):
    quiet, large = candidate(18.0, 40.0), candidate(18.0 * 1.04, 90.0, stage1=18)
    chosen, runner_up = size.pick([large, quiet] if flip else [quiet, large])
    assert chosen is large and runner_up is quiet


@pytest.mark.parametrize("flip", [False, True])
def test_beyond_the_noise_error_the_quieter_is_picked(flip):
    quiet, loud = candidate(18.0, 40.0), candidate(18.0 * 1.05, 90.0, l=2.0)
    chosen, runner_up = size.pick([loud, quiet] if flip else [quiet, loud])
    assert chosen is quiet and runner_up is loud


def test_the_next_best_differs_in_l_or_stage_one():
    chosen, runner_up = size.pick([candidate(18.0, 40.0), candidate(18.1, 30.0), candidate(19.5, 20.0, stage1=16)])
    assert chosen.c_ff == 40.0 and runner_up.stage1 == 16


def test_a_design_that_misses_a_row_is_never_picked():
    missing = candidate(10.0, 100.0)
    missing.rows[0]["margin"] = -0.01
    chosen, _ = size.pick([missing, candidate(18.0, 40.0)])
    assert chosen.noise == 18.0


# the solve of C against stand-in figures

@dataclass
class Figures:
    rows: list


LIMITS = {
    "bandwidth": size.Limit("bandwidth", "ac.bw_mhz", "MHz", 10.0, None, 0.05),
    "peaking": size.Limit("peaking", "ac.peaking_db", "dB", None, 1.0, 0.05),
    "peaking_lit": size.Limit("peaking_lit", "ac.peaking_lit_db", "dB", None, 1.0, 0.1),
    "noise_input": size.Limit("noise_input", "noise.irn_input_na", "nA", None, 20.0, 0.875),
}


def stand_in(dark, lit):
    """Peaking in dB of the dark and lit states as functions of C's side; bandwidth falls with Rf and Cf."""
    def evaluate(sizes, points):
        side = sizes.c.w
        return Figures([dict(row="bandwidth", where="p", value=20 - 0.2 * sizes.rf.l - 0.1 * sizes.cf.w),
                        dict(row="peaking", where="p", value=dark(side)),
                        dict(row="peaking_lit", where="p", value=lit(side)),
                        dict(row="noise_input", where="p", value=15.0)])
    return evaluate


def solved(dark, lit):
    solver = size.Solver(stand_in(dark, lit), LIMITS, {"p": "typ"})
    return solver.solve(size.Design(*UNIT, 20, 2, 3, 3, 0.5, 8), ["p"])


def least_peaking_margin(design):
    return min((entry for entry in design.rows if entry["figure"] in size.PEAKING_FIGURES),
               key=lambda entry: entry["margin"])


def test_lit_peaking_binds_c():
    # 0.9 dB at 12.857 um, inside the 16 um that C may reach
    design = solved(lambda side: 0.02 * side, lambda side: 0.07 * side)
    assert design.met and design.c_side == pytest.approx(12.85, rel=1e-9, abs=0)
    assert least_peaking_margin(design)["row"] == "peaking_lit"
    assert (design.cf_side, design.rf_l) == (2.0, 40.0)


def test_dark_peaking_binds_c():
    # 0.95 dB at 13.571 um
    design = solved(lambda side: 0.07 * side, lambda side: 0.02 * side)
    assert design.met and design.c_side == pytest.approx(13.55, rel=1e-9, abs=0)
    assert least_peaking_margin(design)["row"] == "peaking"


def test_c_keeps_the_edge_error_in_ff_below_the_edge():
    # peaking crosses 1 dB steeply at a side of 10 um, so the edge error binds before the dB margin
    design = solved(lambda side: 0.0, lambda side: 1.0 + 10.0 * (side - 10.0))
    edge = bias.cmim(10.0, 10.0, "typ") * 1e15
    assert design.c_margin_ff >= size.C_EDGE_ERROR_FF
    assert bias.cmim(design.c_side + size.SIDE_STEP, design.c_side + size.SIDE_STEP, "typ") * 1e15 > \
        edge - size.C_EDGE_ERROR_FF


# the search on one unit

def least_current():
    every = predict.points(CONFIG)
    currents = size.finger_currents(UNIT, every)
    return (18 + 2 + 3 + 3) * max(currents.values()) * 1e3 / (1 - size.ERRORS["supply_current"][0] / 100)


@together
def test_a_budget_just_above_the_least_passes(tmp_path):
    spec = size.read_spec(write_spec(tmp_path, budget_ma=f"{least_current() * 1.001:.6f}"))
    found = size.search(spec, TINY, jobs=1, say=lambda line: None)
    assert found.chosen.stage1 == 18 and found.chosen.met
    out = size.write(found.chosen, tmp_path / "sizes.toml", "restia size spec.toml")
    assert sizes_file.read(out).stage1.fingers == 18
    assert out.read_text().splitlines()[1] == "# generated by: restia size spec.toml; do not edit"


@together
def test_a_budget_just_below_the_least_fails_and_names_the_supply_row(tmp_path):
    spec = size.read_spec(write_spec(tmp_path, budget_ma=f"{least_current() * 0.999:.6f}"))
    with pytest.raises(size.SizeError, match=r"supply_current binds, the least design draws [\d.]+ mA at \w+, "
                                             r"[\d.e-]+ mA over"):
        size.search(spec, TINY, jobs=1, say=lambda line: None)


# bad input

@pytest.mark.parametrize("changes, message", [
    (dict(budget_ma=None), "budget_ma is missing"),
    (dict(cpd_pf="0.0"), "cpd_pf must be a positive number, not 0.0"),
    (dict(cpd_pf="-50.0"), "cpd_pf must be a positive number, not -50.0"),
    (dict(bandwidth_mhz="0"), "bandwidth_mhz must be a positive number, not 0"),
    (dict(bandwidth_mhz="-10.0"), "bandwidth_mhz must be a positive number, not -10.0"),
    (dict(cload_ff="200.0"), "cload_ff is 200 fF, but point tt"),
    (dict(photocurrent_ua="3.0"), "photocurrent_ua of 3 uA is beyond the light states"),
])
def test_a_bad_spec_stops_and_writes_nothing(tmp_path, capsys, changes, message):
    out = tmp_path / "sizes.toml"
    assert cli.main(["size", str(write_spec(tmp_path, **changes)), "--out", str(out), "--reduced"]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_process_the_tables_lack_stops_and_writes_nothing(tmp_path, capsys):
    limits = (ROOT / "signoff/tia10.limits.toml").read_text()
    config = tmp_path / "tia10.toml"
    config.write_text(re.sub(r'name = "sf"\nprocess = "sf"', 'name = "sf"\nprocess = "nokit"', limits))
    out = tmp_path / "sizes.toml"
    assert cli.main(["size", str(write_spec(tmp_path, config=f'"{config}"')), "--out", str(out), "--reduced"]) == 1
    assert "point sf: process nokit" in capsys.readouterr().err
    assert not out.exists()


def test_a_budget_that_fits_but_misses_a_row_names_that_row(tmp_path):
    spec = size.read_spec(write_spec(tmp_path))
    limits = size.read_limits(spec)
    near, far = candidate(19.5, 10.0), candidate(21.0, 10.0, stage1=16)
    for design, value in ((near, 19.5), (far, 21.0)):
        design.rows = size.margins([dict(row="noise_input", where="x_ss_108_t85_bcs", value=value)], limits)
    for order in ([near, far], [far, near]):
        found = size.Search(spec, limits, viable=1, solved=order)
        message = size.shortfall(found, 1.5e-3)
        assert "noise_input binds" in message and "fingers 20" in message
        assert "misses it by 0.3751 nA at x_ss_108_t85_bcs" in message
