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


def matched_capacitance_ff(z0_ohm, l_ph):
    """Shunt capacitance that makes a section of series l_ph a z0_ohm line (3.1-2 and 3.1-3 solved for C)."""
    if z0_ohm <= 0 or l_ph <= 0:
        raise ValueError("a matched section needs a positive impedance and inductance")
    return l_ph * 1e-12 / z0_ohm**2 * 1e15


def reflection(load_ohm, z0_ohm):
    """Reflection coefficient of a termination (3.1-4)."""
    if z0_ohm <= 0 or load_ohm < 0:
        raise ValueError("a termination needs a positive line impedance and a load that is not negative")
    return (load_ohm - z0_ohm) / (load_ohm + z0_ohm)


def return_loss_db(load_ohm, z0_ohm):
    """Return loss of a termination (3.1-5 as corrected: the reflection coefficient is not squared)."""
    gamma = abs(reflection(load_ohm, z0_ohm))
    if gamma == 0:
        return math.inf
    return -20 * math.log10(gamma)
