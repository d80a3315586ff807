# Device and bank simulations with ngspice

import pytest
from conftest import run_ngspice

from bocsizer import banks, netlist

MOS = ".lib cornerMOSlv.lib mos_tt"
RES = ".lib cornerRES.lib res_typ"
CAP = ".lib cornerCAP.lib cap_typ"

SWITCH_TOLERANCE = 0.10
RBANK_TOLERANCE = 0.02
CBANK_TOLERANCE = 0.03

GATE_ON_V = 1.2
PROBE_V = 0.01


def simulate(folder, title, libraries, circuit, control):
    """Run one deck in folder and return the values it echoes as 'measured NAME VALUE'."""
    lines = [f"* {title}", *libraries, ".temp 27", *circuit,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    output = run_ngspice(folder, "\n".join(lines) + "\n")
    measured = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "measured":
            measured[words[1]] = float(words[2])
    if not measured:
        pytest.fail(f"ngspice gave no measurement:\n{output[-3000:]}")
    return measured


def report(name, measured, expected, unit):
    error = measured / expected - 1
    print(f"{name}: ngspice {measured:.4f} {unit}, expected {expected:.4f} {unit} ({error:+.2%})")
    return error


# Switch figures

def test_switch_on_resistance(real_design, tmp_path):
    c = real_design.cbank
    circuit = [
        f"Vd d 0 dc {PROBE_V}",
        f"Vg g 0 dc {GATE_ON_V}",
        f"XM d g 0 0 sg13_lv_nmos w={c.switch_w_um}u l={c.switch_l_um}u ng=1",
    ]
    control = [
        "op",
        f"let on_ohm_um = {PROBE_V} / (-i(Vd)) * {c.switch_w_um}",
        'echo "measured on_ohm_um $&on_ohm_um"',
    ]
    measured = simulate(tmp_path, "sg13_lv_nmos on-resistance", [MOS], circuit, control)
    error = report("switch_on_ohm_um", measured["on_ohm_um"], real_design.devices.switch_on_ohm_um, "ohm um")
    assert abs(error) <= SWITCH_TOLERANCE


def test_switch_off_capacitance(real_design, tmp_path):
    c = real_design.cbank
    circuit = [
        "Vd d 0 dc 0 ac 1",
        f"XM d 0 0 0 sg13_lv_nmos w={c.switch_w_um}u l={c.switch_l_um}u ng=1",
    ]
    control = [
        "ac lin 1 10G 10G",
        f"let off_ff_per_um = -imag(i(Vd)) / (2 * pi * 10e9) * 1e15 / {c.switch_w_um}",
        'echo "measured off_ff_per_um $&off_ff_per_um"',
    ]
    measured = simulate(tmp_path, "sg13_lv_nmos off-capacitance", [MOS], circuit, control)
    error = report(
        "switch_off_ff_per_um", measured["off_ff_per_um"], real_design.devices.switch_off_ff_per_um, "fF/um")
    assert abs(error) <= SWITCH_TOLERANCE


# Bank values

@pytest.mark.parametrize("rcode", [0, 16, 31])
def test_rbank_resistance(real_design, tmp_path, rcode):
    bits = real_design.rbank.bits
    (tmp_path / "twd_rbank.spice").write_text(netlist.twd_rbank(real_design))

    # Drive each gate from its rcode bit
    circuit = [".include twd_rbank.spice", f"Vtop top 0 dc {PROBE_V}"]
    circuit += [f"Vr{k} r{k} 0 dc {GATE_ON_V if rcode >> k & 1 else 0}" for k in range(bits)]
    circuit.append("X1 top 0 " + " ".join(f"r{k}" for k in range(bits)) + " twd_rbank")
    control = ["op", f"let ohm = {PROBE_V} / (-i(Vtop))", 'echo "measured ohm $&ohm"']

    measured = simulate(tmp_path, f"twd_rbank at rcode {rcode}", [MOS, RES], circuit, control)
    error = report(f"rcode {rcode}", measured["ohm"], banks.rbank_ohm(real_design, rcode), "ohm")
    assert abs(error) <= RBANK_TOLERANCE


@pytest.mark.parametrize("ccode", [0, 1, 2, 31])
def test_cbank_capacitance(real_design, tmp_path, ccode):
    (tmp_path / "twd_cbank.spice").write_text(netlist.twd_cbank(real_design))

    # Drive each gate from the decoded ccode
    levels = banks.gate_levels(real_design, ccode)
    circuit = [".include twd_cbank.spice", "Vtop top 0 dc 0 ac 1"]
    circuit += [f"Vg{k} g{k} 0 dc {GATE_ON_V if on else 0}" for k, on in enumerate(levels)]
    circuit.append("X1 top 0 " + " ".join(f"g{k}" for k in range(len(levels))) + " twd_cbank")
    control = [
        "ac lin 1 1G 1G",
        "let ff = -imag(i(Vtop)) / (2 * pi * 1e9) * 1e15",
        'echo "measured ff $&ff"',
    ]

    measured = simulate(tmp_path, f"twd_cbank at ccode {ccode}", [MOS, CAP], circuit, control)
    error = report(f"ccode {ccode}", measured["ff"], banks.cbank_ff(real_design, ccode), "fF")
    assert abs(error) <= CBANK_TOLERANCE
