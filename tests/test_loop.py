import re
from dataclasses import replace

import numpy as np
import pytest
import scipy.linalg
from numpy.polynomial import polynomial as poly

from restia import loop
from restia import twoport as tp

from loop_cases import read, table_4_1

FEMTO = 1e-15

# LoopPolynomials hold coefficients in x = s / 1e9
SCALE = 1e9


def random_tia(rng, segments=0, drain_gate=False):
    stages = tuple(tp.Stage(gm=rng.uniform(1e-3, 2e-2), g_out=rng.uniform(1e-4, 1e-3), c_gs=rng.uniform(50e-15, 1e-12),
                            c_gd=rng.uniform(5e-15, 60e-15), c_out=rng.uniform(50e-15, 400e-15)) for _ in range(3))
    feedback = loop.Feedback(rng.uniform(50e3, 300e3), rng.uniform(0, 50) * FEMTO,
                             rng.uniform(50, 300) * FEMTO if segments else 0.0, segments)
    tia = loop.Tia(stages, rng.uniform(0, 200) * FEMTO, feedback, rng.uniform(1, 10) * 1e-12,
                   rng.uniform(20, 100) * FEMTO)
    if drain_gate:
        # drawn last, so that every seed keeps the rest of its circuit
        stages = tuple(replace(stage, c_dg=stage.c_gd * rng.uniform(2, 8) ** rng.choice([-1, 1])) for stage in stages)
        tia = replace(tia, stages=stages)
    return tia


def random_grid(rng, count=8):
    return 2 * np.pi * 10 ** rng.uniform(4, 10, count) * np.exp(1j * rng.uniform(-np.pi, np.pi, count))


def close(got, expected, tolerance=1e-9):
    # an empty or short result must not pass by broadcasting
    got, expected = np.asarray(got), np.asarray(expected)
    assert got.size and np.broadcast_shapes(got.shape, expected.shape) == got.shape, (got.shape, expected.shape)
    got, expected = np.broadcast_arrays(got, expected)
    return bool(np.all(np.abs(got - expected) <= tolerance * np.abs(expected)))


def same_roots(got, expected, tolerance=1e-7):
    # match each expected root to the nearest one left, since sorting breaks on rounding
    got, expected = list(np.asarray(got)), np.asarray(expected)
    if len(got) != len(expected):
        return False
    for root in expected:
        nearest = min(range(len(got)), key=lambda index: abs(got[index] - root))
        if abs(got[nearest] - root) > tolerance * abs(root):
            return False
        got.pop(nearest)
    return True


def nodal_pencil(tia, stamped=False):
    """G and C of the whole circuit: in, a, b, out, then the chain's inner nodes.

    stamped takes the amplifier from stamped_amplifier rather than from loop.amplifier_pencil.
    """
    amplifier, slope = stamped_amplifier(tia) if stamped else loop.amplifier_pencil(tia.stages, tia.c)
    feedback = tia.feedback
    size = 4 + feedback.segments
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    conductance[:4, :4], capacitance[:4, :4] = amplifier, slope

    def branch(matrix, first, second, value):
        matrix[[first, second], [first, second]] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    branch(capacitance, 0, 3, feedback.cf)
    capacitance[0, 0] += tia.c_pd + tia.stages[0].c_gs
    capacitance[3, 3] += tia.c_load
    if feedback.segments == 0:
        branch(conductance, 0, 3, 1 / feedback.rf)
    else:
        count = feedback.segments
        nodes = [0, *range(4, 4 + count), 3]
        for index in range(count + 1):
            resistance = feedback.rf / (2 * count) if index in (0, count) else feedback.rf / count
            branch(conductance, nodes[index], nodes[index + 1], 1 / resistance)
        for node in range(4, 4 + count):
            capacitance[node, node] += feedback.c_r / count
    return conductance, capacitance


def stamped_amplifier(tia):
    """G and C of the amplifier (in, a, b, out) stamped here, apart from restia.derive."""
    conductance, capacitance = np.zeros((4, 4)), np.zeros((4, 4))
    one, two, three = tia.stages
    for node, stage, following in ((1, one, two.c_gs), (2, two, three.c_gs), (3, three, 0.0)):
        conductance[node, node] += stage.g_out
        capacitance[node, node] += stage.c_out + following
    for gate, stage in enumerate(tia.stages):
        drain = gate + 1
        conductance[drain, gate] += stage.gm
        capacitance[[gate, drain], [gate, drain]] += stage.c_gd
        capacitance[gate, drain] -= stage.c_gd
        capacitance[drain, gate] -= stage.c_gd if stage.c_dg is None else stage.c_dg
    capacitance[[0, 2], [0, 2]] += tia.c
    capacitance[0, 2] -= tia.c
    capacitance[2, 0] -= tia.c
    return conductance, capacitance


