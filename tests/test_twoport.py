import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from restia import derive
from restia import twoport as tp

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/twoport/table_4_1.toml"
UNITS = {"uS": 1e-6, "fF": 1e-15}
CONDUCTANCES = ("gm", "gds", "gm_diode", "gds_diode")
CAPACITANCES = ("cj", "cj_diode", "cgs", "cgs_diode", "cgd", "cgd_diode")
FEMTO = 1e-15


def load_table():
    table = tomllib.loads(CASE.read_text())
    conductance = UNITS[table["conductance_unit"]]
    capacitance = UNITS[table["capacitance_unit"]]
    stages = []
    for row in table["stage"]:
        parts = {name: row[name] * conductance for name in CONDUCTANCES}
        parts |= {name: row[name] * capacitance for name in CAPACITANCES}
        stages.append(tp.inverter(**parts))
    return stages, table["figures"]


@pytest.fixture(scope="module")
def table():
    return load_table()


@pytest.fixture(scope="module")
def stages(table):
    return table[0]


def random_stages(rng, gate_drain=True, drain_gate=False):
    stages = [tp.Stage(gm=rng.uniform(1e-3, 2e-2), g_out=rng.uniform(1e-4, 1e-3),
                       c_gs=rng.uniform(50e-15, 1e-12), c_gd=rng.uniform(5e-15, 60e-15) if gate_drain else 0.0,
                       c_out=rng.uniform(50e-15, 400e-15)) for _ in range(3)]
    if drain_gate:
        # c_dg two to eight times above or below c_gd, drawn after the rest so the seeds keep their stages
        stages = [replace(stage, c_dg=stage.c_gd * rng.uniform(2, 8) ** rng.choice([-1, 1])) for stage in stages]
    return stages


def random_grid(rng, count=8):
    # complex points over both half-planes, scaled to where every term of the forms counts
    return 2 * np.pi * 10 ** rng.uniform(6, 10, count) * np.exp(1j * rng.uniform(-np.pi, np.pi, count))


def close(got, expected, tolerance=1e-9):
    # an empty or short result must not pass by broadcasting
    got, expected = np.asarray(got), np.asarray(expected)
    assert got.size and np.broadcast_shapes(got.shape, expected.shape) == got.shape, (got.shape, expected.shape)
    got, expected = np.broadcast_arrays(got, expected)
    scale = np.maximum(np.abs(expected), 1e-300)
    return bool(np.all(np.abs(got - expected) <= tolerance * scale))


GRID = 2j * np.pi * np.logspace(3, 10, 71)


# special cases of the thesis

def test_full_model_without_c_is_2_45_to_2_48(stages):
    assert close(tp.three_inverter(GRID, stages, 0.0), tp.three_inverter_without_c(GRID, stages))


def test_simplified_model_without_c_is_2_53_to_2_56(stages):
    assert close(tp.simplified(GRID, stages, 0.0), tp.simplified_without_c(GRID, stages))


def test_open_loop_gains_without_c_are_3_3_and_3_5(stages):
    assert close(tp.open_loop_gain(GRID, stages, 0.0), tp.open_loop_gain_without_c(GRID, stages))
    assert close(tp.simplified_open_loop_gain(GRID, stages, 0.0), tp.simplified_open_loop_gain_without_c(GRID, stages))


def test_full_model_without_gate_drain_is_simplified(stages):
    bare = [replace(stage, c_gd=0.0) for stage in stages]
    for c in (0.0, 70 * FEMTO):
        assert close(tp.three_inverter(GRID, bare, c), tp.simplified(GRID, bare, c))
        assert close(tp.open_loop_gain(GRID, bare, c), tp.simplified_open_loop_gain(GRID, bare, c))


def test_second_order_is_simplified(stages):
    assert close(tp.second_order(GRID, stages, 70 * FEMTO), tp.simplified(GRID, stages, 70 * FEMTO))


def test_first_order_is_second_order_without_capacitance(stages):
    resistive = [replace(stage, c_gs=0.0, c_gd=0.0, c_out=0.0) for stage in stages]
    assert close(tp.first_order(GRID, stages, 70 * FEMTO), tp.second_order(GRID, resistive, 70 * FEMTO))


