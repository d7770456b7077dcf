import math
from dataclasses import replace

import numpy as np
import pytest

from restia import limits, loop

from loop_cases import UNITS, read, table_4_1

FEMTO = 1e-15
THESIS = read("thesis.toml")


@pytest.fixture(scope="module")
def thesis():
    farad, ohm = UNITS[THESIS["capacitance_unit"]], UNITS[THESIS["resistance_unit"]]
    values = {key: THESIS[key] * farad for key in ("cf", "c_pd", "c_i", "c_load")}
    values |= {key: THESIS[key] * ohm for key in ("r2", "r3")}
    values |= {key: THESIS[key] for key in ("a0", "a_c")}
    return values, THESIS["figures"], farad


# closed forms

def test_closed_loop_limit_is_207_ff(thesis):
    values, figures, farad = thesis
    limit = limits.closed_loop_limit(values["c_pd"], values["c_i"], values["cf"], values["a0"], values["a_c"])
    assert limit / farad == pytest.approx(figures["closed_loop_limit"], rel=figures["tolerance"], abs=0)


def test_loop_gain_limit_is_95_ff(thesis):
    values, figures, farad = thesis
    limit = limits.loop_gain_limit(values["c_pd"], values["c_i"], values["cf"], values["a_c"])
    assert limit / farad == pytest.approx(figures["loop_gain_limit"], rel=figures["tolerance"], abs=0)


def test_a2_condition_in_both_senses(thesis):
    values, figures, farad = thesis
    arguments = (values["c_pd"], values["c_i"], values["cf"], values["c_load"], values["a_c"])
    bound = limits.a2_condition(*arguments, values["r2"], values["r3"])
    assert bound.above
    assert bound.value / farad == pytest.approx(figures["a2_bound"], rel=figures["tolerance"], abs=0)
    assert bound.holds(0.0) and bound.holds(200 * FEMTO)

    # with R2 small the denominator turns positive and the bound becomes an upper one
    upper = limits.a2_condition(*arguments, values["r2"] / 100, values["r3"])
    assert not upper.above and upper.value > 0
    assert upper.holds(upper.value * 0.99) and not upper.holds(upper.value * 1.01)


def test_noise_optimum_without_resistor_term_is_the_loop_gain_limit(thesis):
    values, _, _ = thesis
    optimum = limits.noise_optimum(values["c_pd"], values["c_i"], values["cf"], values["a_c"])
    assert optimum == limits.loop_gain_limit(values["c_pd"], values["c_i"], values["cf"], values["a_c"])


def test_noise_optimum_minimises_3_56(thesis):
    values, _, _ = thesis
    c_t = values["c_pd"] + values["c_i"]
    xi0, xi2 = limits.noise_coefficients(300.0, 14e-3, 14.7e-3, 150e3, values["c_pd"], values["c_i"], values["cf"],
                                         values["a0"], 20e6, 15e6)
    optimum = limits.noise_optimum(values["c_pd"], values["c_i"], values["cf"], values["a_c"], xi0, xi2)

    c = np.linspace(0, 2 * optimum, 200001)
    a_c, a0, cf = values["a_c"], values["a0"], values["cf"]
    noise = xi0 * (c_t - a_c * c - a0 * cf) + xi2 * (cf + c_t - a_c * c) ** 2
    assert c[np.argmin(noise)] == pytest.approx(optimum, rel=1e-4, abs=0)

    # the second term of 3.57 written out, with 16 pi^2 where equation 3.58 prints 8 pi^2
    second = (9 * 14e-3**2 * 20e6 / (16 * math.pi**2 * values["a_c"] * 150e3 * 14.7e-3
                                     * (c_t - values["a0"] * values["cf"]) * 15e6**3))
    assert optimum - limits.loop_gain_limit(values["c_pd"], values["c_i"], values["cf"], values["a_c"]) \
        == pytest.approx(second, rel=1e-9, abs=0)


