# Distributed amplifier model

import functools
import math
from dataclasses import dataclass

import numpy as np

from bocsizer import banks, device, extracted, netlist, stage
from bocsizer.benches import ac
from bocsizer.design import replica_ratio, stage_ma
from bocsizer.extracted import NONE

# Base-emitter voltage of the first device run, before the bias is known
FIRST_VBE_V = 0.9

# Range and bisection steps of the rppd factor that fits the R bank to its measured value
FIT_RANGE = (0.25, 4.0)
FIT_STEPS = 60


@dataclass(frozen=True)
class Bias:
    """Predicted stage bias at one corner and rcode."""
    stage_ma: float
    bank_ohm: float
    emitter_v: float
    middle_v: float
    collector_v: float


@dataclass(frozen=True)
class Prediction:
    corner: str
    ccode: int
    rcode: int
    bias: Bias
    point: device.Point
    parasitics: extracted.Parasitics
    gain_db: float
    bw_ghz: float
    hz: tuple
    response: tuple


def gain_db(stages, gm_s, z0_ohm):
    """Midband gain of N lossless stages (3.1-1)."""
    return 20 * math.log10(stages * gm_s * z0_ohm / 2)


def stages_for(target_db, margin_db, gm_s, z0_ohm):
    """Least stage count whose 3.1-1 gain reaches target plus margin."""
    needed = 10 ** ((target_db + margin_db) / 20) * 2 / (gm_s * z0_ohm)
    return max(1, math.ceil(needed - 1e-9))


def rbank_ohm(design, rcode, passives, factor=1.0):
    """The R bank at a corner: every rppd scaled as the reference and by factor, switches at the corner's on-resistance."""
    r = design.rbank
    conductance = 1 / (banks.rppd_ohm(r.fixed_w_um, r.fixed_l_um) * passives.rppd_scale * factor)
    for branch in banks.rbank_branches(design):
        if rcode >> branch.bit & 1:
            rppd = banks.rppd_ohm(branch.rppd_w_um, branch.rppd_l_um) * passives.rppd_scale * factor
            conductance += 1 / (rppd + passives.switch_on_ohm_um / branch.switch_w_um)
    return 1 / conductance


def rbank_fit(design, rcode, passives, target_ohm):
    """The factor on every R bank rppd that gives the bank target_ohm at DC, found by bisection.

    The device run measures the drawn bank, which differs from the sum of its rppd and switches, each
    scaled as the reference rppd, by up to 3 % at slow_hot and fast_cold. Scaling the rppd keeps the
    branch model's DC figure on the measured one.
    """
    low, high = FIT_RANGE
    if not rbank_ohm(design, rcode, passives, low) <= target_ohm <= rbank_ohm(design, rcode, passives, high):
        raise ValueError(f"no rppd factor from {low:g} to {high:g} gives the R bank {target_ohm:g} ohm at rcode {rcode}")
    for _ in range(FIT_STEPS):
        middle = (low + high) / 2
        if rbank_ohm(design, rcode, passives, middle) < target_ohm:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def off_switch(net, node, w_um, ff_um, ohm_um):
    """An open switch from node to ground: its capacitance, behind its series resistance where one was measured."""
    if ohm_um > 0:
        inner = f"{node}_off"
        net.resistor(node, inner, ohm_um / w_um)
        node = inner
    net.capacitor(node, "0", ff_um * w_um)


def rbank_elements(net, design, rcode, passives, factor, top, name):
    """The R bank at a corner: the fixed rppd, and each branch's rppd in series with its switch, on or off."""
    r = design.rbank
    net.resistor(top, "0", banks.rppd_ohm(r.fixed_w_um, r.fixed_l_um) * passives.rppd_scale * factor)
    for branch in banks.rbank_branches(design):
        middle = f"{name}_{branch.bit}"
        net.resistor(top, middle, banks.rppd_ohm(branch.rppd_w_um, branch.rppd_l_um) * passives.rppd_scale * factor)
        if rcode >> branch.bit & 1:
            net.resistor(middle, "0", passives.switch_on_ohm_um / branch.switch_w_um)
        else:
            off_switch(net, middle, branch.switch_w_um, passives.switch_off_ff_um, passives.switch_off_ohm_um)


