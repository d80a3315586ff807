# Unit cell small-signal model

import math

import numpy as np


def omega(hz):
    return 2 * math.pi * hz


# Thesis equations, in ohms, siemens, farads and radians a second

def plain_input_capacitance(cpi, rb, w):
    """Input capacitance of a common-emitter stage (3.1-6)."""
    return cpi / (1 + (w * cpi * rb) ** 2)


def plain_input_conductance(cpi, rb, w):
    """Input conductance of a common-emitter stage (3.1-7)."""
    return w**2 * cpi**2 * rb / (1 + (w * cpi * rb) ** 2)


def degenerated_cpi(cpi, gm, re):
    return cpi / (1 + gm * re)


def degenerated_input_capacitance(cpi, gm, rb, re, w):
    """Input capacitance of a degenerated stage (3.1-8 as corrected: rb + RE multiplies the frequency term)."""
    c = degenerated_cpi(cpi, gm, re)
    return c / (1 + (w * c * (rb + re)) ** 2)


def degenerated_input_conductance(cpi, gm, rb, re, w):
    """Input conductance of a degenerated stage (3.1-9 as corrected)."""
    c = degenerated_cpi(cpi, gm, re)
    return w**2 * c**2 * (rb + re) / (1 + (w * c * (rb + re)) ** 2)


def gm_pole(cpi, gm, rb, re):
    """Pole of the degenerated stage's transconductance, in radians a second (3.1-11)."""
    return (1 + gm * re) / ((rb + re) * cpi)


def degenerated_gm(gm, cpi, rb, re, w):
    """Transconductance of the resistively degenerated stage with its pole (3.1-10)."""
    return gm / ((1 + gm * re) * (1 + 1j * w / gm_pole(cpi, gm, rb, re)))


def degeneration_zero(re, ce):
    """Zero of the RC degeneration, in radians a second."""
    return 1 / (re * ce)


def rc_degenerated_gm(gm, cpi, rb, re, ce, w):
    """Transconductance of the RC-degenerated stage (3.1-12)."""
    zero = 1 + 1j * w * re * ce
    return gm * zero / ((1 + 1j * w * rb * cpi) * zero + (gm + 1j * w * cpi) * re)


# Nodal networks

# Frequency of the real shift at which the modal form factors G + sC. Any positive value serves;
# one inside the band keeps both parts of the sum on a like scale.
MODAL_SHIFT_HZ = 50e9

# Share of a node's own entry below which its row sum reads as no path to ground
GROUND_TOLERANCE = 1e-9

# Kinds of stamp that the admittance matrix takes
MATRIX_KINDS = ("g", "c", "k")


