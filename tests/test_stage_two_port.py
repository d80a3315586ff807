# Half-stage two-port against ngspice

import cmath
import math
import re

import pytest
from conftest import ROOT

from bocsizer import amplifier, banks, device, netlist

CELLS = ("twd_cbank", "twd_rbank", "twd_cell")
HZ = (50e9, 100e9)

# Transadmittance within 3 % and 3 degrees, input susceptance within 3 %, input conductance within 15 %
# at 100 GHz, where it has grown out of the noise, and the stage current within 1 %
TRANSFER = 0.03
PHASE_DEG = 3.0
SUSCEPTANCE = 0.03
CONDUCTANCE = 0.15
CURRENT = 0.01


def deck(design, corner, header, point, bias, ccode, rcode):
    """One schematic twd_cell at the tool's bias, driven differentially at its bases, its collectors held."""
    vb = point.q2.vbe_v + bias.emitter_v
    levels = banks.gate_levels(design, ccode)
    gates = [f"Vg{k} g{k} 0 {corner.vddd if on else 0}" for k, on in enumerate(levels)]
    gates += [f"Vr{k} r{k} 0 {corner.vddd if rcode >> k & 1 else 0}" for k in range(design.rbank.bits)]
    ports = " ".join(netlist.cell_ports(design)[6:])
    lines = ["* half-stage two-port", header, *[f".include {cell}.spice" for cell in CELLS],
             f"Vinp inp 0 dc {vb:.6g} ac 0.5", f"Vinn inn 0 dc {vb:.6g} ac 0.5 180",
             f"Voutp outp 0 dc {bias.collector_v:.6g}", f"Voutn outn 0 dc {bias.collector_v:.6g}",
             f"Vvcas vcas 0 {corner.vdd - design.amplifier.vcas_drop_v:.6g}", *gates,
             f"X1 inp inn outp outn vcas 0 {ports} twd_cell",
             ".control", "set num_threads=1", "op", "let stage = -i(Voutn)", "print stage"]
    for k, hz in enumerate(HZ):
        lines += [f"ac lin 1 {hz:g} {hz:g}",
                  f"let input_{k} = -(i(Vinp) - i(Vinn))", f"let transfer_{k} = -(i(Voutn) - i(Voutp))",
                  f"print real(input_{k}) imag(input_{k}) real(transfer_{k}) imag(transfer_{k})"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def printed(output, name):
    found = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
    if not found:
        raise AssertionError(f"ngspice printed no {name}:\n{output[-2000:]}")
    return float(found.group(1))


@pytest.mark.parametrize("ccode, rcode", [(0, 0), (31, 31)])
def test_two_port_follows_ngspice(real_design, tmp_path, ngspice, ccode, rcode):
    corner = next(c for c in device.read_corners(ROOT / device.LIMITS) if c.name == "tt")
    header = device.corner_header(corner)
    bias, point, parasitics = amplifier.operating_point(real_design, corner, header, rcode, tmp_path / "tool")
    y = amplifier.stage_two_port(real_design, point, ccode, rcode, bias.bank_ohm, parasitics, list(HZ))

    folder = tmp_path / "cell"
    netlist.write_cells(real_design, folder, CELLS)
    output = ngspice(folder, deck(real_design, corner, header, point, bias, ccode, rcode))
    stage_ma = printed(output, "stage") * 1e3
    print(f"ccode {ccode} rcode {rcode}: stage {stage_ma:.3f} mA, tool {bias.stage_ma:.3f} mA")
    assert stage_ma == pytest.approx(bias.stage_ma, rel=CURRENT)

    # A unit of differential drive puts half a volt on each base, and the half-stage sees it whole
    for k, hz in enumerate(HZ):
        spice_in = complex(printed(output, f"real(input_{k})"), printed(output, f"imag(input_{k})"))
        spice_transfer = complex(printed(output, f"real(transfer_{k})"), printed(output, f"imag(transfer_{k})"))
        tool_in, tool_transfer = y[k, 0, 0], y[k, 1, 0]
        turn = math.degrees(cmath.phase(tool_transfer / spice_transfer))
        print(f"{hz / 1e9:5.0f} GHz: Y11 ngspice {spice_in * 1e3:.3f} mS, tool {tool_in * 1e3:.3f} mS; "
              f"Y21 ngspice {abs(spice_transfer) * 1e3:.2f} mS, tool {abs(tool_transfer) * 1e3:.2f} mS, {turn:+.2f} deg")
        assert abs(tool_transfer) == pytest.approx(abs(spice_transfer), rel=TRANSFER)
        assert abs(turn) <= PHASE_DEG
        assert tool_in.imag == pytest.approx(spice_in.imag, rel=SUSCEPTANCE)
        if hz >= 100e9:
            assert tool_in.real == pytest.approx(spice_in.real, rel=CONDUCTANCE)
