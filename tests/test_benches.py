import math
from pathlib import Path

import pytest

from restia.spice import run_bench, run_deck

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests/cases/ideal_tia10.spice"
BOLTZMANN = 1.380649e-23
GAIN = 1e4
RF = 100e3
CLOSED = GAIN / (1 + GAIN)


def bench(name, tt, folder, cell=CELL):
    return run_bench(ROOT / f"benches/{name}.sp", cell, tt, folder / name)


def test_ac_closed_form(tmp_path, tt):
    figures = bench("ac", tt, tmp_path)
    zt = RF * GAIN / (1 + GAIN)
    # one pole at (1 + A) / (2 pi Rf Cpd), read 3 dB down rather than at 1/sqrt(2)
    pole = (1 + GAIN) / (2 * math.pi * RF * tt["params"]["cpd"])
    bandwidth = pole * math.sqrt(10 ** 0.3 - 1)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(zt), abs=0.001)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-3)
    assert figures["peaking_db"] == 0


def output_noise(density, transimpedance, pole, low, high):
    # white current noise through transimpedance / (1 + jf/pole), integrated from low to high
    return math.sqrt(density * transimpedance ** 2 * pole * (math.atan(high / pole) - math.atan(low / pole)))


def test_noise_closed_form(tmp_path, tt):
    figures = bench("noise", tt, tmp_path)
    density = 4 * BOLTZMANN * (tt["temp"] + 273.15) / RF
    # Rf's own noise current, cut by the pole of the loop on Cpd at 318 MHz
    pole = (1 + GAIN) / (2 * math.pi * RF * tt["params"]["cpd"])
    zt_10k = RF * CLOSED / math.sqrt(1 + (10e3 / pole) ** 2)
    band = output_noise(density, RF * CLOSED, pole, 1e3, 10e6) / zt_10k
    wide = output_noise(density, RF * CLOSED, pole, 1e3, 1e9) / zt_10k
    assert figures["irn_na"] == pytest.approx(band * 1e9, rel=1e-3)
    assert figures["irn_input_na"] == pytest.approx(math.sqrt(density * (10e6 - 1e3)) * 1e9, rel=1e-3)
    assert figures["irn_wide_na"] == pytest.approx(wide * 1e9, rel=1e-3)
    assert figures["irn_wide_na"] > 5 * figures["irn_na"]


def test_noise_single_pole(tmp_path, tt):
    # Rf's noise current is white at the input, 4kT/Rf, and reaches out through the
    # same single-pole transimpedance Rf / (1 + jf/fp) as the photocurrent
    figures = bench("noise", tt, tmp_path, ROOT / "tests/cases/single_pole_tia10.spice")
    density = 4 * BOLTZMANN * (tt["temp"] + 273.15) / RF
    pole = 1 / (2 * math.pi * RF * 318.31e-15)
    low, high = 1e3, 10e6
    input_referred = math.sqrt(density * (high - low))
    output = output_noise(density, RF, pole, low, high)
    zt_10k = RF / math.sqrt(1 + (10e3 / pole) ** 2)
    assert pole == pytest.approx(5e6, rel=1e-4)
    # ngspice's inoise_total reads 0.26 % high at 200 points a decade and 0.52 % high at 100
    assert figures["irn_input_na"] == pytest.approx(input_referred * 1e9, rel=0.004)
    assert figures["irn_na"] == pytest.approx(output / zt_10k * 1e9, rel=1e-3)
    assert figures["irn_wide_na"] == pytest.approx(output_noise(density, RF, pole, low, 1e9) / zt_10k * 1e9, rel=1e-3)
    # the transimpedance falls inside the band, so the density integrated reads 1.34 times higher
    ratio = input_referred / (output / zt_10k)
    assert ratio == pytest.approx(1.344, abs=0.001)
    assert figures["irn_input_na"] / figures["irn_na"] == pytest.approx(ratio, rel=0.01)


def test_noise_pole_at_10khz(tmp_path, tt):
    # with the pole at the reference point the transimpedance there is Rf / sqrt(2), and
    # the band's lower edge, a decade below the pole, leaves out 6 % of the output noise power
    cell = tmp_path / "low_pole.spice"
    case = (ROOT / "tests/cases/single_pole_tia10.spice").read_text()
    cell.write_text(case.replace("Cf in out 318.31f", "Cf in out 159.155p"))
    figures = bench("noise", tt, tmp_path, cell)
    density = 4 * BOLTZMANN * (tt["temp"] + 273.15) / RF
    pole = 1 / (2 * math.pi * RF * 159.155e-12)
    assert pole == pytest.approx(10e3, rel=1e-4)
    zt_10k = RF / math.sqrt(2)
    assert figures["irn_na"] == pytest.approx(output_noise(density, RF, pole, 1e3, 10e6) / zt_10k * 1e9, rel=1e-3)
    assert figures["irn_wide_na"] == pytest.approx(output_noise(density, RF, pole, 1e3, 1e9) / zt_10k * 1e9, rel=1e-3)
    # inoise_total reads 0.58 % high here at 200 points a decade and 1.16 % high at 100
    assert figures["irn_input_na"] == pytest.approx(math.sqrt(density * (10e6 - 1e3)) * 1e9, rel=0.008)


