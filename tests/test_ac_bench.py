import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from restia.spice import SpiceError, parse_figures, read_corners, run_bench, run_deck, tia_bench

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("zt_dbohm", "bw_mhz", "peaking_db", "bw_lit_mhz", "peaking_lit_db")
LIT = ("drawn_0u5", "drawn_1u0", "drawn_1u5", "drawn_2u0",
       "pushed_0u5", "pushed_1u0", "pushed_1u5", "pushed_2u0")
STATES = ("dark",) + LIT

# tank losses of the resonator in siemens: the lower the loss, the higher the peak
PEAKY = 12e-6
DAMPED = 24e-6
# load of the single pole in siemens: its pole lies at 0.8 MHz with none and 1.6 MHz
# with 1 mS, below the input pole of 50 pF on Rin at 3.2 MHz
NARROW = 0.0
WIDE = 1e-3


def netlist(sizes, folder):
    schematic = folder / "tia10.sch"
    subprocess.run([sys.executable, ROOT / "tools/tia10_views.py", "schematic", sizes, schematic], check=True)
    subprocess.run([ROOT / "tools/xschem_netlist.sh", schematic, folder], check=True)
    return folder / "tia10.spice"


def test_unstable_case_prints_99(tmp_path, tt):
    cell = netlist(ROOT / "tests/cases/unstable_sizes.toml", tmp_path)
    figures = run_bench(ROOT / "benches/ac.sp", cell, tt, tmp_path / "run", FIGURES)
    assert figures["peaking_db"] == 99


def test_design_prints_finite_peaking(tmp_path, tt):
    cell = netlist(ROOT / "design/tia10/sizes.toml", tmp_path)
    figures = run_bench(ROOT / "benches/ac.sp", cell, tt, tmp_path / "run", FIGURES)
    assert 0 <= figures["peaking_db"] < 99
    assert figures["zt_dbohm"] > 80


def stand_in(folder, tt, case, default, changes=(), **given):
    conductances = {state: given.get(state, default) for state in STATES}
    text = (ROOT / f"tests/cases/{case}_tia10.spice").read_text()
    for state, value in conductances.items():
        text = text.replace(f"G_{state} ", f"{value!r} ").replace(f"G_{state})", f"{value!r})")
    assert "G_" not in text
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    name = "_".join(f"{conductances[state]:.2g}" for state in STATES)
    cell = folder / f"{case}_{name}.spice"
    cell.write_text(text)
    return run_bench(ROOT / "benches/ac.sp", cell, tt, folder / f"run_{case}_{name}", FIGURES)


def resonator(folder, tt, **losses):
    return stand_in(folder, tt, "resonator", DAMPED, **losses)


def lowpass(folder, tt, **loads):
    return stand_in(folder, tt, "lowpass", WIDE, **loads)


def per_state(figures, kind, unit):
    return {state: figures[f"{kind}_{state}_{unit}"] for state in STATES}


def kick_growths(folder):
    printed = [path.read_text() for path in folder.glob("run_*/ngspice.out")]
    assert len(printed) == 1
    growths = dict(re.findall(r"^state (\w+): .* kick growth (\S+)$", printed[0], re.MULTILINE))
    assert list(growths) == list(STATES)
    return {state: float(value) for state, value in growths.items()}


# the kick response from 0.5 to 0.6 us is 0.1007 of its first swing at 9.2 uS
# and 0.0994 at 9.26 uS, just either side of the bench's bound of 0.1
@pytest.mark.parametrize("loss, unstable", [(9.2e-6, True), (9.26e-6, False)])
def test_kick_bound(tmp_path, tt, loss, unstable):
    figures = resonator(tmp_path, tt, **{state: loss for state in STATES})
    for state, growth in kick_growths(tmp_path).items():
        assert (0.1 < growth < 0.101) if unstable else (0.099 < growth < 0.1)
        assert (figures[f"peaking_{state}_db"] == 99) == unstable
    assert (figures["peaking_db"] == 99) == unstable
    assert (figures["peaking_lit_db"] == 99) == unstable