def test_bad_closed_form_input_is_named(thesis):
    values, _, _ = thesis
    with pytest.raises(ValueError, match="C_PD must not be negative"):
        limits.closed_loop_limit(-1e-12, values["c_i"], values["cf"], values["a0"], values["a_c"])
    with pytest.raises(ValueError, match="A0 must be a negative number"):
        limits.closed_loop_limit(values["c_pd"], values["c_i"], values["cf"], 316.0, values["a_c"])
    with pytest.raises(ValueError, match="A1 A2 must be a positive number"):
        limits.loop_gain_limit(values["c_pd"], values["c_i"], values["cf"], 0.0)
    with pytest.raises(ValueError, match="Cf must not be negative"):
        limits.loop_gain_limit(values["c_pd"], values["c_i"], -values["cf"], values["a_c"])


# numerical limits on Table 4.1

CASE = read("table_4_1.toml")


def found(cf, kind):
    tia, case, farad = table_4_1()
    tia = replace(tia, feedback=loop.Feedback(tia.feedback.rf, cf * farad))
    search = {"loop_gain": limits.numerical_loop_gain_limit,
              "transimpedance": limits.numerical_closed_loop_limit}[kind]
    limit = search(tia, case["low"] * farad, case["high"] * farad, case["scan"], case["steps"])
    step = case["step"] * farad
    below = loop.nyquist(replace(tia, c=limit.stable - step))
    above = loop.nyquist(replace(tia, c=limit.unstable + step))
    return limit, below, above, farad


@pytest.fixture(scope="module")
def searched():
    return {(entry["cf"], kind): found(entry["cf"], kind)
            for entry in CASE["limits"] for kind in ("loop_gain", "transimpedance")}


@pytest.mark.parametrize("entry", CASE["limits"], ids=lambda entry: f"Cf {entry['cf']:g} fF")
@pytest.mark.parametrize("kind", ["loop_gain", "transimpedance"])
def test_nyquist_just_past_each_limit(searched, entry, kind):
    limit, below, above, farad = searched[entry["cf"], kind]
    (poles_below, turns_below), (poles_above, turns_above) = entry[kind]
    assert (below.poles, below.encirclements) == (poles_below, turns_below)
    assert (above.poles, above.encirclements) == (poles_above, turns_above)
    if kind == "loop_gain":
        assert below.loop_gain_stable and not above.loop_gain_stable
        # past the loop-gain limit Z is still stable only where that limit comes first
        assert above.transimpedance_stable == (entry["first"] == "loop_gain")
    else:
        assert below.transimpedance_stable and not above.transimpedance_stable


@pytest.mark.parametrize("entry", CASE["limits"], ids=lambda entry: f"Cf {entry['cf']:g} fF")
def test_limits_come_in_the_order_of_the_case(searched, entry):
    loop_gain = searched[entry["cf"], "loop_gain"][0]
    transimpedance = searched[entry["cf"], "transimpedance"][0]
    if entry["first"] == "loop_gain":
        assert loop_gain.unstable < transimpedance.stable
    else:
        assert transimpedance.unstable < loop_gain.stable


def test_bracket_is_one_scan_step_halved_steps_times(searched):
    limit, _, _, farad = searched[CASE["limits"][0]["cf"], "loop_gain"]
    width = (CASE["high"] - CASE["low"]) * farad / CASE["scan"] / 2 ** CASE["steps"]
    assert limit.stable < limit.unstable
    assert limit.unstable - limit.stable == pytest.approx(width, rel=1e-6, abs=0)


def test_limits_near_the_thesis_pole_plots(searched):
    entry = CASE["limits"][0]
    for kind in ("loop_gain", "transimpedance"):
        limit, _, _, farad = searched[entry["cf"], kind]
        assert limit.value / farad == pytest.approx(entry[f"thesis_{kind}"], rel=entry["thesis_tolerance"], abs=0)


def test_no_limit_in_the_range_fails():
    tia, case, farad = table_4_1()
    tia = replace(tia, feedback=loop.Feedback(tia.feedback.rf, 30 * farad))
    with pytest.raises(limits.LimitError, match="stays stable from C = 20 to 100 fF"):
        limits.numerical_closed_loop_limit(tia, 20 * farad, 100 * farad)
    with pytest.raises(limits.LimitError, match="loop gain is unstable already at C = 150 fF"):
        limits.numerical_loop_gain_limit(tia, 150 * farad, 300 * farad)


