# Tuning banks

import math
from dataclasses import dataclass

# cap_cmim at tt, from the kit's model card
CMIM_AREA_FF_PER_UM2 = 1.5
CMIM_PERIMETER_FF_PER_UM = 0.04

# rppd at tt, from the kit's model card
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_WIDTH_OFFSET_UM = 0.012

# Thermometer outputs 0 to 14 for each decoder input c4 c3 c2 c1. The thesis
# "Ultra-Wideband Driver Design for 200Gb/s Mach-Zehnder Modulator in SiGe Technology"
# gives the count of outputs on in Table 3.2-1, and each row here turns on that many,
# lowest output first. Output k drives the C unit drawn k-th.
DECODER_TABLE = {
    "0000": "000000000000000",
    "0001": "100000000000000",
    "0010": "110000000000000",
    "0011": "111000000000000",
    "0100": "111100000000000",
    "0101": "111110000000000",
    "0110": "111111000000000",
    "0111": "111111100000000",
    "1000": "111111110000000",
    "1001": "111111111000000",
    "1010": "111111111100000",
    "1011": "111111111110000",
    "1100": "111111111111000",
    "1101": "111111111111100",
    "1110": "111111111111110",
    "1111": "111111111111111",
}

THERMOMETER_OUTPUTS = 15
SMALL_UNIT = 15
CCODES = range(32)
RCODES = range(32)

# Scan chain from sdi to sdo; the word rcode * 32 + ccode shifts in MSB first
SCAN_CHAIN = ("c0", "c1", "c2", "c3", "c4", "k0", "k1", "k2", "k3", "k4")
DEFAULT_CCODE = 16
DEFAULT_RCODE = 16


@dataclass(frozen=True)
class Unit:
    index: int
    side_um: float
    switch_w_um: float
    switch_l_um: float


@dataclass(frozen=True)
class Branch:
    bit: int
    rppd_w_um: float
    rppd_l_um: float
    switch_w_um: float
    switch_l_um: float
    fingers: int


def decoder_outputs(value):
    """Thermometer outputs 0 to 14 that the decoder's table gives for a 4-bit input."""
    if type(value) is not int or not 0 <= value < 16:
        raise ValueError(f"decoder input {value} is outside 0 to 15")
    return tuple(int(bit) for bit in DECODER_TABLE[format(value, "04b")])


def check_ccode(ccode):
    if type(ccode) is not int or ccode not in CCODES:
        raise ValueError(f"ccode {ccode} is outside 0 to 31")


def check_rcode(rcode):
    if type(rcode) is not int or rcode not in RCODES:
        raise ValueError(f"rcode {rcode} is outside 0 to 31")


def code_map(design, ccode):
    """The C bank branches that a ccode must engage: the first ccode >> 1 units of the fill order, 15 for bit 0."""
    check_ccode(ccode)
    engaged = set(design.cbank.fill_order[: ccode >> 1])
    if ccode & 1:
        engaged.add(SMALL_UNIT)
    return frozenset(engaged)


def ccode_branches(design, ccode):
    """The C bank branches that the decoder's table engages for a ccode."""
    check_ccode(ccode)
    outputs = decoder_outputs(ccode >> 1)
    engaged = {design.cbank.fill_order[k] for k, on in enumerate(outputs) if on}
    if ccode & 1:
        engaged.add(SMALL_UNIT)
    return frozenset(engaged)


def gate_levels(design, ccode):
    """Levels of the C bank gates g0 to g15 that the decoder gives for a ccode."""
    engaged = ccode_branches(design, ccode)
    return tuple(int(k in engaged) for k in range(16))


def line_levels(design, ccode, rcode):
    """Levels of all gate lines, g0 to g15 and then r0 up, that the decoder gives for a code pair."""
    check_rcode(rcode)
    return gate_levels(design, ccode) + tuple(rcode >> k & 1 for k in range(design.rbank.bits))


def code_bits(ccode, rcode):
    """Each scan bit's value, by name, for a code pair."""
    check_ccode(ccode)
    check_rcode(rcode)
    bits = {f"c{k}": ccode >> k & 1 for k in range(5)}
    bits.update({f"k{k}": rcode >> k & 1 for k in range(5)})
    return bits


def scan_word(ccode, rcode):
    """Bits in the order they enter sdi, so that the first one ends next to sdo."""
    bits = code_bits(ccode, rcode)
    return [bits[name] for name in reversed(SCAN_CHAIN)]


