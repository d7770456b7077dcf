from pathlib import Path

import pytest

from restia import bias, poles, sizes
from restia.spice import read_corners

ROOT = Path(__file__).resolve().parents[1]
FIELDS = ("gm", "g_out", "c_gs", "c_gd", "c_dg", "c_out")


# each stage's small-signal values from the tables against PSP's own operating point of the drawn netlist,
# stage one with 20 fingers and stages two and three with 3 (design review R36 to R38, B6)
@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_stages_match_the_operating_point_of_ngspice(netlist, tmp_path, name):
    corner = read_corners(ROOT / "signoff/tia10.limits.toml")[name]
    simulated = poles.spice_stages(Path(netlist).read_text(), corner, tmp_path / "op")
    tabled = bias.Corner(corner["process"], corner["temp"], corner["vdd"])
    _, stages = bias.amplifier(tabled, sizes.read(ROOT / "design/tia10/sizes.toml").stages)
    for number, (found, wanted) in enumerate(zip(stages, simulated), start=1):
        for field in FIELDS:
            assert getattr(found, field) == pytest.approx(getattr(wanted, field), rel=0.01, abs=0), (number, field)
    # the drain row is far from reciprocal at stage one, so a table without cdg fails here
    assert stages[0].c_dg > 1.2 * stages[0].c_gd
