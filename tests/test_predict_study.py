"""restia predict held to the crossings run committed under tests/cases/predict."""
import subprocess
import sys
from pathlib import Path

import pytest

from restia import against, cli, predict

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/predict"
SIZES = ROOT / "design/tia10/sizes.toml"

# worst points that miss on the drawn design; each stays a listed miss until it is met
LISTED = {
    ("offset_corners", ""): "restia's DC model holds no leakage, so its offset at the corners is 0 to 1e-12 mV "
                            "everywhere and its worst point is arbitrary (x_sf_132_t85_typ, where signoff reads "
                            "-0.12253 mV against its worst -0.12619 mV at x_sf_132_t85_wcs, 2.9 % apart)",
    ("stability", ""): "signoff's tails of 8e-8 to 3.2e-7 % are ngspice's numerical floor, which no linear model "
                       "reproduces; restia's is 4.5e-71 % at tt against signoff's worst at x_ss_108_m40_typ",
}


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("predict")
    prediction = predict.evaluate(SIZES)
    predict.write_csv(prediction, folder / "predicted.csv")
    predict.write_states_csv(prediction, folder / "states.csv")
    config = folder / "crossings.toml"
    config.write_text(predict.crossings().crossings_config(predict.CONFIG)[0])
    return against.compare(folder / "predicted.csv", folder / "states.csv", CASES / "values.csv",
                           CASES / "states.csv", config)


def test_every_point_and_state_of_the_run_is_compared(compared):
    assert len(compared.points) == 63
    assert len(compared.figures) == 2458


def test_every_figure_within_its_tolerance(compared):
    assert [(figure.figure, figure.where, figure.error) for figure in compared.misses] == []


def worst_cases():
    cases = []
    for row in ("transimpedance", "bandwidth", "peaking", "noise", "noise_input", "noise_stretch", "offset",
                "offset_corners", "supply_current", "stability", "bandwidth_lit", "peaking_lit", "decision_swing"):
        reason = LISTED.get((row, ""))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        cases.append(pytest.param(row, marks=marks, id=row))
    return cases


@pytest.mark.parametrize("row", worst_cases())
def test_worst_point_of_each_row(compared, row):
    found = [test for test in compared.worst if test.figure == row and not test.state]
    assert len(found) == 1, [test.figure for test in compared.worst]
    test = found[0]
    assert test.holds, (test.predicted_where, test.predicted, test.simulated_where, test.simulated,
                        test.simulated_at_predicted)


def test_worst_light_level_of_each_figure(compared):
    held = [test for test in compared.worst if test.gates and test.state]
    assert held, "no worst point over the light states is held"
    assert [(test.figure, test.state) for test in held if not test.holds] == []


def test_command_writes_the_report(tmp_path):
    command = [sys.executable, "-m", "restia", "predict", SIZES, "--out", tmp_path, "--against", CASES / "values.csv",
               "--states", CASES / "states.csv", "--crossings-run", "make crossings at 5d93ac2, 2026-12-22"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    # the listed misses make the comparison a miss
    assert result.returncode == 1, result.stderr
    assert result.stdout.strip().endswith(f"restia predict --against: miss, see {tmp_path / 'report.md'}")
    text = (tmp_path / "report.md").read_text()
    assert "make crossings at 5d93ac2, 2026-12-22" in text
    assert "Verdict: miss. 0 of 2458 figures lie outside their tolerance, and 2 of 16 worst points lie apart." in text
    assert (tmp_path / "compared.csv").read_text().count("\n") == 2459


def test_against_without_the_states_stops(tmp_path):
    command = [sys.executable, "-m", "restia", "predict", SIZES, "--out", tmp_path, "--against", CASES / "values.csv"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stderr.strip() == ("restia predict: --against needs --states, signoff's states table of the same "
                                     "run, and --out")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text, seconds", [
    ("PASS  lock  1 of 1 items passed, 0 s\nPASS  spec         13 of 13 items passed, 247 s\n", 247.0),
    ("FAIL  spec         12 of 13 items passed, 1301.5 s\nSIGNOFF FAIL\n", 1301.5),
])
def test_spec_time_is_read_from_the_log(tmp_path, text, seconds):
    log = tmp_path / "signoff.log"
    log.write_text(text)
    assert cli.spec_seconds(log) == seconds


@pytest.mark.parametrize("text, count", [
    ("PASS  lvs  2 of 2 items passed, 5 s\n", 0),
    ("PASS  spec  13 of 13 items passed, about a minute\n", 0),
    ("PASS  spec  13 of 13 items passed, 247 s\nPASS  spec  13 of 13 items passed, 250 s\n", 2),
])
def test_log_without_one_spec_time_stops(tmp_path, text, count):
    log = tmp_path / "signoff.log"
    log.write_text(text)
    with pytest.raises(predict.PredictError, match=f"signoff.log: {count} lines give the spec group's time, not one"):
        cli.spec_seconds(log)
