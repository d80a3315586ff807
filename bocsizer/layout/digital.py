# Digital cell layout

import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from bocsizer import logic
from bocsizer.layout.kit import GRID, Canvas, snap

# Layers that kit.LAYERS leaves out
WELL_LAYERS = {"NWell": (31, 0), "pSD": (14, 0)}

# Device rows of the PCells at l = 0.13 um
LENGTH = 0.13
FINGER_PITCH = 0.51
STRIP_X = 0.15
GATE_X = 0.405
STRIP_HALF = 0.08
GATE_HALF = 0.065

# Cell frame, bottom to top
GND_RAIL = 0.6
PTAP_Y = 0.12
PTAP_L = 0.36
NMOS_BOTTOM = 0.9
GATE_ROWS = {"lower": 0.31, "upper": 0.81}
PMOS_GAP = 1.12
VIA_ROW = 0.25
IMPLANT = 0.3
WELL_ENCLOSURE = 0.31
RAIL_SPACE = 0.25
NTAP_Y = 0.1
NTAP_L = 0.6
NTAP_WELL = 0.24
VDDD_RAIL = 0.8
TOP_MARGIN = 0.2

# Contacts, vias and wires
CONT_HALF = 0.08
POLY_PAD = 0.15
GATE_WIRE_HALF = 0.13
STRIP_PAD = (0.105, 0.145)
VIA_HALF = 0.095
VIA_REACH = 0.145
WIRE_HALF = 0.1
M1_SPACE = 0.18
METAL_SPACE = 0.21
STRIP_OVERLAP = 0.05

# Clearances kept to a cell's edge, half the space to a neighbour
ACTIV_EDGE = 0.105
LOWER_EDGE = 0.09
COLUMN_EDGE = 0.26

# Routing channel of composite cells
TRACK_PITCH = 0.44
TRACK_MARGIN = 0.22
TRACK_SPACE = 0.22
TRACK_MIN_LENGTH = 0.72
LABEL_INSET = 0.1

TIE_WIDTH = 0.6


class LayoutError(ValueError):
    pass


def grid_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def grid_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


@dataclass(frozen=True)
class Frame:
    """Heights shared by every cell of one library, so that rails, wells and taps join on abutment."""
    nmos_w: float
    pmos_w: float

    @property
    def nmos_top(self):
        return NMOS_BOTTOM + self.nmos_w

    @property
    def pmos_bottom(self):
        return self.nmos_top + PMOS_GAP

    def gate_row(self, row):
        return self.nmos_top + GATE_ROWS[row]

    @property
    def via_rows(self):
        return {"nmos": self.nmos_top - VIA_ROW, "pmos": self.pmos_bottom + VIA_ROW,
                "lower": self.gate_row("lower"), "upper": self.gate_row("upper")}

    @property
    def implant(self):
        return self.pmos_bottom - IMPLANT, self.pmos_bottom + self.pmos_w + IMPLANT

    @property
    def vddd_rail(self):
        bottom = self.pmos_bottom + self.pmos_w + RAIL_SPACE
        return bottom, bottom + VDDD_RAIL

    @property
    def well(self):
        return self.pmos_bottom - WELL_ENCLOSURE, self.vddd_rail[0] + NTAP_Y + NTAP_L + NTAP_WELL

    @property
    def height(self):
        return snap(self.vddd_rail[1] + TOP_MARGIN)


def frame_of(library):
    """The frame that fits the widest finger of each kind in the whole library.

    Sizing by the library rather than by the cells one top uses keeps the rails of twd_scan and twd_decoder
    at the same heights, so that the two can abut.
    """
    widths = {logic.NMOS: [], logic.PMOS: []}
    for cell in library.cells.values():
        for t in cell.transistors:
            widths[t.model].append(t.w_um / t.fingers)
    if not widths[logic.NMOS] or not widths[logic.PMOS]:
        raise LayoutError("the library holds no nmos or no pmos to size its rows by")
    return Frame(max(widths[logic.NMOS]), max(widths[logic.PMOS]))


# Device rows

@dataclass(frozen=True)
class Finger:
    left: str
    gate: str
    right: str
    w_um: float

    def flipped(self):
        return Finger(self.right, self.gate, self.left, self.w_um)


@dataclass(frozen=True)
class Row:
    """One multi-finger PCell: the net of each strip, left to right, and of each gate between them."""
    model: str
    strips: tuple
    gates: tuple
    finger_w: float

    @property
    def fingers(self):
        return len(self.gates)

    def reversed(self):
        return Row(self.model, self.strips[::-1], self.gates[::-1], self.finger_w)


