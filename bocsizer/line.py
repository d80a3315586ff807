# Artificial lines

import math


def impedance_ohm(l_ph, c_ff):
    """Impedance of a constant-k section of series L and shunt C."""
    if l_ph <= 0 or c_ff <= 0:
        raise ValueError("a line section needs a positive inductance and capacitance")
    return math.sqrt(l_ph * 1e-12 / (c_ff * 1e-15))


def delay_ps(l_ph, c_ff):
    if l_ph <= 0 or c_ff <= 0:
        raise ValueError("a line section needs a positive inductance and capacitance")
    return math.sqrt(l_ph * c_ff * 1e-27) * 1e12


def cutoff_ghz(l_ph, c_ff):
    return 1 / (math.pi * delay_ps(l_ph, c_ff) * 1e-12) / 1e9


def matched_inductance_ph(z0_ohm, c_ff):
    """Series inductance that makes a section of shunt c_ff a z0_ohm line."""
    if z0_ohm <= 0 or c_ff <= 0:
        raise ValueError("a matched section needs a positive impedance and capacitance")
    return z0_ohm**2 * c_ff * 1e-15 * 1e12


def padding_ff(base_l_ph, base_c_ff, collector_l_ph, collector_c_ff):
    """Capacitance to add at a collector tap so that its section has the base section's delay."""
    needed = base_l_ph * base_c_ff / collector_l_ph - collector_c_ff
    if needed < 0:
        raise ValueError(f"the collector section is already {-needed:.3g} fF slower than the base section")
    return needed
