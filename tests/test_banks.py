# Tuning bank tests

import pytest

from bocsizer import banks

# Hand calculations agree to 5 or 6 digits, far tighter than the 1 % the banks need.
HAND = 1e-4

REVERSED = list(range(15))[::-1]


# Decoder

@pytest.mark.parametrize("value", range(16))
def test_decoder_is_a_thermometer_code(value):
    outputs = banks.decoder_outputs(value)
    print(f"decoder {value:04b}: {''.join(map(str, outputs))}")
    assert len(outputs) == 15
    assert sum(outputs) == value
    assert outputs == (1,) * value + (0,) * (15 - value)


def test_decoder_table_turns_on_as_many_outputs_as_table_3_2_1():
    assert len(banks.DECODER_TABLE) == 16
    for bits, row in banks.DECODER_TABLE.items():
        assert len(row) == 15
        assert row.count("1") == int(bits, 2)


@pytest.mark.parametrize("value", [3.0, "3", None])
def test_decoder_input_that_is_not_a_number_fails(value):
    with pytest.raises(ValueError, match="outside 0 to 15"):
        banks.decoder_outputs(value)


@pytest.mark.parametrize("value", [-1, 16])
def test_decoder_input_out_of_range_fails(value):
    with pytest.raises(ValueError, match="outside 0 to 15"):
        banks.decoder_outputs(value)


# C bank codes

@pytest.mark.parametrize("ccode, engaged", [
    (0, set()),
    (1, {15}),
    (2, {0}),
    (3, {0, 15}),
    (31, set(range(16))),
])
def test_ccode_branches(real_design, ccode, engaged):
    assert banks.ccode_branches(real_design, ccode) == engaged


@pytest.mark.parametrize("ccode, engaged", [
    (2, {14}),
    (5, {14, 13, 15}),
    (6, {14, 13, 12}),
    (31, set(range(16))),
])
def test_ccode_branches_follow_fill_order(changed_design, ccode, engaged):
    record = changed_design(("cbank", "fill_order", REVERSED))
    assert banks.ccode_branches(record, ccode) == engaged


def test_gate_levels_follow_fill_order(changed_design):
    record = changed_design(("cbank", "fill_order", REVERSED))
    assert banks.gate_levels(record, 5) == (0,) * 13 + (1, 1, 1)


@pytest.mark.parametrize("ccode", [-1, 32, 3.0])
def test_ccode_out_of_range_fails(real_design, ccode):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        banks.ccode_branches(real_design, ccode)
    with pytest.raises(ValueError, match="outside 0 to 31"):
        banks.code_map(real_design, ccode)


def test_decoder_agrees_with_the_code_map(real_design):
    for ccode in banks.CCODES:
        assert banks.ccode_branches(real_design, ccode) == banks.code_map(real_design, ccode)


def test_code_map_follows_fill_order_without_the_table(changed_design, monkeypatch):
    record = changed_design(("cbank", "fill_order", REVERSED))
    monkeypatch.setitem(banks.DECODER_TABLE, "0010", "000000000000011")
    assert banks.code_map(record, 5) == {14, 13, 15}
    assert banks.ccode_branches(record, 5) == {1, 0, 15}


# Scan chain

def test_scan_word_shifts_rcode_then_ccode_msb_first():
    word = banks.scan_word(0b00101, 0b11000)
    print(f"scan word {''.join(map(str, word))}")
    assert word == [1, 1, 0, 0, 0, 0, 0, 1, 0, 1]
    assert banks.scan_word(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE) == [1, 0, 0, 0, 0, 1, 0, 0, 0, 0]


def test_scan_word_ends_in_chain_order():
    bits = banks.code_bits(6, 17)
    word = banks.scan_word(6, 17)

    # The first bit in travels to the far end of the chain
    assert list(reversed(word)) == [bits[name] for name in banks.SCAN_CHAIN]


@pytest.mark.parametrize("ccode, rcode", [(32, 0), (0, 32), (-1, 0), (0, 1.0)])
def test_code_bits_out_of_range_fails(ccode, rcode):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        banks.code_bits(ccode, rcode)


# Code readback

