import math
from pathlib import Path

import numpy as np
import pytest

from restia import bias, mismatch
from restia.spice import read_corners, run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/tia10/sizes.toml"

# the netlist and the Monte Carlo runs are made once a module, on one xdist worker
pytestmark = pytest.mark.xdist_group("mismatch")


@pytest.fixture(scope="module")
def tt():
    return read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]


@pytest.fixture(scope="module")
def corner(tt):
    return bias.Corner(tt["process"], tt["temp"], tt["vdd"])


def table_text(sigmas=lambda device, length, width: (2.0, 0.4), skip=None, header=mismatch.HEADER_KEYS):
    lines = [f"# {key}: test" if key != "units" else f"# units: {mismatch.UNITS}" for key in header]
    lines.append(",".join(mismatch.COLUMNS))
    for device in mismatch.DEVICES:
        for length in mismatch.LENGTHS:
            for width in mismatch.WIDTHS:
                if (device, length, width) == skip:
                    continue
                sigma_vt, sigma_beta = sigmas(device, length, width)
                lines.append(f"{device},{length:g},{width:g},{sigma_vt},{sigma_beta}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    return path


# extraction

def test_extraction_of_a_square_law_finger_by_hand():
    # I = beta (VGS - VT)^2 with VT = 0.4 V, so gm/I = 2 / (VGS - VT): 6.667 and 3.333 /V;
    # a 3 mV shift and a 2 % factor give I/I0 = 1.02 (1 - 0.003 / Vov)^2 at each gate voltage
    overdrive = np.array(mismatch.GATE_VOLTAGES) - 0.4
    nominal = 1e-4 * overdrive ** 2
    gm = 2e-4 * overdrive
    shifted = 1.02e-4 * (overdrive - 0.003) ** 2
    threshold, factor = mismatch.extract(nominal, gm, shifted)
    # the linearisation leaves (0.003 / Vov)^2 terms: 2.5e-5 and 6.25e-6 in ln(I)
    assert threshold == pytest.approx(0.003, rel=0.02)
    assert factor == pytest.approx(0.02, rel=0.02)


def test_extraction_needs_strong_inversion():
    with pytest.raises(mismatch.MismatchError, match="not in strong inversion"):
        mismatch.extract([1e-6, 2e-6], [1e-5, 3e-5], [1e-6, 2e-6])


KNOWN = """* a finger of {device} with a known threshold shift and current factor
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 {drain}
vg g 0 0
.subckt known d g s b w=2u l=1u ng=1 rfmode=0 pre_layout=1 delvto=0 factuo=1
.include sg13g2_moslv_parm.lib
nk d g s b sg13g2_lv_{kind}_psp w={{w}} l={{l}} nf=1 ngcon=2 delvto={{delvto}} factuo={{factuo}}
.ends
xnom d g 0 0 known
xshift d g 0 0 known delvto={delvto} factuo={factuo}
.control
save @n.xnom.nk[ids] @n.xshift.nk[ids] @n.xnom.nk[gm]
set wr_singlescale
set wr_vecnames
dc vg {low} {high} {step}
wrdata currents0.txt @n.xnom.nk[ids] @n.xshift.nk[ids] @n.xnom.nk[gm]
.endc
.end
"""


@pytest.mark.parametrize("kind, delvto, factuo", [("nmos", 0.005, 1.02), ("pmos", 0.005, 1.02),
                                                  ("nmos", -0.003, 0.99)])
def test_extraction_returns_a_known_delvto_and_factor(tmp_path, kind, delvto, factuo):
    # the PSP model of the kit with delvto and factuo set, against the same model without them;
    # factuo scales the low-field mobility, which velocity saturation at L = 1 um passes on at about 0.96
    sign = -1 if kind == "pmos" else 1
    low, high = mismatch.GATE_VOLTAGES
    deck = KNOWN.format(device=kind, kind=kind, drain=sign * mismatch.DRAIN_VOLTAGE, delvto=delvto, factuo=factuo,
                        low=sign * low, high=sign * high, step=sign * (high - low))
    run_deck(deck, tmp_path)
    names = ["@n.xnom.nk[ids]", "@n.xshift.nk[ids]", "@n.xnom.nk[gm]"]
    currents = mismatch.read_currents(tmp_path, names)
    threshold, factor = mismatch.extract(currents[names[0]], currents[names[2]], currents[names[1]])
    assert threshold == pytest.approx(delvto, rel=0.03)
    assert factor == pytest.approx(factuo - 1, rel=0.06)


# the table

def test_committed_table_reads_and_names_its_run():
    table = mismatch.Table.read()
    assert table.header["generator"] == mismatch.GENERATOR
    assert table.header["samples"] == str(mismatch.SAMPLES)
    assert table.header["seed"].startswith(str(mismatch.SEED))
    assert table.header["method"] == mismatch.METHOD
    assert len(table.sigmas) == len(mismatch.DEVICES) * len(mismatch.LENGTHS) * len(mismatch.WIDTHS)


def test_unit_sigma_against_a_second_monte_carlo(tmp_path):
    # another seed and count at tia10's nmos finger; a sigma of n samples has a relative error of
    # 1/sqrt(2n), so the two must agree within three of the combined errors
    table = mismatch.Table.read()
    samples, seed = 600, 9001
    [(_, _, _, sigma_vt, sigma_beta)] = mismatch.simulate(("sg13_lv_nmos", 1.0, (2.0,), samples, seed, tmp_path))
    unit = table.unit("sg13_lv_nmos", 1.0, 2.0)
    bound = 3 * math.sqrt(1 / (2 * samples) + 1 / (2 * int(table.header["samples"])))
    assert sigma_vt * 1e-3 == pytest.approx(unit.threshold, rel=bound)
    assert sigma_beta * 1e-2 == pytest.approx(unit.factor, rel=bound)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=r"mismatch.csv is missing; `restia mismatch` writes it"):
        mismatch.Table.read(tmp_path / "mismatch.csv")


