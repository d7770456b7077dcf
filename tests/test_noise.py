import math
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from restia import bias, gmid, noise, sizes
from restia import twoport as tp
from restia.spice import parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests/cases/twoport/table_4_1.toml"
WORKED = ROOT / "tests/cases/noise/worked_10mhz.toml"
SIZES = ROOT / "design/tia10/sizes.toml"
FEMTO = 1e-15
# kT at 27 C
KT = 1.380649e-23 * 300.15

# the thesis's 10 MHz case: 7 pF photodiode (section 3.2.1), Rf of 275 kOhm at C = 0 (section 4.1),
# Cf of 30 fF and a 60 fF load (chapter 4)
PHOTODIODE, RF, CF, LOAD = 7e-12, 275e3, 30 * FEMTO, 60 * FEMTO
WIDE_GRID = np.geomspace(1e3, 1e9, 61)


def table_stages(gate_drain=True):
    table = tomllib.loads(TABLE.read_text())
    stages = []
    for row in table["stage"]:
        parts = {name: value * (1e-6 if name.startswith(("gm", "gds")) else FEMTO) for name, value in row.items()}
        stages.append(tp.inverter(**parts))
    return stages if gate_drain else [replace(stage, c_gd=0.0) for stage in stages]


def receiver(stages, c, feedback=None, noises=None):
    noises = noises or [noise.thesis_stage_noise(stage) for stage in stages]
    return noise.Receiver(stages, noises, c, feedback or noise.Feedback(RF, CF), PHOTODIODE, LOAD)


def approx(expected, rel):
    # pytest's default absolute tolerance of 1e-12 would pass any noise PSD
    return pytest.approx(expected, rel=rel, abs=0)


def close(got, expected, tolerance):
    # an empty or short result must not pass by broadcasting
    got, expected = np.asarray(got), np.asarray(expected)
    assert got.size and np.broadcast_shapes(got.shape, expected.shape) == got.shape, (got.shape, expected.shape)
    got, expected = np.broadcast_arrays(got, expected)
    return bool(np.all(np.abs(got - expected) <= tolerance * np.abs(expected)))


# sources

def test_physical_constants_are_the_si_values():
    assert noise.BOLTZMANN == 1.380649e-23
    assert noise.ZERO_CELSIUS == 273.15


@pytest.mark.parametrize("temperature, fails", [(-273.15, True), (np.nextafter(-273.15, -300.0), True),
                                                (np.nextafter(-273.15, 0.0), False)])
def test_absolute_zero(temperature, fails):
    if fails:
        with pytest.raises(ValueError, match=f"temperature of {temperature} C is below absolute zero"):
            noise.resistor_noise(RF, temperature)
    else:
        expected = 4 * 1.380649e-23 * (temperature + 273.15) / RF
        assert expected > 0
        assert noise.resistor_noise(RF, temperature) == approx(expected, rel=1e-12)


def test_thesis_stage_noise_is_3_34():
    # g_1 = 14052 + 480.4 + 5.97 + 139.81 uS, at 300.15 K
    stage = table_stages()[0]
    assert noise.thesis_stage_noise(stage).thermal == approx(4 * KT * 2 / 3 * 14678.18e-6, rel=1e-9)
    assert noise.thesis_stage_noise(stage, flicker=1e-18).psd(np.array([1.0, 100.0])) == approx(
        4 * KT * 2 / 3 * 14678.18e-6 + np.array([1e-18, 1e-20]), rel=1e-9)
    assert noise.resistor_noise(RF) == approx(4 * KT / RF, rel=1e-12)


@pytest.mark.parametrize("segments", [1, 10])
def test_chain_sources_add_to_real_part_of_admittance(segments):
    # a passive network at one temperature has port noise currents of 4kT Re(Y) (Twiss)
    s = 2j * np.pi * np.geomspace(1e3, 1e10, 15)
    feedback = noise.Feedback(RF, CF, chain=50 * FEMTO, segments=segments)
    vector, psds = feedback.sources(s)
    correlation = np.einsum("fpk,fqk,k->fpq", vector, vector.conj(), psds)
    admittance = tp.rc_chain(s, RF, 50 * FEMTO, segments)
    assert close(correlation, 4 * KT * admittance.real, 1e-9)


