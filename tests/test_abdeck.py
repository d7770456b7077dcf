import dataclasses
import math
import re

import numpy as np
import pytest
from numpy.polynomial import polynomial as poly

from loop_cases import table_4_1
from restia import abdeck, loop
from restia.abdeck import AbDeckError

FREQUENCY = np.logspace(3, 10, 7 * 100 + 1)

# linear stand-in for tia10: two transconductance stages with RC loads, inverting, and Rf || Cf
GM1, R1, C1 = 1e-3, 10e3, 2e-12
GM2, R2, C2 = 1e-3, 10e3, 200e-15
CIN, RF, CF = 1e-12, 100e3, 50e-15

LINEAR = f"""* linear two-stage amplifier with Rf and Cf as subcircuits, named as in tia10
.subckt rlinear a b sub
r1 a b {RF:g}
.ends
.subckt clinear a b
c1 a b {CF:g}
.ends
.subckt tia10 in out ref vdd vss
cin in vss {CIN:g}
g1 a vss in vss {GM1:g}
r1 a vss {R1:g}
c1 a vss {C1:g}
g2 vss out a vss {GM2:g}
r2 out vss {R2:g}
c2 out vss {C2:g}
XR1 out in vss rlinear
XCF out in clinear
rref ref vss 1k
rsupply vdd vss 10k
.ends
"""

DRAWN = """** sch_path: tia10.sch
.subckt tia10 in out ref vdd vss
XMP3 out n2 vdd vdd sg13_lv_pmos w=12u l=1u ng=3 m=1
XMD3 out out vdd vdd sg13_lv_pmos w=3u l=1u ng=3 m=1
XR1 out rf1 vss rppd w=0.5u l=20u m=1 b=0
XR2 rf1 in vss rppd w=0.5u l=20u m=1 b=0
XCF out in cap_cmim w=5.54u l=5.54u m=1
XCM n2 in cap_cmim w=6.32u l=6.32u m=1
.ends
"""


def linear_closed_form(frequency, cpd, cload):
    """Figure A.3's currents of the linear cell, loop broken between out and out_fb, and its transimpedance."""
    s = 2j * np.pi * frequency
    forward = GM1 * GM2 * R1 / (1 + s * R1 * C1)
    feedback = 1 / RF + s * CF
    at_in = s * (cpd + CIN) + feedback
    at_out = 1 / R2 + s * (C2 + cload)
    i11 = at_out
    i22 = feedback - feedback**2 / at_in
    cross = forward * feedback / at_in
    determinant = at_in * (at_out + feedback) - feedback * (feedback - forward)
    return cross / (i11 + i22), 1 / (i11 + i22), (feedback - forward) / determinant


# the broken feedback path

def test_split_moves_only_rf_and_cf_off_out():
    lines = abdeck.split_feedback(DRAWN).splitlines()
    assert lines[1] == ".subckt tia10 in out ref vdd vss out_fb"
    assert lines[4].split()[:3] == ["XR1", "out_fb", "rf1"]
    assert lines[6].split()[:3] == ["XCF", "out_fb", "in"]
    assert lines[2] == DRAWN.splitlines()[2] and lines[3] == DRAWN.splitlines()[3]
    assert lines[5] == DRAWN.splitlines()[5] and lines[7] == DRAWN.splitlines()[7]


@pytest.mark.parametrize("text, message", [
    (DRAWN.replace("XCF out in", "XCF rf1 in"), "1 Rf segments and 0 XCF"),
    (DRAWN.replace("XR2 rf1 in", "XR2 out in"), "2 Rf segments and 1 XCF"),
    (DRAWN.replace("XR1 out rf1", "XR1 rf0 rf1"), "0 Rf segments and 1 XCF"),
    (DRAWN.replace("tia10 in out ref vdd vss", "tia10 in out vdd vss"), "not in out ref vdd vss"),
    (DRAWN.replace("tia10", "other"), "0 subcircuits tia10"),
    (DRAWN.replace(".ends", ""), "no .ends"),
    (DRAWN.replace("n2 in", "n2 out_fb"), "already has a node out_fb"),
])
def test_cell_that_cannot_be_split_fails(text, message):
    with pytest.raises(AbDeckError, match=message):
        abdeck.split_feedback(text)