class Network:
    """Conductances, capacitances, inductances and transconductances between named nodes; '0' is ground.

    The admittance matrix at angular frequency w is G + jwC + K / jw, built for many frequencies at once.
    Conductances stamped under a kind of their own stay out of G until a weight brings them in.
    """

    def __init__(self):
        self.nodes = {}
        self.stamps = {kind: [] for kind in MATRIX_KINDS}
        self.tables = []
        self.built = {}

    def index(self, node):
        if node == "0":
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def stamp(self, kind, out_plus, out_minus, in_plus, in_minus, value):
        self.built.clear()
        self.stamps.setdefault(kind, []).append((self.index(out_plus), self.index(out_minus),
                                                 self.index(in_plus), self.index(in_minus), value))

    def conductance(self, a, b, siemens, kind="g"):
        self.stamp(kind, a, b, a, b, siemens)

    def resistor(self, a, b, ohm, kind="g"):
        if ohm <= 0:
            raise ValueError(f"a resistor between {a} and {b} needs a positive value, not {ohm}")
        self.conductance(a, b, 1 / ohm, kind)

    def capacitor(self, a, b, ff):
        self.stamp("c", a, b, a, b, ff * 1e-15)

    def inductor(self, a, b, ph):
        if ph <= 0:
            raise ValueError(f"an inductor between {a} and {b} needs a positive value, not {ph}")
        self.stamp("k", a, b, a, b, 1 / (ph * 1e-12))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, siemens):
        """A current siemens * v(in_plus, in_minus) flowing from out_plus through the source to out_minus."""
        self.stamp("g", out_plus, out_minus, in_plus, in_minus, siemens)

    def transcapacitance(self, out_plus, out_minus, in_plus, in_minus, ff):
        """A current jw * ff * v(in_plus, in_minus) from out_plus to out_minus."""
        self.stamp("c", out_plus, out_minus, in_plus, in_minus, ff * 1e-15)

    def two_port(self, a, b, y):
        """A two-port between nodes a and b and ground, given as admittance matrices, one a frequency."""
        self.table([a, b], y)

    def table(self, nodes, y):
        """An N-port between the nodes and ground, given as admittance matrices, one a frequency."""
        y = np.asarray(y)
        if y.ndim != 3 or y.shape[1:] != (len(nodes), len(nodes)):
            raise ValueError(f"a table of {len(nodes)} ports needs matrices of that size, not {y.shape[1:]}")
        self.tables.append((tuple(self.index(node) for node in nodes), y))

    def part(self, kind):
        """The matrix of one kind of stamp, built once until the next stamp."""
        size = len(self.nodes)
        if (kind, size) in self.built:
            return self.built[(kind, size)]
        matrix = np.zeros((size, size))
        for row_plus, row_minus, col_plus, col_minus, value in self.stamps.get(kind, ()):
            for row, row_sign in ((row_plus, 1), (row_minus, -1)):
                for col, col_sign in ((col_plus, 1), (col_minus, -1)):
                    if row is not None and col is not None:
                        matrix[row, col] += row_sign * col_sign * value
        matrix.setflags(write=False)
        self.built[(kind, size)] = matrix
        return matrix

    def conductances(self, weights=None):
        """G, with the conductances of each other kind times its weight, where weights maps kinds to factors."""
        weights = weights or {}
        unweighted = [kind for kind, stamps in self.stamps.items() if stamps and kind not in MATRIX_KINDS + tuple(weights)]
        if unweighted:
            raise ValueError(f"conductances of kind {', '.join(unweighted)} have no weight")
        return self.part("g") + sum(factor * self.part(kind) for kind, factor in weights.items())

    def matrices(self, hz, weights=None):
        """Admittance matrices, one a frequency."""
        w = 2 * np.pi * np.asarray(hz, dtype=float)[:, None, None]
        y = self.conductances(weights) + 1j * w * self.part("c") + self.part("k") / (1j * w)
        for ports, table in self.tables:
            if table.shape[0] != len(hz):
                raise ValueError(f"a port table holds {table.shape[0]} frequencies, not {len(hz)}")
            for i, row in enumerate(ports):
                for j, col in enumerate(ports):
                    y[:, row, col] += table[:, i, j]
        return y

    def reduce(self, ports, hz, weights=None):
        """Admittance matrices seen at the ports, every other node left free, one a frequency."""
        y = self.matrices(hz, weights)
        keep = [self.nodes[p] for p in ports]
        inner = [k for k in range(len(self.nodes)) if k not in keep]
        a = y[:, keep][:, :, keep]
        if not inner:
            return a
        b = y[:, keep][:, :, inner]
        c = y[:, inner][:, :, keep]
        d = y[:, inner][:, :, inner]
        return a - b @ np.linalg.solve(d, c)

    def modes(self, ports, weights=None, shift_hz=MODAL_SHIFT_HZ):
        """The admittance at the ports of a network of conductances and capacitances, in modal form.

        weights maps a kind of stamp to the factor that its conductances take in G.
        """
        if self.stamps["k"] or self.tables:
            raise ValueError("only conductances and capacitances have a modal form")
        return Modes(self.conductances(weights), self.part("c"), [self.nodes[p] for p in ports], list(self.nodes),
                     shift_hz)

    def solve(self, hz, currents):
        """Node voltages for currents injected at named nodes, one row a frequency."""
        y = self.matrices(hz)
        source = np.zeros(len(self.nodes), dtype=complex)
        for node, amps in currents.items():
            source[self.nodes[node]] += amps
        return np.linalg.solve(y, np.broadcast_to(source, (len(hz), len(self.nodes)))[..., None])[..., 0]


