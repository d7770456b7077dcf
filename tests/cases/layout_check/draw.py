import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "RES": (24, 0), "MIM": (36, 0), "PolyRes": (128, 0)}
METAL1_TEXT = (8, 25)
STACK = ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

# one row in its ring, in um, drawn as the nmos half with the ring's outer corner at the origin
DIFFUSION = 0.6
LENGTH = 0.5
RING = 0.5
CONTACT = 0.16
CONTACT_PITCH = 0.34
HEIGHT = 5.4
ROW_LEFT = 1.5
FINGERS = 6
DRAINS = {2, 4}
ROW_RIGHT = ROW_LEFT + (FINGERS + 1) * DIFFUSION + FINGERS * LENGTH
WIDTH = ROW_RIGHT + 1.5

# y ranges of the nmos gates, LOW, MIDDLE and HIGH being 0 to 10, 2 to 20 and 15 to 25 in steps of 0.05 um
# HIGH starts below the top of MIDDLE but above the top of LOW, ABOVE starts on the top of LOW, OVERLAPPING 1 nm below it
ROW = (2.5, 3.5)
LOW = (2.5, 3.0)
MIDDLE = (2.6, 3.5)
HIGH = (3.25, 3.75)
ABOVE = (3.0, 3.75)
OVERLAPPING = (2.999, 3.75)

# gate ties of two rows of three fingers with a dummy at each end
DUMMIES = ["supply", "in", "supply", "supply", "in", "supply"]

# pmos half mirrored above it, in NWell
PMOS_BOTTOM = 6.4
WELL_OVER = 0.4
PMOS_FRAME = db.DTrans(db.DTrans.M0, db.DVector(0, PMOS_BOTTOM + HEIGHT))
PLACEMENT = db.DTrans(db.DVector(5.0, 3.0))