# the four copies on a cell with a closed form

@pytest.fixture(scope="module")
def linear(tmp_path_factory, tt):
    return abdeck.simulate(LINEAR, tt, tmp_path_factory.mktemp("abdeck") / "linear")


@pytest.mark.parametrize("at", [1e3, 1e5, 1e6, 1e7, 1e9])
def test_four_copies_match_the_closed_form(linear, tt, at):
    index = int(np.argmin(np.abs(linear.frequency - at)))
    assert linear.frequency[index] == pytest.approx(at, rel=1e-6)
    loop_gain, z_out, transimpedance = linear_closed_form(linear.frequency[index], tt["params"]["cpd"],
                                                          tt["params"]["cload"])
    assert abs(linear.loop_gain[index] / loop_gain - 1) < 0.01
    assert abs(linear.z_out[index] / z_out - 1) < 0.01
    assert abs(linear.transimpedance[index] / transimpedance - 1) < 0.01
    assert abs(linear.rebuilt_transimpedance[index] / transimpedance - 1) < 0.01


def test_four_copies_count_like_the_roots(linear, tt):
    # the closed form's AB is rational, so loop.nyquist_rational counts it from its roots
    s = poly.Polynomial([0, 1])
    feedback = 1 / RF + s * CF
    at_in = s * (tt["params"]["cpd"] + CIN) + feedback
    at_out = 1 / R2 + s * (C2 + tt["params"]["cload"])
    numerator = GM1 * GM2 * R1 * feedback
    denominator = (1 + s * R1 * C1) * (at_out * at_in + feedback * at_in - feedback**2)
    roots = loop.nyquist_rational(numerator.coef, denominator.coef)
    assert abdeck.phase_count(linear.frequency, linear.loop_gain) == roots.encirclements


def test_two_port_currents_give_the_closed_form(tt):
    s = 2j * np.pi * FREQUENCY
    zero = np.zeros_like(s)
    forward = GM1 * GM2 * R1 / (1 + s * R1 * C1)
    amplifier = np.stack([np.stack([s * CIN, zero], -1), np.stack([forward, 1 / R2 + s * C2], -1)], -2)
    y = 1 / RF + s * CF
    feedback = np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2)
    params = tt["params"]
    currents = abdeck.two_port_currents(FREQUENCY, amplifier, feedback, s * params["cpd"], s * params["cload"])
    loop_gain, z_out, _ = linear_closed_form(FREQUENCY, params["cpd"], params["cload"])
    np.testing.assert_allclose(currents.loop_gain, loop_gain, rtol=1e-12)
    np.testing.assert_allclose(currents.z_out, z_out, rtol=1e-12)

    # the four currents add up to the driving-point admittance of equation 2.68
    total = amplifier + feedback
    total[..., 0, 0] += s * params["cpd"]
    total[..., 1, 1] += s * params["cload"]
    driving_point = total[..., 1, 1] - total[..., 0, 1] * total[..., 1, 0] / total[..., 0, 0]
    np.testing.assert_allclose(currents.driving_point, driving_point, rtol=1e-12)


@pytest.mark.parametrize("c, count", [(70, 0), (120, 2), (205, 0)])
def test_counts_of_figure_3_4(c, count):
    # Table 4.1 with Cf = 30 fF: the break of Figure A.3 and equation 2.71 count alike
    base, _, farad = table_4_1()
    tia = dataclasses.replace(base, c=c * farad, feedback=loop.Feedback(base.feedback.rf, 30 * farad))
    frequency = np.logspace(3, 10, 7 * 400 + 1)
    assert loop.nyquist(tia).encirclements == count
    assert abdeck.phase_count(frequency, loop.loop_gain(2j * np.pi * frequency, tia)) == count
    assert abdeck.phase_count(frequency, abdeck.predicted(frequency, tia).loop_gain) == count