def test_chain_without_capacitance_is_ideal_resistor():
    s = 2j * np.pi * np.geomspace(1e3, 1e9, 7)
    vector, psds = noise.Feedback(RF, segments=7).sources(s)
    assert len(psds) == 8
    correlation = np.einsum("fpk,fqk,k->fpq", vector, vector.conj(), psds)
    assert close(correlation, 4 * KT / RF * np.array([[1, -1], [-1, 1]]), 1e-9)


# the thesis's forms against the complete model

def test_forms_agree_at_c_zero_without_gate_drain():
    # the thesis's noise model (its Figure 2.12a) has no gate-drain capacitances
    loop = receiver(table_stages(gate_drain=False), 0.0)
    complete = noise.spectrum(loop, WIDE_GRID)
    thesis = noise.spectrum(loop, WIDE_GRID, "3.40")
    assert close(thesis.output, complete.output, 0.01)
    assert close(thesis.input, complete.input, 0.01)
    for integral in (noise.specification_noise, noise.thesis_noise):
        assert integral(loop, "3.40").rms == approx(integral(loop).rms, rel=0.01)


def test_forms_differ_with_c():
    loop = receiver(table_stages(gate_drain=False), 70 * FEMTO)
    complete = noise.spectrum(loop, np.array([1e7]))
    thesis = noise.spectrum(loop, np.array([1e7]), "3.40")
    assert complete.contributions["stage1"][0] > 10 * thesis.contributions["stage1"][0]
    assert noise.specification_noise(loop).rms > 1.2 * noise.specification_noise(loop, "3.40").rms


def test_worked_example():
    case = tomllib.loads(WORKED.read_text())
    one, two, three = stages = table_stages(gate_drain=False)
    quiet = noise.StageNoise(0.0)
    loop = noise.Receiver(stages, [noise.thesis_stage_noise(one), quiet, quiet], case["c"],
                          noise.Feedback(case["rf"], case["cf"]), case["photodiode"], case["load"])

    # stage one's noise current i at a reaches the shorted ports as h1 (in) and h2 (out)
    s, c = 2j * np.pi * case["frequency"], case["c"]
    y1 = one.g_out + s * (one.c_out + two.c_gs)
    y2 = two.g_out + s * (two.c_out + three.c_gs)
    gain_b = (one.gm * two.gm + s * c * y1) / (y1 * (y2 + s * c))
    y_f = 1 / case["rf"] + s * case["cf"]
    y11 = s * (case["photodiode"] + one.c_gs) + y_f + s * c * (1 - gain_b)
    y21 = three.gm * gain_b - y_f
    h2 = two.gm * three.gm / (y1 * (y2 + s * c))
    h1 = -s * c * h2 / three.gm
    psd = noise.thesis_stage_noise(one).thermal
    complete = abs(h1 - y11 / y21 * h2) ** 2 * psd
    thesis = abs(y11 / y21 * h2) ** 2 * psd

    for form, expected, number in (("complete", complete, case["complete"]), ("3.40", thesis, case["thesis"])):
        spectrum = noise.spectrum(loop, np.array([case["frequency"]]), form)
        referred = spectrum.input_contributions["stage1"][0]
        assert referred == approx(expected, rel=1e-9)
        assert referred / 1e-24 == approx(number, rel=1e-3)


def test_front_end_forms_are_3_47_and_3_50():
    one, two, three = stages = table_stages()
    loop = receiver(stages, 70 * FEMTO)
    frequency = np.array([3e6])
    s = 2j * np.pi * frequency
    c_t = PHOTODIODE + one.c_gs
    front = noise.thesis_stage_noise(one).thermal
    rf = 4 * KT / RF

    y1 = one.g_out + s * (one.c_out + two.c_gs)
    y2 = two.g_out + s * (two.c_out + three.c_gs)
    c_tilde = c_t + 70 * FEMTO * (1 - (-one.gm / y1) * (-two.gm / (y2 + s * 70 * FEMTO)))
    expected = np.abs(1 + s * RF * (CF + c_tilde)) ** 2 / (RF * one.gm) ** 2 * front + rf
    assert noise.spectrum(loop, frequency, "3.47").input == approx(expected, rel=1e-9)

    c_tilde = c_t + 70 * FEMTO * (1 - one.gm * two.gm / (one.g_out * two.g_out))
    expected = (2 * np.pi * frequency * (CF + c_tilde)) ** 2 / one.gm ** 2 * front + rf
    assert noise.spectrum(loop, frequency, "3.50").input == approx(expected, rel=1e-9)


