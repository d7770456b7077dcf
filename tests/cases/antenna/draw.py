import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# gate of 1.0 x 0.2 um, so the Metal1 ratio is the wire length times 5, and 1 nm of wire moves it by 0.005
GATE_AREA = 0.2
RATIOS = {"long": 500, "over": 205, "past": 200.005, "at": 200, "inside": 199.995, "under": 195, "short": 10}


def draw(path, ratio):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    box(ACTIV, -0.5, 0.0, 0.7, 1.0)
    box(GATPOLY, 0.0, -0.2, 0.2, 1.3)
    box(GATPOLY, -0.1, 1.3, 0.3, 1.7)
    box(CONT, 0.02, 1.42, 0.18, 1.58)

    # one rectangle, so its area is exact
    length = ratio * GATE_AREA
    box(METAL1, -0.4, 1.0, -0.4 + length, 2.0)

    layout.write(str(path))


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, ratio in RATIOS.items():
        draw(folder / f"{name}.gds", ratio)