def test_first_order_without_c_is_2_15(stages):
    gains = [-stage.gm / stage.g_out for stage in stages]
    y = tp.first_order(GRID, stages, 0.0)
    assert close(y[:, 1, 0], -gains[0] * gains[1] * gains[2] * stages[2].g_out)
    assert close(y[:, 0, 0], 0.0)


@pytest.mark.parametrize("c", [0.0, 70 * FEMTO])
def test_open_loop_gain_is_3_1(stages, c):
    y = tp.three_inverter(GRID, stages, c)
    assert close(tp.open_loop_gain(GRID, stages, c), -y[:, 1, 0] / y[:, 1, 1])
    y = tp.simplified(GRID, stages, c)
    assert close(tp.simplified_open_loop_gain(GRID, stages, c), -y[:, 1, 0] / y[:, 1, 1])


def test_stage_gains_multiply_to_open_loop_gain(stages):
    gains = tp.stage_gains(GRID, stages, 70 * FEMTO)
    assert close(gains[0] * gains[1] * gains[2], tp.open_loop_gain(GRID, stages, 70 * FEMTO))


# Table 4.1

def test_table_stage_one_admittance(stages):
    # equations 2.26 and 2.34: Y1 = 480.4 + 5.97 + 139.81 uS and
    # 272.06 + 13.94 + 48.68 + 2.998 + 117.99 fF
    y1 = tp.stage_admittances(1j, stages)[0]
    assert y1.real == pytest.approx(626.18e-6, rel=1e-9, abs=0)
    assert y1.imag == pytest.approx(455.668e-15, rel=1e-9, abs=0)


def test_table_gains(table):
    stages, figures = table
    one, two, three = tp.stage_gains(2j * np.pi * 1e3, stages, figures["c_ff"] * FEMTO)
    total = tp.open_loop_gain(2j * np.pi * 1e3, stages, figures["c_ff"] * FEMTO)
    assert (one * two).real == pytest.approx(figures["a1_a2"], rel=0.01, abs=0)
    assert total.real == pytest.approx(figures["a0"], rel=0.01, abs=0)
    assert (one * two * three).real == pytest.approx(figures["a0"], rel=0.01, abs=0)


def vertex(stages, c):
    """Frequency of least |g_m1 g_m2 + jwCY_1|, worked apart from equation 4.1.

    With Y_1 = g_1 + jwc_1 the square of the magnitude is a x^2 + b x + G^2 in x = w^2, with
    a = (C c_1)^2 and b = (C g_1)^2 - 2 G C c_1, G = g_m1 g_m2, whose vertex lies at x = -b / 2a.
    """
    one, two, _ = stages
    g1, c1, product = one.g_out, one.c_out + two.c_gs, one.gm * two.gm
    a, b = (c * c1) ** 2, (c * g1) ** 2 - 2 * product * c * c1
    return math.sqrt(-b / (2 * a)) / (2 * math.pi)


