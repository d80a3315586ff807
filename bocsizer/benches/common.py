# Shared bench parts

import math
from pathlib import Path

from bocsizer import banks, logic, netlist
from bocsizer.design import RPPD_MIN_L_UM, replica_ratio

SIDES = ("p", "n")
SCAN_INPUTS = ("sclk", "sdi", "sle", "srst")
REPLICA_RBANK = "replica_rbank"

# Read a gate as high above 90 % of VDDD and low below 10 %; anything between is no code.
GATE_HIGH = 0.9
GATE_LOW = 0.1


class BenchError(Exception):
    pass


class Withheld(Exception):
    """The applied code differs from the code under test, so no figure may be printed."""


# Deck text

def number(value):
    return f"{value:.6g}"


def pwl(name, node, points):
    """A PWL source written a pair a line."""
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {number(t)} {level}" for t, level in points]
    lines.append("+ )")
    return lines


def step(points, time, level, edge):
    """Append a ramp to level at time, holding the previous level until then."""
    previous = points[-1][1]
    if previous != level:
        points.append((time, previous))
        points.append((time + edge, level))


def scan_events(words, timing):
    """Times of the digital scan inputs, each with the levels of sclk, sdi, sle and srst from then on.

    One word is shifted a slot, a bit a clock period, and latched by a pulse on sle. The data
    changes as the clock falls, and srst stays low.
    """
    changes = {}
    for index, word in enumerate(words):
        start = timing.slot_start(index)
        for position, bit in enumerate(word):
            begin = start + position * timing.clock_period
            changes.setdefault(begin, {})["sdi"] = bit
            changes.setdefault(begin, {})["sclk"] = 0
            changes.setdefault(begin + timing.clock_period / 2, {})["sclk"] = 1
        changes.setdefault(start + len(word) * timing.clock_period, {})["sclk"] = 0
        changes.setdefault(start + timing.update_start, {})["sle"] = 1
        changes.setdefault(start + timing.update_end, {})["sle"] = 0

    levels = dict.fromkeys(SCAN_INPUTS, 0)
    events = [(0.0, dict(levels))]
    for time in sorted(changes):
        levels.update(changes[time])
        if levels != events[-1][1]:
            events.append((time, dict(levels)))
    return events


def window_mean(target, node):
    """Control lines that set target[slot] to the mean of node over the mask, whose width is known."""
    return [f"  let total = integ(v({node}) * mask)",
            f"  let {target}[slot] = total[length(total) - 1] / width[length(width) - 1]"]


def window_supply():
    """Control lines that set supply[slot] to the mean of VDDD over the mask."""
    return ["  let width = integ(mask)", *window_mean("supply", "vddd")]


# Amplifier parts

def rppd(name, plus, minus, ohm, width_um=1.0):
    """An rppd of a given width whose length gives the target resistance at tt."""
    end = 2 * banks.RPPD_END_OHM_UM / width_um
    length = (ohm - end) * (width_um + banks.RPPD_WIDTH_OFFSET_UM) / banks.RPPD_SHEET_OHM
    if length < RPPD_MIN_L_UM:
        raise ValueError(f"{name}: {ohm:g} ohm needs an rppd shorter than the kit allows at {width_um:g} um")
    return f"X{name} {plus} {minus} 0 rppd w={netlist.microns(width_um)} l={netlist.microns(round(length, 3))}"


def line(name, taps, start, end, inductance_ph, series_ohm, shunt_ff):
    """An artificial line: half sections at both ends, a full section between taps, shunt C at each tap."""
    nodes = [start] + taps + [end]
    lines = []
    for k, (a, b) in enumerate(zip(nodes, nodes[1:])):
        share = 0.5 if k in (0, len(nodes) - 2) else 1.0
        middle = f"{name}_inner_{k}"
        lines.append(f"L{name}_{k} {a} {middle} {number(inductance_ph * share * 1e-12)}")
        lines.append(f"R{name}_{k} {middle} {b} {number(series_ohm * share)}")
    if shunt_ff > 0:
        lines += [f"C{name}_tap{k} {tap} 0 {number(shunt_ff * 1e-15)}" for k, tap in enumerate(taps, start=1)]
    return lines