# a ring gap of 0.19 um is just wider than the contact spacing of 0.18 um (Cnt.b)
# ring contacts are keyed by the half and by the side as seen in the top cell: bare leaves one side without
# contacts, sparse keeps every nth contact of a side, and placed puts contacts at the given centres along a side
DEFAULTS = {
    "nmos_ring": "closed", "pmos_ring": "closed", "gap": 0.19, "bare": None, "sparse": {}, "placed": {},
    "nmos_left": "supply", "nmos_right": "supply", "pmos_left": "supply", "pmos_right": "top",
    "top_tie": True, "rows": True, "well": (WELL_OVER, WELL_OVER), "placements": 1, "without": None,
    "heights": [ROW] * FINGERS, "ties": None, "drains": DRAINS, "open_end": False, "labels": METAL1_TEXT,
    "tie_layer": "Metal2", "tie_on_mim": False, "marker": None, "nmos_ring_psd": True, "pmos_ring_psd": False,
}
CASES = {
    "clean": {},
    "p_ring_gap": {"nmos_ring": "gap"},
    "p_ring_slit": {"nmos_ring": "gap", "gap": 0.005},
    "n_ring_gap": {"pmos_ring": "gap"},
    "p_ring_without_psd": {"nmos_ring_psd": False},
    "n_ring_under_psd": {"pmos_ring_psd": True},
    "p_ring_open_side": {"nmos_ring": "open"},
    "p_ring_corners": {"nmos_ring": "corners"},
    **{f"{ring}_ring_bare_{side}": {"bare": (half, side)} for ring, half in [("p", "nmos"), ("n", "pmos")]
       for side in ["left", "right", "bottom", "top"]},
    "sparse_contacts": {"sparse": {("nmos", "top"): 2, ("nmos", "left"): 3, ("pmos", "bottom"): 2,
                                   ("pmos", "right"): 3}},
    # the hole of the nmos ring spans x 0.5 to 9.7 and y 0.5 to 4.9
    "contacts_at_hole_corners": {"placed": {("nmos", "top"): [0.5, 9.7], ("nmos", "right"): [0.5, 4.9]}},
    "top_contacts_past_hole_corners": {"placed": {("nmos", "top"): [0.499, 9.701]}},
    "right_contacts_past_hole_corners": {"placed": {("nmos", "right"): [0.499, 4.901]}},
    "n_ring_out_of_well": {"well": (WELL_OVER, -0.25)},
    "p_ring_in_well": {"well": (PMOS_BOTTOM - HEIGHT + 0.2, WELL_OVER)},
    "p_ring_touching_well": {"well": (PMOS_BOTTOM - HEIGHT, WELL_OVER)},
    "p_ring_into_well": {"well": (PMOS_BOTTOM - HEIGHT + 0.001, WELL_OVER)},
    "n_ring_flush_with_well": {"well": (0.0, 0.0)},
    "n_ring_past_well_top": {"well": (WELL_OVER, -0.001)},
    "well_across_row": {"well": (PMOS_BOTTOM - 3.0, WELL_OVER)},
    "no_rings": {"nmos_ring": None, "pmos_ring": None},
    "nmos_no_left_dummy": {"nmos_left": None},
    "nmos_no_right_dummy": {"nmos_right": None},
    "pmos_no_left_dummy": {"pmos_left": None},
    "pmos_no_right_dummy": {"pmos_right": None},
    "dummy_gate_on_signal": {"nmos_left": "in"},
    "dummy_gate_floating": {"top_tie": False},
    "no_gates": {"rows": False},
    # rows of the nmos half, where a gate joins a row when its bottom lies below the highest top so far
    "staggered_rising": {"heights": [LOW, LOW, MIDDLE, MIDDLE, HIGH, HIGH]},
    "staggered_falling": {"heights": [HIGH, HIGH, MIDDLE, MIDDLE, LOW, LOW]},
    "apart_rising": {"heights": [LOW] * 3 + [ABOVE] * 3, "ties": DUMMIES, "drains": set()},
    "apart_falling": {"heights": [ABOVE] * 3 + [LOW] * 3, "ties": DUMMIES, "drains": set()},
    "overlapping_rising": {"heights": [LOW] * 3 + [OVERLAPPING] * 3, "ties": DUMMIES, "drains": set()},
    "overlapping_falling": {"heights": [OVERLAPPING] * 3 + [LOW] * 3, "ties": DUMMIES, "drains": set()},
    "nmos_left_dummy_at_diffusion_end": {"open_end": True},
    "labels_on_drawing": {"labels": (8, 0)},
    "labels_on_pin": {"labels": (8, 2)},
    "tie_through_stack": {"tie_layer": "TopMetal1"},
    "tie_through_stack_onto_mim": {"tie_layer": "TopMetal1", "tie_on_mim": True},
    "dummy_tie_across_res": {"marker": ("RES", "tie")},
    "dummy_tie_across_polyres": {"marker": ("PolyRes", "tie")},
    "dummy_gate_under_res": {"marker": ("RES", "gate")},
    "unplaced": {"placements": 0},
    "placed_twice": {"placements": 2},
    **{f"without_{name}": {"without": name} for name in ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1"]},
}


def contacts(box, shapes, stride=1, centres=None):
    """Contacts along the long axis of a ring side, centred across it."""
    along_x = box.width() >= box.height()
    start, end = (box.left, box.right) if along_x else (box.bottom, box.top)
    middle = box.center().y if along_x else box.center().x
    if centres is None:
        centres = []
        position = start + 0.17
        while position + CONTACT + 0.17 <= end + 1e-9:
            centres.append(position + CONTACT / 2)
            position += CONTACT_PITCH
        centres = centres[::stride]
    for centre in centres:
        low, high = middle - CONTACT / 2, middle + CONTACT / 2
        if along_x:
            shapes.append(("Cont", db.DBox(centre - CONTACT / 2, low, centre + CONTACT / 2, high)))
        else:
            shapes.append(("Cont", db.DBox(low, centre - CONTACT / 2, high, centre + CONTACT / 2)))


def ring_sides(style, gap):
    bottom = db.DBox(0, 0, WIDTH, RING)
    top = db.DBox(0, HEIGHT - RING, WIDTH, HEIGHT)
    left = db.DBox(0, RING, RING, HEIGHT - RING)
    right = db.DBox(WIDTH - RING, RING, WIDTH, HEIGHT - RING)
    if style == "closed":
        return {"bottom": [bottom], "top": [top], "left": [left], "right": [right]}
    if style == "gap":
        middle = HEIGHT / 2
        lower = db.DBox(right.left, right.bottom, right.right, middle - gap / 2)
        upper = db.DBox(right.left, middle + gap / 2, right.right, right.top)
        return {"bottom": [bottom], "top": [top], "left": [left], "right": [lower, upper]}
    if style == "open":
        return {"bottom": [bottom], "top": [top], "right": [right]}
    if style == "corners":
        # the left side meets the others at two corner points only
        return {"bottom": [bottom], "top": [top], "left": [left.moved(-RING, 0)], "right": [right]}
    return {}


def half(kind, options):
    """Shapes of one row and its ring, and the points of a gate tie left to the top cell."""
    shapes = []
    ring_layers = ["Activ", "pSD", "Metal1"] if options[f"{kind}_ring_psd"] else ["Activ", "Metal1"]

    # ring, whose bottom is the top of the pmos half once mirrored
    for side, boxes in ring_sides(options[f"{kind}_ring"], options["gap"]).items():
        if kind == "pmos":
            side = {"bottom": "top", "top": "bottom"}.get(side, side)
        for box in boxes:
            shapes += [(layer, box) for layer in ring_layers]
            if options["bare"] != (kind, side):
                contacts(box, shapes, options["sparse"].get((kind, side), 1), options["placed"].get((kind, side)))
    shapes.append(("Metal1", db.DBox(RING, RING, WIDTH - RING, 1.1)))
    if not options["rows"]:
        shapes.append(("GatPoly", db.DBox(ROW_LEFT, 2.8, ROW_RIGHT, 3.2)))
        return shapes, []

    # diffusion, each column as high as the fingers beside it
    heights = options["heights"] if kind == "nmos" else [ROW] * FINGERS
    if kind == "pmos":
        shapes.append(("pSD", db.DBox(ROW_LEFT - 0.2, 2.3, ROW_RIGHT + 0.2, 3.7)))
    drains = options["drains"] if kind == "nmos" else DRAINS
    first = 1 if kind == "nmos" and options["open_end"] else 0
    for column in range(first, FINGERS + 1):
        beside = heights[max(column - 1, 0):column + 1]
        low, high = min(bottom for bottom, _ in beside), max(top for _, top in beside)
        x = ROW_LEFT + column * (DIFFUSION + LENGTH) + DIFFUSION / 2
        y = (low + high) / 2
        shapes.append(("Activ", db.DBox(x - DIFFUSION / 2, low, x + DIFFUSION / 2, high)))
        shapes.append(("Cont", db.DBox(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)))
        bottom = y - 0.2 if column in drains else 1.0
        shapes.append(("Metal1", db.DBox(x - 0.15, bottom, x + 0.15, y + 0.2)))

    # gates
    ties = ["in"] * FINGERS
    ties[0], ties[-1] = options[f"{kind}_left"], options[f"{kind}_right"]
    if kind == "nmos" and options["ties"]:
        ties = list(options["ties"])
    signal = []
    top_ties = []
    for finger, tie in enumerate(ties):
        left = ROW_LEFT + DIFFUSION + finger * (DIFFUSION + LENGTH)
        middle = left + LENGTH / 2
        if tie is None:
            continue
        low, high = heights[finger]
        shapes.append(("Activ", db.DBox(left, low, left + LENGTH, high)))
        if tie == "in":
            shapes.append(("GatPoly", db.DBox(left, 2.2, left + LENGTH, 4.5)))
            shapes.append(("Cont", db.DBox(middle - CONTACT / 2, 4.17, middle + CONTACT / 2, 4.33)))
            signal.append(left)
            continue
        shapes.append(("GatPoly", db.DBox(left, 1.3, left + LENGTH, 3.8)))
        shapes.append(("Cont", db.DBox(middle - CONTACT / 2, 1.52, middle + CONTACT / 2, 1.68)))
        if tie == "supply":
            shapes.append(("Metal1", db.DBox(left, 1.0, left + LENGTH, 1.9)))
        else:
            shapes.append(("Metal1", db.DBox(left, 1.25, left + LENGTH, 1.9)))
            top_ties.append(middle)
    if signal:
        shapes.append(("Metal1", db.DBox(min(signal), 4.0, max(signal) + LENGTH, 4.5)))

    # a resistor marker across the tie or over the gate of the left nmos dummy
    if kind == "nmos" and options["marker"]:
        layer, place = options["marker"]
        left = ROW_LEFT + DIFFUSION
        if place == "tie":
            shapes.append((layer, db.DBox(left - 0.1, 1.95, left + LENGTH + 0.1, 2.15)))
        else:
            shapes.append((layer, db.DBox(left, heights[0][0], left + LENGTH, heights[0][1])))
    return shapes, top_ties


def draw(path, overrides):
    options = dict(DEFAULTS, **overrides)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tia10")
    array = layout.create_cell("tia10_centroid")

    def insert(cell, layer, box):
        if layer != options["without"]:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    # array
    nmos, _ = half("nmos", options)
    pmos, top_ties = half("pmos", options)
    for layer, box in nmos:
        insert(array, layer, box)
    for layer, box in pmos:
        insert(array, layer, box.transformed(PMOS_FRAME))
    below, above = options["well"]
    well = db.DBox(-WELL_OVER, PMOS_BOTTOM - below, WIDTH + WELL_OVER, PMOS_BOTTOM + HEIGHT + above)
    insert(array, "NWell", well)

    # placements, the gate tie of the right pmos dummy and the supply labels, all in the top cell
    for index in range(options["placements"]):
        placement = PLACEMENT * db.DTrans(db.DVector(index * 20.0, 0))
        top.insert(db.DCellInstArray(array.cell_index(), placement))
        frame = placement * PMOS_FRAME
        tie = options["tie_layer"]
        for x in top_ties if options["top_tie"] else []:
            for y in [0.8, 1.6]:
                for layer in STACK[:STACK.index(tie)]:
                    size = 0.15 if "Metal" in layer else 0.095
                    insert(top, layer, db.DBox(x - size, y - size, x + size, y + size).transformed(frame))
            insert(top, tie, db.DBox(x - 0.15, 0.6, x + 0.15, 1.8).transformed(frame))
            if options["tie_on_mim"]:
                insert(top, "MIM", db.DBox(x - 0.3, 1.3, x + 0.3, 1.9).transformed(frame))
        labels = top.shapes(layout.layer(*options["labels"]))
        labels.insert(db.DText("vss", placement * db.DTrans(WIDTH / 2, RING / 2)))
        labels.insert(db.DText("vdd", frame * db.DTrans(WIDTH / 2, RING / 2)))

    layout.write(str(path))


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, overrides in CASES.items():
        draw(folder / f"{name}.gds", overrides)