def cbank_elements(net, design, ccode, passives, top, name):
    """The C bank at a corner: each MIM in series with its switch, on or off."""
    engaged = banks.code_map(design, ccode)
    for unit in banks.cbank_units(design):
        plate = f"{name}_{unit.index}"
        net.capacitor(top, plate, banks.cmim_ff(unit.side_um, unit.side_um) * passives.cmim_scale)
        if unit.index in engaged:
            net.resistor(plate, "0", passives.switch_on_ohm_um / unit.switch_w_um)
        else:
            off_switch(net, plate, unit.switch_w_um, passives.switch_off_ff_um, passives.switch_off_ohm_um)


def cbank_capacitance_ff(design, ccode, passives, hz):
    """The C bank's capacitance at hz, the imaginary part of its admittance over omega."""
    net = stage.Network()
    net.index("top")
    cbank_elements(net, design, ccode, passives, "top", "plate")
    y = net.reduce(["top"], [hz])[0, 0, 0]
    return y.imag / stage.omega(hz) * 1e15


def drawn_emitter(design, network, passives, ccode, rcode, factor, hz):
    """The extracted emitter side of both halves, reduced to the admittance that one Q2 emitter sees in
    differential mode, one a frequency. The emitters are the network's ports, every other net is free."""
    levels, values = emitter_key(design, network, passives, ccode, rcode)
    return differential_half(emitter_modes(network, levels, values, passives.rppd_scale * factor).admittance(hz))


def emitter_key(design, network, passives, ccode, rcode):
    """The gate line levels of a code pair and the bank values of a corner, by which the stamped emitter
    side is kept."""
    names = [f"g{k}" for k in range(16)] + [f"r{bit}" for bit in range(design.rbank.bits)]
    levels = dict(zip(names, banks.line_levels(design, ccode, rcode)))
    for drain, _, gate, _ in network.switches:
        if gate not in levels:
            raise extracted.ExtractedError(f"a switch on {drain} takes gate line {gate}, which no code sets")
    values = (passives.cmim_scale, passives.switch_on_ohm_um, passives.switch_off_ff_um, passives.switch_off_ohm_um)
    return tuple(sorted(levels.items())), values