class Modes:
    """The admittance at the ports of a reciprocal network of conductances and capacitances, G + sC.

    A direct reduction solves the inner nodes once a frequency. Here one Cholesky factor of the inner
    block at a real shift, A = G + s0 C = L L^T, and one eigendecomposition L^-1 C L^-T = Q diag(lam) Q^T
    serve every frequency, since the inner block at s is then L Q (I + (s - s0) diag(lam)) Q^T L^T.
    """

    def __init__(self, g, c, ports, names, shift_hz=MODAL_SHIFT_HZ):
        g, c = np.asarray(g, dtype=float), np.asarray(c, dtype=float)
        for what, matrix in (("conductance", g), ("capacitance", c)):
            if np.abs(matrix - matrix.T).max(initial=0) > 1e-12 * np.abs(matrix).max(initial=0):
                raise ValueError(f"the {what} matrix is not symmetric, so the network is not reciprocal")
        floating = unreached(g, c, ports)
        if floating:
            shown = ", ".join(names[k] for k in floating[:5])
            raise ValueError(f"{len(floating)} nodes reach neither a port nor ground, such as {shown}")
        self.shift = 2 * np.pi * shift_hz

        # Condense the inner nodes without capacitance first. Their rows of G + sC do not depend on s,
        # so one solve of G removes them exactly, and on the drawn emitter side they are a third or more.
        held = set(ports)
        resistive = [k for k in range(len(g)) if k not in held and not c[k].any()]
        if resistive:
            rest = sorted(set(range(len(g))) - set(resistive))
            g = g[np.ix_(rest, rest)] - g[np.ix_(rest, resistive)] @ np.linalg.solve(
                g[np.ix_(resistive, resistive)], g[np.ix_(resistive, rest)])
            c = c[np.ix_(rest, rest)]
            ports = [rest.index(k) for k in ports]
        held = set(ports)
        inner = [k for k in range(len(g)) if k not in held]
        self.port_g = g[np.ix_(ports, ports)]
        self.port_c = c[np.ix_(ports, ports)]
        self.values = np.zeros(len(inner))
        self.conductive = np.zeros((len(inner), len(ports)))
        self.capacitive = np.zeros((len(inner), len(ports)))
        if not inner:
            return

        # Factor the shifted inner block and diagonalise the capacitance in its metric
        try:
            lower = np.linalg.cholesky(g[np.ix_(inner, inner)] + self.shift * c[np.ix_(inner, inner)])
        except np.linalg.LinAlgError:
            raise ValueError("the inner nodes' matrix is not positive definite, so an element is negative") from None
        inverse = np.linalg.inv(lower)
        scaled = inverse @ c[np.ix_(inner, inner)] @ inverse.T
        self.values, vectors = np.linalg.eigh((scaled + scaled.T) / 2)

        # Carry the ports' coupling into the modes
        self.conductive = vectors.T @ (inverse @ g[np.ix_(inner, ports)])
        self.capacitive = vectors.T @ (inverse @ c[np.ix_(inner, ports)])

    def admittance(self, hz):
        """Admittance matrices at the ports, one a frequency."""
        s = 2j * np.pi * np.asarray(hz, dtype=float)
        coupling = self.conductive + s[:, None, None] * self.capacitive
        weights = 1 / (1 + (s[:, None] - self.shift) * self.values)
        inner = np.einsum("fmp,fm,fmq->fpq", coupling, weights, coupling)
        return self.port_g + s[:, None, None] * self.port_c - inner


def unreached(g, c, held):
    """Indexes of the nodes that no chain of conductances and capacitances joins to a held node or to ground."""
    size = len(g)
    links = (g != 0) | (c != 0)
    np.fill_diagonal(links, False)
    grounded = set(held)
    for matrix in (g, c):
        sums = np.abs(matrix.sum(axis=1))
        grounded.update(np.flatnonzero(sums > GROUND_TOLERANCE * np.abs(np.diag(matrix))).tolist())
    reached = reach(grounded, lambda node: np.flatnonzero(links[node]).tolist())
    return [k for k in range(size) if k not in reached]


def reach(start, neighbours):
    """Every node that a chain of links joins to one of start, start included."""
    reached, frontier = set(start), list(start)
    while frontier:
        for other in neighbours(frontier.pop()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    return reached


def npn_elements(network, device, collector, base, emitter, name):
    """The hybrid-pi of one npn13G2 with its series resistances and its substrate network to ground."""
    bx, bi, ei, ci, cx, sub = (f"{name}_{k}" for k in ("bx", "bi", "ei", "ci", "cx", "sub"))
    network.resistor(base, bx, device.rbx_ohm)
    network.resistor(bx, bi, device.rbi_ohm)
    network.conductance(bi, ei, device.gpi_s)
    network.capacitor(bi, ei, device.cbe_ff)
    network.capacitor(bx, ei, device.cbex_ff)
    network.conductance(bi, ci, device.gmu_s)
    network.capacitor(bi, ci, device.cbc_ff)
    network.capacitor(bx, cx, device.cbcx_ff + device.cbep_ff)
    network.capacitor(base, emitter, device.cbeo_ff)
    network.capacitor(base, collector, device.cbco_ff)
    network.resistor(ei, emitter, device.re_ohm)
    network.resistor(ci, cx, device.rci_ohm)
    network.resistor(cx, collector, device.rcx_ohm)
    network.transconductance(ci, ei, bi, ei, device.gm_s)
    network.transconductance(ci, ei, bi, ci, device.go_s)
    network.capacitor(cx, sub, device.ccs_ff)
    network.resistor(sub, "0", device.rsub_ohm)
    network.capacitor(sub, "0", device.csub_ff)
