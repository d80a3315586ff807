# Bench decks

from dataclasses import dataclass

from bocsizer import banks, control, logic, netlist
from bocsizer.design import RPPD_MIN_L_UM, replica_ratio

BENCHES = ("cbank", "ac", "scan", "drive")


# Allow the gate lines 3.5 ns from the update to the window. After extraction at slow_hot a change
# that flips c1 to c4 together glitched lines that stay high for about 1 ns, and the last one
# settled 2.7 ns after the update.
@dataclass(frozen=True)
class ScanTiming:
    """Times in seconds of one code slot: shift, update, let the gate lines settle, then read them."""
    clock_period: float = 100e-12
    edge: float = 10e-12
    first_slot: float = 1e-9
    update_start: float = 1.1e-9
    update_end: float = 1.3e-9
    window_start: float = 4.6e-9
    slot: float = 5.1e-9
    max_step: float = 50e-12

    def slot_start(self, index):
        return self.first_slot + index * self.slot


@dataclass(frozen=True)
class Tones:
    """Frequencies at which the AC analyses read the C bank."""
    low_hz: float = 10e9
    high_hz: float = 70e9


TIMING = ScanTiming()
TONES = Tones()
CBANK_DATA = "cbank.dat"

CONTROL = "Xcontrol"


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
            step(clock, begin + timing.clock_period, 0, timing.edge)
        step(update, start + timing.update_start, high, timing.edge)
        step(update, start + timing.update_end, 0, timing.edge)

    return (pwl("Vsclk", "sclk", clock) + pwl("Vsdi", "sdi", data)
            + pwl("Vsle", "sle", update) + ["Vsrst srst 0 0"])


def cbank_gates(design):
    _, outputs = logic.decoder_ports(design)
    return outputs


def cbank_columns(design):
    """Columns of the cbank bench's data file, in the order the deck writes them."""
    gates = cbank_gates(design)
    columns = ["ccode", "rcode", "supply", "c_low_ff", "c_high_ff"]
    columns += [f"plate_cb{k}" for k in range(16)] + [f"held_{gate}" for gate in gates]
    for gate in gates:
        columns += [f"least_{gate}", f"greatest_{gate}", f"ref_least_{gate}", f"ref_greatest_{gate}",
                    f"settle_{gate}_ns"]
    return columns


def window_loop(design, count, timing):
    """Control lines that reduce each slot's window of the transient to one row."""
    gates = cbank_gates(design)
    window = timing.slot - timing.window_start
    lines = [f"let {name} = vector({count})" for name in cbank_columns(design)[2:]]

    # Mark where each gate line is between its thresholds
    for gate in gates:
        lines.append(f"let between_{gate} = (v({gate}) gt 0.1 * v(vddd)) * (v({gate}) lt 0.9 * v(vddd))")

    lines += [
        "let slot = 0",
        f"while slot < {count}",
        f"  let update = {number(timing.first_slot + timing.update_start)} + slot * {number(timing.slot)}",
        f"  let begin = update + {number(timing.window_start - timing.update_start)}",
        f"  let mask = (time ge begin) * (time lt begin + {number(window)})",
        f"  let after = (time ge update) * (time lt begin + {number(window)})",
        "  let width = integ(mask)",
        "  let total = integ(v(vddd) * mask)",
        "  let supply[slot] = total[length(total) - 1] / width[length(width) - 1]",
    ]

    # Take each line's extremes over the window on both decoders, pushing the points outside the
    # window past either extreme, and the drawn line's last time between its thresholds
    for gate in gates:
        for prefix, node in (("", gate), ("ref_", f"xspice_{gate}")):
            lines += [
                f"  let {prefix}least_{gate}[slot] = vecmin(v({node}) * mask + 1e3 * (1 - mask))",
                f"  let {prefix}greatest_{gate}[slot] = vecmax(v({node}) * mask - 1e3 * (1 - mask))",
            ]
        lines += [
            f"  let last = vecmax(between_{gate} * after * time)",
            f"  let settle_{gate}_ns[slot] = 1e9 * (last - update) * (last gt update)",
        ]
    lines += ["  let slot = slot + 1", "end"]
    return lines