def test_deck_places_four_copies(tt):
    lines = abdeck.deck(LINEAR, tt).splitlines()
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["x1", "x2", "x3", "x4"]
    for line in ["x1 in1 out1 ref1 vdd vss out1 tia10", "x3 in3 out3 ref3 vdd vss fb3 tia10",
                 "lchoke3 out3 fb3 100", "lchoke4 out4 fb4 100",
                 "vsrc_out3 pout3 0 dc 0 ac 1", "vsrc_fb3 pfb3 0 dc 0 ac 0",
                 "vsrc_out4 pout4 0 dc 0 ac 0", "vsrc_fb4 pfb4 0 dc 0 ac 1",
                 "ccpl_out3 pout3 out3 1e-06", "cout3 out3 vss {cload}", "ac dec 100 1000 1e+10"]:
        assert line in lines


# taking the coupling capacitors and the choke out again

def driven_vectors(admittance, frequency, coupling, choke, short_circuit):
    """The deck's vectors for a circuit of known admittance matrix at out and out_fb, solved here."""
    s = 2j * np.pi * frequency
    choke_admittance = 1 / (s * choke)
    vectors = {}
    for copy, drive in (("3", [1.0, 0.0]), ("4", [0.0, 1.0])):
        total = admittance + s * coupling * np.eye(2) + choke_admittance * np.array([[1, -1], [-1, 1]])
        voltage = np.linalg.solve(total, s * coupling * np.array(drive))
        source = s * coupling * (np.array(drive) - voltage)
        vectors |= {f"iout{copy}": source[0], f"ifb{copy}": source[1], f"vout{copy}": voltage[0],
                    f"vfb{copy}": voltage[1], f"ichoke{copy}": (voltage[0] - voltage[1]) * choke_admittance}
    driving_point = admittance.sum()
    vectors["vsc"] = short_circuit / (driving_point + s * coupling)
    vectors["isc"] = s * coupling * vectors["vsc"]
    vectors["zt"] = short_circuit / driving_point
    return {name: np.array([value]) for name, value in vectors.items()}


@pytest.mark.parametrize("coupling, choke", [(1e-3, 100.0), (1e-6, 100.0), (1e-9, 1e-3)])
def test_coupling_and_choke_drop_out(coupling, choke):
    admittance = np.array([[2e-4 + 3e-5j, -1e-5 + 2e-6j], [4e-2 - 1e-3j, 1e-5 + 5e-6j]])
    frequency = np.array([1e5])
    found = abdeck.currents(frequency, driven_vectors(admittance, frequency[0], coupling, choke, 3e-4 - 1e-4j))
    np.testing.assert_allclose([found.i11[0], found.i12[0], found.i21[0], found.i22[0]], admittance.ravel(),
                               rtol=1e-7)
    np.testing.assert_allclose(found.short_circuit, [3e-4 - 1e-4j], rtol=1e-7)
    assert abdeck.agreed(found) is found


@pytest.mark.parametrize("where", [0, 1])
@pytest.mark.parametrize("scale, fails", [(0.99, False), (1.01, True)])
def test_condition_limit(scale, fails, where):
    # [[1, a], [a, 1]] has the condition number (1 + a) / (1 - a); the other point is near it but inside
    vectors = {name: np.array([1.0, 1.0]) for name in abdeck.VECTORS}
    vectors |= {"vout3": np.array([1.0, 1.0]), "vfb4": np.array([1.0, 1.0]), "ichoke3": np.zeros(2),
                "ichoke4": np.zeros(2)}
    coupling = np.empty(2)
    for point, condition in ((where, scale * 1e6), (1 - where, 0.98e6)):
        coupling[point] = (condition - 1) / (condition + 1)
    vectors |= {"vfb3": coupling, "vout4": coupling}
    if fails:
        with pytest.raises(AbDeckError, match=f"condition number of 1.01e\\+06 at {1000 * (where + 1)} Hz"):
            abdeck.currents(np.array([1e3, 2e3]), vectors)
    else:
        abdeck.currents(np.array([1e3, 2e3]), vectors)


@pytest.mark.parametrize("condition, fails", [(1e6, False), (np.nextafter(1e6, 0), False),
                                              (np.nextafter(1e6, 2e6), True)])
