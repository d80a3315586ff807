# Unit cell layout and its drawing functions

import itertools
import subprocess
import sys

import klayout.db as db
import pytest
from conftest import RECORD

from bocsizer import netlist
from bocsizer.layout import cell, kit

INNER_NETS = ("ep", "en", "mp", "mn", "bp", "bn")


def canvas_with(name, layer, boxes, layout=None):
    canvas = kit.Canvas(name, layout)
    for box in boxes:
        canvas.box(layer, *box)
    return canvas


def drawn(canvas, name):
    return sorted((s.dbbox() for s in canvas.top.shapes(canvas.layer(name)).each()), key=lambda b: (b.left, b.bottom))


def least_gaps(found):
    """Least gap between neighbours of one row and of one column."""
    pairs = list(itertools.combinations(found, 2))
    gap_x = min((abs(b.left - a.left) - a.width() for a, b in pairs if a.bottom == b.bottom), default=None)
    gap_y = min((abs(b.bottom - a.bottom) - a.height() for a, b in pairs if a.left == b.left), default=None)
    return gap_x, gap_y


# Spacing guard

@pytest.mark.parametrize("space", [0.24, 0.6, 1.64])
@pytest.mark.parametrize("swap", [False, True])
def test_apart_takes_exactly_the_space(space, swap):
    first, second = db.DBox(0, 0, 1, 1), db.DBox(1 + space, 0, 2 + space, 1)
    if swap:
        first, second = second, first
    print(f"boxes {space} um apart, swapped {swap}")
    cell.apart(first, second, space, "two boxes")


@pytest.mark.parametrize("space", [0.24, 0.6, 1.64])
@pytest.mark.parametrize("swap", [False, True])
def test_apart_refuses_one_grid_step_less(space, swap):
    first, second = db.DBox(0, 0, 1, 1), db.DBox(0, 1 + space - kit.GRID, 1, 2)
    if swap:
        first, second = second, first
    print(f"boxes {space - kit.GRID:.3f} um apart, swapped {swap}")
    with pytest.raises(RuntimeError, match="apart, less than"):
        cell.apart(first, second, space, "two boxes")


def test_apart_refuses_overlapping_boxes():
    with pytest.raises(RuntimeError, match="two boxes are -0.500 um apart"):
        cell.apart(db.DBox(0, 0, 1, 1), db.DBox(0.5, 0.5, 2, 2), 0.21, "two boxes")


# TopMetal1 edges near MIMs

MIMS = [db.DBox(0, 0, 1.64, 1.64), db.DBox(2.5, 0, 4.14, 1.64)]


@pytest.mark.parametrize("mims", [MIMS, MIMS[::-1]])
def test_clear_of_moves_an_edge_past_every_mim(mims):
    # The two keep-outs overlap, so each edge must clear both
    right = cell.clear_of(1.0, mims, +1)
    left = cell.clear_of(4.0, mims, -1)
    print(f"edge 1.0 moved right to {right}, edge 4.0 moved left to {left}")
    assert right == pytest.approx(4.14 + cell.MIM_CLEAR)
    assert left == pytest.approx(-cell.MIM_CLEAR)


def test_clear_of_keeps_an_edge_at_the_clearance():
    edge = 1.64 + cell.MIM_CLEAR
    print(f"edge at {edge} stays, one grid step left of it moves")
    assert cell.clear_of(edge, MIMS[:1], -1) == pytest.approx(edge)
    assert cell.clear_of(edge - kit.GRID, MIMS[:1], -1) == pytest.approx(-cell.MIM_CLEAR)


# Finding shapes in the banks

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shape_under_takes_the_larger_box(order):
    shapes = [(0, 0, 1, 1), (-1, -1, 3, 3)]
    canvas = canvas_with("bank", "Metal2", [shapes[k] for k in order])
    found = cell.shape_under(canvas, "Metal2", db.DPoint(0.5, 0.5))
    print(f"order {order}: {found}")
    assert found == db.DBox(-1, -1, 3, 3)


def test_shape_under_an_empty_point_fails():
    canvas = canvas_with("bank", "Metal2", [(0, 0, 1, 1)])
    with pytest.raises(RuntimeError, match="no Metal2 shape under"):
        cell.shape_under(canvas, "Metal2", db.DPoint(5, 5))


@pytest.mark.parametrize("widths", [(2.0, 20.62), (20.62, 2.0)])
def test_widest_takes_the_widest_instance(widths):
    canvas = kit.Canvas("bank")
    child = canvas_with("rppd", "Metal1", [(0, 0, 1, 1)], canvas.layout)
    for k, width in enumerate(widths):
        canvas.top.insert(db.DCellInstArray(child.top.cell_index(), db.DCplxTrans(width, 0, False, db.DVector(30 * k, 0))))
    found = cell.widest(canvas, "rppd")
    print(f"widths {widths}: {found}")
    assert found.width() == pytest.approx(20.62)


def test_widest_of_a_cell_without_the_device_fails():
    with pytest.raises(RuntimeError, match="holds no rppd"):
        cell.widest(kit.Canvas("bank"), "rppd")


