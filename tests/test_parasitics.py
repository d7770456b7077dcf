import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from restia import closedloop, loop, noise
from restia import parasitics as wiring
from restia import twoport as tp
from restia.sizes import SizesError
from restia.spice import read_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/parasitics"
SIZES = ROOT / "design/tia10/sizes.toml"
FEMTO = 1e-15


def near(expected, rel=1e-9):
    # pytest.approx alone would pass any two values in F or V^2/Hz, by its absolute tolerance of 1e-12
    return pytest.approx(expected, rel=rel, abs=0)


# make builds into the repository's build/, so every test of the extraction shares the make group's worker
BUILT = pytest.mark.xdist_group("make")


@pytest.fixture(scope="module")
def extracted(make, tmp_path_factory):
    """signoff's RC extraction of the drawn layout; its sub-node names change from run to run."""
    built = make("schematic", "layout")
    if built.returncode != 0:
        pytest.fail(f"make schematic layout failed:\n{built.stdout}{built.stderr}", pytrace=False)
    folder = tmp_path_factory.mktemp("extracted")
    # --out keeps signoff's logs out of build/signoff, which it empties first
    result = subprocess.run(["signoff", "extract", "signoff/tia10.toml", "tia10", "--to", folder / "netlist",
                             "--out", folder / "logs"], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{result.stdout}{result.stderr}", pytrace=False)
    return folder / "netlist/tia10.spice"


# reading the extracted netlist

@pytest.mark.parametrize("net", wiring.NETS)
def test_netlist_without_a_net_names_it(tmp_path, net):
    kept = [line for line in (CASES / "five_nets.spice").read_text().splitlines()
            if line.startswith(".") or not re.search(rf"\s{net}(__\S*)?(\s|$)", line)]
    path = tmp_path / "cut.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(wiring.ParasiticsError, match=rf"cut.spice: no capacitance on net {net} in subcircuit tia10"):
        wiring.read_netlist(path)


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "line 5 has no capacitance in farad: 'C2 n2 vss 1x5f'"),
    ("garbled_nodes", "line 6 is not a capacitor with two nodes and a value: 'C3 out 1f'"),
    ("negative_value", "line 8 has a capacitance that is not a non-negative number: 'C9 n2 out -0.125f'"),
])
def test_garbled_capacitor_names_the_line(case, message):
    with pytest.raises(wiring.ParasiticsError, match=re.escape(f"{case}.spice: {message}")):
        wiring.read_netlist(CASES / f"{case}.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(wiring.ParasiticsError, match="other.spice: has no subcircuit tia10"):
        wiring.read_netlist(path)


def test_couplings_read_alike_in_either_order():
    forward = wiring.read_netlist(CASES / "couplings_forward.spice")
    reverse = wiring.read_netlist(CASES / "couplings_reverse.spice")
    values = {pair: (index + 1) * FEMTO for index, pair in enumerate(wiring.PAIRS)}
    for extraction in (forward, reverse):
        assert extraction.coupling == pytest.approx(values, rel=1e-12, abs=0)
        assert all(value == 0 for ground in extraction.ground.values() for value in ground.values())


def test_pieces_of_a_net_are_summed():
    extraction = wiring.read_netlist(CASES / "five_nets.spice")
    assert extraction.sub_nodes == {"in": 3, "n1": 2, "n2": 1, "out": 2, "ref": 1}
    assert extraction.ground["in"] == near({"vdd": 4 * FEMTO, "vss": 3 * FEMTO, "substrate": 0, "other": 0})
    assert extraction.ground["out"]["vss"] == near(5 * FEMTO)
    assert extraction.coupling["in_n1"] == near(0.5 * FEMTO)
    assert extraction.coupling["n1_n2"] == near(0.25 * FEMTO)
    assert extraction.coupling["n2_out"] == near(0.125 * FEMTO)


def test_nodes_outside_the_nets_are_accounted_for():
    extraction = wiring.read_netlist(CASES / "other_nodes.spice")
    assert extraction.ground["in"]["other"] == near(0.5 * FEMTO)
    assert extraction.ground["out"]["other"] == near(0.25 * FEMTO)
    assert extraction.rf_chain == near(3 * FEMTO)
    assert extraction.floating == near(4 * FEMTO)
    assert extraction.between == near(0.125 * FEMTO)


def test_model_takes_ref_and_other_nodes_as_ground():
    extraction = wiring.read_netlist(CASES / "couplings_forward.spice")
    carried = wiring.model(extraction)
    assert carried.in_ground == near(4 * FEMTO)
    assert carried.n1_ground == near(7 * FEMTO)
    assert carried.n2_ground == near(9 * FEMTO)
    assert carried.out_ground == near(10 * FEMTO)
    assert (carried.in_n1, carried.in_n2, carried.in_out, carried.n1_n2, carried.n1_out, carried.n2_out) == \
        near((1 * FEMTO, 2 * FEMTO, 3 * FEMTO, 5 * FEMTO, 6 * FEMTO, 8 * FEMTO))
    other = wiring.model(wiring.read_netlist(CASES / "other_nodes.spice"))
    assert other.in_ground == near(10.5 * FEMTO)
    assert other.rf_chain == near(3 * FEMTO)


@BUILT
def test_extraction_reads_the_three_couplings_of_the_review(extracted):
    extraction = wiring.read_netlist(extracted)
    for pair in ("in_n1", "n1_n2", "n2_out", "in_n2", "in_out"):
        assert extraction.coupling[pair] > 0.1 * FEMTO, pair
    assert extraction.sub_nodes["in"] > 1


# the committed record and its scaling

@pytest.fixture
def record(extracted, tmp_path):
    return wiring.write(wiring.read_netlist(extracted), extracted, SIZES, tmp_path / "parasitics.toml", "today")


@BUILT
def test_record_names_its_generator(record, extracted):
    first = record.read_text().splitlines()[:3]
    assert first[1] == f"# generated by: restia parasitics {extracted} {SIZES} --out {record}"


@BUILT
def test_unchanged_sizes_give_the_extracted_values(record, extracted, tmp_path):
    exact = wiring.model(wiring.read_netlist(extracted))
    carried = wiring.load(record, SIZES)
    assert not carried.estimate
    for field in dataclasses.fields(tp.Parasitics):
        if field.name != "estimate":
            assert getattr(carried, field.name) == pytest.approx(getattr(exact, field.name), rel=1e-5, abs=1e-24)

    # the digest is of the values, so a comment does not make an estimate
    commented = tmp_path / "commented.toml"
    commented.write_text("# the same sizes\n" + SIZES.read_text())
    assert wiring.load(record, commented) == carried


@BUILT
def test_changed_sizes_are_scaled_and_marked_as_estimates(record, extracted):
    exact = wiring.model(wiring.read_netlist(extracted))
    carried = wiring.load(record, CASES / "stage1_24_fingers.toml")
    assert carried.estimate

    # in holds stage one's gates (6 um a finger), n1 its drains (7 um) and stage two's gates (3 x 6 um);
    # n2, out and the replica are unchanged; the array grows from 28 to 32 fingers
    extraction = wiring.read_netlist(extracted)
    grounded = {net: sum(extraction.ground[net].values()) for net in wiring.NETS}
    ref = extraction.coupling
    assert carried.in_ground == near(grounded["in"] * 144 / 120 + ref["in_ref"] * 32 / 28, rel=1e-5)
    assert carried.n1_ground == near(grounded["n1"] * 186 / 158 + ref["n1_ref"] * 32 / 28, rel=1e-5)
    assert carried.n2_ground == near(grounded["n2"] + ref["n2_ref"] * 32 / 28, rel=1e-5)
    assert carried.out_ground == near(grounded["out"] + ref["out_ref"] * 32 / 28, rel=1e-5)
    for name in ("in_n1", "n1_n2", "n2_out", "in_n2", "in_out"):
        assert getattr(carried, name) == near(getattr(exact, name) * 32 / 28, rel=1e-5), name
    assert carried.rf_chain == near(exact.rf_chain, rel=1e-5)


@BUILT
def test_stage_three_scales_out_by_its_own_drains(record, extracted):
    carried = wiring.load(record, CASES / "stage3_5_fingers.toml")
    assert carried.estimate

    # out holds stage three's drains (7 um a finger), n2 stage two's drains (3 x 7 um) and stage three's
    # gates (6 um); the array grows from 28 to 30 fingers
    extraction = wiring.read_netlist(extracted)
    grounded = {net: sum(extraction.ground[net].values()) for net in wiring.NETS}
    ref = extraction.coupling
    assert carried.out_ground == near(grounded["out"] * 35 / 21 + ref["out_ref"] * 30 / 28, rel=1e-5)
    assert carried.n2_ground == near(grounded["n2"] * 51 / 39 + ref["n2_ref"] * 30 / 28, rel=1e-5)
    assert carried.n1_ground == near(grounded["n1"] + ref["n1_ref"] * 30 / 28, rel=1e-5)


@BUILT
def test_rf_chain_scales_by_the_segment_count(record, extracted):
    exact = wiring.model(wiring.read_netlist(extracted))
    carried = wiring.load(record, CASES / "rf_10_segments.toml")
    assert carried.estimate
    assert carried.rf_chain == near(exact.rf_chain * 10 / 8, rel=1e-5)
    for field in dataclasses.fields(tp.Parasitics):
        if field.name not in ("estimate", "rf_chain"):
            assert getattr(carried, field.name) == near(getattr(exact, field.name), rel=1e-5), field.name


@BUILT
def test_record_whose_sizes_do_not_match_their_digest_fails(record):
    record.write_text(record.read_text().replace("fingers = 20", "fingers = 22"))
    with pytest.raises(wiring.ParasiticsError, match=r"\[sizes\] does not match its digest"):
        wiring.load(record, SIZES)


@BUILT
@pytest.mark.parametrize("old, new, message", [
    ("in_n2 = ", "in_n2 = -", r"in_n2 is -[0-9.]+, not a non-negative capacitance in fF"),
    ("[ground.n2]", "[ground.n9]", r"\[ground.n2\] is missing"),
])
def test_garbled_record_fails(record, old, new, message):
    record.write_text(record.read_text().replace(old, new))
    with pytest.raises(wiring.ParasiticsError, match=message):
        wiring.load(record, SIZES)


def test_sizes_without_a_group_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[replica]", "[copy]"))
    with pytest.raises(SizesError, match=r"sizes.toml: table \[replica\] is missing"):
        wiring.read_sizes(path)


@BUILT
def test_digest_counts_an_integer_width_as_unchanged(record, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("nmos_w = 2.0", "nmos_w = 2"))
    assert not wiring.load(record, path).estimate


# the closed-loop model

STAGES = (tp.Stage(gm=5e-3, g_out=7e-4, c_gs=1e-12, c_gd=60e-15, c_out=190e-15, c_dg=80e-15),
          tp.Stage(gm=8e-4, g_out=1.1e-4, c_gs=150e-15, c_gd=9e-15, c_out=28e-15),
          tp.Stage(gm=8e-4, g_out=1.1e-4, c_gs=150e-15, c_gd=12e-15, c_out=28e-15, c_dg=7e-15))
WIRING = tp.Parasitics(in_ground=56e-15, n1_ground=32e-15, n2_ground=15e-15, out_ground=11e-15, in_n1=5.9e-15,
                       n1_n2=1.0e-15, n2_out=2.0e-15, in_n2=0.6e-15, in_out=1.0e-15, rf_chain=1.9e-15)


def folded(parasitics):
    """The loop with every parasitic written into the element it joins, without a parasitics record."""
    one, two, three = STAGES
    stages = (dataclasses.replace(one, c_gd=one.c_gd + parasitics.in_n1, c_dg=one.c_dg + parasitics.in_n1,
                                  c_out=one.c_out + parasitics.n1_ground),
              dataclasses.replace(two, c_gd=two.c_gd + parasitics.n1_n2, c_out=two.c_out + parasitics.n2_ground),
              dataclasses.replace(three, c_gd=three.c_gd + parasitics.n2_out, c_dg=three.c_dg + parasitics.n2_out))
    feedback = loop.Feedback(54e3, 78e-15 + parasitics.in_out, 10.7e-15 + parasitics.rf_chain, 8)
    return loop.Tia(stages, 30e-15 + parasitics.in_n2, feedback, 50e-12 + parasitics.in_ground,
                    100e-15 + parasitics.out_ground)


def carried(parasitics):
    return loop.Tia(STAGES, 30e-15, loop.Feedback(54e3, 78e-15, 10.7e-15, 8), 50e-12, 100e-15, parasitics)


def test_stage_two_keeps_its_reciprocal_coupling():
    stages = WIRING.stages(STAGES)
    assert stages[1].c_dg is None and stages[1].drain_coupling == near(10e-15)
    assert stages[0].c_gd == near(65.9e-15) and stages[0].c_dg == near(85.9e-15)
    assert stages[2].c_gd == near(14e-15) and stages[2].c_dg == near(9e-15)
    assert stages[2].c_out == STAGES[2].c_out


def test_transimpedance_and_poles_see_the_parasitics():
    s = 2j * np.pi * np.logspace(3, 9, 61)
    by_hand, with_wiring, without = folded(WIRING), carried(WIRING), carried(tp.NO_PARASITICS)
    assert loop.transimpedance(s, with_wiring) == pytest.approx(loop.transimpedance(s, by_hand), rel=1e-9)
    assert not np.allclose(loop.transimpedance(s, with_wiring), loop.transimpedance(s, without), rtol=1e-3, atol=0)
    poles = np.sort_complex(loop.polynomials(with_wiring).transimpedance_poles())
    assert poles == pytest.approx(np.sort_complex(loop.polynomials(by_hand).transimpedance_poles()), rel=1e-6)


def test_noise_sees_the_parasitics():
    frequency = np.logspace(3, 9, 61)
    noises = (noise.StageNoise(2e-23, 1e-17),) * 3

    def receiver(tia, parasitics):
        feedback = noise.Feedback(tia.feedback.rf, tia.feedback.cf, tia.feedback.c_r, tia.feedback.segments)
        return noise.Receiver(tia.stages, noises, tia.c, feedback, tia.c_pd, tia.c_load, parasitics)

    by_hand = noise.spectrum(receiver(folded(WIRING), tp.NO_PARASITICS), frequency)
    with_wiring = noise.spectrum(receiver(carried(WIRING), WIRING), frequency)
    without = noise.spectrum(receiver(carried(tp.NO_PARASITICS), tp.NO_PARASITICS), frequency)
    assert with_wiring.output == near(by_hand.output)
    assert with_wiring.transimpedance == near(by_hand.transimpedance)
    assert not np.allclose(with_wiring.output, without.output, rtol=1e-3, atol=0)


def test_ideal_rf_takes_its_inner_wiring_at_both_ends():
    tia = loop.Tia(STAGES, 30e-15, loop.Feedback(54e3, 78e-15), 50e-12, 100e-15, tp.Parasitics(rf_chain=2e-15))
    assert tia.source_capacitance == near(50e-12 + STAGES[0].c_gs + 1e-15)
    assert tia.load_capacitance == near(101e-15)


def test_ideal_rf_takes_its_inner_wiring_at_both_ends_in_the_noise_model():
    parasitics = tp.Parasitics(rf_chain=2e-15)
    receiver = noise.Receiver(STAGES, (noise.StageNoise(2e-23),) * 3, 30e-15, noise.Feedback(54e3, 78e-15),
                              50e-12, 100e-15, parasitics)
    assert receiver.source_capacitance - 50e-12 == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert receiver.load_capacitance == pytest.approx(101e-15, rel=1e-9, abs=0)

    # the same split as loop.Tia, seen in the transimpedance
    tia = loop.Tia(STAGES, 30e-15, loop.Feedback(54e3, 78e-15), 50e-12, 100e-15, parasitics)
    frequency = np.logspace(3, 9, 61)
    assert receiver.transimpedance(frequency) == pytest.approx(
        loop.transimpedance(2j * np.pi * frequency, tia), rel=1e-9, abs=0)


@pytest.mark.parametrize("form", ["3.40", "3.47", "3.50"])
def test_thesis_forms_see_the_parasitics(form):
    frequency = np.logspace(3, 9, 61)
    noises = (noise.StageNoise(2e-23, 1e-17), noise.StageNoise(3e-23, 2e-17), noise.StageNoise(5e-23))

    def receiver(tia, parasitics):
        feedback = noise.Feedback(tia.feedback.rf, tia.feedback.cf, tia.feedback.c_r, tia.feedback.segments)
        return noise.Receiver(tia.stages, noises, tia.c, feedback, tia.c_pd, tia.c_load, parasitics)

    by_hand = noise.spectrum(receiver(folded(WIRING), tp.NO_PARASITICS), frequency, form)
    with_wiring = noise.spectrum(receiver(carried(WIRING), WIRING), frequency, form)
    assert with_wiring.contributions.keys() == by_hand.contributions.keys()
    for name, psd in with_wiring.contributions.items():
        assert psd == pytest.approx(by_hand.contributions[name], rel=1e-9, abs=0), name
    assert with_wiring.input == pytest.approx(by_hand.input, rel=1e-9, abs=0)

    # each of in's wirings on its own moves the input noise
    for name in ("in_ground", "in_n2", "in_out"):
        alone = tp.Parasitics(**{name: getattr(WIRING, name)})
        moved = noise.spectrum(receiver(carried(alone), alone), frequency, form).input
        bare = noise.spectrum(receiver(carried(tp.NO_PARASITICS), tp.NO_PARASITICS), frequency, form).input
        assert np.max(np.abs(moved / bare - 1)) > 1e-5, name


# one point against ngspice on the extracted netlist

@pytest.fixture(scope="module")
def tt():
    return read_corners(ROOT / "signoff/tia10.limits.toml")["tt"]


@pytest.fixture(scope="module")
def one_point(tt, extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_point")
    record = wiring.write(wiring.read_netlist(extracted), extracted, SIZES, folder / "parasitics.toml", "today")
    return (closedloop.predict(SIZES, tt, folder / "with", parasitics=record),
            closedloop.predict(SIZES, tt, folder / "without"),
            closedloop.simulate(extracted, tt, folder / "ngspice"))


@BUILT
@pytest.mark.parametrize("figure", ["zt_ohm", "f3_hz", "noise_v2_hz"])
def test_extracted_netlist_agrees_with_the_parasitics(one_point, figure):
    with_wiring, _, simulated = one_point
    assert not with_wiring.tia.parasitics.estimate
    assert getattr(with_wiring, figure) == pytest.approx(getattr(simulated, figure), rel=0.03, abs=0), one_point


@BUILT
def test_the_wiring_brings_the_bandwidth_to_the_extraction(one_point):
    # at tt the wiring moves the bandwidth by about 3 %, and restia with it lands within 1 %
    with_wiring, without, simulated = one_point
    assert with_wiring.f3_hz == pytest.approx(simulated.f3_hz, rel=0.01, abs=0)
    assert abs(with_wiring.f3_hz / simulated.f3_hz - 1) < abs(without.f3_hz / simulated.f3_hz - 1) / 5


@BUILT
def test_command_line_writes_the_record(extracted, tmp_path):
    out = tmp_path / "parasitics.toml"
    result = subprocess.run([sys.executable, "-m", "restia", "parasitics", extracted, SIZES, "--out", out],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith(f"wrote {out}")
    assert not wiring.load(out, SIZES).estimate


def test_command_line_names_a_garbled_line(tmp_path):
    path = CASES / "garbled_value.spice"
    result = subprocess.run([sys.executable, "-m", "restia", "parasitics", path, SIZES, "--out",
                             tmp_path / "parasitics.toml"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.strip() == f"restia parasitics: {path}: line 5 has no capacitance in farad: 'C2 n2 vss 1x5f'"
    assert not (tmp_path / "parasitics.toml").exists()


def stamped(point, parasitics):
    """Nodal matrix of the whole circuit (in, n1, n2, out) with an ideal Rf, stamped here apart from restia.derive."""
    one, two, three = STAGES
    rf, cf, c, c_pd, c_load = 54e3, 78e-15, 30e-15, 50e-12, 100e-15
    matrix = np.zeros((4, 4), dtype=complex)

    def capacitor(first, second, value):
        matrix[[first, second], [first, second]] += point * value
        matrix[first, second] -= point * value
        matrix[second, first] -= point * value

    matrix[0, 0] += point * (c_pd + one.c_gs + parasitics.in_ground)
    matrix[1, 1] += one.g_out + point * (one.c_out + two.c_gs + parasitics.n1_ground)
    matrix[2, 2] += two.g_out + point * (two.c_out + three.c_gs + parasitics.n2_ground)
    matrix[3, 3] += three.g_out + point * (three.c_out + c_load + parasitics.out_ground)
    for gate, (stage, wiring_coupling) in enumerate(zip(STAGES, (parasitics.in_n1, parasitics.n1_n2,
                                                                  parasitics.n2_out))):
        drain = gate + 1
        matrix[drain, gate] += stage.gm
        matrix[gate, gate] += point * stage.c_gd
        matrix[gate, drain] -= point * stage.c_gd
        matrix[drain, drain] += point * stage.c_gd
        matrix[drain, gate] -= point * stage.drain_coupling
        capacitor(gate, drain, wiring_coupling)
    capacitor(0, 2, c + parasitics.in_n2)
    capacitor(0, 3, cf + parasitics.in_out)
    capacitor(1, 3, parasitics.n1_out)
    matrix[[0, 3], [0, 3]] += 1 / rf
    matrix[0, 3] -= 1 / rf
    matrix[3, 0] -= 1 / rf
    return matrix


def stamped_transimpedance(s, parasitics):
    return np.array([np.linalg.inv(stamped(point, parasitics))[3, 0] for point in s])


@pytest.mark.parametrize("n1_out", [0.0, 3e-15, 300e-15])
def test_coupling_from_n1_to_out_is_carried(n1_out):
    parasitics = dataclasses.replace(WIRING, rf_chain=0.0, n1_out=n1_out)
    s = 2j * np.pi * np.logspace(3, 9, 61)
    tia = loop.Tia(STAGES, 30e-15, loop.Feedback(54e3, 78e-15), 50e-12, 100e-15, parasitics)
    expected = stamped_transimpedance(s, parasitics)
    assert loop.transimpedance(s, tia) == pytest.approx(expected, rel=1e-9)
    receiver = noise.Receiver(STAGES, (noise.StageNoise(2e-23),) * 3, 30e-15, noise.Feedback(54e3, 78e-15),
                              50e-12, 100e-15, parasitics)
    assert receiver.transimpedance(s.imag / (2 * np.pi)) == pytest.approx(expected, rel=1e-9)

    # at each of Z's poles the stamped matrix must be singular
    for pole in loop.polynomials(tia).transimpedance_poles():
        values = np.linalg.svd(stamped(pole, parasitics), compute_uv=False)
        assert values[-1] < 1e-9 * values[0], pole


def test_thesis_forms_refuse_a_coupling_from_n1_to_out():
    tia = loop.Tia(STAGES, 30e-15, loop.Feedback(54e3, 78e-15), 50e-12, 100e-15, tp.Parasitics(n1_out=1e-15))
    with pytest.raises(ValueError, match="simplified has no element from n1 to out, and the parasitics put 1 fF there"):
        loop.transimpedance(2j * np.pi * np.array([1e6]), tia, tp.simplified)


def stamped_noise(frequency, parasitics, noises):
    """Output noise of each source from stamped(): stage k's drain current into its drain, Rf's between in and out."""
    contributions = {name: [] for name in noise.STAGE_NAMES + ("rf",)}
    resistor = 4 * 1.380649e-23 * 300.15 / 54e3
    for value in frequency:
        row = np.linalg.inv(stamped(2j * np.pi * value, parasitics))[3]
        for name, drain, source in zip(noise.STAGE_NAMES, (1, 2, 3), noises):
            contributions[name].append(abs(row[drain]) ** 2 * source.psd(np.array([value]))[0])
        contributions["rf"].append(abs(row[3] - row[0]) ** 2 * resistor)
    return {name: np.array(values) for name, values in contributions.items()}


@pytest.mark.parametrize("n1_out", [3e-15, 300e-15])
def test_noise_with_a_coupling_from_n1_to_out_equals_the_stamped_solution(n1_out):
    parasitics = dataclasses.replace(WIRING, rf_chain=0.0, n1_out=n1_out)
    noises = (noise.StageNoise(2e-23, 1e-17), noise.StageNoise(3e-23, 2e-17), noise.StageNoise(5e-23))
    frequency = np.logspace(3, 9, 61)
    receiver = noise.Receiver(STAGES, noises, 30e-15, noise.Feedback(54e3, 78e-15), 50e-12, 100e-15, parasitics)
    found = noise.spectrum(receiver, frequency)
    expected = stamped_noise(frequency, parasitics, noises)
    transimpedance = stamped_transimpedance(2j * np.pi * frequency, parasitics)
    assert found.contributions.keys() == expected.keys()
    for name, psd in expected.items():
        assert found.contributions[name] == pytest.approx(psd, rel=1e-6, abs=0), name
    output = sum(expected.values())
    assert found.output == pytest.approx(output, rel=1e-6, abs=0)
    assert found.input == pytest.approx(output / np.abs(transimpedance) ** 2, rel=1e-6, abs=0)

    # without the coupling, stage one's share is another
    uncoupled = stamped_noise(frequency, dataclasses.replace(parasitics, n1_out=0.0), noises)
    assert not np.allclose(uncoupled["stage1"], expected["stage1"], rtol=1e-4, atol=0)
