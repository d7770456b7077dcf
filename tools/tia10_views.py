#!/usr/bin/env python3
"""Writes the views of tia10 that follow from design/tia10/sizes.toml.

    tia10_views.py params SIZES OUT.tcl      layout parameters for layout/tia10/tia10.tcl
    tia10_views.py schematic SIZES OUT.sch   xschem schematic with the kit's sg13g2_pr symbols
"""
import sys
from pathlib import Path

# run as a script, tools/tia10_views.py; restia sits beside tools/ in the repository root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from restia import sizes as sizes_file  # noqa: E402

# the kit's rppd symbol at b = 0: 260 ohm per square, 70 ohm um for the heads, width grown by 6 nm
RPPD_SHEET = 260.0
RPPD_HEADS = 70.0
RPPD_GROWTH = 0.006


def tcl_params(sizes):
    lines = ["# written by tools/tia10_views.py from design/tia10/sizes.toml"]
    for group, keys in sizes_file.GROUPS.items():
        pairs = " ".join(f"{key} {getattr(getattr(sizes, group), key)}" for key in keys)
        lines.append(f"set {group} {{{pairs}}}")
    return "\n".join(lines) + "\n"


def um(value):
    return f"{value:.6g}u"


def rppd_ohms(w, l):
    return RPPD_HEADS / w + RPPD_SHEET * l / (w + RPPD_GROWTH)


def schematic(sizes):
    header = "v {xschem version=3.4.8RC file_version=1.3\n* written by tools/tia10_views.py from design/tia10/sizes.toml\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    lines = []

    def label(x, y, net):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{len(lines)} lab={net}}}")

    def mos(kind, name, x, y, drain, gate, source, bulk, stage, width):
        lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 "
            f"{{name={name} l={um(stage.l)} w={um(width * stage.fingers)} ng={stage.fingers} m=1 "
            f"model=sg13_lv_{kind} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        label(x + 20, y - 30, top)
        label(x + 20, y + 30, bottom)
        label(x - 20, y, gate)
        label(x + 20, y, bulk)

    # ports
    for index, (symbol, net) in enumerate(
            [("ipin", "in"), ("opin", "out"), ("opin", "ref"), ("iopin", "vdd"), ("iopin", "vss")]):
        lines.append(f"C {{{symbol}.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    # inverter stages with diode loads
    stages = [("1", "in", "n1", "stage1"), ("2", "n1", "n2", "stage2"),
              ("3", "n2", "out", "stage3"), ("R", "ref", "ref", "replica")]
    for column, (tag, net_in, net_out, key) in enumerate(stages):
        stage = getattr(sizes, key)
        x = 200 + 400 * column
        mos("pmos", f"MP{tag}", x, 0, net_out, net_in, "vdd", "vdd", stage, stage.pmos_w)
        mos("pmos", f"MD{tag}", x + 180, 0, net_out, net_out, "vdd", "vdd", stage, stage.diode_w)
        mos("nmos", f"MN{tag}", x, 200, net_out, net_in, "vss", "vss", stage, stage.nmos_w)

    # feedback resistor in equal rppd segments, out to in
    # each segment carries its resistance as a number, because the symbol's own
    # expr_eng value goes into the CDL as text that the kit's LVS deck cannot read
    rf = sizes.rf
    nets = ["out"] + [f"rf{i}" for i in range(1, rf.segments)] + ["in"]
    ohms = rppd_ohms(rf.w, rf.l)
    for index in range(rf.segments):
        x = 200 + 120 * index
        lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} 500 0 0 "
            f"{{name=R{index + 1} w={um(rf.w)} l={um(rf.l)} model=rppd body=vss spiceprefix=X b=0 m=1 "
            f"value={ohms:.6g}}}")
        label(x, 470, nets[index])
        label(x, 530, nets[index + 1])

    # feedback and Miller capacitors, top plate first
    for index, (name, top, key) in enumerate([("CF", "out", "cf"), ("CM", "n2", "c")]):
        x = 200 + 120 * (rf.segments + index + 1)
        cap = getattr(sizes, key)
        lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} 500 0 0 "
            f"{{name={name} model=cap_cmim w={um(cap.w)} l={um(cap.l)} m=1 spiceprefix=X}}")
        label(x, 470, top)
        label(x, 530, "in")

    return header + "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("params", "schematic"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        sizes = sizes_file.read(argv[2])
    except sizes_file.SizesError as error:
        print(f"tia10_views: {error}; nothing written", file=sys.stderr)
        return 1
    if argv[1] == "params":
        write(argv[3], tcl_params(sizes))
    else:
        write(argv[3], schematic(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
