# Scan bench

import math
from dataclasses import dataclass

from bocsizer import banks, control
from bocsizer.benches.common import (SCAN_INPUTS, BenchError, gate_bit, level_text, number, pwl, read_table, show,
                                     step, whole, window_mean, window_supply)

DATA = "scan.dat"

# Word A of the scan bench, as ccode and rcode. Neither it nor its complement is the default code.
CODE = (13, 18)

SIGNALS = ("sdo",) + banks.SCAN_CHAIN


# Take 2 ns a bit, for margin at slow_hot after extraction. The run costs little more than at 1 ns,
# since the simulator's steps gather at the edges.
@dataclass(frozen=True)
class ChainTiming:
    """Times in seconds of the scan bench; a sample is a level's mean over the window ending at its time."""
    clock_period: float = 2e-9
    edge: float = 20e-12
    power_up: float = 1e-9
    settle: float = 2e-9
    gap: float = 1e-9
    update_pulse: float = 2e-9
    reset_pulse: float = 3e-9
    window: float = 100e-12


TIMING = ChainTiming()


@dataclass(frozen=True)
class Sample:
    label: str
    time: float


@dataclass(frozen=True)
class ScanPattern:
    """Source points of the scan bench, its samples in time order, and the end of the run."""
    clock: list
    data: list
    update: list
    reset: list
    samples: list
    stop: float


# Deck

def complement(code):
    ccode, rcode = code
    return max(banks.CCODES) - ccode, max(banks.RCODES) - rcode


def pattern(timing=TIMING):
    """Power-up reset; A shifted and latched; its complement shifted and latched; A shifted with sle
    low; srst from that state; ten clocks with sle low. sdo is sampled before each clock of the last
    three shifts, the latches after each update, after the shift with sle low and after the reset."""
    high = "{vddd}"
    clock, data, update, reset = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)], [(0.0, high)]
    samples = []
    period = timing.clock_period

    def shift(start, word, name, watch):
        for position, bit in enumerate(word):
            begin = start + position * period
            rise = begin + period / 2
            step(data, begin, high if bit else 0, timing.edge)
            step(clock, rise, high, timing.edge)
            step(clock, begin + period, 0, timing.edge)
            if watch:
                samples.append(Sample(f"sdo before clock {position + 1} of the {name}", rise))
        return start + len(word) * period

    def pulse(points, start, width):
        step(points, start, high, timing.edge)
        step(points, start + width, 0, timing.edge)

    word = banks.scan_word(*CODE)
    other = banks.scan_word(*complement(CODE))

    # Release the power-up reset
    step(reset, timing.power_up, 0, timing.edge)
    now = timing.power_up + timing.settle

    # Shift A in and latch it, then its complement, while sdo shows A
    for name, bits, watch in (("first shift", word, False), ("second shift", other, True)):
        now = shift(now, bits, name, watch)
        pulse(update, now + timing.gap, timing.update_pulse)
        now += timing.gap + timing.update_pulse + timing.settle
        samples.append(Sample(f"latches after the update of the {name}", now))

    # Shift A again with sle low, while sdo shows the complement
    now = shift(now, word, "third shift", True) + timing.gap
    samples.append(Sample("latches after the third shift, with sle low", now))

    # Reset from there, and shift the flip-flops' reset word out
    pulse(reset, now + timing.gap, timing.reset_pulse)
    now += timing.gap + timing.reset_pulse + timing.settle
    samples.append(Sample("latches after the reset", now))
    stop = shift(now, [0] * len(banks.SCAN_CHAIN), "fourth shift", True)
    return ScanPattern(clock, data, update, reset, samples, stop)


def columns():
    """Columns of the scan bench's data file, in the order the deck writes them."""
    return (["sample", "at_ns", "supply"] + [f"dut_{signal}" for signal in SIGNALS]
            + [f"ref_{signal}" for signal in SIGNALS])


