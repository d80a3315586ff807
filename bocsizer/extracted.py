# Extracted unit cell parasitics

import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bocsizer import banks, stage

# Half-circuit nodes of twd_cell, named by the net of each side
HALF_NODES = {
    "base": ("inp", "inn"),
    "emitter": ("ep", "en"),
    "middle": ("mp", "mn"),
    "cascode": ("bp", "bn"),
    "collector": ("outn", "outp"),
}
SIDE_NET = {net: (node, sign) for node, nets in HALF_NODES.items() for net, sign in zip(nets, (1, -1))}
GROUND = "gnd"

# Nets of the drawn emitter side: both emitters, the bank instances' own nets, gnd and the gate lines
EMITTER_GROUPS = ("ep", "en", GROUND)
BANK_PREFIXES = ("xcbp_", "xcbn_", "xrbp_", "xrbn_")
GATE_LINE = re.compile(r"[gr]\d+")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class ExtractedError(Exception):
    pass


@dataclass
class Cell:
    """Elements of one extracted subcircuit: wires, capacitors and kit devices, each by its nets."""
    name: str
    ports: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    derived: dict = field(default_factory=dict, repr=False, compare=False)


@dataclass(frozen=True)
class EmitterNetwork:
    """The drawn emitter side of both halves, element by element on the extracted nets.

    Switches are (drain, source, gate line, width in um); rppd and MIMs are (a, b, w_um, l_um).
    The nets in grounds are the cell's ports that the bench holds at AC ground.
    """
    emitters: tuple
    grounds: frozenset
    resistors: tuple
    capacitors: tuple
    rppd: tuple
    mims: tuple
    switches: tuple


@dataclass(frozen=True)
class Parasitics:
    """What the tool adds to the schematic's half-stage: node capacitances, emitter wiring and the drawn emitter side."""
    capacitances: tuple = ()
    emitter_wiring_dc_ohm: float = 0.0
    emitter_wiring_ac_ohm: float = 0.0
    emitter: EmitterNetwork = None

    def total_ff(self, node):
        """Capacitance at one half-circuit node to every other node, as the differential half sees it."""
        total = 0.0
        for a, b, anti, ff in self.capacitances:
            if node in (a, b):
                total += ff * anti_weight(a, b, anti)
        return total


def anti_weight(a, b, anti):
    """How many times a half-weight capacitance counts at its node in differential mode.

    One between a node and its own mirror, such as inp to inn, is its own mirror image and sees
    twice the node's swing, so its half weight counts four times.
    """
    if not anti:
        return 1
    return 4 if a == b else 2


NONE = Parasitics()


def value(word):
    """A SPICE number, with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise ExtractedError(f"{word} is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale = 1e6
    else:
        scale = SCALE.get(suffix[:1])
        if scale is None:
            raise ExtractedError(f"{word} has an unknown scale")
    try:
        number = float(match.group(1)) * scale
    except ValueError:
        raise ExtractedError(f"{word} is not a number") from None
    if not math.isfinite(number):
        raise ExtractedError(f"{word} is not finite")
    return number


def parameters(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def read_cell(path, name="twd_cell"):
    """The elements of subcircuit name in an extracted netlist, read once while the file stays the same.

    Callers only read the cell; a sizing search asks for the same netlist at every candidate.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path} is missing")
    status = path.stat()
    return _read_cell(str(path.resolve()), status.st_mtime_ns, status.st_size, name)


@functools.lru_cache(maxsize=8)
def _read_cell(where, modified_ns, size, name):
    path = Path(where)

    # Join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    cell = None
    for text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            cell = Cell(name, words[2:])
            continue
        if cell is None:
            continue
        if head == ".ends":
            break
        try:
            if head.startswith("r") and len(words) >= 4:
                cell.resistors.append((words[1], words[2], value(words[3])))
            elif head.startswith("c") and len(words) >= 4:
                cell.capacitors.append((words[1], words[2], value(words[3])))
            elif head.startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                cell.devices.append((nets[-1].lower(), nets[:-1], parameters(words[1:])))
            else:
                raise ExtractedError(f"element {words[0]} is not read")
        except (ExtractedError, IndexError) as error:
            raise ExtractedError(f"{path}: line '{text[:60]}' does not read ({error})") from None
    if cell is None:
        raise ExtractedError(f"{path} holds no subcircuit {name}")
    if not cell.capacitors and not cell.resistors:
        raise ExtractedError(f"{path}: {name} holds no wiring capacitance or resistance")
    return cell


