# Gate driver sizing

import math

import pytest
from conftest import ROOT, run_ngspice

from bocsizer import design, device, logic, netlist

# The record states both figures to three digits, and the kit's models do not move between runs
DEVICE_TOLERANCE = 0.02

# Ramp the switch gate from 0 to VDDD after 0.1 ns over 1 ns, and count its charge to 1.5 ns
RAMP_START_NS = 0.1
RAMP_NS = 1.0
CHARGE_END_NS = 1.5

UNITS = {"pmos_sat_ua_per_um": "uA/um", "gate_ff_per_um": "fF/um"}
OUTPUTS = [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(5)]

# Round figures for the arithmetic, so the hand numbers below do not follow the measured record
ROUND = (("logic", "gate_ff_per_um", 2.0), ("logic", "pmos_sat_ua_per_um", 100.0), ("logic", "bus_um", 800.0),
         ("logic", "wire_ff_per_um", 0.25), ("logic", "rise_target_ns", 0.5), ("logic", "taper", 4.0))


def slow_hot():
    corners = {c.name: c for c in device.read_corners(ROOT / device.LIMITS)}
    return corners["slow_hot"]


def deviation(name, measured, expected, unit):
    """Relative error of a record value against ngspice; raises past DEVICE_TOLERANCE."""
    error = expected / measured - 1
    print(f"{name}: ngspice {measured:.4f} {unit}, record {expected:.4f} {unit} ({error:+.2%})")
    if not math.isfinite(error) or abs(error) > DEVICE_TOLERANCE:
        raise ValueError(f"{name} {expected} {unit} is {error:+.2%} off ngspice's {measured:.4f} {unit}")
    return error


# Device figures at slow_hot

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The pmos saturation current a micrometre, and the switch's gate charge over VDDD a micrometre."""
    record = design.load(ROOT / "design" / "twdriver.toml")
    corner = slow_hot()
    drivers, cbank, supply = record.logic, record.cbank, corner.vddd
    lines = [
        "* driver device figures at slow_hot", device.corner_header(corner).strip(),
        f"Vdrain drain 0 {-supply}",
        f"Vgate gate 0 {-supply}",
        f"XP drain gate 0 0 sg13_lv_pmos w={netlist.microns(drivers.pmos_w_um)} "
        f"l={netlist.microns(drivers.l_um)} ng=1",
        f"Vswitch switch 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {supply})",
        f"XM 0 switch 0 0 sg13_lv_nmos w={netlist.microns(cbank.switch_w_um)} l={netlist.microns(cbank.switch_l_um)} ng=1",
        ".control",
        "set num_threads=1",
        "op",
        f"let sat_ua_per_um = abs(i(Vdrain)) * 1e6 / {drivers.pmos_w_um}",
        'echo "measured sat_ua_per_um $&sat_ua_per_um"',
        f"tran 1p {CHARGE_END_NS}n",
        f"meas tran charge integ i(Vswitch) from=0 to={CHARGE_END_NS}n",
        f"let gate_ff_per_um = -charge / {supply} * 1e15 / {cbank.switch_w_um}",
        'echo "measured gate_ff_per_um $&gate_ff_per_um"',
        ".endc",
        ".end",
    ]
    output = run_ngspice(tmp_path_factory.mktemp("devices"), "\n".join(lines) + "\n")
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "measured":
            values[words[1]] = float(words[2])
    if sorted(values) != ["gate_ff_per_um", "sat_ua_per_um"]:
        pytest.fail(f"ngspice gave {values}:\n{output[-3000:]}")
    return values


def test_pmos_saturation_current(real_design, measured):
    deviation("pmos_sat_ua_per_um", measured["sat_ua_per_um"], real_design.logic.pmos_sat_ua_per_um, "uA/um")


def test_switch_gate_capacitance(real_design, measured):
    deviation("gate_ff_per_um", measured["gate_ff_per_um"], real_design.logic.gate_ff_per_um, "fF/um")


@pytest.mark.parametrize("key, name", [("sat_ua_per_um", "pmos_sat_ua_per_um"), ("gate_ff_per_um", "gate_ff_per_um")])
@pytest.mark.parametrize("side", [1, -1])
def test_a_record_value_just_past_the_tolerance_fails(measured, key, name, side):
    value = measured[key] * (1 + side * (DEVICE_TOLERANCE + 0.001))
    with pytest.raises(ValueError, match=f"{name} .* off ngspice"):
        deviation(name, measured[key], value, UNITS[name])
    deviation(name, measured[key], measured[key] * (1 + side * (DEVICE_TOLERANCE - 0.001)), UNITS[name])


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(ValueError, match="off ngspice"):
        deviation("gate_ff_per_um", float("nan"), 1.58, "fF/um")


# Loads

def test_sizing_supply_is_the_slow_hot_corner():
    assert logic.VDDD_SLOW == slow_hot().vddd


