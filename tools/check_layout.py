import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "RES": (24, 0), "MIM": (36, 0), "PolyRes": (128, 0),
}
NEEDED = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# net labels are read from the drawing, pin and text purposes of each metal
LABEL_PURPOSES = [0, 2, 25]


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"cannot run: {message}")
        print("FAIL")
        sys.exit(2)


def read(gds, top_name, array_name):
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    if gds.stat().st_size == 0:
        raise CheckError(f"{gds} is empty")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"KLayout cannot read {gds} ({error})")

    top_names = [cell.name for cell in layout.top_cells()]
    if top_name not in top_names:
        raise CheckError(f"{gds} has no top cell {top_name} (top cells: {', '.join(top_names) or 'none'})")
    top = layout.cell(top_name)
    array = layout.cell(array_name)
    if array is None or array.cell_index() == top.cell_index():
        raise CheckError(f"{gds} has no array cell {array_name}")

    instances = db.RecursiveInstanceIterator(layout, top)
    instances.targets = [array.cell_index()]
    placements = 0
    while not instances.at_end():
        placements += 1
        instances.next()
    if placements != 1:
        raise CheckError(f"array cell {array_name} is placed {placements} times in {top_name}, not once")
    return layout, top, array


class Shapes:
    """Polygons of the top cell, or of the array alone, in the top cell's coordinates."""

    def __init__(self, layout, top, array=None):
        self.layout = layout
        self.top = top
        self.array = array

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        iterator = db.RecursiveShapeIterator(self.layout, self.top, index)
        if self.array is not None:
            iterator.unselect_all_cells()
            iterator.select_cells([self.array.cell_index(), *self.array.called_cells()])
        return db.Region(iterator)

    def texts(self, layer, purpose):
        index = self.layout.find_layer(layer, purpose)
        if index is None:
            return db.Texts()
        return db.Texts(db.RecursiveShapeIterator(self.layout, self.top, index))


def microns(value, dbu):
    return f"{value * dbu:.2f}"


class Nets:
    """Flat connectivity of the whole top cell, from diffusion up to TopMetal1."""

    def __init__(self, layout, top):
        shapes = Shapes(layout, top)
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        extractor = self.extractor

        # resistor bodies and vias onto a MIM plate join nothing, as in the kit's LVS deck
        poly = shapes.region("GatPoly") - shapes.region("PolyRes") - shapes.region("RES")
        diffusion = shapes.region("Activ") - shapes.region("GatPoly")
        cuts = {name: shapes.region(name) for name in ["Cont", *VIAS]}
        cuts["TopVia1"] -= shapes.region("MIM")
        metals = {name: shapes.region(name) for name in METALS}

        self.poly = poly
        self.diffusion = diffusion
        extractor.register(poly, "poly")
        extractor.register(diffusion, "diffusion")
        for name, region in [*cuts.items(), *metals.items()]:
            extractor.register(region, name)
        for region in [poly, diffusion, *cuts.values(), *metals.values()]:
            extractor.connect(region)
        extractor.connect(cuts["Cont"], poly)
        extractor.connect(cuts["Cont"], diffusion)
        extractor.connect(cuts["Cont"], metals["Metal1"])
        for via, lower, upper in zip(VIAS, METALS, METALS[1:]):
            extractor.connect(metals[lower], cuts[via])
            extractor.connect(cuts[via], metals[upper])

        # labels
        for name in METALS:
            for purpose in LABEL_PURPOSES:
                texts = shapes.texts(LAYERS[name][0], purpose)
                if not texts.is_empty():
                    extractor.register(texts, f"{name}_{purpose}")
                    extractor.connect(metals[name], texts)

        extractor.extract_netlist()

    def at(self, region, x, y):
        return self.extractor.probe_net(region, db.Point(x, y))


def inner_point(polygon):
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    return polygon.decompose_convex()[0].bbox().center()


def net_name(net):
    return "nothing" if net is None else net.expanded_name()


def check_ring(kind, candidates, gates, contacts, well):
    """A closed ring around every gate of its kind, with contacts along each side."""
    if kind == "p+":
        label, device, place = "p+ ring around the nmos rows", "nmos", "outside NWell"
    else:
        label, device, place = "n+ ring around the pmos rows", "pmos", "in NWell"
    if gates.is_empty():
        return False, f"{label}: the array has no {device} gates"

    # touching corners must not close a ring
    candidates = candidates.dup()
    candidates.min_coherence = True
    candidates.merge()

    ring = hole = None
    for polygon in candidates.each():
        for index in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if gates.not_inside(inside).is_empty():
                ring, hole = polygon, inside.bbox()
                break
        if ring is not None:
            break
    if ring is None:
        return False, (f"{label}: not closed, no ring of Activ{', pSD' if kind == 'p+' else ' without pSD'}"
                       f" and Metal1 holds all {gates.count()} {device} gates in one hole")

    faults = []
    ring_region = db.Region(ring)
    if kind == "p+" and not (ring_region & well).is_empty():
        faults.append("part of it lies in NWell")
    if kind == "n+" and not (ring_region - well).is_empty():
        faults.append("part of it lies outside NWell")

    # a contact counts on a side when it lies beside the hole, so corners count for none
    counts = dict.fromkeys(["left", "right", "bottom", "top"], 0)
    for contact in contacts.inside(ring_region).each():
        center = contact.bbox().center()
        beside_x = hole.left <= center.x <= hole.right
        beside_y = hole.bottom <= center.y <= hole.top
        if center.x < hole.left and beside_y:
            counts["left"] += 1
        if center.x > hole.right and beside_y:
            counts["right"] += 1
        if center.y < hole.bottom and beside_x:
            counts["bottom"] += 1
        if center.y > hole.top and beside_x:
            counts["top"] += 1
    bare = [side for side, count in counts.items() if count == 0]
    if bare:
        faults.append(f"no contact on its {' and '.join(bare)} side{'s' if len(bare) > 1 else ''}")

    summary = ", ".join(f"{side} {count}" for side, count in counts.items())
    if faults:
        return False, (f"{label}: closed around {gates.count()} {device} gates, but {', '.join(faults)}"
                       f" (contacts {summary})")
    return True, f"{label}: closed around {gates.count()} {device} gates, {place}, contacts {summary}"


