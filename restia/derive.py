"""Nodal model of the three-inverter amplifier of Negative capacitances in TIA applications, Figure 2.3, in sympy."""
import numpy as np
import sympy as sp

s, C = sp.symbols("s C")
gm = sp.symbols("g_m1:4", positive=True)
g_out = sp.symbols("g_out1:4", positive=True)
c_gs = sp.symbols("C_gs1:4", nonnegative=True)
c_gd = sp.symbols("C_gd1:4", nonnegative=True)
c_dg = sp.symbols("C_dg1:4", nonnegative=True)
c_out = sp.symbols("C_out1:4", nonnegative=True)

# wiring from stage one's output to out, which the thesis's circuit does not have
c_ac = sp.Symbol("C_ac", nonnegative=True)

# the stage symbols in the order of stage_values
PARAMETERS = (*gm, *g_out, *c_gs, *c_gd, *c_dg, *c_out)

# port 1 is in and port 2 is c, with a and b the outputs of stages one and two
NODES = ("in", "a", "b", "c")
PORTS = (0, 3)
INNER = (1, 2)


def nodal_matrix():
    """Admittance matrix M of the amplifier without Rf and Cf, with M v equal to the injected currents."""
    matrix = sp.zeros(4, 4)

    def to_ground(node, admittance):
        matrix[node, node] += admittance

    def capacitor(first, second, capacitance):
        matrix[first, first] += s * capacitance
        matrix[second, second] += s * capacitance
        matrix[first, second] -= s * capacitance
        matrix[second, first] -= s * capacitance

    # an inverting stage sinks gm v_gate at its drain
    def transconductor(gate, drain, transconductance):
        matrix[drain, gate] += transconductance

    # a charge-based model couples the gate row to the drain by C_gd and the drain row
    # to the gate by C_dg. The drain diagonal keeps C_gd, and C_out holds the rest of it.
    def gate_drain(gate, drain, gate_row, drain_row):
        matrix[gate, gate] += s * gate_row
        matrix[gate, drain] -= s * gate_row
        matrix[drain, drain] += s * gate_row
        matrix[drain, gate] -= s * drain_row

    # stage outputs with their loads; stage one's gate-source capacitance sits at
    # the input and belongs to the source, as in the thesis's Y11A
    to_ground(1, g_out[0] + s * (c_out[0] + c_gs[1]))
    to_ground(2, g_out[1] + s * (c_out[1] + c_gs[2]))
    to_ground(3, g_out[2] + s * c_out[2])

    for stage, (gate, drain) in enumerate(((0, 1), (1, 2), (2, 3))):
        transconductor(gate, drain, gm[stage])
        gate_drain(gate, drain, c_gd[stage], c_dg[stage])

    capacitor(0, 2, C)
    capacitor(1, 3, c_ac)
    return matrix


def two_port():
    """Y11, Y12, Y21 and Y22 as a 2x2 matrix, with the inner nodes a and b eliminated."""
    matrix = nodal_matrix()
    ports = matrix.extract(PORTS, PORTS)
    across = matrix.extract(PORTS, INNER)
    back = matrix.extract(INNER, PORTS)
    inner = matrix.extract(INNER, INNER)
    reduced = ports - across * inner.inv() * back
    return reduced.applyfunc(sp.cancel)


def open_loop_gains():
    """A_v1, A_v2, A_v3 and A_v with port 2 open and v_in = 1."""
    matrix = nodal_matrix()
    rest = matrix.extract(INNER + (3,), INNER + (3,))
    drive = -matrix.extract(INNER + (3,), (0,))

    # Cramer's rule keeps every node voltage a ratio of two polynomials, which is far
    # quicker than solving and cancelling the rational expressions
    def replaced(column):
        result = rest.copy()
        result[:, column] = drive
        return sp.expand(result.det())

    determinant = sp.expand(rest.det())
    a, b, c = (replaced(column) for column in range(3))
    return a / determinant, b / a, c / b, c / determinant


def stage_values(stages):
    """Numbers for PARAMETERS from three Stages, with c_gd in place of a c_dg that is None."""
    names = ("gm", "g_out", "c_gs", "c_gd", "drain_coupling", "c_out")
    return [getattr(stage, name) for name in names for stage in stages]


def numeric(expression):
    """numpy function f(s, stages, c, c_ac=0) of an expression or a 2x2 matrix in the symbols above."""
    arguments = (s, C, c_ac, *PARAMETERS)
    if isinstance(expression, sp.MatrixBase):
        entries = [sp.lambdify(arguments, entry, "numpy") for entry in expression]
    else:
        entries = [sp.lambdify(arguments, expression, "numpy")]

    def evaluate(frequency, stages, c, coupling=0.0):
        frequency = np.asarray(frequency, dtype=complex)
        values = stage_values(stages)
        results = [np.broadcast_to(entry(frequency, c, coupling, *values), frequency.shape).astype(complex)
                   for entry in entries]
        if len(results) == 1:
            return results[0]
        return np.stack(results, axis=-1).reshape(frequency.shape + (2, 2))
    return evaluate