def test_front_end_forms_track_3_40_where_the_thesis_says():
    # the thesis's models 1 and 2 are almost identical, and model 3 misses once C is in place
    grid = np.geomspace(1e3, 1e8, 26)
    for c in (0.0, 70 * FEMTO):
        loop = receiver(table_stages(gate_drain=False), c)
        reference = noise.spectrum(loop, grid, "3.40").input
        assert close(noise.spectrum(loop, grid, "3.47").input, reference, 0.03)
    assert close(noise.spectrum(receiver(table_stages(gate_drain=False), 0.0), grid, "3.50").input,
                 noise.spectrum(receiver(table_stages(gate_drain=False), 0.0), grid, "3.40").input, 0.03)
    assert not close(noise.spectrum(loop, grid, "3.50").input, reference, 0.5)


def test_printed_sign_of_3_28_misses_nodal_solution():
    # at 100 MHz the loop has little gain left, so the sign of Z_in(Y21A + Y21F) matters
    loop = receiver(table_stages(), 0.0)
    frequency = np.array([1e8])
    _, total = loop.matrices(2j * np.pi * frequency)
    z_in, z_out = 1 / total[:, 0, 0], 1 / total[:, 1, 1]
    common = np.abs(z_out / (1 + -z_in * z_out * total[:, 0, 1] * total[:, 1, 0])) ** 2
    printed = 4 * KT / RF * np.abs(1 - z_in * total[:, 1, 0]) ** 2 * common
    complete = noise.spectrum(loop, frequency).contributions["rf"]
    assert noise.spectrum(loop, frequency, "3.40").contributions["rf"] == approx(complete, rel=1e-9)
    assert not close(printed, complete, 0.05)


def spice_deck(stages, c, feedback, frequencies):
    one, two, three = stages
    count = feedback.segments
    lines = [
        "three-stage amplifier of Table 4.1 as a linear circuit, stage noise from the g_out resistors",
        "iin 0 in dc 0 ac 1",
        f"cs in 0 {PHOTODIODE + one.c_gs:.10g}",
        f"cl out 0 {LOAD:.10g}",
        f"cf in out {feedback.capacitance:.10g}",
        f"cc in b {max(c, 1e-30):.10g}",
    ]
    for number, (stage, nodes, following) in enumerate(zip(stages, (("in", "a"), ("a", "b"), ("b", "out")),
                                                           (two.c_gs, three.c_gs, 0.0)), start=1):
        gate, drain = nodes
        lines += [
            f"g{number} {drain} 0 {gate} 0 {stage.gm:.10g}",
            f"r{number} {drain} 0 {1 / stage.g_out:.10g}",
            f"c{number} {drain} 0 {stage.c_out + following:.10g}",
            f"cgd{number} {gate} {drain} {stage.c_gd:.10g}",
        ]
    nodes = ["in"] + [f"x{index}" for index in range(1, count + 1)] + ["out"]
    for index in range(count + 1):
        value = feedback.resistance / count / (2 if index in (0, count) else 1)
        lines.append(f"rs{index} {nodes[index]} {nodes[index + 1]} {value:.10g}")
    lines += [f"cx{index} x{index} 0 {feedback.chain / count:.10g}" for index in range(1, count + 1)]
    lines.append(".control")
    chain = " + ".join(f"onoise_rs{index} * onoise_rs{index}" for index in range(count + 1))
    for index, frequency in enumerate(frequencies):
        lines += [f"noise v(out) iin lin 1 {frequency:g} {frequency:g} 1", f"let chain = {chain}"]
        lines += [f"echo stage{number}_{index} = $&onoise_r{number}" for number in (1, 2, 3)]
        lines.append(f"echo rf_{index} = $&chain")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("c", [0.0, 70 * FEMTO])