def held_analyses(design, codes, tones):
    """Control lines that hold the chain's latches at each code in turn and read the bank by AC analysis.

    altermod sets each latch's initial state, which the operating point takes, so the circuit is
    never parsed again. The sweep's three points are the low tone, their mean and the high tone.
    """
    gates = cbank_gates(design)
    plates = [f"cb{k}" for k in range(16)]
    lines = []
    for slot, code in enumerate(codes):
        bits = banks.code_bits(*code)
        lines += [f"altermod {CONTROL.lower()}:latch_{name} ic={bit}" for name, bit in bits.items()]
        lines += ["op", "set point = $curplot"]
        lines += [f"let level_{gate} = v({gate})" for gate in gates]

        # Read the capacitance from the current's quadrature part, and each plate's share of the top
        lines += [f"ac lin 3 {number(tones.low_hz)} {number(tones.high_hz)}", "set sweep = $curplot",
                  "let capacitance = real(-imag(i(Vtop)) / (2 * pi * frequency))",
                  "let low = capacitance[0]", "let high = capacitance[2]"]
        lines += [f"let share_{plate} = mag(v(xdut.{plate})[0]) / mag(v(top)[0])" for plate in plates]

        # Copy the readings into the row of this code
        lines.append("setplot $result")
        lines += [f"let held_{gate}[{slot}] = {{$point}}.level_{gate}" for gate in gates]
        lines += [f"let c_low_ff[{slot}] = 1e15 * {{$sweep}}.low", f"let c_high_ff[{slot}] = 1e15 * {{$sweep}}.high"]
        lines += [f"let plate_{plate}[{slot}] = {{$sweep}}.share_{plate}" for plate in plates]
    return lines


