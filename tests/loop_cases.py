import tomllib
from pathlib import Path

from restia import loop
from restia import twoport as tp

CASES = Path(__file__).resolve().parent / "cases" / "loop"
UNITS = {"uS": 1e-6, "fF": 1e-15, "pF": 1e-12, "Ohm": 1.0, "kOhm": 1e3}
CONDUCTANCES = ("gm", "gds", "gm_diode", "gds_diode")
CAPACITANCES = ("cj", "cj_diode", "cgs", "cgs_diode", "cgd", "cgd_diode")


def read(name):
    return tomllib.loads((CASES / name).read_text())


def stages(path):
    table = tomllib.loads(path.read_text())
    conductance = UNITS[table["conductance_unit"]]
    capacitance = UNITS[table["capacitance_unit"]]
    return tuple(tp.inverter(**{name: row[name] * conductance for name in CONDUCTANCES},
                             **{name: row[name] * capacitance for name in CAPACITANCES})
                 for row in table["stage"])


def table_4_1():
    """The closed loop of table_4_1.toml as (Tia at C = 0 without Cf, the case in SI units)."""
    case = read("table_4_1.toml")
    farad, ohm = UNITS[case["capacitance_unit"]], UNITS[case["resistance_unit"]]
    tia = loop.Tia(stages(CASES / case["stages"]), 0.0, loop.Feedback(case["rf"] * ohm, 0.0),
                   case["c_pd"] * farad, case["c_load"] * farad)
    return tia, case, farad
