# Digital cell netlist tests

import pytest

from bocsizer import banks, logic, netlist

SWAPPED = dict(banks.DECODER_TABLE, **{"0100": "111010000000000"})

FUNCTIONS = {
    "twd_inv": lambda a: 1 - a,
    "twd_nand2": lambda a, b: 1 - (a & b),
    "twd_nor2": lambda a, b: 1 - (a | b),
}


def function_of(cell):
    if cell.startswith("twd_drive"):
        return FUNCTIONS["twd_inv"]
    return FUNCTIONS[cell]


def evaluate(library, top, inputs):
    """Levels of every net of a cell of static gates, settled from the given inputs."""
    levels = dict(inputs, vddd=1, gnd=0)
    instances = library.cells[top].instances
    for _ in range(len(instances) + 1):
        changed = False
        for instance in instances:
            *ins, out = instance.nets[:-2]
            if all(net in levels for net in ins) and out not in levels:
                levels[out] = function_of(instance.cell)(*(levels[net] for net in ins))
                changed = True
        if not changed:
            break
    return levels


def decoder_outputs(library, ccode, rcode):
    inputs = {f"c{k}": ccode >> k & 1 for k in range(5)}
    inputs.update({f"k{k}": rcode >> k & 1 for k in range(5)})
    levels = evaluate(library, "twd_decoder", inputs)
    return [levels[f"g{k}"] for k in range(16)], [levels[f"r{k}"] for k in range(5)]


def on_set(implicants, width=4):
    return {m for m in range(2**width) if any(logic.covers(p, m, width) for p in implicants)}


# Two-level covers

@pytest.mark.parametrize("output", range(banks.THERMOMETER_OUTPUTS))
def test_cover_gives_each_column_of_the_table(output):
    function = logic.output_functions()[output]
    expected = {int(key, 2) for key, row in banks.DECODER_TABLE.items() if row[output] == "1"}
    print(f"output {output}: {function}")
    assert on_set(function) == expected


def test_thermometer_covers_are_least():
    functions = logic.output_functions()
    assert functions[0] == ["---1", "--1-", "-1--", "1---"]
    assert functions[7] == ["1---"]
    assert functions[14] == ["1111"]
    assert sorted(functions[4]) == ["-1-1", "-11-", "1---"]


def test_exclusive_or_keeps_both_minterms():
    assert logic.prime_implicants([1, 2], 2) == {"01", "10"}
    assert sorted(logic.cover([1, 2], 2)) == ["01", "10"]


def test_adjacent_minterms_merge_in_either_order():
    assert logic.cover([6, 7], 3) == ["11-"]
    assert logic.cover([7, 6], 3) == ["11-"]


def test_constant_columns_need_no_gate(monkeypatch):
    table = {key: "0" + row[1:-1] + "1" for key, row in banks.DECODER_TABLE.items()}
    monkeypatch.setattr(banks, "DECODER_TABLE", table)
    functions = logic.output_functions()
    assert functions[0] == "low"
    assert functions[14] == "high"


# Decoder netlist

def test_decoder_matches_table_at_every_code(real_design):
    library = logic.decoder(real_design)
    for ccode in banks.CCODES:
        for rcode in (0, 21, 10, 31):
            gates, resistor_gates = decoder_outputs(library, ccode, rcode)
            assert tuple(gates) == banks.gate_levels(real_design, ccode), f"ccode {ccode}"
            assert banks.read_code(gates, resistor_gates) == (ccode, rcode)
    print("21 outputs agree with the table at 32 ccodes and 4 rcodes")


def test_decoder_follows_a_patched_table(real_design, monkeypatch):
    before = netlist.twd_decoder(real_design)
    monkeypatch.setattr(banks, "DECODER_TABLE", SWAPPED)
    after = netlist.twd_decoder(real_design)
    assert after != before
    library = logic.decoder(real_design)
    gates, _ = decoder_outputs(library, 8, 0)
    print(f"ccode 8 with the swapped table: {gates}")
    assert gates[:6] == [1, 1, 1, 0, 1, 0]