def test_condition_at_its_limit(condition, fails):
    # a diagonal matrix of node voltages has the ratio of its diagonal as its condition number, exactly
    vectors = {name: np.ones(1) for name in abdeck.VECTORS}
    vectors |= {"vout3": np.array([condition]), "vfb3": np.zeros(1), "vout4": np.zeros(1), "vfb4": np.ones(1),
                "ichoke3": np.zeros(1), "ichoke4": np.zeros(1)}
    if fails:
        with pytest.raises(AbDeckError, match=r"condition number of 1e\+06 at 1000 Hz, above 1e\+06, so the"):
            abdeck.currents(np.array([1e3]), vectors)
    else:
        assert abdeck.currents(np.array([1e3]), vectors).i11[0] == pytest.approx(1 / condition, rel=1e-12, abs=0)


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1 - 1e-9, False), (1 + 1e-9, True), (1.01, True)])
@pytest.mark.parametrize("where", [0, 1])
def test_agreement_limit(scale, fails, where):
    frequency = np.array([1e3, 1e6])
    ones = np.ones(2, dtype=complex)
    transimpedance = ones * 1e5
    transimpedance[where] /= 1 + scale * 1e-3
    simulated = abdeck.Simulated(frequency, ones, ones, ones, ones, short_circuit=4e5 * ones,
                                 transimpedance=transimpedance)
    if fails:
        named = f"differ by {scale * 1e-3:.3g} at {frequency[where]:g} Hz, more than 0.001"
        with pytest.raises(AbDeckError, match=re.escape(named)):
            abdeck.agreed(simulated)
    else:
        assert abdeck.agreed(simulated) is simulated


def test_zero_transimpedance_fails():
    ones = np.ones(2, dtype=complex)
    simulated = abdeck.Simulated(np.array([1e3, 1e6]), ones, ones, ones, ones, short_circuit=ones,
                                 transimpedance=np.array([0.25, 0.0]))
    with pytest.raises(AbDeckError, match="differ by inf"):
        abdeck.agreed(simulated)


def test_corner_without_photodiode_fails(tt, tmp_path):
    corner = dict(tt, params={"cload": 100e-15})
    with pytest.raises(AbDeckError, match="has no cpd"):
        abdeck.simulate(LINEAR, corner, tmp_path / "run")


# the output file

def output_text(rows=3, header=None, value="1.0"):
    names = header or ["frequency"] + [name for name in abdeck.VECTORS for _ in range(2)]
    lines = [" ".join(names)]
    for row in range(rows):
        lines.append(" ".join([f"{10.0 ** (3 + row):e}"] + [value] * (len(names) - 1)))
    return "\n".join(lines) + "\n"


def test_output_is_read_as_complex(tmp_path):
    path = tmp_path / "ab.txt"
    path.write_text(output_text().replace(" 1.0 1.0", " 2.0 -3.0", 1))
    frequency, vectors = abdeck.read_output(path)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert vectors["iout3"][0] == 2 - 3j and vectors["ifb3"][0] == 1 + 1j and vectors["zt"][2] == 1 + 1j


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "not the header"),
    (output_text(header=["frequency", "iout3", "iout3"]), "not the header"),
    (output_text(rows=1), r"fewer than two rows of data \(1\)"),
    (output_text(value="x"), "line 2 is not a row of numbers"),
    (output_text(value="nan"), "a value is not finite"),
    (output_text() + "1e6 1.0\n", "line 5 has 2 columns, not 27"),
    (output_text().replace("1.000000e+04", "1.000000e+02"), "frequencies do not rise"),
    (output_text().replace("1.000000e+03", "0.000000e+00"), "the first frequency is 0 Hz, not positive"),
])
def test_missing_or_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "ab.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AbDeckError, match=message):
        abdeck.read_output(path)


def test_output_of_another_grid_fails(tt, tmp_path, monkeypatch):
    def short_run(text, folder):
        folder.mkdir(parents=True)
        (folder / abdeck.OUTPUT).write_text(output_text())
    monkeypatch.setattr(abdeck, "run_deck", short_run)
    with pytest.raises(AbDeckError, match="3 points from 1000 to 100000 Hz, not 701"):
        abdeck.simulate(LINEAR, tt, tmp_path / "run")