def test_complete_form_equals_ngspice(tmp_path, c):
    stages = table_stages()
    feedback = noise.Feedback(RF, CF, chain=40 * FEMTO, segments=4)
    frequencies = [1e5, 1e6, 1e7, 1e8]
    names = [f"{name}_{index}" for index in range(len(frequencies)) for name in noise.STAGE_NAMES + ("rf",)]
    printed = parse_figures(run_deck(spice_deck(stages, c, feedback, frequencies), tmp_path / "ngspice", 60), names)

    noises = [noise.StageNoise(4 * KT * stage.g_out) for stage in stages]
    loop = receiver(stages, c, feedback, noises)
    complete = noise.spectrum(loop, np.array(frequencies))
    thesis = noise.spectrum(loop, np.array(frequencies), "3.40")
    for index in range(len(frequencies)):
        for name in noise.STAGE_NAMES:
            assert complete.contributions[name][index] == approx(printed[f"{name}_{index}"] ** 2, rel=1e-4)
        assert complete.contributions["rf"][index] == approx(printed[f"rf_{index}"], rel=1e-4)

    # through C, or through stage one's C_gd at C = 0, the thesis's form misses stage one by far
    assert not close(thesis.contributions["stage1"][2], printed["stage1_2"] ** 2, 0.2)


def nodal_spectrum(stages, c, feedback, noises, frequencies):
    """Output noise of each source and v_out / i_in from the whole circuit's nodal matrix, solved at each frequency.

    Nodes are in, a, b, out, then the chain's inner nodes, and each drain row takes c_dg.
    """
    count = feedback.segments
    size = 4 + count
    nodes = [0, *range(4, 4 + count), 3]
    resistors = [feedback.resistance / count / (2 if index in (0, count) else 1) for index in range(count + 1)]
    contributions = {name: [] for name in noise.STAGE_NAMES + ("rf",)}
    transimpedance = []
    for frequency in frequencies:
        s = 2j * np.pi * frequency
        matrix = np.zeros((size, size), dtype=complex)

        def branch(first, second, admittance):
            matrix[[first, second], [first, second]] += admittance
            matrix[first, second] -= admittance
            matrix[second, first] -= admittance

        following = (stages[1].c_gs, stages[2].c_gs, LOAD)
        for gate, (stage, extra) in enumerate(zip(stages, following)):
            drain = gate + 1
            matrix[drain, drain] += stage.g_out + s * (stage.c_out + extra + stage.c_gd)
            matrix[gate, gate] += s * stage.c_gd
            matrix[gate, drain] -= s * stage.c_gd
            matrix[drain, gate] += stage.gm - s * stage.drain_coupling
        matrix[0, 0] += s * (PHOTODIODE + stages[0].c_gs)
        branch(0, 2, s * c)
        branch(0, 3, s * feedback.capacitance)
        for index, resistance in enumerate(resistors):
            branch(nodes[index], nodes[index + 1], 1 / resistance)
        for node in range(4, 4 + count):
            matrix[node, node] += s * feedback.chain / count

        row = np.linalg.inv(matrix)[3]
        transimpedance.append(row[0])
        for name, node, source in zip(noise.STAGE_NAMES, (1, 2, 3), noises):
            contributions[name].append(abs(row[node]) ** 2 * source.psd(np.array([frequency]))[0])
        contributions["rf"].append(sum(abs(row[nodes[index]] - row[nodes[index + 1]]) ** 2 * 4 * KT / resistance
                                       for index, resistance in enumerate(resistors)))
    return np.array(transimpedance), {name: np.array(values) for name, values in contributions.items()}


