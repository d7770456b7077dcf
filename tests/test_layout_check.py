import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "tools" / "check_layout.py"

# the drawn cases and their checker runs are made once a module, on one xdist worker
pytestmark = pytest.mark.xdist_group("layout_check")

NMOS_ROW = "nmos row at y 5.50 to 6.50"
PMOS_ROW = "pmos row at y 11.30 to 12.30"
P_RING = "p+ ring around the nmos rows"
N_RING = "n+ ring around the pmos rows"
SIDES = ["left", "right", "bottom", "top"]
FULL = {"left": 12, "right": 12, "bottom": 27, "top": 27}


def contacts(**counts):
    return ", ".join(f"{side} {counts.get(side, FULL[side])}" for side in SIDES)


def bare(ring, device, side):
    return (f"FAIL  {ring}: closed around 6 {device} gates, but no contact on its {side} side"
            f" (contacts {contacts(**{side: 0})})")


CLEAN = [
    f"ok    {P_RING}: closed around 6 nmos gates, outside NWell, contacts {contacts()}",
    f"ok    {N_RING}: closed around 6 pmos gates, in NWell, contacts {contacts()}",
    f"ok    {NMOS_ROW}, left end at x 7.35: dummy on vss",
    f"ok    {NMOS_ROW}, right end at x 12.85: dummy on vss",
    f"ok    {PMOS_ROW}, left end at x 7.35: dummy on vdd",
    f"ok    {PMOS_ROW}, right end at x 12.85: dummy on vdd",
    "PASS",
]

# the start of each line that must fail; every other item must pass
FAULTS = {
    "p_ring_gap": [f"FAIL  {P_RING}: not closed"],
    "p_ring_slit": [f"FAIL  {P_RING}: not closed"],
    "p_ring_corners": [f"FAIL  {P_RING}: not closed"],
    "p_ring_open_side": [f"FAIL  {P_RING}: not closed"],
    "n_ring_gap": [f"FAIL  {N_RING}: not closed"],
    "p_ring_without_psd": [f"FAIL  {P_RING}: not closed, no ring of Activ, pSD and Metal1 holds all 6 nmos gates"],
    "n_ring_under_psd": [f"FAIL  {N_RING}: not closed, no ring of Activ without pSD and Metal1 holds all 6 pmos gates"],
    **{f"p_ring_bare_{side}": [bare(P_RING, "nmos", side)] for side in SIDES},
    **{f"n_ring_bare_{side}": [bare(N_RING, "pmos", side)] for side in SIDES},
    # a contact beside a corner of the hole counts for no side
    "top_contacts_past_hole_corners": [bare(P_RING, "nmos", "top")],
    "right_contacts_past_hole_corners": [bare(P_RING, "nmos", "right")],
    "n_ring_out_of_well": [f"FAIL  {N_RING}: closed around 6 pmos gates, but part of it lies outside NWell"],
    "p_ring_in_well": [f"FAIL  {P_RING}: closed around 6 nmos gates, but part of it lies in NWell"],
    "p_ring_into_well": [f"FAIL  {P_RING}: closed around 6 nmos gates, but part of it lies in NWell"],
    "n_ring_past_well_top": [f"FAIL  {N_RING}: closed around 6 pmos gates, but part of it lies outside NWell"],
    "no_rings": [f"FAIL  {P_RING}: not closed", f"FAIL  {N_RING}: not closed"],
    "nmos_no_left_dummy": [f"FAIL  {NMOS_ROW}, left end at x 8.45: not a dummy, gate on $"],
    "nmos_no_right_dummy": [f"FAIL  {NMOS_ROW}, right end at x 11.75: not a dummy, gate on $"],
    "pmos_no_left_dummy": [f"FAIL  {PMOS_ROW}, left end at x 8.45: not a dummy, gate on $"],
    "pmos_no_right_dummy": [f"FAIL  {PMOS_ROW}, right end at x 11.75: not a dummy, gate on $"],
    "dummy_gate_on_signal": [f"FAIL  {NMOS_ROW}, left end at x 7.35: not a dummy, gate on $"],
    "dummy_gate_floating": [f"FAIL  {PMOS_ROW}, right end at x 12.85: not a dummy, gate on $"],
    "nmos_left_dummy_at_diffusion_end": [f"FAIL  {NMOS_ROW}, left end at x 7.35: not a dummy, gate on vss"],
    "tie_through_stack_onto_mim": [f"FAIL  {PMOS_ROW}, right end at x 12.85: not a dummy, gate on $"],
    "dummy_tie_across_res": [f"FAIL  {NMOS_ROW}, left end at x 7.35: not a dummy, gate on $"],
    "dummy_tie_across_polyres": [f"FAIL  {NMOS_ROW}, left end at x 7.35: not a dummy, gate on $"],
    "dummy_gate_under_res": [f"FAIL  {NMOS_ROW}, left end at x 8.45: not a dummy, gate on $"],
    "well_across_row": [f"FAIL  gate at x {x} y 6.00: lies across the NWell edge"
                        for x in ["7.35", "8.45", "9.55", "10.65", "11.75", "12.85"]]
                       + [f"FAIL  {P_RING}: the array has no nmos gates"],
}