def replica(design):
    """The beta-helper bias: IREF into a replica of one half-stage, Nx scaled down, with R banks in series.

    The replica has its own cascode on VCAS, so its Q2 sits at the stage's Vce. Two followers lift
    the reference node high enough for that cascode.
    """
    amp = design.amplifier
    count = replica_ratio(design)
    resistor_gates = " ".join(netlist.rbank_ports(design)[2:])
    lines = [
        f"Iref vcc reference {number(amp.iref_ma * 1e-3)}",
        f"XQreplica_cascode reference vcas replica_middle 0 npn13G2 Nx={amp.replica_nx}",
        f"XQreplica replica_middle bias replica_0 0 npn13G2 Nx={amp.replica_nx}",
    ]
    # Copy the R bank with its own bottom node, because ngspice ties every node named gnd to ground
    # and the copies of twd_rbank itself could not be stacked
    lines += netlist.rbank_lines(design, REPLICA_RBANK, bottom="bottom", bulk="0")
    for k in range(count):
        below = "0" if k == count - 1 else f"replica_{k + 1}"
        lines.append(f"XRreplica{k} replica_{k} {below} {resistor_gates} {REPLICA_RBANK}")

    # Hang the second follower's collector on a diode-connected twin rather than a resistor. A
    # resistor there lets the collector swing, and the bias loop then oscillates near 2 GHz at
    # slow_hot. The diode also holds that follower's Vce to the level follower's.
    lines += [
        f"XQlevel vcc reference level 0 npn13G2 Nx={amp.follower_nx}",
        rppd("Rlevel", "level", "0", amp.pulldown_ohm),
        f"XQfollower follower level bias 0 npn13G2 Nx={amp.follower_nx}",
        f"XQdiode vcc vcc follower 0 npn13G2 Nx={amp.follower_nx}",
        rppd("Rpulldown", "bias", "0", amp.pulldown_ohm),
        f"Cbias bias 0 {number(amp.decoupling_pf * 1e-12)}",
    ]
    return lines


def bias_devices(design):
    """The bias network's npn13G2 by name, each with its collector and emitter nodes, as replica writes them."""
    devices = {}
    for line in replica(design):
        words = line.split()
        if words and words[0].startswith("XQ") and "npn13G2" in words:
            devices[words[0][2:]] = (words[1], words[3])
    return devices


def gate_loads(design, present=None):
    """Each gate line's switches in every bank as sg13_lv_nmos instances, and its bus as a capacitor.
    present maps a line to the banks on it that the deck holds itself, which the load leaves out."""
    present = present or {}
    bus_ff = design.logic.bus_um * design.logic.wire_ff_per_um
    lines = []
    for name, (w, length, fingers, count) in logic.line_switches(design).items():
        lines.append(f"Xload_{name} 0 {name} 0 0 sg13_lv_nmos w={netlist.microns(w)} l={netlist.microns(length)} "
                     f"ng={fingers} m={count - present.get(name, 0)}")
        lines.append(f"Cbus_{name} {name} 0 {bus_ff:g}f")
    return lines


# Data files

def read_table(path, columns):
    """Rows of a wrdata file with a header line, as dicts of the named columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path} lacks the columns {' '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} does not parse: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        rows.append(dict(zip(header, values)))
    return rows


def whole(value, what):
    if value != round(value):
        raise BenchError(f"{what} {value} is not a whole number")
    return int(round(value))


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# Code readback

def gate_bit(level, supply):
    if level >= GATE_HIGH * supply:
        return 1
    if level <= GATE_LOW * supply:
        return 0
    return None


def bit_text(bit):
    return "neither high nor low" if bit is None else ("high" if bit else "low")


def level_text(level, bit):
    return f"{level:.3f} V ({bit_text(bit)})"


def applied_code(bits):
    """The code pair that gate bits g0 to g15 and r0 to r4 apply, or None where a bit is undecided."""
    gates, resistor_gates = bits[:16], bits[16:]
    if None in bits:
        return None
    return banks.read_code(gates, resistor_gates)


def supply_of(row):
    if row["supply"] <= 0:
        raise BenchError(f"VDDD reads {row['supply']} V")
    return row["supply"]


def require_code(place, row, what, applied):
    """Raise Withheld unless the code pair applied, None where undecided, is the row's code under test."""
    expected = (whole(row["ccode"], "ccode"), whole(row["rcode"], "rcode"))
    if applied != expected:
        shown = "no code" if applied is None else f"ccode {applied[0]} rcode {applied[1]}"
        raise Withheld(f"{place}: {what} {shown}, the code under test is "
                       f"ccode {expected[0]} rcode {expected[1]}")


def check_point_code(rows):
    """Raise Withheld unless the gate levels of every operating point apply the code under test."""
    for slot, row in enumerate(rows):
        supply = supply_of(row)
        bits = [gate_bit(row[f"gate_g{k}"], supply) for k in range(16)]
        bits += [gate_bit(row[f"gate_r{k}"], supply) for k in range(5)]
        require_code(f"window {slot}", row, "the gates apply", applied_code(bits))
