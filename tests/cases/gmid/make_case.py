#!/usr/bin/env python3
"""Writes the closed-form table of tests/test_gmid.py: python tests/cases/gmid/make_case.py tests/cases/gmid"""
import math
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from restia import gmid  # noqa: E402

TEMPERATURES = (27, 85)
LENGTHS = (0.13, 0.5)
WIDTHS = (1, 4)
DRAIN_VOLTAGES = (0.3, 0.5, 0.7, 0.9)
GATE_VOLTAGES = (0, 0.1, 0.2, 0.3, 0.4)

# per um of total width at two fingers, in SI units
SCALE = {"id": 1e-6, "gm": 20e-6, "gds": 1e-7, "cgg": 2e-15, "cgd": 0.5e-15, "cdg": 0.6e-15, "cdd": 0.7e-15,
         "cdb": 0.2e-15, "sid": 1e-24, "sfl": 1e-17}


def shape(vds, vgs):
    # a cubic in each voltage, which a bicubic spline holds exactly
    return 2 * vgs - 1.2 * vgs ** 2 + 0.5 * vgs ** 3 + 0.3 * vds - 0.4 * vds ** 2 + 0.2 * vds ** 3 + 0.5 * vgs * vds


def value(column, temp, l, w, vds, vgs):
    """gm/ID is 20 exp(-2.5 vgs) everywhere; every column is linear in temperature."""
    slope = -2.5 if column == "gm" else 0.1 * gmid.COLUMNS.index(column)
    factor = (1 + 0.001 * (temp - 27)) * (1 + 0.1 * l) * (1 - 0.05 * w)
    return SCALE[column] * factor * math.exp(shape(vds, vgs) + slope * vgs)


def overlap(temp, l, w, vds):
    return 0.1e-15 * (1 + 0.01 * l) * (1 + 0.002 * (temp - 27))


def junction(temp, l, w, vds):
    return 0.8 + 0.05 * vds + 0.001 * (temp - 27)


def main(folder):
    folder = Path(folder)
    header = [
        "# generator: tests/cases/gmid/make_case.py, closed forms for the interpolation tests of restia/gmid.py",
        "# kit: none",
        "# device: sg13_lv_nmos, not simulated",
        "# corner: mos_tt, not simulated",
    ]
    grids = {"temp_c": TEMPERATURES, "l_um": LENGTHS, "w_um": WIDTHS, "vds_v": DRAIN_VOLTAGES, "vgs_v": GATE_VOLTAGES}
    lines = header + [f"# units: {gmid.UNITS}"] + [f"# {key}: {' '.join(f'{v:g}' for v in grid)}"
                                                   for key, grid in grids.items()]
    lines.append(",".join(gmid.KEYS + gmid.COLUMNS))
    for point in product(TEMPERATURES, LENGTHS, WIDTHS, DRAIN_VOLTAGES, GATE_VOLTAGES):
        values = [value(column, *point) / scale for column, scale in zip(gmid.COLUMNS, 1 / gmid.SCALES)]
        lines.append(",".join([f"{key:g}" for key in point] + [f"{number:.12g}" for number in values]))
    gmid.write_gzip(gmid.table_path(folder, "sg13_lv_nmos", "tt"), "\n".join(lines) + "\n")

    lines = header + [f"# units: {gmid.FINGER_UNITS}", ",".join(gmid.FINGER_KEYS)]
    for point in product(TEMPERATURES, LENGTHS, WIDTHS, DRAIN_VOLTAGES):
        lines.append(",".join([f"{key:g}" for key in point] +
                              [f"{overlap(*point) * 1e15:.12g}", f"{junction(*point):.12g}"]))
    gmid.fingers_path(folder, "sg13_lv_nmos", "tt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