def swing_times(cell, tt, folder):
    kick = next(line for line in (ROOT / "benches/ac.sp").read_text().splitlines() if line.startswith("Ikick"))
    deck = "\n".join([tia_bench(cell.read_text(), tt), kick, ".control", "tran 2n 0.6u",
                      "meas tran peak_at max_at v(out) from=20n to=120n",
                      "meas tran trough_at min_at v(out) from=20n to=300n",
                      "meas tran next_at min_at v(out) from=300n to=600n",
                      *(f"echo \"{name} = $&{name}\"" for name in ("peak_at", "trough_at", "next_at")),
                      ".endc", ".end", ""])
    return parse_figures(run_deck(deck, folder), ("peak_at", "trough_at", "next_at"))


# the tank peaks at 59 ns and reaches its first trough near 160 ns, so a window that ends
# before the trough reads about 0.7 of the first swing, and the kick growth of 0.097
# becomes 0.137
def test_kick_reads_the_first_swing_through_its_trough(tmp_path, tt):
    cell = ROOT / "tests/cases/ringing_tia10.spice"
    times = swing_times(cell, tt, tmp_path / "swing")
    assert times["peak_at"] < 120e-9 < times["trough_at"] < 200e-9
    assert 4e6 < 1 / (times["next_at"] - times["trough_at"]) < 5e6

    figures = run_bench(ROOT / "benches/ac.sp", cell, tt, tmp_path / "run_ringing", FIGURES)
    for state, growth in kick_growths(tmp_path).items():
        assert 0.095 < growth < 0.1, state
        assert figures[f"peaking_{state}_db"] < 99, state
    assert figures["peaking_db"] < 99
    assert figures["peaking_lit_db"] < 99


@pytest.mark.parametrize("dark, lit", [(PEAKY, DAMPED), (DAMPED, PEAKY)])
def test_peaking_worse_of_dark_and_1u_in_both_orders(tmp_path, tt, dark, lit):
    figures = resonator(tmp_path, tt, dark=dark, drawn_1u0=lit)
    peaking = per_state(figures, "peaking", "db")
    assert max(peaking["dark"], peaking["drawn_1u0"]) > min(peaking["dark"], peaking["drawn_1u0"]) + 3
    assert figures["peaking_db"] == max(peaking["dark"], peaking["drawn_1u0"])
    assert figures["peaking_lit_db"] == max(peaking[state] for state in LIT)


# the 10 kHz transimpedance falls with the load, 60 dBOhm with none and 54 with 1 mS
@pytest.mark.parametrize("dark, lit", [(NARROW, WIDE), (WIDE, NARROW)])
def test_bandwidth_and_zt_worse_of_dark_and_1u_in_both_orders(tmp_path, tt, dark, lit):
    figures = lowpass(tmp_path, tt, dark=dark, drawn_1u0=lit)
    bandwidth = per_state(figures, "bw", "mhz")
    zt = per_state(figures, "zt", "dbohm")
    assert max(bandwidth["dark"], bandwidth["drawn_1u0"]) > 1.5 * min(bandwidth["dark"], bandwidth["drawn_1u0"])
    assert figures["bw_mhz"] == min(bandwidth["dark"], bandwidth["drawn_1u0"])
    assert figures["zt_dbohm"] == min(zt["dark"], zt["drawn_1u0"])
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert figures["bw_lit_mhz"] == min(bandwidth[state] for state in LIT)


@pytest.mark.parametrize("state", LIT)
def test_each_lit_state_peaks_worst_in_turn(tmp_path, tt, state):
    figures = resonator(tmp_path, tt, **{state: PEAKY})
    peaking = per_state(figures, "peaking", "db")
    others = [value for name, value in peaking.items() if name != state]
    assert peaking[state] > max(others) + 3
    assert figures["peaking_lit_db"] == peaking[state]
    # the specification's peaking reads the dark state and 1 uA drawn out of in only
    assert figures["peaking_db"] == max(peaking["dark"], peaking["drawn_1u0"])
    assert (figures["peaking_db"] == peaking[state]) == (state == "drawn_1u0")


