# Digital cell layout and its placement and channel rules

import itertools
import subprocess
import sys

import klayout.db as db
import pytest
from conftest import RECORD

from bocsizer import logic
from bocsizer.layout import digital, kit
from bocsizer.layout.digital import LayoutError

N, P = logic.NMOS, logic.PMOS


def row_cells(design):
    """Every cell of transistors that twd_scan and twd_decoder use, once each."""
    found = {}
    for library, top in ((logic.scan(design), "twd_scan"), (logic.decoder(design), "twd_decoder")):
        for name in library.order(top):
            if library.cells[name].transistors:
                found[name] = library.cells[name]
    return found


def fake(ports, width, pins, height=6.0):
    """A drawn child without a canvas, for the rules that need only its size and pins."""
    return digital.Drawn(None, ports, width, height, pins)


# Channel tracks

SPANS = {"a": (0.0, 3.0), "b": (1.0, 2.0), "c": (2.5, 6.0), "d": (3.5, 4.0), "e": (6.3, 9.0), "f": (0.5, 8.0)}


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_tracks_never_hold_two_nets_that_come_closer_than_the_space(order):
    spans = dict(SPANS.items() if order == "given" else reversed(SPANS.items()))
    tracks = digital.assign_tracks(spans)
    print(f"nets in {order} order: {tracks}")
    for a, b in itertools.combinations(spans, 2):
        if tracks[a] == tracks[b]:
            first, second = sorted((spans[a], spans[b]))
            assert second[0] - first[1] >= digital.TRACK_SPACE - 1e-9, (a, b)

    # Three nets cross x = 1.5, and the left-edge rule needs no more tracks than that
    assert max(tracks.values()) + 1 == 3


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_tracks_do_not_depend_on_the_order_of_nets(order):
    spans = dict(SPANS.items() if order == "given" else reversed(SPANS.items()))
    print(f"nets in {order} order")
    assert digital.assign_tracks(spans) == digital.assign_tracks(SPANS)


@pytest.mark.parametrize("swap", [False, True])
def test_two_nets_exactly_the_space_apart_share_a_track(swap):
    spans = {"a": (0.0, 1.0), "b": (1.0 + digital.TRACK_SPACE, 2.0)}
    if swap:
        spans = dict(reversed(spans.items()))
    tracks = digital.assign_tracks(spans)
    print(f"{digital.TRACK_SPACE} um apart, swapped {swap}: {tracks}")
    assert tracks["a"] == tracks["b"]


@pytest.mark.parametrize("swap", [False, True])
def test_two_nets_one_grid_step_closer_take_two_tracks(swap):
    spans = {"a": (0.0, 1.0), "b": (1.0 + digital.TRACK_SPACE - kit.GRID, 2.0)}
    if swap:
        spans = dict(reversed(spans.items()))
    tracks = digital.assign_tracks(spans)
    print(f"{digital.TRACK_SPACE - kit.GRID:.3f} um apart, swapped {swap}: {tracks}")
    assert tracks["a"] != tracks["b"]


def test_a_garbled_span_fails():
    with pytest.raises(LayoutError, match="spans from 2.0 to 1.0"):
        digital.assign_tracks({"a": (2.0, 1.0)})


# Routing a composite

def test_route_gives_each_port_its_leftmost_pin_and_tracks_only_shared_nets():
    pins = {"d": [(0.4, 6.0)], "x": [(0.9, 6.0), (3.1, 6.0)], "q": [(2.0, 6.0), (4.0, 7.0)]}
    channel = digital.route("cell", ["d", "q"], pins)
    print(f"columns {channel.columns}, tracks {channel.tracks}")
    assert channel.columns == {"d": 0.4, "q": 2.0}
    assert set(channel.tracks) == {"x", "q"}
    assert channel.tracks["x"] != channel.tracks["q"]


def test_route_of_a_net_with_one_pin_fails():
    pins = {"d": [(0.4, 6.0)], "x": [(0.9, 6.0)]}
    with pytest.raises(LayoutError, match="net x of cell reaches only one pin"):
        digital.route("cell", ["d"], pins)


