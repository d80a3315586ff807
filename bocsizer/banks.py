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

# Switches on for each decoder input, MSB first, as in Table 3.2-1 of the thesis
# "Ultra-Wideband Driver Design for 200Gb/s Mach-Zehnder Modulator in SiGe Technology".
DECODER_TABLE = {
    "0000": 0, "0001": 1, "0010": 2, "0011": 3,
    "0100": 4, "0101": 5, "0110": 6, "0111": 7,
    "1000": 8, "1001": 9, "1010": 10, "1011": 11,
    "1100": 12, "1101": 13, "1110": 14, "1111": 15,
}

THERMOMETER_OUTPUTS = 15
SMALL_UNIT = 15
CCODES = range(32)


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
    """Thermometer outputs 0 to 14 for a 4-bit decoder input."""
    if not 0 <= value < 16:
        raise ValueError(f"decoder input {value} is outside 0 to 15")
    count = DECODER_TABLE[format(value, "04b")]
    return tuple(int(k < count) for k in range(THERMOMETER_OUTPUTS))


def ccode_branches(design, ccode):
    """The C bank branches that a ccode engages: thermometer units by fill order, 15 for the small unit."""
    if type(ccode) is not int or ccode not in CCODES:
        raise ValueError(f"ccode {ccode} is outside 0 to 31")
    outputs = decoder_outputs(ccode >> 1)
    engaged = {design.cbank.fill_order[k] for k, on in enumerate(outputs) if on}
    if ccode & 1:
        engaged.add(SMALL_UNIT)
    return frozenset(engaged)


def gate_levels(design, ccode):
    """Levels of the C bank gates g0 to g15 for a ccode."""
    engaged = ccode_branches(design, ccode)
    return tuple(int(k in engaged) for k in range(16))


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
    engaged = ccode_branches(design, ccode)
    return sum(unit_ff(u, design, u.index in engaged) for u in cbank_units(design))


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
