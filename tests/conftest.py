import os
import subprocess
import sys
from pathlib import Path

import pytest

from restia.spice import read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def make():
    # a make above this suite passes its level and jobserver on, which the inner make must not inherit
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def run(*arguments):
        return subprocess.run(["make", *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    return run


@pytest.fixture
def views():
    def run(*arguments):
        command = [sys.executable, str(ROOT / "tools" / "tia10_views.py"), *map(str, arguments)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run


@pytest.fixture(scope="session")
def tt():
    return read_corners(ROOT / "signoff" / "tia10.limits.toml")["tt"]


# the drawn schematic's netlist, written once a module
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    subprocess.run([ROOT / "tools/xschem_netlist.sh", ROOT / "design/tia10/tia10.sch", folder], check=True,
                   capture_output=True, timeout=120)
    return folder / "tia10.spice"