def test_route_of_a_port_without_pins_fails():
    with pytest.raises(LayoutError, match="port q of cell reaches no child"):
        digital.route("cell", ["d", "q"], {"d": [(0.4, 6.0), (1.4, 6.0)]})


def pins_apart(order, gap):
    """Two nets whose first pins lie gap apart, in either order along the row."""
    place = {order[0]: 1.0, order[1]: 1.0 + gap}
    return {net: [(x, 6.0), (x + 3.0 + 3 * (net == "b"), 6.0)] for net, x in place.items()}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_route_takes_pins_exactly_a_wire_and_a_space_apart(order):
    gap = 2 * digital.WIRE_HALF + digital.METAL_SPACE
    channel = digital.route("cell", [], pins_apart(order, gap))
    print(f"pins {gap:.3f} um apart, order {order}: tracks {channel.tracks}")
    assert set(channel.tracks) == {"a", "b"}


def test_route_lengthens_a_track_to_the_least_metal3_area():
    gap = 2 * digital.WIRE_HALF + digital.METAL_SPACE
    channel = digital.route("cell", [], {"a": [(1.0, 6.0), (1.0 + gap, 6.0)]})
    left, right = channel.spans["a"]
    print(f"two pins {gap:.3f} um apart: track from {left} to {right}")
    assert (right - left) * 2 * digital.WIRE_HALF >= kit.METAL_MIN_AREA["Metal3"] - 1e-9
    assert (left + right) / 2 == pytest.approx(1.0 + gap / 2)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_route_refuses_pins_one_grid_step_closer(order):
    gap = 2 * digital.WIRE_HALF + digital.METAL_SPACE - kit.GRID
    print(f"pins {gap:.3f} um apart, order {order}")
    with pytest.raises(LayoutError, match=f"only {gap:.3f} um apart"):
        digital.route("cell", [], pins_apart(order, gap))


def test_arrange_abuts_children_and_maps_their_pins():
    inv = fake(("a", "y", "vddd", "gnd"), 1.0, {"a": 0.3, "y": 0.7})
    pins, width = digital.arrange([(inv, {"a": "in", "y": "mid"}), (inv, {"a": "mid", "y": "out"})])
    print(f"pins {pins}, width {width}")
    assert width == pytest.approx(2.0)
    wanted = {"in": [(0.3, 6.0)], "mid": [(0.7, 6.0), (1.3, 6.0)], "out": [(1.7, 6.0)]}
    assert sorted(pins) == sorted(wanted)
    for net, found in wanted.items():
        assert [x for x, _ in pins[net]] == pytest.approx([x for x, _ in found])


# Children of a composite

def two_inverters(first, second):
    inv = logic.Cell("twd_inv", ("a", "y", "vddd", "gnd"))
    pair = logic.Cell("pair", ("a", "y", "vddd", "gnd"), instances=(
        logic.Instance("X1", "twd_inv", first), logic.Instance("X2", "twd_inv", second)))
    return pair, {"twd_inv": fake(inv.ports, 1.0, {"a": 0.3, "y": 0.7})}


def test_tied_supplies_lists_each_supply_once():
    pair, children = two_inverters(("gnd", "m", "vddd", "gnd"), ("gnd", "y", "vddd", "gnd"))
    print(f"tied: {digital.tied_supplies(pair, children)}")
    assert digital.tied_supplies(pair, children) == ["gnd"]


def test_a_child_rail_on_a_signal_fails():
    pair, children = two_inverters(("a", "m", "vddd", "gnd"), ("m", "y", "vddd", "m"))
    with pytest.raises(LayoutError, match="pair.X2 puts its gnd rail on m"):
        digital.tied_supplies(pair, children)


def test_a_child_given_too_few_nets_fails():
    pair, children = two_inverters(("a", "m", "vddd", "gnd"), ("m", "y", "vddd"))
    with pytest.raises(LayoutError, match="gives 3 nets to 4 ports"):
        digital.tied_supplies(pair, children)