def natural_frequencies(conductance, capacitance, grounded=None):
    keep = [node for node in range(len(conductance)) if node != grounded]
    return scipy.linalg.eigvals(conductance[np.ix_(keep, keep)], -capacitance[np.ix_(keep, keep)])


# Z-method

@pytest.mark.parametrize("seed, segments, amplifier", [(1, 0, tp.three_inverter), (2, 3, tp.three_inverter),
                                                       (3, 8, tp.three_inverter), (4, 0, tp.simplified),
                                                       (5, 2, tp.second_order)])
def test_z_method_equals_matrix_inverse(seed, segments, amplifier):
    rng = np.random.default_rng(seed)
    tia, grid = random_tia(rng, segments), random_grid(rng)
    inverse = np.linalg.inv(loop.port_admittances(grid, tia, amplifier))
    assert close(loop.transimpedance(grid, tia, amplifier), inverse[:, 1, 0])
    assert close(loop.port_impedances(grid, tia, amplifier), inverse)


@pytest.mark.parametrize("seed, segments", [(51, 0), (52, 3)])
def test_z_method_with_drain_gate_equals_matrix_inverse(seed, segments):
    rng = np.random.default_rng(seed)
    tia = random_tia(rng, segments, drain_gate=True)
    grid = np.concatenate([random_grid(rng), 2j * np.pi * np.logspace(8, 10, 5)])
    inverse = np.linalg.inv(loop.port_admittances(grid, tia))
    assert close(loop.transimpedance(grid, tia), inverse[:, 1, 0])
    assert close(loop.port_impedances(grid, tia), inverse)

    # and against the whole circuit's nodal matrix, chain nodes included
    conductance, capacitance = nodal_pencil(tia, stamped=True)
    whole = np.linalg.inv(conductance + grid[:, np.newaxis, np.newaxis] * capacitance)
    assert close(loop.transimpedance(grid, tia), whole[:, 3, 0])
    reciprocal = replace(tia, stages=tuple(replace(stage, c_dg=None) for stage in tia.stages))
    assert not close(loop.transimpedance(grid, reciprocal), whole[:, 3, 0], 0.01)


def test_amplifier_pencil_carries_drain_gate():
    tia = random_tia(np.random.default_rng(53), drain_gate=True)
    pencil = loop.amplifier_pencil(tia.stages, tia.c)
    assert len(pencil) == 2
    for got, expected in zip(pencil, stamped_amplifier(tia)):
        assert got.shape == expected.shape == (4, 4)
        assert np.allclose(got, expected, rtol=1e-12, atol=0)
    assert not np.allclose(stamped_amplifier(tia)[1], stamped_amplifier(tia)[1].T, rtol=1e-3, atol=0)


def test_transimpedance_is_minus_rf_at_low_frequency():
    tia, _, _ = table_4_1()
    z = loop.transimpedance(2j * np.pi * 1e3, replace(tia, c=70 * FEMTO))
    assert z.real == pytest.approx(-tia.feedback.rf, rel=0.01, abs=0)


def test_chain_of_one_segment_is_ideal_rf_at_low_frequency():
    ideal = loop.Feedback(150e3, 30 * FEMTO)
    chain = loop.Feedback(150e3, 30 * FEMTO, 200 * FEMTO, 1)
    # the chain's shunt capacitance differs from the ideal element by about w C_R Rf, 2e-4 at 1 kHz
    low = 2j * np.pi * np.array([1e1, 1e2, 1e3])
    assert close(loop.feedback_two_port(low, chain), loop.feedback_two_port(low, ideal), 1e-3)

    tia, _, _ = table_4_1()
    tia = replace(tia, c=70 * FEMTO)
    assert close(loop.transimpedance(low, replace(tia, feedback=chain)),
                 loop.transimpedance(low, replace(tia, feedback=ideal)), 1e-3)

    # the chain's capacitance shows at 100 MHz, so the comparison above has something to miss
    high = 2j * np.pi * 1e8
    assert not close(loop.transimpedance(high, replace(tia, feedback=chain)),
                     loop.transimpedance(high, replace(tia, feedback=ideal)), 0.01)


