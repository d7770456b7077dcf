"""Operating point of the three inverter stages from the gm/ID tables, and their small-signal values."""
import dataclasses
import math
import re

from restia import gmid
from restia.sizes import Inverter  # noqa: F401  the stage record, kept here for older callers
from restia.spice import kit_root
from restia.twoport import Stage

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# bisections halve the bracket this many times, far below a microvolt
HALVINGS = 60

# cmim sidewall capacitance of the kit's cmim_core model, F per um of perimeter
CMIM_SIDEWALL = 40e-18


class BiasError(Exception):
    pass


def cmim(w, l, corner="typ"):
    """Capacitance of a cap_cmim of w x l um at a cornerCAP.lib corner, in F."""
    if not (w > 0 and l > 0):
        raise BiasError(f"cmim of {w} x {l} um: both sides must be positive")
    library = kit_root() / "libs.tech/ngspice/models/cornerCAP.lib"
    try:
        text = library.read_text()
    except OSError as error:
        raise BiasError(f"{library}: cannot be read ({error})")
    section = re.search(rf"^\.LIB cap_{re.escape(corner)}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise BiasError(f"{library} has no section cap_{corner}")
    match = re.search(r"^\.param cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", section.group(1), re.MULTILINE)
    if not match:
        raise BiasError(f"{library}: cap_{corner} gives no cap_carea")
    try:
        area = math.prod(float(factor) for factor in match.group(1).split("*"))
    except ValueError:
        raise BiasError(f"{library}: cap_{corner} gives cap_carea as {match.group(1)!r}")
    return area * w * l + CMIM_SIDEWALL * 2 * (w + l)


class Corner:
    """Tables of both devices at one MOS corner and temperature, with the table's drain window."""

    def __init__(self, process, temp, vdd, folder=gmid.TABLES):
        if not vdd > 0:
            raise BiasError(f"vdd is {vdd!r}, not a positive voltage")
        self.process = process
        self.temp = temp
        self.vdd = vdd
        try:
            self.tables = {device: gmid.load(device, process, folder) for device in (NMOS, PMOS)}
        except gmid.TableError as error:
            raise BiasError(str(error))
        windows = [(min(table.drain_voltages), max(table.drain_voltages)) for table in self.tables.values()]
        self.low = max(low for low, _ in windows)
        self.high = min(high for _, high in windows)
        if not self.low < vdd - self.low:
            raise BiasError(f"vdd of {vdd} V leaves no drain window in the tables ({self.low} to {self.high} V)")

    def value(self, device, column, width, fingers, l, vgs, vds):
        """A column of fingers of one width, the table's value per um at that finger count times the total
        width."""
        try:
            unit = self.tables[device].value(column, l=l, w=width, vds=vds, temp=self.temp, vgs=vgs,
                                             fingers=fingers)
        except gmid.TableError as error:
            raise BiasError(f"{device} at VGS {vgs:.4f} V, VDS {vds:.4f} V: {error}")
        return unit * width * fingers

    def window(self):
        """Outputs for which every device of a stage stays inside the tables' drain voltages."""
        return max(self.low, self.vdd - self.high), min(self.high, self.vdd - self.low)


def _current(corner, stage, vin, vout):
    """Current into the output node: pmos and diode pull up, nmos pulls down."""
    vdd, count, l = corner.vdd, stage.fingers, stage.l
    up = corner.value(PMOS, "id", stage.pmos_w, count, l, vdd - vin, vdd - vout)
    up += corner.value(PMOS, "id", stage.diode_w, count, l, vdd - vout, vdd - vout)
    down = corner.value(NMOS, "id", stage.nmos_w, count, l, vin, vout)
    return up - down


def output(corner, stage, vin):
    """DC output of a stage for an input, clamped to the tables' window where the stage saturates."""
    low, high = corner.window()
    if _current(corner, stage, vin, low) <= 0:
        return low
    if _current(corner, stage, vin, high) >= 0:
        return high
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if _current(corner, stage, vin, middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chain(corner, stages, vin):
    nodes = [vin]
    for stage in stages:
        nodes.append(output(corner, stage, nodes[-1]))
    return nodes


def closed_loop(corner, stages):
    """Node voltages [in, n1, n2, out] with out tied to in through the feedback resistor in the dark."""
    if len(stages) != 3:
        raise BiasError(f"three stages are expected, got {len(stages)}")
    low, high = corner.window()

    # three inverting stages: out - in falls as in rises
    def excess(vin):
        return chain(corner, stages, vin)[-1] - vin

    if not excess(low) > 0 > excess(high):
        raise BiasError(f"out = in has no solution for in between {low} and {high} V")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    nodes = chain(corner, stages, (low + high) / 2)
    window = corner.window()
    for name, voltage in zip(("n1", "n2", "out"), nodes[1:]):
        if not window[0] < voltage < window[1]:
            raise BiasError(f"{name} sits at {voltage:.3f} V, at the edge of the tables' window {window}")
    return nodes


def small_signal(corner, stage, vin, vout):
    """The stage's Stage at its operating point.

    PSP's capacitances are not reciprocal: the gate row couples to the drain by cgd and the drain row
    to the gate by cdg, and the drain's own is cdd with the junction cdb beside it. A device's gate
    to ground is cgg - cgd, since source and bulk are both at an ac ground. The diode's gate and drain
    share the output, so it adds cgg - cgd + cdd - cdg + cdb there.
    """
    vdd = corner.vdd
    common = dict(fingers=stage.fingers, l=stage.l)
    nmos = dict(device=NMOS, width=stage.nmos_w, vgs=vin, vds=vout, **common)
    pmos = dict(device=PMOS, width=stage.pmos_w, vgs=vdd - vin, vds=vdd - vout, **common)
    diode = dict(device=PMOS, width=stage.diode_w, vgs=vdd - vout, vds=vdd - vout, **common)

    def both(column):
        return corner.value(column=column, **nmos) + corner.value(column=column, **pmos)

    def of_diode(column):
        return corner.value(column=column, **diode)

    c_gd = both("cgd")
    drain = both("cdd") + both("cdb")
    drain += of_diode("cgg") - of_diode("cgd") + of_diode("cdd") - of_diode("cdg") + of_diode("cdb")
    return Stage(gm=both("gm"),
                 g_out=both("gds") + of_diode("gm") + of_diode("gds"),
                 c_gs=both("cgg") - c_gd,
                 c_gd=c_gd,
                 c_dg=both("cdg"),
                 c_out=drain - c_gd)


def drain_noise(corner, stage, vin, vout):
    """Thermal and 1 Hz flicker drain noise of a stage into its output, in A^2/Hz, nmos, pmos and diode summed."""
    vdd = corner.vdd
    common = dict(fingers=stage.fingers, l=stage.l)
    devices = (dict(device=NMOS, width=stage.nmos_w, vgs=vin, vds=vout, **common),
               dict(device=PMOS, width=stage.pmos_w, vgs=vdd - vin, vds=vdd - vout, **common),
               dict(device=PMOS, width=stage.diode_w, vgs=vdd - vout, vds=vdd - vout, **common))
    thermal = sum(corner.value(column="sid", **device) for device in devices)
    flicker = sum(corner.value(column="sfl", **device) for device in devices)
    return thermal, flicker


def amplifier(corner, stages, load=0.0):
    """Node voltages and the three Stages at the closed-loop operating point; load adds to the output."""
    nodes = closed_loop(corner, stages)
    values = [small_signal(corner, stage, vin, vout) for stage, vin, vout in zip(stages, nodes, nodes[1:])]
    values[-1] = dataclasses.replace(values[-1], c_out=values[-1].c_out + load)
    return nodes, values
