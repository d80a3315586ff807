# Extracted netlist reader

import pytest
from conftest import CASES

from bocsizer import device, extracted

SMALL = CASES / "extracted_small.spice"
PASSIVES = device.Passives(rppd_ohm=0, rppd_scale=1.0, switch_on_ohm_um=660.0, cmim_ff=0, cmim_scale=1.0)

# Emitter network of the small cell: wiring 1 ohm (ep) and 2 ohm (en), a shared 0.5 ohm ground return
# Fixed rppd 20.62u x 1u: 260 / 20.632 + 70 / 20.62 = 12.601784 + 3.394762 = 15.996546 ohm
# Branch rppd 1u x 4.225u: 260 * 4.225 / 1.012 + 70 = 1155.474308 ohm, its 4u switch 660 / 4 = 165 ohm
# rcode 1: 1 / (1 / 15.996546 + 1 / 1320.474308) = 1 / 0.063270799 = 15.805079 ohm
BANK_OHM = {0: 15.996546, 1: 15.805079}
WIRING_OHM = (1.0 + 2.0) / 2
RETURN_OHM = 0.5


# Reading

def test_small_cell_reads():
    cell = extracted.read_cell(SMALL)
    print(f"{cell.name}: {len(cell.ports)} ports, {len(cell.resistors)} resistors, "
          f"{len(cell.capacitors)} capacitors, {len(cell.devices)} devices")
    assert cell.ports[-5:] == ["r0", "r1", "r2", "r3", "r4"] and len(cell.ports) == 27
    assert (len(cell.resistors), len(cell.capacitors), len(cell.devices)) == (5, 7, 13)
    assert ("npn13g2", ["mp", "inp", "ep", "gnd"], {"nx": "4"}) in cell.devices


@pytest.mark.parametrize("name, message", [
    ("extracted_missing.spice", "is missing"),
    ("extracted_other_cell.spice", "holds no subcircuit twd_cell"),
    ("extracted_garbled.spice", "Cw1 a b 3.3x"),
])
def test_bad_netlist_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read_cell(CASES / name)


@pytest.mark.parametrize("word, expected", [
    ("1.5f", 1.5e-15), ("2p", 2e-12), ("3meg", 3e6), ("4k", 4e3), ("3.38163e-16", 3.38163e-16), ("1.0", 1.0),
])
def test_value(word, expected):
    print(f"{word} reads {extracted.value(word)!r}")
    assert extracted.value(word) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("word", ["3.3x", "abc", "1.2.3p", "", "1e999"])
def test_bad_value_fails(word):
    print(f"reading {word!r}")
    with pytest.raises(extracted.ExtractedError):
        extracted.value(word)


# Capacitances on the half-circuit

def test_half_weight_mapping():
    mapped = extracted.capacitances(extracted.read_cell(SMALL))
    for row in mapped:
        print(row)

    # Each capacitor counts half; ep and en to gnd belong to the emitter network instead
    assert {(a, b, anti): pytest.approx(ff, rel=1e-9) for a, b, anti, ff in mapped} == {
        ("base", None, False): 2.0,
        ("base", "base", True): 1.0,
        ("emitter", "middle", True): 0.3,
        ("emitter", "middle", False): 0.5,
    }


def test_total_counts_anti_capacitors_twice():
    parasitics = extracted.Parasitics(extracted.capacitances(extracted.read_cell(SMALL)))

    # middle: 2 * 0.3 fF anti to en, plus 0.5 fF to ep; the emitter sees the same two
    totals = {node: parasitics.total_ff(node) for node in ("middle", "emitter", "collector")}
    print(totals)
    assert totals == pytest.approx({"middle": 1.1, "emitter": 1.1, "collector": 0.0})


def test_total_of_capacitor_across_the_inputs():
    # The p side sees 4 fF to gnd plus 2 fF to an inn that swings opposite (4 fF); the n side sees 4 fF
    # The half-circuit base is their mean, (8 + 4) / 2 = 6 fF
    parasitics = extracted.Parasitics(extracted.capacitances(extracted.read_cell(SMALL)))
    total = parasitics.total_ff("base")
    print(f"base: total_ff {total:.4g} fF, differential half 6 fF")
    assert total == pytest.approx(6.0)


# Emitter resistance