# polynomials

@pytest.mark.parametrize("seed, segments", [(11, 0), (12, 1), (13, 4), (14, 8)])
def test_polynomials_are_1_plus_ab(seed, segments):
    rng = np.random.default_rng(seed)
    tia, grid = random_tia(rng, segments), random_grid(rng)
    roots = loop.polynomials(tia)
    x = grid / SCALE
    method = loop.z_method(grid, tia)
    assert close(poly.polyval(x, roots.numerator) / poly.polyval(x, roots.denominator), 1 + method.loop_gain)
    assert close(poly.polyval(x, roots.loop_gain_numerator) / poly.polyval(x, roots.denominator), method.loop_gain)
    assert close(-poly.polyval(x, roots.p21) / poly.polyval(x, roots.characteristic), method.transimpedance)
    difference = poly.polysub(poly.polymul(roots.p11, roots.p22), poly.polymul(roots.p12, roots.p21))
    assert close(poly.polyval(x, difference), poly.polyval(x, roots.numerator))


@pytest.mark.parametrize("seed, segments", [(21, 0), (22, 1), (23, 8)])
def test_poles_are_natural_frequencies_of_the_nodal_matrix(seed, segments):
    tia = random_tia(np.random.default_rng(seed), segments)
    roots = loop.polynomials(tia)
    conductance, capacitance = nodal_pencil(tia)
    assert len(roots.characteristic) == 5 + segments
    assert same_roots(roots.transimpedance_poles(), natural_frequencies(conductance, capacitance))

    # AB's poles are those of the circuit with out grounded and with in grounded
    expected = np.concatenate([natural_frequencies(conductance, capacitance, grounded=3),
                               natural_frequencies(conductance, capacitance, grounded=0)])
    assert same_roots(roots.loop_gain_poles(), expected)


@pytest.mark.parametrize("seed, segments", [(61, 0), (62, 1), (63, 8)])
def test_polynomials_with_drain_gate_are_1_plus_ab(seed, segments):
    rng = np.random.default_rng(seed)
    tia, grid = random_tia(rng, segments, drain_gate=True), random_grid(rng)
    roots = loop.polynomials(tia)
    x = grid / SCALE
    method = loop.z_method(grid, tia)
    assert close(poly.polyval(x, roots.numerator) / poly.polyval(x, roots.denominator), 1 + method.loop_gain)
    assert close(-poly.polyval(x, roots.p21) / poly.polyval(x, roots.characteristic), method.transimpedance)


@pytest.mark.parametrize("seed, segments", [(71, 0), (72, 1), (73, 8)])
def test_poles_with_drain_gate_are_natural_frequencies(seed, segments):
    tia = random_tia(np.random.default_rng(seed), segments, drain_gate=True)
    roots = loop.polynomials(tia)
    conductance, capacitance = nodal_pencil(tia, stamped=True)
    assert len(roots.characteristic) == 5 + segments
    assert same_roots(roots.transimpedance_poles(), natural_frequencies(conductance, capacitance))
    reciprocal = replace(tia, stages=tuple(replace(stage, c_dg=None) for stage in tia.stages))
    assert not same_roots(loop.polynomials(reciprocal).transimpedance_poles(),
                          natural_frequencies(conductance, capacitance))
    expected = np.concatenate([natural_frequencies(conductance, capacitance, grounded=3),
                               natural_frequencies(conductance, capacitance, grounded=0)])
    assert same_roots(roots.loop_gain_poles(), expected)


def test_shared_roots_are_left_of_the_axis():
    roots = loop.polynomials(random_tia(np.random.default_rng(31), 8))
    assert np.all(loop._roots(roots.shared).real < 0)


# Nyquist count

NYQUIST = read("nyquist.toml")


@pytest.mark.parametrize("case", NYQUIST["case"], ids=lambda case: case["name"])
def test_nyquist_on_rational_loop_gains(case):
    count = loop.nyquist_rational(case["numerator"], case["denominator"])
    assert (count.poles, count.encirclements) == (case["poles"], case["encirclements"])
    assert count.loop_gain_stable == (case["poles"] == 0)
    assert count.transimpedance_stable == (case["poles"] == case["encirclements"])


