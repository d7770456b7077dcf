from pathlib import Path

import pytest

from restia import passives, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/tia10/sizes.toml"


def hand(w, l, sheet=260.0):
    """rppd at typ as the kit's subcircuit sets its r3_cmc: 260 ohm per square over a width 6 nm wider
    than drawn, 35 ohm um of contact at each end, and 90 aF/um2 of area and 25 aF/um of edge on each
    half of the body and its 0.86 um of heads."""
    resistance = sheet * l / (w + 0.006) + 2 * 35.0 / w
    half = l + 0.86
    capacitance = 2 * (0.5 * half * w * 90e-18 + (half + w) * 25e-18)
    return resistance, capacitance


@pytest.mark.parametrize("w, l", [(0.5, 20.0), (1.0, 5.0)])
def test_segment_against_a_hand_calculation(tmp_path, w, l):
    resistance, capacitance = passives.rppd(w, l, tmp_path / "run")
    expected_r, expected_c = hand(w, l)
    assert resistance == pytest.approx(expected_r, rel=0.02, abs=0)
    assert capacitance == pytest.approx(expected_c, rel=0.02, abs=0)


def test_corners_move_the_sheet_resistance(tmp_path):
    low, _ = passives.rppd(0.5, 20.0, tmp_path / "bcs", res="bcs")
    high, _ = passives.rppd(0.5, 20.0, tmp_path / "wcs", res="wcs")
    assert low == pytest.approx(hand(0.5, 20.0, 234.0)[0], rel=0.02, abs=0)
    assert high == pytest.approx(hand(0.5, 20.0, 286.0)[0], rel=0.02, abs=0)


def test_feedback_resistor_of_the_sizes(tmp_path):
    drawn = sizes.read(SIZES)
    rf = passives.feedback_resistor(drawn, tmp_path / "run")
    one = passives.rppd(drawn.rf.w, drawn.rf.l, tmp_path / "one")
    assert rf.segments == drawn.rf.segments == 8
    assert rf.resistance == pytest.approx(8 * one[0], rel=1e-9, abs=0)
    assert rf.capacitance == pytest.approx(8 * one[1], rel=1e-9, abs=0)
    # its Rf alone, or the path of the file, give the same
    assert passives.feedback_resistor(drawn.rf, tmp_path / "rf") == rf
    assert passives.feedback_resistor(SIZES, tmp_path / "path") == rf


def test_bad_sizes_fail_in_the_reader(tmp_path):
    # the faults of [rf] are the reader's, tested in test_sizes.py
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("segments = 8", "segments = 2.5", 1))
    with pytest.raises(sizes.SizesError, match="rf.segments must be a whole number of at least 1, not 2.5"):
        passives.feedback_resistor(path, tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="ngspice: ngspice exited 1 in"):
        passives.rppd(0.5, 20.0, tmp_path / "run", res="nocorner")


@pytest.mark.parametrize("w, l", [(0.0, 20.0), (0.5, 0.0), (-0.5, 20.0)])
def test_segment_of_no_size_fails(tmp_path, w, l):
    with pytest.raises(passives.PassiveError, match=f"rppd of {w} x {l} um: both sides must be positive"):
        passives.rppd(w, l, tmp_path / "run")


@pytest.mark.parametrize("resistance, capacitance, passes", [
    (1.0e4, 1e-15, True), (1e-300, 1e-300, True), (0.0, 1e-15, False), (1.0e4, 0.0, False), (-1.0e4, 1e-15, False),
])
def test_segment_figures_must_be_positive(tmp_path, monkeypatch, resistance, capacitance, passes):
    printed = f"resistance = {resistance!r}\ncapacitance = {capacitance!r}\n"
    monkeypatch.setattr(passives, "run_deck", lambda text, folder: printed)
    if passes:
        assert passives.rppd(0.5, 20.0, tmp_path / "run") == (resistance, capacitance)
    else:
        with pytest.raises(passives.PassiveError, match=f"gave R = {resistance!r} and C = {capacitance!r}"):
            passives.rppd(0.5, 20.0, tmp_path / "run")


def test_segment_figures_must_be_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(passives, "run_deck", lambda text, folder: "resistance = 1e4\n")
    with pytest.raises(passives.PassiveError, match="ngspice: figures not printed: capacitance"):
        passives.rppd(0.5, 20.0, tmp_path / "run")