def test_op_closed_form(tmp_path, tt):
    figures = bench("op", tt, tmp_path)
    out = 0.5 * GAIN / (1 + GAIN)
    assert figures["offset_mv"] == pytest.approx((out - 0.49) * 1000, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(tt["vdd"] / 1.2e3 * 1000, rel=1e-3)
    swing = 1e-6 * RF * CLOSED * 1000
    assert figures["swing_drawn_mv"] == pytest.approx(swing, rel=1e-3)
    assert figures["swing_pushed_mv"] == pytest.approx(swing, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(swing, rel=1e-3)


# Rf takes one value while out rises and another while it falls
@pytest.mark.parametrize("rising, falling", [(100e3, 50e3), (50e3, 100e3)])
def test_op_swing_smaller_sense(tmp_path, tt, rising, falling):
    cell = tmp_path / "uneven.spice"
    resistor = f"Brf in loop I = (v(in) - v(loop)) / (v(loop) > 0.5 ? {rising!r} : {falling!r})"
    cell.write_text(CELL.read_text().replace("Rf in loop 100k", resistor))
    figures = bench("op", tt, tmp_path, cell)
    assert figures["swing_drawn_mv"] == pytest.approx(1e-6 * rising * CLOSED * 1000, rel=1e-3)
    assert figures["swing_pushed_mv"] == pytest.approx(1e-6 * falling * CLOSED * 1000, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(1e-6 * min(rising, falling) * CLOSED * 1000, rel=1e-3)


def test_step_closed_form(tmp_path, tt):
    figures = bench("step", tt, tmp_path)
    # photocurrent drawn from in raises out by I Rf
    step = 1e-6 * RF * CLOSED * 1000
    assert figures["step_mv"] == pytest.approx(step, rel=1e-3)
    assert figures["step_drawn_1u0_mv"] == pytest.approx(step, rel=1e-3)
    assert figures["step_drawn_2u0_mv"] == pytest.approx(2 * step, rel=1e-3)
    assert figures["step_pushed_1u0_mv"] == pytest.approx(-step, rel=1e-3)
    assert figures["step_pushed_2u0_mv"] == pytest.approx(-2 * step, rel=1e-3)
    assert figures["tail_pct"] == pytest.approx(0, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.5)


def test_step_with_ringing(tmp_path, tt):
    # 1 mV of 10 MHz on out: 2 mV peak to peak in the tail and 1 mV above the settled level,
    # which averages a whole period; the level before the step averages the half period from
    # 50 to 100 ns, -2/pi mV, so a step up reads that much larger and a step down smaller
    cell = tmp_path / "ringing.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0", "Vring out loop sin(0 1m 10meg)"))
    figures = bench("step", tt, tmp_path, cell)
    up = 1e-6 * RF * CLOSED + 2e-3 / math.pi
    down = 1e-6 * RF * CLOSED - 2e-3 / math.pi
    assert figures["step_mv"] == pytest.approx(up * 1000, rel=2e-3)
    assert figures["tail_drawn_1u0_pct"] == pytest.approx(2e-3 / up * 100, rel=0.01)
    assert figures["tail_pushed_1u0_pct"] == pytest.approx(2e-3 / down * 100, rel=0.01)
    assert figures["tail_pct"] == pytest.approx(2e-3 / down * 100, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(1e-3 / up * 100, rel=0.01)


STEPS = {"drawn_1u0": 1, "drawn_2u0": 2, "pushed_1u0": -1, "pushed_2u0": -2}


# ringing that starts only once out has left its dark level, larger after one of the
# four steps than after the others; out settles near 0.6 and 0.7 V after steps drawn
# out of in and near 0.4 and 0.3 V after steps pushed into it
@pytest.mark.parametrize("ringing", STEPS)
def test_step_worst_tail_in_turn(tmp_path, tt, ringing):
    amplitude = {state: 1e-3 if state == ringing else 1e-4 for state in STEPS}
    level = (f"(v(loop) > 0.65 ? {amplitude['drawn_2u0']} : v(loop) > 0.55 ? {amplitude['drawn_1u0']} : "
             f"v(loop) < 0.35 ? {amplitude['pushed_2u0']} : v(loop) < 0.45 ? {amplitude['pushed_1u0']} : 0)")
    cell = tmp_path / f"ringing_{ringing}.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0",
                                             f"Bring out loop V = sin(2 * pi * 10e6 * time) * {level}"))
    figures = bench("step", tt, tmp_path, cell)
    tails = {state: 2 * amplitude[state] / abs(size * 1e-6 * RF * CLOSED) * 100
             for state, size in STEPS.items()}
    for state in STEPS:
        assert figures[f"tail_{state}_pct"] == pytest.approx(tails[state], rel=0.01)
    assert figures["tail_pct"] == pytest.approx(tails[ringing], rel=0.01)
    assert figures["tail_pct"] == figures[f"tail_{ringing}_pct"]