def lowpass_closed_form(tt, load, capacitance):
    # a pole on Rin and Cpd times a pole at out, read at 10 kHz and where it falls 3 dB below that
    input_pole = 1 / (2 * math.pi * 1e3 * tt["params"]["cpd"])
    output_pole = (1e-3 + load) / (2 * math.pi * (capacitance + tt["params"]["cload"]))

    def squared(frequency):
        return (1e-3 * 1e3 / (1e-3 + load)) ** 2 / ((1 + (frequency / input_pole) ** 2)
                                                     * (1 + (frequency / output_pole) ** 2))

    zt_dbohm = 10 * math.log10(squared(10e3))
    a, b = input_pole ** 2, output_pole ** 2
    level = 10 ** 0.3 * (1 + 10e3 ** 2 / a) * (1 + 10e3 ** 2 / b)
    linear = 1 / a + 1 / b
    x = (math.sqrt(linear ** 2 - 4 * (1 - level) / (a * b)) - linear) * a * b / 2
    assert 10 * math.log10(squared(math.sqrt(x))) == pytest.approx(zt_dbohm - 3)
    return zt_dbohm, math.sqrt(x) / 1e6


# the top of the response is its value at 10 kHz, which the bench reads a hair below
# the transimpedance there, -1e-5 dB; the bench clamps that reading to zero
@pytest.mark.parametrize("capacitance", [200e-12, 31.83e-9])
def test_lowpass_closed_form(tmp_path, tt, capacitance):
    changes = [("Cpole out vss 200p", f"Cpole out vss {capacitance!r}")]
    figures = stand_in(tmp_path, tt, "lowpass", WIDE, changes)
    zt_dbohm, bandwidth = lowpass_closed_form(tt, WIDE, capacitance)
    for state in STATES:
        assert figures[f"zt_{state}_dbohm"] == pytest.approx(zt_dbohm, abs=1e-3)
        assert figures[f"bw_{state}_mhz"] == pytest.approx(bandwidth, rel=1e-3)
        assert figures[f"peaking_{state}_db"] == 0
    assert figures["zt_dbohm"] == pytest.approx(zt_dbohm, abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(bandwidth, rel=1e-3)
    assert figures["bw_lit_mhz"] == pytest.approx(bandwidth, rel=1e-3)
    assert figures["peaking_db"] == 0
    assert figures["peaking_lit_db"] == 0


# a coupling capacitor ahead of the drive puts a high-pass corner at 3 kHz, so the response
# rises through the -3 dB level near 2.8 kHz before it falls through it above the band
def test_bandwidth_is_read_where_the_response_falls(tmp_path, tt):
    coupling = 1 / (2 * math.pi * 1e3 * 3e3)
    coupled = f"Ebuffer buffer vss in vss 1\nCcouple buffer hp {coupling!r}\nRhp hp vss 1k\nGdrive vss out hp vss 1m"
    changes = [("Gdrive vss out in vss 1m", coupled)]
    figures = stand_in(tmp_path, tt, "lowpass", WIDE, changes)
    input_pole = 1 / (2 * math.pi * 1e3 * tt["params"]["cpd"])
    output_pole = (1e-3 + WIDE) / (2 * math.pi * (200e-12 + tt["params"]["cload"]))

    def db(frequency):
        high = (frequency / 3e3) ** 2 / (1 + (frequency / 3e3) ** 2)
        return 10 * math.log10(500 ** 2 * high / ((1 + (frequency / input_pole) ** 2)
                                                  * (1 + (frequency / output_pole) ** 2)))

    level = db(10e3) - 3
    assert db(1e3) < level < db(30e3)
    low, high = 30e3, 1e9
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if db(middle) > level else (low, middle)
    assert low / 1e6 > 1
    for state in STATES:
        assert figures[f"zt_{state}_dbohm"] == pytest.approx(db(10e3), abs=1e-3)
        assert figures[f"bw_{state}_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw_lit_mhz"] == pytest.approx(low / 1e6, rel=1e-3)


def resonator_db(tt, frequency, loss, inductance):
    omega = 2 * math.pi * frequency
    input_impedance = 1 / (1 / 1e3 + 1j * omega * tt["params"]["cpd"])
    admittance = 1j * omega * (1e-12 + tt["params"]["cload"]) + loss + 1 / (100 + 1j * omega * inductance)
    return 20 * math.log10(abs(1e-3 * input_impedance / admittance))


# the bench takes the top of the response from its own points, 100 a decade from 1 kHz;
# the tank peaks on one of them at 63.3 uH, and at 66.3 uH on one that a grid of 50 a
# decade leaves out
@pytest.mark.parametrize("inductance", [63.3e-6, 66.3e-6])
def test_resonator_closed_form(tmp_path, tt, inductance):
    changes = [("Ltank out tap 63.3u", f"Ltank out tap {inductance!r}")]
    figures = stand_in(tmp_path, tt, "resonator", DAMPED, changes)
    zt_dbohm = resonator_db(tt, 10e3, DAMPED, inductance)
    points = [1e3 * 10 ** (step / 100) for step in range(100, 601)]
    peaking = max(resonator_db(tt, frequency, DAMPED, inductance) for frequency in points) - zt_dbohm
    for state in STATES:
        assert figures[f"zt_{state}_dbohm"] == pytest.approx(zt_dbohm, abs=1e-3)
        assert figures[f"peaking_{state}_db"] == pytest.approx(peaking, abs=2e-3)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=2e-3)
    assert figures["peaking_lit_db"] == pytest.approx(peaking, abs=2e-3)