def sample_loop(samples, timing, data):
    """Control lines that reduce each sample's window to one row of the data file."""
    names = columns()
    count = len(samples)
    lines = [f"compose sample_end values {' '.join(number(s.time) for s in samples)}",
             f"let sample = vector({count})",
             "let at_ns = 1e9 * sample_end"]
    lines += [f"let {name} = vector({count})" for name in names[2:]]

    # Take each level's mean over the window before its sample time
    lines += [
        "let slot = 0",
        f"while slot < {count}",
        "  let until = sample_end[slot]",
        f"  let mask = (time gt until - {number(timing.window)}) * (time le until)",
        *window_supply(),
    ]
    for signal in SIGNALS:
        for side, node in (("dut", signal), ("ref", f"xspice_{signal}")):
            lines += window_mean(f"{side}_{signal}", node)
    lines += ["  let slot = slot + 1", "end"]

    # Write one row a sample
    lines.append("setplot new")
    lines += [f"let {name} = tran1.{name}" for name in names]
    lines += ["setscale sample", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(names)}"]
    return lines


def deck(design, timing=TIMING):
    """The scan bench: twd_scan against the XSPICE chain on the same sources."""
    sources = pattern(timing)
    reference = [name if name in SCAN_INPUTS else f"xspice_{name}" for name in control.ports(design)]

    lines = [
        f"* scan bench of twd_scan, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supply the chain. It draws nothing from VCC, whose source only states the corner.",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "",
        "* Chain under test",
        "Xdut sclk sdi sle srst " + " ".join(SIGNALS) + " vddd 0 twd_scan",
        "",
        "* Reference chain and decoder on the same sources, its gate outputs on nodes of their own",
        "Xreference " + " ".join(reference) + f" {control.SUBCKT}",
        *control.subcircuit(design),
        "",
        "* Scan sources, srst high from the start",
        *pwl("Vsclk", "sclk", sources.clock),
        *pwl("Vsdi", "sdi", sources.data),
        *pwl("Vsle", "sle", sources.update),
        *pwl("Vsrst", "srst", sources.reset),
        "",
        ".control",
        "set num_threads=1",
        # Step at most half a sample window, so that every window holds simulated points. Steps of a
        # fifth of it took half as long again and moved no level by more than 4 mV.
        f"tran 10p {number(sources.stop)} 0 {number(timing.window / 2)}",
        *sample_loop(sources.samples, timing, DATA),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Figures

def expected():
    """Bits that each sample of the scan bench must read, in the deck's order, from the pattern's codes."""
    word = CODE
    other = complement(word)
    default = (banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)

    def latches(code):
        return banks.code_bits(*code)

    def shifted_out(code):
        return [{"sdo": bit} for bit in banks.scan_word(*code)]

    return [latches(word), *shifted_out(word), latches(other), *shifted_out(other), latches(other),
            latches(default), *shifted_out(default)]


def figures(rows, timing=TIMING):
    """Errors and compared bits of the scan bench, and a line for each bit that fails."""
    samples = pattern(timing).samples
    bits_of_samples = expected()
    if len(rows) != len(samples):
        raise BenchError(f"the data file holds {len(rows)} samples, the bench takes {len(samples)}")
    failures = []
    checked = 0
    for index, (row, sample, bits) in enumerate(zip(rows, samples, bits_of_samples)):
        at_ns = sample.time * 1e9
        if whole(row["sample"], "sample") != index or not math.isclose(row["at_ns"], at_ns, abs_tol=1e-6):
            raise BenchError(f"row {index} is sample {row['sample']:g} at {row['at_ns']:g} ns, the bench takes "
                             f"sample {index} at {at_ns:g} ns")
        supply = row["supply"]
        if supply <= 0:
            raise BenchError(f"VDDD reads {supply} V at sample {index}")

        # Read each bit on both chains, and the reference against the pattern
        for signal, bit in bits.items():
            checked += 1
            dut, ref = row[f"dut_{signal}"], row[f"ref_{signal}"]
            dut_bit, ref_bit = gate_bit(dut, supply), gate_bit(ref, supply)
            if dut_bit is None or dut_bit != ref_bit or ref_bit != bit:
                failures.append(f"sample {index}, {sample.label}: {signal} reads {level_text(dut, dut_bit)} "
                                f"on twd_scan and {level_text(ref, ref_bit)} on the reference, {bit} expected")
    return [("errors", len(failures)), ("bits_checked", checked)], failures


def report(data, record):
    rows = read_table(data, columns())
    values, failures = figures(rows)
    for failure in failures:
        print(f"scan: {failure}")
    for name, value in values:
        show(name, value)