@pytest.mark.parametrize("rcode", [0, 1])
def test_emitter_resistance(real_design, rcode):
    cell = extracted.read_cell(SMALL)
    common, differential = extracted.emitter_resistance(cell, real_design, PASSIVES, rcode)

    # Differential current cancels in the shared return; common-mode current doubles in it
    expected_differential = BANK_OHM[rcode] + WIRING_OHM
    expected_common = expected_differential + 2 * RETURN_OHM
    print(f"rcode {rcode}: common {common:.6f} ohm (by hand {expected_common:.6f}), "
          f"differential {differential:.6f} ohm (by hand {expected_differential:.6f})")
    assert common == pytest.approx(expected_common, rel=1e-6)
    assert differential == pytest.approx(expected_differential, rel=1e-6)
    assert common > differential


def test_wiring_beyond_the_bank(real_design):
    found = extracted.parasitics(SMALL, real_design, PASSIVES, 1, BANK_OHM[1])
    print(f"wiring: dc {found.emitter_wiring_dc_ohm:.6f} ohm, ac {found.emitter_wiring_ac_ohm:.6f} ohm")
    assert found.emitter_wiring_dc_ohm == pytest.approx(WIRING_OHM + 2 * RETURN_OHM, abs=1e-5)
    assert found.emitter_wiring_ac_ohm == pytest.approx(WIRING_OHM, abs=1e-5)


def test_emitters_without_ground_return_fail(real_design):
    cell = extracted.read_cell(SMALL)
    cell.resistors = [r for r in cell.resistors if r[1] != "gnd"]
    print(f"without the return: {cell.resistors}")
    with pytest.raises(extracted.ExtractedError, match="net gnd has no resistive path"):
        extracted.emitter_resistance(cell, real_design, PASSIVES, 0)


# Emitter network

EMITTER = CASES / "extracted_emitter.spice"


def test_emitter_network_reads_the_drawn_emitter_side():
    cell = extracted.read_cell(EMITTER)
    network = extracted.emitter_network(cell)
    print(f"emitters {network.emitters}, {len(network.resistors)} resistors, {len(network.capacitors)} capacitors, "
          f"rppd {network.rppd}, MIMs {network.mims}, switches {network.switches}")
    assert network.emitters == ("ep", "en")
    assert network.grounds == frozenset({"gnd", *[f"g{k}" for k in range(16)], *[f"r{k}" for k in range(5)]})
    assert len(network.resistors) == 6 and len(network.capacitors) == 2

    # Leave the decoupling MIM, which meets the emitter side only at gnd
    assert sorted(network.mims) == [("en__label6xt1", "xcbn_cb0", pytest.approx(1.64), pytest.approx(1.64)),
                                    ("ep__label2xt1", "xcbp_cb0", pytest.approx(1.64), pytest.approx(1.64))]
    assert len(network.rppd) == 2
    assert sorted(network.switches) == [("gnd__label32xt0", "xcbn_cb0", "g0", 4.0), ("xcbp_cb0", "gnd__label32xt0", "g0", 4.0)]

    # Keep ep to inp on the half-circuit, and ep to gnd off it
    assert extracted.capacitances(cell) == (("base", "emitter", False, pytest.approx(1.0)),)


def test_emitter_network_of_the_extracted_style_cell_has_every_bank_device():
    network = extracted.emitter_network(extracted.read_cell(SMALL))
    print(network.rppd, network.switches, network.mims)
    assert len(network.rppd) == 5 and len(network.switches) == 3 and len(network.mims) == 1


def test_cell_without_q2_fails():
    with pytest.raises(extracted.ExtractedError, match="no Q2 on base inp inn"):
        extracted.emitter_network(extracted.read_cell(CASES / "extracted_plates.spice"))


@pytest.mark.parametrize("device, message", [
    (("rppd", ["ep", "inp", "gnd"], {"w": "1u", "l": "1u"}), "reaches the emitter side but is not a bank device"),
    (("sg13_lv_nmos", ["xcbp_cb0", "vcas", "gnd", "gnd"], {"w": "4u", "l": "0.13u"}), "is not switched by a gate line"),
    (("cap_cmim", ["ep", "xcbp_cb0"], {"w": "1.64u"}), "lacks a net, w or l"),
    (("sg13_lv_nmos", ["xcbp_cb0", "g0", "gnd", "gnd"], {"w": "4u", "l": "0.13u", "m": "0"}), "has m=0"),
])
def test_foreign_device_on_the_emitter_side_fails(device, message):
    cell = extracted.read_cell(EMITTER)
    cell = extracted.Cell(cell.name, cell.ports, cell.resistors, cell.capacitors, cell.devices + [device])
    print(f"adding {device}")
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.emitter_network(cell)
