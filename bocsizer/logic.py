# Digital cells on VDDD

import itertools
import math
from dataclasses import dataclass, field

from bocsizer import banks
from bocsizer.design import replica_ratio

SUPPLIES = ("vddd", "gnd")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def bulk(self):
        return "vddd" if self.model == PMOS else "gnd"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Cell:
    """A cell of transistors or of instances of other cells, with the supplies last among its ports."""
    name: str
    ports: tuple
    transistors: tuple = ()
    instances: tuple = ()


@dataclass
class Library:
    cells: dict = field(default_factory=dict)

    def add(self, cell):
        if cell.name in self.cells and self.cells[cell.name] != cell:
            raise ValueError(f"two different cells are named {cell.name}")
        self.cells[cell.name] = cell
        return cell

    def order(self, top):
        """Cells that top uses, each after the cells it instantiates, top last."""
        seen = []

        def visit(name):
            if name in seen:
                return
            for instance in self.cells[name].instances:
                visit(instance.cell)
            seen.append(name)

        visit(top)
        return seen

    def flat(self, top):
        """Every transistor of top, with instance paths joined by '.' in names and inner nets."""
        found = []

        def walk(cell, prefix, nets):
            def net(name):
                if name in nets:
                    return nets[name]
                return prefix + name

            for t in cell.transistors:
                found.append(Transistor(prefix + t.name, t.model, net(t.drain), net(t.gate), net(t.source),
                                        t.w_um, t.l_um, t.fingers))
            for instance in cell.instances:
                child = self.cells[instance.cell]
                if len(instance.nets) != len(child.ports):
                    raise ValueError(f"{cell.name}.{instance.name} gives {len(instance.nets)} nets "
                                     f"to the {len(child.ports)} ports of {child.name}")
                mapping = {port: net(value) for port, value in zip(child.ports, instance.nets)}
                walk(child, f"{prefix}{instance.name}.", mapping)

        walk(self.cells[top], "", {name: name for name in SUPPLIES})
        return found


def sizes(design):
    logic = design.logic
    return logic.nmos_w_um, logic.pmos_w_um, logic.l_um


# Gates

def inverter(design, name="twd_inv", scale=1):
    n, p, length = sizes(design)
    fingers = max(1, scale)
    return Cell(name, ("a", "y") + SUPPLIES, (
        Transistor("MN", NMOS, "y", "a", "gnd", n * scale, length, fingers),
        Transistor("MP", PMOS, "y", "a", "vddd", p * scale, length, fingers),
    ))


def nand2(design):
    n, p, length = sizes(design)
    return Cell("twd_nand2", ("a", "b", "y") + SUPPLIES, (
        Transistor("MNA", NMOS, "y", "a", "stack", 2 * n, length),
        Transistor("MNB", NMOS, "stack", "b", "gnd", 2 * n, length),
        Transistor("MPA", PMOS, "y", "a", "vddd", p, length),
        Transistor("MPB", PMOS, "y", "b", "vddd", p, length),
    ))


def nor2(design):
    n, p, length = sizes(design)
    return Cell("twd_nor2", ("a", "b", "y") + SUPPLIES, (
        Transistor("MNA", NMOS, "y", "a", "gnd", n, length),
        Transistor("MNB", NMOS, "y", "b", "gnd", n, length),
        Transistor("MPA", PMOS, "stack", "a", "vddd", 2 * p, length),
        Transistor("MPB", PMOS, "y", "b", "stack", 2 * p, length),
    ))


def transmission_gate(design):
    """Passes a to y while en is high and enb low."""
    n, p, length = sizes(design)
    return Cell("twd_tgate", ("a", "y", "en", "enb") + SUPPLIES, (
        Transistor("MN", NMOS, "y", "en", "a", n, length),
        Transistor("MP", PMOS, "y", "enb", "a", p, length),
    ))


def latch(design):
    """Transparent while en is high; set forces q high, reset forces it low and wins over set."""
    return Cell("twd_latch", ("d", "en", "enb", "set", "reset", "q") + SUPPLIES, instances=(
        Instance("XPASS", "twd_tgate", ("d", "x", "en", "enb") + SUPPLIES),
        Instance("XHOLD", "twd_tgate", ("q", "x", "enb", "en") + SUPPLIES),
        Instance("XSET", "twd_nor2", ("x", "set", "xb") + SUPPLIES),
        Instance("XRESET", "twd_nor2", ("xb", "reset", "q") + SUPPLIES),
    ))


def flop(design):
    """Master-slave, rising edge, with its own clock inverter."""
    return Cell("twd_flop", ("d", "clk", "set", "reset", "q") + SUPPLIES, instances=(
        Instance("XCLOCK", "twd_inv", ("clk", "clkb") + SUPPLIES),
        Instance("XMASTER", "twd_latch", ("d", "clkb", "clk", "set", "reset", "m") + SUPPLIES),
        Instance("XSLAVE", "twd_latch", ("m", "clk", "clkb", "set", "reset", "q") + SUPPLIES),
    ))