def test_bad_range_is_named():
    tia, _, farad = table_4_1()
    with pytest.raises(ValueError, match="the range of C must rise"):
        limits.numerical_loop_gain_limit(tia, 300 * farad, 100 * farad)
    with pytest.raises(ValueError, match="low end of C must not be negative"):
        limits.numerical_loop_gain_limit(tia, -10 * farad, 100 * farad)
    with pytest.raises(ValueError, match="steps must be a whole number"):
        limits.numerical_loop_gain_limit(tia, 0.0, 100 * farad, steps=0)


# the scan and bisection on a stand-in for the pole test

def regions(*spans):
    """A test of instability that holds for C (in fF) inside any of the spans, start included."""
    return lambda tia: any(start <= tia.c / FEMTO < end for start, end in spans)


@pytest.mark.parametrize("spans, edge", [
    # a second region beyond the first must not be taken for the limit, whichever is wider
    (((40.0, 60.0), (200.0, 1000.0)), 40.0),
    (((200.0, 1000.0), (40.0, 60.0)), 40.0),
    # an edge on a bisection point is counted with the unstable side
    (((37.5, 60.0), (300.0, 1000.0)), 37.5),
])
def test_bisection_brackets_the_least_unstable_c(spans, edge):
    tia, _, farad = table_4_1()
    limit = limits._bisect(tia, 0.0, 400 * farad, regions(*spans), "the stand-in", 16, 12)
    assert limit.stable < edge * farad <= limit.unstable
    assert limit.unstable - limit.stable == pytest.approx(25 * farad / 2 ** 12, rel=1e-6, abs=0)


def test_region_between_scan_points_is_missed():
    # the scan steps 25 fF, so a region narrower than that between two points is not seen
    tia, _, farad = table_4_1()
    with pytest.raises(limits.LimitError, match="the stand-in stays stable from C = 0 to 400 fF"):
        limits._bisect(tia, 0.0, 400 * farad, regions((30.0, 45.0)), "the stand-in", 16, 12)


@pytest.mark.parametrize("start, fails", [(0.0, True), (1e-3, False)])
def test_unstable_at_the_low_end_fails(start, fails):
    tia, _, farad = table_4_1()
    unstable = regions((start, 1000.0))
    if fails:
        with pytest.raises(limits.LimitError, match="the stand-in is unstable already at C = 0 fF"):
            limits._bisect(tia, 0.0, 400 * farad, unstable, "the stand-in", 16, 12)
    else:
        assert limits._bisect(tia, 0.0, 400 * farad, unstable, "the stand-in", 16, 40).unstable \
            == pytest.approx(start * farad, rel=1e-6, abs=0)


def test_bounds_exclude_their_value():
    lower, upper = limits.Bound(1e-13, above=True), limits.Bound(1e-13, above=False)
    assert not lower.holds(1e-13) and not upper.holds(1e-13)
    assert lower.holds(1e-13 * (1 + 1e-9)) and not lower.holds(1e-13 * (1 - 1e-9))
    assert upper.holds(1e-13 * (1 - 1e-9)) and not upper.holds(1e-13 * (1 + 1e-9))


@pytest.mark.parametrize("r2, above, value", [(2.0, True, -math.inf), (2.0 * (1 + 1e-9), True, None),
                                              (2.0 * (1 - 1e-9), False, None)])
def test_a2_condition_about_a_zero_denominator(r2, above, value):
    # with C_T = Cf = C_load = 1, A1 A2 = 2 and R3 = 1 the denominator 4 - 2 R2 vanishes at R2 = 2
    bound = limits.a2_condition(1.0, 0.0, 1.0, 1.0, 2.0, r2, 1.0)
    assert bound.above is above
    if value is not None:
        assert bound.value == value
    else:
        # 4 / (4 - 2 R2): a pole at R2 = 2, very negative just above it and very positive just below
        assert bound.value == pytest.approx(4 / (4 - 2 * r2), rel=1e-6, abs=0)
        assert abs(bound.value) > 1e8


@pytest.mark.parametrize("a0, fails", [(0.0, True), (-1e-9, False)])
def test_a0_must_be_below_zero(thesis, a0, fails):
    values, _, _ = thesis
    arguments = (values["c_pd"], values["c_i"], values["cf"], a0, values["a_c"])
    if fails:
        with pytest.raises(ValueError, match="A0 must be a negative number .*, got 0.0"):
            limits.closed_loop_limit(*arguments)
    else:
        assert limits.closed_loop_limit(*arguments) > 0
