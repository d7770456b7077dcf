import subprocess
import sys
from pathlib import Path

import pytest

from restia.spice import SpiceError, parse_figures, read_corners, run_bench

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("zt_dbohm", "bw_mhz", "peaking_db")


def netlist(sizes, folder):
    schematic = folder / "tia10.sch"
    subprocess.run([sys.executable, ROOT / "tools/tia10_views.py", "schematic", sizes, schematic], check=True)
    subprocess.run([ROOT / "tools/xschem_netlist.sh", schematic, folder], check=True)
    return folder / "tia10.spice"



def test_unstable_case_prints_99(tmp_path, tt):
    cell = netlist(ROOT / "tests/cases/unstable_sizes.toml", tmp_path)
    figures = run_bench(ROOT / "benches/ac.sp", cell, tt, tmp_path / "run", FIGURES)
    assert figures["peaking_db"] == 99


def test_design_prints_finite_peaking(tmp_path, tt):
    cell = netlist(ROOT / "design/tia10/sizes.toml", tmp_path)
    figures = run_bench(ROOT / "benches/ac.sp", cell, tt, tmp_path / "run", FIGURES)
    assert 0 <= figures["peaking_db"] < 99
    assert figures["zt_dbohm"] > 80


def resonator(folder, dark, lit, tt):
    text = (ROOT / "tests/cases/resonator_tia10.spice").read_text()
    cell = folder / f"resonator_{dark}_{lit}.spice"
    cell.write_text(text.replace("GDARK", repr(dark)).replace("GLIT", repr(lit)))
    return run_bench(ROOT / "benches/ac.sp", cell, tt, folder / f"run_{dark}_{lit}", FIGURES)


# the kick response after a microsecond is 0.112 of its first swing at 3.3 uS
# and 0.090 at 3.8 uS, on either side of the bench's bound of 0.1
def test_kick_bound(tmp_path, tt):
    assert resonator(tmp_path, 3.3e-6, 3.3e-6, tt)["peaking_db"] == 99
    assert resonator(tmp_path, 3.8e-6, 3.8e-6, tt)["peaking_db"] < 99


@pytest.mark.parametrize("dark, lit", [(4e-6, 8e-6), (8e-6, 4e-6)])
def test_worse_state_in_both_orders(tmp_path, tt, dark, lit):
    alone = {g: resonator(tmp_path, g, g, tt) for g in (dark, lit)}
    both = resonator(tmp_path, dark, lit, tt)
    assert alone[4e-6]["peaking_db"] > alone[8e-6]["peaking_db"] + 3
    assert both["peaking_db"] == max(alone[dark]["peaking_db"], alone[lit]["peaking_db"])
    assert both["zt_dbohm"] == min(alone[dark]["zt_dbohm"], alone[lit]["zt_dbohm"])
    assert both["bw_mhz"] == min(alone[dark]["bw_mhz"], alone[lit]["bw_mhz"])
    assert both["peaking_lit_db"] == alone[lit]["peaking_db"]
    assert both["bw_lit_mhz"] == alone[lit]["bw_mhz"]


@pytest.mark.parametrize("dark, lit", [(-2e-6, 8e-6), (8e-6, -2e-6)])
def test_either_state_unstable(tmp_path, tt, dark, lit):
    figures = resonator(tmp_path, dark, lit, tt)
    assert figures["peaking_db"] == 99
    assert (figures["peaking_lit_db"] == 99) == (lit < 0)


def test_missing_netlist_fails(tmp_path, tt):
    with pytest.raises(SpiceError):
        run_bench(ROOT / "benches/ac.sp", tmp_path / "none.spice", tt, tmp_path / "run", FIGURES)


def test_bench_output_parsed():
    text = "state dark: zt = 99 dB\nzt_dbohm = 99.8\nbw_mhz = 14.9\npeaking_db = 99\n"
    assert parse_figures(text, FIGURES) == {"zt_dbohm": 99.8, "bw_mhz": 14.9, "peaking_db": 99.0}


@pytest.mark.parametrize("text", [
    "",
    "zt_dbohm = 99.8\nbw_mhz = 14.9\n",
    "zt_dbohm = 99.8\nbw_mhz = \npeaking_db = 0\n",
    "zt_dbohm = 99.8\nbw_mhz = 14.9\npeaking_db = nan\n",
    "zt_dbohm = 99.8\nbw_mhz = 14.9x\npeaking_db = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(SpiceError):
        parse_figures(text, FIGURES)


def test_unreadable_corners_fail(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    for path in (garbled, tmp_path / "none.toml"):
        with pytest.raises(SpiceError):
            read_corners(path)