@pytest.mark.parametrize("ccode, rcode", [(0, 31), (31, 0), (5, 27), (27, 5)])
def test_read_code_returns_the_code_that_set_the_gates(real_design, ccode, rcode):
    rbits = [rcode >> k & 1 for k in range(5)]
    assert banks.read_code(banks.gate_levels(real_design, ccode), rbits) == (ccode, rcode)


def test_read_code_counts_units_wherever_they_are():
    gates = [0] * 16
    gates[3] = gates[9] = 1
    assert banks.read_code(gates, [0] * 5) == (4, 0)


@pytest.mark.parametrize("gates, resistor_gates", [([0] * 15, [0] * 5), ([0] * 16, [0] * 4)])
def test_read_code_needs_every_gate(gates, resistor_gates):
    with pytest.raises(ValueError, match="expected 16 C bank gates and 5 R bank gates"):
        banks.read_code(gates, resistor_gates)


# Device values by hand

def test_cmim_of_unit_square():
    # Add the area and perimeter parts
    # 1.5 fF/um^2 * 1.64 * 1.64 um^2 = 4.0344 fF
    # 0.04 fF/um * 2 * (1.64 + 1.64) um = 0.2624 fF
    # total 4.2968 fF
    assert banks.cmim_ff(1.64, 1.64) == pytest.approx(4.2968, rel=HAND)


def test_rppd_of_fixed_resistor():
    # Add the body and the two ends
    # 260 ohm * 1 / (20.62 + 0.012) = 12.60178 ohm
    # 2 * 35 ohm um / 20.62 um = 3.39476 ohm
    # total 15.99654 ohm
    assert banks.rppd_ohm(20.62, 1.0) == pytest.approx(15.99654, rel=HAND)


# C bank value by hand

def test_cbank_at_ccode_5(real_design):
    # Decode ccode 5 = 0b00101
    # decoder input 2 engages units 0 and 1, bit 0 engages the small unit 15
    # Sum the engaged capacitors
    # unit 4.2968 fF, small 1.5 * 1.145^2 + 0.04 * 2 * 2.29 = 1.9665375 + 0.1832 = 2.1497375 fF
    # Sum the 13 open units, each in series with 1.0 fF/um * 4 um = 4 fF
    # 4.2968 * 4 / (4.2968 + 4) = 17.1872 / 8.2968 = 2.0715457 fF
    # total 2 * 4.2968 + 2.1497375 + 13 * 2.0715457 = 37.67343 fF
    assert banks.cbank_ff(real_design, 5) == pytest.approx(37.67343, rel=HAND)


def test_cbank_at_ccode_5_and_70_ghz(real_design):
    # Take an engaged unit as C in series with Ron, whose capacitance seen at omega is C / (1 + (omega R C)^2)
    # unit: omega R C = 2 pi * 70 GHz * 165 ohm * 4.2968 fF = 0.31182, so 4.2968 / 1.097234 = 3.91603 fF
    # small: 2 pi * 70 GHz * 330 ohm * 2.1497375 fF = 0.31202, so 2.1497375 / 1.097354 = 1.95902 fF
    # Keep the 13 open units, which are two capacitors in series, at 2.0715457 fF
    # total 2 * 3.91603 + 1.95902 + 13 * 2.0715457 = 36.72117 fF
    assert banks.cbank_effective_ff(real_design, 5, 70e9) == pytest.approx(36.72117, rel=HAND)


def test_effective_capacitance_tends_to_the_low_frequency_value(real_design):
    assert banks.cbank_effective_ff(real_design, 31, 1e6) == pytest.approx(banks.cbank_ff(real_design, 31), rel=1e-9)


def test_cbank_steps_are_positive(real_design):
    steps = banks.cbank_steps(real_design)
    least, greatest = banks.step_range(steps)
    print(f"31 steps from {least:.4f} fF to {greatest:.4f} fF")
    assert len(steps) == 31
    assert all(step > 0 for step in steps)


def test_cbank_steps_alternate(real_design):
    small, large = banks.step_sizes(real_design)
    steps = banks.cbank_steps(real_design)
    assert steps[0::2] == pytest.approx([small] * 16, rel=1e-9)
    assert steps[1::2] == pytest.approx([large] * 15, rel=1e-9)


