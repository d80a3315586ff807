# Bench decks

from dataclasses import dataclass
from bocsizer import banks, control, netlist

BENCHES = ("cbank",)


@dataclass(frozen=True)
class ScanTiming:
    """Times in seconds of one code slot: shift, update, then measure."""
    clock_period: float = 200e-12
    edge: float = 10e-12
    first_slot: float = 1e-9
    update_start: float = 2.1e-9
    update_end: float = 2.3e-9
    window_start: float = 2.5e-9
    slot: float = 3.5e-9

    def slot_start(self, index):
        return self.first_slot + index * self.slot


@dataclass(frozen=True)
class Tones:
    """Small sines on the C bank's top plate; a window holds whole periods of both."""
    amplitude_v: float = 0.01
    low_hz: float = 10e9
    high_hz: float = 70e9


TIMING = ScanTiming()
TONES = Tones()
CBANK_DATA = "cbank.dat"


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


def scan_sources(words, timing=TIMING):
    """Sources for sclk, sdi and sle that shift and latch one word a slot, with srst held low."""
    high = "{vddd}"
    clock, data, update = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]

    # Shift one word a slot, a bit a clock period, then pulse sle
    for index, word in enumerate(words):
        start = timing.slot_start(index)
        for position, bit in enumerate(word):
            begin = start + position * timing.clock_period
            step(data, begin, high if bit else 0, timing.edge)
            step(clock, begin + timing.clock_period / 2, high, timing.edge)
            step(clock, begin + timing.clock_period * 0.85, 0, timing.edge)
        step(update, start + timing.update_start, high, timing.edge)
        step(update, start + timing.update_end, 0, timing.edge)

    return (pwl("Vsclk", "sclk", clock) + pwl("Vsdi", "sdi", data)
            + pwl("Vsle", "sle", update) + ["Vsrst srst 0 0"])


def window_loop(codes, rcode, timing, tones, data):
    """Control lines that reduce each slot's window to one row of the data file."""
    gates = [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(5)]
    plates = [f"cb{k}" for k in range(16)]
    count = len(codes)
    window = timing.slot - timing.window_start
    low_w = f"2*pi*{number(tones.low_hz)}"
    high_w = f"2*pi*{number(tones.high_hz)}"
    vectors = (["ccode", "rcode", "c_low_ff", "c_high_ff", "supply"] + [f"gate_{g}" for g in gates]
               + [f"plate_{p}" for p in plates])
    lines = [f"compose ccode values {' '.join(str(c) for c in codes)}"]
    lines += [f"let {name} = vector({count})" for name in vectors[1:]]

    # Correlate the top current with each tone; the bank draws the negative of the source's current
    lines += [
        f"let bank_current = -i(Vtone_low)",
        f"let current_low = bank_current * cos({low_w} * time)",
        f"let current_high = bank_current * cos({high_w} * time)",
    ]
    for plate in plates:
        lines.append(f"let sine_{plate} = v(xdut.{plate}) * sin({low_w} * time)")
        lines.append(f"let cosine_{plate} = v(xdut.{plate}) * cos({low_w} * time)")

    # Reduce each window
    scale = f"2 / ({number(tones.amplitude_v)} * {number(window)})"
    lines += [
        "let slot = 0",
        f"while slot < {count}",
        f"  let begin = {number(timing.first_slot)} + slot * {number(timing.slot)} + {number(timing.window_start)}",
        f"  let mask = (time ge begin) * (time lt begin + {number(window)})",
        "  let width = integ(mask)",
        f"  let rcode[slot] = {rcode}",
        "  let total = integ(current_low * mask)",
        f"  let c_low_ff[slot] = 1e15 * total[length(total) - 1] * {scale} / ({low_w})",
        "  let total = integ(current_high * mask)",
        f"  let c_high_ff[slot] = 1e15 * total[length(total) - 1] * {scale} / ({high_w})",
        "  let total = integ(v(vddd) * mask)",
        "  let supply[slot] = total[length(total) - 1] / width[length(width) - 1]",
    ]
    for gate in gates:
        lines += [
            f"  let total = integ(v({gate}) * mask)",
            f"  let gate_{gate}[slot] = total[length(total) - 1] / width[length(width) - 1]",
        ]
    for plate in plates:
        lines += [
            f"  let in_phase = integ(sine_{plate} * mask)",
            f"  let quadrature = integ(cosine_{plate} * mask)",
            f"  let plate_{plate}[slot] = sqrt(in_phase[length(in_phase) - 1]^2"
            f" + quadrature[length(quadrature) - 1]^2) * {scale}",
        ]
    lines += ["  let slot = slot + 1", "end"]

    # Write one row a window
    lines.append("setplot new")
    lines += [f"let {name} = tran1.{name}" for name in vectors]
    lines += ["setscale ccode", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(vectors)}"]
    return lines


def cbank(design, codes=tuple(banks.CCODES), rcode=banks.DEFAULT_RCODE, timing=TIMING, tones=TONES):
    """The cbank bench: each ccode is shifted in through the scan chain, then the bank is measured."""
    codes = list(codes)
    if not codes:
        raise ValueError("the cbank bench needs at least one code")
    words = [banks.scan_word(code, rcode) for code in codes]

    # Start the chain at the first code, not at reset. Leaving the default code turns eight
    # units off at once, and their bottom plates were still settling 14 ns later.
    initial = (codes[0], rcode)
    stop = timing.slot_start(len(codes))
    lines = [
        f"* cbank bench of twd_cbank, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supply the control path. The C bank draws nothing from VCC, whose source only states the corner.",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "",
        "* Drive the top plate with two small tones",
        f"Vtone_low top tone dc 0 sin(0 {number(tones.amplitude_v)} {number(tones.low_hz)})",
        f"Vtone_high tone 0 dc 0 sin(0 {number(tones.amplitude_v)} {number(tones.high_hz)})",
        "",
        "* Bank under test",
        "Xdut top 0 " + " ".join(f"g{k}" for k in range(16)) + " twd_cbank",
        "",
        "* Scan chain and decoder",
        "Xcontrol " + " ".join(control.ports(design)) + f" {control.SUBCKT}",
        *control.subcircuit(design, initial),
        "",
        "* Scan sources",
        *scan_sources(words, timing),
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {number(stop)} 0 0.5p",
        *window_loop(codes, rcode, timing, tones, CBANK_DATA),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WRITERS = {"cbank": cbank}


def write_benches(design, folder, benches=BENCHES):
    return netlist.write_files(design, folder, benches, WRITERS, ".sp", "deck")