@pytest.mark.parametrize("state", LIT)
def test_each_lit_state_narrowest_in_turn(tmp_path, tt, state):
    figures = lowpass(tmp_path, tt, **{state: NARROW})
    bandwidth = per_state(figures, "bw", "mhz")
    others = [value for name, value in bandwidth.items() if name != state]
    assert bandwidth[state] < 0.9 * min(others)
    assert figures["bw_lit_mhz"] == bandwidth[state]
    assert figures["bw_mhz"] == min(bandwidth["dark"], bandwidth["drawn_1u0"])


@pytest.mark.parametrize("state", ("dark",) + LIT)
def test_one_unstable_state(tmp_path, tt, state):
    figures = resonator(tmp_path, tt, **{state: -2e-6})
    peaking = per_state(figures, "peaking", "db")
    assert peaking[state] == 99
    assert all(value < 99 for name, value in peaking.items() if name != state)
    assert (figures["peaking_db"] == 99) == (state in ("dark", "drawn_1u0"))
    assert (figures["peaking_lit_db"] == 99) == (state != "dark")


def test_missing_netlist_fails(tmp_path, tt):
    with pytest.raises(SpiceError, match="cannot read the bench or the netlist"):
        run_bench(ROOT / "benches/ac.sp", tmp_path / "none.spice", tt, tmp_path / "run", FIGURES)


def test_bench_output_parsed():
    text = "state dark: zt = 99 dB\nzt_dbohm = 99.8\nbw_mhz = 14.9\npeaking_db = 99\n"
    assert parse_figures(text, FIGURES[:3]) == {"zt_dbohm": 99.8, "bw_mhz": 14.9, "peaking_db": 99.0}


@pytest.mark.parametrize("text, message", [
    ("", "figures not printed: zt_dbohm, bw_mhz, peaking_db"),
    ("zt_dbohm = 99.8\nbw_mhz = 14.9\n", "figures not printed: peaking_db"),
    ("zt_dbohm = 99.8\nbw_mhz = \npeaking_db = 0\n", "figures not printed: bw_mhz"),
    ("zt_dbohm = 99.8\nbw_mhz = 14.9\npeaking_db = nan\n", "figure peaking_db is not finite"),
    ("zt_dbohm = 99.8\nbw_mhz = 14.9x\npeaking_db = 0\n", "figure bw_mhz is not a number"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        parse_figures(text, FIGURES[:3])


def test_unreadable_corners_fail(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    for path in (garbled, tmp_path / "none.toml"):
        with pytest.raises(SpiceError, match="no corners can be read"):
            read_corners(path)