def test_nyquist_verdicts_in_both_orders():
    verdicts = {case["name"]: loop.nyquist_rational(case["numerator"], case["denominator"]) for case in NYQUIST["case"]}
    unstable_loop = verdicts["two right-half-plane poles, twice around"]
    assert not unstable_loop.loop_gain_stable and unstable_loop.transimpedance_stable
    stable_loop = verdicts["stable, twice around clockwise"]
    assert stable_loop.loop_gain_stable and not stable_loop.transimpedance_stable
    assert verdicts["two right-half-plane poles, once around"].transimpedance_poles == 1
    assert verdicts["two right-half-plane poles, not around"].transimpedance_poles == 2


@pytest.mark.parametrize("case", NYQUIST["undecided"], ids=lambda case: case["name"])
def test_nyquist_that_cannot_be_decided_fails(case):
    options = {key: case[key] for key in ("per_decade", "refinements") if key in case}
    with pytest.raises(loop.NyquistError, match=case["message"]):
        loop.nyquist_rational(case["numerator"], case["denominator"], **options)


@pytest.mark.parametrize("numerator, denominator, steps", [([5.0, 5.0], [2.0, -3.0, 1.0], 3),
                                                          ([10.0], [1.0, 3.0, 3.0, 1.0], 2)])
def test_coarse_grid_fails_in_either_sense(numerator, denominator, steps):
    # one point a decade and no halving; the first AB turns counter-clockwise, the second clockwise
    named = f"the grid is too coarse: 1 + AB still turns by more than 0.393 rad in {steps} steps"
    with pytest.raises(loop.NyquistError, match=re.escape(named)):
        loop.nyquist_rational(numerator, denominator, per_decade=1, refinements=0)


@pytest.mark.parametrize("gain, decided", [(-1.996, True), (-2.004, True), (-1.9984, False), (-2.0016, False)])
def test_nyquist_distance_from_minus_one(gain, decided):
    # AB = gain s / (s + 1)^2 is gain / 2 at w = 1, so 1 + AB is 2e-3 or 8e-4 away from 0 there
    if decided:
        count = loop.nyquist_rational([0.0, gain], [1.0, 2.0, 1.0])
        assert count.closest == pytest.approx(abs(1 + gain / 2), rel=1e-3, abs=0)
    else:
        with pytest.raises(loop.NyquistError, match="AB passes within 0.0008 of -1 at 0.159155 Hz"):
            loop.nyquist_rational([0.0, gain], [1.0, 2.0, 1.0])


@pytest.mark.parametrize("kind", ["poles", "zeros"])
@pytest.mark.parametrize("real, decided", [(-1e-9, False), (1e-9, False), (-1.01e-9, True), (1.01e-9, True)])
def test_root_within_a_billionth_of_the_axis_is_on_it(kind, real, decided):
    # AB is a constant 0.5, so the grid never turns and only the roots decide; a right-half-plane
    # root comes with its partner, so that P - Z stays 0
    roots = {"poles": [], "zeros": []}
    roots[kind] = [complex(real, 1.0), complex(real, -1.0)]
    if real > 0:
        roots["zeros" if kind == "poles" else "poles"] = [complex(1.0, 1.0), complex(1.0, -1.0)]
    if decided:
        assert loop.nyquist_count(lambda s: np.full(np.shape(s), 0.5), **roots).encirclements == 0
    else:
        with pytest.raises(loop.NyquistError, match="on the imaginary axis, so the count cannot be decided"):
            loop.nyquist_count(lambda s: np.full(np.shape(s), 0.5), **roots)


def turning(share):
    """1 + AB turning by share * pi over the grid that roots of magnitude 1 give, with a real AB at w = 0.

    The grid reaches four decades past the roots, so it runs from 1e-4 to 1e4 rad/s.
    """
    low, high = 1e-4, 1e4

    def loop_gain(s):
        omega = np.abs(np.asarray(s))
        part = np.clip(np.log(np.maximum(omega, low) / low) / np.log(high / low), 0, 1)
        return np.exp(1j * np.pi * share * part) - 1
    return loop_gain


@pytest.mark.parametrize("share, count", [(1.04, 1), (0.96, 1), (1.06, None), (0.94, None)])
def test_nyquist_whole_count_limit(share, count):
    if count is None:
        with pytest.raises(loop.NyquistError, match=f"turns by {share:.4f} pi from 0 to 1592 Hz, not a whole multiple"):
            loop.nyquist_count(turning(share), poles=[1.0], zeros=[-1.0])
    else:
        found = loop.nyquist_count(turning(share), poles=[1.0], zeros=[-1.0])
        assert found.encirclements == count

        # eight decades at 40 points a decade, both ends and w = 0, with no step to split
        assert found.points == 8 * 40 + 2