@pytest.mark.parametrize("row, column, text", [
    ("sg13_lv_nmos,1,2,", "sigma_vt", "0"),
    ("sg13_lv_nmos,1,2,", "sigma_vt", "-2"),
    ("sg13_lv_pmos,1,4,", "sigma_beta", "0"),
])
def test_a_sigma_that_is_not_positive_is_named(tmp_path, row, column, text):
    lines = mismatch.TABLE.read_text().splitlines()
    number = next(index for index, line in enumerate(lines, start=1) if line.startswith(row))
    fields = lines[number - 1].split(",")
    fields[mismatch.COLUMNS.index(column)] = text
    lines[number - 1] = ",".join(fields)
    path = write(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(mismatch.MismatchError,
                       match=rf"mismatch.csv: line {number}: {column} is {text}, not a positive number$"):
        mismatch.Table.read(path)


def test_missing_row_is_named(tmp_path):
    path = write(tmp_path, table_text(skip=("sg13_lv_pmos", 0.5, 4.0)))
    with pytest.raises(mismatch.MismatchError, match=r"mismatch.csv: no row for sg13_lv_pmos at L = 0.5 um, W = 4 um"):
        mismatch.Table.read(path)


def test_non_number_is_named(tmp_path):
    text = table_text().replace("sg13_lv_nmos,1,2,2.0,0.4", "sg13_lv_nmos,1,2,two,0.4")
    with pytest.raises(mismatch.MismatchError, match=r"mismatch.csv: line \d+: 'two' in column sigma_vt is not a number"):
        mismatch.Table.read(write(tmp_path, text))


def test_missing_header_line_is_named(tmp_path):
    header = tuple(key for key in mismatch.HEADER_KEYS if key != "seed")
    with pytest.raises(mismatch.MismatchError, match="mismatch.csv: header line seed is missing"):
        mismatch.Table.read(write(tmp_path, table_text(header=header)))


def test_missing_column_line_is_named(tmp_path):
    text = table_text().replace(",".join(mismatch.COLUMNS) + "\n", "")
    with pytest.raises(mismatch.MismatchError, match="mismatch.csv: the column line must be"):
        mismatch.Table.read(write(tmp_path, text))


def test_length_the_table_lacks_is_named(tmp_path):
    table = mismatch.Table.read(write(tmp_path, table_text()))
    with pytest.raises(mismatch.MismatchError, match=r"has no L = 0.3 um for sg13_lv_nmos"):
        table.unit("sg13_lv_nmos", 0.3, 2.0)


def test_width_the_table_lacks_is_named(tmp_path):
    table = mismatch.Table.read(write(tmp_path, table_text()))
    with pytest.raises(mismatch.MismatchError, match=r"has no finger width W = 3 um for sg13_lv_pmos"):
        table.unit("sg13_lv_pmos", 1.0, 3.0)


def test_sizes_off_the_table_stop_the_prediction(tmp_path, corner):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("pmos_w = 4.0", "pmos_w = 3.0"))
    table = mismatch.Table.read(write(tmp_path, table_text()))
    with pytest.raises(mismatch.MismatchError, match=r"no finger width W = 3 um for sg13_lv_pmos"):
        mismatch.predict_offset(sizes, corner, table)


