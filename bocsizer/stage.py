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

class Network:
    """Conductances, capacitances, inductances and transconductances between named nodes; '0' is ground.

    The admittance matrix at angular frequency w is G + jwC + K / jw, built for many frequencies at once.
    """

    def __init__(self):
        self.nodes = {}
        self.stamps = {"g": [], "c": [], "k": []}
        self.tables = []

    def index(self, node):
        if node == "0":
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def stamp(self, kind, out_plus, out_minus, in_plus, in_minus, value):
        self.stamps[kind].append((self.index(out_plus), self.index(out_minus),
                                  self.index(in_plus), self.index(in_minus), value))

    def conductance(self, a, b, siemens):
        self.stamp("g", a, b, a, b, siemens)

    def resistor(self, a, b, ohm):
        if ohm <= 0:
            raise ValueError(f"a resistor between {a} and {b} needs a positive value, not {ohm}")
        self.conductance(a, b, 1 / ohm)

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
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for row_plus, row_minus, col_plus, col_minus, value in self.stamps[kind]:
            for row, row_sign in ((row_plus, 1), (row_minus, -1)):
                for col, col_sign in ((col_plus, 1), (col_minus, -1)):
                    if row is not None and col is not None:
                        matrix[row, col] += row_sign * col_sign * value
        return matrix

    def matrices(self, hz):
        """Admittance matrices, one a frequency."""
        w = 2 * np.pi * np.asarray(hz, dtype=float)[:, None, None]
        y = self.part("g") + 1j * w * self.part("c") + self.part("k") / (1j * w)
        for ports, table in self.tables:
            if table.shape[0] != len(hz):
                raise ValueError(f"a port table holds {table.shape[0]} frequencies, not {len(hz)}")
            for i, row in enumerate(ports):
                for j, col in enumerate(ports):
                    y[:, row, col] += table[:, i, j]
        return y

    def reduce(self, ports, hz):
        """Admittance matrices seen at the ports, every other node left free, one a frequency."""
        y = self.matrices(hz)
        keep = [self.nodes[p] for p in ports]
        inner = [k for k in range(len(self.nodes)) if k not in keep]
        a = y[:, keep][:, :, keep]
        if not inner:
            return a
        b = y[:, keep][:, :, inner]
        c = y[:, inner][:, :, keep]
        d = y[:, inner][:, :, inner]
        return a - b @ np.linalg.solve(d, c)

    def solve(self, hz, currents):
        """Node voltages for currents injected at named nodes, one row a frequency."""
        y = self.matrices(hz)
        source = np.zeros(len(self.nodes), dtype=complex)
        for node, amps in currents.items():
            source[self.nodes[node]] += amps
        return np.linalg.solve(y, np.broadcast_to(source, (len(hz), len(self.nodes)))[..., None])[..., 0]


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