def test_nyquist_count_against_wrong_roots_fails():
    # a pole count that the grid contradicts must not pass
    with pytest.raises(loop.NyquistError, match="the roots give"):
        loop.nyquist_count(lambda s: 2 / (s - 1), poles=[-1.0], zeros=[-1.0])


@pytest.mark.parametrize("figure", read("table_4_1.toml")["figure_3_4"], ids=lambda figure: f"{figure['c']:g} fF")
def test_nyquist_at_the_values_of_figure_3_4(figure):
    tia, case, farad = table_4_1()
    tia = replace(tia, c=figure["c"] * farad, feedback=loop.Feedback(tia.feedback.rf, 30 * FEMTO))
    count = loop.nyquist(tia)
    assert (count.poles, count.encirclements) == (figure["poles"], figure["encirclements"])


def test_nyquist_with_rc_chain_of_eight():
    tia, _, _ = table_4_1()
    tia = replace(tia, c=100 * FEMTO, feedback=loop.Feedback(150e3, 30 * FEMTO, 200 * FEMTO, 8))
    count = loop.nyquist(tia)
    poles = loop.polynomials(tia).transimpedance_poles()
    assert count.transimpedance_poles == np.sum(poles.real > 0)


@pytest.mark.parametrize("c", [70, 120, 205])
def test_nyquist_with_drain_gate(c):
    # the count checks AB on the grid, from three_inverter, against the roots, from derive's pencil
    tia, _, _ = table_4_1()
    stages = tuple(replace(stage, c_dg=4 * stage.c_gd) for stage in tia.stages)
    tia = replace(tia, stages=stages, c=c * FEMTO, feedback=loop.Feedback(tia.feedback.rf, 30 * FEMTO))
    count = loop.nyquist(tia)
    roots = loop.polynomials(tia)
    assert count.poles == np.sum(roots.loop_gain_poles().real > 0)
    assert count.transimpedance_poles == np.sum(roots.transimpedance_poles().real > 0)


# bad input

def test_negative_capacitance_is_named():
    tia, _, _ = table_4_1()
    with pytest.raises(ValueError, match="C_PD must not be negative"):
        replace(tia, c_pd=-1e-12)
    with pytest.raises(ValueError, match="C must not be negative"):
        replace(tia, c=-1 * FEMTO)
    with pytest.raises(ValueError, match="Cf must not be negative"):
        loop.Feedback(150e3, -30 * FEMTO)
    with pytest.raises(ValueError, match="C_R must not be negative"):
        loop.Feedback(150e3, 30 * FEMTO, -1 * FEMTO, 4)


def test_missing_stage_is_named():
    tia, _, _ = table_4_1()
    with pytest.raises(ValueError, match="stage 3 is missing"):
        replace(tia, stages=tia.stages[:2])
    with pytest.raises(ValueError, match="stage 2 is missing"):
        replace(tia, stages=(tia.stages[0], None, tia.stages[2]))


def test_empty_grid_is_named():
    tia, _, _ = table_4_1()
    for function in (loop.loop_gain, loop.transimpedance, loop.port_impedances):
        with pytest.raises(ValueError, match="the frequency grid s is empty"):
            function([], tia)


def test_bad_feedback_is_named():
    with pytest.raises(ValueError, match="Rf must be a positive number"):
        loop.Feedback(0.0, 30 * FEMTO)
    with pytest.raises(ValueError, match="segments must be a whole number"):
        loop.Feedback(150e3, 30 * FEMTO, 100 * FEMTO, 2.5)
    with pytest.raises(ValueError, match="an ideal Rf"):
        loop.Feedback(150e3, 30 * FEMTO, 100 * FEMTO, 0)


def test_bad_rational_loop_gain_is_named():
    with pytest.raises(ValueError, match="the denominator of AB is zero"):
        loop.nyquist_rational([1.0], [0.0, 0.0])
    with pytest.raises(ValueError, match="numerator of AB must be a list of finite"):
        loop.nyquist_rational([], [1.0, 1.0])
    with pytest.raises(ValueError, match="must be proper"):
        loop.nyquist_rational([0.0, 0.0, 1.0], [1.0, 1.0])
    with pytest.raises(ValueError, match="per_decade must be a whole number"):
        loop.nyquist_rational([1.0], [1.0, 1.0], per_decade=0)
