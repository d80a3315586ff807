# Modal reduction of the emitter side

import math
import subprocess

import numpy as np
import pytest
from conftest import ROOT

from bocsizer import amplifier, device, extracted, sizing, stage

HZ = [1e9, 50e9, 300e9]
SCALES = (0.8, 1.25)
CODES = ((0, 31), (31, 0))
GAIN_BOUND_DB = 0.01
BANDWIDTH_BOUND_PCT = 0.1

# Direct reductions of the extracted emitter side, by network, code, scale and passives
KEPT = {}


def ladder(extra=None, kind="rppd", rppd_ohm=100.0):
    """Two ports p and q with four inner nodes: a (resistance and capacitance), b (resistance only, no
    capacitance to anything), c (capacitance only) and d, with a resistor of its own kind to ground."""
    net = stage.Network()
    net.index("p")
    net.index("q")
    net.resistor("p", "a", 10.0)
    net.capacitor("a", "0", 20.0)
    net.resistor("a", "b", 50.0)
    net.resistor("b", "q", 25.0)
    net.resistor("b", "0", 200.0)
    net.capacitor("a", "c", 50.0)
    net.capacitor("c", "0", 30.0)
    net.resistor("q", "d", 40.0)
    net.capacitor("d", "0", 15.0)
    net.resistor("d", "0", rppd_ohm, kind=kind)
    if extra:
        extra(net)
    return net


def open_ports(net, ports, hz):
    """The ports' impedance matrices from a direct solve of the whole network, a unit current into each port in turn."""
    columns = [net.solve(hz, {port: 1.0})[:, [net.nodes[p] for p in ports]] for port in ports]
    return np.stack(columns, axis=2)


# Against a direct solve

def test_modes_match_a_direct_solve_at_three_frequencies():
    modal = ladder().modes(["p", "q"], {"rppd": 1.0}).admittance(HZ)
    direct = open_ports(ladder(kind="g"), ["p", "q"], HZ)
    assert not ladder().part("c")[ladder().nodes["b"]].any()
    for f, y, z in zip(HZ, modal, direct):
        print(f"{f / 1e9:g} GHz: modal Z11 {np.linalg.inv(y)[0, 0]:.6f}, direct {z[0, 0]:.6f} ohm")
    assert np.linalg.inv(modal) == pytest.approx(direct, rel=1e-9)


@pytest.mark.parametrize("scale", SCALES)
def test_weight_divides_the_scaled_conductances(scale):
    modal = ladder().modes(["p", "q"], {"rppd": 1 / scale}).admittance(HZ)
    direct = ladder(kind="g", rppd_ohm=100.0 * scale).reduce(["p", "q"], HZ)
    unit = ladder().modes(["p", "q"], {"rppd": 1.0}).admittance(HZ)
    print(f"scale {scale}: Y22 at 1 GHz {modal[0, 1, 1]:.6f} S, stamped {direct[0, 1, 1]:.6f} S, unit {unit[0, 1, 1]:.6f} S")
    assert modal == pytest.approx(direct, rel=1e-9)
    assert abs(modal[0, 1, 1] - unit[0, 1, 1]) > 1e-4


def test_ports_alone_give_their_own_elements():
    net = stage.Network()
    net.resistor("p", "0", 50.0)
    net.capacitor("p", "q", 10.0)
    y = net.modes(["p", "q"]).admittance([50e9])[0]
    w = 2 * math.pi * 50e9
    assert y == pytest.approx(np.array([[0.02 + 1j * w * 10e-15, -1j * w * 10e-15], [-1j * w * 10e-15, 1j * w * 10e-15]]))


# Networks that do not reduce

def test_floating_nodes_fail_by_name():
    def floating(net):
        net.resistor("e", "f", 5.0)
        net.capacitor("f", "e", 5.0)
    with pytest.raises(ValueError, match="2 nodes reach neither a port nor ground, such as e, f"):
        ladder(floating).modes(["p", "q"], {"rppd": 1.0})


def test_transconductance_fails():
    with pytest.raises(ValueError, match="not reciprocal"):
        ladder(lambda net: net.transconductance("a", "0", "b", "0", 0.1)).modes(["p", "q"], {"rppd": 1.0})