@pytest.mark.parametrize("c", [0.0, 70 * FEMTO])
def test_complete_form_with_drain_gate_equals_nodal_solution(c):
    stages = [replace(stage, c_dg=factor * stage.c_gd) for stage, factor in zip(table_stages(), (6.0, 0.3, 3.0))]
    feedback = noise.Feedback(RF, CF, chain=40 * FEMTO, segments=4)
    noises = [noise.thesis_stage_noise(stage, flicker=1e-18) for stage in stages]
    frequencies = np.geomspace(1e5, 1e10, 11)
    transimpedance, expected = nodal_spectrum(stages, c, feedback, noises, frequencies)
    complete = noise.spectrum(receiver(stages, c, feedback, noises), frequencies)
    assert close(complete.transimpedance, transimpedance, 1e-9)
    for name, psd in expected.items():
        assert close(complete.contributions[name], psd, 1e-9)

    # the reciprocal stages miss stage one's share at the top of the grid
    reciprocal = [replace(stage, c_dg=None) for stage in stages]
    missed = noise.spectrum(receiver(reciprocal, c, feedback, noises), frequencies)
    assert not close(missed.contributions["stage1"], expected["stage1"], 0.01)


# integrals

def single_pole(level, corner, resistance=1e5):
    def sources(frequency):
        return {"white": level / (1 + (frequency / corner) ** 2)}

    def transimpedance(frequency):
        return resistance / (1 + 1j * np.asarray(frequency) / corner)
    return sources, transimpedance


def test_single_pole_noise_bandwidth():
    level, corner, resistance = 1e-16, 10e6, 1e5
    result = noise.rms_noise(*single_pole(level, corner, resistance), 1.0, 10e9, 0.0, tail=1e-3)
    assert (result.rms * resistance) ** 2 == approx(level * math.pi / 2 * corner, rel=0.005)
    exact = level * corner * (math.atan(10e9 / corner) - math.atan(1.0 / corner))
    assert result.output ** 2 == approx(exact, rel=1e-4)
    assert result.points == 1001 and result.transimpedance == approx(resistance, rel=1e-12)


def test_single_pole_in_band():
    level, corner, resistance = 1e-16, 3e6, 1e5
    result = noise.rms_noise(*single_pole(level, corner, resistance), 1e3, 10e6, 10e3)
    exact = level * corner * (math.atan(10e6 / corner) - math.atan(1e3 / corner))
    gain = resistance / abs(1 + 1j * 10e3 / corner)
    assert result.rms == approx(math.sqrt(exact) / gain, rel=0.005)
    assert result.output ** 2 == approx(exact, rel=1e-4)


def test_tail_just_inside_and_just_past_its_limit():
    # above the corner the tail of a single pole is S(f) f, 2 f3 / (pi f_top) of the integral
    top, limit = 10e9, 1e-3
    edge = limit * math.pi / 2 * top
    inside = noise.rms_noise(*single_pole(1e-16, 0.95 * edge), 1.0, top, 0.0, tail=limit)
    assert inside.tail == approx(2 * 0.95 * edge / (math.pi * top), rel=0.01)
    with pytest.raises(ValueError, match="has not fallen off at 1e\\+10 Hz"):
        noise.rms_noise(*single_pole(1e-16, 1.05 * edge), 1.0, top, 0.0, tail=limit)


def test_integrand_not_fallen_off_fails():
    with pytest.raises(ValueError, match="has not fallen off"):
        noise.rms_noise(lambda frequency: {"white": np.full(frequency.shape, 1e-16)}, lambda frequency: 1e5,
                        1.0, 10e9, 0.0, tail=1e-3)
    with pytest.raises(ValueError, match="has not fallen off"):
        noise.rms_noise(*single_pole(1e-16, 10e9), 1.0, 10e9, 0.0, tail=1e-3)


def test_front_end_forms_grow_past_the_thesis_limit():
    # equations 3.47 and 3.50 rise as f^2 while Z falls as 1/f through Cf
    loop = receiver(table_stages(), 0.0)
    with pytest.raises(ValueError, match="has not fallen off"):
        noise.thesis_noise(loop, "3.47")
    assert math.isinf(noise.thesis_noise(loop, "3.50", tail=None).tail)
    assert noise.thesis_noise(loop).tail < 1e-3


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_thesis_noise_tail_limit(monkeypatch, share, fails):
    # the thesis's integral runs from 1 Hz to 10 GHz, and a single pole at f3 leaves 2 f3 / (pi 10 GHz) above it
    edge = 1e-3 * math.pi / 2 * 10e9
    sources, transimpedance = single_pole(1e-16, share * edge)
    monkeypatch.setattr(noise, "spectrum",
                        lambda receiver, frequency, form: SimpleNamespace(contributions=sources(frequency)))
    stand_in = SimpleNamespace(transimpedance=transimpedance)
    if fails:
        with pytest.raises(ValueError, match=r"has not fallen off at 1e\+10 Hz: .* more than 0.001$"):
            noise.thesis_noise(stand_in)
    else:
        result = noise.thesis_noise(stand_in)
        assert (result.low, result.high, result.reference) == (1.0, 10e9, 0.0)
        assert result.tail == approx(2 * share * edge / (math.pi * 10e9), rel=0.01)