def fingers_of(transistors):
    found = []
    for t in transistors:
        if abs(t.l_um - LENGTH) > 1e-9:
            raise LayoutError(f"{t.name} has l = {t.l_um} um, and the rows are drawn for {LENGTH} um")
        found += [Finger(t.drain, t.gate, t.source, t.w_um / t.fingers)] * t.fingers
    return found


def chain(model, fingers, starts):
    """Order and turn fingers so that neighbours share a diffusion net, as one PCell draws them."""
    widths = {round(f.w_um, 6) for f in fingers}
    if len(widths) != 1:
        raise LayoutError(f"{model} fingers of unequal widths {sorted(widths)} cannot share one device")

    def extend(strips, gates, left):
        if not left:
            return strips, gates
        tried = set()
        for k, finger in enumerate(left):
            for turned in (finger, finger.flipped()):
                if turned.left != strips[-1] or turned in tried:
                    continue
                tried.add(turned)
                found = extend(strips + [turned.right], gates + [turned.gate], left[:k] + left[k + 1:])
                if found:
                    return found
        return None

    nets = {n for f in fingers for n in (f.left, f.right)}
    for start in [n for n in starts if n in nets] + sorted(nets - set(starts)):
        found = extend([start], [], fingers)
        if found:
            return Row(model, tuple(found[0]), tuple(found[1]), fingers[0].w_um)
    raise LayoutError(f"the {model} fingers form no chain of shared diffusions")


def rows_of(cell):
    """The nmos and pmos rows of a cell, the pmos row turned to line up as many gates as it can."""
    starts = list(logic.SUPPLIES) + [p for p in cell.ports if p not in logic.SUPPLIES]
    rows = {}
    for model in (logic.NMOS, logic.PMOS):
        transistors = [t for t in cell.transistors if t.model == model]
        if not transistors:
            raise LayoutError(f"{cell.name} has no {model}")
        rows[model] = chain(model, fingers_of(transistors), starts)
    nmos, pmos = rows[logic.NMOS], rows[logic.PMOS]

    def shared(row):
        return sum(a == b for a, b in zip(nmos.gates, row.gates))

    return nmos, max((pmos, pmos.reversed()), key=shared)


# Columns and gate contacts of a row cell

def strip_x(k):
    return STRIP_X + FINGER_PITCH * k


def gate_x(f):
    return GATE_X + FINGER_PITCH * f


@dataclass(frozen=True)
class GateNet:
    """A gate net's fingers, and the gap rows its poly may be contacted in."""
    net: str
    fingers: tuple
    rows: tuple
    through: bool


@dataclass
class Plan:
    nmos: Row
    pmos: Row
    columns: dict
    bottoms: dict
    bars: list
    contacts: dict
    gates: dict
    left: float
    right: float

    @property
    def width(self):
        return self.right - self.left


def contiguous(indices):
    return sorted(indices) == list(range(min(indices), max(indices) + 1))


def nets_of(cell, nmos, pmos):
    """Diffusion strips and gates of each signal net, checked against what the rows can wire."""
    ports = [p for p in cell.ports if p not in logic.SUPPLIES]
    diffusion = {}
    for side, (row, rail) in enumerate(((nmos, "gnd"), (pmos, "vddd"))):
        for k, net in enumerate(row.strips):
            if net == rail:
                continue
            if net in logic.SUPPLIES:
                raise LayoutError(f"a {row.model} strip of {cell.name} is on {net}, away from its rail")
            diffusion.setdefault(net, ([], []))[side].append(k)

    gates = {}
    for net in dict.fromkeys(nmos.gates + pmos.gates):
        if net in logic.SUPPLIES:
            raise LayoutError(f"a gate of {cell.name} is tied to {net}")
        lower = tuple(f for f, g in enumerate(nmos.gates) if g == net)
        upper = tuple(f for f, g in enumerate(pmos.gates) if g == net)
        if lower and upper and lower != upper:
            raise LayoutError(f"the nmos and pmos gates of {net} in {cell.name} do not line up")
        if not contiguous(lower or upper):
            raise LayoutError(f"the gates of {net} in {cell.name} are not side by side")
        rows = tuple(row for row, here in (("lower", lower), ("upper", upper)) if here)
        gates[net] = GateNet(net, lower or upper, rows, bool(lower and upper))

    both = set(diffusion) & set(gates)
    if both:
        raise LayoutError(f"{cell.name} joins a gate to a diffusion on {', '.join(sorted(both))}")
    for port in ports:
        if port not in diffusion and port not in gates:
            raise LayoutError(f"port {port} of {cell.name} reaches no transistor")
    for net in gates:
        if net not in ports:
            raise LayoutError(f"gate net {net} of {cell.name} is driven by nothing")
    return ports, diffusion, gates