def cbank(design, codes=tuple(banks.CCODES), rcodes=None, timing=TIMING, tones=TONES):
    """The cbank bench: each code pair is shifted in through the scan chain and reaches the bank
    through the drawn decoder; then the chain's latches are held at each code and the bank read by
    AC analysis. By default a slot's rcode is its ccode, so that every R bank gate goes both ways."""
    codes = list(codes)
    rcodes = list(codes if rcodes is None else rcodes)
    if not codes:
        raise ValueError("the cbank bench needs at least one code")
    if len(rcodes) != len(codes):
        raise ValueError(f"the cbank bench has {len(codes)} ccodes and {len(rcodes)} rcodes")
    words = [banks.scan_word(code, rcode) for code, rcode in zip(codes, rcodes)]
    inputs, outputs = logic.decoder_ports(design)
    reference = [f"xspice_{name}" if name in outputs else name for name in control.ports(design)]
    columns = cbank_columns(design)
    stop = timing.slot_start(len(codes))

    lines = [
        f"* cbank bench of twd_cbank, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supply the control path. The C bank draws nothing from VCC, whose source only states the corner.",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "",
        "* Drive the top plate in the AC analyses",
        "Vtop top 0 dc 0 ac 1",
        "",
        "* Bank under test",
        "Xdut top 0 " + " ".join(f"g{k}" for k in range(16)) + " twd_cbank",
        "",
        "* Decoder under test, on the reference chain's latch outputs",
        f"Xdecoder {' '.join(inputs + outputs)} vddd 0 twd_decoder",
        "",
        "* Load each line with the rest of its switch gates and the bus estimate",
        *drive_loads(design, present={f"g{k}": 1 for k in range(16)}),
        "",
        "* Scan chain and reference decoder, its gate outputs on nodes of their own",
        f"{CONTROL} " + " ".join(reference) + f" {control.SUBCKT}",
        *control.subcircuit(design, (codes[0], rcodes[0])),
        "",
        "* Scan sources",
        *scan_sources(words, timing),
        "",
        ".control",
        "set num_threads=1",
        # Go straight to source stepping in each operating point. With Newton and gmin stepping
        # tried first, six codes on the extracted decoder took a quarter longer.
        "option noopiter gminsteps=0",
        f"tran 1p {number(stop)} 0 {number(timing.max_step)}",
        *window_loop(design, len(codes), timing),
        "",
        "setplot new",
        "set result = $curplot",
        f"compose ccode values {' '.join(str(c) for c in codes)}",
        f"compose rcode values {' '.join(str(r) for r in rcodes)}",
        *[f"let {name} = tran1.{name}" for name in columns[2:]],
        *held_analyses(design, list(zip(codes, rcodes)), tones),
        "",
        "setscale ccode",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CBANK_DATA} {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


AC_DATA = "ac.dat"
AC_POINT_DATA = "ac_point.dat"
MIDBAND_HZ = 2e9
SWEEP = (MIDBAND_HZ, 300e9, 50)
SIDES = ("p", "n")
REPLICA_RBANK = "replica_rbank"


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
    lines += [
        f"XQlevel vcc reference level 0 npn13G2 Nx={amp.follower_nx}",
        rppd("Rlevel", "level", "0", amp.pulldown_ohm),
        f"XQfollower follower level bias 0 npn13G2 Nx={amp.follower_nx}",
        rppd("Rfollower", "vcc", "follower", amp.follower_load_ohm),
        rppd("Rpulldown", "bias", "0", amp.pulldown_ohm),
        f"Cbias bias 0 {number(amp.decoupling_pf * 1e-12)}",
    ]
    return lines


def ac(design):
    """The ac bench: the amplifier of N extracted unit cells between its line sections."""
    amp, ln = design.amplifier, design.line
    stages = range(1, amp.stages + 1)
    gates = netlist.cbank_ports()[2:] + netlist.rbank_ports(design)[2:]
    z0 = number(ln.z0_ohm)
    lines = [
        f"* ac bench of twd_cell, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supplies, with VCAS at a fixed drop below VCC",
        "Vvcc vcc 0 {vdd}",
        "Vvddd vddd 0 {vddd}",
        f"Vvcas vcas 0 {{vdd-{number(amp.vcas_drop_v)}}}",
        "",
        "* Code under test, read back against the gates",
        "Vccode ccode_value 0 {ccode}",
        "Vrcode rcode_value 0 {rcode}",
        "",
        "* Source, AC-coupled through 2x50 ohm",
        "Vsource_p source_p 0 dc 0 ac 0.5",
        "Vsource_n source_n 0 dc 0 ac 0.5 180",
    ]
    for side in SIDES:
        lines.append(f"Rsource_{side} source_{side} couple_{side} {z0}")
        lines.append(f"Ccouple_{side} couple_{side} base_{side}_in {number(ln.coupling_pf * 1e-12)}")

    # Join the taps with line sections, padding the collector line to the base line's delay
    lines += ["", "* Base and collector lines"]
    for side in SIDES:
        base_taps = [f"base_{side}_{k}" for k in stages]
        collector_taps = [f"collector_{side}_{k}" for k in stages]
        lines += line(f"base_{side}", base_taps, f"base_{side}_in", f"base_{side}_end",
                      ln.base_l_ph, ln.series_ohm, ln.base_c_ff)
        lines += line(f"collector_{side}", collector_taps, f"collector_{side}_back", f"out_{side}",
                      ln.collector_l_ph, ln.series_ohm, ln.collector_c_ff + ln.padding_ff)

    lines += ["", "* Terminations: base line ends on the bias node, collector line back termination and load on VCC"]
    for side in SIDES:
        lines.append(f"Rend_{side} base_{side}_end bias {z0}")
        lines.append(f"Rback_{side} vcc collector_{side}_back {z0}")
        lines.append(f"Rload_{side} vcc out_{side} {z0}")

    lines += ["", "* Bias replica"] + replica(design)

    # Sense each half-stage's collector current with a zero-volt source
    lines += ["", "* Stages"]
    for k in stages:
        for side in SIDES:
            lines.append(f"Vsense_{side}_{k} collector_{side}_{k} stage_{side}_{k} 0")
        lines.append(f"Xstage{k} base_p_{k} base_n_{k} stage_p_{k} stage_n_{k} vcas 0 {' '.join(gates)} twd_cell")

    lines += [
        "",
        "* Scan chain and decoder, started at the code under test with sle high",
        "Xcontrol " + " ".join(control.ports(design)) + f" {control.SUBCKT}",
        *control.subcircuit(design, "parameters"),
        "Vsclk sclk 0 0",
        "Vsdi sdi 0 0",
        "Vsle sle 0 {vddd}",
        "Vsrst srst 0 0",
        "",
        ".control",
        "set num_threads=1",
        *ac_control(design),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_point_columns(design):
    """Columns of the operating point file, in the order the deck writes them."""
    stages = range(1, design.amplifier.stages + 1)
    gates = netlist.cbank_ports()[2:] + netlist.rbank_ports(design)[2:]
    return (["ccode", "rcode", "supply", "power_w"] + [f"gate_{g}" for g in gates]
            + [f"stage_{side}_{k}_ma" for k in stages for side in SIDES]
            + [f"q1_vce_{side}_{k}" for k in stages for side in SIDES])


def ac_control(design):
    """Operating point and one sweep from the midband frequency, each written for the post script.

    Every analysis of the extracted amplifier repeats its operating point, which took 24 s at
    slow_hot, so the midband gain is read from the sweep's first point rather than from an analysis
    of its own.
    """
    stages = range(1, design.amplifier.stages + 1)
    gates = netlist.cbank_ports()[2:] + netlist.rbank_ports(design)[2:]
    point = ac_point_columns(design)
    lines = [
        "op",
        "let ccode = v(ccode_value)",
        "let rcode = v(rcode_value)",
        "let supply = v(vddd)",
        "let power_w = -(v(vcc) * i(Vvcc) + v(vcc) * i(Vvcas) + v(vddd) * i(Vvddd))",
    ]
    lines += [f"let gate_{g} = v({g})" for g in gates]
    for k in stages:
        for side, emitter in (("p", "mn"), ("n", "mp")):
            # Side p's collector line takes outp, which the half on inn drives
            lines.append(f"let stage_{side}_{k}_ma = 1e3 * i(Vsense_{side}_{k})")
            lines.append(f"let q1_vce_{side}_{k} = v(stage_{side}_{k}) - v(xstage{k}.{emitter})")
    lines += [
        f"ac dec {SWEEP[2]} {number(SWEEP[0])} {number(SWEEP[1])}",
        "let response = 2 * mag(v(out_p) - v(out_n))",
        "let hz = real(frequency)",
        "setplot new",
        *[f"let {name} = op1.{name}" for name in point],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {AC_POINT_DATA} {' '.join(point)}",
        "setplot ac1",
        "setscale hz",
        f"wrdata {AC_DATA} hz response",
    ]
    return lines


SCAN_DATA = "scan.dat"

# Word A of the scan bench, as ccode and rcode. Neither it nor its complement is the default code.
SCAN_CODE = (13, 18)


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


CHAIN_TIMING = ChainTiming()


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


def complement(code):
    ccode, rcode = code
    return max(banks.CCODES) - ccode, max(banks.RCODES) - rcode


def scan_pattern(timing=CHAIN_TIMING):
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

    word = banks.scan_word(*SCAN_CODE)
    other = banks.scan_word(*complement(SCAN_CODE))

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


SCAN_SIGNALS = ("sdo",) + banks.SCAN_CHAIN


def scan_columns():
    """Columns of the scan bench's data file, in the order the deck writes them."""
    return (["sample", "at_ns", "supply"] + [f"dut_{signal}" for signal in SCAN_SIGNALS]
            + [f"ref_{signal}" for signal in SCAN_SIGNALS])


def sample_loop(samples, timing, data):
    """Control lines that reduce each sample's window to one row of the data file."""
    columns = scan_columns()
    count = len(samples)
    lines = [f"compose sample_end values {' '.join(number(s.time) for s in samples)}",
             f"let sample = vector({count})",
             "let at_ns = 1e9 * sample_end"]
    lines += [f"let {name} = vector({count})" for name in columns[2:]]

    # Take each level's mean over the window before its sample time
    lines += [
        "let slot = 0",
        f"while slot < {count}",
        "  let until = sample_end[slot]",
        f"  let mask = (time gt until - {number(timing.window)}) * (time le until)",
        "  let width = integ(mask)",
        "  let total = integ(v(vddd) * mask)",
        "  let supply[slot] = total[length(total) - 1] / width[length(width) - 1]",
    ]
    for signal in SCAN_SIGNALS:
        for side, node in (("dut", signal), ("ref", f"xspice_{signal}")):
            lines += [
                f"  let total = integ(v({node}) * mask)",
                f"  let {side}_{signal}[slot] = total[length(total) - 1] / width[length(width) - 1]",
            ]
    lines += ["  let slot = slot + 1", "end"]

    # Write one row a sample
    lines.append("setplot new")
    lines += [f"let {name} = tran1.{name}" for name in columns]
    lines += ["setscale sample", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(columns)}"]
    return lines


def scan(design, timing=CHAIN_TIMING):
    """The scan bench: twd_scan against the XSPICE chain on the same sources."""
    pattern = scan_pattern(timing)
    reference = [name if name in ("sclk", "sdi", "sle", "srst") else f"xspice_{name}"
                 for name in control.ports(design)]

    lines = [
        f"* scan bench of twd_scan, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supply the chain. It draws nothing from VCC, whose source only states the corner.",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "",
        "* Chain under test",
        "Xdut sclk sdi sle srst " + " ".join(SCAN_SIGNALS) + " vddd 0 twd_scan",
        "",
        "* Reference chain and decoder on the same sources, its gate outputs on nodes of their own",
        "Xreference " + " ".join(reference) + f" {control.SUBCKT}",
        *control.subcircuit(design),
        "",
        "* Scan sources, srst high from the start",
        *pwl("Vsclk", "sclk", pattern.clock),
        *pwl("Vsdi", "sdi", pattern.data),
        *pwl("Vsle", "sle", pattern.update),
        *pwl("Vsrst", "srst", pattern.reset),
        "",
        ".control",
        "set num_threads=1",
        # Step at most half a sample window, so that every window holds simulated points. Steps of a
        # fifth of it took half as long again and moved no level by more than 4 mV.
        f"tran 10p {number(pattern.stop)} 0 {number(timing.window / 2)}",
        *sample_loop(pattern.samples, timing, SCAN_DATA),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DRIVE_DATA = "drive.dat"


@dataclass(frozen=True)
class DriveTiming:
    """Times in seconds of the drive bench: every input steps high once."""
    step: float = 0.1e-9
    edge: float = 20e-12
    stop: float = 3e-9
    max_step: float = 5e-12


DRIVE_TIMING = DriveTiming()


def drive_loads(design, present=None):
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


def drive(design, timing=DRIVE_TIMING):
    """The drive bench: every input of twd_decoder steps high, so that all 21 gate lines rise into their loads."""
    inputs, outputs = logic.decoder_ports(design)
    edge = f"pwl(0 0 {number(timing.step)} 0 {number(timing.step + timing.edge)} {{vddd}})"
    lines = [
        f"* drive bench of twd_decoder, generated by bocsizer netlist from {design.path.as_posix()}, do not edit",
        "",
        "* Supply the decoder. It draws nothing from VCC, whose source only states the corner.",
        "Vvddd vddd 0 {vddd}",
        "Vvcc vcc 0 {vdd}",
        "",
        "* Decoder under test",
        f"Xdut {' '.join(inputs + outputs)} vddd 0 twd_decoder",
        "",
        "* Step every input high",
        *[f"V{name} {name} 0 {edge}" for name in inputs],
        "",
        "* Load each line with its switch gates in every bank and the bus estimate",
        *drive_loads(design),
        "",
        ".control",
        "set num_threads=1",
        f"tran {number(timing.max_step)} {number(timing.stop)} 0 {number(timing.max_step)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DRIVE_DATA} vddd {' '.join(outputs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WRITERS = {"cbank": cbank, "ac": ac, "scan": scan, "drive": drive}


def write_benches(design, folder, benches=BENCHES):
    return netlist.write_files(design, folder, benches, WRITERS, ".sp", "deck")
