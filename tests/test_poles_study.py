from pathlib import Path

from restia import poles

ROOT = Path(__file__).resolve().parents[1]


def test_pole_study(tmp_path):
    case = poles.read_case(ROOT / "tests/cases/poles/tia10_7pf.toml")
    result = poles.study(case, tmp_path)
    found, fitted = result["found"], result["fit"]
    figures = (f"C {found.c * 1e15:.2f} fF: restia {found.omega:.4g} rad/s and {found.decay:.4g} /s, "
               f"ngspice {fitted.omega:.4g} rad/s and {fitted.decay:.4g} /s; simulated count {result['count']}, "
               f"restia's {result['restia_count']}")
    assert len(result["checks"]) == 5, result["checks"]
    assert result["passed"], f"{figures}; {result['checks']}"
