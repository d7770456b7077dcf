"""Node and coupling capacitances of the amplifier's nets, read from signoff's RC-extracted netlist."""
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from restia import sizes as sizes_file
from restia import twoport as tp

NETS = ("in", "n1", "n2", "out", "ref")
PAIRS = tuple(f"{first}_{second}" for first, second in combinations(NETS, 2))

# node 0 is the substrate; vss taps it as well in tia10
SUPPLIES = {"vdd": "vdd", "vss": "vss", "0": "substrate"}
GROUNDS = ("vdd", "vss", "substrate", "other")

FEMTO = 1e-15
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class ParasiticsError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    """Capacitances in F of an extracted cell, each sub-node counted with its net.

    ground[net] holds the net's capacitance to vdd, vss, the substrate and to nodes that are
    none of these or NETS ("other"). coupling holds the capacitance between two of NETS, keyed
    as in PAIRS. rf_chain is the capacitance to the supplies of the other nodes that are device
    terminals (Rf's inner nodes in tia10), floating that of the other nodes without a device,
    and between the capacitance among other nodes. sub_nodes counts each net's pieces.
    """
    ground: dict
    coupling: dict
    rf_chain: float
    floating: float
    between: float
    sub_nodes: dict


def spice_number(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * (SCALES[suffix.lower()] if suffix else 1.0)


def _cards(path, cell):
    """(line number, fields) of the subcircuit's cards, with continuation lines joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot be read ({error})")
    cards, inside, found = [], False, False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if fields[0].startswith("+") and cards:
            cards[-1][1].extend(([fields[0][1:]] if fields[0][1:] else []) + fields[1:])
        else:
            cards.append((number, fields))
    if not found:
        raise ParasiticsError(f"{path}: has no subcircuit {cell}")
    return cards, lines


def net_of(node):
    """The net of an extracted node: signoff names a net's other pieces NET__*."""
    return node.split("__", 1)[0].lower()


def _terminals(fields):
    # a device's nodes run up to its model or subcircuit name, before the first parameter
    end = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    return fields[1:end - 1]


def read_netlist(path, cell="tia10"):
    """Extraction of the subcircuit cell of an extracted netlist."""
    cards, lines = _cards(path, cell)
    capacitors, devices = [], set()
    pieces = {}
    for number, fields in cards:
        if fields[0][0] in "cC":
            if len(fields) < 4:
                raise ParasiticsError(f"{path}: line {number} is not a capacitor with two nodes and a value: "
                                      f"{lines[number - 1].strip()!r}")
            try:
                value = spice_number(fields[3])
            except ValueError:
                raise ParasiticsError(f"{path}: line {number} has no capacitance in farad: "
                                      f"{lines[number - 1].strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ParasiticsError(f"{path}: line {number} has a capacitance that is not a non-negative "
                                      f"number: {lines[number - 1].strip()!r}")
            capacitors.append((net_of(fields[1]), net_of(fields[2]), value))
            for node in fields[1:3]:
                pieces.setdefault(net_of(node), set()).add(node)
        elif fields[0][0] in "xXmMdDqQ":
            devices.update(net_of(node) for node in _terminals(fields))

    missing = [net for net in NETS if net not in pieces]
    if missing:
        raise ParasiticsError(f"{path}: no capacitance on net {', '.join(missing)} in subcircuit {cell}")

    ground = {net: dict.fromkeys(GROUNDS, 0.0) for net in NETS}
    coupling = dict.fromkeys(PAIRS, 0.0)
    rf_chain = floating = between = 0.0
    for first, second, value in capacitors:
        if first == second:
            # a net's pieces coupled to one another load nothing outside it
            continue
        if first in NETS and second in NETS:
            ordered = sorted((first, second), key=NETS.index)
            coupling["_".join(ordered)] += value
        elif first in NETS or second in NETS:
            net, other = (first, second) if first in NETS else (second, first)
            ground[net][SUPPLIES.get(other, "other")] += value
        elif first in SUPPLIES and second in SUPPLIES:
            continue
        elif first in SUPPLIES or second in SUPPLIES:
            other = second if first in SUPPLIES else first
            if other in devices:
                rf_chain += value
            else:
                floating += value
        else:
            between += value
    sub_nodes = {net: len(pieces[net]) for net in NETS}
    return Extraction(ground, coupling, rf_chain, floating, between, sub_nodes)


# the sizes record

def read_sizes(sizes):
    """Every value of a Sizes record or sizes file, as {group: {key: number}}, counts as int and the rest as float."""
    sizes = sizes_file.of(sizes)
    record = {}
    for group, keys in sizes_file.GROUPS.items():
        values = getattr(sizes, group)
        record[group] = {key: int(getattr(values, key)) if key in sizes_file.COUNTS else float(getattr(values, key))
                         for key in keys}
    return record


def digest(record):
    """sha256 of the sizes' values, so that comments and order in the file do not change it."""
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def device_width(record, net):
    """Width in um of the transistors with a drain or gate on a net, fingers counted."""
    def gates(name):
        stage = record[name]
        return (stage["nmos_w"] + stage["pmos_w"]) * stage["fingers"]

    def drains(name):
        stage = record[name]
        return (stage["nmos_w"] + stage["pmos_w"] + stage["diode_w"]) * stage["fingers"]

    return {"in": gates("stage1"), "n1": drains("stage1") + gates("stage2"), "n2": drains("stage2") + gates("stage3"),
            "out": drains("stage3"), "ref": drains("replica")}[net]


def extent(record):
    """The array's length in fingers, which the couplings are taken to follow."""
    return sum(record[name]["fingers"] for name in sizes_file.STAGES)


# the committed record

def write(extraction, netlist, sizes_path, out, stamp):
    """design/NAME/parasitics.toml, in fF, naming its generator in its first lines."""
    record = read_sizes(sizes_path)

    def ff(value):
        return f"{value / FEMTO:.6g}"

    lines = [
        "# node and coupling capacitances of the RC extraction, in fF",
        f"# generated by: restia parasitics {netlist} {sizes_path} --out {out}",
        f"# on {stamp}; do not edit",
        "",
        "[extraction]",
        f'netlist = "{netlist}"',
        f'sizes = "{sizes_path}"',
        f'digest = "{digest(record)}"',
        "",
    ]
    for name, values in record.items():
        lines.append(f"[sizes.{name}]")
        lines.extend(f"{key} = {value!r}" for key, value in values.items())
        lines.append("")
    lines.append("# each net to the supplies, the substrate and the nodes outside the five nets (other)")
    for net in NETS:
        lines.append(f"[ground.{net}]")
        lines.extend(f"{key} = {ff(extraction.ground[net][key])}" for key in GROUNDS)
        lines.append(f"sub_nodes = {extraction.sub_nodes[net]}")
        lines.append("")
    lines.append("[coupling]")
    lines.extend(f"{pair} = {ff(extraction.coupling[pair])}" for pair in PAIRS)
    lines.extend([
        "",
        "# nodes outside the five nets: rf_chain is carried on Rf's RC chain, and the",
        "# floating pieces and the couplings among these nodes are left out",
        "[other]",
        f"rf_chain = {ff(extraction.rf_chain)}",
        f"floating = {ff(extraction.floating)}",
        f"between = {ff(extraction.between)}",
        "",
    ])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _femtofarad(path, table, key):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{path}: {key} is {value!r}, not a non-negative capacitance in fF")
    return float(value) * FEMTO


def read(path):
    """(Extraction, the sizes record it was extracted from, its digest) of a parasitics file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot be read ({error})")
    stamp = data.get("extraction", {}).get("digest")
    if not isinstance(stamp, str) or not stamp:
        raise ParasiticsError(f"{path}: [extraction] has no digest of the sizes")
    record = data.get("sizes")
    if not isinstance(record, dict) or digest(record) != stamp:
        raise ParasiticsError(f"{path}: [sizes] does not match its digest {stamp}")
    grounds = data.get("ground", {})
    ground = {}
    for net in NETS:
        if net not in grounds:
            raise ParasiticsError(f"{path}: [ground.{net}] is missing")
        ground[net] = {key: _femtofarad(path, grounds[net], key) for key in GROUNDS}
    coupling = {pair: _femtofarad(path, data.get("coupling"), pair) for pair in PAIRS}
    other = data.get("other")
    sub_nodes = {net: grounds[net].get("sub_nodes", 0) for net in NETS}
    extraction = Extraction(ground, coupling, _femtofarad(path, other, "rf_chain"),
                            _femtofarad(path, other, "floating"), _femtofarad(path, other, "between"), sub_nodes)
    return extraction, record, stamp


def scaled(extraction, extracted, record):
    """The extraction carried to other sizes: each net's ground by the device width on it, the
    couplings by the array's extent in fingers and rf_chain by Rf's segment count."""
    ground = {net: {key: value * device_width(record, net) / device_width(extracted, net)
                    for key, value in extraction.ground[net].items()} for net in NETS}
    stretch = extent(record) / extent(extracted)
    coupling = {pair: value * stretch for pair, value in extraction.coupling.items()}
    chain = record["rf"]["segments"] / extracted["rf"]["segments"]
    return Extraction(ground, coupling, extraction.rf_chain * chain, extraction.floating * stretch,
                      extraction.between * stretch, extraction.sub_nodes)


def model(extraction, estimate=False):
    """twoport.Parasitics of an Extraction: ref and the other nodes count as ac ground."""
    def grounded(net):
        return sum(extraction.ground[net].values()) + extraction.coupling[f"{net}_ref"]

    coupling = extraction.coupling
    return tp.Parasitics(in_ground=grounded("in"), n1_ground=grounded("n1"), n2_ground=grounded("n2"),
                         out_ground=grounded("out"), in_n1=coupling["in_n1"], n1_n2=coupling["n1_n2"],
                         n2_out=coupling["n2_out"], in_n2=coupling["in_n2"], in_out=coupling["in_out"],
                         n1_out=coupling["n1_out"], rf_chain=extraction.rf_chain, estimate=estimate)


def load(path, sizes):
    """twoport.Parasitics of a parasitics file for a Sizes record or sizes file: exact where the sizes
    are those extracted, else scaled and marked as an estimate."""
    extraction, extracted, stamp = read(path)
    record = read_sizes(sizes)
    if digest(record) == stamp:
        return model(extraction)
    return model(scaled(extraction, extracted, record), estimate=True)
