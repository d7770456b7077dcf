"""Runs ngspice decks in run folders of their own and reads the figures they print."""
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S*)\s*$")


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SpiceError(f"PDK_ROOT ({root!r}) has no {KIT}")
    return Path(root) / KIT


def read_corners(limits):
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SpiceError(f"{limits}: no corners can be read ({error})")
    return {corner["name"]: corner for corner in corners}


def header(corner):
    params = {"vdd": corner["vdd"]} | corner.get("params", {})
    lines = [
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def tia_bench(cell, corner):
    """Models of the corner, the cell tia10, and its photodiode, load and supplies as the ac bench has them."""
    return "\n".join([
        header(corner).rstrip(),
        cell.rstrip(),
        "xdut in out ref vdd vss tia10",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "cpd in vss {cpd}",
        "cout out vss {cload}",
        "cref ref vss {cload}",
    ])


def parse_figures(text, expected=()):
    """Figures printed as 'name = number'; every expected one must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return figures


def read_columns(path):
    """Frequencies and values of a wrdata file of one real vector.

    Every line holds two numbers, frequencies rise, and values are finite and not negative.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot be read ({error})")
    rows, numbers = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SpiceError(f"{path}: line {number} has {len(fields)} columns, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}: line {number} is not two numbers")
        numbers.append(number)
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two rows of data ({len(rows)})")

    data = np.array(rows)
    for bad, what in ((~np.all(np.isfinite(data), axis=1), "holds a value that is not finite"),
                      (np.concatenate([[False], np.diff(data[:, 0]) <= 0]), "has a frequency that does not rise"),
                      (data[:, 1] < 0, "holds a negative value")):
        if np.any(bad):
            raise SpiceError(f"{path}: line {numbers[int(np.argmax(bad))]} {what}")
    return data[:, 0], data[:, 1]


def run_deck(text, folder, timeout=600):
    """Runs one deck in its own folder with one thread; returns what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice runs two threads unless told otherwise, and OMP_NUM_THREADS does not reach it;
    # eight ac benches side by side on eight cores had not ended after 200 s that way,
    # against 45 s with one thread each
    spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        # ngspice -b still reads a stdin left open and then never ends, so it gets none
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took longer than {timeout} s in {folder}")
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} in {folder}")
    return result.stdout


def run_bench(bench, netlist, corner, folder, expected=()):
    """The bench deck with the corner's models and parameters and the cell's netlist."""
    try:
        title, body = Path(bench).read_text().split("\n", 1)
        cell = Path(netlist).read_text()
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the bench or the netlist ({error})")
    deck = f"{title}\n{header(corner)}{cell}\n{body}"
    return parse_figures(run_deck(deck, folder), expected)