# ring lines of the other cases that pass
PASSING = {
    "sparse_contacts": [
        f"ok    {P_RING}: closed around 6 nmos gates, outside NWell, contacts {contacts(left=4, top=13)}",
        f"ok    {N_RING}: closed around 6 pmos gates, in NWell, contacts {contacts(right=4, bottom=13)}",
    ],
    "contacts_at_hole_corners": [
        f"ok    {P_RING}: closed around 6 nmos gates, outside NWell, contacts {contacts(right=2, top=2)}",
        CLEAN[1],
    ],
    # NWell touching the p+ ring and flush with the n+ ring
    "p_ring_touching_well": CLEAN[:2],
    "n_ring_flush_with_well": CLEAN[:2],
}

# every net a failed dummy is probed on, where $ stands for a net without a label
DUMMY_NETS = {
    "nmos_no_left_dummy": ("$", "vss", "$"),
    "nmos_no_right_dummy": ("$", "$", "vss"),
    "pmos_no_left_dummy": ("$", "vdd", "$"),
    "pmos_no_right_dummy": ("$", "$", "vdd"),
    "dummy_gate_on_signal": ("$", "vss", "vss"),
    "dummy_gate_floating": ("$", "vdd", "vdd"),
    "nmos_left_dummy_at_diffusion_end": ("vss", "nothing", "vss"),
    "tie_through_stack_onto_mim": ("$", "vdd", "vdd"),
    "dummy_tie_across_res": ("$", "vss", "vss"),
    "dummy_tie_across_polyres": ("$", "vss", "vss"),
    "dummy_gate_under_res": ("$", "vss", "$"),
}

# labels on the drawing and pin purposes, and a dummy tied through every via up to TopMetal1
SAME_AS_CLEAN = ["labels_on_drawing", "labels_on_pin", "tie_through_stack"]


def row_lines(*rows):
    return [f"ok    nmos row at y {bottom} to {top}, {end} end at x {x}: dummy on vss"
            for bottom, top, left, right in rows for end, x in [("left", left), ("right", right)]]


# nmos row lines of the cases with gates at several heights
ROWS = {
    "staggered_rising": row_lines(("5.50", "6.75", "7.35", "12.85")),
    "staggered_falling": row_lines(("5.50", "6.75", "7.35", "12.85")),
    "apart_rising": row_lines(("5.50", "6.00", "7.35", "9.55"), ("6.00", "6.75", "10.65", "12.85")),
    "apart_falling": row_lines(("5.50", "6.00", "10.65", "12.85"), ("6.00", "6.75", "7.35", "9.55")),
    "overlapping_rising": row_lines(("5.50", "6.75", "7.35", "12.85")),
    "overlapping_falling": row_lines(("5.50", "6.75", "7.35", "12.85")),
}

UNUSABLE = {
    "no_gates": "array cell tia10_centroid has no gates (GatPoly over Activ)",
    "unplaced": "array cell tia10_centroid is placed 0 times in tia10, not once",
    "placed_twice": "array cell tia10_centroid is placed 2 times in tia10, not once",
    **{f"without_{name}": f"array cell tia10_centroid has no shapes on {name} {layer}"
       for name, layer in [("Activ", "1/0"), ("GatPoly", "5/0"), ("Cont", "6/0"), ("pSD", "14/0"),
                           ("NWell", "31/0"), ("Metal1", "8/0")]},
}


def start(gds, *options, environment=None):
    command = [PYTHON_EXE, CHECKER, gds, *options]
    return subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=environment)


def finish(process):
    output, _ = process.communicate(timeout=60)
    return process.returncode, output.splitlines()


def check(gds, *options, environment=None):
    return finish(start(gds, *options, environment=environment))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_check")
    subprocess.run([PYTHON_EXE, ROOT / "tests/cases/layout_check/draw.py", folder], check=True, timeout=60)
    return folder


@pytest.fixture(scope="module")
def runs(cases):
    # every drawn case at once to save time
    processes = {path.stem: start(path) for path in sorted(cases.glob("*.gds"))}
    return {name: finish(process) for name, process in processes.items()}