def group(net):
    """The labelled net that a piece of extracted wiring belongs to."""
    return net.split("__")[0]


def capacitances(cell):
    """Wiring capacitances mapped onto the half-circuit, each at half weight since both sides are summed.

    A capacitor between nodes of opposite sides becomes an anti-capacitor: in differential mode its
    far end moves opposite to its near end. Capacitors with both ends on the emitter side belong to
    the emitter network instead.
    """
    totals = {}
    for a, b, farads in cell.capacitors:
        if on_emitter_side(a, cell.ports) and on_emitter_side(b, cell.ports):
            continue
        ends = [SIDE_NET.get(group(a)), SIDE_NET.get(group(b))]
        ends = [end for end in ends if end is not None]
        if not ends:
            continue
        if len(ends) == 1:
            key = (ends[0][0], None, False)
        else:
            (u, su), (v, sv) = sorted(ends)
            key = (u, v, su != sv)
        totals[key] = totals.get(key, 0.0) + farads * 1e15 / 2
    return tuple((u, v, anti, ff) for (u, v, anti), ff in sorted(totals.items(), key=str))


def gate_line(name, ports):
    """Whether a net name is one of the cell's gate line ports, g0 to g15 or r0 to r4."""
    return name in ports and GATE_LINE.fullmatch(name) is not None


def on_emitter_side(net, ports):
    """Whether an extracted net belongs to the emitter network: an emitter, a bank's own net, gnd or a gate line."""
    name = group(net)
    return name in EMITTER_GROUPS or name.startswith(BANK_PREFIXES) or gate_line(name, ports)


def multiplier(params, where):
    count = value(params.get("m", "1"))
    if count <= 0 or count != round(count):
        raise ExtractedError(f"{where} has m={params['m']}")
    return int(count)


def emitter_network(cell):
    """The emitter side of both halves as drawn: its wiring resistors and capacitors, the R bank's rppd,
    the C bank's MIMs and the switches of both banks, each on its own extracted nets."""
    ports = set(cell.ports)
    side = lambda net: on_emitter_side(net, ports)
    resistors = tuple((a, b, ohm) for a, b, ohm in cell.resistors if side(a) and side(b) and 0 < ohm < 1e12)
    capacitors = tuple((a, b, farads * 1e15) for a, b, farads in cell.capacitors if side(a) and side(b))
    rppd, mims, switches, emitters = [], [], [], {}
    for kind, nets, params in cell.devices:
        where = f"{kind} on {' '.join(nets)}"
        if kind == "npn13g2":
            if len(nets) >= 3 and group(nets[1]) in HALF_NODES["base"]:
                emitters[group(nets[1])] = nets[2]
            continue
        # Leave devices that meet the emitter side only at gnd, such as the decoupling MIMs
        if not any(side(net) and group(net) != GROUND for net in nets):
            continue
        try:
            if kind == "rppd" and side(nets[0]) and side(nets[1]):
                for _ in range(multiplier(params, where)):
                    rppd.append((nets[0], nets[1], value(params["w"]) * 1e6, value(params["l"]) * 1e6))
            elif kind == "cap_cmim" and side(nets[0]) and side(nets[1]):
                for _ in range(multiplier(params, where)):
                    mims.append((nets[0], nets[1], value(params["w"]) * 1e6, value(params["l"]) * 1e6))
            elif kind == "sg13_lv_nmos" and side(nets[0]) and side(nets[2]):
                gate = group(nets[1])
                if not gate_line(gate, ports):
                    raise ExtractedError(f"{where} is not switched by a gate line")
                switches.append((nets[0], nets[2], gate, value(params["w"]) * 1e6 * multiplier(params, where)))
            else:
                raise ExtractedError(f"{where} reaches the emitter side but is not a bank device")
        except (KeyError, IndexError):
            raise ExtractedError(f"{where} lacks a net, w or l") from None
    missing = [base for base in HALF_NODES["base"] if base not in emitters]
    if missing:
        raise ExtractedError(f"{cell.name} has no Q2 on base {' '.join(missing)}")
    grounds = frozenset(net for net in ports if net == GROUND or gate_line(net, ports))
    return EmitterNetwork(tuple(emitters[base] for base in HALF_NODES["base"]), grounds, resistors, capacitors,
                          tuple(rppd), tuple(mims), tuple(switches))