def evaluate(nmos, pmos, diffusion, gates, columns, rows):
    """The plan for one choice of columns and contact rows, or None where two wires would collide."""
    if len(set(columns.values())) != len(columns):
        return None

    # Collect the bars joining each diffusion net's strips in a row, and where its column starts
    bars, bottoms = [], {}
    for net, (n, p) in diffusion.items():
        own = [columns[net]] if net in columns else []
        for row, strips in (("nmos", n), ("pmos", p)):
            if strips and max(strips + own) > min(strips + own):
                bars.append((row, net, min(strips + own), max(strips + own)))
        if net in columns:
            bottoms[net] = "nmos" if n else "pmos"

    # Keep bars clear of each other and of other nets' columns crossing their row
    for (row_a, _, lo_a, hi_a), (row_b, _, lo_b, hi_b) in itertools.combinations(bars, 2):
        if row_a == row_b and lo_b <= hi_a and lo_a <= hi_b:
            return None
    for row, net, lo, hi in bars:
        for other, k in columns.items():
            if other != net and lo <= k <= hi and (row == "pmos" or bottoms.get(other) == "nmos"):
                return None

    # Wire each gate net's contact to its column on Metal1 in its row
    contacts, wires = {}, {}
    for net, g in gates.items():
        x = strip_x(columns[net])
        finger = min(g.fingers, key=lambda f: (abs(gate_x(f) - x), f))
        contacts[net] = (rows[net], finger)
        bottoms[net] = rows[net]
        wires[net] = (rows[net], min(x, gate_x(finger)) - VIA_REACH, max(x, gate_x(finger)) + VIA_REACH)
    for (row_a, lo_a, hi_a), (row_b, lo_b, hi_b) in itertools.combinations(wires.values(), 2):
        if row_a == row_b and lo_b < hi_a + M1_SPACE and lo_a < hi_b + M1_SPACE:
            return None

    # Keep each poly bar off the other nets' gates in its row
    occupied = {(row, f): g.net for g in gates.values() for f in g.fingers for row in g.rows}
    for net, (row, _) in contacts.items():
        fingers = gates[net].fingers
        if any(occupied.get((row, f), net) != net for f in range(min(fingers), max(fingers) + 1)):
            return None

    # Measure the cell from its devices, columns and wires
    devices = max(nmos.fingers, pmos.fingers) * FINGER_PITCH + 2 * STRIP_X
    left = min([-ACTIV_EDGE] + [strip_x(k) - COLUMN_EDGE for k in columns.values()]
               + [lo - LOWER_EDGE for _, lo, _ in wires.values()])
    right = max([devices + ACTIV_EDGE] + [strip_x(k) + COLUMN_EDGE for k in columns.values()]
                + [hi + LOWER_EDGE for _, _, hi in wires.values()])
    return Plan(nmos, pmos, {net: strip_x(k) for net, k in columns.items()}, bottoms,
                [(row, net, strip_x(lo), strip_x(hi)) for row, net, lo, hi in bars], contacts, gates,
                grid_down(left), grid_up(right))


def wire_length(plan):
    total = sum(hi - lo for _, _, lo, hi in plan.bars)
    return total + sum(abs(plan.columns[net] - gate_x(finger)) for net, (_, finger) in plan.contacts.items())


def plan_cell(cell):
    """The narrowest placement of one Metal2 column a port, with the least wire among equals."""
    nmos, pmos = rows_of(cell)
    ports, diffusion, gates = nets_of(cell, nmos, pmos)
    strips = max(nmos.fingers, pmos.fingers) + 1

    # List each net's choices: diffusion columns over its own strips, gate columns anywhere
    choices = []
    for net, (n, p) in sorted(diffusion.items()):
        if net in ports or (n and p):
            choices.append([(net, k, None) for k in dict.fromkeys(p + n)])
    for net, g in sorted(gates.items()):
        choices.append([(net, k, row) for row in g.rows for k in range(-1, strips + 1)])

    best, best_key = None, None
    for picked in itertools.product(*choices):
        columns = {net: k for net, k, _ in picked}
        rows = {net: row for net, _, row in picked if row}
        plan = evaluate(nmos, pmos, diffusion, gates, columns, rows)
        if plan is None:
            continue
        key = (round(plan.width, 6), round(wire_length(plan), 6))
        if best_key is None or key < best_key:
            best, best_key = plan, key
    if best is None:
        raise LayoutError(f"no placement of columns fits the transistors of {cell.name}")
    return best