# phase count on rational loop gains

def rational(numerator, denominator):
    s = 2j * np.pi * FREQUENCY
    return poly.polyval(s, numerator) / poly.polyval(s, denominator)


def unstable_pair(gain):
    """AB with a right-half-plane pair at 1 MHz and a zero at 300 kHz; Z is stable above a gain of 0.06."""
    w0, zero, far = 2 * np.pi * 1e6, 2 * np.pi * 3e5, 2 * np.pi * 1e8
    denominator = poly.polymul(poly.polymul([w0**2, -0.2 * w0, 1.0], [1, 1 / far]), [1, 1 / far])
    return gain * w0**2 * np.array([1, 1 / zero]), denominator


def three_poles(gain):
    """AB = gain / (1 + s/w)^3 at 1 MHz; Z is stable below a gain of 8."""
    w = 2 * np.pi * 1e6
    return np.array([gain]), poly.polypow([1, 1 / w], 3)


def real_pole(gain):
    """AB with one right-half-plane pole at 100 kHz, so 1 + AB starts on the negative real axis for gain > 1."""
    return np.array([gain]), poly.polymul([-1, 1 / (2 * np.pi * 1e5)], [1, 1 / (2 * np.pi * 1e7)])


@pytest.mark.parametrize("form, gain, p, count, stable", [
    (unstable_pair, 2.0, 2, 2, True),
    (unstable_pair, 0.03, 2, 0, False),
    (three_poles, 2.0, 0, 0, True),
    (three_poles, 20.0, 0, -2, False),
    (real_pole, 4.0, 1, 1, True),
])
def test_count_and_verdict(form, gain, p, count, stable):
    numerator, denominator = form(gain)
    roots = loop.nyquist_rational(numerator, denominator)
    assert (roots.poles, roots.encirclements) == (p, count)
    found = abdeck.phase_count(FREQUENCY, rational(numerator, denominator))
    assert found == count
    judged = abdeck.verdict(found, p)
    assert judged.stable is stable
    assert judged.closed_loop_poles == roots.transimpedance_poles


def test_coarse_grid_fails():
    numerator, denominator = unstable_pair(2.0)
    coarse = np.logspace(3, 10, 7 * 2 + 1)
    s = 2j * np.pi * coarse
    with pytest.raises(AbDeckError, match="the grid must be finer"):
        abdeck.phase_count(coarse, poly.polyval(s, numerator) / poly.polyval(s, denominator))


def test_locus_through_minus_one_fails():
    # gain 8 puts the closed-loop poles on the axis at sqrt(3) w, a point of the grid
    w = 2 * np.pi * 1e6 / math.sqrt(3)
    loop_gain = rational([8.0], poly.polypow([1, 1 / w], 3))
    with pytest.raises(AbDeckError, match="within .* of 0 at 1e\\+06 Hz"):
        abdeck.phase_count(FREQUENCY, loop_gain)


# phase count limits on a locus of unit magnitude

def locus(angles, magnitude=1.0):
    """Frequencies and AB for which 1 + AB has the given phases."""
    angles = np.asarray(angles, dtype=float)
    return np.logspace(3, 3 + 0.01 * (len(angles) - 1), len(angles)), magnitude * np.exp(1j * angles) - 1


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1 - 1e-9, False), (1 + 1e-9, True), (1.01, True)])
def test_phase_step_limit(scale, fails):
    frequency, loop_gain = locus(np.arange(17) * scale * math.pi / 8)
    if fails:
        with pytest.raises(AbDeckError, match="more than 0.393: the grid must be finer"):
            abdeck.phase_count(frequency, loop_gain)
    else:
        assert abdeck.phase_count(frequency, loop_gain) == 2


@pytest.mark.parametrize("steps, worst", [((0.5, 0.0, 0.6), 2), ((0.6, 0.0, 0.5), 0), ((-0.5, 0.0, -0.6), 2),
                                          ((-0.6, 0.0, -0.5), 0)])
