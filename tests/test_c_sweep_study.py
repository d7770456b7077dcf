from pathlib import Path

import pytest

from restia import csweep

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests/cases/c_sweep"

# an empty folder must fail on its missing case, not leave an empty parameter set that pytest skips
NAMES = sorted(path.stem for path in FOLDER.glob("*.toml")) or ["missing"]


@pytest.mark.parametrize("name", NAMES)
def test_c_sweep(tmp_path, name):
    case = csweep.read_case(FOLDER / f"{name}.toml")
    rows = csweep.run(case, tmp_path, jobs=None)
    assert len(rows) == len(case.capacitances)
    verdict = csweep.judge(case, rows)
    assert verdict["passed"], f"{case.name}:\n" + "\n".join(verdict["misses"])
