import math
from pathlib import Path

import pytest

from restia.spice import run_bench

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests/cases/ideal_tia10.spice"
BOLTZMANN = 1.380649e-23
GAIN = 1e4
RF = 100e3



def bench(name, tt, folder, cell=CELL):
    return run_bench(ROOT / f"benches/{name}.sp", cell, tt, folder / name)


def test_ac_closed_form(tmp_path, tt):
    figures = bench("ac", tt, tmp_path)
    zt = RF * GAIN / (1 + GAIN)
    # one pole at (1 + A) / (2 pi Rf Cpd), read 3 dB down rather than at 1/sqrt(2)
    pole = (1 + GAIN) / (2 * math.pi * RF * tt["params"]["cpd"])
    bandwidth = pole * math.sqrt(10 ** 0.3 - 1)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(zt), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)


def test_noise_closed_form(tmp_path, tt):
    figures = bench("noise", tt, tmp_path)
    temperature = tt["temp"] + 273.15
    # Rf's own noise current over the band; the amplifier's pole is far above it
    band = math.sqrt(4 * BOLTZMANN * temperature / RF * (10e6 - 1e3))
    assert figures["irn_na"] == pytest.approx(band * 1e9, rel=0.02)
    assert figures["irn_wide_na"] > 5 * figures["irn_na"]


def test_op_closed_form(tmp_path, tt):
    figures = bench("op", tt, tmp_path)
    out = 0.5 * GAIN / (1 + GAIN)
    assert figures["offset_mv"] == pytest.approx((out - 0.49) * 1000, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(tt["vdd"] / 1.2e3 * 1000, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(1e-6 * RF * GAIN / (1 + GAIN) * 1000, rel=1e-3)


def test_step_closed_form(tmp_path, tt):
    figures = bench("step", tt, tmp_path)
    # photocurrent drawn from in raises out by I Rf
    assert figures["step_mv"] == pytest.approx(1e-6 * RF * GAIN / (1 + GAIN) * 1000, rel=1e-3)
    assert figures["tail_pct"] == pytest.approx(0, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.5)


def test_step_with_ringing(tmp_path, tt):
    # 1 mV of 10 MHz on out: 2 mV peak to peak in the tail and 1 mV above the settled level,
    # which averages a whole period; the level before the step averages the half period from
    # 50 to 100 ns, -2/pi mV, so the step reads that much larger
    cell = tmp_path / "ringing.spice"
    cell.write_text(CELL.read_text().replace("Vring out loop 0", "Vring out loop sin(0 1m 10meg)"))
    figures = bench("step", tt, tmp_path, cell)
    step = 1e-6 * RF * GAIN / (1 + GAIN) + 2e-3 / math.pi
    assert figures["step_mv"] == pytest.approx(step * 1000, rel=2e-3)
    assert figures["tail_pct"] == pytest.approx(2e-3 / step * 100, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(1e-3 / step * 100, rel=0.01)