def rows(gates):
    """Gates whose y ranges overlap, each row sorted by x."""
    grouped = []
    for polygon in sorted(gates.each(), key=lambda polygon: polygon.bbox().bottom):
        box = polygon.bbox()
        if grouped and box.bottom < grouped[-1][1]:
            grouped[-1][1] = max(grouped[-1][1], box.top)
            grouped[-1][2].append(polygon)
        else:
            grouped.append([box.bottom, box.top, [polygon]])
    return [(bottom, top, sorted(members, key=lambda polygon: polygon.bbox().left))
            for bottom, top, members in grouped]


def check_dummy(nets, gate):
    box = gate.bbox()
    point = inner_point(gate)
    gate_net = nets.at(nets.poly, point.x, point.y)
    left = nets.at(nets.diffusion, box.left - 1, box.center().y)
    right = nets.at(nets.diffusion, box.right + 1, box.center().y)
    probed = [gate_net, left, right]
    if None not in probed and len({net.cluster_id for net in probed}) == 1:
        return True, f"dummy on {net_name(gate_net)}"
    return False, (f"not a dummy, gate on {net_name(gate_net)}, left diffusion on {net_name(left)},"
                   f" right diffusion on {net_name(right)}")


def check(gds, top_name, array_name):
    layout, top, array = read(gds, top_name, array_name)
    shapes = Shapes(layout, top, array)
    regions = {name: shapes.region(name) for name in NEEDED}
    for name, region in regions.items():
        if region.is_empty():
            layer, datatype = LAYERS[name]
            raise CheckError(f"array cell {array_name} has no shapes on {name} {layer}/{datatype}")
    activ, well, metal = regions["Activ"], regions["NWell"], regions["Metal1"]
    implant, contacts = regions["pSD"], regions["Cont"]

    poly = regions["GatPoly"] - shapes.region("PolyRes") - shapes.region("RES")
    gates = (poly & activ).merged()
    if gates.is_empty():
        raise CheckError(f"array cell {array_name} has no gates (GatPoly over Activ)")
    nmos = gates.outside(well)
    pmos = gates.inside(well)
    astride = gates.not_outside(well).not_inside(well)

    nets = Nets(layout, top)
    dbu = layout.dbu
    items = []
    for polygon in sorted(astride.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        center = polygon.bbox().center()
        place = f"x {microns(center.x, dbu)} y {microns(center.y, dbu)}"
        items.append((False, f"gate at {place}: lies across the NWell edge"))

    items.append(check_ring("p+", activ & implant & metal, nmos, contacts, well))
    items.append(check_ring("n+", (activ - implant) & metal, pmos, contacts, well))

    # rows
    for kind, kind_gates in [("nmos", nmos), ("pmos", pmos)]:
        for bottom, top_edge, members in rows(kind_gates):
            row = f"{kind} row at y {microns(bottom, dbu)} to {microns(top_edge, dbu)}"
            for end, gate in [("left", members[0]), ("right", members[-1])]:
                x = microns(gate.bbox().center().x, dbu)
                passed, detail = check_dummy(nets, gate)
                items.append((passed, f"{row}, {end} end at x {x}: {detail}"))
    return items


def main():
    parser = Parser(description="Checks the guard rings and row dummies of tia10's centroid array.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top-cell", default="tia10")
    parser.add_argument("--array", default="tia10_centroid")
    arguments = parser.parse_args()
    if db is None:
        print(f"cannot run: {sys.executable} has no klayout module, run this under $PYTHON_EXE")
        print("FAIL")
        return 2

    try:
        items = check(arguments.gds, arguments.top_cell, arguments.array)
    except (CheckError, OSError) as error:
        print(f"cannot run: {error}")
        print("FAIL")
        return 2
    except Exception as error:
        print(f"cannot run: {type(error).__name__} ({error})")
        print("FAIL")
        return 2

    for passed, line in items:
        print(f"{'ok' if passed else 'FAIL':<5} {line}")
    if all(passed for passed, _ in items):
        print("PASS")
        return 0
    print("FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
