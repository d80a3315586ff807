# Unit cell equations

import math

import numpy as np
import pytest

from bocsizer import stage

# One stage: cpi 40 fF, rb 20 ohm, gm 0.2 S, RE 15 ohm, CE 60 fF, at 50 GHz
CPI = 40e-15
RB = 20.0
GM = 0.2
RE = 15.0
CE = 60e-15
W = 2 * math.pi * 50e9
TIGHT = 1e-6


def check(name, computed, expected):
    print(f"{name}: computed {computed:.8g}, by hand {expected:.8g}")
    assert computed == pytest.approx(expected, rel=TIGHT)


# Thesis equations at one point

def test_plain_input():
    # w cpi rb = 3.1415927e11 * 40e-15 * 20 = 0.25132741, squared 0.063165468
    check("C_in (3.1-6)", stage.plain_input_capacitance(CPI, RB, W), 40e-15 / 1.063165468)
    check("G_in (3.1-7)", stage.plain_input_conductance(CPI, RB, W), 0.063165468 / 20 / 1.063165468)


def test_degenerated_input():
    # 1 + gm RE = 4, so cpi' = 10 fF; w cpi' (rb + RE) = 3.1415927e11 * 10e-15 * 35 = 0.10995574, squared 0.012090265
    check("C'_in (3.1-8)", stage.degenerated_input_capacitance(CPI, GM, RB, RE, W), 10e-15 / 1.012090265)
    check("G'_in (3.1-9)", stage.degenerated_input_conductance(CPI, GM, RB, RE, W), 0.012090265 / 35 / 1.012090265)


def test_gm_pole_and_zero():
    # 4 / (35 * 40e-15) and 1 / (15 * 60e-15)
    check("pole (3.1-11)", stage.gm_pole(CPI, GM, RB, RE), 2.857142857e12)
    check("zero", stage.degeneration_zero(RE, CE), 1.111111111e12)


def test_degenerated_gm_lags():
    # gm / 4 = 0.05 S over 1 + j 0.10995574: 0.05 (1 - 0.10995574 j) / 1.012090265
    computed = stage.degenerated_gm(GM, CPI, RB, RE, W)
    print(f"gm' (3.1-10): {computed:.8g}")
    check("real part", computed.real, 0.049402708)
    check("imaginary part", computed.imag, -0.0054321115)
    assert computed.imag < 0


def test_rc_degenerated_gm():
    # Zero term 1 + j 0.28274334; (1 + j 0.25132741)(1 + j 0.28274334) = 0.92893885 + j 0.53407075
    # (gm + j w cpi) RE = 3 + j 0.18849556, so the denominator is 3.92893885 + j 0.72256631
    expected = (0.2 + 0.056548668j) / (3.92893885 + 0.72256631j)
    computed = stage.rc_degenerated_gm(GM, CPI, RB, RE, CE, W)
    print(f"gm'' (3.1-12): computed {computed:.8g}, by hand {expected:.8g}")
    assert computed == pytest.approx(expected, rel=TIGHT)
    assert computed.imag > 0


def test_rc_degenerated_gm_without_ce():
    low = stage.rc_degenerated_gm(GM, CPI, RB, RE, 0.0, 2 * math.pi * 1e3)
    check("gm'' at CE 0 and 1 kHz", abs(low), 0.2 / (1 + 0.2 * 15))

    # Without CE the zero goes and 3.1-12 becomes 3.1-10 at every frequency
    high = stage.rc_degenerated_gm(GM, CPI, RB, RE, 0.0, W)
    print(f"gm'' at CE 0 and 50 GHz {high:.8g}, gm' {stage.degenerated_gm(GM, CPI, RB, RE, W):.8g}")
    assert high == pytest.approx(stage.degenerated_gm(GM, CPI, RB, RE, W), rel=TIGHT)


# Nodal model of the ideal degenerated stage

def degenerated_stage(ce_ff):
    net = stage.Network()
    net.resistor("base", "inner", RB)
    net.capacitor("inner", "emitter", CPI * 1e15)
    net.transconductance("collector", "emitter", "inner", "emitter", GM)
    net.resistor("emitter", "0", RE)
    if ce_ff:
        net.capacitor("emitter", "0", ce_ff)
    return net


HZ = np.array([10e9, 50e9, 100e9])


def test_network_input_admittance():
    y = degenerated_stage(0.0).reduce(["base", "collector"], HZ)
    for k, hz in enumerate(HZ):
        w = 2 * math.pi * hz
        equation = (stage.degenerated_input_conductance(CPI, GM, RB, RE, w)
                    + 1j * w * stage.degenerated_input_capacitance(CPI, GM, RB, RE, w))
        print(f"{hz / 1e9:.0f} GHz: Y11 {y[k, 0, 0] * 1e3:.6g} mS, 3.1-8/9 {equation * 1e3:.6g} mS")
        assert y[k, 0, 0] == pytest.approx(equation, rel=TIGHT)


def test_network_transadmittance():
    y = degenerated_stage(CE * 1e15).reduce(["base", "collector"], HZ)
    for k, hz in enumerate(HZ):
        equation = stage.rc_degenerated_gm(GM, CPI, RB, RE, CE, 2 * math.pi * hz)
        print(f"{hz / 1e9:.0f} GHz: Y21 {y[k, 1, 0] * 1e3:.6g} mS, 3.1-12 {equation * 1e3:.6g} mS")
        assert y[k, 1, 0] == pytest.approx(equation, rel=TIGHT)


# Network limits

@pytest.mark.parametrize("value", [0.0, -1.0])
def test_empty_or_negative_element_fails(value):
    net = stage.Network()
    print(f"resistor and inductor of {value}")
    with pytest.raises(ValueError, match="positive"):
        net.resistor("a", "0", value)
    with pytest.raises(ValueError, match="positive"):
        net.inductor("a", "0", value)


def test_smallest_element_passes():
    net = stage.Network()
    net.resistor("a", "0", 1e-6)
    net.inductor("a", "b", 1e-6)
    net.resistor("b", "0", 1.0)
    print(f"resistor and inductor of 1e-6 give {net.matrices(HZ).shape[0]} matrices")


@pytest.mark.parametrize("count", [2, 4])
def test_two_port_of_wrong_length_fails(count):
    net = stage.Network()
    net.resistor("a", "0", 50.0)
    net.resistor("b", "0", 50.0)
    net.two_port("a", "b", np.zeros((count, 2, 2)))
    print(f"two-port of {count} frequencies against {len(HZ)}")
    with pytest.raises(ValueError, match=f"holds {count} frequencies, not 3"):
        net.matrices(HZ)