def mean_of_sine(amplitude, frequency, start, stop):
    omega = 2 * math.pi * frequency
    return amplitude * (math.cos(omega * start) - math.cos(omega * stop)) / (omega * (stop - start))


def test_step_windows_with_2mhz_ringing(tmp_path, tt):
    # one period of 2 MHz fills the tail window from 1.5 to 2 us, so the tail reads the
    # full 2 mV; the level before the step and the settled level each average part of a
    # period, 0.80 mV above zero and 0.55 mV below it
    cell = tmp_path / "ringing.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0", "Vring out loop sin(0 1m 2meg)"))
    figures = bench("step", tt, tmp_path, cell)
    before = mean_of_sine(1e-3, 2e6, 50e-9, 100e-9)
    final = mean_of_sine(1e-3, 2e6, 1.9e-6, 2e-6)
    assert before == pytest.approx(1e-3 * 0.5 / (0.2 * math.pi))
    for state, size in STEPS.items():
        settled = size * 1e-6 * RF * CLOSED + final - before
        assert figures[f"step_{state}_mv"] == pytest.approx(settled * 1000, abs=0.002)
        assert figures[f"tail_{state}_pct"] == pytest.approx(2e-3 / abs(settled) * 100, rel=1e-3)
    up = 1e-6 * RF * CLOSED + final - before
    assert figures["step_mv"] == pytest.approx(up * 1000, abs=0.002)
    assert figures["tail_pct"] == pytest.approx(2e-3 / up * 100, rel=1e-3)
    # the ring peaks 1 mV above zero after the step
    assert figures["overshoot_pct"] == pytest.approx((1e-3 - final) / up * 100, rel=1e-3)


def test_step_windows_with_drift(tmp_path, tt):
    # out drifts up by 1 mV a microsecond for the whole run, so every window reads
    # a level set by both its ends
    cell = tmp_path / "drifting.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0", "Vring out loop pwl(0 0 2u 2m)"))
    figures = bench("step", tt, tmp_path, cell)
    slope = 1e-3 / 1e-6
    before = slope * (50e-9 + 100e-9) / 2
    final = slope * (1.9e-6 + 2e-6) / 2
    tail = slope * (2e-6 - 1.5e-6)
    for state, size in STEPS.items():
        settled = size * 1e-6 * RF * CLOSED + final - before
        assert figures[f"step_{state}_mv"] == pytest.approx(settled * 1000, abs=0.002)
        assert figures[f"tail_{state}_pct"] == pytest.approx(tail / abs(settled) * 100, rel=2e-3)
    up = 1e-6 * RF * CLOSED + final - before
    down = 1e-6 * RF * CLOSED - final + before
    assert figures["step_mv"] == pytest.approx(up * 1000, abs=0.002)
    assert figures["tail_pct"] == pytest.approx(tail / down * 100, rel=2e-3)
    # the highest point of out is the end of the run, 50 ns of drift above the settled level
    assert figures["overshoot_pct"] == pytest.approx(slope * (2e-6 - 1.95e-6) / up * 100, rel=0.01)


def test_step_ignores_a_pulse_before_the_step(tmp_path, tt):
    # 200 mV on out from 20 to 40 ns, before both the level read before the step and the step
    cell = tmp_path / "early.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0", "Vring out loop pwl(0 0 20n 0 21n 0.2 39n 0.2 40n 0)"))
    figures = bench("step", tt, tmp_path, cell)
    step = 1e-6 * RF * CLOSED * 1000
    assert figures["step_mv"] == pytest.approx(step, rel=1e-3)
    assert figures["tail_pct"] == pytest.approx(0, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_one_thread_a_run(tmp_path):
    deck = "threads\nV1 a 0 1\nR1 a 0 1\n.control\nop\necho \"num_threads = $num_threads\"\n.endc\n.end\n"
    assert "num_threads = 1" in run_deck(deck, tmp_path / "run").splitlines()
