# Cell schematic tests

import pytest

from bocsizer import netlist


def instances(text):
    """Instance lines by name, each as its nodes, its subcircuit and its parameters."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nodes[:-1], nodes[-1], params)
    return found


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def of_kind(found, kind):
    return {name: entry for name, entry in found.items() if entry[1] == kind}


# Headers and ports

@pytest.mark.parametrize("cell", netlist.CELLS)
def test_header_names_generator_and_record(real_design, record_path, cell):
    first = getattr(netlist, cell)(real_design).splitlines()[0]
    print(first)
    assert first.startswith("*")
    assert "bocsizer netlist" in first
    assert record_path.as_posix() in first


def test_cbank_ports(real_design):
    lines = netlist.twd_cbank(real_design).splitlines()
    ports = " ".join(f"g{k}" for k in range(16))
    assert lines[1] == f".subckt twd_cbank top gnd {ports}"
    assert lines[-1] == ".ends twd_cbank"


def test_rbank_ports(real_design):
    lines = netlist.twd_rbank(real_design).splitlines()
    assert lines[1] == ".subckt twd_rbank top gnd r0 r1 r2 r3 r4"
    assert lines[-1] == ".ends twd_rbank"


# C bank devices

def test_cbank_devices_follow_record(real_design):
    c = real_design.cbank
    found = instances(netlist.twd_cbank(real_design))
    capacitors = of_kind(found, "cap_cmim")
    switches = of_kind(found, "sg13_lv_nmos")
    assert len(found) == 32
    assert len(capacitors) == 16
    assert len(switches) == 16

    # Check each unit and its switch
    for k in range(16):
        side = c.small_side_um if k == 15 else c.unit_side_um
        width = c.small_switch_w_um if k == 15 else c.switch_w_um
        nodes, _, params = capacitors[f"XC{k}"]
        assert nodes == ["top", f"cb{k}"]
        assert microns(params["w"]) == side
        assert microns(params["l"]) == side
        nodes, _, params = switches[f"XM{k}"]
        assert nodes == [f"cb{k}", f"g{k}", "gnd", "gnd"]
        assert microns(params["w"]) == width
        assert microns(params["l"]) == c.switch_l_um
        assert params["ng"] == "1"


def test_cbank_small_unit(real_design):
    found = instances(netlist.twd_cbank(real_design))
    assert microns(found["XC15"][2]["w"]) == 1.145
    assert microns(found["XM15"][2]["w"]) == microns(found["XM0"][2]["w"]) / 2


# R bank devices

def test_rbank_devices_follow_record(real_design):
    r = real_design.rbank
    found = instances(netlist.twd_rbank(real_design))
    resistors = of_kind(found, "rppd")
    switches = of_kind(found, "sg13_lv_nmos")
    assert len(found) == 11
    assert len(resistors) == 6
    assert len(switches) == 5

    # Check the fixed resistor
    nodes, _, params = resistors["XRF"]
    assert nodes == ["top", "gnd", "gnd"]
    assert microns(params["w"]) == r.fixed_w_um
    assert microns(params["l"]) == r.fixed_l_um

    # Check each branch
    for k in range(5):
        nodes, _, params = resistors[f"XR{k}"]
        assert nodes == ["top", f"rb{k}", "gnd"]
        assert microns(params["w"]) == r.branch_w_um * 2**k
        assert microns(params["l"]) == r.branch_l_um
        nodes, _, params = switches[f"XM{k}"]
        assert nodes == [f"rb{k}", f"r{k}", "gnd", "gnd"]
        assert microns(params["w"]) == r.switch_w_um * 2**k
        assert microns(params["l"]) == r.switch_l_um


def test_rbank_widths_are_binary(real_design):
    found = instances(netlist.twd_rbank(real_design))
    resistor_widths = [microns(found[f"XR{k}"][2]["w"]) for k in range(5)]
    switch_widths = [microns(found[f"XM{k}"][2]["w"]) for k in range(5)]
    fingers = [int(found[f"XM{k}"][2]["ng"]) for k in range(5)]
    print(f"rppd widths {resistor_widths}, switch widths {switch_widths}, fingers {fingers}")
    assert resistor_widths == [1.0, 2.0, 4.0, 8.0, 16.0]
    assert switch_widths == [2.0, 4.0, 8.0, 16.0, 32.0]
    assert fingers == [1, 1, 2, 4, 8]


# Writing cells

def test_write_cells_writes_every_cell(real_design, tmp_path):
    written = netlist.write_cells(real_design, tmp_path / "cells")
    assert [path.name for path in written] == [f"{cell}.spice" for cell in netlist.CELLS]
    assert "twd_scan.spice" in [path.name for path in written]
    for path in written:
        print(f"wrote {path}")
        assert path.read_text() == getattr(netlist, path.stem)(real_design)


def test_write_cells_with_unknown_cell_fails(real_design, tmp_path):
    with pytest.raises(ValueError, match="no schematic writer for twd_nothing"):
        netlist.write_cells(real_design, tmp_path, ["twd_nothing"])


# Unit cell

def test_cell_ports(real_design):
    lines = netlist.twd_cell(real_design).splitlines()
    gates = " ".join(f"g{k}" for k in range(16))
    assert lines[1] == f".subckt twd_cell inp inn outp outn vcas gnd {gates} r0 r1 r2 r3 r4"
    assert lines[-1] == ".ends twd_cell"


def test_cell_halves_are_cascodes_on_their_own_banks(real_design):
    found = instances(netlist.twd_cell(real_design))
    cell = real_design.cell
    gates = [f"g{k}" for k in range(16)]
    for base, collector, half in (("inp", "outn", "p"), ("inn", "outp", "n")):
        emitter, middle, cascode = f"e{half}", f"m{half}", f"b{half}"
        print(f"half {half}: {base} -> {collector}")
        assert found[f"XQ2{half}"] == ([middle, base, emitter, "gnd"], "npn13G2", {"Nx": str(cell.q2_nx)})
        assert found[f"XQ1{half}"] == ([collector, cascode, middle, "gnd"], "npn13G2", {"Nx": str(cell.q1_nx)})
        assert found[f"XCB{half}"] == ([emitter, "gnd", *gates], "twd_cbank", {})
        assert found[f"XRB{half}"] == ([emitter, "gnd", "r0", "r1", "r2", "r3", "r4"], "twd_rbank", {})

        # Keep each half's damping and decoupling to itself
        nodes, kind, params = found[f"XRD{half}"]
        assert (nodes[:2], kind) == (["vcas", cascode], "rppd")
        assert microns(params["w"]) == cell.damp_w_um and microns(params["l"]) == cell.damp_l_um
        nodes, kind, params = found[f"XCD{half}"]
        assert (nodes, kind) == ([cascode, "gnd"], "cap_cmim")
        assert microns(params["w"]) == microns(params["l"]) == cell.decoupling_side_um
    assert len(found) == 12


def test_rbank_copy_returns_to_its_own_bottom(real_design):
    lines = netlist.rbank_lines(real_design, "copy", bottom="bottom", bulk="0")
    assert lines[0] == ".subckt copy top bottom r0 r1 r2 r3 r4"
    found = instances("\n".join(lines))
    for name, (nodes, kind, _) in found.items():
        print(name, nodes, kind)
        assert "gnd" not in nodes
        if kind == "sg13_lv_nmos":
            assert nodes[2:] == ["bottom", "0"]
    assert found["XRF"][0] == ["top", "bottom", "0"]
