# XSPICE control path

import re

import pytest

from bocsizer import banks, control, rtl

STEP = 1e-9
SUPPLY = 1.2
DELAYS = {
    "adc_bridge": ("rise_delay", "fall_delay"),
    "dac_bridge": ("t_rise", "t_fall"),
    "d_and": ("rise_delay", "fall_delay"),
    "d_or": ("rise_delay", "fall_delay"),
    "d_buffer": ("rise_delay", "fall_delay"),
    "d_dff": ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"),
    "d_dlatch": ("data_delay", "enable_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"),
    "d_pulldown": (),
    "d_pullup": (),
}


def model_cards(lines):
    cards = {}
    for line in lines:
        found = re.match(r"\.model (\S+) (\w+)\((.*)\)$", line)
        if found:
            name, kind, body = found.groups()
            cards[name] = (kind, dict(item.split("=", 1) for item in body.split()))
    return cards


# Netlist

def test_every_model_writes_its_delays(real_design):
    cards = model_cards(control.subcircuit(real_design))
    assert len(cards) == 8 + 2 * len(banks.SCAN_CHAIN)
    for name, (kind, parameters) in cards.items():
        assert kind in DELAYS, f"model {name} is a {kind}, which this test does not know"
        for delay in DELAYS[kind]:
            assert delay in parameters, f"model {name} leaves {delay} at its default"
            if kind == "dac_bridge" and name == "gate_out":
                assert parameters[delay] == control.GATE_EDGE
            else:
                assert parameters[delay] == control.DELAY


def test_reference_path_writes_its_delays_and_needs_no_parameter(real_design):
    lines = control.reference_path(real_design, (5, 27))
    cards = model_cards(lines)
    assert len(cards) == 6 + 2 * len(banks.SCAN_CHAIN)
    for name, (kind, parameters) in cards.items():
        for delay in DELAYS[kind]:
            assert parameters.get(delay) == control.DELAY, f"model {name} leaves {delay} at its default"
    assert cards["bit_level"][1]["out_high"] == "1"
    assert not any("{" in line for line in lines)


def test_reference_path_starts_at_the_code_given(real_design):
    cards = model_cards(control.reference_path(real_design, (5, 27)))
    for name, bit in banks.code_bits(5, 27).items():
        assert cards[f"flop_{name}"][1]["ic"] == str(bit)
        assert cards[f"latch_{name}"][1]["ic"] == str(bit)


def test_chain_follows_the_scan_order(real_design):
    lines = control.subcircuit(real_design)
    flops = [line.split() for line in lines if line.startswith("aflop_")]
    assert [words[0] for words in flops] == [f"aflop_{name}" for name in banks.SCAN_CHAIN]
    assert flops[0][1] == "dsdi"
    for before, after in zip(flops, flops[1:]):
        assert after[1] == before[5]
    assert f"asdo [{flops[-1][5]}] [sdo] scan_out" in lines


def test_reset_sets_the_default_code(real_design):
    default = banks.code_bits(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    for line in control.subcircuit(real_design):
        words = line.split()
        if words[0].startswith(("aflop_", "alatch_")):
            name = words[0].split("_", 1)[1]
            set_port, reset_port = words[3], words[4]
            assert (set_port, reset_port) == (("dsrst", "null") if default[name] else ("null", "dsrst")), line


def test_initial_state_is_the_code_given(real_design):
    cards = model_cards(control.subcircuit(real_design, initial=(5, 27)))
    bits = banks.code_bits(5, 27)
    for name, bit in bits.items():
        assert cards[f"flop_{name}"][1]["ic"] == str(bit)
        assert cards[f"latch_{name}"][1]["ic"] == str(bit)


def test_decoder_follows_the_table(real_design, monkeypatch):
    before = control.subcircuit(real_design)
    table = dict(banks.DECODER_TABLE)
    table["0100"] = "111010000000000"
    monkeypatch.setattr(banks, "DECODER_TABLE", table)
    after = control.subcircuit(real_design)
    changed = sorted(set(before) ^ set(after))
    print("\n".join(changed))
    assert len(changed) == 4
    assert all(line.startswith(("athermometer_3 ", "athermometer_4 ")) for line in changed)


# Against the Verilog

def pwl(steps, column):
    """A source that takes each step's level 0.2 steps into the step."""
    points = [(0.0, 0.0)]
    for index, step in enumerate(steps):
        start = (index + 0.2) * STEP
        points += [(start, points[-1][1]), (start + 10e-12, SUPPLY * step[column])]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def xspice_outputs(design, steps, folder, ngspice):
    """Levels of every output at the end of each step, from ngspice."""
    names = list(rtl.OUTPUTS)
    lines = ["* XSPICE control against the Verilog", f".param vddd={SUPPLY}"]
    lines += [f"V{name} {name} 0 {pwl(steps, column)}" for column, name in enumerate(rtl.INPUTS)]
    lines.append("Xcontrol " + " ".join(control.ports(design)) + f" {control.SUBCKT}")
    lines += control.subcircuit(design)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 10p {len(steps) * STEP:.4g}",
        f"linearize {' '.join(names)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata outputs.dat {' '.join(names)}",
        ".endc",
        ".end",
    ]
    ngspice(folder, "\n".join(lines) + "\n")

    # Sample each step at its end
    rows = [line.split() for line in (folder / "outputs.dat").read_text().splitlines()]
    header = rows[0]
    table = {round(float(words[0]) / STEP, 6): dict(zip(header[1:], map(float, words[1:]))) for words in rows[1:]}
    levels = []
    for index in range(len(steps)):
        sample = table[float(index + 1)]
        step = {}
        for name in names:
            value = sample[name]
            assert value < 0.1 * SUPPLY or value > 0.9 * SUPPLY, f"{name} at step {index} reads {value} V"
            step[name] = int(value > SUPPLY / 2)
        levels.append(step)
    return levels


def test_xspice_matches_verilog(real_design, tmp_path, ngspice):
    steps = rtl.vectors_for(5, 27) + rtl.shift_steps(27, 5) + rtl.UPDATE
    steps += rtl.shift_steps(0, 31) + rtl.vectors_for(31, 0)
    print(f"{len(steps)} steps")
    icarus = rtl.run_vectors(steps, tmp_path / "icarus")
    xspice = xspice_outputs(real_design, steps, tmp_path / "xspice", ngspice)
    compared = 0
    for index, (expected, found) in enumerate(zip(icarus, xspice)):
        for name in rtl.OUTPUTS:
            assert found[name] == expected[name], f"step {index}: {name} is {found[name]} in XSPICE, {expected[name]} in Verilog"
            compared += 1
    print(f"compared {compared} levels")
    assert compared == len(steps) * len(rtl.OUTPUTS)