def test_decoder_follows_the_fill_order(changed_design):
    record = changed_design(("cbank", "fill_order", list(range(15))[::-1]))
    library = logic.decoder(record)
    gates, _ = decoder_outputs(library, 2, 0)
    assert gates[14] == 1 and sum(gates) == 1


def test_every_driver_has_an_even_count_of_stages(real_design):
    for output in [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(5)]:
        stages = logic.driver_stages(real_design, output)
        print(f"{output}: {stages}")
        assert len(stages) % 2 == 0
        assert list(stages) == sorted(stages)


# Scan chain netlist

def test_chain_runs_from_sdi_to_sdo_in_order(real_design):
    cell = logic.scan(real_design).cells["twd_scan"]
    flops = {i.nets[0]: i for i in cell.instances if i.cell == "twd_flop"}
    net, order = "sdi", []
    while net in flops:
        flop = flops[net]
        order.append(flop.name.removeprefix("XFLOP_"))
        net = flop.nets[4]
    assert tuple(order) == banks.SCAN_CHAIN
    buffers = {i.nets[0]: i.nets[1] for i in cell.instances if i.cell == "twd_inv"}
    assert buffers[buffers[net]] == "sdo"


def test_reset_goes_to_the_default_code(real_design):
    cell = logic.scan(real_design).cells["twd_scan"]
    default = banks.code_bits(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    for instance in cell.instances:
        if instance.cell not in ("twd_flop", "twd_latch"):
            continue
        name = instance.name.split("_", 1)[1]
        set_net, reset_net = instance.nets[-5:-3] if instance.cell == "twd_latch" else instance.nets[2:4]
        expected = ("rst", "gnd") if default[name] else ("gnd", "rst")
        assert (set_net, reset_net) == expected, instance.name


def test_latches_take_the_flops_and_drive_the_ports(real_design):
    cell = logic.scan(real_design).cells["twd_scan"]
    latches = [i for i in cell.instances if i.cell == "twd_latch"]
    assert [(i.nets[0], i.nets[5]) for i in latches] == [(f"q_{name}", name) for name in banks.SCAN_CHAIN]
    assert all(i.nets[1:3] == ("sle_p", "sle_n") for i in latches)


def test_flat_scan_holds_every_transistor(real_design):
    library = logic.scan(real_design)
    transistors = library.flat("twd_scan")
    print(f"twd_scan: {len(transistors)} transistors")
    assert len(transistors) == 10 * 26 + 10 * 12 + 8 * 2
    assert {t.bulk for t in transistors if t.model == logic.PMOS} == {"vddd"}
    assert {t.bulk for t in transistors if t.model == logic.NMOS} == {"gnd"}
    names = [t.name for t in transistors]
    assert len(set(names)) == len(names)


# Library faults

def test_wrong_net_count_fails(real_design):
    library = logic.gates(real_design)
    library.add(logic.Cell("broken", ("a", "vddd", "gnd"), instances=(
        logic.Instance("X1", "twd_inv", ("a", "vddd", "gnd")),)))
    with pytest.raises(ValueError, match="broken.X1 gives 3 nets to the 4 ports of twd_inv"):
        library.flat("broken")


def test_two_cells_of_one_name_fail(real_design):
    library = logic.gates(real_design)
    with pytest.raises(ValueError, match="two different cells are named twd_inv"):
        library.add(logic.inverter(real_design, "twd_inv", 2))


def test_schematic_lists_children_first(real_design):
    lines = logic.schematic(logic.scan(real_design), "twd_scan")
    order = [line.split()[1] for line in lines if line.startswith(".subckt")]
    print(order)
    assert order.index("twd_tgate") < order.index("twd_latch") < order.index("twd_flop") < order.index("twd_scan")
    assert order[-1] == "twd_scan"