def emitter_resistance(cell, design, passives, rcode):
    """Resistance from each Q2 emitter to the gnd port, through the drawn R bank and its wiring.

    Returns the common-mode (both emitters carrying equal current) and the differential figure.
    """
    gates = {f"r{bit}": bool(rcode >> bit & 1) for bit in range(design.rbank.bits)}
    elements = [(a, b, 1 / ohm) for a, b, ohm in cell.resistors if ohm > 0 and ohm < 1e12]
    for kind, nets, params in cell.devices:
        if kind == "rppd":
            ohm = banks.rppd_ohm(value(params["w"]) * 1e6, value(params["l"]) * 1e6) * passives.rppd_scale
            elements.append((nets[0], nets[1], 1 / ohm))
        elif kind == "sg13_lv_nmos":
            drain, gate, source = nets[0], nets[1], nets[2]
            if gates.get(group(gate)):
                on = passives.switch_on_ohm_um / (value(params["w"]) * 1e6)
                elements.append((drain, source, 1 / on))

    # Keep the part joined to the emitters by resistance
    emitters = [HALF_NODES["emitter"][0], HALF_NODES["emitter"][1]]
    joined = {}
    for a, b, _ in elements:
        joined.setdefault(a, set()).add(b)
        joined.setdefault(b, set()).add(a)
    for net in emitters + [GROUND]:
        if net not in joined:
            raise ExtractedError(f"net {net} has no resistive path in {cell.name}")
    reached = stage.reach(emitters, joined.get)
    if GROUND not in reached:
        raise ExtractedError(f"the emitters of {cell.name} reach no gnd port through resistance")

    # Solve with gnd held at zero, a unit current into each emitter in turn
    nodes = sorted(reached - {GROUND})
    index = {net: k for k, net in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, conductance in elements:
        if a not in reached:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                g[index[x], index[x]] += conductance
                if y in index:
                    g[index[x], index[y]] -= conductance
    currents = np.zeros((len(nodes), 2))
    for k, net in enumerate(emitters):
        currents[index[net], k] = 1.0
    try:
        volts = np.linalg.solve(g, currents)
    except np.linalg.LinAlgError:
        raise ExtractedError(f"the resistive network of {cell.name} has a floating part") from None
    own = (volts[index[emitters[0]], 0] + volts[index[emitters[1]], 1]) / 2
    mutual = (volts[index[emitters[0]], 1] + volts[index[emitters[1]], 0]) / 2
    return own + mutual, own - mutual


def parasitics(path, design, passives, rcode, bank_ohm):
    """Parasitics of the extracted cell at one code, with bank_ohm the schematic R bank at the corner."""
    cell = read_cell(path)
    common, differential = emitter_resistance(cell, design, passives, rcode)

    # Derive the wiring and the emitter side once, since read_cell returns the same cell while the file stays the same
    if not cell.derived:
        cell.derived.update(capacitances=capacitances(cell), emitter=emitter_network(cell))
    return Parasitics(cell.derived["capacitances"], common - bank_ohm, differential - bank_ohm, cell.derived["emitter"])