def test_largest_phase_step_is_named(steps, worst):
    frequency, loop_gain = locus(np.cumsum((0.0, *steps)))
    named = f"turns by 0.6 rad between {frequency[worst]:.6g} and {frequency[worst + 1]:.6g} Hz"
    with pytest.raises(AbDeckError, match=re.escape(named)):
        abdeck.phase_count(frequency, loop_gain)


@pytest.mark.parametrize("start", [0.0, math.pi])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("scale, fails", [(0.99, False), (1 - 1e-9, False), (1 + 1e-9, True), (1.01, True)])
def test_first_point_limit(start, sense, scale, fails):
    # 1 + AB leaves the real axis by just under or over the step limit of pi / 8, then returns to it
    offset = sense * scale * math.pi / 8
    frequency, loop_gain = locus([start + offset, start + offset / 2, start, start])
    if fails:
        with pytest.raises(AbDeckError, match="more than 0.393: the grid must start lower"):
            abdeck.phase_count(frequency, loop_gain)
    else:
        assert abdeck.phase_count(frequency, loop_gain) == 0


@pytest.mark.parametrize("end, count", [(1.04, 1), (0.96, 1), (1.06, None), (0.94, None)])
def test_whole_count_limit(end, count):
    frequency, loop_gain = locus(np.linspace(0, end * math.pi, 17))
    if count is None:
        with pytest.raises(AbDeckError, match="the grid must reach higher"):
            abdeck.phase_count(frequency, loop_gain)
    else:
        assert abdeck.phase_count(frequency, loop_gain) == count


@pytest.mark.parametrize("magnitude, fails", [(0.99e-3, True), (1.01e-3, False)])
def test_distance_limit(magnitude, fails):
    frequency, loop_gain = locus(np.zeros(5))
    loop_gain[2] = magnitude - 1
    if fails:
        with pytest.raises(AbDeckError, match="closer than the set distance"):
            abdeck.phase_count(frequency, loop_gain)
    else:
        assert abdeck.phase_count(frequency, loop_gain) == 0


@pytest.mark.parametrize("frequency, loop_gain, message", [
    ([1e3, 1e4], [1.0], "two equal rows"),
    ([1e3], [1.0], "two equal rows"),
    ([1e4, 1e3], [1.0, 1.0], "frequencies do not rise"),
    ([1e3, 1e3], [1.0, 1.0], "frequencies do not rise"),
    ([0.0, 1e3], [1.0, 1.0], "the first frequency is 0 Hz, not positive"),
    ([1e3, 1e4], [1.0, np.nan], "frequency and AB must be finite"),
    ([1e3, 1e4], ["x", 1.0], "arrays of numbers"),
])
def test_garbled_count_input_fails(frequency, loop_gain, message):
    with pytest.raises(AbDeckError, match=message):
        abdeck.phase_count(frequency, loop_gain)


# verdict and P

@pytest.mark.parametrize("count, p, poles, stable", [
    (2, 2, 0, True),
    (0, 2, 2, False),
    (0, 0, 0, True),
    (-2, 0, 2, False),
    (1, 3, 2, False),
])
def test_verdict(count, p, poles, stable):
    judged = abdeck.verdict(count, p)
    assert (judged.closed_loop_poles, judged.stable) == (poles, stable)


@pytest.mark.parametrize("count, p, message", [
    (2, 0, "exceeds P"),
    (3, 2, "exceeds P"),
    (0, -1, "must not be negative"),
    (1.0, 1, "whole number"),
    (True, 1, "whole number"),
])
def test_impossible_verdict_fails(count, p, message):
    with pytest.raises(AbDeckError, match=message):
        abdeck.verdict(count, p)


def test_p_of_a_stable_transimpedance():
    assert abdeck.inferred_p(2) == 2
    assert abdeck.inferred_p(0) == 0
    with pytest.raises(AbDeckError, match="leaves Z unstable"):
        abdeck.inferred_p(-2)
    with pytest.raises(AbDeckError, match="whole number"):
        abdeck.inferred_p(2.0)