def test_negative_element_fails():
    with pytest.raises(ValueError, match="not positive definite"):
        ladder(lambda net: net.conductance("c", "0", -1.0)).modes(["p", "q"], {"rppd": 1.0})


def test_inductance_fails():
    with pytest.raises(ValueError, match="only conductances and capacitances"):
        ladder(lambda net: net.inductor("a", "0", 10.0)).modes(["p", "q"], {"rppd": 1.0})


def test_kind_without_weight_fails():
    with pytest.raises(ValueError, match="kind rppd have no weight"):
        ladder().modes(["p", "q"])
    with pytest.raises(ValueError, match="kind rppd have no weight"):
        ladder().reduce(["p", "q"], HZ)


# Extracted netlist

@pytest.mark.parametrize("name, message", [
    ("extracted_missing.spice", "extracted_missing.spice is missing"),
    ("extracted_garbled.spice", "extracted_garbled.spice: line 'Cw1 a b 3.3x'"),
])
def test_bad_netlist_fails_by_name(real_design, cases, name, message):
    passives = amplifier.nominal_passives(real_design)
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.parasitics(cases / name, real_design, passives, 16, 12.0)


@pytest.fixture(scope="module")
def extracted_cell():
    """The unit cell as signoff extracts it from the built layout."""
    if not (ROOT / "build" / "gds" / "twd_cell.gds").is_file():
        pytest.fail("build/gds/twd_cell.gds is missing; run make first")
    print("signoff extract signoff/twdriver.toml twd_cell")
    done = subprocess.run(["signoff", "extract", "signoff/twdriver.toml", "twd_cell"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return ROOT / "build" / "extracted" / "twd_cell.spice"


def direct_emitter(design, network, passives, ccode, rcode, factor, hz):
    """The emitter half as a direct reduction gives it: the stamped emitter side, every rppd scaled here,
    and the inner nodes solved at each frequency. It is kept, since the emitter path's inductance lies
    outside it."""
    scale = passives.rppd_scale * factor
    levels, values = amplifier.emitter_key(design, network, passives, ccode, rcode)
    key = (network, levels, values, scale, tuple(hz))
    if key not in KEPT:
        net = amplifier.emitter_stamps(network, levels, values)
        KEPT[key] = amplifier.differential_half(net.reduce(list(network.emitters), list(hz), {"rppd": 1 / scale}))
    return KEPT[key]


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_modal_reduction_keeps_the_direct_figures_at_both_ends_of_the_scale_search(
        corner_name, real_design, extracted_cell, tmp_path_factory, monkeypatch):
    corner = next(c for c in device.read_corners(device.LIMITS) if c.name == corner_name)
    header = device.corner_header(corner)
    folder = tmp_path_factory.mktemp(f"tool_{corner_name}")
    misses = []
    for ccode, rcode in CODES:
        for scale in SCALES:
            for emitter_ph in (0.0, real_design.cell.emitter_path_ph):
                arguments = (real_design, corner, header, ccode, rcode, folder, extracted_cell)
                modal = amplifier.predict(*arguments, rbank_scale=scale, emitter_ph=emitter_ph)
                with monkeypatch.context() as patch:
                    patch.setattr(amplifier, "drawn_emitter", direct_emitter)
                    direct = amplifier.predict(*arguments, rbank_scale=scale, emitter_ph=emitter_ph)
                gain = modal.gain_db - direct.gain_db
                bandwidth = (modal.bw_ghz / direct.bw_ghz - 1) * 100
                peaking = sizing.peaking_db(modal) - sizing.peaking_db(direct)
                print(f"{corner_name} ccode {ccode} rcode {rcode} scale {scale} path {emitter_ph:g} pH: "
                      f"gain {modal.gain_db:.5f} dB ({gain:+.1e}), bandwidth {modal.bw_ghz:.4f} GHz ({bandwidth:+.1e} %), "
                      f"peaking {sizing.peaking_db(modal):.5f} dB ({peaking:+.1e})")
                if not (abs(gain) <= GAIN_BOUND_DB and abs(bandwidth) <= BANDWIDTH_BOUND_PCT
                        and abs(peaking) <= GAIN_BOUND_DB):
                    misses.append((ccode, rcode, scale, emitter_ph))
    assert not misses
