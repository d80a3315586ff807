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