@pytest.mark.parametrize("gain", [0.0, -0.0, np.nan, np.inf])
def test_transimpedance_at_the_reference_must_be_positive(gain):
    with pytest.raises(ValueError, match=f"the transimpedance at 10000 Hz is {abs(gain)!r}, not a positive number"):
        noise.rms_noise(*single_pole(1e-16, 3e6)[:1], lambda frequency: np.full(np.shape(frequency), gain),
                        1e3, 10e6, 10e3)


@pytest.mark.parametrize("slope, tail", [(1.0, math.inf), (0.995, math.inf), (0.5, math.inf), (1.01, 100.0),
                                         (2.0, 1.0), (3.0, 0.5)])
def test_tail_of_a_power_law(slope, tail):
    # S f^-n beyond the top f_t adds S(f_t) f_t / (n - 1), and nothing finite for n of 1 or less
    frequency = np.array([1e8, 1e9, 1e10])
    psd = 1e-16 * (frequency / 1e10) ** -slope
    # a slope of exactly 1 must be caught before it divides by zero
    with np.errstate(divide="raise", invalid="raise"):
        found = noise._tail(frequency, psd, 1e-16 * 1e10)
    assert found == pytest.approx(tail, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [("stage1", "stage2"), ("stage2", "stage1")])
@pytest.mark.parametrize("larger", ["stage1", "stage2"])
def test_largest_contributor(order, larger):
    def sources(frequency):
        white = np.full(frequency.shape, 1e-16)
        return {name: white * (3 if name == larger else 1) for name in order}

    result = noise.rms_noise(sources, lambda frequency: 1e5, 1e3, 10e6, 10e3)
    assert result.largest == larger
    assert result.contributions[larger] == approx(3 * min(result.contributions.values()), rel=1e-12)
    assert sum(result.contributions.values()) == approx(result.rms ** 2, rel=1e-12)


# noise from the tables

@pytest.fixture(scope="module")
def tabled():
    stages = sizes.read(SIZES).stages
    corner = bias.Corner("tt", 27, 1.2)
    return corner, stages, noise.from_tables(corner, stages)


def test_drain_noise_sums_the_three_devices(tabled):
    corner, stages, (nodes, _, noises) = tabled
    stage, vin, vout = stages[0], nodes[0], nodes[1]
    devices = (("sg13_lv_nmos", stage.nmos_w, vin, vout), ("sg13_lv_pmos", stage.pmos_w, 1.2 - vin, 1.2 - vout),
               ("sg13_lv_pmos", stage.diode_w, 1.2 - vout, 1.2 - vout))
    for column, found in (("sid", noises[0].thermal), ("sfl", noises[0].flicker)):
        expected = sum(gmid.lookup(device, "tt", column, l=stage.l, w=width, vds=vds, temp=27, vgs=vgs)
                       * width * stage.fingers for device, width, vgs, vds in devices)
        assert found == approx(expected, rel=1e-12)


def test_table_noise_is_near_the_long_channel_value(tabled):
    _, _, (_, values, noises) = tabled
    assert len(values) == len(noises) == 3
    for value, stage_noise in zip(values, noises):
        long_channel = 4 * KT * 2 / 3 * (value.gm + value.g_out)
        assert long_channel < stage_noise.thermal < 3 * long_channel
        assert stage_noise.flicker > 0


# bad input