def test_an_unknown_child_fails(real_design):
    library = logic.gates(real_design)
    library.add(logic.Cell("twd_pair", ("a", "y", "vddd", "gnd"), instances=(
        logic.Instance("X1", "twd_inv", ("a", "m", "vddd", "gnd")),
        logic.Instance("X2", "twd_buffer", ("m", "y", "vddd", "gnd")))))
    with pytest.raises(LayoutError, match="twd_pair instantiates twd_buffer, which the library lacks"):
        digital.check(library, "twd_pair")


def test_an_unknown_top_fails(real_design):
    with pytest.raises(LayoutError, match="the library has no cell twd_nothing"):
        digital.check(logic.gates(real_design), "twd_nothing")


def test_a_cell_of_transistors_and_instances_fails(real_design):
    library = logic.gates(real_design)
    inverter = library.cells["twd_inv"]
    library.add(logic.Cell("twd_mixed", inverter.ports, inverter.transistors,
                           (logic.Instance("X1", "twd_inv", inverter.ports),)))
    with pytest.raises(LayoutError, match="twd_mixed must hold transistors or instances"):
        digital.check(library, "twd_mixed")


# Row cells

def test_every_port_of_every_row_cell_gets_its_own_column(real_design):
    for name, cell in row_cells(real_design).items():
        plan = digital.plan_cell(cell)
        ports = [p for p in cell.ports if p not in logic.SUPPLIES]
        xs = sorted(plan.columns[p] for p in ports)
        print(f"{name}: width {plan.width:.3f} um, columns {plan.columns}")
        assert all(b - a >= digital.FINGER_PITCH - 1e-9 for a, b in zip(xs, xs[1:])), name
        assert xs[0] - plan.left >= digital.COLUMN_EDGE - 1e-9 and plan.right - xs[-1] >= digital.COLUMN_EDGE - 1e-9


def test_scan_and_decoder_share_their_rails(real_design):
    scan, decoder = digital.frame_of(logic.scan(real_design)), digital.frame_of(logic.decoder(real_design))
    print(f"scan {scan}, decoder {decoder}, vddd rail {scan.vddd_rail}")
    assert scan == decoder


def test_a_library_without_pmos_fails():
    library = logic.Library()
    library.add(logic.Cell("twd_pull", ("a", "y", "vddd", "gnd"),
                           (logic.Transistor("MN", N, "y", "a", "gnd", 0.5, 0.13),)))
    with pytest.raises(LayoutError, match="no nmos or no pmos"):
        digital.frame_of(library)


def test_nand2_rows_line_up_both_gates(real_design):
    nmos, pmos = digital.rows_of(logic.nand2(real_design))
    print(f"nmos {nmos.strips} {nmos.gates}, pmos {pmos.strips} {pmos.gates}")
    assert nmos.gates == pmos.gates
    assert nmos.strips[1] == "stack"


@pytest.mark.parametrize("fingers", [1, 2, 19])
def test_driver_rows_alternate_supply_and_output(fingers, real_design):
    nmos, pmos = digital.rows_of(logic.inverter(real_design, f"twd_drive{fingers}", fingers))
    print(f"{fingers} fingers: nmos {nmos.strips}")
    assert nmos.fingers == pmos.fingers == fingers
    assert nmos.strips[0::2] == ("gnd",) * len(nmos.strips[0::2])
    assert nmos.strips[1::2] == ("y",) * len(nmos.strips[1::2])


def cell_of(*transistors, ports=("a", "y", "vddd", "gnd")):
    return logic.Cell("twd_test", ports, tuple(logic.Transistor(*t) for t in transistors))


def test_fingers_of_unequal_widths_fail():
    cell = cell_of(("MN", N, "y", "a", "gnd", 0.5, 0.13), ("MN2", N, "y", "a", "gnd", 0.6, 0.13),
                   ("MP", P, "y", "a", "vddd", 1.0, 0.13))
    with pytest.raises(LayoutError, match="unequal widths"):
        digital.plan_cell(cell)