def test_every_drawn_case_is_checked(runs):
    assert set(runs) == {"clean", *FAULTS, *PASSING, *SAME_AS_CLEAN, *ROWS, *UNUSABLE}


def test_clean_array_passes(runs):
    status, lines = runs["clean"]
    assert status == 0, lines
    assert lines == CLEAN


@pytest.mark.parametrize("name", PASSING)
def test_contacts_are_counted_on_each_side(runs, name):
    status, lines = runs[name]
    assert status == 0, lines
    assert lines == PASSING[name] + CLEAN[2:]


@pytest.mark.parametrize("name", SAME_AS_CLEAN)
def test_case_passes_as_the_clean_array(runs, name):
    status, lines = runs[name]
    assert status == 0, lines
    assert lines == CLEAN


@pytest.mark.parametrize("name", ROWS)
def test_gates_make_one_row_where_their_heights_overlap(runs, name):
    status, lines = runs[name]
    assert status == 0, lines
    assert lines == CLEAN[:2] + ROWS[name] + CLEAN[4:]


@pytest.mark.parametrize("name", DUMMY_NETS)
def test_failed_dummy_names_its_gate_and_both_diffusions(runs, name):
    gate, left, right = (re.escape(net).replace(r"\$", r"\$\d+") for net in DUMMY_NETS[name])
    failed = [line for line in runs[name][1] if line.startswith("FAIL  ") and "not a dummy" in line]
    assert len(failed) == 1, runs[name][1]
    assert re.fullmatch(rf".*: not a dummy, gate on {gate}, left diffusion on {left}, right diffusion on {right}",
                        failed[0]), failed[0]


@pytest.mark.parametrize("name", FAULTS)
def test_fault_fails_its_item_alone(runs, name):
    status, lines = runs[name]
    assert status == 1, lines
    assert lines[-1] == "FAIL"
    failed = [line for line in lines[:-1] if not line.startswith("ok    ")]
    assert len(failed) == len(FAULTS[name]), lines
    for line, expected in zip(failed, FAULTS[name]):
        assert line.startswith(expected), lines


@pytest.mark.parametrize("name", UNUSABLE)
def test_unusable_array_fails(runs, name):
    status, lines = runs[name]
    assert status == 2
    assert lines == [f"cannot run: {UNUSABLE[name]}", "FAIL"]


@pytest.mark.parametrize("content, message", [
    (None, "no GDS at {gds}"), (b"", "{gds} is empty"),
    (b"not a gds file\n" * 10, "KLayout cannot read {gds} "),
    (bytes(range(256)) * 8, "KLayout cannot read {gds} "),
])
def test_bad_gds_fails(tmp_path, content, message):
    gds = tmp_path / "array.gds"
    if content is not None:
        gds.write_bytes(content)
    status, lines = check(gds)
    assert status == 2
    assert len(lines) == 2 and lines[0].startswith("cannot run: " + message.format(gds=gds)), lines
    assert lines[-1] == "FAIL"


def test_truncated_gds_fails(cases, tmp_path):
    content = (cases / "clean.gds").read_bytes()
    gds = tmp_path / "array.gds"
    gds.write_bytes(content[:len(content) // 2])
    status, lines = check(gds)
    assert status == 2
    assert lines[0].startswith(f"cannot run: KLayout cannot read {gds}")
    assert lines[-1] == "FAIL"


def test_missing_top_cell_fails(cases):
    status, lines = check(cases / "clean.gds", "--top-cell", "nocell")
    assert status == 2
    assert lines[0].endswith("has no top cell nocell (top cells: tia10)")
    assert lines[-1] == "FAIL"


def test_missing_array_cell_fails(cases):
    status, lines = check(cases / "clean.gds", "--array", "nocell")
    assert status == 2
    assert lines[0].endswith("has no array cell nocell")
    assert lines[-1] == "FAIL"


def test_missing_argument_fails():
    process = subprocess.run([PYTHON_EXE, CHECKER], capture_output=True, text=True, timeout=60)
    assert process.returncode == 2
    assert process.stdout.splitlines() == ["cannot run: the following arguments are required: gds", "FAIL"]


def test_python_without_klayout_fails(cases, tmp_path):
    package = tmp_path / "klayout"
    package.mkdir()
    (package / "__init__.py").write_text("raise ImportError('no klayout here')\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    status, lines = check(cases / "clean.gds", environment=environment)
    assert status == 2
    assert lines[0].endswith("has no klayout module, run this under $PYTHON_EXE")
    assert lines[-1] == "FAIL"