def test_negative_capacitance_fails():
    stages = table_stages()
    noises = [noise.thesis_stage_noise(stage) for stage in stages]
    feedback = noise.Feedback(RF, CF)
    with pytest.raises(ValueError, match="C must not be negative"):
        noise.Receiver(stages, noises, -1e-18, feedback, PHOTODIODE)
    with pytest.raises(ValueError, match="photodiode capacitance must not be negative"):
        noise.Receiver(stages, noises, 0.0, feedback, -1e-12)
    with pytest.raises(ValueError, match="load capacitance must not be negative"):
        noise.Receiver(stages, noises, 0.0, feedback, PHOTODIODE, -1e-15)
    with pytest.raises(ValueError, match="Cf must not be negative"):
        noise.Feedback(RF, -1e-15)
    with pytest.raises(ValueError, match="chain capacitance must not be negative"):
        noise.Feedback(RF, CF, chain=-1e-15, segments=4)


def test_bad_feedback_fails():
    with pytest.raises(ValueError, match="Rf must be a positive number"):
        noise.Feedback(0.0)
    with pytest.raises(ValueError, match="segments must be a whole number"):
        noise.Feedback(RF, segments=2.5)
    with pytest.raises(ValueError, match="chain capacitance needs at least one segment"):
        noise.Feedback(RF, chain=10e-15)
    with pytest.raises(ValueError, match="below absolute zero"):
        noise.Feedback(RF, temperature=-300.0)


def test_negative_psd_fails():
    with pytest.raises(ValueError, match="thermal noise must not be negative"):
        noise.StageNoise(-1e-24)
    with pytest.raises(ValueError, match="flicker noise must not be negative"):
        noise.StageNoise(1e-24, -1e-18)
    with pytest.raises(ValueError, match="thermal noise must be a finite number"):
        noise.StageNoise(float("nan"))
    with pytest.raises(ValueError, match="the PSD must not be negative"):
        noise.integrate(np.array([1.0, 2.0]), np.array([1e-16, -1e-16]))
    with pytest.raises(ValueError, match="the PSD must not be negative"):
        noise.rms_noise(lambda frequency: {"white": np.full(frequency.shape, -1e-16)}, lambda frequency: 1e5,
                        1e3, 10e6, 10e3)


def test_missing_stage_fails():
    stages = table_stages()
    noises = [noise.thesis_stage_noise(stage) for stage in stages]
    feedback = noise.Feedback(RF, CF)
    with pytest.raises(ValueError, match="stage 3 is missing"):
        noise.Receiver(stages[:2], noises, 0.0, feedback, PHOTODIODE)
    with pytest.raises(ValueError, match="noise of stage 2 is missing"):
        noise.Receiver(stages, [noises[0], None, noises[2]], 0.0, feedback, PHOTODIODE)
    with pytest.raises(ValueError, match="noise of stage 3 is missing"):
        noise.Receiver(stages, noises[:2], 0.0, feedback, PHOTODIODE)
    with pytest.raises(ValueError, match="noise of stage 1 is not a StageNoise"):
        noise.Receiver(stages, [1e-22, *noises[1:]], 0.0, feedback, PHOTODIODE)


def test_empty_or_garbled_grid_fails():
    loop = receiver(table_stages(), 0.0)
    with pytest.raises(ValueError, match="the frequency grid is empty"):
        noise.spectrum(loop, np.array([]))
    with pytest.raises(ValueError, match="the frequency grid is empty"):
        noise.integrate([], [])
    with pytest.raises(ValueError, match="the frequency grid is empty"):
        loop.transimpedance([])
    with pytest.raises(ValueError, match="not finite"):
        noise.spectrum(loop, np.array([1e6, np.nan]))
    with pytest.raises(ValueError, match="must be positive"):
        noise.spectrum(loop, np.array([0.0, 1e6]))
    with pytest.raises(ValueError, match="must lie above the low frequency"):
        noise.grid(10e6, 1e3)
    with pytest.raises(ValueError, match="points per decade"):
        noise.grid(1e3, 10e6, 1)
    with pytest.raises(ValueError, match="must rise"):
        noise.integrate(np.array([2.0, 1.0]), np.array([1.0, 1.0]))


def test_unknown_form_fails():
    with pytest.raises(ValueError, match="unknown noise form '3.29'; the forms are complete, 3.40, 3.47, 3.50"):
        noise.spectrum(receiver(table_stages(), 0.0), WIDE_GRID, "3.29")