# Drawing

@dataclass
class Drawn:
    """A drawn cell: its size and the x of each signal port's Metal2 column at its top edge."""
    canvas: Canvas
    ports: tuple
    width: float
    height: float
    pins: dict = field(default_factory=dict)


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def well_box(canvas, name, x1, y1, x2, y2):
    layer = canvas.layout.layer(*WELL_LAYERS[name])
    canvas.top.shapes(layer).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via1(canvas, x, y):
    canvas.box("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def draw_frame(canvas, frame, width):
    """Rails, taps, well and implant across a cell's whole width, so that neighbours join."""
    canvas.box("Metal1", 0, 0, width, GND_RAIL)
    canvas.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{PTAP_L}u"}, 0, PTAP_Y)
    bottom, top = frame.vddd_rail
    canvas.box("Metal1", 0, bottom, width, top)
    canvas.pcell("ntap1", {"w": f"{width:.3f}u", "l": f"{NTAP_L}u"}, 0, bottom + NTAP_Y)
    well_box(canvas, "NWell", 0, frame.well[0], width, frame.well[1])
    well_box(canvas, "pSD", 0, frame.implant[0], width, frame.implant[1])


def draw_row_cell(layout, cell, frame):
    """A cell of transistors: nmos over the gnd rail, pmos under the vddd rail, ports on Metal2 columns."""
    plan = plan_cell(cell)
    canvas = Canvas(cell.name, layout)
    shift = -plan.left
    draw_frame(canvas, frame, snap(plan.width))

    # Place the two devices, nmos tops and pmos bottoms level in every cell
    for name, row, bottom in (("nmos", plan.nmos, frame.nmos_top - plan.nmos.finger_w),
                              ("pmos", plan.pmos, frame.pmos_bottom)):
        params = {"w": f"{row.finger_w * row.fingers:.4f}u", "l": f"{LENGTH}u", "ng": row.fingers}
        placed = canvas.pcell(name, params, shift, bottom)
        found = sorted({round(b.center().x, 4) for b in placed.boxes("Metal1")})
        wanted = [round(shift + strip_x(k), 4) for k in range(row.fingers + 1)]
        if found != wanted:
            raise LayoutError(f"the {name} PCell drew its strips at {found}, not at {wanted}")

    # Run supply strips to their rails
    nmos_bottom = frame.nmos_top - plan.nmos.finger_w
    pmos_top = frame.pmos_bottom + plan.pmos.finger_w
    for row, rail, y0, y1 in ((plan.nmos, "gnd", GND_RAIL / 2, nmos_bottom + STRIP_OVERLAP),
                              (plan.pmos, "vddd", pmos_top - STRIP_OVERLAP, sum(frame.vddd_rail) / 2)):
        for k, net in enumerate(row.strips):
            if net == rail:
                x = shift + strip_x(k)
                canvas.box("Metal1", x - STRIP_HALF, y0, x + STRIP_HALF, y1)

    # Drop a via on every strip that a bar or column reaches, and draw the bars
    via_rows = frame.via_rows
    for side, row in (("nmos", plan.nmos), ("pmos", plan.pmos)):
        y = via_rows[side]
        for k, net in enumerate(row.strips):
            x = strip_x(k)
            if plan.columns.get(net) == x or any(b[:2] == (side, net) for b in plan.bars):
                canvas.box("Metal1", shift + x - STRIP_PAD[0], y - STRIP_PAD[1], shift + x + STRIP_PAD[0], y + STRIP_PAD[1])
                via1(canvas, shift + x, y)
    for side, net, lo, hi in plan.bars:
        y = via_rows[side]
        canvas.box("Metal2", shift + lo - VIA_REACH, y - WIRE_HALF, shift + hi + VIA_REACH, y + WIRE_HALF)

    # Draw each gate net's poly across the gap, its bar and contact in its row, and Metal1 to its column
    for net, (row, finger) in plan.contacts.items():
        g = plan.gates[net]
        y = frame.gate_row(row)
        if g.through:
            y0, y1 = frame.nmos_top, frame.pmos_bottom
        elif row == "lower":
            y0, y1 = frame.nmos_top, y + POLY_PAD
        else:
            y0, y1 = y - POLY_PAD, frame.pmos_bottom
        for f in g.fingers:
            x = shift + gate_x(f)
            canvas.box("GatPoly", x - GATE_HALF, y0, x + GATE_HALF, y1)
        canvas.box("GatPoly", shift + gate_x(g.fingers[0]) - GATE_HALF, y - POLY_PAD,
                   shift + gate_x(g.fingers[-1]) + GATE_HALF, y + POLY_PAD)
        x = shift + gate_x(finger)
        canvas.box("GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        canvas.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)
        column = shift + plan.columns[net]
        canvas.box("Metal1", min(x, column) - VIA_REACH, y - GATE_WIRE_HALF, max(x, column) + VIA_REACH, y + GATE_WIRE_HALF)
        via1(canvas, column, y)

    # Run each port's column to the top edge, and an inner net's from row to row
    ports = [p for p in cell.ports if p not in logic.SUPPLIES]
    for net, x in plan.columns.items():
        top = frame.height if net in ports else via_rows["pmos"] + VIA_REACH
        canvas.box("Metal2", shift + x - WIRE_HALF, via_rows[plan.bottoms[net]] - VIA_REACH, shift + x + WIRE_HALF, top)

    return Drawn(canvas, cell.ports, snap(plan.width), frame.height, {p: snap(shift + plan.columns[p]) for p in ports})


def draw_tie(layout, frame, supply):
    """A cell that brings a supply rail up on a Metal2 column, for child ports tied to it."""
    canvas = Canvas(f"twd_tie_{supply}", layout)
    draw_frame(canvas, frame, TIE_WIDTH)
    x = TIE_WIDTH / 2
    y = GND_RAIL / 2 if supply == "gnd" else sum(frame.vddd_rail) / 2
    via1(canvas, x, y)
    canvas.box("Metal2", x - WIRE_HALF, y - VIA_REACH, x + WIRE_HALF, frame.height)
    return Drawn(canvas, (supply,), TIE_WIDTH, frame.height, {supply: x})


# Routing channel

def assign_tracks(spans, space=TRACK_SPACE):
    """Pack nets onto tracks by the left-edge rule: spans maps a net to its (left, right) extent.

    Nets that share a track keep space between them; the result does not depend on the order of spans.
    """
    ends = []
    found = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if right < left:
            raise LayoutError(f"net {net} spans from {left} to {right}")
        for track, end in enumerate(ends):
            if left >= end + space - 1e-9:
                ends[track] = right
                found[net] = track
                break
        else:
            found[net] = len(ends)
            ends.append(right)
    return found


def tied_supplies(cell, children):
    """Supplies that child signal ports are tied to, refusing a child whose rail would sit on another net."""
    tied = []
    for instance in cell.instances:
        child = children[instance.cell]
        if len(instance.nets) != len(child.ports):
            raise LayoutError(f"{cell.name}.{instance.name} gives {len(instance.nets)} nets to "
                              f"{len(child.ports)} ports of {instance.cell}")
        for port, net in zip(child.ports, instance.nets):
            if port in logic.SUPPLIES and net != port:
                raise LayoutError(f"{cell.name}.{instance.name} puts its {port} rail on {net}")
            if port not in logic.SUPPLIES and net in logic.SUPPLIES and net not in tied:
                tied.append(net)
    return sorted(tied)


def arrange(row):
    """Abut (child, nets) pairs from x = 0; the pins of each net as (x, bottom), and the row's width."""
    pins, x = {}, 0.0
    for child, nets in row:
        for port, px in child.pins.items():
            pins.setdefault(nets[port], []).append((snap(x + px), child.height))
        x = snap(x + child.width)
    return pins, x


@dataclass
class Channel:
    """Tracks of a composite's channel: each routed net's extent and track, and each port's column."""
    spans: dict
    tracks: dict
    columns: dict

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1


def route(name, ports, pins):
    """Give every net of two pins or more a track, and each port the column of its leftmost pin."""
    for port in ports:
        if port not in pins:
            raise LayoutError(f"port {port} of {name} reaches no child")
    for net, found in pins.items():
        if len(found) + (net in ports) < 2:
            raise LayoutError(f"net {net} of {name} reaches only one pin")

    # Refuse two pins that would share a column
    xs = sorted((x, net) for net, found in pins.items() for x, _ in found)
    for (x_a, net_a), (x_b, net_b) in zip(xs, xs[1:]):
        if x_b - x_a < 2 * WIRE_HALF + METAL_SPACE - 1e-9:
            raise LayoutError(f"pins of {net_a} and {net_b} in {name} are only {x_b - x_a:.3f} um apart")

    # Lengthen a short track about its middle to Metal3's least area
    spans = {}
    for net, found in pins.items():
        if len(found) > 1:
            left, right = min(x for x, _ in found) - VIA_REACH, max(x for x, _ in found) + VIA_REACH
            grow = max(0.0, TRACK_MIN_LENGTH - (right - left)) / 2
            spans[net] = (grid_down(left - grow), grid_up(right + grow))
    columns = {port: min(x for x, _ in pins[port]) for port in ports}
    return Channel(spans, assign_tracks(spans), columns)


def draw_composite(layout, cell, drawn, frame):
    """A row of child cells abutted, with a channel above them: a Metal3 track a net, Metal2 stubs to the pins."""
    canvas = Canvas(cell.name, layout)
    ports = [p for p in cell.ports if p not in logic.SUPPLIES]

    # Put a tie cell at the left end for each supply that a child port is tied to
    row = []
    for net in tied_supplies(cell, drawn):
        name = f"twd_tie_{net}"
        if name not in drawn:
            drawn[name] = draw_tie(layout, frame, net)
        row.append((drawn[name], {net: net}))
    for instance in cell.instances:
        child = drawn[instance.cell]
        row.append((child, dict(zip(child.ports, instance.nets))))

    # Abut the children and route their pins
    pins, width = arrange(row)
    x = 0.0
    for child, _ in row:
        canvas.top.insert(db.DCellInstArray(child.canvas.top.cell_index(), db.DCplxTrans(1, 0, False, db.DVector(x, 0))))
        x = snap(x + child.width)
    channel = route(cell.name, ports, pins)
    base = max(child.height for child, _ in row)
    height = snap(base + channel.count * TRACK_PITCH)

    # Draw the tracks, the stubs up to them and each port's column up to the top edge
    for net, found in pins.items():
        y = None
        if net in channel.tracks:
            y = snap(base + TRACK_MARGIN + TRACK_PITCH * channel.tracks[net])
            left, right = channel.spans[net]
            canvas.box("Metal3", left, y - WIRE_HALF, right, y + WIRE_HALF)
        for px, bottom in found:
            top = height if channel.columns.get(net) == px else y + VIA_REACH
            canvas.box("Metal2", px - WIRE_HALF, bottom, px + WIRE_HALF, top)
            if y is not None:
                canvas.box("Via2", px - VIA_HALF, y - VIA_HALF, px + VIA_HALF, y + VIA_HALF)
    return Drawn(canvas, cell.ports, width, height, channel.columns)


def check(library, top):
    """Refuse a library whose top reaches an unknown cell, or a cell that is neither transistors nor instances."""
    seen = set()

    def visit(name, parent):
        if name not in library.cells:
            raise LayoutError(f"{parent} instantiates {name}, which the library lacks" if parent
                              else f"the library has no cell {name}")
        if name in seen:
            return
        seen.add(name)
        cell = library.cells[name]
        if bool(cell.transistors) == bool(cell.instances):
            raise LayoutError(f"{name} must hold transistors or instances, and not both")
        for instance in cell.instances:
            visit(instance.cell, name)

    visit(top, None)


def draw(library, top, layout=None):
    """Every cell that top uses, each once, and top with its ports labelled; returns top's Drawn."""
    check(library, top)
    frame = frame_of(library)
    layout = layout or new_layout()
    drawn = {}
    for name in library.order(top):
        cell = library.cells[name]
        if cell.transistors:
            drawn[name] = draw_row_cell(layout, cell, frame)
        else:
            drawn[name] = draw_composite(layout, cell, drawn, frame)

    # Label the signal ports at the top of their columns and the supplies on their rails
    result = drawn[top]
    canvas = result.canvas
    for port, x in result.pins.items():
        canvas.label("Metal2", port, x, result.height - LABEL_INSET)
    canvas.label("Metal1", "gnd", TIE_WIDTH / 2, GND_RAIL / 2)
    canvas.label("Metal1", "vddd", TIE_WIDTH / 2, sum(frame.vddd_rail) / 2)
    return result


def scan(design, layout=None):
    return draw(logic.scan(design), "twd_scan", layout).canvas


def decoder(design, layout=None):
    return draw(logic.decoder(design), "twd_decoder", layout).canvas
