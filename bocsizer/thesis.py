# Thesis worked example

import math
from pathlib import Path

from bocsizer import device, line, stage

# Lines and terminations of Sections 3.1.1 and 3.1.2
Z0_OHM = 50.0
BASE_L_PH = 28.0
COLLECTOR_L_PH = 23.0
TERMINATION_OHM = 30.0

# Seven stages of DA1 and the stand-alone amplifier's peak gain of Section 3.3.1
STAGES = 7
PEAK_GAIN_DB = 14.9

# Q2 of Table 3.1-1, six emitters of 0.07 um by 0.9 um, with the C bank fully on (Section 3.2.2)
# and the R bank near the middle of its 13.4 to 17.3 ohm range (Section 3.2.3). The thesis states
# no bias, so the example takes the plan's 6 mA at a Vce of 1.2 V, at tt and 27 C.
Q2_NX = 6
Q2_IC_MA = 6.0
Q2_VCE_V = 1.2
DEGENERATION_OHM = 15.0
DEGENERATION_FF = 64.1
MIDBAND_HZ = 2e9


def needed_gm_ms(stages, gain_db, z0_ohm):
    """Unit-cell transconductance that gives gain_db with N stages (3.1-1 solved for Gm)."""
    return 2 * 10 ** (gain_db / 20) / (stages * z0_ohm) * 1e3


def example(folder, corner=None):
    """The worked sizing, as (name, value, unit, source) rows."""
    rows = [
        ("base_c_ff", line.matched_capacitance_ff(Z0_OHM, BASE_L_PH), "fF", "3.1-2, 28 pH at 50 ohm"),
        ("collector_c_ff", line.matched_capacitance_ff(Z0_OHM, COLLECTOR_L_PH), "fF", "3.1-3, 23 pH at 50 ohm"),
        ("reflection", line.reflection(TERMINATION_OHM, Z0_OHM), "", "3.1-4, 30 ohm on 50 ohm"),
        ("return_loss_db", line.return_loss_db(TERMINATION_OHM, Z0_OHM), "dB", "3.1-5 as corrected"),
        ("needed_gm_ms", needed_gm_ms(STAGES, PEAK_GAIN_DB, Z0_OHM), "mS", "3.1-1, 7 stages for 14.9 dB"),
    ]

    # Read Q2 from the kit's model at tt
    corner = corner or next(c for c in device.read_corners() if c.name == "tt")
    bias = device.Bias(Q2_NX, Q2_IC_MA, Q2_VCE_V, 0.1)
    devices, _ = device.measure(device.corner_header(corner), {"q2": bias}, corner.vddd, corner.temp, Path(folder))
    q2 = devices["q2"]
    cpi = q2.cpi_ff * 1e-15
    resistance = DEGENERATION_OHM + q2.re_ohm
    w = stage.omega(MIDBAND_HZ)
    rows += [
        ("q2_gm_ms", q2.gm_s * 1e3, "mS", f"npn13G2 Nx = {Q2_NX} at {Q2_IC_MA:g} mA, {corner.name}"),
        ("q2_cpi_ff", q2.cpi_ff, "fF", "the same operating point"),
        ("q2_rb_ohm", q2.rb_ohm, "ohm", "the same operating point"),
        ("q2_re_ohm", q2.re_ohm, "ohm", "the model's emitter resistance, added to the degeneration"),
        ("zero_ghz", stage.degeneration_zero(DEGENERATION_OHM, DEGENERATION_FF * 1e-15) / (2 * math.pi * 1e9),
         "GHz", "1 / (2 pi RE CE), 15 ohm and 64.1 fF"),
        ("gm_pole_ghz", stage.gm_pole(cpi, q2.gm_s, q2.rb_ohm, resistance) / (2 * math.pi * 1e9), "GHz", "3.1-11"),
        ("resistive_gm_ms", abs(stage.degenerated_gm(q2.gm_s, cpi, q2.rb_ohm, resistance, w)) * 1e3, "mS",
         "3.1-10 at 2 GHz"),
        ("effective_gm_ms", abs(stage.rc_degenerated_gm(q2.gm_s, cpi, q2.rb_ohm, resistance,
                                                        DEGENERATION_FF * 1e-15, w)) * 1e3, "mS", "3.1-12 at 2 GHz"),
    ]
    return rows


def report(rows):
    lines = ["thesis worked example (Ultra-Wideband Driver Design for 200Gb/s Mach-Zehnder Modulator in SiGe "
             "Technology, Section 3.1)"]
    lines += [f"  {name:18s} {value:10.4g} {unit:4s} {source}" for name, value, unit, source in rows]
    return "\n".join(lines)