def test_a_length_other_than_the_rows_fails():
    cell = cell_of(("MN", N, "y", "a", "gnd", 0.5, 0.26), ("MP", P, "y", "a", "vddd", 1.0, 0.13))
    with pytest.raises(LayoutError, match="l = 0.26 um"):
        digital.plan_cell(cell)


def test_fingers_without_shared_diffusion_fail():
    cell = cell_of(("MN", N, "y", "a", "gnd", 0.5, 0.13), ("MN2", N, "z", "a", "w", 0.5, 0.13),
                   ("MP", P, "y", "a", "vddd", 1.0, 0.13), ports=("a", "y", "z", "w", "vddd", "gnd"))
    with pytest.raises(LayoutError, match="form no chain"):
        digital.plan_cell(cell)


def test_a_gate_on_a_supply_fails():
    cell = cell_of(("MN", N, "y", "gnd", "gnd", 0.5, 0.13), ("MP", P, "y", "a", "vddd", 1.0, 0.13))
    with pytest.raises(LayoutError, match="tied to gnd"):
        digital.plan_cell(cell)


def test_a_port_that_reaches_no_transistor_fails():
    cell = cell_of(("MN", N, "y", "a", "gnd", 0.5, 0.13), ("MP", P, "y", "a", "vddd", 1.0, 0.13),
                   ports=("a", "b", "y", "vddd", "gnd"))
    with pytest.raises(LayoutError, match="port b of twd_test reaches no transistor"):
        digital.plan_cell(cell)


def test_an_nmos_strip_on_vddd_fails():
    cell = cell_of(("MN", N, "y", "a", "vddd", 0.5, 0.13), ("MP", P, "y", "a", "vddd", 1.0, 0.13))
    with pytest.raises(LayoutError, match="is on vddd, away from its rail"):
        digital.plan_cell(cell)


# The drawn cells

@pytest.fixture(scope="module", params=["twd_scan", "twd_decoder"])
def drawn_top(request, tmp_path_factory):
    name = request.param
    out = tmp_path_factory.mktemp("gds") / f"{name}.gds"
    command = [sys.executable, "-m", "bocsizer.cli", "layout", str(RECORD), name, "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return name, layout


def library_of(name, design):
    return logic.scan(design) if name == "twd_scan" else logic.decoder(design)


def test_each_logic_cell_is_drawn_once_and_placed_as_instances(drawn_top, real_design):
    name, layout = drawn_top
    library = library_of(name, real_design)
    assert [c.name for c in layout.top_cells()] == [name]
    for cell_name in library.order(name):
        cell = library.cells[cell_name]
        found = [c for c in layout.each_cell() if c.name == cell_name]
        assert len(found) == 1, cell_name
        placed = {}
        for instance in found[0].each_inst():
            placed[instance.cell.name] = placed.get(instance.cell.name, 0) + 1
        wanted = {}
        for instance in cell.instances:
            wanted[instance.cell] = wanted.get(instance.cell, 0) + 1
        children = {k: v for k, v in placed.items() if k in library.cells}
        print(f"{cell_name}: {children}")
        assert children == wanted


def test_every_port_is_labelled_once_on_metal(drawn_top, real_design):
    name, layout = drawn_top
    top = layout.top_cell()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL_PURPOSE:
            continue
        for it in top.begin_shapes_rec(index):
            if it.shape().is_text():
                labels.append((it.shape().text_string, (info.layer, info.datatype)))
    print(f"{name}: {len(labels)} labels")
    ports = library_of(name, real_design).cells[name].ports
    assert sorted(text for text, _ in labels) == sorted(ports)
    metal1, metal2 = (kit.LAYERS["Metal1"][0], kit.LABEL_PURPOSE), (kit.LAYERS["Metal2"][0], kit.LABEL_PURPOSE)
    assert all(layer == (metal1 if text in logic.SUPPLIES else metal2) for text, layer in labels)