def read_code(gates, resistor_gates):
    """The ccode and rcode that gate levels g0 to g15 and r0 to r4 apply, by count of thermometer units."""
    if len(gates) != 16 or len(resistor_gates) != 5:
        raise ValueError(f"expected 16 C bank gates and 5 R bank gates, got {len(gates)} and {len(resistor_gates)}")
    ccode = 2 * sum(gates[k] for k in range(16) if k != SMALL_UNIT) + gates[SMALL_UNIT]
    rcode = sum(bit << k for k, bit in enumerate(resistor_gates))
    return ccode, rcode


def cmim_ff(w_um, l_um):
    return CMIM_AREA_FF_PER_UM2 * w_um * l_um + CMIM_PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def rppd_ohm(w_um, l_um):
    return RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_END_OHM_UM / w_um


def switch_on_ohm(design, w_um):
    return design.devices.switch_on_ohm_um / w_um


def switch_off_ff(design, w_um):
    return design.devices.switch_off_ff_per_um * w_um


def series(a, b):
    return a * b / (a + b)


def cbank_units(design):
    c = design.cbank
    units = [Unit(k, c.unit_side_um, c.switch_w_um, c.switch_l_um) for k in range(c.units)]
    units.append(Unit(SMALL_UNIT, c.small_side_um, c.small_switch_w_um, c.switch_l_um))
    return units


def unit_ff(unit, design, engaged):
    """A branch's capacitance at low frequency; an open switch leaves its off-capacitance in series."""
    cap = cmim_ff(unit.side_um, unit.side_um)
    if engaged:
        return cap
    return series(cap, switch_off_ff(design, unit.switch_w_um))


def cbank_ff(design, ccode):
    engaged = code_map(design, ccode)
    return sum(unit_ff(u, design, u.index in engaged) for u in cbank_units(design))


def unit_effective_ff(unit, design, engaged, hz):
    """A branch's capacitance seen at hz, the imaginary part of its admittance over omega."""
    omega = 2 * math.pi * hz
    plate = 1 / (1j * omega * cmim_ff(unit.side_um, unit.side_um) * 1e-15)
    if engaged:
        switch = switch_on_ohm(design, unit.switch_w_um)
    else:
        switch = 1 / (1j * omega * switch_off_ff(design, unit.switch_w_um) * 1e-15)
    return (1 / (plate + switch)).imag / omega * 1e15


def cbank_effective_ff(design, ccode, hz):
    engaged = code_map(design, ccode)
    return sum(unit_effective_ff(u, design, u.index in engaged, hz) for u in cbank_units(design))


def cbank_steps(design):
    values = [cbank_ff(design, code) for code in CCODES]
    return [b - a for a, b in zip(values, values[1:])]


def step_sizes(design):
    """The two alternating steps: adding the small unit, and trading it for a thermometer unit."""
    units = cbank_units(design)
    small = units[SMALL_UNIT]
    thermometer = units[0]
    small_step = unit_ff(small, design, True) - unit_ff(small, design, False)
    unit_step = unit_ff(thermometer, design, True) - unit_ff(thermometer, design, False)
    return small_step, unit_step - small_step


def step_range(steps):
    """Least and greatest of a list of steps."""
    if not steps:
        raise ValueError("no steps to compare")
    least = greatest = steps[0]
    for step in steps[1:]:
        if step < least:
            least = step
        if step > greatest:
            greatest = step
    return least, greatest


def rbank_branches(design):
    r = design.rbank
    branches = []
    for bit in range(r.bits):
        scale = 2**bit
        switch_w = r.switch_w_um * scale
        fingers = max(1, math.ceil(switch_w / r.finger_w_um - 1e-9))
        branches.append(Branch(bit, r.branch_w_um * scale, r.branch_l_um, switch_w, r.switch_l_um, fingers))
    return branches


def branch_ohm(design, branch):
    return rppd_ohm(branch.rppd_w_um, branch.rppd_l_um) + switch_on_ohm(design, branch.switch_w_um)


def rbank_ohm(design, rcode):
    r = design.rbank
    if not 0 <= rcode < 2**r.bits:
        raise ValueError(f"rcode {rcode} is outside 0 to {2**r.bits - 1}")
    conductance = 1 / rppd_ohm(r.fixed_w_um, r.fixed_l_um)
    for branch in rbank_branches(design):
        if rcode >> branch.bit & 1:
            conductance += 1 / branch_ohm(design, branch)
    return 1 / conductance
