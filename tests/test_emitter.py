# Emitter network of the half-stage

import math

import numpy as np
import pytest
from conftest import CASES

from bocsizer import amplifier, banks, device, extracted, stage

PASSIVES = device.Passives(rppd_ohm=0, rppd_scale=1.0, switch_on_ohm_um=660.0, cmim_ff=0, cmim_scale=1.0,
                           switch_off_ff_um=1.0)
EMITTER = CASES / "extracted_emitter.spice"
HZ = 50e9


def one_port(stamp, hz):
    """The admittance from node e to ground of the elements that stamp places there."""
    net = stage.Network()
    net.index("e")
    stamp(net)
    return net.reduce(["e"], hz)[:, 0, 0]


# R bank branches

@pytest.mark.parametrize("rcode", [0, 1, 16, 31])
def test_branches_keep_the_bank_resistance_at_dc(real_design, rcode):
    expected = amplifier.rbank_ohm(real_design, rcode, PASSIVES)
    y = one_port(lambda net: amplifier.rbank_elements(net, real_design, rcode, PASSIVES, 1.0, "e", "branch"), [1.0])
    print(f"rcode {rcode}: branches {1 / y[0].real:.6f} ohm, bank {expected:.6f} ohm")
    assert 1 / y[0].real == pytest.approx(expected, rel=1e-9)


def test_open_branches_load_the_emitter_at_high_frequency(real_design):
    # Each open branch is its rppd in series with 1 fF a micrometre of switch; bit 0 has 2 um
    w = stage.omega(HZ)
    r = real_design.rbank
    hand = 1 / banks.rppd_ohm(r.fixed_w_um, r.fixed_l_um)
    for branch in banks.rbank_branches(real_design):
        off = 1 / (1j * w * branch.switch_w_um * 1e-15)
        hand += 1 / (banks.rppd_ohm(branch.rppd_w_um, branch.rppd_l_um) + off)
    y = one_port(lambda net: amplifier.rbank_elements(net, real_design, 0, PASSIVES, 1.0, "e", "branch"), [HZ])[0]
    print(f"rcode 0 at {HZ / 1e9:g} GHz: {y.real * 1e3:.4f} + j{y.imag * 1e3:.4f} mS, by hand "
          f"{hand.real * 1e3:.4f} + j{hand.imag * 1e3:.4f} mS, {y.imag / w * 1e15:.1f} fF")
    assert y == pytest.approx(hand, rel=1e-9)
    assert y.imag / w * 1e15 > 20


def test_fit_gives_the_measured_resistance(real_design):
    computed = amplifier.rbank_ohm(real_design, 16, PASSIVES)
    for target in (computed * 1.004, computed * 0.996, computed * 0.8):
        factor = amplifier.rbank_fit(real_design, 16, PASSIVES, target)
        fitted = amplifier.rbank_ohm(real_design, 16, PASSIVES, factor)
        print(f"target {target:.5f} ohm: factor {factor:.6f}, fitted {fitted:.5f} ohm")
        assert fitted == pytest.approx(target, rel=1e-9)
        assert (factor > 1) == (target > computed)


@pytest.mark.parametrize("target", [0.5, 500.0])
def test_fit_out_of_reach_fails(real_design, target):
    with pytest.raises(ValueError, match="no rppd factor"):
        amplifier.rbank_fit(real_design, 16, PASSIVES, target)


# Extracted emitter side

def drawn(real_design, ccode, cell=None):
    network = extracted.emitter_network(cell or extracted.read_cell(EMITTER))
    return amplifier.drawn_emitter(real_design, network, PASSIVES, ccode, 0, 1.0, [HZ])[0, 0, 0]


def hand_half(engaged):
    """The half-circuit of the case cell: 1 ohm of wiring to the fixed rppd, 10 fF of wiring and the
    unit's MIM with its switch, all to a gnd node that differential mode holds still."""
    w = stage.omega(HZ)
    mim = 1 / (1j * w * banks.cmim_ff(1.64, 1.64) * 1e-15)
    switch = 660.0 / 4 if engaged else 1 / (1j * w * 4e-15)
    inner = 1 / banks.rppd_ohm(20.62, 1.0) + 1j * w * 10e-15 + 1 / (mim + switch)
    return 1 / (1.0 + 1 / inner)


@pytest.mark.parametrize("ccode, engaged", [(0, False), (2, True)])
def test_drawn_emitter_against_hand(real_design, ccode, engaged):
    y = drawn(real_design, ccode)
    hand = hand_half(engaged)
    print(f"ccode {ccode}: {y * 1e3:.5f} mS, by hand {hand * 1e3:.5f} mS")
    assert y == pytest.approx(hand, rel=1e-9)


def test_shared_return_drops_out_in_differential_mode(real_design):
    cell = extracted.read_cell(EMITTER)
    heavier = [(a, b, 10.0 if (a, b) == ("gnd__label32xt0", "gnd") else ohm) for a, b, ohm in cell.resistors]
    changed = extracted.Cell(cell.name, cell.ports, heavier, cell.capacitors, cell.devices)
    first, second = drawn(real_design, 2), drawn(real_design, 2, changed)
    print(f"return 0.5 ohm: {first * 1e3:.6f} mS, 10 ohm: {second * 1e3:.6f} mS")
    assert second == pytest.approx(first, rel=1e-9)


def test_unset_gate_line_fails(real_design):
    network = extracted.emitter_network(extracted.read_cell(EMITTER))
    network = extracted.EmitterNetwork(network.emitters, network.grounds, network.resistors, network.capacitors,
                                       network.rppd, network.mims, network.switches + (("x", "gnd", "g16", 4.0),))
    with pytest.raises(extracted.ExtractedError, match="gate line g16, which no code sets"):
        amplifier.drawn_emitter(real_design, network, PASSIVES, 0, 0, 1.0, [HZ])


# Emitter path inductance

def test_emitter_path_adds_its_reactance(real_design):
    hz = [10e9, 100e9]
    parasitics = extracted.NONE
    bank = amplifier.rbank_ohm(real_design, 16, PASSIVES)

    def impedance(emitter_ph):
        stamp = lambda net: amplifier.emitter_elements(net, real_design, PASSIVES, 16, 16, bank, parasitics, hz, "e",
                                                       emitter_ph)
        return 1 / one_port(stamp, hz)

    added = impedance(28.0) - impedance(0.0)
    hand = 1j * 2 * np.pi * np.asarray(hz) * 28e-12
    print(f"added {added}, jwL {hand}")
    assert added == pytest.approx(hand, rel=1e-9)
    assert math.isclose(abs(added[1]), 17.59, rel_tol=1e-3)