def test_switch_loads_count_every_bank(changed_design):
    record = changed_design(*ROUND)
    loads = logic.switch_loads(record)
    print(loads)
    assert sorted(loads) == sorted(OUTPUTS)

    # Twelve C banks of 4 um switches, 2 um on the small unit
    assert loads["g0"] == pytest.approx(12 * 4.0)
    assert loads["g14"] == pytest.approx(12 * 4.0)
    assert loads["g15"] == pytest.approx(12 * 2.0)

    # Twelve R banks and the replica's four copies, bit k at 2 um times 2**k
    for bit in range(5):
        assert loads[f"r{bit}"] == pytest.approx(16 * 2.0 * 2**bit)


def test_load_adds_the_bus(changed_design):
    record = changed_design(*ROUND)
    assert logic.load_ff(record, "g0") == pytest.approx(48 * 2.0 + 800 * 0.25)
    assert logic.load_ff(record, "g15") == pytest.approx(24 * 2.0 + 200)
    assert logic.load_ff(record, "r4") == pytest.approx(512 * 2.0 + 200)
    assert logic.load_ff(changed_design(*ROUND, ("logic", "bus_um", 0.0)), "r0") == pytest.approx(32 * 2.0)


def test_load_follows_the_stage_count_and_the_replica(changed_design):
    fewer = changed_design(*ROUND, ("amplifier", "stages", 5))
    assert logic.load_ff(fewer, "g0") == pytest.approx(40 * 2.0 + 200)
    assert logic.load_ff(fewer, "r1") == pytest.approx((10 + 4) * 4.0 * 2.0 + 200)
    halved = changed_design(*ROUND, ("amplifier", "replica_nx", 2))
    assert logic.load_ff(halved, "r1") == pytest.approx((12 + 2) * 4.0 * 2.0 + 200)
    assert logic.load_ff(halved, "g1") == pytest.approx(48 * 2.0 + 200)


def test_unknown_line_fails(real_design):
    with pytest.raises(KeyError):
        logic.load_ff(real_design, "g16")
    with pytest.raises(KeyError):
        logic.driver_stages(real_design, "r5")


# Hand rise time and stages

def test_hand_rise_is_c_v_over_i(changed_design):
    record = changed_design(*ROUND)
    assert logic.hand_rise_ns(record, 1000.0, 10.0) == pytest.approx(1e-12 * 1.08 / 1e-3 * 1e9)
    assert logic.hand_rise_ns(record, 500.0, 10.0) == pytest.approx(0.54)
    assert logic.hand_rise_ns(record, 1000.0, 20.0) == pytest.approx(0.54)


@pytest.mark.parametrize("output, stages", [
    # 296 fF needs 296e-15 * 1.08 / (100e-6 * 0.5e-9) = 6.39 um: 7 units in two stages of ratio 2.65
    ("g0", (3, 7)),
    # 248 fF needs 5.36 um
    ("g15", (2, 6)),
    # 1224 fF needs 26.4 um: 27 units, log4(27) = 2.4 rounds up to 3 and to an even 4, ratio 2.28
    ("r4", (2, 5, 12, 27)),
])
def test_stages_from_hand_numbers(changed_design, output, stages):
    record = changed_design(*ROUND)
    found = logic.driver_stages(record, output)
    print(f"{output}: {found}")
    assert found == stages


@pytest.mark.parametrize("current, stages", [
    # Needing 15.9 um gives 16 units, two stages of 4
    (296 * 1.08 / (15.9 * 0.5), (4, 16)),
    # Needing 16.1 um gives 17 units, past taper squared, so four stages
    (296 * 1.08 / (16.1 * 0.5), (2, 4, 8, 17)),
])
def test_stage_count_just_each_side_of_the_taper(changed_design, current, stages):
    record = changed_design(*ROUND, ("logic", "pmos_sat_ua_per_um", current))
    found = logic.driver_stages(record, "g0")
    print(f"{current:.2f} uA/um: {found}")
    assert found == stages


def test_small_load_keeps_two_stages(changed_design):
    record = changed_design(*ROUND, ("logic", "bus_um", 0.0), ("logic", "pmos_sat_ua_per_um", 1e5))
    assert logic.driver_stages(record, "g15") == (1, 1)


@pytest.mark.parametrize("output", OUTPUTS)
def test_final_stage_is_the_least_that_meets_the_target(real_design, output):
    logic_section = real_design.logic
    stages = logic.driver_stages(real_design, output)
    load = logic.load_ff(real_design, output)
    rise = logic.hand_rise_ns(real_design, load, stages[-1] * logic_section.pmos_w_um)
    smaller = logic.hand_rise_ns(real_design, load, (stages[-1] - 1) * logic_section.pmos_w_um)
    print(f"{output}: {stages}, {load:.1f} fF, C V / I {rise:.3f} ns, {smaller:.3f} ns one unit smaller")
    assert rise <= logic_section.rise_target_ns < smaller
    assert len(stages) % 2 == 0
    ratios = [b / a for a, b in zip((1,) + stages, stages)]
    assert max(ratios) <= logic_section.taper
