# Artificial line equations

import math

import pytest

from bocsizer import line


def test_impedance_of_a_section():
    # 62.5 pH on 25 fF is sqrt(2500) ohm
    assert line.impedance_ohm(62.5, 25.0) == pytest.approx(50.0)
    assert line.impedance_ohm(40.0, 25.0) == pytest.approx(40.0)


def test_delay_and_cutoff():
    # 62.5 pH times 25 fF is 1.5625e-24 s^2, so 1.25 ps, and the cutoff is 1 / (pi * 1.25 ps)
    assert line.delay_ps(62.5, 25.0) == pytest.approx(1.25)
    assert line.cutoff_ghz(62.5, 25.0) == pytest.approx(1e3 / (math.pi * 1.25))


def test_matched_inductance():
    assert line.matched_inductance_ph(50.0, 25.0) == pytest.approx(62.5)
    assert line.matched_inductance_ph(50.0, 11.2) == pytest.approx(28.0)


def test_padding_equalises_delay():
    pad = line.padding_ff(62.5, 25.0, 62.5, 10.0)
    assert pad == pytest.approx(15.0)
    assert line.delay_ps(62.5, 10.0 + pad) == pytest.approx(line.delay_ps(62.5, 25.0))

    # A shorter collector inductance needs more padding, not less
    assert line.padding_ff(40.0, 25.0, 25.0, 10.0) == pytest.approx(30.0)


def test_collector_slower_than_base_fails():
    with pytest.raises(ValueError, match="already 5 fF slower"):
        line.padding_ff(62.5, 25.0, 62.5, 30.0)


@pytest.mark.parametrize("l_ph, c_ff", [(0.0, 25.0), (62.5, 0.0), (-1.0, 25.0)])
def test_empty_section_fails(l_ph, c_ff):
    with pytest.raises(ValueError):
        line.impedance_ohm(l_ph, c_ff)
    with pytest.raises(ValueError):
        line.delay_ps(l_ph, c_ff)


# Terminations

def test_matched_capacitance_by_hand():
    # 3.1-2 solved for C: 62.5 pH / (50 ohm)^2 = 25 fF
    assert line.matched_capacitance_ff(50.0, 62.5) == pytest.approx(25.0)
    assert line.impedance_ohm(62.5, line.matched_capacitance_ff(50.0, 62.5)) == pytest.approx(50.0)


@pytest.mark.parametrize("load_ohm, gamma", [(30.0, -0.25), (75.0, 0.2), (50.0, 0.0)])
def test_reflection_by_hand(load_ohm, gamma):
    # 3.1-4: (ZL - Z0) / (ZL + Z0); a load below the line reflects with a negative sign
    assert line.reflection(load_ohm, 50.0) == pytest.approx(gamma)


def test_return_loss_is_not_squared():
    # 3.1-5 as corrected: -20 log10 0.25 = 12.04 dB; the squared form would give 24.08 dB
    assert line.return_loss_db(30.0, 50.0) == pytest.approx(12.0412, abs=1e-4)
    assert line.return_loss_db(75.0, 50.0) == pytest.approx(13.9794, abs=1e-4)
    assert line.return_loss_db(50.0, 50.0) == float("inf")


@pytest.mark.parametrize("load_ohm, z0_ohm", [(30.0, 0.0), (-1.0, 50.0)])
def test_bad_termination_fails(load_ohm, z0_ohm):
    with pytest.raises(ValueError):
        line.return_loss_db(load_ohm, z0_ohm)
    with pytest.raises(ValueError):
        line.matched_capacitance_ff(z0_ohm, 0.0)