def magnitude(stages, c, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return np.abs(stages[0].gm * stages[1].gm + s * c * tp.stage_admittances(s, stages)[0])


def test_table_gain_minimum(table):
    stages, figures = table
    c = figures["c_ff"] * FEMTO
    frequency = tp.gain_minimum_frequency(stages, c)
    assert frequency / 1e9 == pytest.approx(figures["gain_minimum_ghz"], rel=0.01, abs=0)
    assert frequency == pytest.approx(vertex(stages, c), rel=1e-9, abs=0)

    # and the magnitude itself is least there, found by a bounded search in frequency alone
    found = minimize_scalar(lambda f: magnitude(stages, c, f * 1e9), bounds=(3, 6), method="bounded",
                            options={"xatol": 1e-9})
    assert found.x * 1e9 == pytest.approx(frequency, rel=1e-6, abs=0)


def worked_stages(gm2=3e-4):
    # g_1 = 1 mS and c_1 = 1 pF give 1 / (2 (r_1 c_1)^2) = 5e17 /s^2; g_m1 g_m2 / (C c_1) = 1.5e18 /s^2
    # at C = 100 fF, so w^2 = 1e18 /s^2 and the dip lies at 1e9 / 2 pi = 159.155 MHz
    one = tp.Stage(gm=5e-4, g_out=1e-3, c_gs=2e-12, c_gd=0.0, c_out=0.6e-12)
    two = tp.Stage(gm=gm2, g_out=1e-4, c_gs=0.4e-12, c_gd=0.0, c_out=0.1e-12)
    return [one, two, two]


def test_gain_minimum_of_a_worked_case():
    frequency = tp.gain_minimum_frequency(worked_stages(), 100 * FEMTO)
    assert frequency == pytest.approx(1e9 / (2 * math.pi), rel=1e-12, abs=0)
    assert frequency == pytest.approx(vertex(worked_stages(), 100 * FEMTO), rel=1e-12, abs=0)
    grid = frequency * np.array([0.999, 1.0, 1.001])
    assert np.argmin(magnitude(worked_stages(), 100 * FEMTO, grid)) == 1


def exact_stages(gm2):
    # powers of two, so that g_m1 g_m2 / (C c_1) and 1 / (2 (r_1 c_1)^2) are both exactly 2^59 at gm2 = 2^-12
    one = tp.Stage(gm=2.0**-12, g_out=2.0**-10, c_gs=0.0, c_gd=0.0, c_out=2.0**-41)
    two = tp.Stage(gm=gm2, g_out=2.0**-10, c_gs=2.0**-41, c_gd=0.0, c_out=0.0)
    return [one, two, two]


@pytest.mark.parametrize("gm2, found", [(2.0**-12, False), (2.0**-12 * (1 - 2.0**-40), False),
                                        (2.0**-12 * (1 + 2.0**-40), True)])
def test_gain_minimum_at_dc(gm2, found):
    # the dip leaves DC once g_m1 g_m2 / (C c_1) exceeds 1 / (2 (r_1 c_1)^2)
    if found:
        assert tp.gain_minimum_frequency(exact_stages(gm2), 2.0**-43) > 0
    else:
        with pytest.raises(ValueError, match="no minimum above DC"):
            tp.gain_minimum_frequency(exact_stages(gm2), 2.0**-43)


@pytest.mark.parametrize("c", [0.0, 70 * FEMTO])
def test_simplified_gain_within_2_percent_at_1_khz(stages, c):
    full = tp.open_loop_gain(2j * np.pi * 1e3, stages, c)
    simple = tp.simplified_open_loop_gain(2j * np.pi * 1e3, stages, c)
    assert abs(simple - full) <= 0.02 * abs(full)


# closed forms against the nodal derivation

@pytest.fixture(scope="module")
def derived():
    return derive.numeric(derive.two_port()), [derive.numeric(gain) for gain in derive.open_loop_gains()]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_full_model_equals_derivation(derived, seed):
    rng = np.random.default_rng(seed)
    stages, grid, c = random_stages(rng), random_grid(rng), rng.uniform(10, 200) * FEMTO
    two_port, _ = derived
    assert close(tp.three_inverter(grid, stages, c), two_port(grid, stages, c))
    assert close(tp.three_inverter_without_c(grid, stages), two_port(grid, stages, 0.0))


@pytest.mark.parametrize("seed", [4, 5])
def test_simplified_model_equals_derivation(derived, seed):
    rng = np.random.default_rng(seed)
    stages, grid, c = random_stages(rng, gate_drain=False), random_grid(rng), rng.uniform(10, 200) * FEMTO
    two_port, _ = derived
    for function in (tp.simplified, tp.second_order):
        assert close(function(grid, stages, c), two_port(grid, stages, c))
    assert close(tp.simplified_without_c(grid, stages), two_port(grid, stages, 0.0))


@pytest.mark.parametrize("seed", [6, 7, 8])
def test_gains_equal_derivation(derived, seed):
    rng = np.random.default_rng(seed)
    stages, grid, c = random_stages(rng), random_grid(rng), rng.uniform(10, 200) * FEMTO
    _, gains = derived
    closed = (*tp.stage_gains(grid, stages, c), tp.open_loop_gain(grid, stages, c))
    assert len(closed) == len(gains) == 4
    for got, expected in zip(closed, gains):
        assert close(got, expected(grid, stages, c))
    assert close(tp.open_loop_gain_without_c(grid, stages), gains[3](grid, stages, 0.0))


@pytest.mark.parametrize("seed", [41, 42, 43])
def test_full_model_with_drain_gate_equals_derivation(derived, seed):
    rng = np.random.default_rng(seed)
    stages, grid, c = random_stages(rng, drain_gate=True), random_grid(rng), rng.uniform(10, 200) * FEMTO
    two_port, _ = derived
    assert close(tp.three_inverter(grid, stages, c), two_port(grid, stages, c))
    assert close(tp.three_inverter_without_c(grid, stages), two_port(grid, stages, 0.0))

    # the reciprocal model misses it, so the comparison has something to find
    reciprocal = [replace(stage, c_dg=None) for stage in stages]
    assert not close(tp.three_inverter(grid, reciprocal, c), two_port(grid, stages, c), 1e-3)


@pytest.mark.parametrize("seed", [44, 45, 46])
def test_gains_with_drain_gate_equal_derivation(derived, seed):
    rng = np.random.default_rng(seed)
    stages, grid, c = random_stages(rng, drain_gate=True), random_grid(rng), rng.uniform(10, 200) * FEMTO
    _, gains = derived
    closed = (*tp.stage_gains(grid, stages, c), tp.open_loop_gain(grid, stages, c))
    assert len(closed) == len(gains) == 4
    for got, expected in zip(closed, gains):
        assert close(got, expected(grid, stages, c))
    assert close(tp.open_loop_gain_without_c(grid, stages), gains[3](grid, stages, 0.0))
    y = tp.three_inverter(grid, stages, c)
    assert close(tp.open_loop_gain(grid, stages, c), -y[:, 1, 0] / y[:, 1, 1])


def test_drain_gate_sits_in_the_drain_rows_only():
    matrix = derive.nodal_matrix()
    for stage, (gate, drain) in enumerate(((0, 1), (1, 2), (2, 3))):
        assert matrix[drain, gate].has(derive.c_dg[stage]) and not matrix[drain, gate].has(derive.c_gd[stage])
        assert matrix[gate, drain].has(derive.c_gd[stage]) and not matrix[gate, drain].has(derive.c_dg[stage])
        assert matrix[drain, drain].has(derive.c_gd[stage]) and not matrix[drain, drain].has(derive.c_dg[stage])


def test_drain_gate_left_unset_is_c_gd(stages):
    equal = [replace(stage, c_dg=stage.c_gd) for stage in stages]
    assert stages[0].c_dg is None and stages[0].drain_coupling == stages[0].c_gd
    for model in (tp.three_inverter, tp.open_loop_gain, tp.stage_gains):
        assert np.array_equal(np.asarray(model(GRID, stages, 70 * FEMTO)), np.asarray(model(GRID, equal, 70 * FEMTO)))


def test_derivation_tells_the_sign_of_2_43(derived):
    # 2.43 with its last term added, as the converted text reads, misses the derivation
    rng = np.random.default_rng(9)
    stages, grid, c = random_stages(rng), random_grid(rng), 70 * FEMTO
    dpi1, dpi2, _ = tp.driving_point_admittances(grid, stages, c)
    one, two, _ = stages
    forward1, forward2 = grid * one.c_gd - one.gm, grid * two.c_gd - two.gm
    delta = dpi1 * dpi2 - grid * two.c_gd * forward2
    added = (grid * (one.c_gd + c) - grid * one.c_gd * forward1 * dpi2 / delta
             + grid * c * (grid**2 * one.c_gd * two.c_gd + grid * c * dpi1 + forward1 * forward2) / delta)
    expected = derived[0](grid, stages, c)[:, 0, 0]
    assert not close(added, expected, 1e-3)
    assert close(tp.three_inverter(grid, stages, c)[:, 0, 0], expected)


# RC chain

def ladder(s, resistance, capacitance, segments):
    # cascade of ABCD matrices: R/2N, then N times (shunt C/N, series R/N or R/2N at the end)
    def series(z):
        return np.array([[1, z], [0, 1]], dtype=complex)

    def shunt(y):
        return np.array([[1, 0], [y, 1]], dtype=complex)

    result = []
    for point in np.atleast_1d(s):
        chain = series(resistance / (2 * segments))
        for node in range(segments):
            last = node == segments - 1
            chain = chain @ shunt(point * capacitance / segments)
            chain = chain @ series(resistance / (2 * segments) if last else resistance / segments)
        (a, b), (_, d) = chain
        result.append([[d / b, -1 / b], [-1 / b, a / b]])
    return np.array(result)


def line(s, resistance, capacitance):
    gamma = np.sqrt(s * resistance * capacitance)
    y11 = gamma / np.tanh(gamma) / resistance
    y12 = -gamma / np.sinh(gamma) / resistance
    return y11, y12, 1 / np.cosh(gamma)


RF, CR = 200e3, 100 * FEMTO
CHAIN_GRID = 2j * np.pi * np.logspace(3, 9, 25)


def test_chain_of_one_segment():
    s = CHAIN_GRID
    half, shunt = RF / 2, 1 / (s * CR)
    determinant = half * half + shunt * (half + half)
    y = tp.rc_chain(s, RF, CR, 1)
    assert close(y[:, 0, 0], (half + shunt) / determinant)
    assert close(y[:, 0, 1], -shunt / determinant)
    assert close(tp.rc_chain_transfer(s, RF, CR, 1), shunt / (half + shunt))


@pytest.mark.parametrize("segments", [1, 2, 10])
def test_chain_equals_ladder(segments):
    assert close(tp.rc_chain(CHAIN_GRID, RF, CR, segments), ladder(CHAIN_GRID, RF, CR, segments))


@pytest.mark.parametrize("segments", [1, 10, 400])
def test_chain_dc_resistance(segments):
    y = tp.rc_chain(np.array([0.0, 2j * np.pi * 1.0]), RF, CR, segments)
    assert close(1 / y[:, 0, 0], RF, 1e-6)
    assert close(-1 / y[:, 0, 1], RF, 1e-6)
    assert close(y, np.swapaxes(y, -1, -2), 0.0)


def test_long_chain_is_distributed_line():
    # up to |sRC| = 250, well past the line's 3 dB point near |sRC| = 2.4
    s = 1j * np.logspace(-2, np.log10(250), 40) / (RF * CR)
    y11, y12, transfer = line(s, RF, CR)
    y = tp.rc_chain(s, RF, CR, 2000)
    assert close(y[:, 0, 0], y11, 1e-4)
    assert close(y[:, 0, 1], y12, 1e-4)
    assert close(tp.rc_chain_transfer(s, RF, CR, 2000), transfer, 1e-4)

    # ten segments, as in the thesis, are already within 0.5 % up to the 3 dB point
    s = 1j * np.linspace(0.01, 2.4, 20) / (RF * CR)
    assert close(tp.rc_chain_transfer(s, RF, CR, 10), line(s, RF, CR)[2], 0.005)


def test_poly_geometry():
    assert tp.poly_length(200e3, 260.0, 0.5e-6) == pytest.approx(384.6e-6, rel=1e-3, abs=0)
    assert tp.poly_capacitance(100e-6, 1e-6, 0.3e-6) == pytest.approx(11.51e-15, rel=1e-3, abs=0)


# shapes

def test_shapes(stages):
    assert tp.three_inverter(1e9j, stages, 0.0).shape == (2, 2)
    assert tp.three_inverter(GRID, stages, 0.0).shape == (71, 2, 2)
    assert tp.first_order(GRID.reshape(71, 1), stages, 0.0).shape == (71, 1, 2, 2)
    assert tp.rc_chain(CHAIN_GRID, RF, CR, 3).shape == (25, 2, 2)
    assert np.shape(tp.open_loop_gain(GRID, stages, 0.0)) == (71,)


# bad input

MODELS = [tp.first_order, tp.second_order, tp.three_inverter, tp.simplified, tp.open_loop_gain,
          tp.simplified_open_loop_gain, tp.stage_gains, tp.driving_point_admittances]


@pytest.mark.parametrize("model", MODELS)
def test_negative_c_fails(stages, model):
    assert np.all(np.isfinite(np.asarray(model(GRID, stages, 0.0))))
    with pytest.raises(ValueError, match="C must not be negative"):
        model(GRID, stages, -1e-18)


@pytest.mark.parametrize("name", ["c_gs", "c_gd", "c_out", "gm", "g_out"])
def test_negative_stage_value_fails(stages, name):
    replace(stages[1], **{name: 0.0 if name != "g_out" else 1e-9})
    with pytest.raises(ValueError, match=f"{name} must not be negative"):
        replace(stages[1], **{name: -1e-18})


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-15"])
def test_garbled_stage_value_fails(stages, value):
    with pytest.raises(ValueError, match="c_gd must be a finite number"):
        replace(stages[0], c_gd=value)


def test_drain_gate_value_fails(stages):
    assert replace(stages[1], c_dg=0.0).drain_coupling == 0.0
    with pytest.raises(ValueError, match="c_dg must not be negative"):
        replace(stages[1], c_dg=-1e-18)
    for value in (float("nan"), float("inf"), "1e-15", True):
        with pytest.raises(ValueError, match="c_dg must be a finite number"):
            replace(stages[1], c_dg=value)


def test_zero_output_conductance_fails(stages):
    with pytest.raises(ValueError, match="g_out must be positive"):
        replace(stages[0], g_out=0.0)


@pytest.mark.parametrize("name", CAPACITANCES)
def test_negative_device_capacitance_fails(name):
    parts = {part: 1e-15 for part in CAPACITANCES} | {part: 1e-4 for part in CONDUCTANCES}
    tp.inverter(**(parts | {name: 0.0}))
    with pytest.raises(ValueError, match=f"{name} must not be negative"):
        tp.inverter(**(parts | {name: -1e-18}))


@pytest.mark.parametrize("model", MODELS)
def test_missing_stage_fails(stages, model):
    with pytest.raises(ValueError, match="stage 3 is missing"):
        model(GRID, stages[:2], 0.0)
    with pytest.raises(ValueError, match="stage 2 is missing"):
        model(GRID, [stages[0], None, stages[2]], 0.0)
    with pytest.raises(ValueError, match="three stages are expected, got 4"):
        model(GRID, [*stages, stages[2]], 0.0)
    with pytest.raises(ValueError, match="stage 1 is not a Stage"):
        model(GRID, [{"gm": 1e-3}, *stages[1:]], 0.0)


@pytest.mark.parametrize("model", MODELS)
def test_empty_grid_fails(stages, model):
    with pytest.raises(ValueError, match="frequency grid s is empty"):
        model(np.array([]), stages, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        model(np.array([1e9j, np.nan]), stages, 0.0)


def test_chain_input_fails():
    tp.rc_chain(CHAIN_GRID, RF, CR, 1)
    tp.rc_chain(CHAIN_GRID, RF, 0.0, 1)
    with pytest.raises(ValueError, match="segments must be at least 1, got 0"):
        tp.rc_chain(CHAIN_GRID, RF, CR, 0)
    with pytest.raises(ValueError, match="segments must be at least 1, got -3"):
        tp.rc_chain_transfer(CHAIN_GRID, RF, CR, -3)
    with pytest.raises(ValueError, match="segments must be a whole number"):
        tp.rc_chain(CHAIN_GRID, RF, CR, 2.5)
    with pytest.raises(ValueError, match="capacitance must not be negative"):
        tp.rc_chain(CHAIN_GRID, RF, -1e-18, 10)
    with pytest.raises(ValueError, match="resistance must be a positive number"):
        tp.rc_chain(CHAIN_GRID, 0.0, CR, 10)
    with pytest.raises(ValueError, match="frequency grid s is empty"):
        tp.rc_chain([], RF, CR, 10)


def test_gain_minimum_input_fails(stages):
    with pytest.raises(ValueError, match="C must be positive"):
        tp.gain_minimum_frequency(stages, 0.0)
    with pytest.raises(ValueError, match="C must not be negative"):
        tp.gain_minimum_frequency(stages, -1e-18)

    # a slow first stage whose dip would fall below DC
    slow = [replace(stages[0], gm=1e-6), replace(stages[1], gm=1e-6), stages[2]]
    with pytest.raises(ValueError, match="no minimum above DC"):
        tp.gain_minimum_frequency(slow, 70 * FEMTO)


def test_poly_geometry_input_fails():
    with pytest.raises(ValueError, match="width must be a positive number"):
        tp.poly_capacitance(100e-6, 0.0, 0.3e-6)
    with pytest.raises(ValueError, match="sheet must be a positive number"):
        tp.poly_length(200e3, -260.0, 0.5e-6)


def test_table_case_units_are_known():
    table = tomllib.loads(CASE.read_text())
    assert table["conductance_unit"] in UNITS and table["capacitance_unit"] in UNITS
    assert len(table["stage"]) == 3
    assert all(set(row) == set(CONDUCTANCES + CAPACITANCES) for row in table["stage"])
