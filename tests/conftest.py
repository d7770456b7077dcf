import os
import subprocess
import sys
from pathlib import Path

import pytest

from restia.spice import read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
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