def sized(library, design, scale):
    """The name of the inverter of a given multiple of the unit, added to the library when new."""
    if scale == 1:
        return "twd_inv"
    return library.add(inverter(design, f"twd_drive{scale}", scale)).name


def buffer(name, net_in, net_out, inner):
    """Two unit inverters in series."""
    return [Instance(f"{name}A", "twd_inv", (net_in, inner) + SUPPLIES),
            Instance(f"{name}B", "twd_inv", (inner, net_out) + SUPPLIES)]


def gates(design):
    library = Library()
    for cell in (inverter(design), nand2(design), nor2(design), transmission_gate(design), latch(design),
                 flop(design)):
        library.add(cell)
    return library


# Scan chain

SCAN_PORTS = ("sclk", "sdi", "sle", "srst", "sdo") + banks.SCAN_CHAIN + SUPPLIES


def scan(design):
    library = gates(design)
    default = banks.code_bits(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    instances = []

    # Buffer the clock, reset and update enable once for every bit. Each line carries its gates and
    # 120 fF to 210 fF of wiring, which a unit inverter slewed over 2 ns at slow_hot.
    for name, net_in, inner, net_out, first, second in (("XCLK", "sclk", "sclk_b", "clk", 3, 12),
                                                        ("XRST", "srst", "srst_b", "rst", 2, 6),
                                                        ("XSLE", "sle", "sle_n", "sle_p", 4, 4)):
        instances.append(Instance(f"{name}A", sized(library, design, first), (net_in, inner) + SUPPLIES))
        instances.append(Instance(f"{name}B", sized(library, design, second), (inner, net_out) + SUPPLIES))

    # Chain the flip-flops from sdi, each with its update latch, and reset each bit to its default
    data = "sdi"
    for name in banks.SCAN_CHAIN:
        set_net, reset_net = ("rst", "gnd") if default[name] else ("gnd", "rst")
        instances.append(Instance(f"XFLOP_{name}", "twd_flop", (data, "clk", set_net, reset_net, f"q_{name}") + SUPPLIES))
        instances.append(Instance(f"XLATCH_{name}", "twd_latch",
                                  (f"q_{name}", "sle_p", "sle_n", set_net, reset_net, name) + SUPPLIES))
        data = f"q_{name}"
    instances += buffer("XSDO", data, "sdo", "sdo_b")

    library.add(Cell("twd_scan", SCAN_PORTS, instances=tuple(instances)))
    return library


# Decoder

DECODER_INPUTS = ("c4", "c3", "c2", "c1")


def prime_implicants(minterms, width):
    """Prime implicants of a function given by its true minterms, as strings of 0, 1 and '-'."""
    terms = {format(m, f"0{width}b") for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            differ = [k for k in range(width) if a[k] != b[k]]
            if len(differ) == 1 and "-" not in (a[differ[0]], b[differ[0]]):
                k = differ[0]
                merged.add(a[:k] + "-" + a[k + 1:])
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return primes


def covers(implicant, minterm, width):
    bits = format(minterm, f"0{width}b")
    return all(i in ("-", b) for i, b in zip(implicant, bits))


def cover(minterms, width):
    """A least set of prime implicants covering the minterms, found by trying sets in order of size."""
    minterms = sorted(minterms)
    primes = sorted(prime_implicants(minterms, width), key=lambda p: (-p.count("-"), p))
    for count in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, count):
            if all(any(covers(p, m, width) for p in chosen) for m in minterms):
                return list(chosen)
    return []


def output_functions():
    """Sum-of-products cover of each thermometer output, from the decoder's table."""
    width = len(DECODER_INPUTS)
    functions = []
    for output in range(banks.THERMOMETER_OUTPUTS):
        minterms = [int(key, 2) for key, row in banks.DECODER_TABLE.items() if row[output] == "1"]
        if not minterms:
            functions.append("low")
        elif len(minterms) == 2**width:
            functions.append("high")
        else:
            functions.append(cover(minterms, width))
    return functions


class Netlist:
    """Instances of two-input gates built up with shared products and sums."""

    def __init__(self):
        self.instances = []
        self.made = {}

    def gate(self, cell, inputs, prefix):
        key = (cell, tuple(inputs))
        if key not in self.made:
            index = len(self.instances)
            out = f"{prefix}{index}"
            self.instances.append(Instance(f"X{prefix.upper()}{index}", cell, tuple(inputs) + (out,) + SUPPLIES))
            self.made[key] = out
        return self.made[key]

    def both(self, cell, a, b, prefix):
        """An AND or OR of two nets as a NAND2 or NOR2 and an inverter."""
        return self.gate("twd_inv", [self.gate(cell, sorted((a, b)), prefix)], prefix)

    def tree(self, cell, nets, prefix):
        nets = list(nets)
        while len(nets) > 1:
            nets = [self.both(cell, a, b, prefix) for a, b in zip(nets[0::2], nets[1::2])] + nets[len(nets) & ~1:]
        return nets[0]


def literal(name, bit):
    return f"{name}_p" if bit == "1" else f"{name}_n"


def decoder_ports(design):
    """The decoder's inputs, c0 to c4 and k0 to k4, and its gate lines, g0 to g15 and r0 to r4."""
    inputs = [f"c{k}" for k in range(5)] + [f"k{k}" for k in range(design.rbank.bits)]
    lines = [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(design.rbank.bits)]
    return inputs, lines


def decoder(design):
    library = gates(design)
    inputs, outputs = decoder_ports(design)
    ports = tuple(inputs + outputs) + SUPPLIES
    logic = Netlist()

    # Buffer every input, keeping its complement for the decoder's literals
    for name in inputs:
        logic.instances += [Instance(f"XIN_{name}N", "twd_inv", (name, f"{name}_n") + SUPPLIES),
                            Instance(f"XIN_{name}P", "twd_inv", (f"{name}_n", f"{name}_p") + SUPPLIES)]

    # Form each thermometer output as a sum of products from the table
    sources = {}
    for output, function in enumerate(output_functions()):
        line = f"g{design.cbank.fill_order[output]}"
        if function in ("low", "high"):
            sources[line] = "gnd" if function == "low" else "vddd"
            continue
        products = []
        for implicant in function:
            literals = [literal(name, bit) for name, bit in zip(DECODER_INPUTS, implicant) if bit != "-"]
            products.append(logic.tree("twd_nand2", literals, "p"))
        sources[line] = logic.tree("twd_nor2", products, "s")
    sources[f"g{banks.SMALL_UNIT}"] = "c0_p"
    for bit in range(design.rbank.bits):
        sources[f"r{bit}"] = f"k{bit}_p"

    # Drive each gate line through its tapered inverters
    for output in outputs:
        stages = driver_stages(design, output)
        net = sources[output]
        for k, scale in enumerate(stages):
            cell = sized(library, design, scale)
            out = output if k == len(stages) - 1 else f"{output}_d{k}"
            logic.instances.append(Instance(f"XDRV_{output}_{k}", cell, (net, out) + SUPPLIES))
            net = out

    library.add(Cell("twd_decoder", ports, instances=tuple(logic.instances)))
    return library


# Schematics

def microns(um):
    return f"{um:.4f}".rstrip("0").rstrip(".") + "u"


def subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for t in cell.transistors:
        lines.append(f"X{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} "
                     f"w={microns(t.w_um)} l={microns(t.l_um)} ng={t.fingers}")
    for instance in cell.instances:
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
    lines.append(f".ends {cell.name}")
    return lines


def schematic(library, top):
    lines = []
    for name in library.order(top):
        lines += subckt(library.cells[name]) + [""]
    return lines[:-1]


# Gate drivers

def line_switches(design):
    """Each gate line's switch as width, length and fingers, and how many banks the line drives."""
    banks_a_side = 2 * design.amplifier.stages
    switches = {}
    for unit in banks.cbank_units(design):
        switches[f"g{unit.index}"] = (unit.switch_w_um, unit.switch_l_um, 1, banks_a_side)
    for branch in banks.rbank_branches(design):
        switches[f"r{branch.bit}"] = (branch.switch_w_um, branch.switch_l_um, branch.fingers,
                                      banks_a_side + replica_ratio(design))
    return switches


def switch_loads(design):
    """Switch gate width on each gate line in um, over every bank that the line drives."""
    return {line: w * count for line, (w, _, _, count) in line_switches(design).items()}


def load_ff(design, output):
    """Full load of one gate line: its switch gates and the bus estimate."""
    logic = design.logic
    return switch_loads(design)[output] * logic.gate_ff_per_um + logic.bus_um * logic.wire_ff_per_um


def hand_rise_ns(design, load, pmos_w_um):
    """C V / I: the time for the pmos's saturation current to charge the load to VDDD."""
    return load * 1e-15 * VDDD_SLOW / (design.logic.pmos_sat_ua_per_um * 1e-6 * pmos_w_um) * 1e9


# VDDD at slow_hot, where the drivers are sized
VDDD_SLOW = 1.08


def driver_stages(design, output):
    """Multiples of the unit inverter for each driver stage, first stage first, an even count."""
    logic = design.logic
    pmos = load_ff(design, output) * 1e-15 * VDDD_SLOW / (logic.pmos_sat_ua_per_um * 1e-6 * logic.rise_target_ns * 1e-9)
    final = max(1, math.ceil(pmos / logic.pmos_w_um))
    count = max(2, math.ceil(math.log(final) / math.log(logic.taper) - 1e-9))
    count += count % 2
    ratio = final ** (1 / count)
    return tuple(max(1, round(ratio ** (k + 1))) for k in range(count - 1)) + (final,)