# Step range

@pytest.mark.parametrize("steps, least, greatest", [
    ([1.0, 2.0], 1.0, 2.0),
    ([2.0, 1.0], 1.0, 2.0),
    ([1.1, 3.0, 0.9], 0.9, 3.0),
    ([3.0, 0.9, 1.1], 0.9, 3.0),
    ([-0.5, 0.5], -0.5, 0.5),
    ([0.5, -0.5], -0.5, 0.5),
    ([1.2], 1.2, 1.2),
])
def test_step_range(steps, least, greatest):
    assert banks.step_range(steps) == (least, greatest)


def test_step_range_of_nothing_fails():
    with pytest.raises(ValueError, match="no steps"):
        banks.step_range([])


# R bank values by hand

def test_rbank_branches_are_binary(real_design):
    branches = banks.rbank_branches(real_design)
    assert [b.bit for b in branches] == [0, 1, 2, 3, 4]
    assert [b.rppd_w_um for b in branches] == [1.0, 2.0, 4.0, 8.0, 16.0]
    assert [b.switch_w_um for b in branches] == [2.0, 4.0, 8.0, 16.0, 32.0]
    assert [b.fingers for b in branches] == [1, 1, 2, 4, 8]
    assert all(b.rppd_l_um == 4.225 for b in branches)


@pytest.mark.parametrize("switch_w, fingers", [(4.0, 1), (4.01, 2), (10.0, 3), (12.0, 3)])
def test_fingers_stay_within_finger_width(changed_design, switch_w, fingers):
    record = changed_design(("rbank", "switch_w_um", switch_w), ("devices", "switch_on_ohm_um", 660.0 * switch_w / 2))
    assert banks.rbank_branches(record)[0].fingers == fingers


def test_rbank_at_rcode_0(real_design):
    # Keep only the fixed resistor, 15.99654 ohm
    assert banks.rbank_ohm(real_design, 0) == pytest.approx(15.99654, rel=HAND)


def test_rbank_at_rcode_16(real_design):
    # Add bit 4 to the fixed resistor
    # rppd 260 * 4.225 / (16 + 0.012) + 2 * 35 / 16 = 68.60480 + 4.375 = 72.97980 ohm
    # switch 660 ohm um / 32 um = 20.625 ohm, branch 93.60480 ohm
    # 1 / (1 / 15.99654 + 1 / 93.60480) = 1 / (0.06251350 + 0.01068321) = 13.66182 ohm
    assert banks.rbank_ohm(real_design, 16) == pytest.approx(13.66182, rel=HAND)


def test_rbank_at_rcode_31(real_design):
    # Add every branch, rppd body 1098.5 / (w + 0.012) + ends 70 / w + switch 330 / w
    # bit 0: 1085.47431 + 70 + 330 = 1485.47431 ohm, 0.00067319 S
    # bit 1: 545.97416 + 35 + 165 = 745.97416 ohm, 0.00134053 S
    # bit 2: 273.80359 + 17.5 + 82.5 = 373.80359 ohm, 0.00267520 S
    # bit 3: 137.10684 + 8.75 + 41.25 = 187.10684 ohm, 0.00534454 S
    # bit 4: 93.60480 ohm, 0.01068321 S
    # fixed 0.06251350 S, sum 0.08323017 S, 12.01487 ohm
    assert banks.rbank_ohm(real_design, 31) == pytest.approx(12.01487, rel=HAND)


@pytest.mark.parametrize("rcode", [-1, 32])
def test_rcode_out_of_range_fails(real_design, rcode):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        banks.rbank_ohm(real_design, rcode)


def test_line_levels_follow_the_c_bank_gates_and_the_rcode_bits(real_design):
    levels = banks.line_levels(real_design, 9, 0b10110)
    assert levels[:16] == banks.gate_levels(real_design, 9)
    assert levels[16:] == (0, 1, 1, 0, 1)


@pytest.mark.parametrize("rcode", [-1, 32])
def test_line_levels_refuse_an_rcode_out_of_range(real_design, rcode):
    with pytest.raises(ValueError):
        banks.line_levels(real_design, 9, rcode)