def differential_half(y):
    """The admittance of one half in differential mode, from the two emitters' matrices, one a frequency."""
    return ((y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 2)[:, None, None]


def forget_reductions():
    """Drop the kept emitter networks and their modal forms, so that the next prediction makes its own."""
    emitter_modes.cache_clear()
    emitter_stamps.cache_clear()


# Keep the stamped network a corner and code, since the R bank scale search only reweights its rppd
@functools.lru_cache(maxsize=64)
def emitter_stamps(network, levels, values):
    """The drawn emitter side on its extracted nets, with the two emitters first and every rppd at unit
    scale under a kind of its own."""
    cmim_scale, on_ohm_um, off_ff_um, off_ohm_um = values
    levels = dict(levels)
    net = stage.Network()
    node = lambda name: "0" if name in network.grounds else name
    for name in network.emitters:
        net.index(name)

    # Stamp the wiring, the rppd and MIMs, then each switch as its gate line sets it
    for a, b, ohm in network.resistors:
        net.resistor(node(a), node(b), ohm)
    for a, b, ff in network.capacitors:
        net.capacitor(node(a), node(b), ff)
    for a, b, w_um, l_um in network.rppd:
        net.resistor(node(a), node(b), banks.rppd_ohm(w_um, l_um), kind="rppd")
    for a, b, w_um, l_um in network.mims:
        net.capacitor(node(a), node(b), banks.cmim_ff(w_um, l_um) * cmim_scale)
    for drain, source, gate, w_um in network.switches:
        if levels[gate]:
            net.resistor(node(drain), node(source), on_ohm_um / w_um)
        else:
            for terminal in (drain, source):
                if node(terminal) != "0":
                    off_switch(net, node(terminal), w_um, off_ff_um, off_ohm_um)
    return net


# Keep the modal forms, since a sizing search asks for the same corner, code and scale at every candidate
@functools.lru_cache(maxsize=256)
def emitter_modes(network, levels, values, rppd_scale):
    """The modal form of the drawn emitter side with every rppd at rppd_scale, for any frequency."""
    net = emitter_stamps(network, levels, values)
    try:
        return net.modes(list(network.emitters), {"rppd": 1 / rppd_scale})
    except ValueError as error:
        raise extracted.ExtractedError(f"the drawn emitter side does not reduce: {error}") from None


def emitter_elements(net, design, passives, ccode, rcode, bank_ohm, parasitics, hz, node, emitter_ph=0.0):
    """The emitter network from node to ground: the banks as the record draws them, or the extracted
    emitter side, behind the emitter path's inductance when it is asked for."""
    bank = node
    if emitter_ph > 0:
        bank = f"{node}_path"
        net.inductor(node, bank, emitter_ph)
    factor = rbank_fit(design, rcode, passives, bank_ohm)
    if parasitics.emitter is None:
        rbank_elements(net, design, rcode, passives, factor, bank, "branch")
        cbank_elements(net, design, ccode, passives, bank, "plate")
    else:
        net.table([bank], drawn_emitter(design, parasitics.emitter, passives, ccode, rcode, factor, hz))


def stage_elements(net, design, point, ccode, rcode, bank_ohm, parasitics, hz, emitter_ph=0.0):
    """One half-stage: Q2 under Q1, its emitter network and Q1's base network, between two taps."""
    cell = design.cell
    stage.npn_elements(net, point.q2, "middle", "base", "emitter", "q2")
    stage.npn_elements(net, point.q1, "collector", "cascode", "middle", "q1")

    emitter_elements(net, design, point.passives, ccode, rcode, bank_ohm, parasitics, hz, "emitter", emitter_ph)

    # Cascode base: damping to VCAS and decoupling to ground
    damping = banks.rppd_ohm(cell.damp_w_um, cell.damp_l_um) * point.passives.rppd_scale
    net.resistor("cascode", "0", point.passives.resistors.get("damping", damping))
    net.capacitor("cascode", "0",
                  banks.cmim_ff(cell.decoupling_side_um, cell.decoupling_side_um) * point.passives.cmim_scale)

    # Wiring capacitances; across the halves, the far end moves opposite
    for a, b, anti, ff in parasitics.capacitances:
        if b is None:
            net.capacitor(a, "0", ff)
        elif a == b:
            net.capacitor(a, "0", extracted.anti_weight(a, b, anti) * ff if anti else 0)
        elif anti:
            for x, y in ((a, b), (b, a)):
                net.capacitor(x, "0", ff)
                net.transcapacitance(x, "0", y, "0", ff)
        else:
            net.capacitor(a, b, ff)


def stage_two_port(design, point, ccode, rcode, bank_ohm, parasitics, hz, emitter_ph=0.0):
    """Admittance matrices of one half-stage between its base tap and its collector tap, one a frequency."""
    net = stage.Network()
    net.index("base")
    net.index("collector")
    stage_elements(net, design, point, ccode, rcode, bank_ohm, parasitics, hz, emitter_ph)
    return net.reduce(["base", "collector"], hz)


def amplifier_network(design, cell, hz):
    """The half-circuit of the ac bench: source, lines, terminations, and every stage as the two-port cell."""
    amp, ln = design.amplifier, design.line
    n = amp.stages
    net = stage.Network()

    # Source through its resistance and the coupling capacitor
    net.resistor("couple", "0", ln.z0_ohm)
    net.capacitor("couple", "base_0", ln.coupling_pf * 1e3)

    # Lines with half sections at both ends; the series resistance needs a node of its own
    for name, l_ph, tap_ff, start, end in (
            ("base", ln.base_l_ph, ln.base_c_ff, "base_0", "base_end"),
            ("collector", ln.collector_l_ph, ln.collector_c_ff + ln.padding_ff, "collector_back", "out")):
        nodes = [start] + [f"{name}_{k}" for k in range(1, n + 1)] + [end]
        for k, (a, b) in enumerate(zip(nodes, nodes[1:])):
            share = 0.5 if k in (0, n) else 1.0
            middle = a
            if ln.series_ohm > 0:
                middle = f"{name}_inner_{k}"
                net.resistor(middle, b, ln.series_ohm * share)
            net.inductor(a, middle, l_ph * share)
        for tap in nodes[1:-1]:
            if tap_ff > 0:
                net.capacitor(tap, "0", tap_ff)

    # Terminations to AC ground: the bias node and VCC are grounds in differential mode
    for node in ("base_end", "collector_back", "out"):
        net.resistor(node, "0", ln.z0_ohm)

    # Stages as two-ports between their taps
    for k in range(1, n + 1):
        net.two_port(f"base_{k}", f"collector_{k}", cell)
    return net


def gains(design, cell, hz):
    """Differential gain, as the ac bench reads it, with every stage the two-port cell, one a frequency."""
    net = amplifier_network(design, cell, hz)
    volts = net.solve(hz, {"couple": 1 / design.line.z0_ohm})
    return list(2 * np.abs(volts[:, net.nodes["out"]]))


def response(design, point, ccode, rcode, bank_ohm, parasitics, hz, emitter_ph=0.0):
    """Differential gain of the amplifier of half-stages at one operating point, code and R bank value."""
    return gains(design, stage_two_port(design, point, ccode, rcode, bank_ohm, parasitics, hz, emitter_ph), hz)


def sweep_hz(per_decade=None):
    """The ac bench's frequencies from the midband frequency up, at its own or another count a decade."""
    start, stop, bench_per_decade = ac.SWEEP
    per_decade = per_decade or bench_per_decade
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def bandwidth_hz(hz, gains):
    """3-dB bandwidth against the first point, read as the post script reads the bench."""
    rows = [{"hz": f, "response": g} for f, g in zip(hz, gains)]
    return ac.crossing_hz(rows, gains[0] / math.sqrt(2), hz[0])


def predict_bias(design, corner, rcode, passives, parasitics, devices=None, rbank_scale=1.0):
    """Stage current and node levels, from the replica and the first devices' dynamic resistance.

    The replica sets the Q2 base at its own Vbe plus IREF through the R bank copies. The stage
    current then moves by what its Vbe, its emitter wiring and the base line's drop take from that.
    """
    amp, ln = design.amplifier, design.line
    nominal = stage_ma(design) * 1e-3
    bank = passives.resistors.get("bank", rbank_ohm(design, rcode, passives)) * rbank_scale
    total = bank + parasitics.emitter_wiring_dc_ohm
    current = nominal
    vbe_q1 = FIRST_VBE_V
    if devices is not None:
        q2, q1, replica = devices["q2"], devices["q1"], devices["replica"]
        dynamic = 1 / q2.gm_s + q2.re_ohm * (1 + 1 / q2.beta) + q2.rb_ohm / q2.beta
        base_drop = ln.z0_ohm * amp.stages * q2.ib_ma * 1e-3

        # The replica's emitter carries IREF and the base currents of its cascode and of itself
        emitter = amp.iref_ma * 1e-3 * (1 + 1 / replica.beta_dc) ** 2
        moved = emitter - (replica.ic_ma + replica.ib_ma) * 1e-3
        level = (replica.vbe_v + moved * (1 / replica.gm_s + replica.re_ohm)
                 + emitter * replica_ratio(design) * bank)
        shortfall = q2.vbe_v + (q2.ic_ma + q2.ib_ma) * 1e-3 * total + base_drop - level
        current = q2.ic_ma * 1e-3 - shortfall / (dynamic + total)
        vbe_q1 = q1.vbe_v
    vcas = corner.vdd - amp.vcas_drop_v
    middle = vcas - vbe_q1
    collector = corner.vdd - amp.stages * current * ln.z0_ohm / 2
    return Bias(current * 1e3, bank, current * total, middle, collector)


def corner_resistors(design, rcode):
    """Deck lines of the R bank at rcode and of the damping resistor, to be measured at the corner."""
    gates = [("bank_gate" if rcode >> bit & 1 else "0") for bit in range(design.rbank.bits)]
    cell = design.cell
    bank = netlist.rbank_lines(design, "bank_copy", bottom="bottom", bulk="0")
    bank += ["Vbank_gate bank_gate 0 {vddd}", f"Xbank bank_top 0 {' '.join(gates)} bank_copy"]
    damping = [f"Xdamping damping_top 0 0 rppd w={netlist.microns(cell.damp_w_um)} l={netlist.microns(cell.damp_l_um)}"]
    return {"bank": bank, "damping": damping}


def devices_at(design, corner, header, bias, folder, rcode):
    """The two devices of a half-stage and the replica's, which carries IREF at the stage's Vce, with the
    R bank and the damping resistor as the corner makes them."""
    amp = design.amplifier
    vce = bias.middle_v - bias.emitter_v
    biases = {
        "q2": device.Bias(design.cell.q2_nx, bias.stage_ma, vce, bias.emitter_v),
        "q1": device.Bias(design.cell.q1_nx, bias.stage_ma, bias.collector_v - bias.middle_v, bias.middle_v),
        "replica": device.Bias(amp.replica_nx, amp.iref_ma, vce, amp.iref_ma * 1e-3 * bias.bank_ohm * replica_ratio(design)),
    }
    return device.measure(header, biases, corner.vddd, corner.temp, folder,
                          resistors=corner_resistors(design, rcode))


def operating_point(design, corner, header, rcode, folder, netlist=None, rbank_scale=1.0):
    """Device parameters at the predicted bias: a first run at the nominal bias gives the corner's
    passives and the devices' dynamic resistance, and a second runs at the bias they predict."""
    first = predict_bias(design, corner, rcode, nominal_passives(design), NONE, rbank_scale=rbank_scale)
    devices, passives = devices_at(design, corner, header, first, folder, rcode)
    parasitics = NONE
    if netlist is not None:
        parasitics = extracted.parasitics(netlist, design, passives, rcode, rbank_ohm(design, rcode, passives))
    bias = predict_bias(design, corner, rcode, passives, parasitics, devices, rbank_scale)
    devices, passives = devices_at(design, corner, header, bias, folder, rcode)
    return bias, device.Point(corner.name, passives=passives, **devices), parasitics


def nominal_passives(design):
    """The passives as the record states them, at tt and 27 C."""
    return device.Passives(rppd_ohm=0.0, rppd_scale=1.0, switch_on_ohm_um=design.devices.switch_on_ohm_um,
                           cmim_ff=0.0, cmim_scale=1.0, switch_off_ff_um=design.devices.switch_off_ff_per_um)


def predict(design, corner, header, ccode, rcode, folder, netlist=None, hz=None, rbank_scale=1.0, emitter_ph=0.0):
    """Gain and bandwidth at one corner and code, with the R bank optionally scaled from its drawn values
    and the emitter path's inductance optionally in series with each Q2 emitter."""
    bias, point, parasitics = operating_point(design, corner, header, rcode, folder, netlist, rbank_scale)
    hz = list(hz or sweep_hz())
    values = response(design, point, ccode, rcode, bias.bank_ohm, parasitics, hz, emitter_ph)
    corner_hz = bandwidth_hz(hz, values)
    return Prediction(corner.name, ccode, rcode, bias, point, parasitics, 20 * math.log10(values[0]),
                      (corner_hz or float("nan")) / 1e9, tuple(hz), tuple(values))