# the prediction

def part(device, sigma):
    return mismatch.Contribution("stage1", device, sigma, 0.0)


@pytest.mark.parametrize("parts, expected", [((part("nmos", 2e-4), part("pmos", 1e-4)), "nmos"),
                                             ((part("nmos", 1e-4), part("pmos", 2e-4)), "pmos")])
def test_dominant_is_the_larger_in_either_order(parts, expected):
    assert mismatch.dominant(parts).device == expected
    assert mismatch.dominant(parts[::-1]).device == expected


def test_no_contributions_fail():
    with pytest.raises(mismatch.MismatchError, match="no contributions"):
        mismatch.dominant(())


def test_sigma_of_a_contribution_by_hand():
    # 3 and 4 mV give 5 mV, where a linear sum would give 7
    assert mismatch.Contribution("stage1", "nmos", 3e-3, 4e-3).sigma == pytest.approx(5e-3, rel=1e-12, abs=0)
    assert mismatch.Contribution("stage1", "nmos", 4e-3, 3e-3).sigma == pytest.approx(5e-3, rel=1e-12, abs=0)
    offset = mismatch.Offset(0.0, (part("nmos", 3e-3), part("pmos", 4e-3)), ())
    assert offset.sigma == pytest.approx(5e-3, rel=1e-12, abs=0)
    assert offset.three_sigma == pytest.approx(15e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("large, expected", [("sg13_lv_nmos", "replica nmos"), ("sg13_lv_pmos", "replica pmos")])
def test_prediction_reports_the_dominant_device(tmp_path, corner, large, expected):
    # the replica has the fewest fingers, so the device given the larger sigma leads there
    def sigmas(device, length, width):
        return (20.0, 0.1) if device == large and width != 1.0 else (0.5, 0.1)
    table = mismatch.Table.read(write(tmp_path, table_text(sigmas)))
    result = mismatch.predict_offset(SIZES, corner, table)
    assert result.dominant.name == expected
    assert result.three_sigma == pytest.approx(3 * math.sqrt(sum(p.sigma ** 2 for p in result.contributions)))


def test_stage_two_is_referred_over_stage_one_gain(tmp_path, corner):
    table = mismatch.Table.read(write(tmp_path, table_text()))
    result = mismatch.predict_offset(SIZES, corner, table)
    first, second = (next(p for p in result.contributions if p.name == f"stage{index} nmos") for index in (1, 2))
    fingers = 20 / 3
    # same unit and operating point: stage two's share is stage one's over A1, times sqrt(20/3) for its fingers
    assert second.threshold == pytest.approx(first.threshold / result.gains[0] * math.sqrt(fingers), rel=0.02)


def test_stage_three_is_referred_over_the_gain_of_stages_one_and_two(tmp_path, corner):
    # the three drawn stages sit at one operating point, so every share of stage three is stage one's over
    # A1 A2, times sqrt(20/3) for its fingers
    table = mismatch.Table.read(write(tmp_path, table_text()))
    result = mismatch.predict_offset(SIZES, corner, table)
    fingers = 20 / 3
    for device in ("nmos", "pmos", "diode"):
        first, third = (next(p for p in result.contributions if p.name == f"stage{index} {device}")
                        for index in (1, 3))
        scale = math.sqrt(fingers) / (result.gains[0] * result.gains[1])
        assert third.threshold == pytest.approx(first.threshold * scale, rel=1e-6, abs=0), device
        assert third.factor == pytest.approx(first.factor * scale, rel=1e-6, abs=0), device


def test_prediction_against_a_monte_carlo_of_the_schematic(netlist, tt, corner):
    # 60 copies of the cell a run, each drawing its own mismatch, at three seeds; the pooled 3 sigma of
    # 180 samples has a relative error of about 5 %, and the prediction must lie within 20 % of it
    offsets = mismatch.block_offsets(netlist, tt, 60, (1, 2, 3), netlist.parent / "block")
    pooled = np.concatenate(list(offsets.values()))
    measured = mismatch.SIGMAS * np.std(pooled, ddof=1)
    predicted = mismatch.predict_offset(SIZES, corner)
    assert predicted.three_sigma == pytest.approx(measured, rel=0.2)
    assert abs(np.mean(pooled)) < measured