def test_strip_labels_erases_texts_and_keeps_shapes():
    canvas = canvas_with("bank", "Metal2", [(0, 0, 2, 1)])
    canvas.label("Metal2", "top", 1, 0.5)
    canvas.label("TopMetal1", "cb3", 4, 2)
    found = cell.strip_labels(canvas)
    print(f"stripped {sorted(found)}")
    assert found == {"top": db.DPoint(1, 0.5), "cb3": db.DPoint(4, 2)}
    assert not any(s.is_text() for index in canvas.layout.layer_indexes() for s in canvas.top.shapes(index).each())
    assert len(drawn(canvas, "Metal2")) == 1


def test_strips_of_a_device_with_one_strip_fails():
    canvas = kit.Canvas("parent")
    device = canvas_with("npn", "Metal1", [(0, 1, 7.4, 1.44), (0, -0.4, 0.7, 0.8)], canvas.layout)
    placed = kit.Placed(canvas, device.top, db.DCplxTrans())
    with pytest.raises(RuntimeError, match="drew 1 Metal1 strips"):
        cell.strips(placed)


# Via fields

def test_via_field_of_three_by_three_keeps_the_plain_space():
    canvas = kit.Canvas("vias")
    count = canvas.via_field("Via2", 0, 0, 1.23, 1.23)
    gaps = least_gaps(drawn(canvas, "Via2"))
    print(f"3 x 3 box: {count} vias, least gaps {gaps}")
    assert count == 9
    assert gaps == (pytest.approx(kit.VIA_SPACE), pytest.approx(kit.VIA_SPACE))


def test_via_field_above_three_by_three_widens_one_direction():
    canvas = kit.Canvas("vias")
    count = canvas.via_field("Via2", 0, 0, 2.0, 2.0)
    found = drawn(canvas, "Via2")
    gaps = least_gaps(found)
    print(f"2 um box: {count} vias, least gaps {gaps}")
    assert count == len(found) == 20
    assert min(gaps) == pytest.approx(kit.VIA_SPACE)
    assert max(gaps) == pytest.approx(kit.VIA_ARRAY_SPACE)
    assert all(b.width() == pytest.approx(kit.VIA) and b.height() == pytest.approx(kit.VIA) for b in found)


def test_via_field_too_small_for_one_via_fails():
    with pytest.raises(RuntimeError, match="no Via1 fits"):
        kit.Canvas("vias").via_field("Via1", 0, 0, kit.VIA - kit.GRID, 1.0)


def test_cut_to_top_metal_keeps_both_enclosures():
    canvas = kit.Canvas("vias")
    below, above = db.DBox(0, 0, 2, 2), db.DBox(0, 0, 3, 3)
    canvas.cut("Metal5", below, above)
    found = drawn(canvas, "TopVia1")
    print(f"TopVia1 over a 2 um Metal5 pad: {found}")
    assert found
    assert all(b.width() == pytest.approx(kit.TOP_VIA) for b in found)
    assert min(min(b.left, b.bottom) for b in found) >= kit.TOP_VIA_TOP_METAL_ENCLOSURE - 1e-9
    assert max(max(b.right, b.top) for b in found) <= 2 - kit.TOP_VIA_METAL5_ENCLOSURE + 1e-9


def test_cut_where_levels_barely_overlap_fails():
    with pytest.raises(RuntimeError, match="do not overlap enough"):
        kit.Canvas("vias").cut("Metal2", db.DBox(0, 0, 1, 1), db.DBox(0.9, 0, 2, 1))


# The drawn cell

@pytest.fixture(scope="module")
def cell_layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "twd_cell.gds"
    command = [sys.executable, "-m", "bocsizer.cli", "layout", str(RECORD), "twd_cell", "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def texts(layout):
    """Every text of the flattened layout as (string, layer, datatype, x, y)."""
    found = []
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for it in top.begin_shapes_rec(index):
            if it.shape().is_text():
                text = it.shape().dtext.transformed(it.dtrans())
                found.append((text.string, info.layer, info.datatype, text.x, text.y))
    return found


def test_cell_has_one_top_cell(cell_layout):
    tops = [c.name for c in cell_layout.top_cells()]
    print(f"top cells {tops}, {cell_layout.top_cell().dbbox()}")
    assert tops == ["twd_cell"]


def test_cell_labels_every_port_and_inner_net_once_on_metal(cell_layout, real_design):
    labels = [t for t in texts(cell_layout) if t[2] == kit.LABEL_PURPOSE]
    names = [t[0] for t in labels]
    wanted = netlist.cell_ports(real_design) + list(INNER_NETS)
    print(f"{len(labels)} labels on purpose {kit.LABEL_PURPOSE}")
    assert sorted(names) == sorted(wanted)


def test_cell_keeps_no_bank_label(cell_layout, real_design):
    wanted = set(netlist.cell_ports(real_design)) | set(INNER_NETS)
    stray = sorted({t[0] for t in texts(cell_layout) if t[2] == kit.LABEL_PURPOSE and t[0] not in wanted})
    print(f"labels not of twd_cell: {stray}")
    assert stray == []


def test_cell_halves_mirror_each_other(cell_layout):
    at = {t[0]: (t[3], t[4]) for t in texts(cell_layout) if t[2] == kit.LABEL_PURPOSE}
    for upper, lower in (("inp", "inn"), ("outn", "outp"), ("ep", "en"), ("mp", "mn"), ("bp", "bn")):
        print(f"{upper} at {at[upper]}, {lower} at {at[lower]}")
        assert at[upper][0] == pytest.approx(at[lower][0])
        assert at[upper][1] == pytest.approx(-at[lower][1])
        assert at[upper][1] > 0
